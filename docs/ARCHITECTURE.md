# Recapo architecture

Python package `recapo` (src/recapo), deck templates in `decks/` (one .sp per measurement, and
`decks/parts/` for the cards whose count follows the cell), Tcl and SDC for STA in `sta/`, tests
in `tests/` (inputs we write: `tests/cases/`, files taken from elsewhere: `tests/fixtures/`).
`make` drives the stages on the default set, `make test` runs the tests part by part.

## The five parts and the cell model

| folder | part | modules |
|---|---|---|
| `sim/` | 1. deck templates and the sweep runner | `runner` (render, hash, cache, run, convergence check, `cards`) |
| `device/` | 2. device LUT store and fitter | `cv_lut`, `charge_check`, `cv_fit` |
| `ratio/` | 3. equal rise/fall Wp/Wn | `solver` |
| `pincap/` | 4. pin-charge bench, prediction, extraction | `pin_charge`, `pin_charge_seq`, `predict`, `extract` |
| `liberty/` | 5. Liberty writer, NLDM, QA, shipped comparison | `header`, `drive`, `nldm`, `seq_table`, `constraint`, `writer`, `qa`, `shipped`, `shipped_tables`, `verify`, `verify_seq`, `verdict`, `seq_signoff`, `path_timing` |
| `cell/` | the one cell model every stage asks | `netlist`, `verilog`, `logic`, `sequential`, `sequence`, `truth`, `truth_seq`, `speed`, `model` |

Shared below them: `kit` (kit, corners, devices and bins, report folder, selected cells and
corners), `atomic` (atomic writes), `unmet` (UNMET.md: its three parts and their audit against `scope.json`). `cell` imports only `sim` and `kit`;
parts 2-5 import `cell`; nothing imports a later part, so there is no import cycle.

## Kit and corners (`recapo.kit`)
* `kit()` -> Kit for $PDK_ROOT/$PDK (sky130A); `Kit("nokit").check()` raises `KitError`.
* `corner("tt_025C_1v80")` -> Corner(process="tt", temp=25.0, vdd=1.8). Spine corners:
  `SPINE_CORNERS` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v20); `SHIPPED_CORNERS`
  the first three.
* `check_wl(device, w, l)` raises `KitError` if W/L (um) is outside the model bins.
* Stage mains run on `$RECAPO_CELLS` x `$RECAPO_CORNERS` (set by make; default all cells, the
  four corners) and write their short reports under `$RECAPO_REPORTS` (default `reports/`;
  `make test` points it into `work/` so a CI build of the fixed sample never rewrites the
  committed reports of the full set).

## Runner (`recapo.sim.runner`)
* `make_deck(name, template, corner_name=None, **params) -> Deck`: renders `decks/<template>.sp`
  (string.Template, `${x}`); with a corner it adds `${model_lib} ${process} ${temp} ${vdd}`.
* `cards(part, rows)`: one card per row from `decks/parts/<part>.sp` (a source per input, a print
  per output): SPICE lives only in templates, never in Python strings.
* Deck header lines `*@meas a b` and `*@data f.dat` declare required outputs. Decks write files
  relative to their run folder (the deck hash must be stable across clones).
* `run_all(decks, workers=None)`: cached by deck hash (deck text + model lib path + ngspice
  version + .spiceinit) in `work/cache/`; a run folder per deck and process in
  `work/run/<hash>.<pid>` (two test stages side by side may run one deck at once; the cache entry
  is written atomically); one thread per ngspice; each real start is appended to
  `work/ngspice_runs.txt` (or $RECAPO_RUNS_LOG: tests/stages.sh gives each stage its own);
  workers = $RECAPO_JOBS or the cores the process may use.
* Any ngspice error (timestep too small, singular matrix, a line starting `error`), a
  missing/failed `.meas`, or a NaN raises `SimError` naming the deck; nothing is cached for it.
* Control-language rule (measured): a control vector must never share a node's name. After an
  analysis the node's vector shadows it (`vdd` became a whole waveform); decks use `vsup`.

