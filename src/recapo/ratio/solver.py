"""Wp/Wn ratio of an inverter for equal output rise and fall time (CMOS Digital Cells and VLSI Circuits Design for Ultra-Low Voltage Operation, section 3).

Bench (decks/ratio_fo4.sp): ideal source -> fixed two-inverter buffer -> the inverter under test
(nfet_01v8 / pfet_01v8, L = 0.15 um) -> FO4 load of four identical copies of it. trise/tfall are
the 20-80 % output transition times, with the slew thresholds read from the shipped tt_025C_1v80
header (slew_lower/upper_threshold_pct_rise/fall).

Fixed drive stage: two identical inverters, each Wp = BUF_X * Wmin = 3.36 um and Wn = Wp / BUF_R
= 215.04 um (BUF_R = 1/64, BUF_X = 8), L = 0.15 um; the same at every supply and every R (it is
the thesis' fixed buffer, so every R sees the same driver).
Why n-heavy: at 0.2 V both devices are sub-threshold and pfet_01v8 is far stronger per um than
nfet_01v8, so the static low level of an inverter (the on nfet against the off pfet's leakage)
stays well above ground unless the nfet is much wider. The p-heavy buffer used before (Wn 0.84 /
Wp 1.68 um) left the DUT input low at 56 mV = 28 % of 0.2 V, which kept the DUT pull-up partly on
and slowed its rise: a bench artefact. Static levels of a two-stage chain with Wp = 0.42 um
(op, tt 25 C, 0.2 V, low / high end): R_buf 1/8: 2.52 / 199.89 mV, 1/32: 1.93 / 199.93 mV (inside
the 2 mV band by a hair), 1/64: 0.95 / 199.91 mV, 1/128: 0.47 / 199.87 mV; at 1.8 V every chain
sits within 1 nV of each rail. 1/64 is the mildest ratio with a 2x margin; the ratio is kept no
more extreme than that because an n-heavy stage is slow to rise at 1.8 V (its 1/R_buf times wider
nfet loads its own output), so the DUT input rise grows with 1/R_buf (1.8 V, at the answer,
BUF_X = 1: 1/128 -> 437 ps, 1/64 -> 234 ps; BUF_X = 8, 1/64: 203 ps rise / 147 ps fall). BUF_X = 8 makes the stage strong against its load, the DUT,
whose gate spans 0.84 to 27 um over the bracket, so the input edges hardly vary with R. With
BUF_X = 1, 4, 8, 16 (BUF_R 1/128) the 1.8 V answer was 1.867, 2.039, 2.101, 2.106: it settles as
the stage outgrows its load, which is what a fixed buffer should do.
The deck checks this at every point: the DUT input must sit within RAIL_PCT of both rails at the
same instants as the output (the time unit grows until it does); if on the last try it does not,
the deck prints a "bench failure" line and withholds va_lo0/va_hi/va_lo1 (declared *@meas), and
this module raises SimError naming the deck: a bench failure is never a finding.

Bracket low end 1/512 (Wn = 215 um, inside the nfet bins): with the input on the rails, the
0.2 V DUT balances near R = 1/130, so the former floor of 1/64 left it outside; between about
1/30 and 1 the 0.2 V DUT's own output low sits 1.1-1.4 % of the supply above ground (measured
with its input within 0.1 % of both rails), so those points are rail failures of the DUT.

Sizing: R = Wp/Wn always (CMOS Digital Cells and VLSI Circuits Design for Ultra-Low Voltage Operation, section 3). The smaller device sits at the base width
W0 = X * Wmin (Wmin of the L = 0.15 um bins) and the other one grows:
    R >= 1:  Wn = W0,      Wp = R * W0
    R <  1:  Wp = W0,      Wn = W0 / R
so R < 1 (a stronger nfet) is reached without going below the bin minimum. The grown width is
rounded to W_GRID so deck text (and hash) is reproducible; the R reported is Wp/Wn of the deck.
The bracket is clamped so both widths stay inside the model bins (kit.check_wl).

Solver: f(R) = ln(trise / tfall) decreases with R (a relatively wider pfet pulls up faster).
The bracket ends and R = 1 (where the sizing rule switches side) are evaluated first; the
sub-bracket [R_lo, 1] or [1, R_hi] with a sign change is then refined by regula falsi with the
Illinois modification in u = ln R (ln/ln makes f close to linear), bounded by an iteration count
(MAXITER new decks after the first three points). It stops when |f| <= FTOL (trise/tfall within
exp(+-FTOL) of 1) or when the bracket is narrower than XTOL (relative, in R). Splitting at R = 1
also keeps each refinement inside one sizing rule.

If no evaluated pair changes sign but a settling point neighbours one whose output never reaches
a rail, the edge between them is bisected in ln R (at most NEDGE decks), since a root may lie just
inside the settling region; a sign change found there is then refined as above.

Outcomes that are results, not exceptions ("findings"): no sign change over the evaluated
points; a point whose inverter output never settles within RAIL_PCT of both rails (the deck
says so; the finding quotes that deck and the levels it printed); the iteration count exhausted.
Any other deck failure (convergence, missing output, DUT input off a rail) is an error naming the
deck, and a rail failure inside a sign-change bracket is an error too. solve() returns a finding
as a result; `python -m recapo.ratio.solver` writes it to the report and then exits 1 with a
one-line cause per corner that has no ratio (both corners balance, so a finding there is a failed
stage, never a pass), and exits 1 with the cause, writing no report, when a solve cannot run.

Rail-failure records: the runner caches only good runs, so a deck that ran cleanly but whose
output never reached a rail would be rerun on every main(). That outcome is a measured result of
this bench, so it is recorded here (not in the runner) in work/results/ratio/fail_<deck hash>.json,
keyed by the full deck hash (which covers deck text, model lib and ngspice version) and written
atomically (temp file + os.replace). Delete the folder to re-measure.

One deck per R (cached by hash). Several R per deck with `alter` would be cheaper, but altering
w after parsing does not re-select the BSIM model bin, and sky130 bins split at W = 0.55, 1, 3,
5, 7 um, so every R gets its own netlist.
"""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import atomic
from ..sim import runner
from ..kit import KitError, bins, check_wl, corner, pdk_root, reports_dir
from ..liberty.header import header

CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
NDEV, PDEV = "nfet_01v8", "pfet_01v8"
L = 0.15          # um
X = 1             # transistor strength of the DUT: the smaller device is X * Wmin
BUF_R = 1 / 64    # fixed buffer stages: Wp = BUF_X * Wmin, Wn = Wp / BUF_R (n-heavy, see docstring)
BUF_X = 8
BUF_STAGES = 2    # fixed in the deck (Xb1, Xb2): an even count keeps the DUT input in phase
R_BRACKET = (1 / 512, 8.0)   # 1/512: Wn = 215 um; the 0.2 V root lies near 1/130
MAXITER = 12
FTOL = 0.005      # |ln(trise/tfall)| at the answer: trise/tfall within 0.5 % of 1
XTOL = 0.002      # relative bracket width in R
W_GRID = 1e-4     # um; the grown width is rounded so deck text (and hash) is reproducible
# Time-scale rule of the deck: tunit starts at TU0 and grows by TU_GROW until the output settles
# within RAIL_PCT of both rails, at most NTRIES times (1 ps .. 4^13 ps = 67 us; half period 200 tunit).
TU0, TU_GROW, NTRIES, RAIL_PCT = 1e-12, 4, 14, 1.0
NEDGE = 6         # decks to locate the edge of the rail-settling region when an end does not settle
RAIL_FAIL_MARK = "ratio_fo4: DUT output did not reach both rails"
# Levels of a rail failure's last try (deck .meas): the DUT output high/low/high and its input
# low/high/low at the same instants. All are measured values a finding quotes: none may be missing.
RAIL_LEVELS = ("yh0", "yl", "yh1", "ya_lo0", "ya_hi", "ya_lo")
BENCH_FAIL_MARK = "ratio_fo4: bench failure"


def buffer_widths() -> tuple[float, float]:
    """(Wn, Wp) in um of each fixed buffer stage; the same at every supply and every R."""
    wbp = _grid(BUF_X * wmin(PDEV))
    wbn = _grid(wbp / BUF_R)
    check_wl(NDEV, wbn, L)
    check_wl(PDEV, wbp, L)
    return wbn, wbp


class RatioError(RuntimeError):
    pass


