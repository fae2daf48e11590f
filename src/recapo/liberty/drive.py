"""The drive of a cell at a corner, and the NLDM axes and Liberty limits that follow from it.

The rule (docs/NLDM.md states it for people):
  * max_transition (library time unit) is the library's limit on any pin's transition. At a
    corner the kit ships, it is the shipped header's default_max_transition (a limit of the
    library's form, like its thresholds; no table is taken). At a corner the kit does not ship
    (0.2 V), the cells are orders of magnitude slower, so the limit scales with them: the shipped
    reference value times t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80), from the
    project's speed probes, rounded to 2 significant digits.
  * the fastest edge is the fastest output transition any functional cell of the library
    (the combinational cells) makes in its speed probe (near-step input, LOAD_F on every output): no cell
    of the library can drive an input faster. index_1 runs from it to max_transition (N_INDEX_1
    values, between geometric and linear: spread()).
  * c_min is the cell's own smallest input pin capacitance at the corner (the pin-charge result,
    the `capacitance` Liberty carries): about one gate of the library on the output.
  * max_capacitance of an output is the load at which its slowest output transition (over the
    arcs, side states and edges driving it, input at the fastest edge) reaches max_transition,
    measured on a load ladder (decks/drive_ladder.sp: LOAD_F x 4^k) and interpolated linearly
    between the two rungs around it. index_2 runs geometrically from c_min to max_capacitance
    (N_INDEX_2 values).
  * Windows and time steps of the NLDM points come from the same ladder: the slowest
    |delay| + transition at a load sets its window, the fastest transition its time step.

    python -m recapo.liberty.drive [cell...] [corner...]   -> <reports>/drive.json
"""
from __future__ import annotations

import functools
import math
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from ..cell import netlist as _netlist
from ..cell import speed, truth
from ..cell.model import COMBINATIONAL_CELLS, cell as _cell, selected_cells
from ..cell.truth import NotFunctional, truth_deck
from ..kit import SHIPPED_CORNERS, KitError, corner, kit, reports_dir, selected_corners
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir
from .header import Header, header, read_header, REFERENCE_CORNER

# Index lengths and spacing: the held-out check (recapo.liberty.verify) decides. Delay against input
# transition bends most at slow inputs and light loads (it falls through zero there), where a
# geometric index_1 leaves its widest steps: index_1 runs from geometric toward linear (SPREAD_1).
N_INDEX_1 = 12
N_INDEX_2 = 10
SPREAD_1 = 0.6                  # 1 = geometric, 0 = linear (see spread())
REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"
LADDER_STEP = 4.0
LADDER_N = 6                    # LOAD_F .. LOAD_F x 4^5 (4 fF .. 4.1 pF)
W0_FACTOR = 20.0                # first window = W0_FACTOR x the probe's t_p
GROW = 40.0                     # next window = GROW x (|delay| + transition) of the rung before
STEPS = 500                     # time steps per window (largest step = window / STEPS)
SWING = 0.05                    # output must start and end within 5 % of its swing of its DC levels


class DriveError(RuntimeError):
    pass


def round2(x: float) -> float:
    if x <= 0 or not math.isfinite(x):
        raise ValueError(f"cannot round {x}")
    e = math.floor(math.log10(x)) - 1
    return float(f"{round(x / 10 ** e) * 10 ** e:.3g}")


def round4(x: float) -> float:
    return float(f"{x:.4g}")


def spread(lo: float, hi: float, n: int, f: float = 1.0) -> list[float]:
    """n index values from lo to hi: lo + (hi - lo) (e^(b u) - 1) / (e^b - 1), u = k / (n - 1),
    b = f ln(hi / lo); f = 1 is the geometric series, f -> 0 the linear one."""
    if not 0 < lo < hi:
        raise DriveError(f"index range {lo:g} .. {hi:g} is empty")
    if n < 2:
        raise DriveError(f"an index needs 2 values or more, not {n}")
    b = f * math.log(hi / lo)
    return [round4(lo + (hi - lo) * math.expm1(b * k / (n - 1)) / math.expm1(b)) for k in range(n)]


def geometric(lo: float, hi: float, n: int) -> list[float]:
    return spread(lo, hi, n, 1.0)


# --- rows: one per (arc, sensitising side state, input edge) ----------------------------------

def rows(c) -> list[dict]:
    """(arc, state, input edge) in arc order, state order, rise before fall: the decks' rows."""
    out = []
    for a in _cell(c).arcs():
        for k, st in enumerate(a.states):
            side = dict(st)
            for e in ("rise", "fall"):
                out.append({"arc": a, "k": k, "side": side, "in_edge": e, "out_edge": a.out_edge(e),
                            "lo": {**side, a.related_pin: 0 if e == "rise" else 1},
                            "hi": {**side, a.related_pin: 1 if e == "rise" else 0}})
    return out


