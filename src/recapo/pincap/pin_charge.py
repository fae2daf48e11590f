"""Input pin charge of a cell: integrated input charge / Vdd, with the output free and held.

Bench (decks/pin_charge.sp, one deck per (corner, netlist, pin, mode), mode = free | held):
  * The pin is driven by an ideal source: 0 until t_rise, linear ramp to Vdd in Tr (0-100 %),
    Vdd for one phase, ramp back to 0 in Tr at t_fall, 0 for one more phase. Rise and fall of the
    input are therefore measured in one transient.
  * Side inputs are DC so that the pin controls Y. They are found by trying assignments of the
    other inputs against the cell's function, which is itself read from the netlist (switch-level:
    Y = 0 iff an nfet path with on gates joins Y to VGND; the pfet network must be its complement).
    Choice rule (deterministic): among sensitizing assignments, the one with the fewest inputs at 1,
    ties broken by port order (earlier ports prefer 0). a221oi: A1 -> A2=1, others 0; B1 -> B2=1;
    C1 -> all others 0.
  * Free: Y loads a capacitor LOAD_F = 4 fF (about one small gate input plus local wire).
    Held: Y is an ideal source at its pre-transition value, i.e. the free output's DC level
    with the input at its pre-edge state (op_in0 before the rise, op_in1 before the fall; at
    0.2 V these are not the rails). Between the rise and the fall the held source moves to the
    other level at mid-phase, after the rise window has closed, so the fall again starts from
    the pre-transition level.
  * Body pins: VPB = VPWR = Vdd, VNB = VGND = 0.

Integration window (per corner, pin, edge; the SAME window is used for the held and free runs):
    [start of the input ramp, max(end of the input ramp, t80)]
t80 is when the free output has covered 80 % of its own DC swing (the shipped 20/80 slew
thresholds, applied to the swing the output really makes: at 0.2 V the high level is well
below Vdd). Why: the driver sees the pin's charge while the input moves and while the output it
controls switches (the Miller charge flows then); closing the window once the output transition
is done keeps it tied to the input edge, whereas waiting for full settling of every node would
make rise equal fall by charge conservation (the net charge over a full cycle is zero).

Time scale per corner (rule; the cell is orders of magnitude slower at 0.2 V):
  1. Calibration: for each pin, free runs with phase H = 10 ns * 20**k (k = 0..CAL_STEPS-1) and a
     fast ramp Tr = H/1000; the first H in which both output edges reach 95 % of their swing
     within the phase is kept (no H that does -> SimError naming the last deck).
  2. Tr = the slowest 50 % delay (input 50 % -> output 50 % of its swing) over all pins and edges
     of the calibration: the input slews about as slowly as the cell itself switches.
  3. Phase P = 2 * (Tr + max H); held source switches at t_rise + P/2.
  In every measurement the free output must reach t80 before the held switch time and 95 %
  of its swing within the phase; otherwise SimError names the deck.

Capacitances (farads): per edge free (what the driver sees), held (gate part), miller = free -
held. Liberty practice: rise_capacitance / fall_capacitance are the free values of the input
rise / fall and `capacitance` is their average.
"""
from __future__ import annotations

import itertools
import json
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from .. import kit as kitmod
from ..kit import REPO, SPINE_CORNERS
from .netlist import cell_subckt, devices, extracted_path, netlist_name, nodes, ports
from ..sim.runner import Deck, SimError, make_deck, run_all, work_dir

CELL = "sky130_fd_sc_hd__a221oi_1"
LOAD_F = 4e-15
CAL_H0 = 10e-9
CAL_GROW = 20.0
CAL_STEPS = 7
CAL_TR_FRAC = 1e-3
T80 = 0.8
DONE = 0.95
POWER = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}


# --- cell function -----------------------------------------------------------------------------

def _conducts(devs, on, a: str, b: str) -> bool:
    adj: dict[str, set] = {}
    for d in devs:
        if on(d):
            adj.setdefault(d[1], set()).add(d[3])
            adj.setdefault(d[3], set()).add(d[1])
    seen, todo = {a}, [a]
    while todo:
        n = todo.pop()
        for m in adj.get(n, ()):
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return b in seen


