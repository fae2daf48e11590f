# Recapo

Device C-V and pin-capacitance kit for wide-voltage sky130 logic (0.2 V to 1.8 V; tt/ss/ff;
-40/25/125 C). Every number comes from the project's own ngspice runs on the kit at
`$PDK_ROOT/sky130A` (default `/opt/pdk`); shipped Liberty is only compared against.

## Set-up on a fresh machine (two commands)

```
make        # venv + packages, then the default set: Liberty for sky130_fd_sc_hd__a221oi_1
            # at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v20 -> samples/
make test   # runs pytest (sign-off: liberty-parser, OpenSTA, Yosys, shipped comparison, QA)
```

Needs on PATH: ngspice 45, sta (OpenSTA), yosys, magic, netgen; Python 3.11.
`RECAPO_JOBS` sets the number of parallel ngspice decks (default: all cores; each deck runs one
thread in its own folder under `work/run/`). Results are cached by deck hash in `work/cache/`,
so a second `make` runs no ngspice. `.ci/run` runs `make test` and prints `UNMET.md`.

## Layout
- `decks/` SPICE deck templates, one per measurement (`${name}` placeholders).
- `src/recapo/` the stages: `runner` (render, hash, cache, run, convergence check), `kit`,
  `cv_lut`, `charge_check`, `cv_fit`, `ratio`, `pin_charge`, `predict`, `extract`, `truth`,
  `nldm`, `liberty`, `shipped`, `qa`, `report`.
- `sta/` Tcl for OpenSTA. `samples/` merged Liberty per corner. `reports/` short reports.
- `tests/cases/` inputs we wrote; `tests/fixtures/` inputs taken from elsewhere.
- `docs/ARCHITECTURE.md` conventions (deck headers, result formats, sign convention).