def span(h: Header, edge: str) -> float:
    t = h.thresholds
    return (t[f"slew_upper_threshold_pct_{edge}"] - t[f"slew_lower_threshold_pct_{edge}"]) / 100.0


def row_tables(c, rs: list[dict], vdd: float, h: Header) -> list[dict]:
    """`compose` rows: input levels before/after the edge, arc input/output selectors, threshold
    voltages, and rs (0..100 % ramp time per library transition) of every row."""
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
                   f"{t['slew_derate_from_library'] / span(h, r['in_edge']):.9g}" for r in rs)}]
    return tables


def row_deck_params(c, corner_name: str, rs: list[dict], cmin_F: float, source="schematic") -> dict:
    """The template parameters every row deck (drive ladder, NLDM table) shares: the cell, one PWL
    source per input, every output loaded with the lightest load cmin_F, the rows' `compose`
    tables and the per-row input, load and sum cards."""
    ins = [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}", "pin": p.lower()} for p in c.inputs]
    outs = [{"name": f"l_{o.lower()}", "node": f"out_{o.lower()}", "pin": o.lower()} for o in c.outputs]
    return {"cell": c.name, "netlist_name": _netlist.source_name(source), "netlist": c.netlist(source).deck_text,
            "ports": c.instance_nodes(), "nrows": len(rs), "cmin": f"{cmin_F:.6g}",
            "input_sources": cards("nldm_pwl", ins),
            "load_caps": cards("nldm_load", [dict(o, value=f"{cmin_F:.6g}") for o in outs]),
            "row_tables": cards("nldm_row", row_tables(c, rs, corner(corner_name).vdd, header())),
            "set_inputs": cards("nldm_set_input", ins), "set_loads": cards("nldm_set_load", outs),
            "sum_inputs": cards("nldm_sum", [{"vec": "xin", "sel": f"si_{i['pin']}", "node": i["node"]} for i in ins]),
            "sum_outputs": cards("nldm_sum", [{"vec": "yout", "sel": f"so_{o['pin']}", "node": o["node"]} for o in outs])}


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


# --- library-wide figures: max_transition and the fastest edge ----------------------------------

def functional_library(corner_name: str) -> list:
    """The combinational cells that work at the corner: their speed probes give the library's
    fastest edge. The tri-state, latch and flop cells drive through single-stage outputs of at
    most 4x drive; their fastest edges (at 4 fF, in reports/seq_table.json) are checked slower."""
    return [c for c in map(_cell, COMBINATIONAL_CELLS) if c.functional(corner_name)]


@functools.lru_cache(maxsize=None)
def _probes(corner_name: str) -> dict:
    cs = functional_library(corner_name)
    pairs = [(c, corner_name) for c in cs]
    if corner_name != REFERENCE_CORNER:
        pairs.append((_cell(REFERENCE_CELL), REFERENCE_CORNER))
    pairs.append((_cell(REFERENCE_CELL), corner_name))
    return speed.probe_all(list(dict.fromkeys(pairs)))


def shipped_max_transition(corner_name: str) -> float:
    """default_max_transition of the shipped header at a shipped corner (library time unit)."""
    from liberty.parser import parse_liberty
    from .header import header_text as shipped_header_text
    path = kit().shipped_lib(corner_name)
    v = parse_liberty(shipped_header_text(Path(path))).get("default_max_transition")
    if v is None:
        raise DriveError(f"{path}: header has no default_max_transition")
    h = read_header(str(path))
    return float(v) * h.time_s / header().time_s


def max_transition(corner_name: str) -> dict:
    """{"value": library time unit, "rule": text, "decks": [...]}"""
    if corner_name in SHIPPED_CORNERS:
        return {"value": shipped_max_transition(corner_name), "rule": "shipped default_max_transition", "decks": []}
    ps = _probes(corner_name)
    ref, here = ps[(REFERENCE_CELL, REFERENCE_CORNER)], ps[(REFERENCE_CELL, corner_name)]
    if not _cell(REFERENCE_CELL).functional(corner_name):
        raise NotFunctional(truth_deck(_cell(REFERENCE_CELL), corner_name), "the reference inverter does not work")
    scale = here["t_p_s"] / ref["t_p_s"]
    base = shipped_max_transition(REFERENCE_CORNER)
    return {"value": round2(base * scale), "rule": f"shipped {REFERENCE_CORNER} default_max_transition {base:g} x "
            f"t_p(inv_1) {here['t_p_s']:.4g} s / {ref['t_p_s']:.4g} s", "decks": [here["deck"], ref["deck"]]}


