  let d_${out} = 0
  let s_${out} = 0
  if sw_${out} > 0.5
    let lvl = yf_${out} + 0.5 * (yt_${out} - yf_${out})
    meas tran m50 when v(${node})=$$&lvl cross=1
    let lvl = yf_${out} + 0.2 * (yt_${out} - yf_${out})
    meas tran m20 when v(${node})=$$&lvl cross=1
    let lvl = yf_${out} + 0.8 * (yt_${out} - yf_${out})
    meas tran m80 when v(${node})=$$&lvl cross=1
    let d_${out} = m50 - (t0 + tr / 2)
    let s_${out} = m80 - m20
  end