def wmin(dev: str) -> float:
    return min(b.wmin for b in bins(dev) if b.lmin - 1e-9 <= L < b.lmax + 1e-9)


def wmax(dev: str) -> float:
    return max(b.wmax for b in bins(dev) if b.lmin - 1e-9 <= L < b.lmax + 1e-9)


def base_width(x: int = X) -> float:
    # Both devices share Wmin = 0.42 um in sky130A; take the larger so both are inside their bins.
    return round(x * max(wmin(NDEV), wmin(PDEV)), 6)


def _grid(w: float) -> float:
    return round(round(w / W_GRID) * W_GRID, 6)


def widths(R: float, base: float) -> tuple[float, float]:
    """(Wn, Wp) in um for R = Wp/Wn: the smaller device at `base`, the other grown."""
    if R >= 1:
        wn, wp = base, _grid(R * base)
    else:
        wn, wp = _grid(base / R), base
    check_wl(NDEV, wn, L)
    check_wl(PDEV, wp, L)
    return wn, wp


def thresholds() -> dict:
    h = header()
    names = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    missing = [n for n in names if n not in h.thresholds]
    if missing:
        # the bench's measurement levels: without them there is nothing to measure
        raise RatioError(f"shipped header {h.source} has no {', '.join(missing)}")
    th = {n: float(h.pct(n)) for n in names}
    # The deck measures both edges with one pair of levels; a library with different rise and
    # fall thresholds would need two pairs, so say so instead of picking one.
    if (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) != \
            (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]):
        raise RatioError(f"rise and fall slew thresholds differ in the shipped header: {th}")
    return th


@dataclass
class Point:
    R: float
    wn_um: float
    wp_um: float
    deck: str                   # hash12
    name: str
    trise_s: float | None = None
    tfall_s: float | None = None
    tin_rise_s: float | None = None   # DUT input 20-80 % transitions (what the fixed stage delivers)
    tin_fall_s: float | None = None
    f: float | None = None      # ln(trise/tfall)
    tunit_s: float | None = None
    tries: int | None = None
    failed: str | None = None   # SimError text when the inverter did not reach both rails
    levels_V: dict = field(default_factory=dict)


def _deck(cname: str, wn: float, wp: float, tu0: float) -> runner.Deck:
    th = thresholds()
    wbn, wbp = buffer_widths()
    return runner.make_deck(
        f"ratio_fo4/{cname}/wn{wn:g}/wp{wp:g}/tu{tu0:g}", "ratio_fo4", cname,
        wn=wn, wp=wp, l=L, wbn=wbn, wbp=wbp, tu0=tu0, tu_grow=TU_GROW,
        ntries=NTRIES, rail_pct=RAIL_PCT,
        lo_pct=th["slew_lower_threshold_pct_rise"], hi_pct=th["slew_upper_threshold_pct_rise"])


# --- rail-failure records ----------------------------------------------------------------------

def fail_record_path(h: str) -> Path:
    if len(h) != 64:
        raise ValueError(f"fail records are keyed by the full deck hash, got {h!r}")
    return runner.work_dir() / "results" / "ratio" / f"fail_{h}.json"


def _check_levels(levels, where: str) -> None:
    """A rail failure is quoted with all its levels (RAIL_LEVELS), each a finite number."""
    missing = [k for k in RAIL_LEVELS if k not in levels]
    if missing:
        raise RatioError(f"{where}: rail-failure levels {', '.join(missing)} missing")
    bad = [k for k in RAIL_LEVELS if not (isinstance(levels[k], (int, float)) and math.isfinite(levels[k]))]
    if bad:
        raise RatioError(f"{where}: rail-failure levels {', '.join(f'{k}={levels[k]!r}' for k in bad)} not numbers")


def load_fail_record(h: str) -> dict | None:
    p = fail_record_path(h)
    if not p.is_file():
        return None
    try:
        rec = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        # a garbled record is no measurement: say which file (delete it to re-measure)
        raise RatioError(f"{p}: not a JSON record ({e}); delete it to re-measure") from None
    if "hash" not in rec:
        return None     # record from before records named their hash: measure again
    if rec["hash"] != h:
        raise RatioError(f"{p}: record names deck hash {rec['hash']!r}, not its own key")
    for k in ("failed", "levels_V"):
        if k not in rec:
            raise RatioError(f"{p}: record has no {k!r}; delete it to re-measure")
    _check_levels(rec["levels_V"], str(p))
    return rec


