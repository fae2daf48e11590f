"""Our NLDM tables against the shipped Liberty's (issue 6, recapo.liberty.shipped_tables).

The lookup against values worked by hand (on the grid, inside, and extrapolated below, above and
on one axis only); the matching rule on hand-made libraries (tests/cases/shipped_tables_*.lib:
conditional groups, an unconditional group beside a conditional one, a non_unate group, a group of
the other sense, ps/fF units and a template that lists the load first); the 25 % gate just past
and just inside its bound for every table kind and both signs; and the real comparison of every
committed sample cell at the shipped corners, which meets the bound or has its UNMET.md row.
Committed files only: no ngspice.
"""
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from recapo import unmet
from recapo.kit import SHIPPED_CORNERS
from recapo.liberty import shipped_tables as st

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
OURS, REF = CASES / "shipped_tables_ours.lib", CASES / "shipped_tables_reference.lib"
HANDMADE = "handmade_tables_1"
T, L = st.TRANS, st.LOAD


# --- lookup: hand-worked values ----------------------------------------------------------------

# trans 0.1 / 0.3 / 0.7 ns (rows) x load 0.001 / 0.005 pF (columns)
HAND = st.Table(axes=((T, np.array([0.1, 0.3, 0.7])), (L, np.array([0.001, 0.005]))),
                values=np.array([[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]]))


@pytest.mark.parametrize("trans, load, want, outside", [
    (0.3, 0.005, 5.0, False),        # on the grid
    (0.1, 0.001, 1.0, False),        # on the grid, first corner
    (0.2, 0.002, 2.375, False),      # inside: rows give 2 and 3.5, a quarter of the way: 2 + 0.25 x 1.5
    (0.5, 0.003, 5.25, False),       # inside the second segment: mean of 3, 5, 4, 9
    (0.9, 0.007, 14.25, True),       # above both: end segments, d = 1.5 and 1.5: 4.5 + 1.5 x (11 - 4.5)
    (0.05, 0.0005, 0.40625, True),   # below both: d = -0.25 and -0.125: 0.5 - 0.125 x (1.25 - 0.5)
    (0.2, 0.009, 5.0, True),         # inside on trans, above on load: 2 + 2 x 1.5
])
def test_lookup_hand_worked(trans, load, want, outside):
    p = {T: trans, L: load}
    assert st.lookup(HAND, p) == pytest.approx(want, rel=1e-12)
    assert st.outside(HAND, p) is outside


def test_lookup_single_point_axis_and_missing_variable():
    t = st.Table(axes=((T, np.array([0.2])), (L, np.array([0.001, 0.003]))), values=np.array([[1.0, 2.0]]))
    assert st.lookup(t, {T: 5.0, L: 0.002}) == pytest.approx(1.5)
    with pytest.raises(st.CompareError):
        st.lookup(t, {L: 0.002})


def test_axis_weights_follow_the_segment_rule():
    idx = [1.0, 2.0, 4.0]
    assert st.axis_weights(2.0, idx) == [(1, 1.0), (2, 0.0)]      # a grid point starts its segment
    assert st.axis_weights(4.0, idx) == [(1, 0.0), (2, 1.0)]      # the last point ends the last one
    assert st.axis_weights(5.0, idx) == [(1, -0.5), (2, 1.5)]
    assert st.axis_weights(0.0, idx) == [(0, 2.0), (1, -1.0)]


# --- matching rule on hand-made libraries ------------------------------------------------------

def _groups(path):
    return st.cell_groups(path, HANDMADE)


def _ours(related, sense):
    return next(g for g in _groups(OURS) if g.related == (related,) and g.sense == sense)


