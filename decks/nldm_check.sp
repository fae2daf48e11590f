* Independent check of one NLDM point of ${cell} (${netlist_name}): a plain .tran with .meas
* cards, no control loop. The side inputs are DC sources, the arc input a PWL ramp from
* ${a0} V to ${a1} V between ${t0} s and ${t1} s; the transient's initial operating point is the
* DC steady state of the pre-edge code. The arc output carries ${cload} F, other outputs ${cmin} F.
*@meas dly slew y_end
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${side_sources}
Varc ${arc_node} 0 pwl(0 ${a0} ${t0} ${a0} ${t1} ${a1})
${loads}
Xdut ${ports} ${cell}
.tran ${tmax} ${tstop} 0 ${tmax}
.meas tran dly trig v(${arc_node}) val=${vin} ${in_dir}=1 targ v(${out_node}) val=${vout} ${out_dir}=1
.meas tran slew trig v(${out_node}) val=${vfrom} ${out_dir}=1 targ v(${out_node}) val=${vto} ${out_dir}=1
.meas tran y_end find v(${out_node}) at=${tend}
.end
