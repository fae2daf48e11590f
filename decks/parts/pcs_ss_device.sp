${dev} n_${d} n_${g} n_${s} n_${b} ${model} w=${w} l=${l}
