"""Prediction of the gate part from the device fit, against the held-output bench: every default
cell, input pin, side state and edge at tt_025C_1v80 and tt_025C_0v20."""
import copy
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from recapo.cell.model import COMBINATIONAL_CELLS, cell
from recapo.cell.netlist import parse, subckt_text
from recapo.device.cv_fit import load_fit
from recapo.kit import check_wl, kit
from recapo.pincap import pin_charge, predict

CASES = Path(__file__).parent / "cases"
A221 = "sky130_fd_sc_hd__a221oi_1"


@pytest.fixture(scope="module")
def measured():
    # every (cell, corner) pin-charge deck in one parallel run
    for r in pin_charge.measure_all([(c, k) for c in COMBINATIONAL_CELLS for k in predict.CORNERS]):
        pin_charge.write(r)


PAIRS = [(c, k) for c in COMBINATIONAL_CELLS for k in predict.CORNERS]


@pytest.fixture(scope="module")
def predictions(measured):
    # the predictions are Python work (the fit at every bias point): one process per core, side by side
    # (spawned, not forked: a forked child can inherit a lock held by one of this process's threads)
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    from recapo.sim.runner import jobs
    with ProcessPoolExecutor(max_workers=min(jobs(), len(PAIRS)), mp_context=multiprocessing.get_context("spawn")) as ex:
        return dict(zip(PAIRS, ex.map(predict.predict, *zip(*PAIRS))))


@pytest.fixture(scope="module", params=PAIRS, ids=lambda p: f"{p[0].removeprefix('sky130_fd_sc_hd__')}-{p[1]}")
def prediction(request, predictions):
    c, k = request.param
    return c, k, predictions[(c, k)]


def test_gate_part_within_bound(prediction):
    """Invariant: |pred - held| <= max(5 %, 0.1 fF) for every pin, side state and edge."""
    name, corner, pr = prediction
    assert list(pr["pins"]) == cell(name).inputs
    bad = []
    for pin, v in pr["pins"].items():
        assert len(v["states"]) == len(cell(name).pin_states(pin))
        for s in v["states"]:
            for edge in ("rise", "fall"):
                x = s[edge]
                lim = max(0.05 * abs(x["pred_gate"]), 0.1e-15)
                if not abs(x["pred_gate"] - x["held"]) <= lim:
                    bad.append(f"{name} {corner} {pin} {s['side']} {edge}: held {x['held'] * 1e15:.4f} fF, "
                               f"pred {x['pred_gate'] * 1e15:.4f} fF [{pr['meas']['deck']}]")
    assert not bad, "\n".join(bad)


def test_prediction_uses_the_pins_own_devices(measured):
    # a221oi_1: every input drives one nfet (W 0.65) and one pfet_01v8_hvt (W 1.0)
    pr = predict.predict(A221, "tt_025C_1v80")
    for pin, v in pr["pins"].items():
        devs = sorted(d["device"] for d in v["states"][0]["rise"]["devices"].values())
        assert devs == ["nfet_01v8", "pfet_01v8_hvt"], pin
    # clkbuf_8: A drives the first stage only; the second stage's gates are an internal node
    c = cell("clkbuf_8")
    pr = predict.predict(c, "tt_025C_1v80")
    used = set(pr["pins"]["A"]["states"][0]["rise"]["devices"])
    assert used == {d.name for d in c.netlist().devices if d.g == "A"}
    assert len(used) < len(c.netlist().devices)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("pred_fF", [4.0, 1.0])
def test_bound_edges(measured, edge, pred_fF):
    """The invariant's gate: a held value moved just outside +-max(5 %, 0.1 fF) of the prediction
    fails, just inside passes, above and below, in the relative (4 fF) and absolute (1 fF) regime."""
    meas = copy.deepcopy(pin_charge.ensure(A221, "tt_025C_1v80"))
    meas["pins"] = {"A1": meas["pins"]["A1"]}
    meas["pins"]["A1"]["states"] = meas["pins"]["A1"]["states"][:1]
    devices = cell(A221).netlist().devices
    pred = predict.predict_result(meas, devices)["A1"]["states"][0][edge]["pred_gate"]
    lim = predict.bound(pred)
    assert lim == pytest.approx(max(0.05 * pred, 0.1e-15))
    for sign in (1, -1):
        for k, ok in ((0.999, True), (1.001, False)):
            m = copy.deepcopy(meas)
            m["pins"]["A1"]["states"][0][edge]["held"] = pred + sign * k * lim
            got = predict.predict_result(m, devices)["A1"]
            assert got["states"][0][edge]["within"] is ok and got["within"] is ok, (sign, k)
    # and the bound itself at a stated prediction: relative above 2 fF, 0.1 fF below
    c = pred_fF * 1e-15
    lim = max(0.05 * c, 0.1e-15)
    for sign in (1, -1):
        assert predict.within(c + sign * 0.999 * lim, c)
        assert not predict.within(c + sign * 1.001 * lim, c)