def test_reference_read_in_ns_and_pf_with_axes_by_name():
    g = next(g for g in _groups(REF) if g.related == ("A",) and g.when == "B")
    t = g.tables["cell_rise"]
    assert dict(t.axes)[T] == pytest.approx([0.1, 0.3, 0.7]) and dict(t.axes)[L] == pytest.approx([0.001, 0.005])
    # the same hand-worked point as HAND, with the reference's ps values and load-first axes
    assert st.lookup(t, {T: 0.2, L: 0.002}) == pytest.approx(2.375)
    # tables without their own index take the template's
    c = next(g for g in _groups(REF) if g.related == ("A",) and g.when == "!B").tables["cell_fall"]
    assert dict(c.axes)[T] == pytest.approx([0.1, 0.3, 0.7]) and c.values == pytest.approx(2.0)


def test_conditional_groups_give_the_largest_at_each_point():
    chosen, how = st.match(_ours("A", "negative_unate"), _groups(REF))
    assert sorted(g.when for g in chosen) == ["!B", "B"] and "largest of 2 conditional" in how
    # B-group 1 and 2.375 at these points, the !B group 2 everywhere; the positive_unate group (50) is not taken
    for trans, load, want in ((0.1, 0.001, 2.0), (0.2, 0.002, 2.375), (0.2, 0.001, 2.0)):
        for kind in st.TABLES:
            assert st.shipped_value(chosen, kind, {T: trans, L: load}) == (pytest.approx(want), False)


def test_unconditional_group_wins_over_conditional_ones():
    chosen, how = st.match(_ours("B", "negative_unate"), _groups(REF))
    assert [g.when for g in chosen] == [""] and how == "same sense, unconditional"
    assert st.shipped_value(chosen, "cell_rise", {T: 0.15, L: 0.0015})[0] == pytest.approx(1.0)


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_non_unate_group_covers_either_sense(sense):
    chosen, how = st.match(_ours("S", sense), _groups(REF))
    assert [g.sense for g in chosen] == ["non_unate"] and how == "non_unate, unconditional"


def test_missing_shipped_arc_and_conditional_ours_are_errors():
    ours = _ours("A", "negative_unate")
    with pytest.raises(st.CompareError, match="no timing group"):
        st.match(ours, [g for g in _groups(REF) if g.related != ("A",)])
    cond = st.Group(pin="Y", related=("A",), sense="negative_unate", ttype="combinational", when="B",
                    sdf_cond="", tables=ours.tables)
    with pytest.raises(st.CompareError, match="conditional"):
        st.compare_groups([cond], _groups(REF))


def test_handmade_files_compare_at_plus_ten_percent():
    """ours = 1.1 x the hand-worked reference value at every point of every arc and table."""
    r = st.compare_files(OURS, REF, HANDMADE)
    assert set(r["arcs"]) == {"A->Y:negative_unate", "B->Y:negative_unate",
                              "S->Y:positive_unate", "S->Y:negative_unate"}
    for kind, t in r["tables"].items():
        assert t["n"] == 16 and t["met"] and t["n_undefined"] == 0 and t["extrapolated_points"] == 0
        assert t["median_abs_error_pct"] == pytest.approx(10.0) and t["max_abs_error_pct"] == pytest.approx(10.0)
        assert all(e == pytest.approx(10.0) for e in r["errors_pct"][kind])


# --- the gate: just past and just inside 25 %, each table kind and sign -------------------------

def _const_table(values):
    return st.Table(axes=((T, np.array([0.1, 0.2])), (L, np.array([0.001, 0.002]))),
                    values=np.asarray(values, dtype=float).reshape(2, 2))


def _gate(kind, errs_pct):
    ship = st.Group("Y", ("A",), "negative_unate", "combinational", "", "",
                    {k: _const_table([1.0] * 4) for k in st.TABLES})
    tabs = {k: _const_table([1.0] * 4) for k in st.TABLES}
    tabs[kind] = _const_table([1.0 + e / 100.0 for e in errs_pct])
    ours = st.Group("Y", ("A",), "negative_unate", "combinational", "", "", tabs)
    return st.compare_groups([ours], [ship])["tables"]


@pytest.mark.parametrize("kind", st.TABLES)
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("mid, met", [(st.BOUND_PCT + 0.01, False), (st.BOUND_PCT - 0.01, True)],
                         ids=["just_past", "just_inside"])
