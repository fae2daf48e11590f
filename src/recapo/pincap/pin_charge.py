"""Input pin charge of a cell: the charge a pin's driver delivers over an input edge, / Vdd, with
every output free and with every output held.

Bench (decks/pin_charge.sp): ONE deck per (cell, corner, netlist) runs, in a control loop, every
input pin x every side state of c.pin_states(pin) x both input edges (the jobs of
recapo.cell.speed.jobs: the one side-state rule). The circuit holds two copies of the cell, each
with its own input sources, so each copy's pin charge is measured separately in the same run:
  * FREE: every output loads LOAD_F = 4 fF (about one small gate input plus local wire);
  * HELD: every output is an ideal source at its pre-edge DC level (at 0.2 V these are not the
    rails: the output's own DC level, whether or not the cell is functional there).
Each edge is its own transient from the DC steady state of its pre-edge code: the tran's initial
op has the pin at its pre-edge level and the side inputs at their state; the pin then ramps
linearly (0-100 %) in Tr. Body pins: VPB = VPWR = Vdd, VNB = VGND = 0.

Integration window (per job; the SAME window for the held and the free copy):
    [start of the input ramp, max(end of the input ramp, t80)]
t80 is when the latest free output that moves covers 80 % of its own DC swing (pre-edge op to
post-edge op; it moves if the swing is at least SW_FRAC of Vdd). Why: the driver sees the pin's
charge while the input moves and while the outputs it controls switch (the Miller charge flows
then); closing the window once the output transition is done keeps it tied to the input edge,
whereas waiting for every node to settle would make rise equal fall by charge conservation.
A moving output that does not reach t80, or does not end within DONE_FRAC of its swing from its
post-edge level by the end of the run, is a SimError naming the deck; so is a job in which no
output moves where the cell is functional. Where it is not (tt_025C_0v20 for all default cells
but inv_1) an edge may move no output by SW_FRAC of Vdd: its window is then the input ramp alone
and the state is still measured (the side states come from the cell's logic, c.pin_states()).

Time scale (per cell, corner, netlist) from the speed probe (recapo.cell.speed.probe: fast input
ramp, LOAD_F on every output, every job from its DC steady state):
    Tr    = the probe's slowest 50 % delay (the input slews about as slowly as the cell switches)
    run   = Tr (ramp start) + 2 * (Tr + H), H = the largest window any probe job needed
    tmax  = Tr / TMAX_DIV (time-step limit: at least TMAX_DIV steps on the ramp). Measured on
            a221oi_1 at 1.8 V: Tr/5 and Tr/50 give charges within 0.05 % of each other, at a
            seventh of the run time per job.

Capacitances (farads): C = (charge delivered into the pin over the window) / (pin's voltage
change), i.e. q / Vdd on the rise, -q / Vdd on the fall: positive for a capacitive pin.
    free    what the driver sees (outputs free)          gate = held    miller = free - held
Signs are kept (a negative Miller part is reported as such). Liberty: unconditional values are
the worst case over the side states: rise_capacitance / fall_capacitance = the largest free value
over the states, capacitance = their mean; pins[P]["rise"] / ["fall"] are the values of the state
that gives that worst case. Every state's values are kept under "states", their spread under
"spread".

Result: work/results/pincap/<cell>__<corner>__<netlist>.json (units F);
`python -m recapo.pincap.pin_charge [cells...] [--corners ...]` writes them for the default
cells at the spine corners (plus the extracted default cell at tt_025C_1v80) and
reports/pincap.json (fF).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .. import atomic
from ..cell import netlist as _netlist
from ..cell import speed
from ..cell.model import cell
from ..kit import REPO, corner, reports_dir
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir

LOAD_F = speed.LOAD_F
T80 = 0.8
SW_FRAC = speed.SW_FRAC
DONE_FRAC = speed.DONE_FRAC
TMAX_DIV = 5
EXTRACTED_CORNER = "tt_025C_1v80"
REPORT = REPO / "reports" / "pincap.json"
fF = 1e15


# --- time scale --------------------------------------------------------------------------------

def timing_from_probe(p: dict) -> dict:
    tr = p["delay50_s"]
    if not tr > 0:
        raise ValueError(f"probe [{p['deck']}] gives a non-positive slowest delay {tr} s")
    return {"tr_s": tr, "phase_s": 2 * (tr + p["H_s"]), "H_s": p["H_s"], "probe_deck": p["deck"]}


# --- deck --------------------------------------------------------------------------------------

def bias_nodes(c, nl: _netlist.Netlist) -> list[tuple[str, str, str]]:
    """(key, free-copy vector, held-copy vector) of every output and internal node."""
    pre = nl.inner          # "xmagic." inside a wrapped extracted netlist
    out = [(o, f"nfo_{o.lower()}", f"nho_{o.lower()}") for o in c.outputs]
    out += [(n, f"xf.{pre}{n}".lower(), f"xh.{pre}{n}".lower()) for n in nl.internal_nodes()]
    return out


def _label(key: str) -> str:
    return key.lower()


def pin_charge_deck(c, corner_name: str, source="schematic", timing: dict | None = None) -> tuple[Deck, list[dict]]:
    """The one pin-charge deck of (cell, corner, netlist) and its jobs. timing: {"tr_s",
    "phase_s"} (default: from the speed probe of the same cell, corner and netlist)."""
    c = cell(c)
    timing = timing or timing_from_probe(speed.probe(c, corner_name, source))
    nl = c.netlist(source)
    js = speed.jobs(c)
    tr, phase = timing["tr_s"], timing["phase_s"]
    ins = [p.lower() for p in c.inputs]
    outs = [o.lower() for o in c.outputs]
    tables = speed.level_tables(c, js) + [{"name": f"sel_{p.lower()}", "values": " ".join(str(int(j["pin"] == p)) for j in js)}
               for p in c.inputs]
    nodes = bias_nodes(c, nl)
    bias = [{"path": path, "label": f"b{copy}_{_label(k)}"} for k, fp, hp in nodes
            for copy, path in (("f", fp), ("h", hp))]
    d = make_deck(
        f"pin_charge/{c.name}/{corner_name}/{_netlist.source_name(source)}", "pin_charge", corner_name,
        cell=c.name, netlist_name=_netlist.source_name(source), netlist=nl.deck_text, njobs=len(js),
        jobs=" ".join(str(k) for k in range(len(js))),
        ports_free=c.instance_nodes(inp="nfi_", out="nfo_"), ports_held=c.instance_nodes(inp="nhi_", out="nho_"),
        moved_min=1 if c.functional(corner_name, source) else 0, cload=LOAD_F, tr=tr, tstop=tr + phase,
        tmax=tr / TMAX_DIV, sw_frac=SW_FRAC, done_frac=DONE_FRAC,
        out_meas=" ".join(f"{v}_{o}" for o in outs for v in ("sw", "yf", "yt")),
        bias_meas=" ".join(f"{b['label']}_{e}" for b in bias for e in ("s", "e")),
        input_sources=cards("vpwl0", [{"name": f"{x}_{p}", "node": f"{x}_{p}"} for x in ("nfi", "nhi") for p in ins]),
        loads=cards("cap", [{"name": f"nfo_{o}", "node": f"nfo_{o}", "value": LOAD_F} for o in outs]),
        held_sources=cards("vdc", [{"name": f"nho_{o}", "node": f"nho_{o}", "value": 0} for o in outs]),
        job_tables=cards("compose", tables),
        out_init=cards("let", [{"name": f"{v}_{o}", "value": 0} for o in outs for v in ("yf", "yt", "sw")]),
        set_post=cards("pincap_level", [{"pin": p, "table": "hi"} for p in ins]),
        read_post=cards("out_read", [{"out": o, "var": "yt", "node": f"nfo_{o}"} for o in outs]),
        set_pre=cards("pincap_level", [{"pin": p, "table": "lo"} for p in ins]),
        read_pre=cards("out_read", [{"out": o, "var": "yf", "node": f"nfo_{o}"} for o in outs]),
        hold_outputs=cards("pincap_hold", [{"out": o} for o in outs]),
        count_moved=cards("out_moved", [{"out": o, "sw_frac": SW_FRAC} for o in outs]),
        set_edge=cards("pincap_edge", [{"pin": p} for p in ins]),
        window=cards("pincap_window", [{"out": o, "t80_frac": T80, "done_frac": DONE_FRAC} for o in outs]),
        select_pin=cards("pincap_select", [{"pin": p} for p in ins]),
        print_outputs=cards("pincap_print", [{"out": o} for o in outs]),
        bias=cards("pincap_bias", bias))
    return d, js


# --- result ------------------------------------------------------------------------------------

def parse(c, deck: Deck, res: dict, js: list[dict], corner_name: str, source, timing: dict) -> dict:
    c = cell(c)
    m = res["meas"]
    n = len(js)
    if [int(round(x)) for x in m["job"]] != list(range(n)):
        raise SimError(deck, f"expected {n} jobs in order, got {len(m['job'])}")
    for k, v in m.items():
        if len(v) != n:
            raise SimError(deck, f"{k}: {len(v)} values for {n} jobs")
    vdd = corner(corner_name).vdd
    tr = timing["tr_s"]
    nodes = bias_nodes(c, c.netlist(source))
    per: dict[str, dict] = {p: {} for p in c.inputs}
    for k, j in enumerate(js):
        dv = vdd if j["in_edge"] == "rise" else -vdd
        cf, ch = m["qf"][k] / dv, m["qh"][k] / dv
        rec = {"free": cf, "held": ch, "gate": ch, "miller": cf - ch, "window_s": [tr, m["tw"][k]],
               "outputs": {o: {"moves": m[f"sw_{o.lower()}"][k] > 0.5, "from_V": m[f"yf_{o.lower()}"][k],
                               "to_V": m[f"yt_{o.lower()}"][k]} for o in c.outputs},
               "bias": {mode: {e: {key: m[f"b{mode[0]}_{_label(key)}_{e[0]}"][k] for key, _, _ in nodes}
                               for e in ("start", "end")} for mode in ("held", "free")}}
        key = json.dumps(j["side"], sort_keys=True)
        per[j["pin"]].setdefault(key, {"side": j["side"]})[j["in_edge"]] = rec
    out = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source), "units": "F",
           "load_F": LOAD_F, "vdd_V": vdd, "tr_s": tr, "phase_s": timing["phase_s"], "tstop_s": tr + timing["phase_s"],
           "window": "[input ramp start, max(input ramp end, t80 of the latest moving free output)]",
           "deck": deck.hash[:12], "probe_deck": timing.get("probe_deck", "given"), "pins": {}}
    for p in c.inputs:
        states = list(per[p].values())
        pin = {"states": states}
        for e in ("rise", "fall"):
            w = max(states, key=lambda s: s[e]["free"])
            pin[e] = {x: w[e][x] for x in ("free", "held", "gate", "miller", "window_s")} | \
                {"side": w["side"], "deck": deck.hash[:12]}
            pin[f"{e}_capacitance"] = w[e]["free"]
        pin["capacitance"] = 0.5 * (pin["rise_capacitance"] + pin["fall_capacitance"])
        pin["spread"] = {e: {"min": min(s[e]["free"] for s in states), "max": max(s[e]["free"] for s in states)}
                         for e in ("rise", "fall")}
        out["pins"][p] = pin
    return out


def measure_all(pairs, source="schematic", timing: dict | None = None) -> list[dict]:
    """Results for many (cell, corner) pairs: the probes in one run_all, then every pin-charge
    deck in one run_all. timing: one {"tr_s", "phase_s"} for every pair instead of the probe."""
    pairs = [(cell(c), k) for c, k in pairs]
    if timing is None:
        probes = speed.probe_all(pairs, source)
        tims = [timing_from_probe(probes[(c.name, k)]) for c, k in pairs]
    else:
        tims = [timing] * len(pairs)
    built = [(c, k, t, *pin_charge_deck(c, k, source, t)) for (c, k), t in zip(pairs, tims)]
    results = run_all([b[3] for b in built])
    return [parse(c, d, r, js, k, source, t) for (c, k, t, d, js), r in zip(built, results)]


def measure(c, corner_name: str = "tt_025C_1v80", source="schematic", timing: dict | None = None) -> dict:
    return measure_all([(c, corner_name)], source, timing)[0]


def result_path(c, corner_name: str, netlist: str = "schematic") -> Path:
    return work_dir() / "results" / "pincap" / f"{cell(c).name}__{corner_name}__{netlist}.json"


def write(res: dict) -> Path:
    p = result_path(res["cell"], res["corner"], res["netlist"])
    atomic.write_json(p, res)
    return p


def load(c, corner_name: str, netlist: str = "schematic") -> dict:
    p = result_path(c, corner_name, netlist)
    if not p.is_file():
        raise FileNotFoundError(f"no pin-charge result {p}: run python -m recapo.pincap.pin_charge")
    return json.loads(p.read_text())


def ensure(c, corner_name: str, source="schematic") -> dict:
    """The stored result if it belongs to today's deck (same netlist, probe and bench), else a run."""
    c = cell(c)
    if c.kind != "combinational":
        from . import pin_charge_seq
        return pin_charge_seq.ensure(c, corner_name, source)
    p = result_path(c, corner_name, _netlist.source_name(source))
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == pin_charge_deck(c, corner_name, source)[0].hash[:12]:
            return r
    r = measure(c, corner_name, source)
    write(r)
    return r


