"""Regression fit of a device's gate capacitances over (|Vgs|, |Vds|), trained on a random part of
its LUT grid and judged on the rest.

What is fitted (farads, pfet in |V| axes, Vbs = 0):
    cgg: Cgg_total = +dQg_total/dVg     cgd: Cgd_total = -dQg_total/dVd  (>= 0, incl. overlap)
    from the LUT's charge-consistent arrays cgg_q / cgd_q (default source="charge"), because the
    transient gate current follows those to < 0.1 % while the op-point cgg + overlaps overstates
    them by up to 2 % (nfet_01v8) / 3.5 % (pfet_01v8_hvt) where current flows
    (reports/charge_check.json). source="op" fits the op-point totals cgg / cgd instead.
    cgb: Cgb_total = -dQg_total/dVb (>= 0, incl. overlap), the op-point array cgb for both sources
    (the charge sweep has no body axis). The pin-charge prediction needs it for a stacked device
    whose source moves while its body stays at the rail (recapo.pincap.predict).

Method: scipy RBFInterpolator, thin-plate spline kernel, no smoothing, linear polynomial tail, on
ln(C / fF) (positive quantities, relative bound, near-exponential Cgd decay along Vds at Vds ~ 0).
    * It interpolates the training points exactly, so the held-out points are the only honest
      measure of the fit; predictions downstream are made off the training sample.
    * The C-V surface is smooth but has a sharp knee at threshold and at Vds = Vdsat; a
      polyharmonic spline has no length-scale hyperparameter to tune (a GP or a net would), is
      deterministic, and its minimal-bending property keeps overshoot at the knees small.
    * Both axes are in volts on the same scale, so no input scaling is needed.
    Outside the LUT rectangle (|Vgs| -1.8 .. 2.4 V, |Vds| 0 .. 2.4 V) the fit refuses (ValueError)
    rather than extrapolate.

Sample: seed SEED, stratified, drawn without replacement from the 169 x 97 grid (|Vgs| -1.8 .. 2.4 V,
|Vds| 0 .. 2.4 V; see recapo.device.cv_lut): 60 % of the points with |Vds| <= 0.1 V and 25 % of the
rest (4394 of 16393 points, 27 %); the held-out set is every other grid point (11999). Why the band: at |Vds| < Vdsat, which is a few kT/q in weak inversion, Cgd
falls from its Vds = 0 value to its saturation value within ~0.05 V, i.e. on the scale of the grid
step, while elsewhere the surface changes over 0.1..0.3 V; a uniform 25 % sample leaves that edge
unresolved (held-out Cgd misses by up to 0.056 fF), the band sample resolves it. Stored in work/results/fit/<lut name>.npz (seed, flat indices
i_vgs * n_vds + i_vds of training and held-out points, and the points themselves); reports/cv_fit.json
gets the seed, sizes, a sha256 of the training indices and the held-out errors.

Bound (test and main): every held-out point within max(2 % of the local value, 0.02 fF), for Cgg,
Cgd and Cgb. The pin-charge prediction this feeds must land within max(5 %, 0.1 fF) of the bench; a
pin sees about two such devices, so 2 x 0.02 fF and 2 % leave more than half the budget for the bench itself.
"""
from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import pickle
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy
from scipy.interpolate import RBFInterpolator

from .. import atomic
from ..kit import reports_dir
from .cv_lut import LUT_VMAX, VGS_MIN, Lut, build_luts, cell_devices, load_lut, lut_path
from ..sim.runner import REPO, work_dir

SEED = 20250101
TRAIN_FRACTION = 0.25     # of the grid points with |Vds| > 0.1 V
BAND_COLS = 5             # |Vds| <= 0.1 V (grid columns 0..4) ...
BAND_FRACTION = 0.6       # ... sampled at 60 %
BOUND_REL = 0.02
BOUND_ABS = 0.02e-15      # F
GRID_TOL = 1e-9           # V, exact grid match for is_training_point
REPORT = REPO / "reports" / "cv_fit.json"
_SOURCES = {"charge": ("cgg_q", "cgd_q", "cgb"), "op": ("cgg", "cgd", "cgb")}
QUANTITIES = ("cgg", "cgd", "cgb")
_CODE = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def fit_path(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
             source: str = "charge") -> Path:
    name = lut_path(device, w, l, process, temp).stem
    return work_dir() / "results" / "fit" / f"{name}_{source}.npz"


