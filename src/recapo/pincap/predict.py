"""Pin capacitance predicted from the device C-V fit, checked against the pin-charge bench, for
every cell, input pin, side state and edge.

Physics. With the body tied to the source, a device's total gate charge is a function of two
voltages, Qg = F(|Vgs|, |Vds|), whose partial derivatives are what recapo.device.cv_fit gives:
    dF/d|Vgs| = Cgg,   dF/d|Vds| = -Cgd          (nfet; the physical charge of a pfet is -F
                                                 in its |V| frame: dQ = -(Cgg d|Vgs| - Cgd d|Vds|)).
The body really stays at its rail, so with dVb = 0
    dQg = s * (Cgg d|Vgs| - Cgd d|Vds|) + Cgb dVs,    s = +1 nfet, -1 pfet, Vs the source node,
where Cgb = Cgb_total (the fit's third quantity, cv_fit.Fit.cgb). The Cgb term matters for a
stacked device whose source moves: F alone charges a moving source with Cgg - Cgd, which in weak
inversion (all of the 0.2 V corner) is mostly gate-to-body coupling.
The charge a pin's driver delivers between two states is the line integral of dQg summed over
the transistors whose GATE is the pin (recapo.cell.netlist devices): a device driven by an
internal node (clkbuf_8's second stage, fa_1's output inverters) is not the pin's, though its
drain may be a node the pin's devices see.

States. Start and end states are the held run's node voltages at the start and end of the
integration window (pin_charge records them per state and edge as bias.held.start/end: every
output and internal node); side inputs sit at their state's levels, the rails at 0 / Vdd, and the
gate goes 0 -> Vdd (rise) or Vdd -> 0 (fall). In the held run the internal nodes still move (stack
nodes by up to 0.8 V at 1.8 V; internal stage outputs of fa_1 rail to rail), and through Cgs/Cgd
that charge also passes the pin. Path: every terminal moves linearly with the gate (lambda in
0..1), a straight line in terminal space; each of N_SEG segments is oriented at its midpoint
(source = lower S/D terminal for an nfet, higher for a pfet), so a device whose S/D voltages cross
is handled (the charge is continuous there).
Approximations (stated): quasi-static charge (a state function; BSIM4's charge model, which the
charge-consistent fit follows); capacitances at Vbs = 0 (a stacked device's Vsb, at most ~0.3 V
at 1.8 V here, does not shift them); the fit is tt, 25 C, so predictions are made at
tt_025C_1v80 and tt_025C_0v20 only.
Off-sample rule: the fit is evaluated only at segment midpoints of the N_SEG grid along the path,
never at the LUT grid, and every evaluated point is asserted not to be a training point.

Total (with Miller): the same line integral between the FREE run's window start and end states
(outputs move then, and -Cgd d|Vds| of the devices whose drain is an output carries the
coupling). Reported, not asserted.

Invariant (gate part): |predicted - held| <= max(5 %, 0.1 fF) for every cell, pin, side state and
edge at both corners (tests/test_predict.py; `python -m recapo.pincap.predict` exits 1 otherwise).
QA rule (d): qa_fit_bound(netlist file) runs the pin-charge bench on the given netlist and flags
each pin whose held capacitance, in any state and edge, lies outside the prediction +- max(5 %,
0.1 fF); the prediction is that of the design intent, i.e. the kit's schematic devices at the
schematic's held-run bias. tests/test_predict.py proves it on a planted fault (a patch applied to a
copy of the kit's netlist); this module runs no fault.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from ..cell.model import POWER, cell as cell_model, selected_cells
from ..device import cv_lut
from ..kit import REPO, corner, reports_dir
from . import pin_charge

CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
N_SEG = 400
BOUND_REL = 0.05
BOUND_ABS = 0.1e-15      # F
FIT_VMAX = cv_lut.LUT_VMAX     # V, top of the fitted rectangle
FIT_VGS_MIN = cv_lut.VGS_MIN   # V, bottom of its |Vgs| axis
CLIP_TOL = 0.02                # V: a midpoint within this of the rectangle is clipped onto it, no more
REPORT = REPO / "reports" / "predict.json"
QA_CELL = "sky130_fd_sc_hd__a221oi_1"
fF = 1e15


class PredictError(RuntimeError):
    pass


def _fit(device: str, w: float, l: float, corner_name: str):
    from ..device.cv_fit import load_fit  # late: the fit builds its LUT through the runner
    k = corner(corner_name)
    if k.process != "tt" or k.temp != 25.0:
        raise PredictError(f"the device fit is tt 25 C; no prediction at {corner_name}")
    return load_fit(device, w, l, "tt", 25.0)


def _clip(x: np.ndarray, what: str, lo: float = 0.0) -> np.ndarray:
    if np.any(x < lo - CLIP_TOL) or np.any(x > FIT_VMAX + CLIP_TOL):
        raise PredictError(f"{what} outside the fitted {lo:g}..{FIT_VMAX:g} V: {x.min():.4g}..{x.max():.4g}")
    return np.clip(x, lo, FIT_VMAX)


def _node_v(node: str, state: dict, side: dict, vdd: float, pin: str, vg: float) -> float:
    n = node.replace("#", "h")
    if n == pin:
        return vg
    if n in POWER:
        return vdd if POWER[n] == "vdd" else 0.0
    if n in side:
        return vdd * side[n]
    if n not in state:
        raise PredictError(f"node {node} has no recorded voltage (bias keys: {sorted(state)})")
    return state[n]


def gate_charge(devices, pin: str, side: dict, vdd: float, corner_name: str,
                start: dict, end: dict, vg0: float, vg1: float) -> tuple[float, dict]:
    """Charge (C) delivered into `pin` from state start (gate vg0) to end (gate vg1), summed over
    the devices (recapo.cell.netlist.Device) whose gate is the pin."""
    lam = np.linspace(0.0, 1.0, N_SEG + 1)
    total, parts = 0.0, {}
    for d in devices:
        if d.g != pin:
            continue
        fit = _fit(d.device, d.w, d.l, corner_name)
        sgn = 1.0 if d.polarity == "n" else -1.0

        def volts(node):
            a = _node_v(node, start, side, vdd, pin, vg0)
            z = _node_v(node, end, side, vdd, pin, vg1)
            return a + lam * (z - a)

        vg, va, vb = volts(d.g), volts(d.d), volts(d.s)
        vam, vbm = 0.5 * (va[1:] + va[:-1]), 0.5 * (vb[1:] + vb[:-1])
        # orientation at each segment's midpoint: source is the lower (n) / higher (p) terminal
        a_is_src = (vam < vbm) if sgn > 0 else (vam > vbm)
        pa, pb = np.vstack([va[:-1], va[1:]]), np.vstack([vb[:-1], vb[1:]])
        src = np.where(a_is_src[None, :], pa, pb)
        drn = np.where(a_is_src[None, :], pb, pa)
        gg = np.vstack([vg[:-1], vg[1:]])
        vgs_ends = sgn * (gg - src)     # |Vgs| in the device's own frame (pfet: Vs - Vg)
        vds_ends = sgn * (drn - src)
        vgs_m = _clip(vgs_ends.mean(0), f"{d.name} |Vgs|", FIT_VGS_MIN)
        vds_m = _clip(vds_ends.mean(0), f"{d.name} |Vds|")
        if np.any(fit.is_training_point(vgs_m, vds_m)):
            raise PredictError(f"{d.name}: an integration point is a training point of the fit")
        cgg, cgd, cgb = fit.caps(vgs_m, vds_m)
        dq = sgn * (cgg * np.diff(vgs_ends, axis=0)[0] - cgd * np.diff(vds_ends, axis=0)[0]) \
            + cgb * np.diff(src, axis=0)[0]
        q = float(dq.sum())
        parts[d.name] = {"device": d.device, "w_um": d.w, "l_um": d.l, "charge_C": q, "fit_deck": fit.lut_hash}
        total += q
    if not parts:
        raise PredictError(f"no transistor has its gate on {pin}")
    return total, parts


def bound(c_pred: float) -> float:
    return max(BOUND_REL * abs(c_pred), BOUND_ABS)


def within(c_meas: float, c_pred: float) -> bool:
    return abs(c_meas - c_pred) <= bound(c_pred)


def predict_result(meas: dict, devices) -> dict:
    """{pin: {"states": [{"side", edge: {...}}], "worst": {...}}} for one pin-charge result."""
    vdd, k = meas["vdd_V"], meas["corner"]
    out = {}
    for pin, v in meas["pins"].items():
        states = []
        for st in v["states"]:
            row = {"side": st["side"]}
            for edge in ("rise", "fall"):
                x = st[edge]
                vg0, vg1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                res = {}
                for mode in ("held", "free"):
                    b = x["bias"][mode]
                    q, parts = gate_charge(devices, pin, st["side"], vdd, k, b["start"], b["end"], vg0, vg1)
                    res[mode] = (q / (vg1 - vg0), parts)
                pg, pt = res["held"][0], res["free"][0]
                row[edge] = {"held": x["held"], "free": x["free"], "pred_gate": pg, "pred_total": pt,
                             "err": pg - x["held"], "bound": bound(pg), "within": within(x["held"], pg),
                             "total_err": pt - x["free"], "total_within": within(x["free"], pt),
                             "devices": res["held"][1]}
            states.append(row)
        cases = [(s, e) for s in states for e in ("rise", "fall")]
        ws, we = max(cases, key=lambda c: abs(c[0][c[1]]["err"]) / c[0][c[1]]["bound"])
        w = ws[we]
        out[pin] = {"states": states,
                    "worst": {"side": ws["side"], "edge": we, "held": w["held"], "pred_gate": w["pred_gate"],
                              "err": w["err"], "err_pct": 100 * w["err"] / w["held"],
                              "ratio_to_bound": abs(w["err"]) / w["bound"]},
                    "within": all(s[e]["within"] for s, e in cases),
                    "total_worst_pct": max(abs(100 * s[e]["total_err"] / s[e]["free"]) for s, e in cases)}
    return out


def predict(c, corner_name: str, netlist: str = "schematic") -> dict:
    """Prediction for every pin, state and edge of the stored (or freshly run) pin-charge result
    of (cell, corner, netlist), with the kit schematic's devices (the design intent)."""
    c = cell_model(c)
    meas = pin_charge.ensure(c, corner_name, netlist)
    return {"meas": meas, "pins": predict_result(meas, c.netlist("schematic").devices)}