# --- report ------------------------------------------------------------------------------------

def summary(results: list[dict]) -> dict:
    out = {"units": "fF", "load_fF": LOAD_F * fF,
           "window": "[input ramp start, max(input ramp end, t80 of the latest moving free output)]",
           "capacitance": "Liberty worst case over the side states: max free per edge; capacitance = their mean",
           "gate": "held (every output an ideal source at its pre-edge DC level)", "miller": "free - held",
           "rise, fall": "[min, max] of the free value over the side states, then gate and miller of the "
                         "state giving max (the Liberty value)",
           "results": []}
    for r in results:
        pins = {}
        for p, v in r["pins"].items():
            pins[p] = {"states": len(v["states"]), "capacitance_fF": round(v["capacitance"] * fF, 4)}
            for e in ("rise", "fall"):
                # min .. max of the free value over the states; gate / Miller of the worst state
                pins[p][e] = [round(v["spread"][e]["min"] * fF, 4), round(v["spread"][e]["max"] * fF, 4),
                              round(v[e]["gate"] * fF, 4), round(v[e]["miller"] * fF, 4)]
        out["results"].append({"cell": r["cell"], "corner": r["corner"], "netlist": r["netlist"], "deck": r["deck"],
                               "probe_deck": r["probe_deck"], "tr_s": r["tr_s"], "phase_s": r["phase_s"],
                               "pins": pins})
    return out


