  let ${var}_${out} = v(${node})