def test_gate_median_bound(kind, sign, mid, met):
    # four points: 10 %, mid, mid, 40 %: the median |error| is mid whatever the two outer ones are
    tables = _gate(kind, [sign * 10.0, sign * mid, sign * mid, sign * 40.0])
    t = tables[kind]
    assert t["met"] is met
    assert t["median_abs_error_pct"] == pytest.approx(mid, abs=1e-6)
    assert math.copysign(1, t["median_error_pct"]) == sign and t["worst"]["error_pct"] == pytest.approx(sign * 40.0)
    assert all(tables[k]["met"] and tables[k]["median_abs_error_pct"] == 0 for k in st.TABLES if k != kind)


def test_shipped_at_or_below_zero_counts_as_infinitely_far():
    assert st.relative_error_pct(0.01, -0.02) == math.inf
    assert st.relative_error_pct(-0.03, -0.02) == -math.inf
    assert st.relative_error_pct(0.0, 0.0) == 0.0
    # two undefined points of four push the median past any bound; one of four does not decide it
    ship = st.Group("Y", ("A",), "negative_unate", "combinational", "", "",
                    {k: _const_table([1.0, -0.1, -0.1, 1.0]) for k in st.TABLES})
    ours = st.Group("Y", ("A",), "negative_unate", "combinational", "", "",
                    {k: _const_table([1.0, 0.1, 0.1, 1.0]) for k in st.TABLES})
    t = st.compare_groups([ours], [ship])["tables"]["cell_rise"]
    assert t["n_undefined"] == 2 and not t["met"] and len(t["undefined_first"]) == 2
    assert t["median_abs_error_pct"] == math.inf and abs(t["worst"]["error_pct"]) == math.inf


# --- the real comparison: committed samples at the shipped corners ------------------------------

def _sample_cells(corner):
    text = st.sample_path(corner).read_text()
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M)


CASES_REAL = [(c, k) for k in SHIPPED_CORNERS for c in _sample_cells(k)]


@pytest.mark.parametrize("cell, corner", CASES_REAL, ids=[f"{c.split('__')[-1]}-{k}" for c, k in CASES_REAL])
def test_sample_against_shipped(cell, corner):
    r = st.compare(cell, corner)
    assert r["ours_source"] == f"samples/recapo_hd__{corner}.lib"
    if "nldm_deck" in r:
        assert re.fullmatch(r"[0-9a-f]{12}", r["nldm_deck"])
    n_points = sum(t.values.size for g in st.cell_groups(st.sample_path(corner), cell) for t in g.tables.values())
    assert sum(t["n"] for t in r["tables"].values()) == n_points > 0
    problems = []
    for kind, t in r["tables"].items():
        try:
            unmet.check(st.figure(cell, kind, corner), t["met"], st.measured_text(r, kind))
        except AssertionError as e:
            problems.append(str(e))
    assert not problems, "\n".join(problems)


def test_cli_writes_report_and_histogram(tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setenv("RECAPO_CORNERS", " ".join(SHIPPED_CORNERS))
    rc = st.main(["inv_1"])
    rep = json.loads((tmp_path / "shipped_tables.json").read_text())
    png = tmp_path / "hist_shipped_tables.png"
    assert png.is_file() and png.stat().st_size < 100_000
    entries = rep["cells"]["sky130_fd_sc_hd__inv_1"]
    assert set(entries) == set(SHIPPED_CORNERS)
    wrong = []
    for k, r in entries.items():
        assert r["ours_source"] == f"samples/recapo_hd__{k}.lib" and rep["units"]["time"] == "ns"
        for kind in st.TABLES:
            t = r["tables"][kind]
            assert t["figure"] == f"shipped_tables.median.inv_1.{kind}.{k}"
            if t["met"] == unmet.listed(t["figure"]):
                wrong.append(t["figure"])
    assert rc == (1 if wrong else 0)
