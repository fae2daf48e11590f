"""NLDM tables (2 x 2) of every combinational arc of a cell, from the project's own transient runs.

One deck per (cell, corner, netlist) (decks/nldm_table.sp) runs, in one model load, every arc
(recapo.cell.model: one per related pin, output and sense) x every sensitising side state of it x
both input edges x every (input transition, output load) point; each point is its own tran from
the DC steady state of its pre-edge code. The arc's output carries the point's load, the other
outputs the smallest index_2 load.

Time scale: recapo.cell.speed.probe gives the cell's output time t_p at the corner (slowest of
50 % delay and 20-80 % transition over all arcs, states and edges, near-step input, LOAD_F on every
output). index_1 (input transitions) is round2(f x t_p) for f in SLEW_FACTORS; index_2 (loads) is
the same at every corner: capacitance is a property of the fanout, not of the corner's speed. The
window after the ramp is SETTLE_FACTOR x t_p, stretched by load / probe load for loads above the
probe's. Every point must start within SWING of its swing from the pre-edge DC level and end
within SWING of the post-edge one (the truth run's levels: the rails at nominal supply), else
SimError naming the deck.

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

import json
import math
import sys
from pathlib import Path

from .. import atomic
from ..cell import netlist as _netlist
from ..cell.model import cell as _cell, selected_cells
from ..cell.truth import NotFunctional, truth_deck
from ..kit import KitError, corner, reports_dir, selected_corners
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir
from .header import Header, header

SLEW_FACTORS = (0.5, 4.0)      # index_1 = factor x t_p (rounded to 2 significant digits)
LOADS_PF = (0.002, 0.02)       # index_2, pF: about one and ten input pins of a small hd cell
SETTLE_FACTOR = 20.0           # window after the ramp = SETTLE_FACTOR x t_p x max(1, load / probe load)
T0_FACTOR = 1.0                # quiet time before the ramp, x t_p (the state is already DC steady)
TMAX_DIV = 10                  # largest time step = shortest ramp / TMAX_DIV
SWING = 0.05                   # output must start and end within 5 % of its swing of its DC levels
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def round2(x: float) -> float:
    if x <= 0 or not math.isfinite(x):
        raise ValueError(f"cannot round {x}")
    e = math.floor(math.log10(x)) - 1
    return float(f"{round(x / 10 ** e) * 10 ** e:.3g}")


def rows(c) -> list[dict]:
    """(arc, state, input edge) in arc order, state order, rise before fall: the deck's rows."""
    out = []
    for a in c.arcs():
        for k, st in enumerate(a.states):
            side = dict(st)
            for e in ("rise", "fall"):
                out.append({"arc": a, "k": k, "side": side, "in_edge": e, "out_edge": a.out_edge(e),
                            "lo": {**side, a.related_pin: 0 if e == "rise" else 1},
                            "hi": {**side, a.related_pin: 1 if e == "rise" else 0}})
    return out


def _span(h: Header, edge: str) -> float:
    t = h.thresholds
    return (t[f"slew_upper_threshold_pct_{edge}"] - t[f"slew_lower_threshold_pct_{edge}"]) / 100.0


def axes(probe: dict, h: Header) -> dict:
    """index_1/index_2 (library units), loads (F) and windows (s) from the speed probe."""
    tp = probe["t_p_s"]
    index_1 = [round2(f * tp / h.time_s) for f in SLEW_FACTORS]
    index_2 = list(LOADS_PF)
    loads_F = [x * h.cap_F for x in index_2]
    settles = [SETTLE_FACTOR * tp * max(1.0, cl / probe["load_F"]) for cl in loads_F]
    ramps_min = min(index_1) * h.time_s * h.thresholds["slew_derate_from_library"] / \
        max(_span(h, "rise"), _span(h, "fall"))
    return {"index_1": index_1, "index_2": index_2, "loads_F": loads_F, "settles_s": settles,
            "t0_s": T0_FACTOR * tp, "tmax_s": ramps_min / TMAX_DIV}


