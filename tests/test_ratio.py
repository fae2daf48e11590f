"""Ratio solver (issue section 3): Wp/Wn for trise = tfall of an FO4 inverter, nfet_01v8/pfet_01v8, tt, 25 C."""
import json
import math
import re

import pytest

from recapo.ratio import solver as ratio
from recapo.kit import KitError


@pytest.fixture(scope="module")
def r18():
    return ratio.solve("tt_025C_1v80")


def test_thresholds_from_shipped_header():
    th = ratio.thresholds()
    # A slew window must lie inside the swing and be non-empty; the issue names 20/80 %.
    assert 0 < th["slew_lower_threshold_pct_rise"] < th["slew_upper_threshold_pct_rise"] < 100
    assert (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) == (20.0, 80.0)


def test_ratio_found_at_1v8_and_balanced(r18):
    assert r18["status"] == "ratio", r18["text"]
    assert r18["converged"].startswith("converged")
    # Solver tolerance: |ln(trise/tfall)| <= FTOL = 0.005, i.e. trise/tfall within 0.5 % of 1.
    assert abs(math.log(r18["trise_s"] / r18["tfall_s"])) <= ratio.FTOL
    assert abs(r18["trise_s"] / r18["tfall_s"] - 1) <= math.exp(ratio.FTOL) - 1
    assert re.fullmatch(r"[0-9a-f]{12}", r18["deck"])


def test_ratio_1v8_physical_range(r18):
    # At 1.8 V both devices are in strong inversion; the hole/electron mobility ratio of bulk Si
    # (~1/2.5 to 1/3), narrowed by the stronger velocity saturation of electrons at L = 0.15 um,
    # puts the balancing Wp/Wn between 1.5 and 4. Outside that the bench or model bins are wrong.
    assert 1.5 <= r18["R"] <= 4.0
    # Inside the pfet model bins (kit.check_wl raises otherwise).
    ratio.check_wl(ratio.PDEV, r18["Wp_um"], ratio.L)
    # A transition at 1.8 V through an FO4 of minimum inverters is tens of ps, not ns or fs.
    assert 5e-12 < r18["trise_s"] < 1e-9


def test_ratio_1v8_function_decreasing_and_bracketed(r18):
    pts = r18["points"]
    fs = [p["f"] for p in pts]      # sorted by R
    assert fs[0] > 0 > fs[-1], "a wider pfet must turn trise > tfall into trise < tfall"
    assert all(x >= y for x, y in zip(fs, fs[1:])), f"ln(trise/tfall) not decreasing in R: {fs}"


@pytest.fixture(scope="module")
def r02():
    return ratio.solve("tt_025C_0v20")


def test_0v2_ratio_or_finding_with_bracket_ends(r02):
    r = r02
    assert r["status"] in ("ratio", "finding")
    # The extended bracket reaches below R = 1 (a stronger nfet), as low as the nfet bins allow.
    lo, hi = r["bracket_R"]
    assert lo <= 1 / 64 + 1e-12 and hi >= 8
    if r["status"] == "ratio":
        assert abs(math.log(r["trise_s"] / r["tfall_s"])) <= ratio.FTOL
        assert re.fullmatch(r"[0-9a-f]{12}", r["deck"])
        # Sub-threshold at 0.2 V the pfet carries more current per um than the nfet, so balance
        # needs a wider nfet: R < 1. Both widths stay inside the model bins.
        assert lo <= r["R"] < 1
        ratio.check_wl(ratio.NDEV, r["Wn_um"], ratio.L)
    else:
        assert f"{lo:.4g}" in r["text"] and f"{hi:.4g}" in r["text"]
        assert len(r["decks"]) >= 2 and all(re.fullmatch(r"[0-9a-f]{12}", d) for d in r["decks"])
        ends = {p["R"]: p for p in r["points"]}
        for R in (min(ends), max(ends)):
            assert ends[R]["deck"] in r["text"]
            assert R == pytest.approx(lo) or R == pytest.approx(hi)
        # A finding is only claimed where the measured points leave no sign change: every
        # settled point has the same sign of ln(trise/tfall), and every other point is a rail
        # failure that quotes its deck and levels.
        fs = [p["f"] for p in r["points"] if p["f"] is not None]
        # no settled point at all leaves nothing to change sign (every point is checked below)
        if fs:
            assert not (min(fs) < 0 < max(fs))
        for p in r["points"]:
            if p["f"] is None:
                assert p["failed"] and p["deck"] in p["failed"] and "yl" in p["levels_V"]
                # "never reaches a rail": the low level sits outside the rail band
                assert p["levels_V"]["yl"] > ratio.RAIL_PCT / 100 * r["vdd_V"]
        assert r["edge_decks"] <= ratio.NEDGE


