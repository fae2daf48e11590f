let ${name} = ${value}
