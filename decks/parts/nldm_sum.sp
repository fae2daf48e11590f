      let ${vec} = ${vec} + const.${sel}[k] * v(${node})
