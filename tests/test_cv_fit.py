"""Fit of Cgg_total / Cgd_total over (|Vgs|, |Vds|): held-out bound and the API the predictor uses."""
import numpy as np
import pytest

from recapo import cv_fit, cv_lut


@pytest.fixture(scope="module", params=cv_lut.SPINE, ids=lambda s: s[0])
def fitted(request):
    dev, w, l = request.param
    lut = cv_lut.load_lut(dev, w, l)
    fit, stats = cv_fit.train(lut)
    return lut, fit, stats


def test_heldout_within_bound(fitted):
    lut, fit, stats = fitted
    # max(2 % of local value, 0.02 fF) at every held-out point (see cv_fit docstring), Cgg and Cgd.
    for q in ("cgg", "cgd"):
        arr = getattr(lut, stats[q]["lut_array"]).ravel()
        _, held = cv_fit.sample(len(lut.vgs))
        ph = fit.heldout_points
        pred = getattr(fit, q)(ph[:, 0], ph[:, 1])
        ref = arr[held]
        bound = np.maximum(cv_fit.BOUND_REL * ref, cv_fit.BOUND_ABS)
        worst = np.max(np.abs(pred - ref) / bound)
        assert worst <= 1.0, f"{lut.device} [{lut.hash12}] {q}: worst {worst:.2f} of bound"


def test_sample_is_fixed_and_sized(fitted):
    lut, fit, _ = fitted
    n = len(lut.vgs)
    tr, held = cv_fit.sample(n)
    tr2, _ = cv_fit.sample(n)
    assert np.array_equal(tr, tr2)
    assert 0.2 <= len(tr) / n**2 <= 0.3
    assert len(np.intersect1d(tr, held)) == 0 and len(tr) + len(held) == n * n
    assert fit.training_points.shape == (len(tr), 2)


def test_api(fitted):
    lut, fit, _ = fitted
    f = cv_fit.load_fit(lut.device, lut.w, lut.l)
    assert f.training_points.shape[1] == 2
    c = f.cgg(np.array([0.0, 0.9, 1.8]), 0.0)
    assert c.shape == (3,) and np.all((c > 0.3e-15) & (c < 3e-15))
    assert f.cgg(1.8, 1.8).shape == ()
    assert f.cgd([[0.5, 1.0]], [[0.2, 0.3]]).shape == (1, 2)
    tp = f.training_points
    assert np.all(f.is_training_point(tp[:, 0], tp[:, 1]))
    assert np.all(f.is_training_point(tp[:5, 0] + 5e-10, tp[:5, 1]))
    assert not np.any(f.is_training_point(tp[:5, 0] + 1e-6, tp[:5, 1]))
    assert not np.any(f.is_training_point(f.heldout_points[:, 0], f.heldout_points[:, 1]))
    with pytest.raises(ValueError):
        f.cgg(1.9, 0.0)
    with pytest.raises(ValueError):
        f.cgd(0.5, -0.1)
    p = cv_fit.fit_path(lut.device, lut.w, lut.l)
    with np.load(p) as z:
        assert int(z["seed"]) == cv_fit.SEED
        assert np.array_equal(z["training_points"], f.training_points)
