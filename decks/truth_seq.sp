* Function and state of ${cell} (${netlist_name}), a ${kind}: ${njobs} clocked sequences (jobs), each
* its own tran from the DC operating point of its start code, at each supply of (V): ${supplies}.
* Every input follows its slot tables (recapo.cell.sequence); every output carries ${cload} F.
* Per job and output o, sample m: q<m>_o = v(o) at ts<m> (the end of a phase) and c<m>_o = v(o) at
* tc<m> (earlier in the same phase: a settled output has not moved in between). Largest time step
* ${tmax} s; each job lasts tlen (its own table).
*@meas vs job ${meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${loads}
.control
${job_tables}
compose vsups values ${supplies}
let iv = 0
let vsup = 0
let k = 0
let off = 0
let tq = 0
let tstop = 0
while iv < ${nsupplies}
  let vsup = const.vsups[iv]
  alter vpwr dc = $$&vsup
  let k = 0
  while k < ${njobs}
${set_inputs}
    let tstop = const.tlen[k]
    tran ${tmax} $$&tstop 0 ${tmax}
${measure}
    echo "vs = $$&vsup"
    echo "job = $$&k"
    destroy all
    let k = k + 1
  end
  let iv = iv + 1
end
.endc
.end
