"""Delay tables (12 x 10) of tri-state, latch and flop cells: every arc that has a delay (docs/SEQUENTIAL.md).

Arcs: the combinational ones of the cell's code table (ebufn_4 A->Z with TE_B = 0, dlxtp_1 D->Q
with GATE = 1), three_state_enable / three_state_disable (ebufn_4 TE_B->Z), and rising_edge
(dlxtp_1 GATE->Q, the flops' CLK->Q). A row is one (arc, state, input edge); every point of it is
its own tran in decks/seq_table.sp: from the DC point of a determined code, a clocked sequence
(recapo.cell.sequence.prepare) stores the row's value and sets the side inputs, each phase
settled, then the arc's input makes its edge at the point's transition with the point's load on
the arc's output (the other outputs carry the smallest index_2 load).

Measures: delay from the input threshold to the output's last crossing of the output threshold
and transition between the slew thresholds / slew_derate_from_library, each as a fraction of the
output's own swing (its level at the edge to its level at the end: at the nominal corners the
rails within microvolts; for three_state_enable the pulled start and the driven end, as the
spec's "50 % of the driven swing"). three_state_disable: delay to the last time the driver's
current (a 0 V source in series with Z) falls to DISABLE_FRAC of its pre-edge value, Z held by
an ideal source (HOLD_OHM) DISABLE_HOLD x Vdd from its driven level toward the other rail, so
the driver carries a current that only its own turn-off ends (with Z pulled through a resistor
instead, the output's own junction capacitance takes the pull current through the meter and
the delay becomes the RC of the pull: 1.4 .. 330 ns over 4 fF .. 4 pF at tt, measured); no
transition, and the load axis does not change the value. Every output must end within SWING of Vdd of its logic level, and be settled (its
level at 3/4 of the window within SETTLED of the end), else SimError naming the deck.

Axes and limits as docs/NLDM.md: index_1 = the library's 12 input transitions (recapo.liberty.
drive: fastest edge .. max_transition), index_2 = 10 geometric loads from the cell's smallest
input pin capacitance to max_capacitance, the load at which the slowest output transition of the
output (input at the fastest edge) reaches max_transition on the ladder LOAD_F x 4^k (the same
deck, one job per row and rung; generous fixed windows). Windows and steps of the table points
from the ladder per row and load, by the rule of recapo.liberty.nldm (STEP_DIV, RAMP_SHARE,
RAMP_STEPS, SETTLE_FACTOR); the pre-edge phases last max(PRE_K x t_p(inv_1), SETTLE_FACTOR x the
row's |delay| + transition at the load).

Result: work/results/seq_table/<cell>__<corner>__<netlist>.json in recapo.liberty.nldm's layout
(index_1, index_2, drive, arcs: per arc the four tables, each the max over the states, plus
per-state tables), arcs keyed by key(arc); `python -m recapo.liberty.seq_table` writes
<reports>/seq_table.json.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from ..cell import netlist as _netlist, sequence, sequential, speed, truth, truth_seq
from ..cell.model import cell as _cell, selected_cells
from ..cell.truth import NotFunctional, truth_deck
from ..kit import KitError, corner as _corner, reports_dir, selected_corners
from ..sim.runner import Deck, SimError, cards, compose_values, make_deck, run_all, work_dir
from . import drive, nldm
from .nldm import deck_id
from .header import header

LOAD_F = speed.LOAD_F
PRE_K = 40.0                 # the shortest pre-edge phase, in t_p(inv_1) at the corner
RAMP0_K = 2.0                # edges of the pre-edge sequence: RAMP0_K x t_p(inv_1)
LADDER_STEPS = 400           # ladder: largest step = window / LADDER_STEPS
END_FRACTION = 0.382         # of a largest step: the end of a run off the step grid (job() says why)
DISABLE_FRAC = 0.1
DISABLE_HOLD = 0.1           # Z held 10 % of Vdd off its driven level while the driver turns off
HOLD_OHM = 1e-3
SWING = 0.05                 # an output ends within 5 % of Vdd of its logic level
SETTLED = 0.01               # ... and has moved less than 1 % of its swing in the last quarter
NO_PULL_OHM = 1e15
TABLES = nldm.TABLES
STEP_DIV, RAMP_SHARE, RAMP_STEPS, SETTLE_FACTOR = nldm.STEP_DIV, nldm.RAMP_SHARE, nldm.RAMP_STEPS, nldm.SETTLE_FACTOR
RELTOL = nldm.RELTOL


def key(a) -> str:
    """The name of an arc in results: timing_type, pins and sense."""
    return f"{a.kind}:{a.related_pin}->{a.pin}:{a.sense}"


def delay_arcs(c) -> list:
    """Every arc of the cell that has a delay table, in the order the writer puts them."""
    return list(c.arcs()) + [a for a in c.seq_arcs() if a.kind in ("three_state_enable", "three_state_disable",
                                                                    "rising_edge")]


def _flip(e: str) -> str:
    return "fall" if e == "rise" else "rise"


def rows(c) -> list[dict]:
    """(arc, state, input edge) with what the bench needs: side inputs, stored value, the measured
    pin's edge, the output edge, mode (0 voltage, 1 disable current) and the pull level."""
    out = []
    tri = sequential.tristate(c) if c.kind == "tristate" else None
    for a in delay_arcs(c):
        for k, st in enumerate(a.states):
            side = {p: v for p, v in st if p != sequential.STATE}
            stored = dict(st).get(sequential.STATE)
            base = {"arc": a, "key": key(a), "k": k, "state": dict(st), "side": side, "stored": stored,
                    "pin": a.related_pin, "mode": 0, "pull": None}
            if a.kind == "combinational":
                for e in ("rise", "fall"):
                    out.append(base | {"in_edge": e, "out_edge": a.out_edge(e), "pull": None})
            elif a.kind in ("three_state_enable", "three_state_disable"):
                if len(side) != 1:
                    raise KitError(f"{c.name}: one data input of the tri-state is supported")
                v = next(iter(side.values()))
                on = 1 - tri.off_level
                enable = a.kind == "three_state_enable"
                e = ("rise" if on == 1 else "fall") if enable else ("rise" if tri.off_level == 1 else "fall")
                # enable: Z -> v (cell_rise when v = 1); disable: 0 -> Z is cell_rise, 1 -> Z cell_fall
                oe = ("rise" if v else "fall") if enable else ("rise" if v == 0 else "fall")
                pull = (1 - v, None) if enable else (v + (1 - 2 * v) * DISABLE_HOLD, HOLD_OHM)
                out.append(base | {"in_edge": e, "out_edge": oe, "mode": 0 if enable else 1, "pull": pull,
                                   "pre": {tri.enable: tri.off_level if enable else on},
                                   "value": v})
            else:   # rising_edge: the clock rises with the data set and the other value stored
                s = sequential.storage(c)
                nxt = s.next_of(side)
                out.append(base | {"in_edge": "rise", "out_edge": "rise" if nxt > stored else "fall"})
    return out


