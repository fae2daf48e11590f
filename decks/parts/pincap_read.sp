  let ${var}_${out} = v(fo_${out})