def fastest_edge(corner_name: str) -> dict:
    """The fastest output transition (library unit) of any functional library cell's speed probe."""
    h = header()
    best = None
    for c in functional_library(corner_name):
        p = _probes(corner_name)[(c.name, corner_name)]
        for j in p["jobs"]:
            tr = j["transition_s"] / h.thresholds["slew_derate_from_library"] / h.time_s
            if best is None or tr < best[0]:
                best = (tr, c.name, p["deck"], j)
    if best is None:
        raise DriveError(f"no functional library cell at {corner_name}")
    tr, name, deck, j = best
    return {"value": round2(tr), "cell": name, "deck": deck,
            "where": f"{j['related_pin']}->{j['pin']} input {j['in_edge']} state {j['state']}"}


def c_min(c, corner_name: str, source="schematic") -> dict:
    from ..pincap import pin_charge
    h = header()
    pc = pin_charge.ensure(c, corner_name, source)
    caps = {p: d["capacitance"] / h.cap_F for p, d in pc["pins"].items()}
    p = min(caps, key=caps.get)
    if "deck" not in pc:
        # c_min is quoted with the deck that measured it (reports/drive.json); it was null before
        raise DriveError(f"{_cell(c).name} {corner_name}: pin-charge result without its deck")
    return {"value": round2(caps[p]), "pin": p, "deck": pc["deck"]}


# --- the load ladder ----------------------------------------------------------------------------

def ladder_loads_F() -> list[float]:
    return [speed.LOAD_F * LADDER_STEP ** k for k in range(LADDER_N)]


def ladder_deck(c, corner_name: str, edge: float, probe: dict, source="schematic") -> tuple[Deck, list[dict]]:
    c = _cell(c)
    h = header()
    rs = rows(c)
    loads = ladder_loads_F()
    d = make_deck(
        f"drive_ladder/{c.name}/{corner_name}/{_netlist.source_name(source)}", "drive_ladder", corner_name,
        **row_deck_params(c, corner_name, rs, loads[0], source), ncl=len(loads),
        loads=" ".join(f"{x:.6g}" for x in loads), ramp=f"{edge * h.time_s:.6g}",
        t0=f"{probe['t_p_s']:.6g}", w0=f"{W0_FACTOR * probe['t_p_s']:.6g}", grow=GROW, steps=STEPS)
    return d, rs


def _crossing(loads: list[float], tr: list[float], limit: float, deck: Deck, what: str) -> float:
    """The load at which a rising transition-vs-load curve reaches limit (linear between rungs)."""
    if tr[0] >= limit:
        raise DriveError(f"[{deck.hash[:12]}] {what}: transition {tr[0]:.4g} at the lightest rung "
                         f"{loads[0]:.3g} F already reaches max_transition {limit:.4g}")
    for k in range(1, len(loads)):
        if tr[k] >= limit:
            f = (limit - tr[k - 1]) / (tr[k] - tr[k - 1])
            return loads[k - 1] + f * (loads[k] - loads[k - 1])
    raise DriveError(f"[{deck.hash[:12]}] {what}: transition {tr[-1]:.4g} at the heaviest rung {loads[-1]:.3g} F "
                     f"stays below max_transition {limit:.4g}: extend the ladder")


def parse_ladder(c, corner_name: str, d: Deck, rs: list[dict], res: dict, mt: float, source) -> dict:
    h = header()
    loads = ladder_loads_F()
    n = len(loads)
    check_swing(d, res, rs, n, c.status(corner_name, source))
    m = res["meas"]
    to_t = 1.0 / h.time_s
    derate = h.thresholds["slew_derate_from_library"]
    per_row = []
    for k, r in enumerate(rs):
        sl = slice(k * n, (k + 1) * n)
        per_row.append({"arc": r["arc"].name, "pin": r["arc"].pin, "state": r["side"], "in_edge": r["in_edge"],
                        "out_edge": r["out_edge"], "delay": [round4(x * to_t) for x in m["nd"][sl]],
                        "transition": [round4(abs(x) / derate * to_t) for x in m["ns"][sl]]})
    outs = {}
    for o in c.outputs:
        mine = [p for p in per_row if p["pin"] == o]
        if not mine:
            continue
        worst = [max(p["transition"][i] for p in mine) for i in range(n)]
        cmax_F = _crossing(loads, worst, mt, d, f"{c.name} {o}")
        outs[o] = {"max_capacitance": round4(cmax_F / h.cap_F), "worst_transition": worst}
    return {"cell": c.name, "corner": corner_name, "deck": d.hash[:12], "loads": [round4(x / h.cap_F) for x in loads],
            "units": {"time": h.units["time_unit"], "capacitance": h.cap_unit_name}, "rows": per_row, "outputs": outs}


