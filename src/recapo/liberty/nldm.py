"""NLDM tables (12 x 10) of every combinational arc of a cell, from the project's own transient runs.

One deck per (cell, corner, netlist, related pin) (decks/nldm_table.sp), so a cell's arcs run on
several cores, each in one model load: every arc of that pin (recapo.cell.model: one per related
pin, output and sense) x every sensitising side state of it x both input edges x every (input
transition, output load) point; each point is its own tran from the DC steady state of its
pre-edge code. The arc's output carries the point's load, the other outputs the smallest index_2
load.

Axes and limits: recapo.liberty.drive (docs/NLDM.md: index_1 from the library's fastest edge to
max_transition, index_2 from the cell's smallest input pin to max_capacitance). Windows and steps
per row and load from the same drive ladder: the window after the ramp is SETTLE_FACTOR x the
row's |delay| + transition at that load, rounded up to whole steps; the largest time step is
max(the row's transition, RAMP_SHARE x ramp) / STEP_DIV and at most ramp / RAMP_STEPS. `fine=True`
halves the step and reltol (the step study, reports/nldm_steps.json). Every point must start
within SWING of its swing from the pre-edge DC level and end within SWING of the post-edge one
(the truth run's levels: the rails at nominal supply), else SimError naming the deck.

Thresholds and units come from the shipped header (recapo.liberty.header): delays between the
input and output thresholds, transitions between the slew thresholds divided by
slew_derate_from_library; the input ramp is linear from 0 to Vdd, so its 0-100 % time is the
table's transition x derate / (upper - lower slew threshold fraction of the input edge).

Liberty carries no `when`, so an arc's unconditional table must hold for every side state: per
point the largest value over the states (cell_rise, cell_fall, rise_transition, fall_transition).
The result keeps every state's tables and the per-point minimum.

Results: work/results/nldm/<cell>__<corner>__<netlist>.json (times in the library time unit, loads
in the library capacitance unit); `python -m recapo.liberty.nldm [cell...] [corner...]` (default
$RECAPO_CELLS x $RECAPO_CORNERS) writes <reports>/nldm.json (recapo.kit.reports_dir).
"""
from __future__ import annotations

import hashlib
import json
import math
import sys
from pathlib import Path

from .. import atomic
from ..cell import netlist as _netlist
from ..cell.model import cell as _cell, selected_cells
from ..cell.truth import NotFunctional, truth_deck
from ..kit import KitError, reports_dir, selected_corners
from ..sim.runner import Deck, SimError, make_deck, run_all, work_dir
from . import drive
from .header import Header, header

SETTLE_FACTOR = 4.0            # window after the ramp = SETTLE_FACTOR x the row's |delay| + transition at the load
T0_STEPS = 10                  # quiet time before the ramp, in largest steps (the state is already DC steady)
STEP_DIV = 40                  # largest time step = max(the row's transition, RAMP_SHARE x ramp) / STEP_DIV
RAMP_SHARE = 0.02              # no output switches faster than 1/50 of a slow input ramp (clkbuf_8: ~1/54)
RAMP_STEPS = 10                # and at least this many steps across the input ramp (a221oi_1 ff: 0.7 % at a 6 ps input)
RELTOL = 5e-4                  # half ngspice's default: at 1e-3 and STEP_DIV 20 the step study moved values by 2 %
FINE = {"step_div": 2 * STEP_DIV, "reltol": RELTOL / 2}    # the step and tolerance study
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SWING = drive.SWING
rows, dc_levels, check_swing, round2 = drive.rows, drive.dc_levels, drive.check_swing, drive.round2


class NldmError(RuntimeError):
    pass


class StepError(NldmError):
    """The step study cannot compare: a (cell, corner), arc, state, table, row or point is in one of
    the two results and not the other, the axes differ, or a value is not a finite number. Each
    of these used to read as "no change" (zip stops at the shorter list) or crash unnamed."""


