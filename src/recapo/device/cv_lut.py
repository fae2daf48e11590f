"""Device C-V look-up table: gate capacitances of one device over |Vgs| x |Vds| (deck cv_sweep).

Axes and polarity
    vgs, vds are s*Vgs, s*Vds in volts (s = +1 nfet, -1 pfet: the "|V|" frame, source = the lower
    channel end of an nfet, the higher of a pfet) on a uniform grid (step 0.025 V by default).
    For a pfet the deck applies every bias negated (source at ground), so the same axes hold.
    Two ranges (RANGES):
      * "lut" (default): vgs -1.8 .. 2.4 V, vds 0 .. 2.4 V (169 x 97 points): every bias the
        pin-charge prediction integrates through. Negative vgs is an off device whose channel ends
        both sit beyond its gate (fa_1 at 1.8 V: an nfet with gate low between a stack node
        charged to Vdd and another node reaches -0.78 V); above 1.8 V: floating stack nodes that
        the gate edge couples beyond the rails (fa_1 at 1.8 V: |Vds| up to 2.12 V, nodes down to
        -0.45 V). The 01v8 models are valid there (the ff corner itself runs at 1.95 V).
      * "square": vgs, vds 0 .. 1.8 V (73 x 73), the charge cross-check's grid
        (recapo.device.charge_check); its decks are those of the spine, byte for byte.
    Body: Vbs = 0 unless a Vbs is given (nfet-like sign: body voltage = sign * vbs, so vbs < 0 is
    reverse body bias for both polarities).

Sign convention (all arrays in farads, indexed [i_vgs, i_vds])
    What ngspice 45 prints for BSIM4 (checked on this kit, see tests/test_cv_lut.py):
      * cgg = +dQg/dVg (intrinsic, >= 0);
      * cgs, cgd, cgb = +dQg/dVs, +dQg/dVd, +dQg/dVb (intrinsic), i.e. normally <= 0, and the
        gate row sums to zero: cgg + cgs + cgd + cgb = 0 to < 1e-23 F (charge neutrality of the
        gate row; measured 1.4e-24 F nfet, 6e-24 F pfet_01v8_hvt, against ~1e-15 F terms). ngspice's
        BSIM4 sets cgs = -(cgg + cgd + cgb), so this pins down our signs, not the physics.
        Note: at Vds = 0 the printed cgs and cgd differ (BSIM4 capMod 2 is not Gummel-symmetric
        there); the charge sweep's -dqg/dVd agrees with cgd only to ~3 % at that edge.
        The same signs are printed for the pfets (the deck's negated biases do not flip them,
        since dQg/dVx is invariant under Q -> -Q, V -> -V).
      * cgso, cgdo, cgbo = the overlap capacitances of the instance (>= 0, bias independent
        here because the kit sets cgsl = cgdl = 0).
    Stored TOTALS (intrinsic + overlap), all >= 0 in normal operation:
        cgg = Cgg_total = cgg + cgso + cgdo + cgbo                (= +dQg_total/dVg)
        cgs = Cgs_total = -cgs + cgso                              (= -dQg_total/dVs)
        cgd = Cgd_total = -cgd + cgdo                              (= -dQg_total/dVd)
        cgb = Cgb_total = -cgb + cgbo                              (= -dQg_total/dVb)
    so that Cgg_total = Cgs_total + Cgd_total + Cgb_total (gate-row neutrality, checked on load).
    The intrinsic ngspice values are kept too (cgg_i, cgs_i, cgd_i, cgb_i, ngspice signs) for the
    charge cross-check (recapo.charge_check), which compares cgg_i with d(qg)/dVg.

Charge-consistent totals (deck qg_sweep, same grid, same model load count: one)
    BSIM4's `qg` is the intrinsic gate charge; for the pfets ngspice prints it in the n-equivalent
    frame (it rises with |Vgs|), so it is used unflipped. With the overlap charges
    cgso*(Vg-Vs) + cgdo*(Vg-Vd) + cgbo*(Vg-Vb):
        cgg_q = dqg/dVgs + cgso + cgdo + cgbo        (= +dQg_total/dVg)
        cgd_q = -dqg/dVds + cgdo                     (= -dQg_total/dVd)
    by second-order finite differences on the 0.025 V grid (centred inside, one-sided at the
    grid edges). Why both: on this kit the op-point cgg exceeds dqg/dVg wherever drain current
    flows (up to 2.0 % of the total for nfet_01v8 W=0.65, 3.5 % for pfet_01v8_hvt W=1, both at
    high |Vgs| and |Vds|; 0.0004 fF at Vds = 0), while the gate current of a transient ramp, i.e.
    what a circuit sees, follows cgg_q to 0.05 % (reports/charge_check.json). Gate-charge
    predictions should therefore use cgg_q / cgd_q (recapo.cv_fit does).

Results: work/results/lut/<device>_w<W>_l<L>_<process>_<T>[_vbs<V>].npz, written atomically.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import atomic
from .. import kit as _kit
from ..sim.runner import Deck, SimError, make_deck, run_all, work_dir

VMAX = 1.8          # V, nominal Vdd: the top of the charge check's square
# (vgs min, vgs max, vds max) in V. "lut": the gate a full Vdd below both channel ends .. nodes
# coupled 0.6 V beyond the rails.
RANGES = {"lut": (-1.8, 2.4, 2.4), "square": (0.0, VMAX, VMAX)}
VGS_MIN, LUT_VMAX = RANGES["lut"][0], RANGES["lut"][2]
STEP = 0.025        # V, <= 0.05 V as the issue asks
# The spine pair: the widths sky130_fd_sc_hd__a221oi_1 uses, L = 0.15 um (the charge check's devices).
SPINE = [("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)]
_COLS = ["cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "vg", "vd"]
# Gate-row neutrality of the stored totals: the intrinsic row cancels to ~1e-23 F, overlaps
# enter both sides identically, so anything above 1e-21 F (1e-6 fF) is a bookkeeping error.
NEUTRALITY_TOL = 1e-21


def _tag(x: float) -> str:
    s = f"{x:g}"
    return s.replace("-", "n")


def _temp_tag(t: float) -> str:
    return ("n" if t < 0 else "") + f"{abs(t):g}"


def lut_path(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
             vbs: float = 0.0, rng: str = "lut") -> Path:
    device = device.removeprefix("sky130_fd_pr__")
    name = f"{device}_w{_tag(w)}_l{_tag(l)}_{process}_{_temp_tag(temp)}"
    if vbs != 0.0:
        name += f"_vbs{_tag(vbs)}"
    if rng != "lut":
        name += f"_{rng}"
    return work_dir() / "results" / "lut" / f"{name}.npz"


def _validate(device: str, w: float, l: float, process: str, step: float) -> tuple[str, int]:
    device = device.removeprefix("sky130_fd_pr__")
    pol, _ = _kit.device(device)          # unknown device -> KitError
    _kit.check_wl(device, w, l)           # W/L outside the model bins -> KitError
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise _kit.KitError(f"unknown process section {process!r}")
    if not (0 < step <= 0.05):
        raise ValueError(f"step {step} V: the LUT needs 0 < step <= 0.05 V")
    return device, (1 if pol == "n" else -1)


def _sweep_deck(template: str, device: str, w: float, l: float, process: str, temp: float,
                vbs: float, step: float, rng: str, **extra) -> Deck:
    device, sgn = _validate(device, w, l, process, step)
    vgmin, vgmax, vdmax = RANGES[rng]
    tag = "" if rng == "square" else f"/{rng}"   # the square's names (and texts) are the spine's
    return make_deck(f"{template}/{device}/w{w:g}/l{l:g}/{process}/{temp:g}C/vbs{vbs:g}{tag}", template,
                     model_lib=str(_kit.kit().model_lib), process=process, temp=float(temp),
                     device=device, w=float(w), l=float(l), vbs=float(vbs),
                     vbs_signed=float(sgn * vbs), sgn=sgn, vgmin=float(vgmin), vgmax=float(vgmax),
                     vdmax=float(vdmax), step=float(step), **extra)


def lut_deck(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
             vbs: float = 0.0, step: float = STEP, rng: str = "lut") -> Deck:
    return _sweep_deck("cv_sweep", device, w, l, process, temp, vbs, step, rng)


def qg_deck(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
            vbs: float = 0.0, step: float = STEP, rng: str = "lut") -> Deck:
    return _sweep_deck("qg_sweep", device, w, l, process, temp, vbs, step, rng, dstep=float(step))


def axes(step: float = STEP, rng: str = "lut") -> tuple[np.ndarray, np.ndarray]:
    """The (vgs, vds) grids of a range."""
    vgmin, vgmax, vdmax = RANGES[rng]
    return grid(step, vgmax, vgmin), grid(step, vdmax)


def parse_qg(deck: Deck, arr: np.ndarray, step: float = STEP, rng: str = "lut") -> np.ndarray:
    """qg.dat -> intrinsic gate charge [i_vgs, i_vds] in C, n-equivalent frame (see docstring)."""
    gg, gd = axes(step, rng)
    ng, nd = len(gg), len(gd)
    if arr.shape != (ng * nd, 6):
        raise SimError(deck, f"qg.dat shape {arr.shape}, expected ({ng * nd}, 6)")
    y = arr[:, 1::2]
    vg, vd = y[:, 1].reshape(nd, ng).T, y[:, 2].reshape(nd, ng).T
    if np.max(np.abs(vg - gg[:, None])) > 1e-6 or np.max(np.abs(vd - gd[None, :])) > 1e-6:
        raise SimError(deck, "qg.dat bias columns do not match the sweep grid")
    return y[:, 0].reshape(nd, ng).T.copy()


def grid(step: float = STEP, vmax: float = VMAX, vmin: float = 0.0) -> np.ndarray:
    """vmin .. vmax in steps of step (the Vds axis; with vmin = VGS_MIN the Vgs axis)."""
    n = int(round((vmax - vmin) / step)) + 1
    return np.round(vmin + np.arange(n) * step, 9)


def _parse(deck: Deck, arr: np.ndarray, step: float, rng: str) -> dict:
    if arr.shape[1] != 2 * len(_COLS):
        raise SimError(deck, f"cv.dat has {arr.shape[1]} columns, expected {2 * len(_COLS)}")
    y = arr[:, 1::2]
    c = {k: y[:, i] for i, k in enumerate(_COLS)}
    gg, gd = axes(step, rng)
    ng, nd = len(gg), len(gd)
    if len(arr) != ng * nd:
        raise SimError(deck, f"cv.dat has {len(arr)} rows, expected {ng}x{nd} (grid endpoint lost?)")
    # Rows: Vd outer, Vg inner -> reshape (vd, vg) and transpose to [i_vgs, i_vds].
    out = {k: v.reshape(nd, ng).T.copy() for k, v in c.items()}
    if np.max(np.abs(out["vg"] - gg[:, None])) > 1e-6 or np.max(np.abs(out["vd"] - gd[None, :])) > 1e-6:
        raise SimError(deck, "cv.dat bias columns do not match the sweep grid")
    return out


@dataclass
class Lut:
    device: str
    w: float
    l: float
    process: str
    temp: float
    vbs: float
    vgs: np.ndarray      # V, s*Vgs grid (RANGES)
    vds: np.ndarray      # V, s*Vds grid, from 0
    cgg: np.ndarray      # F, Cgg_total  [i_vgs, i_vds]
    cgs: np.ndarray      # F, Cgs_total = -dQg/dVs (with overlap)
    cgd: np.ndarray      # F, Cgd_total = -dQg/dVd (with overlap)
    cgb: np.ndarray      # F, Cgb_total = -dQg/dVb (with overlap)
    cgg_i: np.ndarray    # F, ngspice intrinsic values, ngspice signs (see module docstring)
    cgs_i: np.ndarray
    cgd_i: np.ndarray
    cgb_i: np.ndarray
    cgso: np.ndarray
    cgdo: np.ndarray
    cgbo: np.ndarray
    qg: np.ndarray       # C, intrinsic gate charge (qg_sweep), n-equivalent frame
    cgg_q: np.ndarray    # F, charge-consistent Cgg_total = dQg_total/dVg
    cgd_q: np.ndarray    # F, charge-consistent Cgd_total = -dQg_total/dVd
    deck_hash: str       # full sha256 of the cv_sweep deck
    qg_deck_hash: str    # full sha256 of the qg_sweep deck

    @property
    def hash12(self) -> str:
        return self.deck_hash[:12]

    def index(self, vgs: float, vds: float) -> tuple[int, int]:
        """Grid indices [i_vgs, i_vds] of a grid point (volts)."""
        i, j = int(np.argmin(np.abs(self.vgs - vgs))), int(np.argmin(np.abs(self.vds - vds)))
        if abs(self.vgs[i] - vgs) > 1e-9 or abs(self.vds[j] - vds) > 1e-9:
            raise ValueError(f"({vgs}, {vds}) V is not a grid point")
        return i, j


def _totals(r: dict) -> dict:
    tot = {
        "cgg": r["cgg"] + r["cgso"] + r["cgdo"] + r["cgbo"],
        "cgs": -r["cgs"] + r["cgso"],
        "cgd": -r["cgd"] + r["cgdo"],
        "cgb": -r["cgb"] + r["cgbo"],
    }
    return tot


def check_neutrality(lut: "Lut") -> float:
    """Worst |Cgg - (Cgs + Cgd + Cgb)| in F; raises if above NEUTRALITY_TOL."""
    err = float(np.max(np.abs(lut.cgg - (lut.cgs + lut.cgd + lut.cgb))))
    if err > NEUTRALITY_TOL:
        raise ValueError(f"{lut.device} [{lut.hash12}]: gate row not neutral, worst {err:.3e} F")
    return err


def build_luts(specs: list[tuple], process: str = "tt", temp: float = 25.0,
               vbs_list: tuple[float, ...] = (0.0,), step: float = STEP, rng: str = "lut") -> list[Lut]:
    """specs: [(device, w, l), ...]; one deck per (device, W, L, Vbs), run in parallel (cached)."""
    jobs = []
    for dev, w, l in specs:
        for vbs in vbs_list:
            jobs.append((dev.removeprefix("sky130_fd_pr__"), float(w), float(l), float(vbs),
                         lut_deck(dev, w, l, process, temp, vbs, step, rng),
                         qg_deck(dev, w, l, process, temp, vbs, step, rng)))
    results = run_all([d for j in jobs for d in j[-2:]])
    luts = []
    for k, (dev, w, l, vbs, deck, qdeck) in enumerate(jobs):
        res, qres = results[2 * k], results[2 * k + 1]
        raw = _parse(deck, res["data"]["cv.dat"], step, rng)
        tot = _totals(raw)
        gg, gd = axes(step, rng)
        qg = parse_qg(qdeck, qres["data"]["qg.dat"], step, rng)
        cgg_q = np.gradient(qg, step, axis=0, edge_order=2) + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
        cgd_q = -np.gradient(qg, step, axis=1, edge_order=2) + raw["cgdo"]
        arrays = {**tot, "vgs": gg, "vds": gd, "qg": qg, "cgg_q": cgg_q, "cgd_q": cgd_q,
                  **{f"{k}_i": raw[k] for k in ("cgg", "cgs", "cgd", "cgb")},
                  "cgso": raw["cgso"], "cgdo": raw["cgdo"], "cgbo": raw["cgbo"],
                  "meta": np.array(json.dumps({"device": dev, "w": w, "l": l, "process": process,
                                               "temp": float(temp), "vbs": vbs, "units": "F, V", "range": rng,
                                               "deck_hash": deck.hash, "qg_deck_hash": qdeck.hash}))}
        atomic.savez(lut_path(dev, w, l, process, temp, vbs, rng), arrays)
        luts.append(load_lut(dev, w, l, process, temp, vbs, rng))
    return luts


def build_lut(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
              vbs: float = 0.0, step: float = STEP, rng: str = "lut") -> Lut:
    return build_luts([(device, w, l)], process, temp, (vbs,), step, rng)[0]


def load_lut(device: str, w: float, l: float, process: str = "tt", temp: float = 25.0,
             vbs: float = 0.0, rng: str = "lut") -> Lut:
    """Load a LUT; builds it (ngspice via the cached runner) if its file is missing or was made
    by another deck than today's."""
    device, _ = _validate(device, w, l, process, STEP)
    p = lut_path(device, w, l, process, temp, vbs, rng)
    want = lut_deck(device, w, l, process, temp, vbs, STEP, rng).hash
    if p.is_file():
        with np.load(p, allow_pickle=False) as z:
            stale = json.loads(str(z["meta"]))["deck_hash"] != want
    if not p.is_file() or stale:
        return build_lut(device, w, l, process, temp, vbs, STEP, rng)
    with np.load(p, allow_pickle=False) as z:
        meta = json.loads(str(z["meta"]))
        lut = Lut(device=device, w=float(w), l=float(l), process=process, temp=float(temp),
                  vbs=float(vbs), deck_hash=meta["deck_hash"], qg_deck_hash=meta["qg_deck_hash"],
                  **{k: z[k] for k in ("vgs", "vds", "cgg", "cgs", "cgd", "cgb", "cgg_i", "cgs_i",
                                       "cgd_i", "cgb_i", "cgso", "cgdo", "cgbo", "qg", "cgg_q",
                                       "cgd_q")})
    check_neutrality(lut)
    return lut


