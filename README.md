# Recapo

Device C-V and pin-capacitance kit for wide-voltage sky130 logic (0.2 V to 1.8 V; tt/ss/ff;
-40/25/125 C). Every number comes from the project's own ngspice runs on the kit at
`$PDK_ROOT/sky130A` (default `/opt/pdk`); shipped Liberty is only compared against.

## Set-up on a fresh machine (two commands)

```
make        # venv + packages, then the default set: Liberty for the cells below at
            # tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v20 -> samples/, reports/
make test   # the tests, part by part and timed; they regenerate the fixed CI sample
```

**What a written library holds** (docs/GATES.md): a cell at a corner is written into
`samples/recapo_hd__<corner>.lib` only when it passes every accuracy gate there: pin-capacitance
and table medians against the kit's Liberty, and every arc and state against an independent
simulation at points the tables never saw. A cell that misses one is left out (absent, not
dont_use). It stands in UNMET.md by name with its measured error, from the committed verdicts
`reports/verdict__<corner>.json`. A cell that does not work at a corner is written dont_use with
its pin capacitances only. Today (schematic netlists) the three nominal libraries hold a221oi_1,
nor3_4, clkbuf_8, mux2i_2, inv_1 and nand2_1, and at tt also ebufn_4. fa_1, dlxtp_1, sdfxtp_1
and dfxtp_1 are left out; without the flops, Yosys cannot map a register with them. The 0.2 V
library holds only dont_use cells.

Default cells (sky130_fd_sc_hd): a221oi_1, nor3_4, clkbuf_8, mux2i_2, fa_1, and inv_1, nand2_1
(Yosys' abc needs an inverter and a 2-input gate to map anything); the tri-state buffer ebufn_4,
the latch dlxtp_1, the scan flop sdfxtp_1, and dfxtp_1 (Yosys' dfflibmap needs a plain D flop):
docs/SEQUENTIAL.md (their arcs, starts, criteria for three_state_enable/disable, setup, hold and
min_pulse_width).

Needs on PATH: ngspice 45, sta (OpenSTA), yosys, magic, netgen; Python 3.11; libjemalloc2 (ngspice
runs with it where installed, the same results in less CPU: docs/CI.md; `.ci/run` installs it).
`RECAPO_JOBS` sets the number of parallel ngspice decks (default: all cores; each deck runs one
thread in its own folder under `work/run/`). Results are cached by deck hash in `work/cache/`,
so a second `make` runs no ngspice. `make <stage>` builds one stage on the default set (device,
ratio, extract, cells, pincap, predict, nldm, seq, frags, candidates, gates, verdict, liberty,
signoff, report); `RECAPO_CELLS` and `RECAPO_CORNERS` narrow it (e.g. `make frags
RECAPO_CELLS="inv_1" RECAPO_CORNERS="tt_025C_1v80"`). `make candidates` merges every fragment
into `work/lib/candidate__<corner>.lib`. `make gates` measures the candidates: against the kit's
Liberty (reports/shipped.json, shipped_tables.json), and every arc and side state against an
independent simulation at points the tables never saw (reports/verify.json; the tri-state, latch
and flop arcs in reports/verify_seq.json). `make verdict` writes the verdicts and UNMET.md's
left-out part. `make liberty` writes the samples from the cells that pass. Further stages: `make
steps` (NLDM step and tolerance study), `make verify` (the verification gate on the written
libraries), `make path` (OpenSTA with SPEF against ngspice on a 6+ stage chain, SDF round trip; a
corner whose path misses is left out whole).

NLDM tables are 12 x 10 per arc (input transition x load), axes and the limits max_transition and
max_capacitance from each cell's measured drive: docs/NLDM.md.

## CI

`.ci/run` runs `make test` and prints `UNMET.md`. The fixed CI sample is
**sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__mux2i_2 and sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80
and tt_025C_0v20**. CI builds afresh their truth tables, speed probes, drive ladders, pin charge
and NLDM, and for dfxtp_1 the clock->Q tables, setup, hold and min_pulse_width. It checks that each
regenerated Liberty fragment of a written cell stands byte for byte in the committed `samples/`,
and that a left-out one does not stand there. (The library's fastest edge needs the speed probes of
all seven combinational cells at those corners.) CI recomputes the verdicts of that sample
(tests/test_verdict.py): the kit gates from the fragments it regenerates, the verification figures
from the committed full-run reports. CI also runs:
- the NLDM step study on mux2i_2 at tt_025C_1v80;
- the verification gate on its fixed subset of the written tt library
  (recapo.liberty.verify.CI_SUBSET: a221oi_1 and mux2i_2, every arc and side state, 4 index values
  per axis, the midpoints of the grid cells starting at them, 4 random points, seed 6; plus planted
  faults on copies of the sample);
- the same for the tri-state arcs (recapo.liberty.verify_seq.CI_SUBSET: ebufn_4, 3 index values per
  axis, the midpoints of the grid cells starting at them, 2 random points). dfxtp_1 (CI_FLOP) is
  measured the same way on the candidate library CI regenerates, since it is left out of the
  written one. The planted faults go on copies of that candidate: setup and hold swapped, rise/fall
  swapped on CLK->Q, a setup table halved, a hold group removed;
- the timed path with SPEF and SDF at tt_025C_1v80. ss and ff take their SPICE delays from
  reports/path.json, whose deck hashes must match today's decks. The 0.2 V library has no usable
  cell to time: a row on UNMET.md.

Every committed sample (four corners) is read by liberty-parser, Yosys (maps
`tests/cases/map_top.v`, and `tests/cases/seq_top.v` with tribuf, dfflibmap and abc, where the
written library has the cells) and OpenSTA (with `sta/<corner>.sdc`; setup, hold, latch and
min_pulse_width checks and an SDF round trip with `sta/seq_<corner>.sdc`). Every committed sample
passes the QA rules that need no bulk results. Every accuracy gate fails CI when the written library
misses it. The planted bugs are patches in `tests/cases/*.patch` that the tests apply to copies.
`tests/stages.sh` prints each stage's wall and CPU time beside its budget (`tests/budget.tsv`, 8
and 2 cores; over budget is marked, not failed). How the stages share one pool of ngspice slots,
run a deck once, build the CI sample once, and what the runs measured: docs/CI.md
(`bench/ci_time.sh` measures a run per stage, tool and test).

## Layout
- `decks/` SPICE deck templates, one per measurement (`${name}` placeholders); `decks/parts/`
  the cards whose count follows the cell.
- `src/recapo/`: `sim/` (part 1: runner), `device/` (2: LUT, charge check, fit), `ratio/` (3),
  `pincap/` (4: pin charge, prediction, extraction), `liberty/` (5: NLDM, writer, QA, shipped
  comparison), `cell/` (the cell model all parts ask: netlist, kit Verilog, logic, truth
  tables, speed probe).
- `sta/` Tcl and SDC for OpenSTA, `sta/spec.json` the one spec of the constraints.
- `samples/` the written Liberty per corner (cells that pass their gates, docs/GATES.md);
  `reports/` short reports (numbers with deck hashes), `reports/verdict__<corner>.json` the verdicts.
- `UNMET.md` the one list: figures not met, cells left out, parts of the mission not built
  (checked against `scope.json`).
- `tests/cases/` inputs we wrote; `tests/fixtures/` inputs taken from elsewhere.
- `docs/ARCHITECTURE.md` conventions (deck headers, result formats, sign convention, DC-start rule).
