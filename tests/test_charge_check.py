"""Charge cross-check of the LUT (decks qg_sweep, qg_ramp; tt 25 C). Bounds: recapo.charge_check."""
import dataclasses

import numpy as np
import pytest

from recapo import unmet
from recapo.device import charge_check as cc
from recapo.device import cv_lut


@pytest.fixture(scope="module")
def out():
    return cc.run_checks()


def test_report_fields(out):
    cc.write_report(out)
    assert out["corner"] == "tt_025C_1v80"
    assert sorted(out["devices"]) == sorted(f"{d}_w{w:g}_l{l:g}" for d, w, l in cv_lut.cell_devices())
    for name, d in out["devices"].items():
        assert all(len(h) == 12 for h in d["deck"].values())
        assert d["sweep"]["points"] == 71 * 73


def test_transient_gate_current_matches_charge_consistent_lut(out):
    # The independent measurement (transient, includes overlap charge) against cgg_q, the array
    # the fit uses: 0.5 % + 0.002 fF.
    for name, d in out["devices"].items():
        w = d["ramp"]["worst_vs_charge_total"]
        assert w["ratio_to_bound"] <= 1.0, f"{name} [{d['deck']['qg_ramp']}]: {w}"


def test_op_cgg_matches_charge_slope(out):
    # The issue's check: op-point cgg against dQg/dVg within the numerical bound. On ngspice-45 /
    # sky130A this FAILS where drain current flows (see the recapo.charge_check docstring).
    # A miss must stand in UNMET.md (recapo.unmet), with its measured figure.
    for name, d in out["devices"].items():
        s = d["sweep"]
        unmet.check(cc.FIG_OP_VS_QG, s["points_over_bound"] == 0,
                    f"{name} [cv {d['deck']['cv_sweep']} qg {d['deck']['qg_sweep']}] tt 25C: worst "
                    f"{s['worst_abs_fF']:.4f} fF ({s['worst_rel_pct']:.2f} %) at {s['worst_abs_at']}")


def test_transient_gate_current_matches_op_lut(out):
    for name, d in out["devices"].items():
        w = d["ramp"]["worst_vs_lut_total"]
        unmet.check(cc.FIG_OP_VS_RAMP, w["ratio_to_bound"] <= 1.0, f"{name} [{d['deck']['qg_ramp']}]: {w}")


def test_check_catches_injected_faults():
    lut = cv_lut.load_lut("nfet_01v8", 0.65, 0.15, rng="square")
    # Below threshold and at Vds = 0 the op-point and charge slopes agree: the bound holds there.
    s = cc.sweep_compare(lut, lut.qg)
    assert s["points"] > 0
    # A pfet-style sign slip in qg, or a unit slip in cgg, is orders above the bound everywhere.
    for bad in (dataclasses.replace(lut, qg=-lut.qg), dataclasses.replace(lut, cgg_i=lut.cgg_i * 1e3)):
        r = cc.sweep_compare(bad, bad.qg)
        assert r["points_over_bound"] == r["points"]
    # The check itself raises on a failed device: the charge-consistent ramp check is never
    # let through by UNMET.md.
    w = {"dev_fF": 1.0, "rel_pct": 50.0, "vgs_V": 1.0, "vds_V": 1.0, "ratio_to_bound": 10.0}
    fake = {"devices": {"x": {"pass_sweep": True, "pass_ramp_vs_lut": True, "pass_ramp_vs_charge": False,
                              "deck": {"cv_sweep": "0" * 12, "qg_sweep": "0" * 12, "qg_ramp": "0" * 12},
                              "ramp": {"worst_vs_charge_total": w, "worst_vs_lut_total": w}}}}
    with pytest.raises(cc.ChargeCheckError):
        cc.check(fake)