def qa_fit_bound(source_path, corner_name: str = "tt_025C_1v80", cell: str = QA_CELL) -> dict:
    """QA rule (d): {pin: {"states": [{side, rise: {...}, fall: {...}}], "flagged": bool}}.

    The bench runs on the given netlist; the bound is the design's prediction (schematic devices at
    the schematic's held-run bias) +- max(5 %, 0.1 fF). A pin is flagged if its held (gate)
    capacitance lies outside it in any side state or edge."""
    c = cell_model(cell)
    ref = predict(c, corner_name)
    got = pin_charge.measure(c, corner_name, Path(source_path))
    out = {}
    for pin, p in ref["pins"].items():
        gs = got["pins"][pin]["states"]
        if [s["side"] for s in gs] != [s["side"] for s in p["states"]]:
            raise PredictError(f"{source_path}: side states of {pin} differ from the schematic's")
        rows = []
        for s_ref, s_got in zip(p["states"], gs):
            row = {"side": s_ref["side"]}
            for edge in ("rise", "fall"):
                m, cp = s_got[edge]["held"], s_ref[edge]["pred_gate"]
                row[edge] = {"held_F": m, "pred_F": cp, "bound_F": bound(cp), "ok": within(m, cp)}
            rows.append(row)
        out[pin] = {"states": rows, "deck": got["deck"],
                    "flagged": not all(r[e]["ok"] for r in rows for e in ("rise", "fall"))}
    return out


