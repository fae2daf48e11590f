"""Cross-check of the device LUT against gate charge (decks qg_sweep and qg_ramp), tt, 25 C.

Check 1 (the one that fails CI): op-point cgg against dQg/dVg from a charge sweep.
    qg_sweep runs the same |Vgs| x |Vds| grid as cv_sweep (step h = 0.025 V) and saves BSIM4's
    `qg`, which is the INTRINSIC gate charge (no overlap charge; its slope at Vds = 0 equals the
    intrinsic cgg, not cgg + cgso + cgdo). We therefore compare, at every interior Vgs grid point
    and every Vds grid point,
        C_q = (qg[i+1] - qg[i-1]) / (2h)      with      the LUT's intrinsic cgg_i[i]
    (adding the bias-independent overlap caps to both sides would not change the difference).
    For the pfets ngspice prints qg already in the n-equivalent frame (it rises with |Vgs|), so
    no sign flip is applied; the comparison itself would expose a wrong frame (error ~ 2*cgg).

    Bound, per point: |C_q - cgg_i| <= 2 * h^2/6 * |d2(cgg_i)/dVgs2| + 1e-3 * cgg_i + 1e-4 fF.
      * h^2/6 * Q''' is the leading truncation error of a centred difference; Q''' = d2cgg/dVg2
        is taken from the LUT's own second differences (max over the three neighbouring points),
        with a factor 2 for the error of estimating it that way.
      * 1e-3 * cgg_i: wrdata prints 9 significant digits and the dc solution of the body nodes
        that BSIM4's rbodymod adds converges to ngspice's reltol 1e-3 of their (tiny, ~1e-7 V)
        voltages; both are orders below this 0.1 % floor, which is kept small on purpose: a
        charge-conserving model makes C_q and cgg_i the same derivative.
      * 1e-4 fF absolute floor for points where cgg_i is small.
    A wrong sign, a missing overlap term, a wrong polarity frame or a unit slip is 10..1000x this.

Check 2 (independent, includes overlap charge): gate current of a slow transient ramp.
    qg_ramp ramps |Vgs| 0 -> 1.8 V in 180 ns on three copies held at |Vds| = 0, 0.9, 1.8 V (Gear-2,
    fixed 0.05 ns step). i_gate = dQg_total/dt, so C_tran = i_gate / (dVg/dt) is a total Cgg.
    It is compared at the grid points 0.1 .. 1.7 V (away from the ramp corners) with
      (a) the op-point total Cgg_total = cgg + cgso + cgdo + cgbo (LUT `cgg`), and
      (b) the charge-consistent total cgg_q = dqg/dVg + cgso + cgdo + cgbo (LUT `cgg_q`, the
          quantity recapo.cv_fit fits).
    Bound: 0.5 % + 2e-3 fF. The ramp is quasi-static by construction (trnqsmod = 0); the Gear-2
    backward difference at a 0.5 mV step and the second-order differences of cgg_q on the
    0.025 V grid are each < 0.05 % where the C-V curve is steepest; the rest covers the linear
    interpolation of the sampled current onto the grid voltage.

Devices: every (device, W, L) the default cells use (recapo.device.cv_lut.cell_devices), each on
the LUT's "square" range (|Vgs|, |Vds| 0 .. 1.8 V), whose decks for the spine pair are the spine's,
byte for byte (the hashes UNMET.md names).

What this found (ngspice-45, sky130A, tt 25 C): the charge-consistent quantities agree with each
other (cgg_q vs transient: 0.05 % nfet_01v8, 0.07 % pfet_01v8_hvt), but the op-point cgg exceeds
dqg/dVg wherever drain current flows (at |Vgs| above threshold and |Vds| > 0), by up to 0.017 fF
(3.1 % of intrinsic, 2.0 % of total) for nfet_01v8 W=0.65 and 0.040 fF (4.0 %, 3.5 %) for
pfet_01v8_hvt W=1, growing with |Vds|; at Vds = 0 and below threshold they agree within the
bound. So checks 1 and 2a FAIL as stated and are reported, not loosened; 2b passes.

reports/charge_check.json holds the worst deviations, where they occur, the bounds, the deck
hashes (12 hex), the corner and the units (fF and %).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from .. import atomic
from .. import kit as _kit
from .cv_lut import STEP, VMAX, build_luts, cell_devices, _validate
from ..sim.runner import REPO, Deck, make_deck, run_all

PROCESS, TEMP, CORNER = "tt", 25.0, "tt_025C_1v80"
REL_FLOOR = 1e-3
ABS_FLOOR = 1e-19            # F (1e-4 fF)
TRAN_REL, TRAN_ABS = 5e-3, 2e-18
RAMP_VD = (0.0, 0.9, 1.8)
T_DELAY, T_RAMP, T_STEP = 10e-9, 180e-9, 0.05e-9
REPORT = REPO / "reports" / "charge_check.json"


class ChargeCheckError(AssertionError):
    pass


def ramp_deck(device: str, w: float, l: float, process: str = PROCESS, temp: float = TEMP) -> Deck:
    device, sgn = _validate(device, w, l, process, STEP)
    p = {f"vd{k + 1}": v for k, v in enumerate(RAMP_VD)}
    p.update({f"vd{k + 1}_signed": sgn * v for k, v in enumerate(RAMP_VD)})
    return make_deck(f"qg_ramp/{device}/w{w:g}/l{l:g}/{process}/{temp:g}C", "qg_ramp",
                     model_lib=str(_kit.kit().model_lib), process=process, temp=float(temp),
                     device=device, w=float(w), l=float(l), sgn=sgn, vmax=VMAX,
                     tdelay=T_DELAY, tend_ramp=T_DELAY + T_RAMP, tstop=2 * T_DELAY + T_RAMP,
                     tstep=T_STEP, tramp=T_RAMP, **p)


def sweep_compare(lut, qg: np.ndarray) -> dict:
    h = STEP
    cq = (qg[2:] - qg[:-2]) / (2 * h)                      # interior Vgs points 1..n-2
    ref = lut.cgg_i[1:-1]
    d2 = np.abs(lut.cgg_i[2:] - 2 * lut.cgg_i[1:-1] + lut.cgg_i[:-2]) / h**2
    d2 = np.maximum.reduce([d2, np.roll(d2, 1, 0), np.roll(d2, -1, 0)])
    bound = 2 * h**2 / 6 * d2 + REL_FLOOR * np.abs(ref) + ABS_FLOOR
    dev = cq - ref
    i, j = np.unravel_index(int(np.argmax(np.abs(dev) / bound)), dev.shape)
    k, m = np.unravel_index(int(np.argmax(np.abs(dev))), dev.shape)
    return {
        "cq": cq, "dev": dev, "bound": bound,
        "worst_abs_fF": float(abs(dev[k, m]) * 1e15),
        "worst_abs_at": {"vgs_V": float(lut.vgs[k + 1]), "vds_V": float(lut.vds[m])},
        "worst_rel_pct": float(np.max(np.abs(dev) / np.abs(ref)) * 100),
        "worst_rel_of_total_pct": float(np.max(np.abs(dev) / lut.cgg[1:-1]) * 100),
        "worst_ratio_to_bound": float(abs(dev[i, j]) / bound[i, j]),
        "worst_ratio_at": {"vgs_V": float(lut.vgs[i + 1]), "vds_V": float(lut.vds[j]),
                           "dev_fF": float(dev[i, j] * 1e15), "bound_fF": float(bound[i, j] * 1e15)},
        "median_abs_fF": float(np.median(np.abs(dev)) * 1e15),
        "points": int(dev.size),
        "points_over_bound": int(np.sum(np.abs(dev) > bound)),
        "sign": "C_q - cgg_i (negative: the op-point cgg exceeds the charge slope)",
    }


def ramp_compare(lut, deck: Deck, arr: np.ndarray) -> dict:
    _, sgn = _validate(lut.device, lut.w, lut.l, lut.process, STEP)
    where = f"qg_ramp {deck.name} [{deck.hash[:12]}]"
    # A NaN compares false with everything, so it would never become the worst point, and an
    # empty or short ramp would be interpolated at its ends: either reads as a pass.
    if not np.all(np.isfinite(arr)):
        raise ChargeCheckError(f"{where}: {int(np.sum(~np.isfinite(arr)))} non-finite values in ramp.dat")
    y = arr[:, 1::2]
    t = arr[:, 0]
    vg = y[:, 3]                             # v(g) is the |Vgs| control node: always >= 0
    slope = VMAX / T_RAMP
    inside = (t > T_DELAY + 1e-12) & (t < T_DELAY + T_RAMP - 1e-12)
    targets = lut.vgs[(lut.vgs >= 0.1 - 1e-9) & (lut.vgs <= 1.7 + 1e-9)]
    if np.sum(inside) < 2 or not (vg[inside].min() <= targets.min() and vg[inside].max() >= targets.max()):
        raise ChargeCheckError(f"{where}: the ramp samples ({int(np.sum(inside))} inside the ramp) do not span "
                               f"|Vgs| {targets.min():g} .. {targets.max():g} V")
    rows = []
    # -inf: the first compared point is always recorded, so a worst point exists for every check
    worst = {"vs_lut": (-math.inf, None), "vs_charge": (-math.inf, None)}
    for c, vd in enumerate(RAMP_VD):
        ctran = sgn * y[:, c] / slope          # current into the gate / dVg/dt
        ct = np.interp(targets, vg[inside], ctran[inside])
        j = int(np.argmin(np.abs(lut.vds - vd)))
        ii = np.searchsorted(lut.vgs, targets - 1e-9)
        for which, ref in (("vs_lut", lut.cgg[ii, j]), ("vs_charge", lut.cgg_q[ii, j])):
            bound = TRAN_REL * ref + TRAN_ABS
            r = np.abs(ct - ref) / bound
            if not np.all(np.isfinite(r)):
                raise ChargeCheckError(f"{where}: {which} at Vds = {vd:g} V is not a number at "
                                       f"|Vgs| {targets[~np.isfinite(r)].tolist()} V (LUT {lut.hash12})")
            q = int(np.argmax(r))
            if r[q] > worst[which][0]:
                worst[which] = (float(r[q]), {"vgs_V": float(targets[q]), "vds_V": vd,
                                              "c_tran_fF": float(ct[q] * 1e15),
                                              "c_ref_fF": float(ref[q] * 1e15),
                                              "dev_fF": float((ct[q] - ref[q]) * 1e15),
                                              "rel_pct": float((ct[q] - ref[q]) / ref[q] * 100),
                                              "bound_fF": float(bound[q] * 1e15)})
        rows.append(vd)
    for which, (r, at) in worst.items():
        if at is None:
            raise ChargeCheckError(f"{where}: no point compared {which}")
    return {"vds_V": rows, "vgs_range_V": [0.1, 1.7],
            "bound": f"{TRAN_REL * 100:g} % + {TRAN_ABS * 1e15:g} fF",
            "worst_vs_lut_total": {"ratio_to_bound": worst["vs_lut"][0], **worst["vs_lut"][1]},
            "worst_vs_charge_total": {"ratio_to_bound": worst["vs_charge"][0], **worst["vs_charge"][1]}}


def run_checks(specs=None) -> dict:
    specs = specs or cell_devices()
    luts = build_luts(list(specs), PROCESS, TEMP, rng="square")
    rdecks = [ramp_deck(d, w, l) for d, w, l in specs]
    res = run_all(rdecks)
    out = {"corner": CORNER, "process": PROCESS, "temp_C": TEMP, "units": {"C": "fF", "rel": "%", "V": "V"},
           "grid": {"step_V": STEP, "vmax_V": VMAX},
           "bound_sweep": f"2*h^2/6*|d2cgg/dVg2| + {REL_FLOOR * 100:g} % + {ABS_FLOOR * 1e15:g} fF",
           "devices": {}}
    for lut, rd, rr in zip(luts, rdecks, res):
        sw = sweep_compare(lut, lut.qg)
        rp = ramp_compare(lut, rd, rr["data"]["ramp.dat"])
        sw = {k: v for k, v in sw.items() if k not in ("cq", "dev", "bound")}
        out["devices"][f"{lut.device}_w{lut.w:g}_l{lut.l:g}"] = {
            "deck": {"cv_sweep": lut.hash12, "qg_sweep": lut.qg_deck_hash[:12], "qg_ramp": rd.hash[:12]},
            "sweep": sw, "ramp": rp,
            "pass_sweep": sw["points_over_bound"] == 0,
            "pass_ramp_vs_lut": rp["worst_vs_lut_total"]["ratio_to_bound"] <= 1.0,
            "pass_ramp_vs_charge": rp["worst_vs_charge_total"]["ratio_to_bound"] <= 1.0,
        }
    out["pass"] = all(d["pass_sweep"] and d["pass_ramp_vs_lut"] and d["pass_ramp_vs_charge"]
                      for d in out["devices"].values())
    return out


def write_report(out: dict, path: Path | None = None) -> None:
    atomic.write_json(path or _kit.reports_dir() / REPORT.name, out)


# Figures whose miss is recorded in UNMET.md (recapo.unmet); every other miss raises.
FIG_OP_VS_QG = "charge_check.op_cgg_vs_dQg"
FIG_OP_VS_RAMP = "charge_check.op_cgg_vs_transient"


def check(out: dict) -> None:
    from .. import unmet

    bad = []
    for name, d in out["devices"].items():
        if not d["pass_sweep"] and not unmet.listed(FIG_OP_VS_QG):
            s = d["sweep"]
            bad.append(f"{name} [cv {d['deck']['cv_sweep']} / qg {d['deck']['qg_sweep']}]: "
                       f"dQg/dVg vs cgg worst {s['worst_abs_fF']:.4f} fF ({s['worst_rel_pct']:.2f} %) at "
                       f"Vgs={s['worst_abs_at']['vgs_V']:g} Vds={s['worst_abs_at']['vds_V']:g} V; "
                       f"{s['points_over_bound']}/{s['points']} points over the bound")
        if not d["pass_ramp_vs_lut"] and not unmet.listed(FIG_OP_VS_RAMP):
            w = d["ramp"]["worst_vs_lut_total"]
            bad.append(f"{name} [ramp {d['deck']['qg_ramp']}]: transient Cgg vs LUT total "
                       f"{w['dev_fF']:+.4f} fF ({w['rel_pct']:+.2f} %) at Vgs={w['vgs_V']:g} Vds={w['vds_V']:g} V")
        if not d["pass_ramp_vs_charge"]:
            w = d["ramp"]["worst_vs_charge_total"]
            bad.append(f"{name} [ramp {d['deck']['qg_ramp']}]: transient Cgg vs charge-consistent LUT "
                       f"{w['dev_fF']:+.4f} fF ({w['rel_pct']:+.2f} %) at Vgs={w['vgs_V']:g} Vds={w['vds_V']:g} V")
    if bad:
        raise ChargeCheckError("charge cross-check FAILED at tt 25C:\n  " + "\n  ".join(bad))


def main(argv: list[str] | None = None) -> int:
    out = run_checks()
    write_report(out)
    for name, d in out["devices"].items():
        s, r = d["sweep"], d["ramp"]
        print(f"{name} tt 25C [cv {d['deck']['cv_sweep']} qg {d['deck']['qg_sweep']} ramp {d['deck']['qg_ramp']}]: "
              f"dQg/dVg - cgg worst {s['worst_abs_fF']:.4f} fF ({s['worst_rel_pct']:.2f} % intrinsic, "
              f"{s['worst_rel_of_total_pct']:.2f} % of total) at {s['worst_abs_at']}, "
              f"{s['points_over_bound']}/{s['points']} over bound; ramp vs LUT "
              f"{r['worst_vs_lut_total']['rel_pct']:+.2f} %, ramp vs charge "
              f"{r['worst_vs_charge_total']['rel_pct']:+.2f} %")
    try:
        check(out)
    except ChargeCheckError as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