def io(subckt: str) -> tuple[list[str], str]:
    devs = devices(subckt)
    gates = {d[2] for d in devs}
    p = [x for x in ports(subckt) if x not in POWER]
    ins = [x for x in p if x in gates]
    outs = [x for x in p if x not in gates]
    if len(outs) != 1:
        raise kitmod.KitError(f"expected one output port, found {outs}")
    return ins, outs[0]


def logic(subckt: str, values: dict[str, int]) -> int:
    devs = devices(subckt)
    _, y = io(subckt)
    val = lambda g: values.get(g)  # noqa: E731
    dn = _conducts(devs, lambda d: "nfet" in d[5] and val(d[2]) == 1, y, "VGND")
    up = _conducts(devs, lambda d: "pfet" in d[5] and val(d[2]) == 0, y, "VPWR")
    if dn == up:
        raise kitmod.KitError(f"netlist is not a static complementary gate at {values}")
    return 1 if up else 0


def side_inputs(subckt: str, pin: str) -> dict[str, int]:
    ins, _ = io(subckt)
    others = [x for x in ins if x != pin]
    cands = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if logic(subckt, {**v, pin: 0}) != logic(subckt, {**v, pin: 1}):
            cands.append((sum(bits), bits, v))
    if not cands:
        raise kitmod.KitError(f"pin {pin} never controls the output")
    return min(cands, key=lambda c: (c[0], c[1]))[2]


# --- decks -------------------------------------------------------------------------------------

def _safe(node: str) -> bool:
    return node.replace("_", "").isalnum()


def _deck(cell, subckt, netname, corner, pin, mode, tr, phase, tmax, hold=None) -> Deck:
    vdd = kitmod.corner(corner).vdd
    ins, y = io(subckt)
    side = side_inputs(subckt, pin)
    net = {p: ("pin_in" if p == pin else p.lower()) for p in ins}
    net.update(POWER)
    net[y] = "y"
    side_src = "\n".join(f"V{p} {p.lower()} 0 {vdd * b:.12g}" for p, b in side.items())
    t_rise, t_fall = tr, tr + phase
    if mode == "held":
        y0, y1 = hold
        t_sw = t_rise + phase / 2
        hold_line = f"Vhold y 0 PWL(0 {y0:.12g} {t_sw:.12g} {y0:.12g} {t_sw + tr:.12g} {y1:.12g})"
    else:
        hold_line = "* output free"
    inner = [n for n in nodes(subckt) if n not in ports(subckt) and _safe(n)]
    save = " ".join(["v(y)", "v(pin_in)"] + [f"v(xdut.{n})" for n in inner])
    return make_deck(
        f"pin_charge/{corner}/{netname}/{pin}/{mode}/tr{tr:.3g}", "pin_charge", corner,
        cell=cell, netlist=netname, pin=pin, mode=mode, subckt=subckt.strip(),
        t_rise=t_rise, t_rise_end=t_rise + tr, t_fall=t_fall, t_fall_end=t_fall + tr,
        tr=tr, tstop=t_fall + phase, tmax=tmax, side_sources=side_src,
        port_nodes=" ".join(net[p] for p in ports(subckt)), cload=LOAD_F, hold=hold_line,
        save=save)


def _waves(res: dict, deck: Deck) -> dict[str, np.ndarray]:
    """wrdata writes (time, value) pairs per vector; name the columns from the deck's save list."""
    arr = res["data"]["wave.dat"]
    line = next(ln for ln in deck.text.splitlines() if ln.startswith("wrdata"))
    names = line.split()[2:]
    if arr.shape[1] != 2 * len(names):
        raise SimError(deck, f"wave.dat has {arr.shape[1]} columns for {len(names)} vectors")
    out = {"t": arr[:, 0]}
    for i, n in enumerate(names):
        out[n.replace("xdut.", "")] = arr[:, 2 * i + 1]
    return out


def _cross(t, v, level, t_from, rising: bool) -> float | None:
    i0 = np.searchsorted(t, t_from)
    s = (v[i0:] >= level) if rising else (v[i0:] <= level)
    if not s.any():
        return None
    k = i0 + int(np.argmax(s))
    if k == 0 or k == i0:
        return float(t[k])
    t1, t2, v1, v2 = t[k - 1], t[k], v[k - 1], v[k]
    return float(t1 + (level - v1) * (t2 - t1) / (v2 - v1))


