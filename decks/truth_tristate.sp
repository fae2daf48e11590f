* Truth table of ${cell} (${netlist_name}), a tri-state cell: dc operating point at every one of
* the ${ncodes} input codes, each twice, with every output pulled through ${rpull} Ohm to 0 V and
* then to the supply: a driven output keeps its level under both pulls, a high-Z one follows the
* pull. Supplies (V): ${supplies} (one at a corner, a grid for the Vmin scan); inputs at 0 or the
* supply. Per code and pull, lines `vs`, `code`, `pull`, then one `<label> = <V>` per output.
* One model load for everything: the loop alters the sources between op runs.
*@meas vs code pull ${out_labels}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${pulls}
.control
compose vsups values ${supplies}
let iv = 0
let vsup = 0
let code = 0
let pull = 0
let b = 0
let v = 0
while iv < ${nsupplies}
  let vsup = const.vsups[iv]
  alter vpwr dc = $$&vsup
  let code = 0
  while code < ${ncodes}
${set_inputs}
    let pull = 0
    while pull < 2
      let v = pull * vsup
${set_pulls}
      op
      echo "vs = $$&vsup"
      echo "code = $$&code"
      echo "pull = $$&pull"
${print_outputs}
      let pull = pull + 1
    end
    let code = code + 1
  end
  let iv = iv + 1
end
.endc
.end
