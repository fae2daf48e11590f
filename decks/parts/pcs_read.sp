  let ${var}_${out} = v(nfo_${out})[length(v(nfo_${out})) - 1]
