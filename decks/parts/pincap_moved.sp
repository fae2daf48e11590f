  let sw_${out} = abs(yt_${out} - yf_${out}) >= ${sw_frac} * vdd
  let moved = moved + sw_${out}
