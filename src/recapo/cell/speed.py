"""The time scale of a cell at a corner: how fast its outputs move (decks/speed_probe.sp).

One deck per (cell, corner, netlist) runs every job (input pin x side state from the cell's
logic x input edge) from the DC steady state of its pre-edge code, with a near-step input (the
ramp is 1/RAMP_DIV of the window) and LOAD_F on every output. The window H starts at H0 and grows
by GROW (at most NSTEPS sizes: 10 ns .. 640 ms covers 1.95 V at -40 C down to 0.2 V) until every
output that the edge moves ends within DONE_FRAC of its own DC swing from its post-edge level.
An output "moves" if its pre- and post-edge DC levels differ by SW_FRAC of Vdd or more; at a
corner where the cell is not functional the swing is the output's own, not rail to rail, and an
edge may move no output at all there (recorded in "still"). At a functional corner every output
that the logic says toggles must move, and no other; an output that never completes is an error
naming the deck in either case.

The pin-charge bench and the NLDM tables take their time scales from this one probe, so the two
benches see the same cell speed:
    delay50_s  slowest input-50 % -> output-50 % delay over all jobs and outputs
    t_p_s      slowest of |delay50| and the 20-80 % output transition
    H_s        largest window any job needed
"""
from __future__ import annotations


from ..sim.runner import Deck, SimError, cards, make_deck, run_all
from . import logic, netlist as _netlist
from .model import cell

LOAD_F = 4e-15          # about one small gate input plus local wire (the spine's pin-charge load)
H0 = 10e-9
GROW = 20.0
NSTEPS = 7
RAMP_DIV = 1000
STEPS_PER_WINDOW = 500
SW_FRAC = 0.1
DONE_FRAC = 0.05


def jobs(c) -> list[dict]:
    """(pin, side state, input edge) in input order, state order, rise before fall."""
    out = []
    for p in c.inputs:
        for side in c.pin_states(p):
            for edge in ("rise", "fall"):
                lo = {**side, p: 0 if edge == "rise" else 1}
                hi = {**side, p: 1 if edge == "rise" else 0}
                out.append({"pin": p, "side": side, "in_edge": edge, "lo": lo, "hi": hi})
    return out


def level_tables(c, js: list[dict]) -> list[dict]:
    """`compose` rows of the per-job input levels (lo_<pin>: pre-edge, hi_<pin>: post-edge, 0/1)."""
    return [{"name": f"{t}_{p.lower()}", "values": " ".join(str(j[t][p]) for j in js)}
            for t in ("lo", "hi") for p in c.inputs]


def probe_deck(c, corner_name: str, source="schematic") -> tuple[Deck, list[dict]]:
    c = cell(c)
    js = jobs(c)
    ins = [{"pin": p.lower(), "node": f"in_{p.lower()}"} for p in c.inputs]
    outs = [{"out": o.lower(), "node": f"out_{o.lower()}"} for o in c.outputs]
    tables = level_tables(c, js)
    d = make_deck(
        f"speed_probe/{c.name}/{corner_name}/{_netlist.source_name(source)}", "speed_probe", corner_name,
        cell=c.name, netlist_name=_netlist.source_name(source), netlist=c.netlist(source).deck_text,
        ports=c.instance_nodes(), njobs=len(js), jobs=" ".join(str(k) for k in range(len(js))),
        ramp_div=RAMP_DIV, cload=LOAD_F, grow=GROW, h0=H0, nsteps=NSTEPS, sw_frac=SW_FRAC, done_frac=DONE_FRAC,
        steps_per_window=STEPS_PER_WINDOW,
        out_meas=" ".join(f"{v}_{o['out']}" for o in outs for v in ("sw", "d", "s", "yf", "yt")),
        input_sources=cards("vpwl0", [{"name": i["node"], "node": i["node"]} for i in ins]),
        loads=cards("cap", [{"name": o["node"], "node": o["node"], "value": LOAD_F} for o in outs]),
        job_tables=cards("compose", tables),
        out_init=cards("let", [{"name": f"{v}_{o['out']}", "value": 0} for o in outs
                               for v in ("yf", "yt", "sw", "d", "s")]),
        set_post=cards("speed_level", [dict(i, table="hi") for i in ins]),
        read_post=cards("out_read", [dict(o, var="yt") for o in outs]),
        set_pre=cards("speed_level", [dict(i, table="lo") for i in ins]),
        read_pre=cards("out_read", [dict(o, var="yf") for o in outs]),
        count_moved=cards("out_moved", [dict(o, sw_frac=SW_FRAC) for o in outs]),
        set_edge=cards("speed_edge", ins),
        check_done=cards("speed_done", [dict(o, done_frac=DONE_FRAC) for o in outs]),
        measure=cards("speed_measure", outs),
        print_outputs=cards("speed_print", outs))
    return d, js