def axes(dr: dict, h: Header, keep: list[int] | None = None) -> dict:
    """index_1/index_2 (library units) from the drive record (recapo.liberty.drive), loads (F),
    and per kept row and load q = k x len(index_2) + il the row's time scales (s) at that load."""
    index_1, index_2 = dr["index_1"], dr["index_2"]
    w = drive.windows(dr, index_2)
    keep = range(len(w["slow"])) if keep is None else keep
    return {"index_1": index_1, "index_2": index_2, "loads_F": [x * h.cap_F for x in index_2],
            "slow_s": [x * h.time_s for k in keep for x in w["slow"][k]],
            "fast_s": [x * h.time_s for k in keep for x in w["fast"][k]]}


def nldm_decks(c, corner_name: str, dr: dict, source="schematic", fine: bool = False
               ) -> list[tuple[Deck, list[dict], dict]]:
    """The table decks, one per related pin (so a cell's arcs run on several cores); `fine` halves
    the largest time step and reltol (the step study)."""
    c = _cell(c)
    h = header()
    every = rows(c)
    out = []
    for pin in dict.fromkeys(r["arc"].related_pin for r in every):
        keep = [k for k, r in enumerate(every) if r["arc"].related_pin == pin]
        rs = [every[k] for k in keep]
        ax = axes(dr, h, keep)
        name = f"nldm_table/{c.name}/{corner_name}/{_netlist.source_name(source)}/{pin}" + ("/fine" if fine else "")
        d = make_deck(
            name, "nldm_table", corner_name, **drive.row_deck_params(c, corner_name, rs, ax["loads_F"][0], source),
            ntr=len(ax["index_1"]), ncl=len(ax["index_2"]), reltol=f"{FINE['reltol'] if fine else RELTOL:g}",
            transitions=" ".join(f"{x * h.time_s:.6g}" for x in ax["index_1"]),
            loads=" ".join(f"{x:.6g}" for x in ax["loads_F"]),
            slow=" ".join(f"{x:.4g}" for x in ax["slow_s"]), fast=" ".join(f"{x:.4g}" for x in ax["fast_s"]),
            step_div=FINE["step_div"] if fine else STEP_DIV, ramp_share=RAMP_SHARE, t0_steps=T0_STEPS,
            ramp_steps=2 * RAMP_STEPS if fine else RAMP_STEPS, settle=SETTLE_FACTOR)
        out.append((d, rs, ax))
    return out


def deck_id(decks: list[Deck]) -> str:
    """One 12-hex name for a (cell, corner)'s table decks: the hash of their hashes in order."""
    return hashlib.sha256(" ".join(d.hash for d in decks).encode()).hexdigest()[:12]


def result_path(c, corner_name: str, source="schematic", fine: bool = False) -> Path:
    return work_dir() / "results" / "nldm" / \
        f"{_cell(c).name}__{corner_name}__{_netlist.source_name(source)}{'__fine' if fine else ''}.json"


def _grid(vals, n1, n2):
    return [[vals[i * n2 + j] for j in range(n2)] for i in range(n1)]


def _pointwise(grids, f):
    return [[f(g[i][j] for g in grids) for j in range(len(grids[0][0]))] for i in range(len(grids[0]))]


def spread(lo, hi) -> float | None:
    """Largest max/min ratio over the table points whose minimum is positive (a delay may be
    negative at a slow input ramp, where a ratio means nothing); None if there is none."""
    r = [b / a for ra, rb in zip(lo, hi) for a, b in zip(ra, rb) if a > 0]
    return round(max(r), 4) if r else None