def _pre_code(c, r: dict) -> dict[str, int]:
    code = dict(r["side"])
    p = r["pin"]
    if "pre" in r:
        code.update(r["pre"])
    else:
        code[p] = 0 if r["in_edge"] == "rise" else 1
    return code


def _thr(h, r: dict) -> dict:
    t = h.thresholds
    oe = r["out_edge"]
    lo, hi, th = (t[f"slew_lower_threshold_pct_{oe}"] / 100, t[f"slew_upper_threshold_pct_{oe}"] / 100,
                  t[f"output_threshold_pct_{oe}"] / 100)
    if oe == "fall":      # fractions of the swing from the high start level
        lo, hi, th = 1 - hi, 1 - lo, 1 - th
    ie = r["in_edge"]
    pin = t[f"input_threshold_pct_{ie}"] / 100
    return {"fo": th, "fl": lo, "fh": hi, "fin": pin if ie == "rise" else 1 - pin}


def job(c, r: dict, ramp: float, load_F: float, cmin_F: float, P: float, r0: float, window: float,
        tmax: float) -> sequence.Job:
    """One point: the sequence to the row's state, then the measured edge and its window."""
    code = _pre_code(c, r)
    clock_level = None
    if r["stored"] is not None:
        clock_level = code[r["pin"]]
    start, edges, ready = sequence.prepare(c, code, r["stored"], clock_level, P, r0)
    t_edge = ready if r["stored"] is not None else 10 * tmax
    level = 1 - code[r["pin"]]
    edges = edges + [sequence.Edge(r["pin"], t_edge, ramp, level)]
    # The end END_FRACTION of a largest step past a whole number of them after the ramp. ngspice 45
    # stopped about one tran in a thousand with "timestep too small" at a time exactly a whole or a
    # half number of largest steps after the ramp (as its final time, or as a `stop when` time):
    # steps of tmax and tmax / 2^k land there within a rounding error (measured: 1 of 60 decks with
    # whole steps, 9 of 60 with half steps; the failing points all ran at 0.382, 0.618 and 0.272).
    tstop = t_edge + ramp + (math.ceil(window / tmax) + END_FRACTION) * tmax
    thr = _thr(header(), r)
    return sequence.Job(start=start, edges=edges, tstop=tstop,
                        info={"tm0": t_edge, "tref": t_edge + ramp * thr["fin"], "tz": t_edge + ramp + 0.75 * window,
                              "tmax": tmax, "load": load_F, "cmin": cmin_F, **thr})