def store_fail_record(d: runner.Deck, failed: str, levels: dict) -> Path:
    _check_levels(levels, f"deck {d.name} [{d.hash[:12]}]")
    p = fail_record_path(d.hash)
    atomic.write_json(p, {"hash": d.hash, "deck": d.name, "failed": failed, "levels_V": levels})
    return p


def _rail_levels(d: runner.Deck, m: dict) -> dict:
    """The last try's RAIL_LEVELS from the parsed .meas lines of a rail failure; a level missing
    from the log is a failed deck (it used to be dropped, and the finding printed nan)."""
    missing = [k for k in RAIL_LEVELS if k not in m or not m[k]]
    if missing:
        raise runner.SimError(d, f"{RAIL_FAIL_MARK}, but the log has no {', '.join(missing)} level")
    return {k: m[k][-1] for k in RAIL_LEVELS}


def _check_input(d: runner.Deck, lo0: float, hi: float, lo1: float, vdd: float) -> None:
    """The deck already refuses to print off-rail input levels; this repeats the rule on the
    numbers it did print, so a changed deck cannot slip a half-driven DUT through."""
    band = RAIL_PCT / 100 * vdd
    if not (lo0 < band and hi > vdd - band and lo1 < band):
        raise runner.SimError(d, f"{BENCH_FAIL_MARK}: DUT input low {lo0:.4g} V, high {hi:.4g} V, low {lo1:.4g} V "
                                 f"is not within {RAIL_PCT:g} % of both rails of {vdd:g} V")


# --- evaluation --------------------------------------------------------------------------------

def evaluate(cname: str, base: float, Rs: list[float], tu0: float = TU0, allow_fail: bool = False) -> list[Point]:
    """One deck per R, run in parallel. allow_fail turns a rail failure into a Point.failed;
    any other deck failure stays an error."""
    vdd = corner(cname).vdd
    decks, pts = [], []
    for R in Rs:
        wn, wp = widths(R, base)
        d = _deck(cname, wn, wp, tu0)
        decks.append(d)
        pts.append(Point(R=wp / wn, wn_um=wn, wp_um=wp, deck=d.hash[:12], name=d.name))

    def one(i):
        d, p = decks[i], pts[i]
        saved = load_fail_record(d.hash)
        if saved is not None:
            if not allow_fail:
                raise runner.SimError(d, saved["failed"] + " (recorded rail failure)")
            p.failed, p.levels_V = saved["failed"], saved["levels_V"]
            return
        try:
            res = runner.run(d)
        except runner.SimError as e:
            log = runner.run_dir(d) / "ngspice.log"
            text = log.read_text() if log.is_file() else ""
            # Only "ran cleanly, output never reached a rail" is a measured outcome; the runner
            # has already ruled out ngspice errors before it complains about the missing .meas.
            if BENCH_FAIL_MARK in text:
                # The fixed stage did not drive the DUT input to a rail: the bench is wrong, this
                # says nothing about the DUT, so it is never a finding.
                line = next(ln for ln in text.splitlines() if BENCH_FAIL_MARK in ln)
                raise runner.SimError(d, line.strip()) from None
            if not (allow_fail and RAIL_FAIL_MARK in text and ".meas trise missing from the log" in e.why):
                raise
            # Last try's levels: the DUT output high/low/high and its input low/high/low.
            p.levels_V = _rail_levels(d, runner.parse_meas(text))
            _check_input(d, p.levels_V["ya_lo0"], p.levels_V["ya_hi"], p.levels_V["ya_lo"], vdd)
            p.failed = f"{e} ({RAIL_FAIL_MARK} within {NTRIES} tries)"
            store_fail_record(d, p.failed, p.levels_V)
            return
        m = res["meas"]
        p.trise_s, p.tfall_s = m["trise"][-1], m["tfall"][-1]
        p.tin_rise_s, p.tin_fall_s = m["tin_rise"][-1], m["tin_fall"][-1]
        if p.trise_s <= 0 or p.tfall_s <= 0:
            raise runner.SimError(d, f"non-positive transition time trise={p.trise_s} tfall={p.tfall_s}")
        p.f = math.log(p.trise_s / p.tfall_s)
        p.tunit_s, p.tries = m["tu_used"][-1], int(m["tries"][-1])
        p.levels_V = {"yh0": m["vy_hi0"][-1], "yl": m["vy_lo"][-1], "yh1": m["vy_hi1"][-1],
                      "ya_lo0": m["va_lo0"][-1], "ya_hi": m["va_hi"][-1], "ya_lo": m["va_lo1"][-1]}
        _check_input(d, p.levels_V["ya_lo0"], p.levels_V["ya_hi"], p.levels_V["ya_lo"], vdd)

    with ThreadPoolExecutor(max_workers=min(len(decks), runner.jobs())) as ex:
        list(ex.map(one, range(len(decks))))
    return pts