def compute_all(pairs, source="schematic", fine: bool = False) -> dict:
    """{(cell name, corner): result} for functional (cell, corner) pairs, their decks run in
    parallel (RECAPO_JOBS); a not-functional pair raises NotFunctional naming its truth deck."""
    cs = [(_cell(c), k) for c, k in pairs]
    for c, k in cs:
        st = c.status(k, source)
        if not st["functional"]:
            raise NotFunctional(truth_deck(c, k, source), st["finding"])
    drives = drive.measure_all(cs, source)
    built = [(c, k, nldm_decks(c, k, drives[(c.name, k)], source, fine)) for c, k in cs]
    results = iter(run_all([d for _, _, ds in built for d, _, _ in ds]))
    out = {}
    for c, k, ds in built:
        res = [next(results) for _ in ds]
        out[(c.name, k)] = parse(c, k, source, drives[(c.name, k)], ds, res, fine)
    return out


def compute(c, corner_name: str, source="schematic", fine: bool = False) -> dict:
    """Tables of every arc at one corner; NotFunctional where the truth run finds no logic levels."""
    c = _cell(c)
    return compute_all([(c, corner_name)], source, fine)[(c.name, corner_name)]


def _r(x: float) -> float:
    return float(f"{x:.7g}")


def parse(c, corner_name: str, source, dr: dict, ds: list, results: list[dict],
          fine: bool = False) -> dict:
    h = header()
    st = c.status(corner_name, source)
    ax = ds[0][2]
    n1, n2 = len(ax["index_1"]), len(ax["index_2"])
    derate = h.thresholds["slew_derate_from_library"]
    to_t = 1.0 / h.time_s
    per = {}      # arc name -> state index -> table -> grid
    for (d, rs, _), res in zip(ds, results):
        check_swing(d, res, rs, n1 * n2, st)
        m = res["meas"]
        for k, r in enumerate(rs):
            sl = slice(k * n1 * n2, (k + 1) * n1 * n2)
            oe = r["out_edge"]
            tabs = per.setdefault(r["arc"].name, {}).setdefault(r["k"], {})
            tabs[f"cell_{oe}"] = _grid([_r(x * to_t) for x in m["nd"][sl]], n1, n2)
            tabs[f"{oe}_transition"] = _grid([_r(abs(x) / derate * to_t) for x in m["ns"][sl]], n1, n2)
    arcs = {}
    for a in c.arcs():
        states = [per[a.name][k] for k in range(len(a.states))]
        rec = {"kind": a.kind, "related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.sense,
               "states": [dict(s) for s in a.states]}
        for t in TABLES:
            grids = [s[t] for s in states]
            rec[t] = _pointwise(grids, max)
            rec[f"{t}_min"] = _pointwise(grids, min)
            # which state gives the unconditional (worst) value at each point
            rec[f"{t}_worst_state"] = [[max(range(len(grids)), key=lambda s: grids[s][i][j]) for j in range(n2)]
                                       for i in range(n1)]
        rec["per_state"] = [{t: s[t] for t in TABLES} for s in states]
        arcs[a.name] = rec
    out = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source),
           "deck": deck_id([d for d, _, _ in ds]), "decks": {rs[0]["arc"].related_pin: d.hash[:12] for d, rs, _ in ds},
           "units": {"time": h.units["time_unit"],
                                          "capacitance": f"{h.capacitive_load_unit[0]:g}{h.cap_unit_name}"},
           "truth_deck": st["deck"], "probe": dr["probe"],
           "index_1": ax["index_1"], "index_2": ax["index_2"],
           "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
           "drive": {"deck": dr["deck"], "max_transition": dr["max_transition"], "fastest_edge": dr["fastest_edge"],
                     "c_min": dr["c_min"], "max_capacitance": {o: v["max_capacitance"] for o, v in dr["outputs"].items()}},
           "step": {"step_div": FINE["step_div"] if fine else STEP_DIV, "reltol": FINE["reltol"] if fine else RELTOL,
                    "settle_factor": SETTLE_FACTOR, "ramp_share": RAMP_SHARE, "t0_steps": T0_STEPS},
           "n_tran": sum(len(rs) for _, rs, _ in ds) * n1 * n2, "arcs": arcs}
    atomic.write_json(result_path(c, corner_name, source, fine), out)
    return out