def test_0v2_settled_points_are_sub_1v8_slow(r02):
    # At 0.2 V the devices are sub-threshold: transitions are orders of magnitude slower than
    # the tens of ps at 1.8 V (us to ms through an FO4), never faster than 1 ns.
    for p in r02["points"]:
        if p["f"] is not None:
            assert 1e-9 < p["trise_s"] < 1e-1 and 1e-9 < p["tfall_s"] < 1e-1


def test_r_below_1_grows_wn_with_wp_at_base():
    base = ratio.base_width()
    assert base == pytest.approx(ratio.wmin(ratio.PDEV))
    for R in (1 / 64, 1 / 8, 0.5):
        wn, wp = ratio.widths(R, base)
        assert wp == base
        assert wn == pytest.approx(base / R, abs=ratio.W_GRID)
        assert wp / wn == pytest.approx(R, rel=1e-3)
    for R in (1.0, 2.9405, 8.0):
        wn, wp = ratio.widths(R, base)
        assert wn == base and wp == pytest.approx(R * base, abs=ratio.W_GRID)
    # The rendered deck carries exactly those widths.
    wn, wp = ratio.widths(1 / 64, base)
    d = ratio._deck("tt_025C_0v20", wn, wp, ratio.TU0)
    assert f"Xdut a y vdd rinv wn={wn:.12g} wp={wp:.12g}" in d.text
    assert wn == pytest.approx(26.88)