def _fit_stats(devices) -> list[dict]:
    from ..device.cv_fit import fit_path
    out = []
    for dev, w, l in sorted({(d.device, d.w, d.l) for d in devices}):
        with np.load(fit_path(dev, w, l), allow_pickle=False) as z:
            st, meta = json.loads(str(z["stats"])), json.loads(str(z["meta"]))
        out.append({"device": dev, "w_um": w, "l_um": l, "lut_deck": meta["lut_deck"][:12],
                    "qg_deck": meta["qg_deck"][:12], "units": "fF, %",
                    **{q: {x: s[x] for x in ("heldout_worst_abs_fF", "heldout_worst_rel_pct", "worst_ratio_to_bound")}
                       for q, s in st.items()}})
    return out


def report(cells=None, corners=CORNERS) -> dict:
    # the combinational cells: the device fits cover their devices (the latch and flops also use
    # special_nfet_01v8, which the device part does not fit yet)
    cells = [cell_model(x) for x in cells] if cells else [c for c in selected_cells() if c.kind == "combinational"]
    rep = {"units": {"C": "fF", "err": "fF and % of held"},
           "bound": f"gate part: |pred - held| <= max({BOUND_REL * 100:g} %, {BOUND_ABS * fF:g} fF), "
                    "every pin, side state and edge",
           "method": "line integral of the fitted Cgg, Cgd, Cgb (tt 25 C) over the pin's own devices between "
                     "the held run's window start and end states",
           "cells": {}}
    ok = True
    devs = []
    for c in cells:
        devs += c.netlist("schematic").devices
        cr = {}
        for k in corners:
            pr = predict(c, k)
            pins = {}
            for pin, v in pr["pins"].items():
                w = v["worst"]
                ok &= v["within"]
                pins[pin] = {"within": v["within"], "states": len(v["states"]),
                             "worst_err_fF": round(w["err"] * fF, 5), "worst_err_pct": round(w["err_pct"], 3),
                             "worst_ratio_to_bound": round(w["ratio_to_bound"], 4), "worst_edge": w["edge"],
                             "worst_side": w["side"], "held_fF": round(w["held"] * fF, 5),
                             "pred_gate_fF": round(w["pred_gate"] * fF, 5),
                             "total_worst_pct": round(v["total_worst_pct"], 3)}
            cr[k] = {"deck": pr["meas"]["deck"], "pins": pins,
                     "worst_err_pct": max(abs(p["worst_err_pct"]) for p in pins.values()),
                     "worst_ratio_to_bound": max(p["worst_ratio_to_bound"] for p in pins.values())}
        rep["cells"][c.name] = cr
    rep["worst"] = {}
    for k in corners:
        name, pin, x = max(((n, p, x) for n, cr in rep["cells"].items() for p, x in cr[k]["pins"].items()),
                           key=lambda t: t[2]["worst_ratio_to_bound"])
        rep["worst"][k] = {"cell": name, "pin": pin, "deck": rep["cells"][name][k]["deck"],
                           **{f: x[f] for f in ("worst_err_pct", "worst_err_fF", "worst_ratio_to_bound",
                                                "worst_edge", "worst_side")}}
    rep["fit"] = _fit_stats(devs)
    rep["pass"] = bool(ok)
    return rep


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    rep = report(argv or None)
    atomic.write_json(reports_dir() / REPORT.name, rep, sig=6)
    for cell, cr in rep["cells"].items():
        for k, v in cr.items():
            worst = ", ".join(f"{p} {x['worst_err_pct']:+.2f} %" for p, x in v["pins"].items())
            print(f"{cell.removeprefix('sky130_fd_sc_hd__'):9s} {k} [{v['deck']}] worst |pred - held| "
                  f"{v['worst_ratio_to_bound']:.2f} of bound: {worst}", file=sys.stderr)
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