def load(c, corner_name: str, source="schematic") -> dict:
    """The stored result if it belongs to today's decks (same drive, same netlist), else computed."""
    c = _cell(c)
    p = result_path(c, corner_name, source)
    if p.is_file():
        r = json.loads(p.read_text())
        dr = drive.measure(c, corner_name, source)
        if r.get("deck") == deck_id([d for d, _, _ in nldm_decks(c, corner_name, dr, source)]):
            return r
    return compute(c, corner_name, source)


def summary(r: dict) -> dict:
    """Short form for reports: per arc the spread over the side states (largest max/min over the
    points) and which states are the worst anywhere in the table; the limits and the axes."""
    arcs = {}
    for name, a in r["arcs"].items():
        e = {"n_states": len(a["states"])}
        for t in TABLES:
            worst = sorted({k for row in a[f"{t}_worst_state"] for k in row})
            e[t] = {"spread_max_over_min": spread(a[f"{t}_min"], a[t]), "worst_states": [a["states"][k] for k in worst]}
        arcs[name] = e
    return {"deck": r["deck"], "decks": r["decks"], "probe_deck": r["probe"]["deck"], "t_p_s": r["probe"]["t_p_s"],
            "units": r["units"], "index_1": r["index_1"], "index_2": r["index_2"], "drive": r["drive"], "arcs": arcs}


def write_report(cells=None, corners=None, source="schematic") -> dict:
    """reports/nldm.json from the stored results of the given cells and corners (all stored ones)."""
    rep = {"stage": "nldm", "netlist": _netlist.source_name(source),
           "rule": "Liberty value per point = max over the arc's side states; min and max shown here",
           "cells": {}}
    for c in cells or [c for c in selected_cells() if c.kind == "combinational"]:
        c = _cell(c)
        for k in corners or selected_corners():
            p = result_path(c, k, source)
            if p.is_file() and "n_tran" in json.loads(p.read_text()):    # (older layouts are stale)
                rep["cells"].setdefault(c.name, {})[k] = summary(json.loads(p.read_text()))
            elif not c.functional(k, source):
                rep["cells"].setdefault(c.name, {})[k] = {"not_functional": c.status(k, source)["deck"]}
            else:
                # a functional pair without its tables would simply be left out of the report
                raise NldmError(f"{c.name} {k}: no NLDM result at {p} (stale or missing): run its tables first")
    atomic.write_json(reports_dir() / "nldm.json", rep)
    return rep


