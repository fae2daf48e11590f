* Truth table of ${cell} (${netlist_name}): dc operating point at every one of the ${ncodes} input
* codes (inputs driven to 0 or ${vdd} V by ideal sources), one line `code = <n>` per code followed
* by one line `<label> = <V>` per output. Input 1 is the most significant bit of the code.
* One model load for all codes: the loop alters the sources between op runs.
*@meas code ${out_labels}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
.control
let vsup = ${vdd}
let code = 0
let b = 0
let v = 0
while code < ${ncodes}
${set_inputs}
  op
  echo "code = $$&code"
${print_outputs}
  let code = code + 1
end
.endc
.end
