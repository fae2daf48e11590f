  if sw_${out} > 0.5
    let lvl = yf_${out} + ${t80_frac} * (yt_${out} - yf_${out})
    meas tran m80 when v(nfo_${out})=$$&lvl cross=1
    if m80 > tw
      let tw = m80
    end
    let yend = v(nfo_${out})[length(v(nfo_${out})) - 1]
    if abs(yend - yt_${out}) > ${done_frac} * abs(yt_${out} - yf_${out})
      echo "error: job $$j: free output ${out} did not complete its swing within the run (deck pin_charge)"
    end
  end
