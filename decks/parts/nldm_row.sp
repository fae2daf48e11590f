compose ${name} values ${values}