def nldm_deck(c, corner_name: str, probe: dict, source="schematic") -> tuple[Deck, list[dict], dict]:
    c = _cell(c)
    h = header()
    vdd = corner(corner_name).vdd
    rs = rows(c)
    ax = axes(probe, h)
    t = h.thresholds
    v = lambda pct: f"{vdd * pct / 100.0:.6g}"
    lvl = lambda x: f"{x * vdd:.6g}"
    tables = []
    for p in c.inputs:
        q = p.lower()
        tables += [{"name": f"lv0_{q}", "values": " ".join(lvl(r["lo"][p]) for r in rs)},
                   {"name": f"lv1_{q}", "values": " ".join(lvl(r["hi"][p]) for r in rs)},
                   {"name": f"si_{q}", "values": " ".join(str(int(r["arc"].related_pin == p)) for r in rs)}]
    for o in c.outputs:
        tables.append({"name": f"so_{o.lower()}", "values": " ".join(str(int(r["arc"].pin == o)) for r in rs)})
    tables += [{"name": "vin", "values": " ".join(v(t[f"input_threshold_pct_{r['in_edge']}"]) for r in rs)},
               {"name": "vout", "values": " ".join(v(t[f"output_threshold_pct_{r['out_edge']}"]) for r in rs)},
               {"name": "vlo", "values": " ".join(v(t[f"slew_lower_threshold_pct_{r['out_edge']}"]) for r in rs)},
               {"name": "vhi", "values": " ".join(v(t[f"slew_upper_threshold_pct_{r['out_edge']}"]) for r in rs)},
               {"name": "rs", "values": " ".join(
                   f"{t['slew_derate_from_library'] / _span(h, r['in_edge']):.9g}" for r in rs)}]
    ins = [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}", "pin": p.lower()} for p in c.inputs]
    outs = [{"name": f"l_{o.lower()}", "node": f"out_{o.lower()}", "pin": o.lower()} for o in c.outputs]
    d = make_deck(
        f"nldm_table/{c.name}/{corner_name}/{_netlist.source_name(source)}", "nldm_table", corner_name,
        cell=c.name, netlist_name=_netlist.source_name(source), netlist=c.netlist(source).deck_text,
        ports=c.instance_nodes(), nrows=len(rs), ntr=len(ax["index_1"]), ncl=len(ax["index_2"]),
        input_sources=cards("nldm_pwl", ins),
        load_caps=cards("nldm_load", [dict(o, value=f"{ax['loads_F'][0]:.6g}") for o in outs]),
        row_tables=cards("nldm_row", tables),
        transitions=" ".join(f"{x * h.time_s:.6g}" for x in ax["index_1"]),
        loads=" ".join(f"{x:.6g}" for x in ax["loads_F"]),
        settles=" ".join(f"{x:.6g}" for x in ax["settles_s"]),
        t0=f"{ax['t0_s']:.6g}", tmax=f"{ax['tmax_s']:.6g}", cmin=f"{min(ax['loads_F']):.6g}",
        set_inputs=cards("nldm_set_input", ins), set_loads=cards("nldm_set_load", outs),
        sum_inputs=cards("nldm_sum", [{"vec": "xin", "sel": f"si_{i['pin']}", "node": i["node"]} for i in ins]),
        sum_outputs=cards("nldm_sum", [{"vec": "yout", "sel": f"so_{o['pin']}", "node": o["node"]} for o in outs]))
    return d, rs, ax


def dc_levels(st: dict, r: dict) -> tuple[float, float]:
    """The arc output's DC levels (V) before and after the edge, from the corner's truth run."""
    from ..cell import logic
    o = r["arc"].pin
    return (st["y_V"][o][logic.code_of(r["lo"], st["inputs"])], st["y_V"][o][logic.code_of(r["hi"], st["inputs"])])


