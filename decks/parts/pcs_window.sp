  let sw_${out} = abs(yt_${out} - yf_${out}) >= ${sw_frac} * vsup
  meas tran myq find v(nfo_${out}) at=$$&tq
  let yq_${out} = myq
  if sw_${out} > 0.5
    let lvl = yf_${out} + ${t80_frac} * (yt_${out} - yf_${out})
    meas tran m80 when v(nfo_${out})=$$&lvl cross=1 from=$$&t0
    if m80 > tw
      let tw = m80
    end
  end
