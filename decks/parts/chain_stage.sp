X${inst} ${nodes} ${cell}