def _edges(deck: Deck, res: dict, w: dict, tr: float, phase: float) -> dict:
    """Per edge: output start/end levels, t50 delay, t80, t95 (None if not reached)."""
    y_in0, y_in1 = res["meas"]["op_in0"][0], res["meas"]["op_in1"][0]
    out = {}
    for edge, t_e, ya, yb in (("rise", tr, y_in0, y_in1), ("fall", tr + phase, y_in1, y_in0)):
        rising = yb > ya
        lv = lambda f: ya + f * (yb - ya)  # noqa: E731
        t50 = _cross(w["t"], w["v(y)"], lv(0.5), t_e, rising)
        out[edge] = {"t_edge": t_e, "y_from": ya, "y_to": yb,
                     "t50": t50, "t80": _cross(w["t"], w["v(y)"], lv(T80), t_e, rising),
                     "t95": _cross(w["t"], w["v(y)"], lv(DONE), t_e, rising),
                     "delay50": None if t50 is None else t50 - (t_e + tr / 2)}
    return out


def _swing_ok(deck, res, vdd):
    sw = abs(res["meas"]["op_in1"][0] - res["meas"]["op_in0"][0])
    if sw < 0.1 * vdd:
        raise SimError(deck, f"output swing {sw:.3g} V < 10 % of Vdd: the pin does not control Y")


def _charge(w, t0, t1) -> float:
    """Integral of the source current over [t0, t1] (trapezoid on the simulator's time points)."""
    t, i = w["t"], w["i(vin)"]
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ii, tt))


def _at(w, t0) -> dict:
    return {k[2:-1]: float(np.interp(t0, w["t"], v)) for k, v in w.items() if k.startswith("v(")}


# --- calibration and measurement ---------------------------------------------------------------

def calibrate(cell, subckt, netname, corner) -> dict:
    ins, _ = io(subckt)
    vdd = kitmod.corner(corner).vdd
    found: dict[str, dict] = {}
    last: dict[str, Deck] = {}
    for k in range(CAL_STEPS):
        todo = [p for p in ins if p not in found]
        if not todo:
            break
        H = CAL_H0 * CAL_GROW ** k
        tr = H * CAL_TR_FRAC
        decks = [_deck(cell, subckt, netname, corner, p, "free", tr, H, H / 500) for p in todo]
        for p, d, r in zip(todo, decks, run_all(decks)):
            _swing_ok(d, r, vdd)
            e = _edges(d, r, _waves(r, d), tr, H)
            last[p] = d
            # done: each edge reaches 95 % of its swing inside its own phase
            if all(e[x]["t95"] is not None and e[x]["t95"] < e[x]["t_edge"] + H for x in e):
                found[p] = {"H_s": H, "delay50_s": {x: e[x]["delay50"] for x in e},
                            "deck": d.hash[:12]}
    for p in ins:
        if p not in found:
            raise SimError(last[p], f"output did not complete within the longest calibration phase")
    tr = max(v for f in found.values() for v in f["delay50_s"].values())
    phase = 2 * (tr + max(f["H_s"] for f in found.values()))
    return {"tr_s": tr, "phase_s": phase, "pins": found}


