  alter vho_${out} dc = $$&yf_${out}
