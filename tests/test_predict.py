"""Prediction of the gate part from the device fit, against the held-output bench."""
from pathlib import Path

import numpy as np
import pytest

from recapo import pin_charge, predict

CASES = Path(__file__).parent / "cases"
PINS = ["A1", "A2", "B1", "B2", "C1"]


@pytest.fixture(scope="module", params=predict.CORNERS)
def prediction(request):
    corner = request.param
    pin_charge.write(pin_charge.measure(pin_charge.CELL, corner, "schematic"))
    return corner, predict.predict(corner)


def test_gate_part_within_bound(prediction):
    """Invariant: |pred - held| <= max(5 %, 0.1 fF) for every pin, rise and fall."""
    corner, pr = prediction
    assert sorted(pr) == PINS
    bad = []
    for pin, e in pr.items():
        for edge, x in e.items():
            lim = max(0.05 * abs(x["pred_gate"]), 0.1e-15)
            if not abs(x["pred_gate"] - x["held"]) <= lim:
                bad.append(f"{corner} {pin} {edge}: held {x['held']*1e15:.4f} fF, "
                           f"pred {x['pred_gate']*1e15:.4f} fF [{x['deck']['held']}]")
    assert not bad, "\n".join(bad)


def test_prediction_uses_the_pins_own_devices(prediction):
    # a221oi_1: every input drives one nfet (W 0.65) and one pfet_01v8_hvt (W 1.0)
    _, pr = prediction
    for pin, e in pr.items():
        models = sorted(d["model"] for d in e["rise"]["devices"].values())
        assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"], pin


def test_grid_aligned_integration_is_refused(monkeypatch):
    """With 36 segments at 1.8 V the midpoints fall on the LUT's 0.025 V grid at Vds = 0, where the
    fit's training sample lies: the off-sample assertion must refuse that."""
    pin_charge.write(pin_charge.measure(pin_charge.CELL, "tt_025C_1v80", "schematic"))
    monkeypatch.setattr(predict, "N_SEG", 36)
    with pytest.raises(predict.PredictError, match="training point"):
        predict.predict("tt_025C_1v80")


def test_fit_is_off_sample_at_the_default_grid():
    from recapo.cv_fit import load_fit
    fit = load_fit("nfet_01v8", 0.65, 0.15)
    lam = (np.arange(predict.N_SEG) + 0.5) / predict.N_SEG
    for vdd in (1.8, 0.2):
        vg = lam * vdd
        for vds in (0.0, 0.05, 0.1, 0.5, 1.8):
            assert not fit.is_training_point(vg, np.full_like(vg, vds)).any()


def test_qa_rule_d_flags_doubled_L_on_A1():
    """Injected fault: A1's nfet has L doubled; A1 must leave the predicted bound, no other pin."""
    res = predict.qa_fit_bound(CASES / "a221oi_1_A1_L2x.spice")
    flagged = sorted(p for p, r in res.items() if r["flagged"])
    assert flagged == ["A1"], {p: {e: (r[e]["held_F"], r[e]["pred_F"]) for e in ("rise", "fall")}
                                for p, r in res.items()}
    # and by a clear margin: the extra channel area of a 0.65 x 0.15 um device is ~0.8 fF
    for e in ("rise", "fall"):
        x = res["A1"][e]
        assert x["held_F"] - x["pred_F"] > 2 * x["bound_F"]