## The cell model (`recapo.cell`)
* `model.cell(name)`: ports from the kit subckt line, directions from the kit's functional
  Verilog (`verilog`: a small 0/1/x/z interpreter of gate primitives and UDP tables, since Yosys
  reads no UDP), devices from the netlist (`netlist`, the one SPICE reader; W/L in um, m folded
  into W; `deck_text` renames `#` to `h` for ngspice expressions).
* Function: `truth` runs one deck per (cell, corner) with every input code in a control loop.
  Functional criterion: every output of every code at or below 20 % or at or above 80 % of Vdd;
  otherwise the cell is not functional there (a finding, `NotFunctional`). At a functional corner
  the table must equal the kit Verilog's (a mismatch is an error naming the code) and every
  other functional corner's. The cell's logic is its table at tt_025C_1v80.
* Arcs (`logic.Table.arcs`): one per (related pin, output, sense) with the side codes that
  sensitise it with that sense; a non_unate pin (mux2i_2 S->Y, fa_1 A/B/CIN->SUM) gives one arc
  per sense, as the kit's Liberty writes one timing group per sense. `kind` is the Liberty
  timing_type (`combinational` now; three_state_enable/disable, rising_edge, setup/hold and
  min_pulse_width fit the same record). `pin_states(pin)`: the side codes under which the pin
  moves any output (the pin-charge states).
* Speed (`speed.probe`): one deck per (cell, corner): every pin, state and input edge, a
  near-step input, 4 fF on every output, the window grown x20 from 10 ns until every moving
  output ends within 5 % of its own swing. Pin charge and NLDM take their time scales from it.
* Vmin: the truth table at every supply of a 0.2..0.6 V grid (25 mV) in one deck per
  process/temperature.

## Tri-state, latch and flop cells (docs/SEQUENTIAL.md)
`Cell.kind` (combinational, tristate, latch, flop) comes from the kit's Verilog
(`recapo.cell.sequential`: the sequential UDP's clock column, the logic feeding its data input, a
bufif/notif for a tri-state); the Verilog's sequential UDPs are simulated (`verilog.Module.simulate`)
so the measured behaviour is checked against the kit's own model. `c.arcs()` stays the
combinational arcs of the code table (a level is None where the code sets none: high-Z, a stored
value); `c.seq_arcs()` adds three_state_enable/disable, rising_edge, setup/hold and
min_pulse_width on the same Arc record. A job of these benches is a clocked sequence
(`recapo.cell.sequence`: per input edge slots in `compose` tables, `prepare()` stores a value from a
DC-determined start) ending in the measured edge. Benches: `truth_seq` (function and state),
`pin_charge_seq`, `seq_table` (every delay arc, its own ladder for max_capacitance), `constraint`
(setup/hold/min_pulse_width by bisection); `verify_seq` is their independent simulation,
`seq_signoff` the Yosys/OpenSTA/SDF sign-off. ngspice reads a `compose` list as one expression
("1 -2" is 1 - 2): `runner.compose_values` parenthesises negative values.

## Every edge starts from DC steady state
Each measured edge (speed probe, pin charge, NLDM) is its own `tran` whose initial operating point
has the cell at the DC steady state of its pre-edge code: no edge follows another one inside a
transient. Why: a221oi_1's cell_rise moved by 7 % with how long Y had sat low before the edge
(floating internal pull-up nodes), so a pulse would leak history into the tables.

