* Smoke test of an extracted cell netlist: one copy of the cell per input state, dc operating
* point; each output node's voltage is printed so the caller can check the logic level.
*@meas ${outputs}
.lib ${model_lib} ${process}
.temp ${temp}
${netlist}
Vdd vdd 0 ${vdd}
Vhi hi 0 ${vdd}
${instances}
.control
op
print ${outputs}
.endc
.end
