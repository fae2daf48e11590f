"""Pin capacitance predicted from the device C-V fit, checked against the pin-charge bench.

Physics. With the body tied to the source, a device's total gate charge is a function of two
voltages, Qg = F(|Vgs|, |Vds|), whose partial derivatives are exactly what recapo.cv_fit gives:
    dF/d|Vgs| = Cgg,   dF/d|Vds| = -Cgd          (nfet; the physical charge of a pfet is -F
                                                 in its |V| frame: dQ = -(Cgg d|Vgs| - Cgd d|Vds|)).
So the charge a pin's driver delivers between two states is a line integral of the fit,
    dQg = s * (Cgg d|Vgs| - Cgd d|Vds|),  s = +1 nfet, -1 pfet,
summed over the transistors whose gate is the pin. Cgg alone (terminals frozen) is not enough:
in the held-output run the internal stack nodes move by up to 0.8 V during the window (e.g. A1
rise at 1.8 V: a_465_47# 0 -> 0.31 V; A1 fall: a_193_297# 0.76 -> 1.56 V), and through Cgs/Cgd
that charge also passes the pin.

States. Start and end states are the held run's node voltages at the start and end of the
integration window (pin_charge records them as bias.held.start/end); the gate goes 0 -> Vdd
(rise) or Vdd -> 0 (fall). Path between them: every terminal moves linearly with the gate
(lambda in 0..1), a straight line in terminal space. Along it, each segment is oriented (source
= lower S/D terminal for an nfet, higher for a pfet) at its midpoint, so orientation flips of a
device whose S/D voltages cross are handled (the charge is continuous there: at Vds = 0 both
orientations give the same |Vgs|).
Approximations (stated):
  * quasi-static charge (the charge is a state function; true for BSIM4's charge model, which the
    charge-consistent fit follows);
  * the capacitances are those at Vbs = 0: a stacked device's Vsb (at most ~0.3 V at 1.8 V here)
    does not shift them. The body itself stays at its rail, so with the body fixed
        dQg = s * (Cgg d|Vgs| - Cgd d|Vds|) + Cgb dVs        (Vs the source's node voltage)
    The Cgb term matters: F alone charges a moving source with Cgg - Cgd, which in weak inversion
    (all of the 0.2 V corner) is mostly gate-to-body coupling, and misses up to 2.5 %.
    recapo.cv_fit fits Cgg and Cgd only; Cgb_total (= -dQg/dVb, LUT array cgb, op-point) is fitted
    here the same way (thin-plate RBF on ln C, SAME seed and training sample as cv_fit, so the
    off-sample rule covers it), its held-out error reported in reports/predict.json;
  * the fit is tt, 25 C: predictions are made at tt_025C_1v80 and tt_025C_0v20 only.
Off-sample rule: the fit is evaluated only at segment midpoints of an N_SEG = 400 grid along the
path, never at the LUT grid, and every evaluated point is asserted not to be a training point.

Total (with Miller): the same line integral between the FREE run's window start and end states
(the output then moves, and -Cgd d|Vds| of the devices whose drain is Y carries the coupling).
Reported, not asserted.

Bound (gate part): |predicted - held| <= max(5 %, 0.1 fF) for every pin and edge (test).
QA rule (d): qa_fit_bound(netlist file) runs the held bench on the given netlist and flags each
pin whose held capacitance lies outside prediction +- max(5 %, 0.1 fF); the prediction is that of
the design intent, i.e. the kit's schematic devices at the schematic's held-run bias.
"""
from __future__ import annotations

import functools
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from .. import kit as kitmod
from . import pin_charge
from ..kit import REPO
from .netlist import cell_subckt, devices

CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
N_SEG = 400
BOUND_REL = 0.05
BOUND_ABS = 0.1e-15      # F
FIT_VMAX = 1.8           # V, top of the fitted square
CLIP_TOL = 0.02          # V: sim overshoot beyond the rails (e.g. 1.804 V) is clipped, no more
REPORT = REPO / "reports" / "predict.json"


class PredictError(RuntimeError):
    pass


def _fit(model: str, w: float, l: float, corner: str):
    from .cv_fit import load_fit  # imported late: the fit builds its LUT through the runner
    c = kitmod.corner(corner)
    if c.process != "tt" or c.temp != 25.0:
        raise PredictError(f"the device fit is tt 25 C; no prediction at {corner}")
    return load_fit(model.removeprefix("sky130_fd_pr__"), w, l, "tt", 25.0)


_CGB_KEYS: set = set()


