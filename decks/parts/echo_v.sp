  echo "${label} = $$&v(${node})"