def sample(n_vgs: int, n_vds: int, seed: int = SEED, fraction: float = TRAIN_FRACTION,
           band_cols: int = BAND_COLS, band_fraction: float = BAND_FRACTION) -> tuple[np.ndarray, np.ndarray]:
    """Flat indices (i_vgs * n_vds + i_vds) of the training sample and of the held-out rest.

    Stratified: band_fraction of the points with i_vds < band_cols, fraction of the others."""
    idx = np.arange(n_vgs * n_vds)
    band = idx % n_vds < band_cols
    rng = np.random.default_rng(seed)
    a = rng.choice(idx[band], size=int(round(band_fraction * band.sum())), replace=False)
    b = rng.choice(idx[~band], size=int(round(fraction * (~band).sum())), replace=False)
    train = np.sort(np.concatenate([a, b]))
    held = np.setdiff1d(idx, train)
    return train, held


def _points(lut: Lut, flat: np.ndarray) -> np.ndarray:
    n = len(lut.vds)
    return np.column_stack([lut.vgs[flat // n], lut.vds[flat % n]])


@dataclass
class Fit:
    device: str
    w: float
    l: float
    process: str
    temp: float
    source: str
    seed: int
    training_points: np.ndarray     # (N, 2): (|Vgs|, |Vds|) in V
    heldout_points: np.ndarray      # (M, 2)
    lut_hash: str                   # cv_sweep deck (12 hex)
    qg_hash: str                    # qg_sweep deck (12 hex)
    _f: RBFInterpolator = field(repr=False, default=None)   # columns: ln(C/fF) of QUANTITIES

    def caps(self, vgs, vds) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(Cgg, Cgd, Cgb) in F at (|Vgs|, |Vds|) V in one evaluation; arrays broadcast."""
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        if np.any(vgs < VGS_MIN - GRID_TOL) or np.any(vgs > LUT_VMAX + GRID_TOL) or \
           np.any(vds < -GRID_TOL) or np.any(vds > LUT_VMAX + GRID_TOL):
            raise ValueError(f"{self.device}: bias outside the fitted {VGS_MIN}..{LUT_VMAX} V x 0..{LUT_VMAX} V "
                             "(|Vgs|, |Vds|) rectangle")
        y = np.exp(self._f(np.column_stack([vgs.ravel(), vds.ravel()]))) * 1e-15
        return tuple(y[:, k].reshape(vgs.shape) for k in range(len(QUANTITIES)))

    def cgg(self, vgs, vds) -> np.ndarray:
        """Cgg_total in F at (|Vgs|, |Vds|) V; arrays broadcast."""
        return self.caps(vgs, vds)[0]

    def cgd(self, vgs, vds) -> np.ndarray:
        """Cgd_total = -dQg_total/dVd (>= 0, incl. overlap) in F."""
        return self.caps(vgs, vds)[1]

    def cgb(self, vgs, vds) -> np.ndarray:
        """Cgb_total = -dQg_total/dVb (>= 0, incl. overlap) in F, op-point (see module docstring)."""
        return self.caps(vgs, vds)[2]

    def is_training_point(self, vgs, vds) -> np.ndarray:
        """True where (vgs, vds) matches a training point within 1e-9 V on both axes."""
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        q = np.column_stack([vgs.ravel(), vds.ravel()])
        tp = self.training_points[np.argsort(self.training_points[:, 0], kind="stable")]
        # Candidates by |Vgs| from the sorted training points (a window twice the tolerance wide,
        # so rounding cannot drop one), then the exact test on both axes for those only: the
        # all-pairs comparison cost a quarter of a cell's prediction time.
        lo = np.searchsorted(tp[:, 0], q[:, 0] - 2 * GRID_TOL, "left")
        hi = np.searchsorted(tp[:, 0], q[:, 0] + 2 * GRID_TOL, "right")
        out = np.zeros(len(q), bool)
        for i in np.flatnonzero(hi > lo):
            c = tp[lo[i]:hi[i]]
            out[i] = bool(np.any((np.abs(q[i, 0] - c[:, 0]) <= GRID_TOL) & (np.abs(q[i, 1] - c[:, 1]) <= GRID_TOL)))
        return out.reshape(vgs.shape)


def heldout_ok(pred: np.ndarray, ref: np.ndarray) -> np.ndarray:
    """The held-out bound per point: |pred - ref| <= max(BOUND_REL * |ref|, BOUND_ABS)."""
    return np.abs(pred - ref) <= np.maximum(BOUND_REL * np.abs(ref), BOUND_ABS)


def _rbf(points: np.ndarray, values_F: np.ndarray) -> RBFInterpolator:
    # ln(C / fF): the capacitances are positive, the bound is relative, and Cgd decays roughly
    # exponentially with Vds at the Vds = 0 edge.
    if np.any(values_F <= 0):
        raise ValueError("cannot fit ln C of a non-positive capacitance")
    return RBFInterpolator(points, np.log(values_F * 1e15), kernel="thin_plate_spline", smoothing=0.0, degree=1)


def train(lut: Lut, source: str = "charge", seed: int = SEED) -> tuple[Fit, dict]:
    if source not in _SOURCES:
        raise ValueError(f"source must be one of {sorted(_SOURCES)}")
    tr, held = sample(len(lut.vgs), len(lut.vds), seed)
    ptr, phe = _points(lut, tr), _points(lut, held)
    # One interpolator for the three quantities: same centres, kernel and (exact) interpolation
    # condition, so it equals three separate fits, at a third of the evaluation cost.
    z = np.column_stack([getattr(lut, arr).ravel() for arr in _SOURCES[source]])
    f = _rbf(ptr, z[tr])
    pred_all = np.exp(f(phe)) * 1e-15
    stats = {}
    for c, (name, arr) in enumerate(zip(QUANTITIES, _SOURCES[source])):
        pred, ref = pred_all[:, c], z[held, c]
        err = pred - ref
        rel = np.abs(err) / np.abs(ref)
        bound = np.maximum(BOUND_REL * np.abs(ref), BOUND_ABS)
        k = int(np.argmax(np.abs(err) / bound))
        stats[name] = {
            "lut_array": arr,
            "heldout_worst_rel_pct": float(rel.max() * 100),
            "heldout_median_rel_pct": float(np.median(rel) * 100),
            "heldout_worst_abs_fF": float(np.abs(err).max() * 1e15),
            "heldout_median_abs_fF": float(np.median(np.abs(err)) * 1e15),
            "worst_ratio_to_bound": float(np.abs(err[k]) / bound[k]),
            "worst_ratio_at": {"vgs_V": float(phe[k, 0]), "vds_V": float(phe[k, 1]),
                               "err_fF": float(err[k] * 1e15), "value_fF": float(ref[k] * 1e15)},
            "pass": bool(np.all(heldout_ok(pred, ref))),
        }
    fit = Fit(lut.device, lut.w, lut.l, lut.process, lut.temp, source, seed, ptr, phe,
              lut.hash12, lut.qg_deck_hash[:12], f)
    return fit, stats


def sample_hash(train_idx: np.ndarray) -> str:
    return hashlib.sha256(np.asarray(train_idx, np.int64).tobytes()).hexdigest()[:16]


def save(fit: Fit, stats: dict, lut: Lut) -> Path:
    n = len(lut.vds)
    tr, held = sample(len(lut.vgs), n, fit.seed)
    p = fit_path(fit.device, fit.w, fit.l, fit.process, fit.temp, fit.source)
    atomic.savez(p, {"seed": np.array(fit.seed), "train_idx": tr, "heldout_idx": held,
                      "training_points": fit.training_points, "heldout_points": fit.heldout_points,
                      "stats": np.array(json.dumps(stats)),
                      "meta": np.array(json.dumps({"lut_deck": lut.deck_hash, "qg_deck": lut.qg_deck_hash,
                                                   "source": fit.source, "units": "V, F",
                                                   "index": "i_vgs * n_vds + i_vds, n_vds = %d" % n}))})
    return p


def _trained(lut: Lut, source: str) -> tuple[Fit, dict]:
    """train(lut, source), kept in work/fits/ by the LUT's deck hashes, the seed, this module's
    text and the NumPy/SciPy versions: the test stages ask for the same fits from many processes
    (one per cell and corner), and each trained its own. One process trains a given fit while the
    others wait on its lock, then read it."""
    key = hashlib.sha256("\0".join([lut.deck_hash, lut.qg_deck_hash, source, str(SEED), _CODE,
                                     np.__version__, scipy.__version__]).encode()).hexdigest()[:24]
    p = work_dir() / "fits" / f"{lut.hash12}_{source}_{key}.pkl"
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p.with_suffix(".lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if p.is_file():
            return pickle.loads(p.read_bytes())
        fit, stats = train(lut, source)
        atomic._write(p, "wb", lambda f: pickle.dump((fit, stats), f))
        return fit, stats


@functools.lru_cache(maxsize=64)
def _load(device: str, w: float, l: float, process: str, temp: float, source: str) -> Fit:
    lut = load_lut(device, w, l, process, temp)
    fit, stats = _trained(lut, source)
    p = fit_path(device, w, l, process, temp, source)
    if p.is_file():
        with np.load(p, allow_pickle=False) as z:
            same = int(z["seed"]) == fit.seed and np.array_equal(z["training_points"], fit.training_points)
        if not same:
            save(fit, stats, lut)
    else:
        save(fit, stats, lut)
    return fit


def load_fit(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
             source: str = "charge") -> Fit:
    """The fit for one device (building its LUT via the cached runner if needed)."""
    return _load(device.removeprefix("sky130_fd_pr__"), float(w), float(l), process, float(temp), source)


def main(argv: list[str] | None = None) -> int:
    luts = build_luts(cell_devices())
    out = {"corner": "tt_025C_1v80", "process": "tt", "temp_C": 25.0,
           "units": {"V": "V", "abs": "fF", "rel": "%"},
           "method": "scipy RBFInterpolator thin_plate_spline on ln(C/fF), smoothing 0, degree 1",
           "seed": SEED, "train_fraction": TRAIN_FRACTION, "band_vds_max_V": 0.1,
           "band_fraction": BAND_FRACTION,
           "bound": f"max({BOUND_REL * 100:g} % of local value, {BOUND_ABS * 1e15:g} fF) at every held-out point",
           "devices": {}}
    ok = True
    for lut in luts:
        tr, held = sample(len(lut.vgs), len(lut.vds))
        dev = {"deck": {"cv_sweep": lut.hash12, "qg_sweep": lut.qg_deck_hash[:12]},
               "grid_points": int(lut.vgs.size * lut.vds.size), "train_size": int(len(tr)), "heldout_size": int(len(held)),
               "sample_sha256_16": sample_hash(tr),
               "sample_file": str(fit_path(lut.device, lut.w, lut.l).relative_to(work_dir().parent))
               if work_dir().parent in fit_path(lut.device, lut.w, lut.l).parents else
               str(fit_path(lut.device, lut.w, lut.l))}
        for source in ("charge", "op"):
            fit, stats = train(lut, source)
            save(fit, stats, lut)
            dev[source] = stats
            if source == "charge":
                ok &= all(s["pass"] for s in stats.values())
            for q, s in stats.items():
                print(f"{lut.device} W={lut.w:g} L={lut.l:g} tt 25C [{lut.hash12}/{lut.qg_deck_hash[:12]}] "
                      f"{source} {q}: held-out worst {s['heldout_worst_rel_pct']:.3f} % / "
                      f"{s['heldout_worst_abs_fF']:.5f} fF, median {s['heldout_median_rel_pct']:.4f} % / "
                      f"{s['heldout_median_abs_fF']:.6f} fF, {s['worst_ratio_to_bound']:.2f} of bound")
        out["devices"][f"{lut.device}_w{lut.w:g}_l{lut.l:g}"] = dev
    out["pass"] = bool(ok)
    atomic.write_json(reports_dir() / REPORT.name, out, sig=6)
    if not ok:
        print("cv_fit: held-out error above the bound (source=charge)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