def parse(c, deck: Deck, res: dict, js: list[dict], corner_name: str, source) -> dict:
    m = res["meas"]
    if [int(round(x)) for x in m["job"]] != list(range(len(js))):
        raise SimError(deck, f"expected {len(js)} jobs in order, got {len(m['job'])}")
    functional = c.functional(corner_name, source)
    table = c.table()
    rows, still = [], []
    for k, j in enumerate(js):
        for o in c.outputs:
            lo = o.lower()
            moved = m[f"sw_{lo}"][k] > 0.5
            toggles = table.bits[o][logic.code_of(j["lo"], c.inputs)] != table.bits[o][logic.code_of(j["hi"], c.inputs)]
            if functional and moved != toggles:
                raise SimError(deck, f"job {k} ({j['pin']} {j['in_edge']}, side {j['side']}): {o} "
                                     f"{'moves' if moved else 'does not move'} but the logic says it "
                                     f"{'toggles' if toggles else 'holds'}")
            if not moved:
                if toggles:
                    still.append({"related_pin": j["pin"], "pin": o, "state": j["side"], "in_edge": j["in_edge"],
                                  "y_from_V": m[f"yf_{lo}"][k], "y_to_V": m[f"yt_{lo}"][k]})
                continue
            rows.append({"related_pin": j["pin"], "pin": o, "state": j["side"], "in_edge": j["in_edge"],
                         "out_edge": "rise" if m[f"yt_{lo}"][k] > m[f"yf_{lo}"][k] else "fall",
                         "H_s": m["h"][k], "delay50_s": m[f"d_{lo}"][k], "transition_s": abs(m[f"s_{lo}"][k]),
                         "y_from_V": m[f"yf_{lo}"][k], "y_to_V": m[f"yt_{lo}"][k]})
    if not rows:
        raise SimError(deck, "no job moved any output")
    return {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source), "deck": deck.hash[:12],
            "units": "s, V, F", "load_F": LOAD_F, "ramp": f"H/{RAMP_DIV}", "functional": functional,
            "jobs": rows, "still": still,
            "H_s": max(r["H_s"] for r in rows), "delay50_s": max(r["delay50_s"] for r in rows),
            "t_p_s": max(max(abs(r["delay50_s"]), r["transition_s"]) for r in rows)}


def probe_all(pairs, source="schematic") -> dict:
    """{(cell name, corner): probe} for many (cell, corner) pairs, their decks run in parallel."""
    from . import truth
    truth.prefetch(pairs, source)       # parse() asks each cell whether it works: one batch first
    built = [(cell(c), k, *probe_deck(c, k, source)) for c, k in pairs]
    results = run_all([b[2] for b in built])
    return {(c.name, k): parse(c, d, r, js, k, source) for (c, k, d, js), r in zip(built, results)}


def probe(c, corner_name: str, source="schematic") -> dict:
    c = cell(c)
    return probe_all([(c, corner_name)], source)[(c.name, corner_name)]


def main(argv=None) -> int:
    import sys

    from .. import atomic
    from ..kit import reports_dir, selected_corners
    from .model import selected_cells
    # the combinational cells; the others' time scales come from their own ladders (recapo.liberty.seq_table)
    pairs = [(c, k) for c in selected_cells() if c.kind == "combinational" for k in selected_corners()]
    ps = probe_all(pairs)
    rep = {"stage": "speed", "units": "s", "load_F": LOAD_F, "ramp": f"window/{RAMP_DIV}",
           "rule": f"window x{GROW:g} from {H0:g} s until every moving output ends within "
                   f"{100 * DONE_FRAC:g} % of its own swing", "cells": {}}
    for (name, k), p in ps.items():
        rep["cells"].setdefault(name, {})[k] = {x: p[x] for x in ("deck", "functional", "H_s", "delay50_s", "t_p_s")} \
            | {"edges": len(p["jobs"]), "edges_without_motion": len(p["still"])}
        print(f"{name} {k} [{p['deck']}]: slowest delay50 {p['delay50_s']:.4g} s, t_p {p['t_p_s']:.4g} s, "
              f"window {p['H_s']:.3g} s", file=sys.stderr)
    atomic.write_json(reports_dir() / "speed.json", rep)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


REFERENCE_CELL = "sky130_fd_sc_hd__inv_1"
REFERENCE_CORNER = "tt_025C_1v80"


def slowdown(corner_name: str) -> dict:
    """t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80): the library's speed at a corner
    relative to nominal, which scales the time and resistance rules of docs/SEQUENTIAL.md.
    {"value", "t_p_s", "decks"} (value rounded to 4 significant digits)."""
    ps = probe_all(list(dict.fromkeys([(REFERENCE_CELL, corner_name), (REFERENCE_CELL, REFERENCE_CORNER)])))
    here, ref = ps[(REFERENCE_CELL, corner_name)], ps[(REFERENCE_CELL, REFERENCE_CORNER)]
    return {"value": float(f"{here['t_p_s'] / ref['t_p_s']:.4g}"), "t_p_s": here["t_p_s"],
            "decks": [here["deck"], ref["deck"]]}