def test_fail_record_keyed_by_hash_and_atomic(tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_WORK", str(tmp_path))
    wn, wp = ratio.widths(1.0, ratio.base_width())
    d = ratio._deck("tt_025C_0v20", wn, wp, ratio.TU0)
    lv = {"yh0": 0.199, "yl": 0.17, "yh1": 0.199, "ya_lo0": 0.001, "ya_hi": 0.199, "ya_lo": 0.001}
    p = ratio.store_fail_record(d, "no rail", lv)
    assert p.name == f"fail_{d.hash}.json"
    assert [q.name for q in p.parent.iterdir()] == [p.name]      # no temp file left behind
    assert ratio.load_fail_record(d.hash)["levels_V"] == lv
    # A record whose content names another deck is refused, not trusted.
    other = ratio._deck("tt_025C_0v20", wn, wp, 2 * ratio.TU0)
    p.rename(ratio.fail_record_path(other.hash))
    with pytest.raises(ratio.RatioError):
        ratio.load_fail_record(other.hash)
    with pytest.raises(ValueError):
        ratio.fail_record_path(d.hash[:12])


def test_iteration_count_respected(r18):
    # The full solve needed r18["iterations"] interior decks; one fewer must stop unconverged.
    n = r18["iterations"]
    assert n >= 1
    r = ratio.solve("tt_025C_1v80", maxiter=n - 1)
    assert r["iterations"] == n - 1
    assert r["status"] == "finding" and r["converged"] == "not converged"
    assert f"maxiter={n - 1}" in r["text"]
    lo, hi = r["bracket_final_R"]
    assert lo < r18["R"] < hi


def test_bracket_clamped_to_bins():
    base = ratio.base_width()
    lo, hi, notes = ratio.bracket(base, 1e-6, 1e6)
    assert lo == pytest.approx(base / ratio.wmax(ratio.NDEV))
    assert hi == pytest.approx(ratio.wmax(ratio.PDEV) / base) and len(notes) == 2
    ratio.widths(lo, base)
    ratio.widths(hi, base)
    lo, hi, notes = ratio.bracket(base, *ratio.R_BRACKET)
    assert (lo, hi, notes) == (1 / 512, 8.0, [])
    with pytest.raises(KitError):
        ratio.check_wl(ratio.PDEV, 0.5 * base, ratio.L)


def test_fixed_buffer_is_n_heavy_and_the_same_everywhere():
    wbn, wbp = ratio.buffer_widths()
    # n-heavy enough to hold its low level inside the 1 % band at 0.2 V (see the module docstring)
    assert wbp / wbn <= 1 / 64 + 1e-9
    base = ratio.base_width()
    lines = set()
    for cname in ratio.CORNERS:
        for R in (1 / 512, 1.0, 8.0):
            d = ratio._deck(cname, *ratio.widths(R, base), ratio.TU0)
            lines.add(tuple(ln for ln in d.text.splitlines() if ln.startswith(("Xb1", "Xb2"))))
            # The DUT input check is a declared output of every deck.
            assert {"va_lo0", "va_hi", "va_lo1"} <= set(d.meas)
    assert lines == {(f"Xb1 in b1 vdd rinv wn={wbn:.12g} wp={wbp:.12g}",
                      f"Xb2 b1 a vdd rinv wn={wbn:.12g} wp={wbp:.12g}")}


def test_dut_input_on_both_rails_at_every_point(r18, r02):
    for r in (r18, r02):
        band = ratio.RAIL_PCT / 100 * r["vdd_V"]
        for p in r["points"]:
            lv = p["levels_V"]
            assert lv["ya_lo0"] < band and lv["ya_lo"] < band, (r["corner"], p["deck"], lv)
            assert lv["ya_hi"] > r["vdd_V"] - band, (r["corner"], p["deck"], lv)


def test_input_check_rule():
    d = ratio._deck("tt_025C_0v20", *ratio.widths(1.0, ratio.base_width()), ratio.TU0)
    ratio._check_input(d, 0.0019, 0.1981, 0.0019, 0.2)
    with pytest.raises(ratio.runner.SimError, match="bench failure"):
        ratio._check_input(d, 0.05627, 0.1999, 0.05627, 0.2)


def test_p_heavy_buffer_at_0v2_is_a_bench_error(tmp_path, monkeypatch):
    # The former buffer (Wn 0.84 / Wp 1.68 um) leaves the DUT input low at ~28 % of 0.2 V: that
    # must stop the solve with an error naming the deck, never become a finding or a record.
    monkeypatch.setenv("RECAPO_WORK", str(tmp_path))
    monkeypatch.setattr(ratio, "BUF_R", 2.0)
    monkeypatch.setattr(ratio, "BUF_X", 4)
    monkeypatch.setattr(ratio, "NTRIES", 1)
    assert ratio.buffer_widths() == (0.84, 1.68)
    # One try at a time unit long enough to settle at 0.2 V (16.8 us settles the solved points).
    with pytest.raises(ratio.runner.SimError) as e:
        ratio.evaluate("tt_025C_0v20", ratio.base_width(), [1 / 64], tu0=1.6e-5, allow_fail=True)
    assert "bench failure" in str(e.value) and "ratio_fo4/tt_025C_0v20/wn26.88/wp0.42" in str(e.value)
    assert not (tmp_path / "results" / "ratio").exists()


# --- a solve that does not converge, or finds no root, is a failed stage (issue 14) --------------
# Before issue 14 `python -m recapo.ratio.solver` wrote the finding and exited 0.

def _main_with(monkeypatch, tmp_path, capsys, **kw):
    """main() on tt_025C_1v80 alone, with solve() given the keyword arguments kw."""
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setattr(ratio, "CORNERS", ["tt_025C_1v80"])
    real = ratio.solve
    monkeypatch.setattr(ratio, "solve", lambda c: real(c, **kw))
    rc = ratio.main([])
    out = capsys.readouterr()
    return rc, out.err, json.loads((tmp_path / "ratio.json").read_text()) if (tmp_path / "ratio.json").is_file() else None


def _failed_lines(err):
    return [ln for ln in err.splitlines() if ln.startswith("FAILED")]


@pytest.mark.parametrize("extra,ok", [(0, True), (-1, False)])
def test_main_fails_unless_converged(r18, monkeypatch, tmp_path, capsys, extra, ok):
    """maxiter = the iterations the solve needs: converged, exit 0; one fewer: not converged, exit 1
    with a one-line cause naming the corner."""
    n = r18["iterations"] + extra
    rc, err, rep = _main_with(monkeypatch, tmp_path, capsys, maxiter=n)
    r = rep["corners"]["tt_025C_1v80"]
    if ok:
        assert rc == 0 and r["status"] == "ratio" and not _failed_lines(err), err
    else:
        assert r["status"] == "finding" and r["converged"] == "not converged"
        bad = _failed_lines(err)
        assert rc != 0 and len(bad) == 1, err
        assert "tt_025C_1v80" in bad[0] and "no converged ratio" in bad[0] and f"maxiter={n}" in bad[0]


@pytest.mark.parametrize("hi,ok", [(2.0, False), (2.2, True)])
def test_main_fails_without_root(r18, monkeypatch, tmp_path, capsys, hi, ok):
    """A bracket [1, hi] that ends just under the 1.8 V root (R near 2.13, r18) holds no sign change:
    exit 1 naming the corner; one that ends just past it converges: exit 0."""
    assert 2.0 < r18["R"] < 2.2
    rc, err, rep = _main_with(monkeypatch, tmp_path, capsys, R_range=(1.0, hi))
    r = rep["corners"]["tt_025C_1v80"]
    if ok:
        assert rc == 0 and r["status"] == "ratio", err
    else:
        assert r["status"] == "finding" and r["R"] is None
        bad = _failed_lines(err)
        assert rc != 0 and len(bad) == 1 and "tt_025C_1v80" in bad[0] and "no sign change" in bad[0], err


@pytest.mark.parametrize("garble", ["fall thresholds differ", "threshold missing"])
def test_main_fails_on_garbled_header(monkeypatch, tmp_path, capsys, garble):
    """The slew thresholds are the bench's input: garbled, the solve cannot run, so main exits 1
    with a one-line cause and writes no report."""
    import dataclasses
    h = ratio.header()
    th = dict(h.thresholds)
    if garble == "threshold missing":
        del th["slew_upper_threshold_pct_fall"]
    else:
        th["slew_lower_threshold_pct_fall"] = 30.0
    monkeypatch.setattr(ratio, "header", lambda: dataclasses.replace(h, thresholds=th))
    rc, err, rep = _main_with(monkeypatch, tmp_path, capsys)
    bad = _failed_lines(err)
    assert rc != 0 and len(bad) == 1 and "slew" in bad[0] and rep is None, err


def test_rail_failure_levels_all_or_error():
    """A rail failure's levels are measured values: every one of them is in the log, or the deck
    fails naming what is missing (before issue 14 a missing level was dropped and printed as nan)."""
    d = ratio._deck("tt_025C_0v20", *ratio.widths(1.0, ratio.base_width()), ratio.TU0)
    m = {k: [0.1, v] for k, v in zip(ratio.RAIL_LEVELS, (0.199, 0.17, 0.199, 0.001, 0.199, 0.001))}
    assert ratio._rail_levels(d, m) == dict(zip(ratio.RAIL_LEVELS, (0.199, 0.17, 0.199, 0.001, 0.199, 0.001)))
    for k in ratio.RAIL_LEVELS:
        for bad in ({x: v for x, v in m.items() if x != k}, {**m, k: []}):
            with pytest.raises(ratio.runner.SimError, match=k):
                ratio._rail_levels(d, bad)


def test_fail_record_without_levels_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_WORK", str(tmp_path))
    d = ratio._deck("tt_025C_0v20", *ratio.widths(1.0, ratio.base_width()), ratio.TU0)
    lv = {"yh0": 0.199, "yl": 0.17, "yh1": 0.199, "ya_lo0": 0.001, "ya_hi": 0.199, "ya_lo": 0.001}
    with pytest.raises(ratio.RatioError, match="yl"):
        ratio.store_fail_record(d, "no rail", {k: v for k, v in lv.items() if k != "yl"})
    p = ratio.store_fail_record(d, "no rail", lv)
    rec = json.loads(p.read_text())
    del rec["levels_V"]["ya_hi"]
    p.write_text(json.dumps(rec))
    with pytest.raises(ratio.RatioError, match="ya_hi"):
        ratio.load_fail_record(d.hash)
    p.write_text("{not json")
    with pytest.raises(ratio.RatioError, match=p.name):
        ratio.load_fail_record(d.hash)


# --- the report's ratio section reads every field it prints (issue 14) ---------------------------
# Before issue 14 a finding without iterations or decks was printed as "0" and "" (d.get defaults).

@pytest.fixture
def ratio_report(tmp_path, monkeypatch):
    """The committed reports/ratio.json in a folder of its own, for the report to read."""
    from recapo.kit import REPO
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    rep = json.loads((REPO / "reports" / "ratio.json").read_text())
    return tmp_path / "ratio.json", rep


def _ratio_section():
    from recapo import report
    out = []
    report._section_ratio(out)
    return out


def test_report_ratio_section_rows(ratio_report):
    p, rep = ratio_report
    p.write_text(json.dumps(rep))
    rows = [ln for ln in _ratio_section() if ln.startswith("| tt_")]
    assert len(rows) == len(rep["corners"]) == 2
    for row, (k, d) in zip(rows, rep["corners"].items()):
        assert row.startswith(f"| {k} | Wp/Wn = {d['R']:.4f}") and d["deck"] in row


@pytest.mark.parametrize("field", ["R", "iterations", "decks", "text"])
def test_report_ratio_section_missing_field_fails(ratio_report, field):
    p, rep = ratio_report
    d = rep["corners"]["tt_025C_0v20"]
    d.update(status="finding", R=None, text="tt_025C_0v20: no ratio balances (a finding)")
    del d[field]
    p.write_text(json.dumps(rep))
    with pytest.raises(KeyError, match=field):
        _ratio_section()


def test_report_garbled_stage_report_fails(ratio_report):
    from recapo import report
    p, _ = ratio_report
    p.write_text('{"stage": "ratio", "corners": {')
    with pytest.raises(report.ReportError, match="ratio.json"):
        _ratio_section()