def result_path(c, corner_name: str, source="schematic") -> Path:
    return work_dir() / "results" / "drive" / f"{_cell(c).name}__{corner_name}__{_netlist.source_name(source)}.json"


def measure_all(pairs, source="schematic") -> dict:
    """{(cell name, corner): drive record with the axes} for functional (cell, corner) pairs."""
    cs = [(_cell(c), k) for c, k in pairs]
    for c, k in cs:
        st = c.status(k, source)
        if not st["functional"]:
            raise NotFunctional(truth_deck(c, k, source), st["finding"])
    lib = {k: {"max_transition": max_transition(k), "fastest_edge": fastest_edge(k)} for k in {k for _, k in cs}}
    probes = speed.probe_all(cs, source)
    built = [(c, k, *ladder_deck(c, k, lib[k]["fastest_edge"]["value"], probes[(c.name, k)], source)) for c, k in cs]
    results = run_all([b[2] for b in built])
    out = {}
    for (c, k, d, rs), res in zip(built, results):
        mt = lib[k]["max_transition"]["value"]
        r = parse_ladder(c, k, d, rs, res, mt, source)
        cm = c_min(c, k, source)
        fe = lib[k]["fastest_edge"]
        # every output's limit inside its tables (fa_1 shares index_2 between SUM and COUT)
        cmax = max(v["max_capacitance"] for v in r["outputs"].values())
        r.update({"max_transition": lib[k]["max_transition"], "fastest_edge": fe, "c_min": cm,
                  "probe": {x: probes[(c.name, k)][x] for x in ("deck", "t_p_s", "load_F")},
                  "index_1": spread(fe["value"], lib[k]["max_transition"]["value"], N_INDEX_1, SPREAD_1),
                  "index_2": geometric(cm["value"], cmax, N_INDEX_2)})
        atomic.write_json(result_path(c, k, source), r)
        out[(c.name, k)] = r
    return out


def measure(c, corner_name: str, source="schematic") -> dict:
    c = _cell(c)
    return measure_all([(c, corner_name)], source)[(c.name, corner_name)]


def windows(dr: dict, index_2: list[float]) -> dict:
    """Per row (in deck order) and index_2 load (library units): |delay| + transition ("slow") and
    the transition ("fast") at the fastest input edge, interpolated log-log on the ladder (library
    time unit); below the lightest rung the lightest rung's values stand (they only set steps)."""
    x = np.log(dr["loads"])
    q = np.log(index_2)
    f = lambda y: [float(v) for v in np.exp(np.interp(q, x, np.log(y)))]
    return {"slow": [f([abs(d) + t for d, t in zip(r["delay"], r["transition"])]) for r in dr["rows"]],
            "fast": [f(r["transition"]) for r in dr["rows"]]}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    named = [a for a in argv if not a.startswith(("tt_", "ss_", "ff_", "sf_", "fs_"))]
    cells = [_cell(a) for a in named] or [c for c in selected_cells() if c.kind == "combinational"]
    corners = [a for a in argv if a not in named] or selected_corners()
    truth.prefetch([(c, k) for c in cells for k in corners])     # one batch, not a chain
    pairs = [(c, k) for c in cells for k in corners if c.functional(k)]
    try:
        res = measure_all(pairs)
    except (SimError, KitError, DriveError) as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    rep = {"stage": "drive", "units": {"time": header().units["time_unit"], "capacitance": header().cap_unit_name},
           "rule": "docs/NLDM.md", "cells": {}}
    for (name, k), r in sorted(res.items()):
        rep["cells"].setdefault(name, {})[k] = {x: r[x] for x in ("deck", "max_transition", "fastest_edge", "c_min",
                                                                  "index_1", "index_2")} | \
            {"max_capacitance": {o: v["max_capacitance"] for o, v in r["outputs"].items()}}
        print(f"{_cell(name).short:9s} {k} [{r['deck']}] max_tr {r['max_transition']['value']:g} "
              f"fastest {r['fastest_edge']['value']:g} c_min {r['c_min']['value']:g} "
              f"max_cap {[v['max_capacitance'] for v in r['outputs'].values()]}")
    atomic.write_json(reports_dir() / "drive.json", rep)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
