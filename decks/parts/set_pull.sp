      alter Vpull_${name} dc = $$&v
