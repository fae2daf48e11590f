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
