* Pin-charge bench: ${cell} (${netlist}), input ${pin} ramped 0 -> ${vdd} -> 0 by an ideal source,
* output Y ${mode} (free: load capacitor; held: ideal source at its pre-transition value).
* Input rise ramp starts at ${t_rise} s, fall ramp at ${t_fall} s, each ${tr} s (0-100 %).
* The input charge is integrated from wave.dat in recapo.pin_charge (window set by the free run).
* op_in0/op_in1: DC output with the input low/high (the free output's own swing, which at low
* Vdd does not reach the rails).
*@meas op_in0 op_in1
*@data wave.dat
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${subckt}
Vvdd vdd 0 ${vdd}
Vin pin_in 0 DC 0 PWL(0 0 ${t_rise} 0 ${t_rise_end} ${vdd} ${t_fall} ${vdd} ${t_fall_end} 0)
${side_sources}
Xdut ${port_nodes} ${cell}
Cload y 0 ${cload}
${hold}
.control
* Input currents at 0.2 V are ~1e-11 A and gate charges ~1e-15 C: the default abstol (1e-12 A)
* and chgtol (1e-14 C) would not resolve them. chgtol below 1e-18 C stalls the step control at
* the held source's switch (timestep too small), 1e-18 C is 0.03 % of a pin's charge.
option abstol=1e-16 reltol=1e-4 chgtol=1e-18
op
let op_in0 = v(y)
print op_in0
alter vin dc = ${vdd}
op
let op_in1 = v(y)
print op_in1
alter vin dc = 0
tran ${tmax} ${tstop} 0 ${tmax}
wrdata wave.dat i(vin) ${save}
.endc
.end
