"""Setup, hold and min_pulse_width tables of latch and flop cells by bisection (docs/SEQUENTIAL.md).

One deck per (cell, corner, constrained pin, check, constrained edge) (decks/constraint.sp), every
state and table point a job in one control loop. A job: a clocked sequence from a DC-determined
start (recapo.cell.sequence.prepare) stores the value the check needs and sets the side inputs,
each phase settled; then the clock edge at T and the constrained edge, which moves with x:
  setup (flop: setup_rising; latch: setup_falling): the data edge x before the clock's threshold
    crossing (threshold to threshold); the value captured is the new data, the stored value the
    other one, so the output moves;
  hold: the data edge x after it; the value captured is the old data, the stored value the other;
  min_pulse_width: a clock pulse of width x between its threshold crossings (rise_constraint the
    high pulse, fall_constraint the low one), its end made by a source in series with the clock
    source so that a pulse narrower than its ramps is truncated as a real one is.
Pass at x: the output ends within END_FRAC x Vdd of the value it must hold; for the flop's checks
and the latch's setup also its delay (flop: clock threshold -> the output's last threshold
crossing; latch setup: data threshold -> output) at most (1 + DEGRADE) x its value at the ample x;
for the latch's hold the output stays within GLITCH x Vdd of its held value from the closing edge
on (it does not switch, there is no delay to degrade). The deck checks that the ample x passes and
the failing x fails (else an error naming the deck), then halves [x_fail, x_pass] N times, N =
ceil(log2((x_pass - x_fail) / RESOLUTION)), RESOLUTION = 0.25 ps x t_p(inv_1 at the corner) /
t_p(inv_1 at tt_025C_1v80); the constraint is the smallest passing x found.

Brackets: x_pass = +A, x_fail = -A (setup, hold), A = clock ramp + data ramp + BRACKET_K x t_q;
min_pulse_width: x_pass = clock ramp + BRACKET_K x t_q, x_fail = 0 (the pulse's peak at the
threshold). t_q: the cell's time scale at 4 fF (recapo.liberty.seq_table.time_scale). Output
load LOAD_F. Largest time step t_q / STEP_DIV; the sequence's phases max(PRE_K x t_p(inv_1),
SETTLE_K x t_q).

Tables: setup/hold over (related_pin_transition, constrained_pin_transition), min_pulse_width
over related_pin_transition; N_CON values each from the library's fastest edge to max_transition
(recapo.liberty.drive.spread). The Liberty value at a point is the largest over the states.
Result: work/results/constraint/<cell>__<corner>__<netlist>.json.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .. import atomic
from ..cell import netlist as _netlist, sequence, sequential, speed, truth
from ..cell.model import cell as _cell, selected_cells
from ..cell.truth import NotFunctional, truth_deck
from ..kit import corner as _corner, reports_dir, selected_corners
from ..sim.runner import Deck, SimError, cards, compose_values, make_deck, run_all, work_dir
from . import drive, seq_table
from .nldm import deck_id
from .header import header

DEGRADE = 0.10
GLITCH = 0.10
END_FRAC = 0.10
RESOLUTION_S = 0.25e-12       # at tt_025C_1v80, scaled by the corner's slowdown
N_CON = 4
BRACKET_K = 10.0
STEP_DIV = 40
PRE_K = 20.0
SETTLE_K = 10.0
RAMP0_K = 2.0
LOAD_F = speed.LOAD_F
RELTOL = 5e-4
OUT_THR = 0.5
PULSE = "P"                   # suffix of the clock's series pulse source (a pseudo input)


def checks(c) -> list:
    """The constraint arcs: setup/hold per data pin, min_pulse_width of the clock."""
    return [a for a in c.seq_arcs() if a.kind.startswith(("setup_", "hold_")) or a.kind == "min_pulse_width"]


def edges_of(c, a) -> tuple[str, ...]:
    if a.kind == "min_pulse_width":
        return sequential.pulses(c)
    return ("rise", "fall")


def _fin(h, edge: str) -> float:
    """Fraction of a 0-100 % ramp at which an input edge crosses its threshold."""
    p = h.thresholds[f"input_threshold_pct_{edge}"] / 100
    return p if edge == "rise" else 1 - p


def axis(corner_name: str) -> list[float]:
    return drive.spread(drive.fastest_edge(corner_name)["value"], drive.max_transition(corner_name)["value"],
                        N_CON, drive.SPREAD_1)


def _ramp(h, tr: float, edge: str) -> float:
    return tr * h.time_s * h.thresholds["slew_derate_from_library"] / drive.span(h, edge)


def job(c, a, state: dict, edge: str, tr_clk: float, tr_dat: float, tq: float, tp: float, res: float) -> sequence.Job:
    """One (check, state, constrained edge, point) job; tr_* in library units."""
    h = header()
    s = sequential.storage(c)
    clk = s.clock
    pins = list(c.inputs) + [clk + PULSE]
    P = max(PRE_K * tp, SETTLE_K * tq)
    r0 = RAMP0_K * tp
    latch = s.kind == "latch"
    info = {"cd": 0, "cg": 0, "tg": 0.0, "qh": 0, "trmv": 0, "tref": 0.0}
    if a.kind == "min_pulse_width":
        v = s.next_of(state)
        # high pulse: clock low holding the other value; low pulse: clock high holding it
        clock_pre = 0 if edge == "rise" else 1
        start, edges, ready = sequence.prepare(c, {**state, clk: clock_pre}, 1 - v, clock_pre, P, r0)
        rc = _ramp(h, tr_clk, edge)
        T = ready
        other = "fall" if edge == "rise" else "rise"
        edges.append(sequence.Edge(clk, T, rc, 1 - clock_pre))
        base = T + rc * _fin(h, edge) - rc * _fin(h, other)
        edges.append(sequence.Edge(clk + PULSE, base, rc, -1 if edge == "rise" else 1, moves=1))
        xp, xf = rc + BRACKET_K * tq, 0.0
        info.update(qv=v, tref=0.0)
        tlen = T + 2 * rc + SETTLE_K * tq
    else:
        p = a.pin
        pre = 0 if edge == "rise" else 1
        code_pre = {**state, p: pre}
        code_post = {**state, p: 1 - pre}
        setup = a.kind.startswith("setup")
        rc = _ramp(h, tr_clk, "fall" if latch else "rise")
        rd = _ramp(h, tr_dat, edge)
        A = rc + rd + BRACKET_K * tq
        xp, xf = A, -A
        if latch:
            # transparent with the old data: Q follows it; GATE falls at T
            start, edges, ready = sequence.prepare(c, {**code_pre, clk: 1}, None, None, P, r0)
            clk_edge = sequence.Edge(clk, 0.0, rc, 0)
            t_clk_thr_rel = rc * _fin(h, "fall")
        else:
            captured = s.next_of(code_post if setup else code_pre)
            start, edges, ready = sequence.prepare(c, {**code_pre, clk: 0}, 1 - captured, 0, P, r0)
            clk_edge = sequence.Edge(clk, 0.0, rc, 1)
            t_clk_thr_rel = rc * _fin(h, "rise")
        T = ready + A + rd
        edges.append(sequence.Edge(clk, T, rc, clk_edge.level))
        base = T + t_clk_thr_rel - rd * _fin(h, edge)
        edges.append(sequence.Edge(p, base, rd, 1 - pre, moves=-1 if setup else 1))
        if latch and not setup:
            held = s.next_of(code_pre)
            info.update(qv=held, cg=1, qh=held, tg=T)
        elif latch:
            info.update(qv=s.next_of(code_post), cd=1, tref=base + rd * _fin(h, edge), trmv=-1)
        else:
            info.update(qv=s.next_of(code_post if setup else code_pre), cd=1, tref=T + t_clk_thr_rel)
        tlen = T + rc + rd + 2 * SETTLE_K * tq
    start = {**start, clk + PULSE: 0}
    nit = max(1, math.ceil(math.log2((xp - xf) / res)))
    info.update(xp=xp, xf=xf, nit=nit, tmax=tq / STEP_DIV)
    return sequence.Job(start=start, edges=edges, tstop=tlen, info=info)


def decks(c, corner_name: str, source="schematic") -> list[tuple[Deck, list[dict]]]:
    c = _cell(c)
    h = header()
    ts = seq_table.time_scale(c, corner_name, source)
    sd = speed.slowdown(corner_name)
    tq, tp = ts["t_p_s"], sd["t_p_s"]
    res = RESOLUTION_S * sd["value"]
    ax = axis(corner_name)
    s = sequential.storage(c)
    clk = s.clock
    pins = list(c.inputs) + [clk + PULSE]
    nodes = {p: f"in_{p.lower()}" for p in c.inputs}
    nodes[clk] = f"in_{clk.lower()}_a"
    nodes[clk + PULSE] = f"in_{clk.lower()}"
    out = []
    for a in checks(c):
        for edge in edges_of(c, a):
            rows, jobs = [], []
            states = a.states
            if a.kind == "min_pulse_width":
                # the stored value is what the pulse must set: one data code per value 0 and 1
                states = tuple(tuple(sequence._code_for(s, v).items()) for v in (0, 1))
            for k, st in enumerate(states):
                for i, trc in enumerate(ax):
                    for j, trd in enumerate(ax if a.kind != "min_pulse_width" else [None]):
                        jobs.append(job(c, a, dict(st), edge, trc, trd if trd is not None else trc, tq, tp, res))
                        rows.append({"arc": a, "state": dict(st), "k": k, "edge": edge, "i": i, "j": j})
            tabs = sequence.tables(jobs, pins)
            for n in ("xp", "xf", "nit", "tmax", "qv", "cd", "cg", "tg", "qh", "tref", "trmv"):
                tabs.append({"name": n, "values": compose_values([jb.info[n] for jb in jobs])})
            tabs.append({"name": "tlen", "values": compose_values([jb.tstop for jb in jobs])})
            srcs = [{"name": nodes[p], "node": nodes[p]} for p in c.inputs]
            d = make_deck(
                f"constraint/{c.name}/{corner_name}/{_netlist.source_name(source)}/{a.kind}/{a.pin}/{edge}",
                "constraint", corner_name, cell=c.name, kind=s.kind, netlist=c.netlist(source).deck_text,
                netlist_name=_netlist.source_name(source), ports=c.instance_nodes(), njobs=len(jobs),
                node=f"out_{s.output.lower()}", out=s.output, cload=LOAD_F, reltol=f"{RELTOL:g}",
                end_frac=END_FRAC, degrade=DEGRADE, glitch=GLITCH, out_thr=OUT_THR,
                input_sources=cards("vpwl0", srcs) + "\n" + cards(
                    "vpwl_series", [{"name": nodes[clk + PULSE], "node": nodes[clk + PULSE], "ref": nodes[clk]}]),
                job_tables=cards("compose", tabs),
                set_inputs=sequence.pwl_cards(pins, nodes, sequence.n_slots(jobs, pins)))
            out.append((d, rows))
    return out



def result_path(c, corner_name: str, source="schematic") -> Path:
    return work_dir() / "results" / "constraint" / f"{_cell(c).name}__{corner_name}__{_netlist.source_name(source)}.json"


def key(a) -> str:
    return f"{a.kind}:{a.related_pin}->{a.pin}"


class ConstraintError(RuntimeError):
    pass


def check_states(c, corner_name: str, kname: str, states: list[dict], decks: list[str]) -> None:
    """Every side state of a check has the same constraint tables, each point measured: a state
    without a table the others have would drop out of the per-point maximum, and a point no job
    filled would be written as null (both silently, before issue 14)."""
    kinds = [sorted(s["tables"]) for s in states]
    where = f"{_cell(c).name} {corner_name} {kname} [{', '.join(decks)}]"
    if not states or any(k != kinds[0] for k in kinds) or not kinds[0]:
        raise ConstraintError(f"{where}: tables per state {kinds}, not the same non-empty set in every state")
    for s in states:
        for t, g in s["tables"].items():
            holes = [(i, j) for i, row in enumerate(g) for j, v in enumerate(row) if v is None]
            if holes:
                raise ConstraintError(f"{where} state {s['state']} {t}: no value at points {holes}")
            if sorted(s["ref_delay"]) != sorted(s["tables"]):
                raise ConstraintError(f"{where} state {s['state']}: ref_delay of {sorted(s['ref_delay'])}, "
                                      f"tables {sorted(s['tables'])}")


def parse(c, corner_name: str, ds: list, results: list, source) -> dict:
    h = header()
    ax = axis(corner_name)
    to_t = 1.0 / h.time_s
    per: dict = {}
    for (d, rows), res in zip(ds, results):
        m = res["meas"]
        if [int(round(x)) for x in m["job"]] != list(range(len(rows))):
            raise SimError(d, f"expected {len(rows)} jobs in order, got {len(m['job'])}")
        for n, r in enumerate(rows):
            a = r["arc"]
            name = f"{r['edge']}_constraint"
            kd = per.setdefault(key(a), {"arc": a, "states": {}, "decks": set()})
            kd["decks"].add(d.hash[:12])
            st = kd["states"].setdefault(r["k"], {"state": r["state"], "tables": {}})
            n1 = len(ax)
            grid = st["tables"].setdefault(name, [[None] * (n1 if a.kind != "min_pulse_width" else 1)
                                                  for _ in range(n1)])
            grid[r["i"]][r["j"]] = float(f"{m['cx'][n] * to_t:.6g}")
            st.setdefault("ref_delay", {}).setdefault(name, []).append(float(f"{m['cd0'][n] * to_t:.6g}"))
    arcs = {}
    for kname, kd in per.items():
        a = kd["arc"]
        states = [kd["states"][i] for i in sorted(kd["states"])]
        check_states(c, corner_name, kname, states, sorted(kd["decks"]))
        rec = {"kind": a.kind, "related_pin": a.related_pin, "pin": a.pin, "decks": sorted(kd["decks"]),
               "states": [s["state"] for s in states]}
        for t in ("rise_constraint", "fall_constraint"):
            grids = [s["tables"][t] for s in states if t in s["tables"]]
            if not grids:
                continue        # this check has no such edge (check_states: then no state has it)
            if a.kind == "min_pulse_width":
                grids = [[row[0] for row in g] for g in grids]
                rec[t] = [max(g[i] for g in grids) for i in range(len(ax))]
                rec[f"{t}_min"] = [min(g[i] for g in grids) for i in range(len(ax))]
            else:
                rec[t] = [[max(g[i][j] for g in grids) for j in range(len(ax))] for i in range(len(ax))]
                rec[f"{t}_min"] = [[min(g[i][j] for g in grids) for j in range(len(ax))] for i in range(len(ax))]
        rec["per_state"] = [s["tables"] for s in states]
        rec["ref_delay"] = [s["ref_delay"] for s in states]
        arcs[kname] = rec
    sd = speed.slowdown(corner_name)
    out = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source),
           "deck": deck_id([d for d, _ in ds]), "units": {"time": h.units["time_unit"]},
           "index": ax, "variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition",
           "rule": {"degrade": DEGRADE, "glitch": GLITCH, "end_frac": END_FRAC,
                    "resolution_s": RESOLUTION_S * sd["value"], "load_F": LOAD_F},
           "time_scale": seq_table.time_scale(c, corner_name, source), "arcs": arcs}
    atomic.write_json(result_path(c, corner_name, source), out)
    return out


def compute_all(pairs, source="schematic") -> dict:
    cs = [(_cell(c), k) for c, k in pairs]
    for c, k in cs:
        st = c.status(k, source)
        if not st["functional"]:
            raise NotFunctional(truth_deck(c, k, source), st["finding"])
    built = [(c, k, decks(c, k, source)) for c, k in cs]
    results = iter(run_all([d for _, _, ds in built for d, _ in ds]))
    out = {}
    for c, k, ds in built:
        res = [next(results) for _ in ds]
        out[(c.name, k)] = parse(c, k, ds, res, source)
    return out


def load(c, corner_name: str, source="schematic") -> dict:
    c = _cell(c)
    p = result_path(c, corner_name, source)
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == deck_id([d for d, _ in decks(c, corner_name, source)]):
            return r
    return compute_all([(c, corner_name)], source)[(c.name, corner_name)]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    named = [a for a in argv if not a.startswith(("tt_", "ss_", "ff_"))]
    cells = [_cell(a) for a in named] or [c for c in selected_cells() if c.kind in ("latch", "flop")]
    corners = [a for a in argv if a not in named] or selected_corners()
    truth.prefetch([(c, k) for c in cells for k in corners])     # one batch, not a chain
    pairs = [(c, k) for c in cells for k in corners if c.kind in ("latch", "flop") and c.functional(k)]
    res = compute_all(pairs)
    rep = {"stage": "constraint", "rule": "docs/SEQUENTIAL.md", "cells": {}}
    for (name, k), r in sorted(res.items()):
        rep["cells"].setdefault(name, {})[k] = {"deck": r["deck"], "index": r["index"], "rule": r["rule"],
                                                "arcs": {a: {t: v[t] for t in ("rise_constraint", "fall_constraint")
                                                             if t in v} | {"decks": v["decks"]}
                                                         for a, v in r["arcs"].items()}}
    atomic.write_json(reports_dir() / "constraint.json", rep)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
