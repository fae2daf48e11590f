* Vmin scan of ${cell} (${netlist_name}): the truth table of decks/truth_table.sp repeated at every
* supply of a grid (${vstart} V to ${vstop} V in ${nsteps} steps of ${vstep} V), all in one model
* load. The supply source drives VPWR and VPB; inputs go to 0 or the current supply.
* Printed per row: `vs = <supply V>`, `code = <input code>`, then `<label> = <V>` per output.
*@meas vs code ${out_labels}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vstart}
${input_sources}
Xdut ${ports} ${cell}
.control
let k = 0
let vsup = 0
let code = 0
let b = 0
let v = 0
while k <= ${nsteps}
  let vsup = ${vstart} + k * ${vstep}
  alter Vpwr dc = $$&vsup
  let code = 0
  while code < ${ncodes}
${set_inputs}
    op
    echo "vs = $$&vsup"
    echo "code = $$&code"
${print_outputs}
    let code = code + 1
  end
  let k = k + 1
end
.endc
.end
