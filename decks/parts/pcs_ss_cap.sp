    let x = @m.${dev}.m${model}[${q}]
    echo "${label} = $$&x"