STEP_BOUND_PCT = 0.5            # the step study's bound on any table value's change


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def step_change(base: dict, fine: dict, where: str = "step study", shape: tuple[int, int] | None = None) -> dict:
    """Per table kind: the largest change of any per-state table value (fine - base) in % of the
    fine value, where it is, and the largest absolute change (library time unit). Both results
    must hold the same arcs, states, tables and grid points (shape: (len(index_1), len(index_2))
    of every grid, where the caller knows the axes), every value a finite number, else StepError
    naming `where` (cell and corner), the table, arc, state and point."""
    only_b, only_f = sorted(set(base["arcs"]) - set(fine["arcs"])), sorted(set(fine["arcs"]) - set(base["arcs"]))
    if only_b or only_f or not base["arcs"]:
        raise StepError(f"{where}: arcs as written {sorted(base['arcs'])}, fine {sorted(fine['arcs'])}: "
                        f"only as written {only_b}, only fine {only_f}")
    out = {}
    for t in TABLES:
        worst = {"max_change_pct": 0.0, "max_abs_change": 0.0, "where": None, "n": 0}
        for an, a in base["arcs"].items():
            fa = fine["arcs"][an]
            nb, nf, ns = len(a["per_state"]), len(fa["per_state"]), len(a["states"])
            if not nb == nf == ns or a["states"] != fa["states"]:
                raise StepError(f"{where} {t} {an}: {nb} state tables as written, {nf} fine, {ns} states named; "
                                f"states as written {a['states']}, fine {fa['states']}")
            for k, (sb, sf) in enumerate(zip(a["per_state"], fa["per_state"])):
                for label, s in (("as written", sb), ("fine", sf)):
                    if t not in s:
                        raise StepError(f"{where} {t} {an} state {a['states'][k]}: no {t} table {label}")
                rows_b, rows_f = [len(r) for r in sb[t]], [len(r) for r in sf[t]]
                if rows_b != rows_f or not rows_b or 0 in rows_b or (shape and rows_b != [shape[1]] * shape[0]):
                    raise StepError(f"{where} {t} {an} state {a['states'][k]}: row lengths {rows_b} as written, "
                                    f"{rows_f} fine" + (f", axes {shape[0]} x {shape[1]}" if shape else ""))
                for i, (rb, rf) in enumerate(zip(sb[t], sf[t])):
                    for j, (vb, vf) in enumerate(zip(rb, rf)):
                        if not (_finite(vb) and _finite(vf)):
                            raise StepError(f"{where} {t} {an} state {a['states'][k]} point ({i}, {j}): "
                                            f"as written {vb!r}, fine {vf!r}: not a finite number")
                        worst["n"] += 1
                        d = vf - vb
                        # a value that moves off zero has no relative change: infinitely far
                        pct = 100.0 * abs(d) / abs(vf) if vf else (0.0 if d == 0 else math.inf)
                        if abs(d) > worst["max_abs_change"]:
                            worst["max_abs_change"] = abs(d)
                        if pct > worst["max_change_pct"]:
                            worst.update(max_change_pct=pct, where={"arc": an, "state": a["states"][k], "i": i, "j": j,
                                                                    "base": vb, "fine": vf})
        worst["max_change_pct"] = round(worst["max_change_pct"], 4)
        worst["max_abs_change"] = float(f"{worst['max_abs_change']:.4g}")
        out[t] = worst
    return out


def step_study(pairs, source="schematic") -> dict:
    """Every table of the pairs with the largest time step and reltol halved (FINE) against the
    tables as written; <reports>/nldm_steps.json. A pair without both results, or whose two results
    differ in axes, arcs, states or points, is a StepError (step_failures judges the bound)."""
    base = compute_all(pairs, source)
    fine = compute_all(pairs, source, fine=True)
    want = [(_cell(c).name, k) for c, k in pairs]
    for key in want:
        for label, res in (("as written", base), ("fine", fine)):
            if key not in res:
                raise StepError(f"{key[0]} {key[1]}: no NLDM result {label}")
    for key in [*base, *fine]:
        if key not in want:
            raise StepError(f"{key[0]} {key[1]}: a result nobody asked for")
    rep = {"stage": "nldm_steps", "bound_pct": STEP_BOUND_PCT,
           "rule": f"largest step max(transition, {RAMP_SHARE} x ramp) / {STEP_DIV} and reltol {RELTOL:g} (as written) "
                   f"against / {FINE['step_div']} and reltol {FINE['reltol']:g}; change in % of the fine value",
           "cells": {}}
    for key in base:
        b, f = base[key], fine[key]
        for ax in ("index_1", "index_2"):
            # the fine run must sit at the same points, or the change compares different tables
            if b[ax] != f[ax]:
                raise StepError(f"{key[0]} {key[1]}: {ax} as written {b[ax]}, fine {f[ax]}")
        ch = step_change(b, f, f"{key[0]} {key[1]}", (len(b["index_1"]), len(b["index_2"])))
        rep["cells"].setdefault(key[0], {})[key[1]] = {"deck": base[key]["deck"], "fine_deck": fine[key]["deck"],
                                                       "units": base[key]["units"], "tables": ch}
    rep["worst_pct"] = max((v["tables"][t]["max_change_pct"] for c in rep["cells"].values() for v in c.values()
                            for t in TABLES), default=None)
    atomic.write_json(reports_dir() / "nldm_steps.json", rep)
    return rep