def check_swing(deck: Deck, res: dict, rs: list[dict], n_pts: int, st: dict) -> None:
    """Every point starts within SWING of its output swing from the pre-edge DC level and ends
    within SWING of the post-edge one (DC levels of the truth run at this corner: the rails at
    nominal supply, not quite the rails at 0.2 V), moving the way the arc says."""
    m = res["meas"]
    n = len(rs) * n_pts
    if any(len(m[k]) != n for k in ("nd", "ns", "ny0", "ny1")):
        raise SimError(deck, f"expected {n} points per measurement, got "
                             + ", ".join(f"{k} {len(m[k])}" for k in ("nd", "ns", "ny0", "ny1")))
    for i in range(n):
        r = rs[i // n_pts]
        y0, y1 = dc_levels(st, r)
        where = f"{r['arc'].name} state {r['side']} input {r['in_edge']} point {i % n_pts}"
        if (y1 > y0) != (r["out_edge"] == "rise"):
            raise SimError(deck, f"{where}: the truth run's DC levels {y0:.4g} V -> {y1:.4g} V do not {r['out_edge']}")
        tol = SWING * abs(y1 - y0)
        for what, y, w in (("at the ramp start", m["ny0"][i], y0), ("at the end", m["ny1"][i], y1)):
            if abs(y - w) > tol:
                raise SimError(deck, f"{where}: {r['arc'].pin} = {y:.4g} V {what}, not within {SWING:.0%} of its "
                                     f"swing ({tol:.3g} V) of the DC level {w:.4g} V: the output does not complete its swing")


def result_path(c, corner_name: str, source="schematic") -> Path:
    return work_dir() / "results" / "nldm" / f"{_cell(c).name}__{corner_name}__{_netlist.source_name(source)}.json"


def _grid(vals, n1, n2):
    return [[vals[i * n2 + j] for j in range(n2)] for i in range(n1)]


def _pointwise(grids, f):
    return [[f(g[i][j] for g in grids) for j in range(len(grids[0][0]))] for i in range(len(grids[0]))]


def spread(lo, hi) -> float | None:
    """Largest max/min ratio over the table points whose minimum is positive (a delay may be
    negative at a slow input ramp, where a ratio means nothing); None if there is none."""
    r = [b / a for ra, rb in zip(lo, hi) for a, b in zip(ra, rb) if a > 0]
    return round(max(r), 4) if r else None


def compute_all(pairs, source="schematic", probes: dict | None = None) -> dict:
    """{(cell name, corner): result} for functional (cell, corner) pairs, their decks run in
    parallel (RECAPO_JOBS); a not-functional pair raises NotFunctional naming its truth deck."""
    cs = [(_cell(c), k) for c, k in pairs]
    for c, k in cs:
        st = c.status(k, source)
        if not st["functional"]:
            raise NotFunctional(truth_deck(c, k, source), st["finding"])
    if probes is None:
        from ..cell import speed
        probes = speed.probe_all([(c, k) for c, k in cs], source)
    built = [(c, k, probes[(c.name, k)], *nldm_deck(c, k, probes[(c.name, k)], source)) for c, k in cs]
    results = run_all([b[3] for b in built])
    return {(c.name, k): parse(c, k, source, pr, d, rs, ax, res) for (c, k, pr, d, rs, ax), res in zip(built, results)}


def compute(c, corner_name: str, source="schematic", probe: dict | None = None) -> dict:
    """Tables of every arc at one corner; NotFunctional where the truth run finds no logic levels."""
    c = _cell(c)
    probes = None if probe is None else {(c.name, corner_name): probe}
    return compute_all([(c, corner_name)], source, probes)[(c.name, corner_name)]


def _r(x: float) -> float:
    return float(f"{x:.7g}")


def parse(c, corner_name: str, source, probe: dict, d: Deck, rs: list[dict], ax: dict, res: dict) -> dict:
    h = header()
    st = c.status(corner_name, source)
    n1, n2 = len(ax["index_1"]), len(ax["index_2"])
    check_swing(d, res, rs, n1 * n2, st)
    m = res["meas"]
    derate = h.thresholds["slew_derate_from_library"]
    to_t = 1.0 / h.time_s
    per = {}      # arc name -> state index -> table -> grid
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
           "deck": d.hash[:12], "units": {"time": h.units["time_unit"],
                                          "capacitance": f"{h.capacitive_load_unit[0]:g}{h.cap_unit_name}"},
           "truth_deck": st["deck"], "probe": {"deck": probe["deck"], "t_p_s": probe["t_p_s"],
                                               "load_F": probe["load_F"]},
           "index_1": ax["index_1"], "index_2": ax["index_2"],
           "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
           "settle_s": ax["settles_s"], "tmax_s": _r(ax["tmax_s"]), "n_tran": len(rs) * n1 * n2, "arcs": arcs}
    atomic.write_json(result_path(c, corner_name, source), out)
    return out