def bracket(base: float, R_lo: float, R_hi: float) -> tuple[float, float, list[str]]:
    """Clamp [R_lo, R_hi] so the grown device stays inside its model bins (the base device is
    at the bin minimum on both sides)."""
    notes = []
    lo, hi = base / wmax(NDEV), wmax(PDEV) / base
    if R_lo < lo:
        notes.append(f"R_lo {R_lo:g} raised to {lo:g} (Wn = {base:g}/R <= {wmax(NDEV):g} um, nfet bin maximum)")
        R_lo = lo
    if R_hi > hi:
        notes.append(f"R_hi {R_hi:g} lowered to {hi:g} (Wp = R*{base:g} <= {wmax(PDEV):g} um, pfet bin maximum)")
        R_hi = hi
    if not R_lo < R_hi:
        raise RatioError(f"empty bracket after clamping to bins: [{R_lo}, {R_hi}]")
    return R_lo, R_hi, notes


def _describe(p: Point) -> str:
    if p.failed:
        lv = p.levels_V
        return (f"R={p.R:.4g} (Wn {p.wn_um:g} um, Wp {p.wp_um:g} um, deck {p.deck}): output never settles "
                f"at both rails: high {lv['yh0']:.4g} V, low {lv['yl']:.4g} V, "
                f"DUT input high {lv['ya_hi']:.4g} V / low {lv['ya_lo']:.4g} V")
    return (f"R={p.R:.4g} (Wn {p.wn_um:g} um, Wp {p.wp_um:g} um, deck {p.deck}): ln(trise/tfall) = {p.f:+.4f} "
            f"(trise {p.trise_s:.4g} s, tfall {p.tfall_s:.4g} s)")


def _sign_change(pts: list[Point]) -> tuple[Point, Point] | None:
    for a, b in zip(pts, pts[1:]):
        if not a.failed and not b.failed and a.f * b.f <= 0:
            return a, b
    return None


def _rail_edge(cname: str, base: float, pts: list[Point], n: int) -> tuple[tuple | None, list[Point]]:
    """Between a point that settles and a neighbour whose output never reaches a rail, bisect
    (in ln R, at most n decks) for the edge of the settling region: a root of f may lie just
    inside it. Returns (sign-change pair or None, the new points)."""
    new: list[Point] = []
    for a, b in zip(pts, pts[1:]):
        if bool(a.failed) == bool(b.failed):
            continue
        ok, bad = (a, b) if not a.failed else (b, a)
        while len(new) < n:
            (m,) = evaluate(cname, base, [math.sqrt(ok.R * bad.R)], TU0, allow_fail=True)
            if m.R in (ok.R, bad.R):    # width grid reached
                break
            new.append(m)
            if m.failed:
                bad = m
            elif ok.f * m.f <= 0:
                return ((ok, m) if ok.R < m.R else (m, ok)), new
            else:
                ok = m
    return None, new


