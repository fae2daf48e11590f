  let ${var}_${out} = v(nfo_${out})
