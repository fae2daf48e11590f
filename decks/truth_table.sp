* Truth table of a 5-input, 1-output static cell: dc operating point at every one of the 32
* input codes (inputs driven to 0 or ${vdd} V by ideal sources), output printed as `y = <V>`.
* Bit k of the code drives input k, input 1 being the most significant bit (code order).
* One model load for all 32 codes: the loop alters the sources between op runs.
*@meas code y
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vpwr 0 ${vdd}
V1 in1 0 0
V2 in2 0 0
V3 in3 0 0
V4 in4 0 0
V5 in5 0 0
Xdut ${ports} ${cell}
.control
let vdd = ${vdd}
let code = 0
while code < 32
  let b1 = floor(code / 16) - 2 * floor(code / 32)
  let b2 = floor(code / 8) - 2 * floor(code / 16)
  let b3 = floor(code / 4) - 2 * floor(code / 8)
  let b4 = floor(code / 2) - 2 * floor(code / 4)
  let b5 = code - 2 * floor(code / 2)
  let v1 = b1 * vdd
  let v2 = b2 * vdd
  let v3 = b3 * vdd
  let v4 = b4 * vdd
  let v5 = b5 * vdd
  alter V1 dc = $$&v1
  alter V2 dc = $$&v2
  alter V3 dc = $$&v3
  alter V4 dc = $$&v4
  alter V5 dc = $$&v5
  op
  echo "code = $$&code"
  echo "y = $$&v(${out})"
  let code = code + 1
end
.endc
.end