def main(argv=None) -> int:
    from ..cell.model import cell, selected_cells
    from ..kit import selected_corners
    ap = argparse.ArgumentParser(description="pin charge of every input pin, side state and edge")
    ap.add_argument("cells", nargs="*", help="cells (default: the combinational cells of the selection)")
    ap.add_argument("--corners", nargs="+", default=None)
    a = ap.parse_args(argv)
    # tri-state, latch and flop cells: recapo.pincap.pin_charge_seq (their states need sequences)
    cells = [cell(x) for x in a.cells] or [c for c in selected_cells() if c.kind == "combinational"]
    a.corners = a.corners or selected_corners()
    pairs = [(c, k) for c in cells for k in a.corners]
    t0 = time.monotonic()
    results = measure_all(pairs)
    from .extract import CELLS as EXTRACTED_CELLS, extract_cell
    ext = [c for c in cells if c.name in EXTRACTED_CELLS] if EXTRACTED_CORNER in a.corners else []
    for c in ext:
        if not _netlist.extracted_path(c.name).is_file():
            extract_cell(c.name)
    if ext:
        results += measure_all([(c, EXTRACTED_CORNER) for c in ext], "extracted")
    for r in results:
        write(r)
    atomic.write_json(reports_dir() / REPORT.name, summary(results))
    for r in results:
        for p, v in r["pins"].items():
            s = v["spread"]
            print(f"{r['cell'].removeprefix('sky130_fd_sc_hd__'):9s} {r['corner']:13s} {r['netlist']:9s} "
                  f"[{r['deck']}] {p:4s} rise {s['rise']['min'] * fF:.4f}..{s['rise']['max'] * fF:.4f} "
                  f"fall {s['fall']['min'] * fF:.4f}..{s['fall']['max'] * fF:.4f} fF "
                  f"(gate {v['rise']['gate'] * fF:.4f}/{v['fall']['gate'] * fF:.4f}, "
                  f"miller {v['rise']['miller'] * fF:+.4f}/{v['fall']['miller'] * fF:+.4f})", file=sys.stderr)
    print(f"pin_charge: {len(results)} results in {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
