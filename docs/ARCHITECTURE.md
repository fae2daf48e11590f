# Recapo architecture (spine)

Python package `recapo` (src/recapo), deck templates in `decks/` (one .sp per measurement),
Tcl for STA in `sta/`, tests in `tests/` (inputs we write: `tests/cases/`, files taken from
elsewhere: `tests/fixtures/`). `make` drives the stages, `make test` runs pytest.

## Kit and corners (`recapo.kit`)
* `kit()` -> Kit for $PDK_ROOT/$PDK (sky130A); `Kit("nokit").check()` raises `KitError`.
* `corner("tt_025C_1v80")` -> Corner(process="tt", temp=25.0, vdd=1.8).
  Spine corners: `SPINE_CORNERS` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v20);
  `SHIPPED_CORNERS` are the first three.
* `check_wl(device, w, l)` raises `KitError` if W/L (um) is outside the model bins.
* Model library: `libs.tech/combined/sky130.lib.spice`, `.lib <path> <process>`.

## Runner (`recapo.runner`)
* `make_deck(name, template, corner_name=None, **params) -> Deck`: renders `decks/<template>.sp`
  (string.Template, `${x}`); with a corner it adds `${model_lib} ${process} ${temp} ${vdd}`.
* Deck header lines `*@meas a b` and `*@data f.dat` declare required outputs.
  Decks write files relative to their run folder (never absolute paths: the deck hash must be
  stable across clones).
* `run_all(decks, workers=None) -> [ {"meas": {name: [floats]}, "data": {file: ndarray}} ]`.
  Cached by deck hash (deck text + model lib path + ngspice version) in `work/cache/`;
  a run folder per deck in `work/run/`; each real ngspice start is appended to
  `work/ngspice_runs.txt` (`runs_count()`); workers = $RECAPO_JOBS or nproc.
* Any ngspice error (timestep too small, singular matrix, ...), a missing/failed `.meas`, or a
  NaN raises `SimError` naming the deck; nothing is cached for it.
* `$RECAPO_WORK` (default `work/`) holds run/, cache/ and results/ (never committed).

## Stages and their outputs
Each stage is a module with a `main()` (`python -m recapo.<module>`), reads earlier stages'
results from `work/results/`, writes its own there, and writes a small committed summary
`reports/<stage>.json` (numbers with deck hash, corner and units). `recapo.report` writes
`reports/spine.md` and the histograms.

| stage | module | results |
|---|---|---|
| device LUT | `cv_lut` | `work/results/lut/<device>_w<W>_l<L>_<process>_<T>.npz` |
| charge cross-check | `charge_check` | `reports/charge_check.json` |
| fit | `cv_fit` | `work/results/fit/...`, `reports/cv_fit.json` (seed, sample list, held-out) |
| ratio | `ratio` | `reports/ratio.json` |
| pin charge | `pin_charge` | `work/results/pincap/<cell>__<corner>__<netlist>.json` |
| prediction | `predict` | `reports/predict.json` |
| truth / NLDM | `truth`, `nldm` | `work/results/truth/...`, `work/results/nldm/...` |
| Liberty | `liberty` | `work/frag/<corner>/<cell>.lib` -> make merges -> `samples/recapo_hd__<corner>.lib` |
| QA / shipped | `qa`, `shipped` | `reports/shipped.json` |
| layout | `extract` | `work/results/extract/<cell>.spice` |

### Pin-charge result format (`work/results/pincap/<cell>__<corner>__<netlist>.json`)
```
{"cell": "sky130_fd_sc_hd__a221oi_1", "corner": "tt_025C_1v80", "netlist": "schematic",
 "units": "F", "load_F": ..., "pins": {"A1": {
     "side": {"A2": 1, "B1": 0, ...},                 # side inputs that make A1 control Y
     "rise": {"free": C, "held": C, "gate": C, "miller": C, "window_s": [t0, t1],
              "deck": {"free": hash12, "held": hash12}, "bias": {...node voltages...}},
     "fall": {...}}}}
```
Capacitances are in farads; Liberty writes pF (the shipped header's capacitive_load_unit).

## Sign convention for device capacitances
See `recapo.cv_lut` docstring: totals are reported as positive self-capacitance
Cgg_total = cgg + cgso + cgdo + cgbo, and transcapacitances Cgx = -dQg/dVx (>= 0 in normal
operation), all in farads.
