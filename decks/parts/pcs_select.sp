  if const.pc_sel_${pin}[k] > 0.5
    meas tran mfa find v(nqf_${pin}) at=$$&t0
    meas tran mfb find v(nqf_${pin}) at=$$&tw
    meas tran mha find v(nqh_${pin}) at=$$&t0
    meas tran mhb find v(nqh_${pin}) at=$$&tw
  end
