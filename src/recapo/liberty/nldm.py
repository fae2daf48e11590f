"""Coarse NLDM tables (2 x 2) per arc from the project's own transient runs.

Per (corner, arc pin) one deck (decks/nldm_arc.sp) loops over the table's (input transition,
output load) points. The input transitions scale with the corner's speed: a probe run of the same
template (one fast ramp, one small load) gives the corner's output time t_p, and index_1 is a
fixed multiple of it. index_2 (load) is the same at every corner: capacitance is a property of the
fanout, not of the corner's speed. Every point must show a complete output swing (within SWING of
each rail at the end of each half period), else SimError naming the deck.

Thresholds and units come from the shipped header (recapo.liberty_header): delays between the
input and output thresholds, transitions between the slew thresholds divided by
slew_derate_from_library; the input ramp is linear from 0 to Vdd, so its 0-100 % time is the
table's transition x derate / (upper - lower threshold fraction).

Results: work/results/nldm/<cell>__<corner>__<netlist>.json (times in the library time unit,
loads in the library capacitance unit).
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .. import atomic
from . import truth
from ..kit import REPO, SPINE_CORNERS, KitError, corner
from .header import Header, header
from ..sim.runner import Deck, SimError, make_deck, run_all, work_dir

SLEW_FACTORS = (0.5, 4.0)      # index_1 = factor x t_p (rounded to 2 significant digits)
LOADS_PF = (0.002, 0.02)       # index_2, pF: about one and ten input pins of a small hd cell
PROBE_LOAD_PF = 0.005
# The probe is a near-step (PROBE_RAMP_S) into a window long enough for the slowest spine corner
# (0.2 V is ~1000x slower than 1.8 V); the adaptive time step resolves the edge, the window is
# cut in PROBE_STEPS at most. One probe deck per corner, so a rerun finds it cached.
PROBE_RAMP_S = 5e-12
PROBE_SETTLE_S = 2e-5
PROBE_STEPS = 20000
SETTLE_FACTOR = 20.0           # settle window = SETTLE_FACTOR x t_p x (max load / probe load)
SWING = 0.05                   # output must end within 5 % of Vdd of the rail
TD_FRACTION = 0.1              # ramp starts after this fraction of the settle window
REPORT = REPO / "reports" / "nldm.json"


def round2(x: float) -> float:
    if x <= 0 or not math.isfinite(x):
        raise ValueError(f"cannot round {x}")
    e = math.floor(math.log10(x)) - 1
    return round(x / 10 ** e) * 10 ** e


def _nodes(cell: str, pin: str, netlist: str) -> tuple[str, str, dict[str, str]]:
    ports, ins, outs = truth.cell_pins(cell, netlist)
    if len(ins) != 5 or len(outs) != 1:
        raise KitError(f"decks/nldm_arc.sp drives 5 inputs and reads 1 output; {cell} has {ins} -> {outs}")
    sides = [p for p in ins if p != pin]
    node = dict(truth.POWER)
    node[pin] = "arc"
    node.update({p: f"s{k + 1}" for k, p in enumerate(sides)})
    node[outs[0]] = outs[0].lower()
    return " ".join(node[p] for p in ports), outs[0].lower(), {p: f"s{k + 1}" for k, p in enumerate(sides)}


def _thresholds(h: Header, sense: str, vdd: float) -> dict:
    """Deck threshold voltages: edge 1 is the input rising, edge 2 the input falling."""
    if sense not in ("negative_unate", "positive_unate"):
        raise KitError(f"NLDM bench handles unate arcs only, not {sense}")
    out1 = "fall" if sense == "negative_unate" else "rise"
    out2 = "rise" if out1 == "fall" else "fall"
    t = h.thresholds
    v = lambda pct: vdd * pct / 100.0
    return {"vin1": v(t["input_threshold_pct_rise"]), "vin2": v(t["input_threshold_pct_fall"]),
            "vout1": v(t[f"output_threshold_pct_{out1}"]), "vout2": v(t[f"output_threshold_pct_{out2}"]),
            "lo1": v(t[f"slew_lower_threshold_pct_{out1}"]), "hi1": v(t[f"slew_upper_threshold_pct_{out1}"]),
            "lo2": v(t[f"slew_lower_threshold_pct_{out2}"]), "hi2": v(t[f"slew_upper_threshold_pct_{out2}"])}, out1, out2


def arc_deck(cell: str, corner_name: str, pin: str, tt: dict, ramps_s, loads_F, settle_s: float,
             netlist: str = "schematic", tag: str = "table", tmax_s: float | None = None) -> Deck:
    h = header()
    vdd = corner(corner_name).vdd
    ports, out, side_nodes = _nodes(cell, pin, netlist)
    thr, _, _ = _thresholds(h, tt["timing_sense"][pin], vdd)
    side = tt["side"][pin]
    params = {n: side[p] * vdd for p, n in side_nodes.items()}
    return make_deck(f"nldm_arc/{cell}/{corner_name}/{truth.netlist_tag(netlist)}/{pin}/{tag}", "nldm_arc", corner_name,
                     netlist=truth.cell_subckt(cell, netlist), cell=cell, ports=ports, out=out,
                     td=TD_FRACTION * settle_s, settle=settle_s, tmax=tmax_s or min(ramps_s) / 10,
                     ramps=" ".join(f"{r:.6g}" for r in ramps_s), loads=" ".join(f"{c:.6g}" for c in loads_F),
                     **params, **thr)


def _check_swing(deck: Deck, res: dict, vdd: float, out1: str) -> None:
    m = res["meas"]
    hi0 = out1 == "fall"
    for k, (y0, y1, y2) in enumerate(zip(m["y0"], m["y1"], m["y2"])):
        want = (vdd if hi0 else 0.0, 0.0 if hi0 else vdd, vdd if hi0 else 0.0)
        for name, y, w in zip(("before the first edge", "at the end of the first half", "at the end"), (y0, y1, y2), want):
            if abs(y - w) > SWING * vdd:
                raise SimError(deck, f"point {k}: Y = {y:.4g} V {name}, not within {SWING:.0%} of {w:g} V: "
                                     f"the output does not complete its swing within the simulated window")


def probe(cell: str, corner_name: str, pin: str, tt: dict, netlist: str = "schematic") -> dict:
    """The corner's output time t_p (s): the slowest of delay and transition at a fast ramp."""
    vdd = corner(corner_name).vdd
    h = header()
    _, out1, _ = _thresholds(h, tt["timing_sense"][pin], vdd)
    d = arc_deck(cell, corner_name, pin, tt, [PROBE_RAMP_S], [PROBE_LOAD_PF * h.cap_F], PROBE_SETTLE_S,
                 netlist, tag="probe", tmax_s=PROBE_SETTLE_S / PROBE_STEPS)
    r = run_all([d], workers=1)[0]
    _check_swing(d, r, vdd, out1)
    m = r["meas"]
    tp = max(abs(m[k][0]) for k in ("d1", "d2", "s1", "s2"))
    return {"deck": d.hash[:12], "t_p_s": tp, "settle_s": PROBE_SETTLE_S, "ramp_s": PROBE_RAMP_S,
            "load_pF": PROBE_LOAD_PF}