def step_failures(rep: dict, pairs) -> list[str]:
    """One line per figure of the study that fails: for every (cell name, corner) of `pairs` and
    every table kind, max_change_pct must be in the report, a number, and <= STEP_BOUND_PCT. A
    missing pair, table or figure, or one that is not a number, is a failure; so is a study of no
    pair at all (it checked nothing). Each line names cell, corner, table and figure."""
    if not pairs:
        return ["nldm step study: no functional (cell, corner) pair: nothing was compared"]
    bad = []
    cells = rep["cells"] if "cells" in rep else {}
    for name, k in pairs:
        if name not in cells or k not in cells[name]:
            bad.append(f"{name} {k}: no step study record (max_change_pct of every table missing)")
            continue
        v = cells[name][k]
        tabs = v["tables"] if "tables" in v else {}
        for t in TABLES:
            if t not in tabs or "max_change_pct" not in tabs[t]:
                bad.append(f"{name} {k} {t}: max_change_pct missing from the step study record")
                continue
            x = tabs[t]
            p = x["max_change_pct"]
            if not isinstance(p, (int, float)) or isinstance(p, bool) or math.isnan(p):
                bad.append(f"{name} {k} {t}: max_change_pct {p!r} is not a number")
            elif p > STEP_BOUND_PCT:
                w = x["where"] if "where" in x else None
                at = (f" at {w['arc']} state {w['state']} point ({w['i']}, {w['j']}): as written {w['base']}, "
                      f"fine {w['fine']}") if w else ""
                bad.append(f"{name} {k} {t}: max_change_pct {p:g} % > STEP_BOUND_PCT {STEP_BOUND_PCT:g} %{at} "
                           f"[nldm {v['deck']} / fine {v['fine_deck']}]")
    return bad


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    steps = "--steps" in argv
    argv = [a for a in argv if a != "--steps"]
    named = [a for a in argv if not a.startswith(("tt_", "ss_", "ff_", "sf_", "fs_"))]
    cells = [_cell(a) for a in named] or [c for c in selected_cells() if c.kind == "combinational"]
    corners = [a for a in argv if a not in named] or selected_corners()
    pairs = []
    for n in cells:
        c = _cell(n)
        for k in corners:
            if c.functional(k):
                pairs.append((c, k))
            else:
                print(f"{c.short:9s} {k}: not functional [truth {c.status(k)['deck']}]: no arcs")
    try:
        if steps:
            rep = step_study(pairs)
            for name, ks in rep["cells"].items():
                for k, v in ks.items():
                    print(f"{_cell(name).short:9s} {k} [{v['deck']} / fine {v['fine_deck']}] " + "  ".join(
                        f"{t} {x['max_change_pct']:.3g} %" for t, x in v["tables"].items()))
            print(f"worst change {rep['worst_pct']} % (bound {STEP_BOUND_PCT} %)")
            # the study is a gate: a value past the bound, or a figure that is missing, fails it
            bad = step_failures(rep, [(c.name, k) for c, k in pairs])
            for b in bad:
                print(f"FAILED nldm step study: {b}", file=sys.stderr)
            return 1 if bad else 0
        res = compute_all(pairs)
    except (SimError, KitError, NldmError) as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    for (name, k), r in res.items():
        s = summary(r)
        print(f"{_cell(name).short:9s} {k} [{r['deck']}] {r['n_tran']} tran; t_p {r['probe']['t_p_s']:.3g} s "
              f"[{r['probe']['deck']}]; index_1 {r['index_1']} {r['units']['time']}")
        for an, a in s["arcs"].items():
            print(f"    {an:24s} " + "  ".join(
                f"{t} x{a[t]['spread_max_over_min']}" for t in ("cell_rise", "cell_fall")))
    try:
        write_report(cells, corners)
    except NldmError as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
