"""Device C-V LUT (deck cv_sweep + qg_sweep, tt 25 C): kit checks, sign convention, physical bounds.

Runs real ngspice through the cached runner (the first run costs ~10 s per device)."""
import numpy as np
import pytest

from recapo.device import cv_lut
from recapo.sim import runner
from recapo.kit import KitError

SPINE = cv_lut.SPINE
# sky130 thin oxide: toxe 4.148 nm -> Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.3 fF/um^2; the bounds use
# 8..9 fF/um^2. Overlap + fringe per gate edge of a thin-oxide device: 0.05..0.35 fF/um.
COX_MIN, COX_MAX = 8.0, 9.0          # fF/um^2
OV_MIN, OV_MAX = 0.05, 0.35          # fF/um per edge
# In strong inversion the gate sees the channel through the inversion-layer centroid and poly
# depletion (BSIM4 capMod 2), and Leff_CV < L: 60 % of W*L*Cox is a safe lower limit.
INV_FRACTION_MIN = 0.6


@pytest.fixture(scope="module")
def luts():
    return {lut.device: lut for lut in cv_lut.build_luts(SPINE)}


def test_unknown_device_is_a_kit_error():
    with pytest.raises(KitError, match="unknown device"):
        cv_lut.load_lut("nfet_nokit", 0.65, 0.15)


@pytest.mark.parametrize("w,l", [(0.3, 0.15), (2000.0, 0.15), (0.65, 0.1), (0.65, 50.0)])
def test_wl_outside_bins_is_a_kit_error(w, l):
    with pytest.raises(KitError, match="outside the model bins"):
        cv_lut.load_lut("nfet_01v8", w, l)
    with pytest.raises(KitError):
        cv_lut.lut_deck("pfet_01v8_hvt", w, l)


def test_step_above_50mV_refused():
    with pytest.raises(ValueError):
        cv_lut.lut_deck("nfet_01v8", 0.65, 0.15, step=0.1)


def test_grid_and_shapes(luts):
    for lut in luts.values():
        # |Vgs| -1.8 .. 2.4 V, |Vds| 0 .. 2.4 V: every bias the pin-charge prediction meets
        assert len(lut.vgs) == 169 and lut.vgs[0] == -1.8 and abs(lut.vgs[-1] - 2.4) < 1e-12
        assert len(lut.vds) == 97 and lut.vds[0] == 0.0 and abs(lut.vds[-1] - 2.4) < 1e-12
        assert np.allclose(np.diff(lut.vgs), 0.025) and np.allclose(np.diff(lut.vds), 0.025)
        for a in (lut.cgg, lut.cgs, lut.cgd, lut.cgb, lut.cgg_q, lut.cgd_q):
            assert a.shape == (169, 97) and np.all(np.isfinite(a))


def test_square_range_is_the_spine_deck():
    """The charge check's 0 .. 1.8 V square renders the spine's sweep line, so its deck hashes
    (named in UNMET.md) do not move with the LUT's wider range."""
    for mk in (cv_lut.lut_deck, cv_lut.qg_deck):
        d = mk("nfet_01v8", 0.65, 0.15, rng="square")
        assert "\ndc Vg 0 1.8 0.025 Vd 0 1.8 0.025\n" in d.text
        assert "\ndc Vg -1.8 2.4 0.025 Vd 0 2.4 0.025\n" in mk("nfet_01v8", 0.65, 0.15).text
    lut = cv_lut.load_lut("nfet_01v8", 0.65, 0.15, rng="square")
    assert lut.cgg.shape == (73, 73) and lut.vgs[0] == 0.0


def test_cell_devices_are_those_of_the_default_cells():
    assert cv_lut.cell_devices() == [("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.65, 0.15),
                                     ("pfet_01v8_hvt", 0.42, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)]


def test_sign_convention(luts):
    for lut in luts.values():
        # ngspice: cgs/cgd/cgb are +dQg/dVx, so the intrinsic gate row sums to zero ...
        assert np.max(np.abs(lut.cgg_i + lut.cgs_i + lut.cgd_i + lut.cgb_i)) < 1e-22
        assert np.all(lut.cgg_i > 0)
        # ... and the stored totals are all positive and neutral: Cgg = Cgs + Cgd + Cgb.
        for a in (lut.cgg, lut.cgs, lut.cgd, lut.cgb):
            assert np.all(a > 0), lut.device
        assert cv_lut.check_neutrality(lut) < 1e-21
        assert np.allclose(lut.cgg, lut.cgg_i + lut.cgso + lut.cgdo + lut.cgbo, rtol=0, atol=1e-24)
        s18, l18 = lut.index(1.8, 1.8), lut.index(1.8, 0.0)
        # Saturation (|Vgs| = |Vds| = 1.8 V): the drain end is pinched off, Cgd is ~ overlap only
        # and the source takes most of the gate; linear region (Vds = 0) splits it.
        assert lut.cgs[s18] > 2 * lut.cgd[s18]
        assert abs(lut.cgd[s18] - lut.cgdo[s18]) < 0.02e-15
        assert lut.cgd[l18] > 0.3 * lut.cgg[l18]
        # The charge-consistent arrays keep the same signs.
        assert np.all(lut.cgg_q > 0) and np.all(lut.cgd_q > 0)


@pytest.mark.parametrize("device,w,l", SPINE)
def test_cgg_strong_inversion_within_oxide_bounds(luts, device, w, l):
    lut = luts[device]
    on, off = lut.index(1.8, 0.0), lut.index(0.0, 0.0)
    c = lut.cgg[on] * 1e15                 # fF at |Vgs| = 1.8 V, Vds = 0
    lo = INV_FRACTION_MIN * COX_MIN * w * l + 2 * OV_MIN * w
    hi = COX_MAX * w * l + 2 * OV_MAX * w
    assert lo <= c <= hi, f"{device} [{lut.hash12}] Cgg_total(1.8,0) = {c:.4f} fF not in [{lo:.3f}, {hi:.3f}]"
    # The gate must see more in strong inversion than at Vgs = 0 (this also catches a pfet
    # deck that does not negate its biases: it would sit in accumulation on both ends).
    assert lut.cgg[on] > 1.3 * lut.cgg[off]
    # Per-edge overlap within the thin-oxide range.
    assert OV_MIN * w <= lut.cgso[off] * 1e15 <= OV_MAX * w


def test_pfet_01v8_and_other_wl_are_covered():
    lut = cv_lut.build_lut("pfet_01v8", 1.0, 0.15)
    c = lut.cgg[lut.index(1.8, 0.0)] * 1e15
    assert INV_FRACTION_MIN * COX_MIN * 0.15 + 2 * OV_MIN <= c <= COX_MAX * 0.15 + 2 * OV_MAX
    assert cv_lut.lut_path("pfet_01v8", 1.0, 0.15).is_file()
    # Any W/L inside the bins renders a deck (not run here: one per bin would cost minutes).
    d = cv_lut.lut_deck("nfet_01v8", 5.0, 1.0)
    assert "w=5 l=1" in d.text


def test_rebuild_runs_no_ngspice(luts):
    n = runner.runs_count()
    cv_lut.build_luts(SPINE)
    assert runner.runs_count() == n
