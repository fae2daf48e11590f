"""Fit of Cgg_total / Cgd_total over (|Vgs|, |Vds|): held-out bound and the API the predictor uses."""
import numpy as np
import pytest

from recapo.device import cv_fit, cv_lut


@pytest.fixture(scope="module", params=cv_lut.cell_devices(), ids=lambda s: f"{s[0]}_w{s[1]:g}")
def fitted(request):
    dev, w, l = request.param
    lut = cv_lut.load_lut(dev, w, l)
    fit, stats = cv_fit.train(lut)
    return lut, fit, stats


def test_heldout_within_bound(fitted):
    lut, fit, stats = fitted
    # max(2 % of local value, 0.02 fF) at every held-out point (see cv_fit docstring), Cgg, Cgd, Cgb.
    for q in ("cgg", "cgd", "cgb"):
        arr = getattr(lut, stats[q]["lut_array"]).ravel()
        _, held = cv_fit.sample(len(lut.vgs), len(lut.vds))
        ph = fit.heldout_points
        pred = getattr(fit, q)(ph[:, 0], ph[:, 1])
        ref = arr[held]
        bound = np.maximum(cv_fit.BOUND_REL * ref, cv_fit.BOUND_ABS)
        worst = np.max(np.abs(pred - ref) / bound)
        assert worst <= 1.0, f"{lut.device} [{lut.hash12}] {q}: worst {worst:.2f} of bound"


def test_sample_is_fixed_and_sized(fitted):
    lut, fit, _ = fitted
    n = len(lut.vgs) * len(lut.vds)
    tr, held = cv_fit.sample(len(lut.vgs), len(lut.vds))
    tr2, _ = cv_fit.sample(len(lut.vgs), len(lut.vds))
    assert np.array_equal(tr, tr2)
    assert 0.2 <= len(tr) / n <= 0.3
    assert len(np.intersect1d(tr, held)) == 0 and len(tr) + len(held) == n
    assert fit.training_points.shape == (len(tr), 2)


def test_api(fitted):
    lut, fit, _ = fitted
    f = cv_fit.load_fit(lut.device, lut.w, lut.l)
    assert f.training_points.shape[1] == 2
    c = f.cgg(np.array([0.0, 0.9, 1.8]), 0.0)
    assert c.shape == (3,) and np.all((c > 0.2e-15) & (c < 3e-15))
    gg, gd, gb = f.caps([0.45, -0.5], [0.3, 2.0])
    assert np.allclose(gg, f.cgg([0.45, -0.5], [0.3, 2.0])) and np.allclose(gb, f.cgb([0.45, -0.5], [0.3, 2.0]))
    assert f.cgg(1.8, 1.8).shape == ()
    assert f.cgd([[0.5, 1.0]], [[0.2, 0.3]]).shape == (1, 2)
    tp = f.training_points
    assert np.all(f.is_training_point(tp[:, 0], tp[:, 1]))
    assert np.all(f.is_training_point(tp[:5, 0] + 5e-10, tp[:5, 1]))
    assert not np.any(f.is_training_point(tp[:5, 0] + 1e-6, tp[:5, 1]))
    # each axis alone, each side of the 1e-9 V tolerance (the search is by |Vgs| first)
    assert np.all(f.is_training_point(tp[:5, 0], tp[:5, 1] - 9e-10))
    assert not np.any(f.is_training_point(tp[:5, 0], tp[:5, 1] + 1.5e-9))
    assert not np.any(f.is_training_point(tp[:5, 0] - 1.5e-9, tp[:5, 1]))
    assert np.all(f.is_training_point(tp[::-1, 0], tp[::-1, 1]))     # any order of the queries
    assert not np.any(f.is_training_point(f.heldout_points[:, 0], f.heldout_points[:, 1]))
    # the LUT rectangle's edges: just inside is evaluated, just outside refused
    f.cgg(2.4, 2.4), f.cgg(-1.8, 0.0)
    for vgs, vds in ((2.41, 0.0), (-1.81, 0.0), (0.5, -0.01), (0.5, 2.41)):
        with pytest.raises(ValueError):
            f.cgg(vgs, vds)
    p = cv_fit.fit_path(lut.device, lut.w, lut.l)
    with np.load(p) as z:
        assert int(z["seed"]) == cv_fit.SEED
        assert np.array_equal(z["training_points"], f.training_points)


@pytest.mark.parametrize("ref_fF", [2.0, 0.5])
def test_heldout_bound_edges(ref_fF):
    """max(2 %, 0.02 fF): relative above 1 fF, absolute below; just inside passes, just outside fails,
    on both sides."""
    ref = np.array([ref_fF * 1e-15])
    lim = max(cv_fit.BOUND_REL * ref[0], cv_fit.BOUND_ABS)
    for sign in (1, -1):
        assert cv_fit.heldout_ok(ref + sign * 0.999 * lim, ref).all()
        assert not cv_fit.heldout_ok(ref + sign * 1.001 * lim, ref).any()
