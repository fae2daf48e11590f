  let sw_${out} = abs(yt_${out} - yf_${out}) >= ${sw_frac} * vsup
  let moved = moved + sw_${out}
