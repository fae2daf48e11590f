  let b = floor(code / ${weight}) - 2 * floor(code / (2 * ${weight}))
  let v = b * vsup
  alter V${name} dc = $$&v