def measure(cell: str = CELL, corner: str = "tt_025C_1v80", source="schematic",
            timing: dict | None = None) -> dict:
    """Run (or read from the cache) the bench; timing={"tr_s", "phase_s"} overrides calibration."""
    subckt = cell_subckt(cell, source)
    netname = netlist_name(source)
    vdd = kitmod.corner(corner).vdd
    cal = timing or calibrate(cell, subckt, netname, corner)
    tr, phase = cal["tr_s"], cal["phase_s"]
    tmax = tr / 50
    ins, _ = io(subckt)
    free = [_deck(cell, subckt, netname, corner, p, "free", tr, phase, tmax) for p in ins]
    fres = run_all(free)
    holds = []
    for d, r in zip(free, fres):
        _swing_ok(d, r, vdd)
        holds.append((r["meas"]["op_in0"][0], r["meas"]["op_in1"][0]))
    held = [_deck(cell, subckt, netname, corner, p, "held", tr, phase, tmax, hold=h)
            for p, h in zip(ins, holds)]
    hres = run_all(held)
    out = {"cell": cell, "corner": corner, "netlist": netname, "units": "F", "load_F": LOAD_F,
           "vdd_V": vdd, "tr_s": tr, "phase_s": phase,
           "calibration": cal.get("pins", "timing given by the caller"), "pins": {}}
    for p, fd, fr, hd, hr in zip(ins, free, fres, held, hres):
        fw, hw = _waves(fr, fd), _waves(hr, hd)
        e = _edges(fd, fr, fw, tr, phase)
        pin = {"side": side_inputs(subckt, p)}
        for edge, sgn in (("rise", -1.0), ("fall", 1.0)):
            x = e[edge]
            t0 = x["t_edge"]
            if x["t80"] is None or x["t95"] is None or x["t95"] > t0 + phase:
                raise SimError(fd, f"{edge}: free output did not complete its transition "
                                   f"within the simulated phase ({phase:.3g} s)")
            t1 = max(t0 + tr, x["t80"])
            if edge == "rise" and t1 >= tr + phase / 2:
                raise SimError(fd, "rise window runs past the held source's switch time")
            # i(vin) flows into the source's + node: charge delivered to the pin is -integral
            cf = sgn * _charge(fw, t0, t1) / vdd
            ch = sgn * _charge(hw, t0, t1) / vdd
            pin[edge] = {"free": cf, "held": ch, "gate": ch, "miller": cf - ch,
                         "window_s": [t0, t1], "delay50_s": x["delay50"],
                         "held_y_V": x["y_from"],
                         "deck": {"free": fd.hash[:12], "held": hd.hash[:12]},
                         "bias": {"held": {"start": _at(hw, t0), "end": _at(hw, t1)},
                                  "free": {"start": _at(fw, t0), "end": _at(fw, t1)}}}
        pin["rise_capacitance"] = pin["rise"]["free"]
        pin["fall_capacitance"] = pin["fall"]["free"]
        pin["capacitance"] = 0.5 * (pin["rise"]["free"] + pin["fall"]["free"])
        out["pins"][p] = pin
    return out


def result_path(cell: str, corner: str, netlist: str) -> Path:
    return work_dir() / "results" / "pincap" / f"{cell}__{corner}__{netlist}.json"


def write(res: dict) -> Path:
    p = result_path(res["cell"], res["corner"], res["netlist"])
    p.parent.mkdir(parents=True, exist_ok=True)
    atomic.write_json(p, res)
    return p


def load(cell: str, corner: str, netlist: str = "schematic") -> dict:
    p = result_path(cell, corner, netlist)
    if not p.is_file():
        raise FileNotFoundError(f"no pin-charge result {p}: run python -m recapo.pin_charge")
    return json.loads(p.read_text())


def summary(results: list[dict]) -> dict:
    fF = 1e15
    out = {"units": "fF", "load_fF": LOAD_F * fF,
           "window": "[input ramp start, max(input ramp end, free output at 80 % of its swing)]",
           "capacitance": "average of rise_capacitance and fall_capacitance (free output)",
           "results": []}
    for r in results:
        pins = {}
        for p, v in r["pins"].items():
            pins[p] = {"side": v["side"], "capacitance_fF": v["capacitance"] * fF}
            for e in ("rise", "fall"):
                x = v[e]
                pins[p][e] = {"free_fF": x["free"] * fF, "held_fF": x["held"] * fF,
                              "miller_fF": x["miller"] * fF, "window_s": x["window_s"],
                              "deck": x["deck"]}
        out["results"].append({"corner": r["corner"], "netlist": r["netlist"],
                               "tr_s": r["tr_s"], "phase_s": r["phase_s"], "pins": pins})
    return out


def main(argv=None) -> None:
    results = []
    for c in SPINE_CORNERS:
        results.append(measure(CELL, c, "schematic"))
        write(results[-1])
    if extracted_path(CELL).is_file():
        results.append(measure(CELL, "tt_025C_1v80", "extracted"))
        write(results[-1])
    rep = REPO / "reports" / "pincap.json"
    rep.parent.mkdir(exist_ok=True)
    atomic.write_json(rep, summary(results))
    for r in results:
        for p, v in r["pins"].items():
            print(f"{r['corner']:14s} {r['netlist']:10s} {p}: rise free {v['rise']['free']*1e15:.3f} "
                  f"held {v['rise']['held']*1e15:.3f}  fall free {v['fall']['free']*1e15:.3f} "
                  f"held {v['fall']['held']*1e15:.3f} fF", file=sys.stderr)


if __name__ == "__main__":
    main()