def deck_params(c, corner_name: str, rs: list[dict], jobs: list[sequence.Job], name: str, source) -> Deck:
    pins = list(c.inputs)
    outs = [o.lower() for o in c.outputs]
    tabs = sequence.tables(jobs, pins)
    for n in ("tm0", "tref", "tz", "tmax", "fo", "fl", "fh"):
        tabs.append({"name": n, "values": compose_values([j.info[n] for j in jobs])})
    tabs.append({"name": "tend", "values": compose_values([j.tstop - 2 * j.info["tmax"] for j in jobs])})
    tabs.append({"name": "tlen", "values": compose_values([j.tstop for j in jobs])})
    tabs.append({"name": "mode", "values": compose_values([r["mode"] for r in rs])})
    for o in c.outputs:
        q = o.lower()
        mine = [r["arc"].pin == o for r in rs]
        tabs.append({"name": f"so_{q}", "values": compose_values([int(m) for m in mine])})
        tabs.append({"name": f"cl_{q}", "values": compose_values([j.info["load"] if m else j.info["cmin"]
                                                       for j, m in zip(jobs, mine)])})
        if c.kind == "tristate":
            rp = truth_seq.r_pull(corner_name)["ohm"]
            tabs.append({"name": f"pl_{q}", "values": compose_values([r["pull"][0] if r["pull"] else 0 for r in rs])})
            tabs.append({"name": f"rp_{q}", "values": compose_values([(r["pull"][1] or rp) if r["pull"] else NO_PULL_OHM
                                                           for r in rs])})
    tri = c.kind == "tristate"
    od = [{"out": q, "node": f"out_{q}"} for q in outs]
    return make_deck(
        name, "seq_table", corner_name, cell=c.name, kind=c.kind, netlist=c.netlist(source).deck_text,
        netlist_name=_netlist.source_name(source), ports=c.instance_nodes(out="nq_"), njobs=len(jobs),
        reltol=f"{RELTOL:g}", disable_frac=DISABLE_FRAC,
        pull_note=(" and a resistor rp_o[k] Ohm to pl_o[k] x the supply (a pull, or a hold)" if tri else ""),
        input_sources=cards("vpwl0", [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}"} for p in pins]),
        outputs=cards("seqtab_out", od) + ("\n" + cards("pull", [{"name": o["out"], "node": o["node"],
                                                                   "rpull": NO_PULL_OHM} for o in od]) if tri else ""),
        job_tables=cards("compose", tabs),
        set_inputs=sequence.pwl_cards(pins, {p: f"in_{p.lower()}" for p in pins}, sequence.n_slots(jobs, pins)),
        set_outputs=cards("seqtab_set_out", od) + ("\n" + cards("seqtab_set_pull", od) if tri else ""),
        sum_outputs=cards("seqtab_sum", od))


def _check(c, d: Deck, rs: list[dict], res: dict, vdd: float) -> None:
    m = res["meas"]
    n = len(rs)
    if any(len(m[x]) != n for x in ("nd", "ns", "ny0", "ny1", "ni0", "ni1", "nz")):
        raise SimError(d, f"expected {n} points, got " + ", ".join(f"{x} {len(m[x])}" for x in ("nd", "ny1")))
    for i, r in enumerate(rs):
        where = f"{key(r['arc'])} state {r['state']} input {r['in_edge']} point {i}"
        if r["mode"] == 1:
            if abs(m["ni1"][i]) > DISABLE_FRAC * abs(m["ni0"][i]) or abs(m["ni0"][i]) <= 0:
                raise SimError(d, f"{where}: the driver current goes {m['ni0'][i]:.4g} -> {m['ni1'][i]:.4g} A, "
                                  f"it does not fall below {DISABLE_FRAC:.0%}")
            continue
        want0, want1 = (0.0, vdd) if r["out_edge"] == "rise" else (vdd, 0.0)
        for what, y, w in (("at the edge", m["ny0"][i], want0), ("at the end", m["ny1"][i], want1)):
            if abs(y - w) > SWING * vdd:
                raise SimError(d, f"{where}: {r['arc'].pin} = {y:.4g} V {what}, not within {SWING:.0%} of Vdd of "
                                  f"{w:.4g} V")
        if abs(m["nz"][i] - m["ny1"][i]) > SETTLED * abs(m["ny1"][i] - m["ny0"][i]):
            raise SimError(d, f"{where}: {r['arc'].pin} still moves in the last quarter of the window "
                              f"({m['nz'][i]:.4g} -> {m['ny1'][i]:.4g} V): the window is too short")


# --- ladder -------------------------------------------------------------------------------------

def ladder_loads_F() -> list[float]:
    return drive.ladder_loads_F()


def ladder(c, corner_name: str, source="schematic") -> dict:
    """Delay and transition of every row on the load ladder at the library's fastest edge, the
    max_capacitance of every output and the time scales of the cell."""
    return ladder_all([(c, corner_name)], source)[(_cell(c).name, corner_name)]


def _ladder_deck(c, k: str, source) -> tuple[Deck, list[dict], list[sequence.Job]]:
    h = header()
    fe = drive.fastest_edge(k)["value"]
    tp = speed.slowdown(k)["t_p_s"]
    rs = rows(c)
    loads = ladder_loads_F()
    all_rows, jobs = [], []
    for r in rs:
        ramp = fe * h.time_s * h.thresholds["slew_derate_from_library"] / drive.span(h, r["in_edge"])
        for C in loads:
            P = PRE_K * tp * max(1.0, C / LOAD_F)
            jobs.append(job(c, r, ramp, C, loads[0], P, RAMP0_K * tp, P, P / LADDER_STEPS))
            all_rows.append(r)
    d = deck_params(c, k, all_rows, jobs, f"seq_ladder/{c.name}/{k}/{_netlist.source_name(source)}", source)
    return d, all_rows, jobs


def ladder_all(pairs, source="schematic") -> dict:
    cs = [(_cell(c), k) for c, k in pairs]
    built = [(c, k, *_ladder_deck(c, k, source)) for c, k in cs]
    results = run_all([b[2] for b in built])
    h = header()
    out = {}
    for (c, k, d, rs, jobs), res in zip(built, results):
        _check(c, d, rs, res, _corner(k).vdd)
        m = res["meas"]
        loads = ladder_loads_F()
        n = len(loads)
        to_t = 1.0 / h.time_s
        derate = h.thresholds["slew_derate_from_library"]
        per_row = []
        for i in range(0, len(rs), n):
            r = rs[i]
            per_row.append({"arc": r["key"], "pin": r["arc"].pin, "state": r["state"], "in_edge": r["in_edge"],
                            "out_edge": r["out_edge"], "mode": r["mode"],
                            "delay": [drive.round4(x * to_t) for x in m["nd"][i:i + n]],
                            "transition": [drive.round4(abs(x) / derate * to_t) for x in m["ns"][i:i + n]]})
        mt = drive.max_transition(k)["value"]
        outs = {}
        for o in c.outputs:
            mine = [p for p in per_row if p["pin"] == o and p["mode"] == 0]
            worst = [max(p["transition"][i] for p in mine) for i in range(n)]
            cmax_F = drive._crossing(loads, worst, mt, d, f"{c.name} {o}")
            outs[o] = {"max_capacitance": drive.round4(cmax_F / h.cap_F), "worst_transition": worst}
        light = [p for p in per_row if p["mode"] == 0]
        rec = {"cell": c.name, "corner": k, "deck": d.hash[:12], "loads": [drive.round4(x / h.cap_F) for x in loads],
               "units": {"time": h.units["time_unit"], "capacitance": h.cap_unit_name}, "rows": per_row,
               "outputs": outs, "max_transition": drive.max_transition(k), "fastest_edge": drive.fastest_edge(k),
               # the cell's own time scale at 4 fF: its slowest 50 % delay and its fastest edge
               "delay50_s": max(abs(p["delay"][0]) for p in per_row) * h.time_s,
               "t_p_s": max(max(abs(p["delay"][0]), p["transition"][0]) for p in per_row) * h.time_s,
               "fastest_transition": min(p["transition"][0] for p in light)}
        atomic.write_json(work_dir() / "results" / "seq_ladder" / f"{c.name}__{k}__{_netlist.source_name(source)}.json",
                          rec)
        out[(c.name, k)] = rec
    return out


def time_scale(c, corner_name: str, source="schematic") -> dict:
    """{"delay50_s", "t_p_s", "deck"}: the cell's slowest delay and time scale at 4 fF (the
    ladder's lightest rung), for the pin-charge and constraint benches."""
    lr = ladder(c, corner_name, source)
    return {"delay50_s": lr["delay50_s"], "t_p_s": lr["t_p_s"], "deck": lr["deck"]}


# --- tables -------------------------------------------------------------------------------------

def _windows(lr: dict, index_2: list[float]) -> list[dict]:
    """Per ladder row and index_2 load: slow = |delay| + transition and fast = the transition (the
    disable's |delay| / 4, it has none), log-log on the ladder (library time unit)."""
    x = np.log(lr["loads"])
    q = np.log(index_2)
    f = lambda y: [float(v) for v in np.exp(np.interp(q, x, np.log(np.maximum(y, 1e-30))))]
    out = []
    for r in lr["rows"]:
        fast = [t if r["mode"] == 0 else abs(dl) / 4 for dl, t in zip(r["delay"], r["transition"])]
        out.append({"slow": f([abs(dl) + t for dl, t in zip(r["delay"], r["transition"])]), "fast": f(fast)})
    return out


def table_decks(c, corner_name: str, lr: dict, cmin: float, source="schematic") -> list[tuple[Deck, list, list]]:
    """One deck per row: its 12 x 10 points."""
    h = header()
    tp = speed.slowdown(corner_name)["t_p_s"]
    index_1 = lr["index_1"]
    index_2 = lr["index_2"]
    w = _windows(lr, index_2)
    out = []
    for r, wr in zip(rows(c), w):
        jobs, rs = [], []
        for tr in index_1:
            ramp = tr * h.time_s * h.thresholds["slew_derate_from_library"] / drive.span(h, r["in_edge"])
            for il, C in enumerate(index_2):
                slow, fast = wr["slow"][il] * h.time_s, wr["fast"][il] * h.time_s
                tmax = fast / STEP_DIV
                tmax = max(tmax, RAMP_SHARE * ramp / STEP_DIV)
                tmax = min(tmax, ramp / RAMP_STEPS)
                P = max(PRE_K * tp, SETTLE_FACTOR * slow)
                jobs.append(job(c, r, ramp, C * h.cap_F, index_2[0] * h.cap_F, P, RAMP0_K * tp,
                                SETTLE_FACTOR * slow, tmax))
                rs.append(r)
        name = (f"seq_table/{c.name}/{corner_name}/{_netlist.source_name(source)}/"
                f"{r['key']}/{''.join(str(v) for v in r['state'].values())}/{r['in_edge']}")
        out.append((deck_params(c, corner_name, rs, jobs, name, source), rs, jobs))
    return out



def result_path(c, corner_name: str, source="schematic") -> Path:
    return work_dir() / "results" / "seq_table" / f"{_cell(c).name}__{corner_name}__{_netlist.source_name(source)}.json"


def axes(c, corner_name: str, lr: dict, cmin: float) -> dict:
    fe, mt = drive.fastest_edge(corner_name), drive.max_transition(corner_name)
    cmax = max(v["max_capacitance"] for v in lr["outputs"].values())
    return {"index_1": drive.spread(fe["value"], mt["value"], drive.N_INDEX_1, drive.SPREAD_1),
            "index_2": drive.geometric(cmin, cmax, drive.N_INDEX_2)}


def c_min(c, corner_name: str, source="schematic") -> dict:
    """The cell's smallest input pin capacitance (library unit) from its pin-charge result."""
    from ..pincap import pin_charge_seq
    h = header()
    pc = pin_charge_seq.ensure(c, corner_name, source)
    caps = {p: d["capacitance"] / h.cap_F for p, d in pc["pins"].items()}
    p = min(caps, key=caps.get)
    if "deck" not in pc:
        # c_min is quoted with the deck that measured it (reports/seq_table.json); it was null before
        raise drive.DriveError(f"{_cell(c).name} {corner_name}: pin-charge result without its deck")
    return {"value": drive.round2(caps[p]), "pin": p, "deck": pc["deck"]}


def compute_all(pairs, source="schematic") -> dict:
    cs = [(_cell(c), k) for c, k in pairs]
    for c, k in cs:
        st = c.status(k, source)
        if not st["functional"]:
            raise NotFunctional(truth_deck(c, k, source), st["finding"])
    lrs = ladder_all(cs, source)
    built = []
    for c, k in cs:
        lr = dict(lrs[(c.name, k)])
        cm = c_min(c, k, source)
        lr.update(axes(c, k, lr, cm["value"]), c_min=cm)
        built.append((c, k, lr, table_decks(c, k, lr, cm["value"], source)))
    results = iter(run_all([d for *_, ds in built for d, _, _ in ds]))
    out = {}
    for c, k, lr, ds in built:
        res = [next(results) for _ in ds]
        out[(c.name, k)] = parse(c, k, lr, ds, res, source)
    return out


def parse(c, k: str, lr: dict, ds: list, results: list, source) -> dict:
    h = header()
    vdd = _corner(k).vdd
    n1, n2 = len(lr["index_1"]), len(lr["index_2"])
    to_t = 1.0 / h.time_s
    derate = h.thresholds["slew_derate_from_library"]
    per: dict[str, dict[int, dict]] = {}
    for (d, rs, _), res in zip(ds, results):
        _check(c, d, rs, res, vdd)
        r = rs[0]
        m = res["meas"]
        oe = r["out_edge"]
        grid = lambda xs: [[xs[i * n2 + j] for j in range(n2)] for i in range(n1)]
        tabs = per.setdefault(r["key"], {}).setdefault(r["k"], {})
        tabs[f"cell_{oe}"] = grid([nldm._r(x * to_t) for x in m["nd"]])
        if r["mode"] == 0:
            tabs[f"{oe}_transition"] = grid([nldm._r(abs(x) / derate * to_t) for x in m["ns"]])
        tabs.setdefault("decks", []).append(d.hash[:12])
    arcs = {}
    for a in delay_arcs(c):
        states = [per[key(a)][i] for i in range(len(a.states))]
        rec = {"kind": a.kind, "related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.sense,
               "states": [dict(s) for s in a.states], "decks": sorted({x for s in states for x in s["decks"]})}
        for t in TABLES:
            grids = [s[t] for s in states if t in s]
            if not grids:
                continue
            rec[t] = nldm._pointwise(grids, max)
            rec[f"{t}_min"] = nldm._pointwise(grids, min)
        rec["per_state"] = [{t: s[t] for t in TABLES if t in s} for s in states]
        arcs[key(a)] = rec
    out = {"cell": c.name, "corner": k, "netlist": _netlist.source_name(source), "kind": c.kind,
           "deck": deck_id([d for d, _, _ in ds]), "units": {"time": h.units["time_unit"],
                                                              "capacitance": f"{h.capacitive_load_unit[0]:g}{h.cap_unit_name}"},
           "index_1": lr["index_1"], "index_2": lr["index_2"],
           "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
           "drive": {"deck": lr["deck"], "max_transition": lr["max_transition"], "fastest_edge": lr["fastest_edge"],
                     "c_min": lr["c_min"], "max_capacitance": {o: v["max_capacitance"] for o, v in lr["outputs"].items()},
                     "fastest_transition_4fF": lr["fastest_transition"]},
           "pull_ohm": truth_seq.r_pull(k)["ohm"] if c.kind == "tristate" else None,
           "n_tran": sum(len(rs) for _, rs, _ in ds), "arcs": arcs}
    atomic.write_json(result_path(c, k, source), out)
    return out


def load(c, corner_name: str, source="schematic") -> dict:
    """The stored result if it belongs to today's decks, else computed."""
    c = _cell(c)
    p = result_path(c, corner_name, source)
    if p.is_file():
        r = json.loads(p.read_text())
        lr = dict(ladder(c, corner_name, source))
        lr.update(axes(c, corner_name, lr, r["drive"]["c_min"]["value"]))
        if r.get("deck") == deck_id([d for d, _, _ in table_decks(c, corner_name, lr, r["drive"]["c_min"]["value"], source)]):
            return r
    return compute_all([(c, corner_name)], source)[(c.name, corner_name)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    # --ladders: only the ladders (the time scales the constraint bench needs), so that make can
    # run the table decks and the constraint decks side by side afterwards
    ladders_only = "--ladders" in argv
    argv = [a for a in argv if a != "--ladders"]
    named = [a for a in argv if not a.startswith(("tt_", "ss_", "ff_"))]
    cells = [_cell(a) for a in named] or [c for c in selected_cells() if c.kind != "combinational"]
    corners = [a for a in argv if a not in named] or selected_corners()
    truth.prefetch([(c, k) for c in cells for k in corners])     # one batch, not a chain
    pairs = [(c, k) for c in cells for k in corners if c.kind != "combinational" and c.functional(k)]
    if ladders_only:
        ladder_all(pairs)
        return 0
    res = compute_all(pairs)
    rep = {"stage": "seq_table", "rule": "docs/SEQUENTIAL.md", "cells": {}}
    for (name, k), r in sorted(res.items()):
        rep["cells"].setdefault(name, {})[k] = {"deck": r["deck"], "drive": r["drive"], "index_1": r["index_1"],
                                                "index_2": r["index_2"], "n_tran": r["n_tran"],
                                                "arcs": {a: {"decks": v["decks"], "n_states": len(v["states"])}
                                                         for a, v in r["arcs"].items()},
                                                "first": {a: {f"{t}_11": v[t][0][0] for t in ("cell_rise", "cell_fall")}
                                                          for a, v in r["arcs"].items()}}
        print(f"{_cell(name).short:9s} {k} [{r['deck']}] {len(r['arcs'])} arcs, {r['n_tran']} trans, "
              f"max_cap {r['drive']['max_capacitance']}", file=sys.stderr)
    atomic.write_json(reports_dir() / "seq_table.json", rep)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
