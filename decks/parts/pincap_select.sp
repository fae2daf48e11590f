  if const.sel_${pin}[$$j] > 0.5
    let iin_f = i(vfi_${pin})
    let iin_h = i(vhi_${pin})
  end
