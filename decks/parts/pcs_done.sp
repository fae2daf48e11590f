  let ${var} = time[length(time) - 1]
