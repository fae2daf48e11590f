* Vmin scan of a 5-input, 1-output static cell: the truth table of decks/truth_table.sp repeated
* at every supply of a grid (${vstart} V to ${vstop} V in ${nsteps} steps of ${vstep} V), all in
* one model load. The supply source drives VPWR and VPB; inputs go to 0 or the current supply.
* Printed per row: `vs = <supply V>`, `code = <input code>`, `y = <output V>` (code order as in
* truth_table.sp: input 1 is the most significant bit).
*@meas vs code y
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vpwr 0 ${vstart}
V1 in1 0 0
V2 in2 0 0
V3 in3 0 0
V4 in4 0 0
V5 in5 0 0
Xdut ${ports} ${cell}
.control
let k = 0
while k <= ${nsteps}
  let vs = ${vstart} + k * ${vstep}
  alter Vpwr dc = $$&vs
  let code = 0
  while code < 32
    let b1 = floor(code / 16) - 2 * floor(code / 32)
    let b2 = floor(code / 8) - 2 * floor(code / 16)
    let b3 = floor(code / 4) - 2 * floor(code / 8)
    let b4 = floor(code / 2) - 2 * floor(code / 4)
    let b5 = code - 2 * floor(code / 2)
    let v1 = b1 * vs
    let v2 = b2 * vs
    let v3 = b3 * vs
    let v4 = b4 * vs
    let v5 = b5 * vs
    alter V1 dc = $$&v1
    alter V2 dc = $$&v2
    alter V3 dc = $$&v3
    alter V4 dc = $$&v4
    alter V5 dc = $$&v5
    op
    echo "vs = $$&vs"
    echo "code = $$&code"
    echo "y = $$&v(${out})"
    let code = code + 1
  end
  let k = k + 1
end
.endc
.end