def cell_devices(cells=None) -> list[tuple[str, float, float]]:
    """Every (device, W, L) the cells' schematic netlists use (default: the combinational default
    cells, whose pin charge the prediction covers), sorted: the LUTs and fits the prediction needs."""
    from ..cell.model import COMBINATIONAL_CELLS, cell
    out = {(d.device, round(d.w, 6), round(d.l, 6))
           for c in (cells or COMBINATIONAL_CELLS) for d in cell(c).netlist().devices}
    return sorted(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--device", action="append", help="device:W:L (um); default: every device of the default cells")
    ap.add_argument("--process", default="tt")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--vbs", type=float, action="append", help="extra Vbs values (V); 0 always")
    a = ap.parse_args(argv)
    specs = cell_devices()
    if a.device:
        specs = []
        for s in a.device:
            d, w, l = s.split(":")
            specs.append((d, float(w), float(l)))
    vbs = tuple(sorted({0.0, *(a.vbs or [])}))
    for lut in build_luts(specs, a.process, a.temp, vbs):
        i = lut.index(1.8, 0.0)
        print(f"{lut.device} W={lut.w:g} L={lut.l:g} {lut.process} {lut.temp:g}C vbs={lut.vbs:g} "
              f"[{lut.hash12}]: Cgg_total(1.8,0) = {lut.cgg[i] * 1e15:.4f} fF, "
              f"range {lut.cgg.min() * 1e15:.4f}..{lut.cgg.max() * 1e15:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