def solve(cname: str, x: int = X, R_range=R_BRACKET, maxiter: int = MAXITER,
          ftol: float = FTOL, xtol: float = XTOL, nedge: int = NEDGE) -> dict:
    c = corner(cname)
    base = base_width(x)
    R_lo, R_hi, notes = bracket(base, *R_range)
    out = {"corner": cname, "process": c.process, "temp_C": c.temp, "vdd_V": c.vdd,
           "devices": [NDEV, PDEV], "L_um": L, "X": x, "base_W_um": base,
           "sizing": "R = Wp/Wn; R >= 1: Wn = base, Wp = R*base; R < 1: Wp = base, Wn = base/R",
           "buffer": {"stages": BUF_STAGES, "Wn_um": buffer_widths()[0], "Wp_um": buffer_widths()[1],
                      "R_buf": buffer_widths()[1] / buffer_widths()[0],
                      "note": "fixed at every supply and R; n-heavy so it reaches both rails at 0.2 V"},
           "thresholds_pct": thresholds(), "threshold_source": "$PDK_ROOT/" + str(Path(header().source).relative_to(pdk_root())),
           "bracket_R": [R_lo, R_hi], "bracket_notes": notes, "rail_pct": RAIL_PCT,
           "maxiter": maxiter, "nedge": nedge, "ftol_ln_ratio": ftol, "xtol_rel_R": xtol,
           "units": {"trise_s": "s", "tfall_s": "s", "Wn_um": "um", "Wp_um": "um", "tunit_s": "s"}}

    # Bracket ends and the sizing switch point, at the rule's starting time unit.
    R0 = sorted({R_lo, R_hi, *([1.0] if R_lo < 1 < R_hi else [])})
    first = evaluate(cname, base, R0, TU0, allow_fail=True)
    pair = _sign_change(first)
    edge = []
    if pair is None:
        pair, edge = _rail_edge(cname, base, first, nedge)
        first = sorted(first + edge, key=lambda p: p.R)
    if pair is None:
        bad = [p for p in first if p.failed]
        why = (f"the FO4 inverter output does not settle within {RAIL_PCT:g} % of both rails of {c.vdd:g} V "
               f"at {len(bad)} of {len(first)} points, so f is undefined there"
               if bad else "ln(trise/tfall) has no sign change")
        out.update(status="finding", R=None, iterations=0, edge_decks=len(edge), points=[asdict(p) for p in first],
                   decks=[first[0].deck, first[-1].deck] + [p.deck for p in first[1:-1]],
                   f_points=[p.f for p in first])
        edge_txt = ""
        for a, b in zip(first, first[1:]):
            if bool(a.failed) != bool(b.failed):
                ok, bad = (a, b) if not a.failed else (b, a)
                out.setdefault("rail_edge_R", []).append([ok.R, bad.R])
                edge_txt += (f" The output settles at R={ok.R:.4g} (ln(trise/tfall) {ok.f:+.4f}, deck {ok.deck}) "
                             f"but not at R={bad.R:.4g} (deck {bad.deck}); {len(edge)} deck(s) spent on that edge.")
        out["text"] = (f"{cname}: no ratio balances in R=[{R_lo:.4g}, {R_hi:.4g}]: {why}." + edge_txt + " Points: "
                       + "; ".join(_describe(p) for p in first))
        return out

    # Fix the time unit for the whole solve to the slower end's, so every f(R) sees the same
    # stimulus (a tunit switch between evaluations would add a small step to f).
    tu = max(p.tunit_s for p in pair)
    if any(p.tunit_s != tu for p in pair):
        pair = tuple(evaluate(cname, base, [p.R for p in pair], tu))
    a, b = pair
    pts = [p for p in first if p.R not in (pair[0].R, pair[1].R)] + list(pair)
    if a.f * b.f > 0:
        out.update(status="finding", R=None, iterations=0, points=[asdict(p) for p in sorted(pts, key=lambda p: p.R)],
                   decks=[a.deck, b.deck], f_ends=[a.f, b.f])
        out["text"] = (f"{cname}: no ratio balances in R=[{R_lo:.4g}, {R_hi:.4g}]: at a common time unit "
                       f"{tu:g} s the sign change between R={a.R:.4g} and {b.R:.4g} vanishes: {_describe(a)}; {_describe(b)}")
        return out

    best = min(pair, key=lambda p: abs(p.f))
    fa, fb = a.f, b.f           # Illinois: the end kept twice in a row has its f halved
    last = None
    status, it = "not converged", 0
    if abs(best.f) <= ftol:
        status = "converged (|f| <= ftol)"
    while status == "not converged":
        if (b.R - a.R) / a.R <= xtol:
            status = "converged (bracket <= xtol)"
            break
        if it >= maxiter:
            break
        ua, ub = math.log(a.R), math.log(b.R)
        u = ub - fb * (ub - ua) / (fb - fa)
        # keep the new point strictly inside; regula falsi can hug an end
        u = min(max(u, ua + 0.01 * (ub - ua)), ub - 0.01 * (ub - ua))
        (p,) = evaluate(cname, base, [math.exp(u)], tu)
        it += 1
        pts.append(p)
        if abs(p.f) < abs(best.f):
            best = p
        if abs(p.f) <= ftol:
            status = "converged (|f| <= ftol)"
            break
        if p.f * a.f > 0:
            a, fa = p, p.f
            if last == "a":
                fb /= 2
            last = "a"
        else:
            b, fb = p, p.f
            if last == "b":
                fa /= 2
            last = "b"
    pts_sorted = sorted(pts, key=lambda p: p.R)
    out.update(iterations=it, points=[asdict(p) for p in pts_sorted], decks=[p.deck for p in pts_sorted],
               tunit_s=tu, sub_bracket_R=[pair[0].R, pair[1].R], f_ends=[pair[0].f, pair[1].f])
    if status.startswith("converged"):
        out.update(status="ratio", converged=status, R=best.R, Wn_um=best.wn_um, Wp_um=best.wp_um,
                   trise_s=best.trise_s, tfall_s=best.tfall_s, f=best.f, deck=best.deck)
        out["text"] = (f"{cname}: Wp/Wn = {best.R:.4f} (Wn {best.wn_um:g} um, Wp {best.wp_um:g} um): trise "
                       f"{best.trise_s:.4g} s, tfall {best.tfall_s:.4g} s, ratio {best.trise_s / best.tfall_s:.4f} "
                       f"after {it} iterations [{status}] (deck {best.deck})")
    else:
        out.update(status="finding", converged=status, R=None, bracket_final_R=[a.R, b.R],
                   f_final=[a.f, b.f], best={"R": best.R, "f": best.f, "deck": best.deck})
        out["text"] = (f"{cname}: no converged ratio after maxiter={maxiter} iterations: bracket R=[{a.R:.4g}, "
                       f"{b.R:.4g}] with ln(trise/tfall) {a.f:+.4f} (deck {a.deck}) and {b.f:+.4f} (deck {b.deck}); "
                       f"best R={best.R:.4g}, f={best.f:+.4f}")
    return out