def test_agreement_where_no_current_flows():
    # Vds = 0 column and |Vgs| <= 0.5 V (below threshold): the derivative and cgg agree within bound.
    for dev, w, l in cv_lut.SPINE:
        lut = cv_lut.load_lut(dev, w, l, rng="square")
        cq = (lut.qg[2:] - lut.qg[:-2]) / (2 * cv_lut.STEP)
        dev_ = np.abs(cq - lut.cgg_i[1:-1])
        assert np.max(dev_[:, 0]) < 1e-3 * np.max(lut.cgg_i) + 1e-19
        assert np.max(dev_[:19]) < 1e-3 * np.max(lut.cgg_i) + 1e-19


# --- a ramp comparison that cannot run is an error, not a zero (issue 14) ------------------------
# Before issue 14 a ramp whose currents were all NaN left the worst point unset: ratio_to_bound
# 0.0 (a pass) and a main() line printing +0.00 %.

def _ramp(dev="nfet_01v8", w=0.65, l=0.15):
    lut = cv_lut.load_lut(dev, w, l, rng="square")
    d = cc.ramp_deck(dev, w, l)
    (res,) = cc.run_all([d])
    return lut, d, res["data"]["ramp.dat"]


def test_ramp_compare_measures_every_vd():
    # The real ramp: a worst point is found against both references, with its measured figures,
    # and the charge-consistent one inside its bound (the stated 0.5 % + 0.002 fF).
    lut, d, arr = _ramp()
    r = cc.ramp_compare(lut, d, arr)
    for which in ("worst_vs_lut_total", "worst_vs_charge_total"):
        w = r[which]
        assert {"vgs_V", "vds_V", "rel_pct", "dev_fF", "bound_fF"} <= set(w), w
        assert w["vds_V"] in cc.RAMP_VD and 0.1 <= w["vgs_V"] <= 1.7
    assert 0 < r["worst_vs_charge_total"]["ratio_to_bound"] <= 1.0


@pytest.mark.parametrize("garble", ["current NaN", "one current NaN", "no ramp samples", "vg NaN"])
def test_ramp_compare_garbled_fails(garble):
    lut, d, arr = _ramp()
    arr = arr.copy()
    y = arr[:, 1::2]
    if garble == "current NaN":
        arr[:, 1] = np.nan                   # every current of the first Vd column
    elif garble == "one current NaN":
        arr[len(arr) // 2, 3] = np.nan       # one sample inside the ramp, second Vd column
    elif garble == "no ramp samples":
        arr = arr[arr[:, 0] < cc.T_DELAY]    # the run stopped before the ramp
    else:
        arr[:, 7] = np.nan                   # the v(g) column
    assert y.shape[1] >= 4
    with pytest.raises(cc.ChargeCheckError, match=d.hash[:12]):
        cc.ramp_compare(lut, d, arr)


@pytest.mark.parametrize("end", ["low", "high"])
def test_ramp_compare_span_gate(end):
    """The ramp must reach both ends of the compared |Vgs| range (0.1 .. 1.7 V): cut just outside an
    end it still does (passes); cut just inside, np.interp would hold the end value flat (fails)."""
    lut, d, arr = _ramp()
    t, vg = arr[:, 0], arr[:, 7]
    ramp = (t > cc.T_DELAY) & (t < cc.T_DELAY + cc.T_RAMP)
    if end == "high":
        i = int(np.argmax(ramp & (vg >= 1.7)))          # first ramp sample at or above 1.7 V
        keep, cut = arr[: i + 1], arr[:i]
    else:
        below = np.flatnonzero(ramp & (vg <= 0.1))
        j = int(below[-1])                              # last ramp sample at or below 0.1 V
        keep = np.delete(arr, below[:-1], axis=0)
        cut = np.delete(arr, below, axis=0)
        assert vg[j] <= 0.1 < vg[j + 1]
    cc.ramp_compare(lut, d, keep)
    with pytest.raises(cc.ChargeCheckError, match="do not span"):
        cc.ramp_compare(lut, d, cut)
