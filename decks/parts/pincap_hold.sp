  alter vnho_${out} dc = $$&yf_${out}