def result_path(cell: str, corner_name: str, netlist: str = "schematic") -> Path:
    return work_dir() / "results" / "nldm" / f"{cell}__{corner_name}__{truth.netlist_tag(netlist)}.json"


def compute_corner(cell: str, corner_name: str, netlist: str = "schematic") -> dict:
    tt = truth.load(cell, corner_name, netlist)
    h = header()
    vdd = corner(corner_name).vdd
    pins = [p for p in tt["inputs"] if tt["timing_sense"][p] != "none"]
    pr = probe(cell, corner_name, pins[0], tt, netlist)
    t = h.thresholds
    if (t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"]) != \
            (t["slew_lower_threshold_pct_fall"], t["slew_upper_threshold_pct_fall"]):
        raise KitError("rise and fall slew thresholds differ: one pulse ramp cannot meet both")
    span = (t["slew_upper_threshold_pct_rise"] - t["slew_lower_threshold_pct_rise"]) / 100.0
    derate = t["slew_derate_from_library"]
    tp_lib = pr["t_p_s"] / h.time_s
    index_1 = [round2(f * tp_lib) for f in SLEW_FACTORS]
    index_2 = list(LOADS_PF)
    loads_F = [c * h.cap_F for c in index_2]
    ramps_s = [s * h.time_s * derate / span for s in index_1]
    settle = SETTLE_FACTOR * pr["t_p_s"] * max(index_2) / PROBE_LOAD_PF
    decks = {p: arc_deck(cell, corner_name, p, tt, ramps_s, loads_F, settle, netlist) for p in pins}
    results = run_all(list(decks.values()))
    arcs = {}
    for (p, d), r in zip(decks.items(), results):
        _, out1, out2 = _thresholds(h, tt["timing_sense"][p], vdd)
        _check_swing(d, r, vdd, out1)
        m = r["meas"]
        n1, n2 = len(index_1), len(index_2)
        if any(len(m[k]) != n1 * n2 for k in ("d1", "d2", "s1", "s2")):
            raise SimError(d, f"expected {n1 * n2} points per measurement, got {[len(m[k]) for k in ('d1', 'd2')]}")
        grid = lambda v, scale: [[v[i * n2 + j] * scale for j in range(n2)] for i in range(n1)]
        to_t = 1.0 / h.time_s
        tab = {f"cell_{out1}": grid(m["d1"], to_t), f"cell_{out2}": grid(m["d2"], to_t),
               f"{out1}_transition": grid([abs(x) / derate for x in m["s1"]], to_t),
               f"{out2}_transition": grid([abs(x) / derate for x in m["s2"]], to_t)}
        arcs[p] = {"related_pin": p, "timing_sense": tt["timing_sense"][p], "side": tt["side"][p],
                   "deck": d.hash[:12], **{k: tab[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    res = {"cell": cell, "corner": corner_name, "netlist": netlist, "units": {"time": h.units["time_unit"],
           "capacitance": f"{h.capacitive_load_unit[0]:g}{h.capacitive_load_unit[1]}"},
           "truth_deck": tt["deck"], "probe": pr, "index_1": index_1, "index_2": index_2,
           "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
           "settle_s": settle, "arcs": arcs}
    atomic.write_json(result_path(cell, corner_name, netlist), res)
    _update_report(res)
    return res


def _update_report(r: dict) -> None:
    rep = json.loads(REPORT.read_text()) if REPORT.is_file() else {}
    if rep.get("stage") != "nldm":
        rep = {"stage": "nldm", "cell": r["cell"], "netlists": {}}
    rep["netlists"].setdefault(r["netlist"], {})[r["corner"]] = {
        "units": r["units"], "probe_deck": r["probe"]["deck"], "t_p_s": r["probe"]["t_p_s"],
        "index_1": r["index_1"], "index_2": r["index_2"],
        "arcs": {p: {k: a[k] for k in ("deck", "timing_sense", "cell_rise", "cell_fall", "rise_transition",
                                         "fall_transition")} for p, a in r["arcs"].items()}}
    atomic.write_json(REPORT, rep)


def load(cell: str, corner_name: str, netlist: str = "schematic") -> dict:
    """Always recomputed: every deck is cached by hash, so this is cheap and never stale."""
    return compute_corner(cell, corner_name, netlist)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    corners = argv or SPINE_CORNERS
    failed = {}
    for c in corners:
        try:
            r = compute_corner(truth.CELL, c)
        except (SimError, KitError) as e:
            failed[c] = str(e)
            print(f"{c}: FAILED {e}", file=sys.stderr)
            continue
        a = r["arcs"]
        print(f"{c}: t_p {r['probe']['t_p_s']:.3g} s [{r['probe']['deck']}]; index_1 {r['index_1']} {r['units']['time']}, "
              f"index_2 {r['index_2']} {r['units']['capacitance']}; cell_fall[0][0] "
              + ", ".join(f"{p} {v['cell_fall'][0][0]:.4g} [{v['deck']}]" for p, v in a.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