def load(c, corner_name: str, source="schematic") -> dict:
    """The stored result if it belongs to today's deck (same probe, same netlist), else computed."""
    c = _cell(c)
    p = result_path(c, corner_name, source)
    if p.is_file():
        r = json.loads(p.read_text())
        from ..cell import speed
        pr = speed.probe(c, corner_name, source)
        if r.get("deck") == nldm_deck(c, corner_name, pr, source)[0].hash[:12]:
            return r
        return compute(c, corner_name, source, pr)
    return compute(c, corner_name, source)


def summary(r: dict) -> dict:
    """Short form for reports: per arc min and max over the states of cell_rise/cell_fall."""
    arcs = {}
    for name, a in r["arcs"].items():
        e = {"n_states": len(a["states"])}
        for t in ("cell_rise", "cell_fall"):
            e[t] = {"min": a[f"{t}_min"], "max": a[t], "spread_max_over_min": spread(a[f"{t}_min"], a[t])}
        arcs[name] = e
    return {"deck": r["deck"], "probe_deck": r["probe"]["deck"], "t_p_s": r["probe"]["t_p_s"],
            "units": r["units"], "index_1": r["index_1"], "index_2": r["index_2"], "arcs": arcs}


def write_report(cells=None, corners=None, source="schematic") -> dict:
    """reports/nldm.json from the stored results of the given cells and corners (all stored ones)."""
    rep = {"stage": "nldm", "netlist": _netlist.source_name(source),
           "rule": "Liberty value per point = max over the arc's side states; min and max shown here",
           "cells": {}}
    for c in cells or selected_cells():
        c = _cell(c)
        for k in corners or selected_corners():
            p = result_path(c, k, source)
            if p.is_file() and "n_tran" in json.loads(p.read_text()):    # (older layouts are stale)
                rep["cells"].setdefault(c.name, {})[k] = summary(json.loads(p.read_text()))
            elif not c.functional(k, source):
                rep["cells"].setdefault(c.name, {})[k] = {"not_functional": c.status(k, source)["deck"]}
    atomic.write_json(reports_dir() / "nldm.json", rep)
    return rep


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    named = [a for a in argv if not a.startswith(("tt_", "ss_", "ff_", "sf_", "fs_"))]
    cells = [_cell(a) for a in named] or selected_cells()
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
        res = compute_all(pairs)
    except (SimError, KitError) as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    for (name, k), r in res.items():
        s = summary(r)
        print(f"{_cell(name).short:9s} {k} [{r['deck']}] {r['n_tran']} tran; t_p {r['probe']['t_p_s']:.3g} s "
              f"[{r['probe']['deck']}]; index_1 {r['index_1']} {r['units']['time']}")
        for an, a in s["arcs"].items():
            print(f"    {an:24s} " + "  ".join(
                f"{t} {a[t]['min'][0][0]:.4g}..{a[t]['max'][0][0]:.4g} (x{a[t]['spread_max_over_min']})"
                for t in ("cell_rise", "cell_fall")))
    write_report(cells, corners)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