## Pin charge (`recapo.pincap.pin_charge`, decks/pin_charge.sp)
One deck per (cell, corner, netlist) runs every input pin x side state (`c.pin_states`) x input
edge as its own job. Each job does an op at the post-edge code (the free outputs' target levels),
then an op at the pre-edge code (their start levels, which also set the held copy's output
sources), then one `tran` whose initial operating point is the DC steady state of the pre-edge
code. The pin ramps linearly in Tr (the speed probe's slowest delay50) from t0 = Tr; the run lasts
2 (Tr + H). A free copy (4 fF on every output) and a held copy (every output an ideal source at
its pre-edge DC level) sit in the same circuit with their own input sources; both are integrated
over [t0, max(t0 + Tr, t80)], t80 being when the latest moving free output covers 80 % of its own
DC swing. gate = held, Miller = free - held (signs kept). Liberty takes the largest free value
per edge over the states; `capacitance` is the mean of the two. Where the cell is not functional
a job that moves no output is measured over the ramp alone.

Prediction (`recapo.pincap.predict`): the gate part again, as a line integral of the device fit
(Cgg, Cgd, Cgb; one RBF fit per device and width, tt 25 C) over the pin's own transistors between
the held run's window start and end states; bound max(5 %, 0.1 fF) for every pin, state and edge.

## NLDM (`recapo.liberty.drive`, `recapo.liberty.nldm`; docs/NLDM.md)
The drive ladder (decks/drive_ladder.sp, one deck per cell and corner: every arc, state and edge
on loads 4 fF x 4^k, input at the library's fastest edge) gives max_capacitance per output and
the time scales of every row. index_1: 12 values from the library's fastest edge to max_transition
(between geometric and linear); index_2: 10 geometric values from the cell's smallest input pin
to max_capacitance. Then one deck per (cell, corner, related pin): every arc x state x input edge
x (input transition, load) is its own `tran` from DC steady state. The arc's output gets the
point's load, other outputs the smallest index_2 load. Delay: input threshold to the output's last
threshold crossing; transition: slew thresholds / slew_derate_from_library. Every point must start
and end within 5 % of its own DC swing (the truth run's levels). The table per arc is the max over
its states at each point. `--steps` re-runs every table with the step and reltol halved
(reports/nldm_steps.json). An independent one-point deck (decks/nldm_check.sp, plain .tran/.meas)
re-measures points in tests/test_liberty.py.

## Verification (`recapo.liberty.verify`, decks/nldm_verify.sp)
Its own deck template and code: it reads the Liberty file under test (thresholds, functions,
timing groups, tables), derives the sensitising side states from each `function`, simulates every
timing group and state at the index points, the geometric midpoints between them and random
points inside the grid (fixed seed), and compares the worst state with the table interpolated
bilinearly as OpenSTA does. Bound per arc class and corner: max(5 %, 2 ps); reports/verify.json,
reports/hist_verify.png.

## Tables against the kit's (`recapo.liberty.shipped_tables`)
Each timing group of the committed samples is matched to the shipped group with the same output
pin, related_pin and timing_type (the same sense if there is one, else non_unate; the unconditional
groups if any, else the largest over the `when` groups at each point). The shipped table is
interpolated at our index points as OpenSTA does (bilinear, linear extrapolation outside its grid),
with units read from both headers. Figure per cell, shipped corner and table kind: the median
|ours - shipped| / shipped over every arc and point, bound 25 %, with the worst point. A point
whose shipped value is <= 0 has no relative error and counts as infinitely far.
Tri-state, latch and flop groups are matched on the pin that holds them (the constrained input
for setup, hold and min_pulse_width), related_pin, timing_type and the sense where there is one;
both sides must carry the same non-scalar table kinds (Liberty's `scalar` tables, the disable's
transitions, are skipped); axes are matched by variable name, 1-D min_pulse_width tables along
their one axis. Constraints may be negative or near zero: error = (ours - shipped) /
max(|shipped|, floor), floor = 10 % of the largest |value| of that shipped table, so a factor of 2
or a sign error still shows wherever |shipped| >= floor.

## Paths, SPEF and SDF (`recapo.liberty.path_timing`, decks/chain_path.sp)
A chain in gate-level Verilog (tests/cases/chain_*.v, side inputs tied 1'b0/1'b1) is timed at each
corner: chain_mixed7 at tt/ss/ff, chain_inv6 at 0.2 V (only inv_1 works there). Every
stage-to-stage net is one R from the driver pin to the load pin with C/2 at each end, the corner's
pair from sta/spec.json "corner_rc", written as SPEF (14 header keywords in order, fixed *DATE)
and put in the deck unchanged. OpenSTA (sta/path.tcl) reads the sample, the SDC and the SPEF,
reports the path for an input rise and an input fall and writes SDF; a fresh session
(sta/sdf_read.tcl) reads the SDF back and must list nothing unannotated; no session may print a
Warning or Error line. ngspice runs both edges in one deck, each from DC steady state. Bound:
|STA - SPICE| / SPICE <= 10 % per edge; reports/path.json.

## QA (`recapo.liberty.qa`)
(a) pin caps equal the measured worst case (print precision); (b) units: pin caps 0.1..100 fF,
loads 0.1 fF..100 pF, transitions 0.01..100 x the cell's t_p; (c) per output one timing group per
sense of every (related pin, output) of the truth table, function equal to the table, dont_use and
no arcs where not functional; (t) index lengths equal the template. In CI, rules (a) and the
transition check run on the fixed sample only (they need its bulk results); every committed cell
gets (b) ranges, (c) and (t).

## Stages and their outputs

| stage (make) | module | results (work/, never committed) | committed report |
|---|---|---|---|
| device | `device.cv_lut`, `charge_check`, `cv_fit` | `results/lut/`, `results/fit/` | `reports/charge_check.json`, `cv_fit.json` |
| ratio | `ratio.solver` | | `reports/ratio.json` |
| extract | `pincap.extract` | `results/extract/<cell>.spice` | `reports/extract.json` |
| cells | `cell.truth`, `cell.speed` | `results/truth/<cell>__<corner>__<netlist>.json` | `reports/truth.json`, `speed.json` |
| pincap | `pincap.pin_charge`, `pincap.pin_charge_seq` | `results/pincap/<cell>__<corner>__<netlist>.json` | `reports/pincap.json`, `pincap_seq.json` |
| predict | `pincap.predict` | | `reports/predict.json` |
| nldm | `liberty.drive`, `liberty.nldm` | `results/drive/`, `results/nldm/<cell>__<corner>__<netlist>.json` | `reports/drive.json`, `nldm.json` |
| steps | `liberty.nldm --steps` | `results/nldm/*__fine.json` | `reports/nldm_steps.json` |
| seq | `liberty.seq_table`, `liberty.constraint` | `results/seq_ladder/`, `results/seq_table/`, `results/constraint/` | `reports/seq_table.json`, `constraint.json` |
| frags / candidates | `liberty.writer frag`, `liberty.writer candidate` | `frag/<corner>/<cell>.lib` (+ .json), `lib/candidate__<corner>.lib` | `reports/liberty__<corner>.json` |
| gates | `liberty.shipped`, `liberty.shipped_tables`, `liberty.verify`, `liberty.verify_seq` (on the candidates) | `verify/` | `reports/shipped.json`, `hist_shipped.png`, `shipped_tables.json`, `hist_shipped_tables.png`, `verify.json`, `hist_verify.png`, `verify_seq.json` |
| verdict / liberty | `liberty.verdict`, `liberty.writer merge` (docs/GATES.md) | | `reports/verdict__<corner>.json`, UNMET.md's left-out part, `samples/recapo_hd__<corner>.lib` |
| signoff | `liberty.qa`, `liberty.seq_signoff` | | `reports/seq_signoff.json` |
| verify | `liberty.verify --gate`, `liberty.verify_seq --gate` (on the samples; cached decks) | `verify/` | |
| path | `liberty.path_timing`, `liberty.verdict --path` | `path/<corner>/` (SPEF, SDF) | `reports/path.json` |
| report | `report` | | `reports/recapo.md` |

Capacitances in results are in farads; Liberty writes pF (the shipped header's
capacitive_load_unit). Liberty's unconditional values are the worst case over the side states:
the largest pin capacitance per edge, the largest delay and transition at each table point.

## Sign convention for device capacitances
See `recapo.device.cv_lut` docstring: totals are reported as positive self-capacitance
Cgg_total = cgg + cgso + cgdo + cgbo, and transcapacitances Cgx = -dQg/dVx (>= 0 in normal
operation), all in farads.

## STA constraints
`sta/spec.json` is the one spec of the constraints (clock, input transition, load, I/O delays,
derates per corner), of the Liberty limit max_transition per corner, and of the RC pair each
corner's wires take; `sta/<corner>.sdc` carry the constraints, the samples the limits, the SPEF
of the timed paths the RC pairs: tests/test_signoff.py and tests/test_path.py compare them.