@functools.lru_cache(maxsize=16)
def _cgb(device: str, w: float, l: float):
    from .cv_fit import SEED, sample
    from .cv_lut import load_lut
    from scipy.interpolate import RBFInterpolator

    lut = load_lut(device, w, l, "tt", 25.0)
    n = len(lut.vgs)
    tr, held = sample(n, SEED)
    pts = lambda f: np.column_stack([lut.vgs[f // n], lut.vds[f % n]])  # noqa: E731
    z = lut.cgb.ravel()
    if np.any(z <= 0):
        raise PredictError(f"{device}: non-positive Cgb in the LUT, cannot fit ln C")
    f = RBFInterpolator(pts(tr), np.log(z[tr] * 1e15), kernel="thin_plate_spline", smoothing=0.0, degree=1)
    pred = np.exp(f(pts(held))) * 1e-15
    err = np.abs(pred - z[held])
    stats = {"device": device, "w_um": w, "l_um": l, "lut_deck": lut.hash12, "seed": SEED,
             "train_size": int(len(tr)), "heldout_size": int(len(held)),
             "heldout_worst_abs_fF": float(err.max() * 1e15),
             "heldout_worst_rel_pct": float((err / z[held]).max() * 100),
             "heldout_median_rel_pct": float(np.median(err / z[held]) * 100)}
    return f, stats


def cgb_fit(model: str, w: float, l: float, corner: str):
    _fit(model, w, l, corner)  # same corner rule and LUT as the Cgg/Cgd fit
    key = (model.removeprefix("sky130_fd_pr__"), float(w), float(l))
    _CGB_KEYS.add(key)
    f, _ = _cgb(*key)
    return lambda vgs, vds: np.exp(f(np.column_stack([np.ravel(vgs), np.ravel(vds)]))) * 1e-15


def _node_v(node: str, state: dict, side: dict, vdd: float, pin: str, vg: float) -> float:
    if node == pin:
        return vg
    if node in ("VGND", "VNB"):
        return 0.0
    if node in ("VPWR", "VPB"):
        return vdd
    if node in side:
        return vdd * side[node]
    if node == "Y":
        return state["y"]
    return state[node]


def _clip(x: np.ndarray, what: str) -> np.ndarray:
    if np.any(x < -CLIP_TOL) or np.any(x > FIT_VMAX + CLIP_TOL):
        raise PredictError(f"{what} outside the fitted 0..{FIT_VMAX} V: {x.min():.4g}..{x.max():.4g}")
    return np.clip(x, 0.0, FIT_VMAX)


def gate_charge(subckt: str, pin: str, side: dict, vdd: float, corner: str,
                start: dict, end: dict, vg0: float, vg1: float) -> tuple[float, dict]:
    """Charge (C) delivered into `pin` from state start (gate vg0) to end (gate vg1)."""
    lam = np.linspace(0.0, 1.0, N_SEG + 1)
    mid = 0.5 * (lam[1:] + lam[:-1])
    total, parts = 0.0, {}
    for name, d, g, s, b, model, w, l in devices(subckt):
        if g != pin:
            continue
        fit = _fit(model, w, l, corner)
        nmos = "nfet" in model
        sgn = 1.0 if nmos else -1.0

        def volts(node, lm):
            a = _node_v(node, start, side, vdd, pin, vg0)
            z = _node_v(node, end, side, vdd, pin, vg1)
            return a + lm * (z - a)

        vg, va, vb = (volts(n, lam) for n in (g, d, s))
        vgm, vam, vbm = (volts(n, mid) for n in (g, d, s))
        # orientation at each segment's midpoint: source is the lower (n) / higher (p) terminal
        a_is_src = (vam < vbm) if nmos else (vam > vbm)
        src = np.where(a_is_src[None, :], np.vstack([va[:-1], va[1:]])[:, :], np.vstack([vb[:-1], vb[1:]]))
        drn = np.where(a_is_src[None, :], np.vstack([vb[:-1], vb[1:]]), np.vstack([va[:-1], va[1:]]))
        gg = np.vstack([vg[:-1], vg[1:]])
        vgs_ends = sgn * (gg - src)     # |Vgs| in the device's own frame (pfet: Vs - Vg)
        vds_ends = sgn * (drn - src)
        vgs_m = _clip(vgs_ends.mean(0), f"{name} |Vgs|")
        vds_m = _clip(vds_ends.mean(0), f"{name} |Vds|")
        if np.any(fit.is_training_point(vgs_m, vds_m)):
            raise PredictError(f"{name}: an integration point is a training point of the fit")
        cgg = fit.cgg(vgs_m, vds_m)
        cgd = fit.cgd(vgs_m, vds_m)
        cgb = cgb_fit(model, w, l, corner)(vgs_m, vds_m)
        dq = sgn * (cgg * np.diff(vgs_ends, axis=0)[0] - cgd * np.diff(vds_ends, axis=0)[0]) \
            + cgb * np.diff(src, axis=0)[0]
        q = float(dq.sum())
        parts[name] = {"model": model, "w_um": w, "l_um": l, "charge_C": q,
                       "fit_deck": fit.lut_hash}
        total += q
    if not parts:
        raise PredictError(f"no transistor has its gate on {pin}")
    return total, parts


def predict(corner: str, netlist: str = "schematic", cell: str = pin_charge.CELL) -> dict:
    meas = pin_charge.load(cell, corner, netlist)
    subckt = cell_subckt(cell, "schematic")
    vdd = meas["vdd_V"]
    out = {}
    for pin, v in meas["pins"].items():
        out[pin] = {}
        for edge in ("rise", "fall"):
            x = v[edge]
            vg0, vg1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            sgn = 1.0 if edge == "rise" else -1.0
            res = {}
            for mode in ("held", "free"):
                b = x["bias"][mode]
                q, parts = gate_charge(subckt, pin, v["side"], vdd, corner, b["start"], b["end"], vg0, vg1)
                res[mode] = (sgn * q / vdd, parts)
            out[pin][edge] = {"held": x["held"], "free": x["free"],
                              "pred_gate": res["held"][0], "pred_total": res["free"][0],
                              "devices": res["held"][1], "deck": x["deck"]}
    return out


def bound(c_pred: float) -> float:
    return max(BOUND_REL * abs(c_pred), BOUND_ABS)


def within(c_meas: float, c_pred: float) -> bool:
    return abs(c_meas - c_pred) <= bound(c_pred)


def qa_fit_bound(source_path, corner: str = "tt_025C_1v80", cell: str = pin_charge.CELL) -> dict:
    """QA rule (d): {pin: {edge: {...}, "flagged": bool}} for the netlist in source_path.

    The held bench runs on the given netlist; the bound is the design's prediction +- max(5 %,
    0.1 fF). A pin is flagged if either edge's held (gate) capacitance is outside it."""
    ref = predict(corner, "schematic", cell)
    got = pin_charge.measure(cell, corner, Path(source_path))
    out = {}
    for pin, p in ref.items():
        row = {}
        for edge in ("rise", "fall"):
            m = got["pins"][pin][edge]["held"]
            c = p[edge]["pred_gate"]
            row[edge] = {"held_F": m, "pred_F": c, "bound_F": bound(c), "ok": within(m, c),
                         "deck": got["pins"][pin][edge]["deck"]["held"]}
        row["flagged"] = not all(row[e]["ok"] for e in ("rise", "fall"))
        out[pin] = row
    return out


def report(corners=CORNERS) -> dict:
    fF = 1e15
    rep = {"units": {"C": "fF", "err": "fF and %"},
           "bound": f"gate part: |pred - held| <= max({BOUND_REL * 100:g} %, {BOUND_ABS * fF:g} fF)",
           "method": "line integral of fitted Cgg, Cgd between held-run window start/end states",
           "corners": {}}
    ok = True
    for c in corners:
        pr = predict(c)
        cr = {}
        for pin, e in pr.items():
            cr[pin] = {}
            for edge, x in e.items():
                err = x["pred_gate"] - x["held"]
                errt = x["pred_total"] - x["free"]
                good = within(x["held"], x["pred_gate"])
                ok &= good
                cr[pin][edge] = {
                    "held_fF": x["held"] * fF, "pred_gate_fF": x["pred_gate"] * fF,
                    "err_fF": err * fF, "err_pct": 100 * err / x["held"], "within_bound": good,
                    "free_fF": x["free"] * fF, "pred_total_fF": x["pred_total"] * fF,
                    "total_err_fF": errt * fF, "total_err_pct": 100 * errt / x["free"],
                    "total_within_bound": within(x["free"], x["pred_total"]),
                    "deck": x["deck"],
                    "fit_deck": sorted({d["fit_deck"] for d in x["devices"].values()})}
        rep["corners"][c] = cr
        allg = [v for p in cr.values() for v in p.values()]
        rep.setdefault("worst", {})[c] = {
            "gate_err_pct": max(abs(v["err_pct"]) for v in allg),
            "gate_err_fF": max(abs(v["err_fF"]) for v in allg),
            "total_err_pct": max(abs(v["total_err_pct"]) for v in allg),
            "total_err_fF": max(abs(v["total_err_fF"]) for v in allg)}
    rep["cgb_fit"] = [st for (_, st) in (_cgb(*k) for k in sorted(_CGB_KEYS))]
    rep["pass"] = bool(ok)
    return rep


FAULT = REPO / "tests" / "cases" / "a221oi_1_A1_L2x.spice"


def main(argv=None) -> int:
    rep = report()
    if FAULT.is_file():
        q = qa_fit_bound(FAULT)
        rep["qa_rule_d"] = {"netlist": FAULT.name, "corner": "tt_025C_1v80", "units": "fF",
                            "flagged": sorted(p for p, r in q.items() if r["flagged"]),
                            "pins": {p: {e: {"held_fF": r[e]["held_F"] * 1e15,
                                             "pred_fF": r[e]["pred_F"] * 1e15,
                                             "bound_fF": r[e]["bound_F"] * 1e15,
                                             "deck_held": r[e]["deck"]} for e in ("rise", "fall")}
                                     for p, r in q.items()}}
    REPORT.parent.mkdir(exist_ok=True)
    atomic.write_json(REPORT, rep)
    for c, cr in rep["corners"].items():
        for pin, e in cr.items():
            for edge, v in e.items():
                print(f"{c} {pin} {edge}: held {v['held_fF']:.4f} pred {v['pred_gate_fF']:.4f} fF "
                      f"({v['err_pct']:+.2f} %)  free {v['free_fF']:.4f} pred {v['pred_total_fF']:.4f} fF "
                      f"({v['total_err_pct']:+.2f} %) [{v['deck']['held']}/{v['deck']['free']}]",
                      file=sys.stderr)
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
