let ${name} = 0
