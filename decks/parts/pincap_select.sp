  if const.sel_${pin}[$$j] > 0.5
    let iin_f = i(vnfi_${pin})
    let iin_h = i(vnhi_${pin})
  end