def failure(r: dict) -> str | None:
    """One line saying why a corner has no ratio (not converged, no sign change, no settling
    point), or None when it has one. Both corners balance today (reports/ratio.json), so a corner
    without a ratio is a failed stage, never a result to pass on."""
    if r["status"] == "ratio":
        return None
    return "ratio " + " ".join(r["text"].split())      # every text starts with its corner


def main(argv: list[str] | None = None) -> int:
    results = {}
    for cname in CORNERS:
        try:
            results[cname] = solve(cname)
        except (RatioError, runner.SimError, KitError) as e:
            # the solve could not run (bench failure, ngspice error, garbled header or record):
            # no report, and the one-line cause
            print(f"FAILED ratio {cname}: " + " ".join(str(e).split()), file=sys.stderr)
            return 1
    rep = {"stage": "ratio", "rule": "CMOS Digital Cells and VLSI Circuits Design for Ultra-Low Voltage Operation, sections 3.2 and 3.3.1.1: trise = tfall (20-80 %), "
           "FO4 of identical inverters, driven by a fixed buffer", "corners": results}
    out = reports_dir() / "ratio.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    atomic.write_json(out, rep)
    print(f"{'corner':14s} {'status':8s} {'R':>8s} {'trise [s]':>11s} {'tfall [s]':>11s} {'iter':>4s}  deck")
    for cname, r in results.items():
        if r["status"] == "ratio":
            print(f"{cname:14s} {'ratio':8s} {r['R']:8.4f} {r['trise_s']:11.4g} {r['tfall_s']:11.4g} "
                  f"{r['iterations']:4d}  {r['deck']}")
        else:
            print(f"{cname:14s} {'finding':8s} {'-':>8s} {'-':>11s} {'-':>11s} {r['iterations']:4d}  "
                  f"{','.join(r['decks'])}")
    for r in results.values():
        print(r["text"])
    print(f"wrote {out}", file=sys.stderr)
    bad = [f for f in map(failure, results.values()) if f]
    for f in bad:
        print(f"FAILED {f}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
