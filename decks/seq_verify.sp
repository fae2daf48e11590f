* Sequential and tri-state verification bench (recapo.liberty.verify_seq), independent of the
* characterisation benches: ${what} of ${cell} (${netlist_name}) as the Liberty file under test
* writes it; ${njobs} jobs (state x point), all in one model load.
* Every input pin is a PWL source rebuilt per job from edge slots (decks/parts/vseq_pwl*.sp):
* initial level l0, then per slot s a linear edge starting at t<s> + m<s> x with ramp r<s> (0..100 %)
* to level l<s> (V). x is the offset a constraint job bisects (0 for the other jobs); m<s> is -1,
* 0 or +1. Every tran starts from its own initial op, the DC point of the job's t = 0 levels:
* a flop with its clock inactive (the master follows the data), a latch open, a tri-state buffer
* as the code sets it. A flop or closed latch is then brought to its stored value by a clocked
* sequence inside the same tran (the slots), every phase settled before the measured edge.
* The output ${out_node} reaches the load node nload through the 0 V source Vzm (the driver's
* current is i(vzm)); nload carries Cload (set per job) ${pull_note}
* A pulse narrower than its ramps (min_pulse_width): the moving slot starts before the previous
* one ends; the two ramps then add, as two sources in series would (decks/parts/vseq_pwl_clip.sp):
* the pulse rises until the second ramp starts, runs at the sum of both slopes until the first
* ends, then follows the second. Its threshold crossings stay x apart while they exist.
* Step guide: ngspice's largest step tmax is one number for the whole tran, and the set-up
* phases make the window long, so tmax stays coarse (a fraction of a phase) and the pulse source
* Vgd (on its own resistor, connected to nothing else) has a corner every gd seconds from g0 on
* (rise, high, fall, low each gd; decks/parts/vseq_guide.sp): every corner is a breakpoint, so the
* measured edges get steps of at most gd while the set-up phases do not pay for them. (A PWL guide
* with one corner per step, measured: 904 corners refined the steps, 1551 and 4032 silently did
* not; the cause was not traced, the pulse has no such limit.)
* Every window ends a whole number of steps and 0.382 of one after its last PWL corner (on the step
* grid, or without whole steps, trans stopped with "timestep too small" at their final time:
* recapo.liberty.verify_seq.END_FRACTION); a constraint job's last corner moves with x, so its
* window end is set per run (decks/parts/vseq_bisect.sp).
* Per-job tables: compose vectors jv_<name> and, per pin, l0_/t<s>_/r<s>_/l<s>_/m<s>_<pin> (one
* value per job plus one pad value: a one-value vector is a scalar that cannot be indexed).
*@meas ${meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod ${options}
${netlist}
Vpwr vdd 0 ${vdd}
${sources}
Xdut ${ports} ${cell}
Vzm ${out_node} nload 0
Cload nload 0 ${cload}
${pull}
Vgd ngd 0 pulse(0 1 1 1 1 1 4)
Rgd ngd 0 1k
${other_loads}
.control
let vsup = ${vdd}
${tables}
${lets}
let j = 0
while j < ${njobs}
${body}
  let j = j + 1
end
.endc
.end