def test_grid_aligned_integration_is_refused(measured, monkeypatch):
    """With 36 segments at 1.8 V the midpoints fall on the LUT's 0.025 V grid at Vds = 0, where the
    fit's training sample lies: the off-sample assertion must refuse that."""
    monkeypatch.setattr(predict, "N_SEG", 36)
    with pytest.raises(predict.PredictError, match="training point"):
        predict.predict(A221, "tt_025C_1v80")


def test_fit_is_off_sample_at_the_default_grid():
    fit = load_fit("nfet_01v8", 0.65, 0.15)
    lam = (np.arange(predict.N_SEG) + 0.5) / predict.N_SEG
    for vdd in (1.8, 0.2):
        vg = lam * vdd
        for vds in (0.0, 0.05, 0.1, 0.5, 1.8):
            assert not fit.is_training_point(vg, np.full_like(vg, vds)).any()


def test_no_prediction_outside_the_fit_corner():
    with pytest.raises(predict.PredictError, match="tt 25 C"):
        predict._fit("nfet_01v8", 0.65, 0.15, "ss_100C_1v60")


PLANT = CASES / "a221oi_1_A1_L2x.patch"


def kit_copy(tmp_path: Path, patch: Path | None = None) -> Path:
    """The kit's schematic subckt of a221oi_1 copied into tmp_path under the patch's file name, with
    the patch applied by `git apply` if given (one that does not apply fails the test)."""
    text = PLANT.read_text()
    name = re.search(r"^\+\+\+ b/(\S+)$", text, re.M).group(1)
    d = tmp_path / ("planted" if patch else "clean")
    d.mkdir()
    (d / name).write_text(subckt_text(kit().cell_spice.read_text(), A221))
    if patch:
        # git looks for no repository above tmp_path: the patch's path is relative to this folder
        p = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=d, capture_output=True, text=True,
                           env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path)))
        assert p.returncode == 0, f"{patch.name} does not apply to the kit's {A221} subckt:\n{p.stdout}{p.stderr}"
    return d / name


def test_plant_is_one_doubled_L_on_A1(tmp_path):
    """The patch is headed as a deliberate test bug and plants what it says, nothing else: X4 (the
    nfet whose gate is A1) at L 0.30 um instead of 0.15, still inside the model bins."""
    assert PLANT.read_text().startswith("# Deliberate test bug"), PLANT.read_text()[:200]
    ref = parse(kit_copy(tmp_path).read_text(), A221)
    bad = parse(kit_copy(tmp_path, PLANT).read_text(), A221)
    assert bad.ports == ref.ports and len(bad.devices) == len(ref.devices) == 10
    diffs = []
    for a, b in zip(ref.devices, bad.devices):
        assert (a.name, a.d, a.g, a.s, a.b, a.model, a.w) == (b.name, b.d, b.g, b.s, b.b, b.model, b.w)
        if a.l != b.l:
            diffs.append((a, b))
    assert len(diffs) == 1, diffs
    a, b = diffs[0]
    assert (a.name, a.g, a.model, a.l, b.l) == ("X4", "A1", "sky130_fd_pr__nfet_01v8", 0.15, 0.30)
    check_wl(b.model, b.w, b.l)  # still inside the model bins: the planted netlist simulates


def test_qa_rule_d_flags_doubled_L_on_A1(measured, tmp_path):
    """Planted fault (tests/cases/a221oi_1_A1_L2x.patch on a copy of the kit's netlist): A1's nfet
    has L doubled; A1 must leave the predicted bound, no other pin. The unpatched copy, run through
    the same bench, flags nothing (the control)."""
    clean = predict.qa_fit_bound(kit_copy(tmp_path))
    assert not any(r["flagged"] for r in clean.values()), {p: r["flagged"] for p, r in clean.items()}
    res = predict.qa_fit_bound(kit_copy(tmp_path, PLANT))
    flagged = sorted(p for p, r in res.items() if r["flagged"])
    assert flagged == ["A1"], {p: [(s[e]["held_F"], s[e]["pred_F"]) for s in r["states"] for e in ("rise", "fall")]
                               for p, r in res.items()}
    # and by a clear margin in every side state: the extra channel area of a 0.65 x 0.15 um device
    # is ~0.8 fF
    for s in res["A1"]["states"]:
        for e in ("rise", "fall"):
            x = s[e]
            assert x["held_F"] - x["pred_F"] > 2 * x["bound_F"], (s["side"], e)
