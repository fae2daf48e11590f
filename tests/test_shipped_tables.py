"""Our NLDM and constraint tables against the shipped Liberty's (issues 6 and 7,
recapo.liberty.shipped_tables).

The lookup against values worked by hand (on the grid, inside, and extrapolated below, above and
on one axis only; a 1-D table along its one axis); the matching rule on hand-made libraries
(tests/cases/shipped_tables_*.lib: conditional groups, an unconditional group beside a conditional
one, a non_unate group, a group of the other sense, ps/fF units and a template that lists the load
first; tests/cases/shipped_seq_*.lib: a tri-state buffer, a latch and a flop with
three_state_enable/disable, rising_edge, setup/hold rising and falling and min_pulse_width groups,
scalar transitions, constraint axes listed in the other order, decoy groups); the constraint error
relative to max(|shipped|, floor) worked by hand; the 25 % gate just past and just inside its bound
for every table kind and both signs (for the constraint kinds also where |shipped| is below the
floor, with shipped values negative and zero), and a factor of 2, a half and a sign error on every
constraint kind failing; and the real comparison of every committed sample cell at the shipped
corners (the written library), which meets the bound of docs/GATES.md. Committed files only: no
ngspice.
"""
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from recapo.kit import SHIPPED_CORNERS, kit
from recapo.liberty import shipped_tables as st

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
OURS, REF = CASES / "shipped_tables_ours.lib", CASES / "shipped_tables_reference.lib"
SEQ_OURS, SEQ_REF = CASES / "shipped_seq_ours.lib", CASES / "shipped_seq_reference.lib"
HANDMADE = "handmade_tables_1"
T, L = st.TRANS, st.LOAD
RT, CT = "related_pin_transition", "constrained_pin_transition"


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
        for kind in st.DELAY_TABLES:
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

DEL_AXES = ((T, np.array([0.1, 0.2])), (L, np.array([0.001, 0.002])))
CON_AXES = ((RT, np.array([0.1, 0.2])), (CT, np.array([0.1, 0.2])))
MPW_AXES = ((RT, np.array([0.1, 0.2, 0.3, 0.4])),)


def _const_table(values, axes=DEL_AXES):
    return st.Table(axes=axes, values=np.asarray(values, dtype=float).reshape(tuple(len(a) for _, a in axes)))


def _pair(kind, ship_vals, ours_vals, axes=None):
    """Our group and a shipped one holding `kind` and the other kinds of their timing type; only `kind`
    differs (delay kinds: a combinational group; constraint kinds: a hold_rising group, or a
    min_pulse_width group on a 1-D table)."""
    if kind in st.DELAY_TABLES:
        kinds, axes, head = st.DELAY_TABLES, axes or DEL_AXES, ("Y", ("A",), "negative_unate", "combinational")
    else:
        axes = axes or CON_AXES
        ttype = "min_pulse_width" if len(axes) == 1 else "hold_rising"
        kinds, head = st.CONSTRAINT_TABLES, ("CLK" if len(axes) == 1 else "D", ("CLK",), "", ttype)
    ship = st.Group(*head, "", "", {k: _const_table(ship_vals, axes) for k in kinds})
    tabs = {k: _const_table(ship_vals, axes) for k in kinds}
    tabs[kind] = _const_table(ours_vals, axes)
    return st.Group(*head, "", "", tabs), ship


def _gate(kind, errs_pct, ship_vals=(1.0,) * 4, scale=(1.0,) * 4, axes=None):
    """ours = shipped + error x scale at each of four points (scale: the error's denominator)."""
    ours_vals = [v + e / 100.0 * c for v, e, c in zip(ship_vals, errs_pct, scale)]
    ours, ship = _pair(kind, ship_vals, ours_vals, axes)
    return st.compare_groups([ours], [ship])["tables"]


EDGES = [(st.BOUND_PCT + 0.01, False), (st.BOUND_PCT - 0.01, True)]


@pytest.mark.parametrize("kind", st.TABLES)
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("mid, met", EDGES, ids=["just_past", "just_inside"])
def test_gate_median_bound(kind, sign, mid, met):
    # four points: 10 %, mid, mid, 40 %: the median |error| is mid whatever the two outer ones are
    tables = _gate(kind, [sign * 10.0, sign * mid, sign * mid, sign * 40.0])
    t = tables[kind]
    assert t["met"] is met
    assert t["median_abs_error_pct"] == pytest.approx(mid, abs=1e-6)
    assert math.copysign(1, t["median_error_pct"]) == sign and t["worst"]["error_pct"] == pytest.approx(sign * 40.0)
    assert all(tables[k]["met"] and tables[k]["median_abs_error_pct"] == 0 for k in tables if k != kind)
    assert set(tables) == set(st.DELAY_TABLES if kind in st.DELAY_TABLES else st.CONSTRAINT_TABLES)


# shipped 1.0, 0.05, -0.03, 0.0: largest |value| 1.0, floor 0.1; the last three points are below it,
# one negative and one zero, so their errors are (ours - shipped) / 0.1
FLOORED = ((1.0, 0.05, -0.03, 0.0), (1.0, 0.1, 0.1, 0.1))


@pytest.mark.parametrize("kind", st.CONSTRAINT_TABLES)
@pytest.mark.parametrize("axes", [CON_AXES, MPW_AXES], ids=["2d", "1d"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("mid, met", EDGES, ids=["just_past", "just_inside"])
def test_gate_constraint_below_the_floor(kind, axes, sign, mid, met):
    ship_vals, scale = FLOORED
    tables = _gate(kind, [sign * 10.0, sign * mid, sign * mid, sign * 40.0], ship_vals, scale, axes)
    t = tables[kind]
    assert t["met"] is met and t["n_undefined"] == 0
    assert t["median_abs_error_pct"] == pytest.approx(mid, abs=1e-6)
    assert t["worst"]["shipped_ns"] == 0.0 and t["worst"]["error_pct"] == pytest.approx(sign * 40.0)
    assert t["worst"]["floor_ns"] == pytest.approx(0.1)


# A hand-made hold-like table crossing zero (related x constrained, ns): largest |value| 0.30, floor 0.03
HOLD_LIKE = st.Table(axes=((RT, np.array([0.1, 0.5, 1.5])), (CT, np.array([0.1, 0.5, 1.5]))),
                     values=np.array([[-0.30, -0.20, -0.10], [-0.10, 0.00, 0.05], [0.02, 0.10, 0.20]]))


@pytest.mark.parametrize("kind", st.CONSTRAINT_TABLES)
@pytest.mark.parametrize("factor, median", [(2.0, 100.0), (0.5, 50.0), (-1.0, 200.0)],
                         ids=["twice", "half", "sign"])
def test_constraint_factor_two_and_sign_errors_fail(kind, factor, median):
    """ours = factor x shipped: at the seven points with |shipped| >= 0.03 the error is +100 %, -50 % or
    -200 %; 0.02 gives 66.7 / -33.3 / -133.3 %, 0.00 gives 0: the median is the plain figure."""
    ship = st.Group("D", ("CLK",), "", "hold_rising", "", "", {k: HOLD_LIKE for k in st.CONSTRAINT_TABLES})
    tabs = {k: HOLD_LIKE for k in st.CONSTRAINT_TABLES}
    tabs[kind] = st.Table(HOLD_LIKE.axes, factor * HOLD_LIKE.values)
    t = st.compare_groups([st.Group("D", ("CLK",), "", "hold_rising", "", "", tabs)], [ship])["tables"][kind]
    assert not t["met"] and t["median_abs_error_pct"] == pytest.approx(median)
    assert t["max_abs_error_pct"] == pytest.approx(median) and t["n"] == 9 and t["n_undefined"] == 0


@pytest.mark.parametrize("kind", st.CONSTRAINT_TABLES)
@pytest.mark.parametrize("pct, met", [(-25.01, False), (24.99, True)], ids=["just_past", "just_inside"])
def test_constraint_offset_of_the_scale_on_a_table_crossing_zero(kind, pct, met):
    """ours = shipped + pct x max(|shipped|, 0.03) at every point of HOLD_LIKE (zero and 0.02 included)."""
    scale = np.maximum(np.abs(HOLD_LIKE.values), 0.03)
    tabs = {k: HOLD_LIKE for k in st.CONSTRAINT_TABLES}
    tabs[kind] = st.Table(HOLD_LIKE.axes, HOLD_LIKE.values + pct / 100.0 * scale)
    ship = st.Group("D", ("CLK",), "", "hold_rising", "", "", {k: HOLD_LIKE for k in st.CONSTRAINT_TABLES})
    t = st.compare_groups([st.Group("D", ("CLK",), "", "hold_rising", "", "", tabs)], [ship])["tables"][kind]
    assert t["met"] is met and t["median_abs_error_pct"] == pytest.approx(abs(pct), abs=1e-6)
    assert t["max_abs_error_pct"] == pytest.approx(abs(pct), abs=1e-6)


def test_constraint_error_worked_by_hand():
    assert st.constraint_error_pct(0.033, 0.03, 0.02) == pytest.approx(10.0)      # |shipped| above the floor
    assert st.constraint_error_pct(0.03, -0.01, 0.02) == pytest.approx(200.0)     # 0.04 / 0.02
    assert st.constraint_error_pct(-0.02, 0.04, 0.02) == pytest.approx(-150.0)    # -0.06 / 0.04
    assert st.constraint_error_pct(0.001, 0.0, 0.02) == pytest.approx(5.0)        # shipped 0: 0.001 / 0.02
    assert st.constraint_error_pct(0.0, 0.0, 0.0) == 0.0                          # a table 0 everywhere
    assert st.constraint_error_pct(0.01, 0.0, 0.0) == math.inf
    # the delay kinds keep issue 6's rule; a constraint error needs its floor
    assert st.error_pct("cell_rise", 0.01, -0.01) == math.inf
    assert st.error_pct("rise_constraint", 0.01, -0.01, 0.02) == pytest.approx(100.0)
    with pytest.raises(st.CompareError):
        st.error_pct("fall_constraint", 0.01, -0.01)


def test_constraint_floor_is_ten_percent_of_the_largest_shipped_grid_value():
    a = st.Group("D", ("CLK",), "", "hold_rising", "SCE", "", {"rise_constraint": HOLD_LIKE})
    b = st.Group("D", ("CLK",), "", "hold_rising", "!SCE", "",
                 {"rise_constraint": st.Table(HOLD_LIKE.axes, HOLD_LIKE.values - 0.2)})   # largest |value| 0.5
    assert st.constraint_floor([a], "rise_constraint") == pytest.approx(0.03)
    assert st.constraint_floor([a, b], "rise_constraint") == pytest.approx(0.05)
    # from the grid, not from the interpolated points: a point far outside does not move it
    assert st.lookup(HOLD_LIKE, {RT: 5.0, CT: 5.0}) > 0.3
    assert st.constraint_floor([a], "rise_constraint") == pytest.approx(0.03)


def test_shipped_at_or_below_zero_counts_as_infinitely_far():
    assert st.relative_error_pct(0.01, -0.02) == math.inf
    assert st.relative_error_pct(-0.03, -0.02) == -math.inf
    assert st.relative_error_pct(0.0, 0.0) == 0.0
    # two undefined points of four push the median past any bound; one of four does not decide it
    ship = st.Group("Y", ("A",), "negative_unate", "combinational", "", "",
                    {k: _const_table([1.0, -0.1, -0.1, 1.0]) for k in st.DELAY_TABLES})
    ours = st.Group("Y", ("A",), "negative_unate", "combinational", "", "",
                    {k: _const_table([1.0, 0.1, 0.1, 1.0]) for k in st.DELAY_TABLES})
    t = st.compare_groups([ours], [ship])["tables"]["cell_rise"]
    assert t["n_undefined"] == 2 and not t["met"] and len(t["undefined_first"]) == 2
    assert t["median_abs_error_pct"] == math.inf and abs(t["worst"]["error_pct"]) == math.inf


# --- tri-state, latch and flop groups on hand-made libraries ------------------------------------

TRI, LATCH, FLOP = "handmade_tristate_1", "handmade_latch_1", "handmade_flop_1"


def _seq(path, cell):
    return st.cell_groups(path, cell)


def _one(groups, pin, ttype, sense=None):
    (g,) = [g for g in groups if g.pin == pin and g.ttype == ttype and (sense is None or g.sense == sense)]
    return g


def test_1d_lookup_hand_worked():
    """min_pulse_width over related_pin_transition: 0.2 / 0.4 / 1.0 ns at 0.1 / 0.5 / 1.5 ns."""
    t = st.Table(axes=((RT, np.array([0.1, 0.5, 1.5])),), values=np.array([0.2, 0.4, 1.0]))
    assert st.lookup(t, {RT: 0.5}) == pytest.approx(0.4) and not st.outside(t, {RT: 0.5})
    assert st.lookup(t, {RT: 1.0}) == pytest.approx(0.7)                        # 0.4 + 0.5 x 0.6
    assert st.lookup(t, {RT: 0.05}) == pytest.approx(0.175) and st.outside(t, {RT: 0.05})   # 0.2 - 0.125 x 0.2
    assert st.lookup(t, {RT: 2.0}) == pytest.approx(1.3) and st.outside(t, {RT: 2.0})       # 1.0 + 0.5 x 0.6
    assert st.lookup(t, {RT: 0.3, CT: 9.0}) == pytest.approx(0.3)              # a variable it lacks is not used


def test_seq_reference_read_in_ns_with_axes_by_name_and_scalars_skipped():
    ref = _seq(SEQ_REF, FLOP)
    hold = _one(ref, "D", "hold_rising").tables["rise_constraint"]
    assert dict(hold.axes)[RT] == pytest.approx([0.1, 0.5]) and dict(hold.axes)[CT] == pytest.approx([0.1, 0.5])
    # rows of the file are the constrained transition: -40 20 / -200 -100 ps
    assert st.lookup(hold, {RT: 0.1, CT: 0.1}) == pytest.approx(-0.04)
    assert st.lookup(hold, {RT: 0.5, CT: 0.1}) == pytest.approx(0.02)
    assert st.lookup(hold, {RT: 0.3, CT: 0.1}) == pytest.approx(-0.01)
    assert st.lookup(hold, {RT: 0.3, CT: 0.3}) == pytest.approx(-0.08)
    mpw = _one(ref, "CLK", "min_pulse_width")
    assert [v for v, _ in mpw.tables["rise_constraint"].axes] == [RT] and mpw.sense == ""
    assert st.lookup(mpw.tables["rise_constraint"], {RT: 0.05}) == pytest.approx(0.175)
    for path in (SEQ_REF, SEQ_OURS):
        dis = _one(_seq(path, TRI), "Z", "three_state_disable")
        assert set(dis.tables) == {"cell_rise", "cell_fall"} and dis.scalar == ("rise_transition", "fall_transition")
        assert dis.arc == "TE_B->Z:positive_unate three_state_disable"
    assert _one(_seq(SEQ_OURS, LATCH), "D", "setup_falling").arc == "GATE->D:setup_falling"
    assert _one(_seq(SEQ_OURS, FLOP), "Q", "rising_edge").arc == "CLK->Q:non_unate rising_edge"
    assert _one(_seq(SEQ_OURS, FLOP), "CLK", "min_pulse_width").arc == "CLK->CLK:min_pulse_width"
    assert _one(_seq(SEQ_OURS, LATCH), "Q", "combinational").arc == "D->Q:positive_unate"


SEQ_WANT = {
    TRI: {"n": {"cell_rise": 12, "cell_fall": 12, "rise_transition": 8, "fall_transition": 8},
          "arcs": {"A->Z:positive_unate", "TE_B->Z:negative_unate three_state_enable",
                   "TE_B->Z:positive_unate three_state_disable"},
          "under": {}, "extrapolated": {}},
    LATCH: {"n": {"cell_rise": 8, "cell_fall": 8, "rise_transition": 8, "fall_transition": 8,
                  "rise_constraint": 10, "fall_constraint": 8},
            "arcs": {"D->Q:positive_unate", "GATE->Q:non_unate rising_edge", "GATE->D:setup_falling",
                     "GATE->D:hold_falling", "GATE->GATE:min_pulse_width"},
            "under": {"fall_constraint": 4}, "extrapolated": {"rise_constraint": 1}},
    FLOP: {"n": {"cell_rise": 4, "cell_fall": 4, "rise_transition": 4, "fall_transition": 4,
                 "rise_constraint": 10, "fall_constraint": 10},
           "arcs": {"CLK->Q:non_unate rising_edge", "CLK->D:setup_rising", "CLK->D:hold_rising",
                    "CLK->CLK:min_pulse_width"},
           "under": {"fall_constraint": 4}, "extrapolated": {"rise_constraint": 1, "fall_constraint": 1}},
}


@pytest.mark.parametrize("cell", list(SEQ_WANT))
def test_seq_handmade_files_compare_at_ten_percent(cell):
    """Every point of ours is 10 % from the hand-worked reference (hold fall: -10 %), see the header of
    tests/cases/shipped_seq_ours.lib; the decoy groups are not taken."""
    want = SEQ_WANT[cell]
    r = st.compare_files(SEQ_OURS, SEQ_REF, cell)
    assert set(r["arcs"]) == want["arcs"]
    assert {k: t["n"] for k, t in r["tables"].items()} == want["n"] and list(r["tables"]) == list(want["n"])
    for kind, t in r["tables"].items():
        assert t["met"] and t["n_undefined"] == 0 and t["median_abs_error_pct"] == pytest.approx(10.0)
        assert t["max_abs_error_pct"] == pytest.approx(10.0)
        assert t["extrapolated_points"] == want["extrapolated"].get(kind, 0)
        e = r["errors_pct"][kind]
        assert sum(1 for x in e if x == pytest.approx(-10.0)) == want["under"].get(kind, 0)
        assert sum(1 for x in e if x == pytest.approx(10.0)) == len(e) - want["under"].get(kind, 0)
    for arc, a in r["arcs"].items():
        assert a["matched"] == [arc]
    if cell == TRI:
        assert r["arcs"]["TE_B->Z:positive_unate three_state_disable"]["scalar_skipped"] == ["rise_transition",
                                                                                             "fall_transition"]
    if cell == FLOP:
        floors = {arc: a.get("floor_ns") for arc, a in r["arcs"].items()}
        assert floors == {"CLK->Q:non_unate rising_edge": None,
                          "CLK->D:setup_rising": {"rise_constraint": 0.02, "fall_constraint": 0.05},
                          "CLK->D:hold_rising": {"rise_constraint": 0.02, "fall_constraint": 0.03},
                          "CLK->CLK:min_pulse_width": {"rise_constraint": 0.1, "fall_constraint": 0.09}}


def test_hold_point_below_the_floor_worked_by_hand():
    """Flop hold rise at related 0.3 ns, constrained 0.1 ns: shipped -0.01 ns, floor 0.1 x 0.2 ns;
    ours -0.008 ns is +10 % of 0.02 ns (the delay rule would have no error there)."""
    ours = _one(_seq(SEQ_OURS, FLOP), "D", "hold_rising")
    chosen, how = st.match(ours, _seq(SEQ_REF, FLOP))
    assert [g.ttype for g in chosen] == ["hold_rising"] and how == "no sense (constraint), unconditional"
    p = {RT: 0.3, CT: 0.1}
    s, ext = st.shipped_value(chosen, "rise_constraint", p)
    assert s == pytest.approx(-0.01) and not ext
    assert st.lookup(ours.tables["rise_constraint"], p) == pytest.approx(-0.008)
    floor = st.constraint_floor(chosen, "rise_constraint")
    assert floor == pytest.approx(0.02)
    assert st.error_pct("rise_constraint", -0.008, s, floor) == pytest.approx(10.0)
    assert st.relative_error_pct(-0.008, s) == math.inf


def test_timing_type_decides_the_match():
    """Ours' setup_falling group, relabelled setup_rising, meets the decoy (9 ns): about -98 %."""
    ref = _seq(SEQ_REF, LATCH)
    g = _one(_seq(SEQ_OURS, LATCH), "D", "setup_falling")
    assert [s.ttype for s in st.match(g, ref)[0]] == ["setup_falling"]
    decoy = st.Group(g.pin, g.related, g.sense, "setup_rising", "", "", g.tables)
    t = st.compare_groups([decoy], ref)["tables"]["rise_constraint"]
    assert not t["met"] and t["median_abs_error_pct"] > 95
    # a pin the shipped cell has no such group on
    with pytest.raises(st.CompareError, match="no timing group"):
        st.match(st.Group("GATE", ("GATE",), "", "hold_falling", "", "", g.tables), ref)


def test_table_kinds_must_agree():
    ref_tri, ours_tri = _seq(SEQ_REF, TRI), _seq(SEQ_OURS, TRI)
    dis = _one(ours_tri, "Z", "three_state_disable")
    # a driven transition on a disable arc where the shipped has a scalar one
    full = st.Group(dis.pin, dis.related, dis.sense, dis.ttype, "", "",
                    {**dis.tables, "rise_transition": dis.tables["cell_rise"]}, ("fall_transition",))
    with pytest.raises(st.CompareError, match="scalar"):
        st.compare_groups([full], ref_tri)
    # a flop's min_pulse_width without its fall_constraint
    ref_flop = _seq(SEQ_REF, FLOP)
    mpw = _one(_seq(SEQ_OURS, FLOP), "CLK", "min_pulse_width")
    half = st.Group(mpw.pin, mpw.related, "", mpw.ttype, "", "", {"rise_constraint": mpw.tables["rise_constraint"]})
    with pytest.raises(st.CompareError, match="fall_constraint"):
        st.compare_groups([half], ref_flop)
    # a 2-D min_pulse_width against the shipped 1-D one: the variables differ
    two_d = st.Group(mpw.pin, mpw.related, "", mpw.ttype, "", "",
                     {k: _const_table([0.3] * 4, CON_AXES) for k in st.CONSTRAINT_TABLES})
    with pytest.raises(st.CompareError, match="constrained_pin_transition"):
        st.compare_groups([two_d], ref_flop)
    # two groups of ours with one arc name
    hold = _one(_seq(SEQ_OURS, FLOP), "D", "hold_rising")
    with pytest.raises(st.CompareError, match="two timing groups"):
        st.compare_groups([hold, hold], ref_flop)


def test_sidecar_decks_for_delay_and_constraint_tables(tmp_path, monkeypatch):
    groups = [g for g in _seq(SEQ_OURS, FLOP) if g.ttype != "min_pulse_width"]
    side = tmp_path / "reports" / "liberty__tt_025C_1v80.json"
    side.parent.mkdir()
    rec = {"seq_table": {"deck": "aaaaaaaaaaaa", "index_1": [0.1, 0.3], "index_2": [0.001, 0.003]},
           "constraint": {"deck": "bbbbbbbbbbbb", "index": [0.1, 0.3]}}
    side.write_text(json.dumps({"cells": {FLOP: rec}}))
    monkeypatch.setattr(st, "REPO", tmp_path)
    got = st.sidecar_decks(FLOP, "tt_025C_1v80", groups)
    assert got["nldm_deck"] == "aaaaaaaaaaaa" and got["constraint_deck"] == "bbbbbbbbbbbb"
    # the min_pulse_width axis (0.05, 0.3) is not the sidecar's index: stale
    with pytest.raises(st.CompareError, match="stale"):
        st.sidecar_decks(FLOP, "tt_025C_1v80", _seq(SEQ_OURS, FLOP))
    stale = {**rec, "seq_table": {**rec["seq_table"], "index_2": [0.001, 0.004]}}
    side.write_text(json.dumps({"cells": {FLOP: stale}}))
    with pytest.raises(st.CompareError, match="stale"):
        st.sidecar_decks(FLOP, "tt_025C_1v80", groups)


def test_measured_text_for_constraint_kinds():
    r = {**st.compare_files(SEQ_OURS, SEQ_REF, FLOP), "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80"}
    assert st.figure(r["cell"], "fall_constraint", r["corner"]) == "shipped_tables.median.dfxtp_1.fall_constraint.tt_025C_1v80"
    m = st.measured_text(r, "fall_constraint")
    assert m.startswith("10.0 % of max(|shipped|, floor) over 10 points") and "constraint no sidecar" in m
    assert "related_pin_transition" in m and "floor" in m
    d = st.measured_text(r, "cell_rise")
    assert d.startswith("10.0 % over 4 points") and d.endswith("nldm no sidecar, ns, pF]")


@pytest.mark.parametrize("with_constraints, panels", [(False, 4), (True, 6)])
def test_histogram_gets_constraint_panels(tmp_path, with_constraints, panels):
    from matplotlib.image import imread
    errors = {k: [1.0, -2.0, 30.0] for k in st.DELAY_TABLES}
    if with_constraints:
        errors |= {k: [5.0, -40.0, math.inf] for k in st.CONSTRAINT_TABLES}
    png = st.histogram(errors, tmp_path / "h.png")
    assert imread(png).shape[1] == panels * 184         # 2.3 in x 80 dpi per panel


def test_pin_cap_classes_and_measured_text_of_the_new_cells():
    """recapo.liberty.shipped: the new cells have a histogram class, and a pin-cap figure's text
    (hand-made record: ours 30 % and 20 % low) names the pins and the deck."""
    from recapo.liberty import shipped
    want = {"ebufn_4": "tri-state", "dlxtp_1": "latch/flop", "sdfxtp_1": "latch/flop", "dfxtp_1": "latch/flop",
            "clkbuf_8": "buffer", "nand2_1": "NOR/NAND/INV"}
    assert {c: shipped.cell_class(c) for c in want} == want
    pins = {p: {a: {"error_pct": e} for a in shipped.ATTRS} for p, e in (("CLK", -30.0), ("D", -20.0))}
    r = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "n": 6, "median_abs_error_pct": 25.01,
         "max_abs_error_pct": 30.0, "pincap_deck": "cccccccccccc", "pins": pins}
    assert shipped.figure(r["cell"], r["corner"]) == "shipped.median.dfxtp_1.tt_025C_1v80"
    assert shipped.measured_text(r) == ("25.01 % over 6 values, max 30.0 %, ours low on every pin (capacitance "
                                        "CLK -30 %, D -20 %) [pincap cccccccccccc]")


# --- the kit's groups of the tri-state, latch and flop cells (structure only, no value) ----------

DEL4 = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RF = ("rise_constraint", "fall_constraint")
SHIPPED_SEQ = {
    "ebufn_4": {("Z", "A", "combinational", "positive_unate", DEL4, ()),
                ("Z", "TE_B", "three_state_enable", "negative_unate", DEL4, ()),
                ("Z", "TE_B", "three_state_disable", "positive_unate", ("cell_rise", "cell_fall"),
                 ("rise_transition", "fall_transition"))},
    "dlxtp_1": {("Q", "D", "combinational", "positive_unate", DEL4, ()),
                ("Q", "GATE", "rising_edge", "non_unate", DEL4, ()),
                ("D", "GATE", "setup_falling", "", RF, ()), ("D", "GATE", "hold_falling", "", RF, ()),
                ("GATE", "GATE", "min_pulse_width", "", ("rise_constraint",), ())},
    "dfxtp_1": {("Q", "CLK", "rising_edge", "non_unate", DEL4, ()), ("CLK", "CLK", "min_pulse_width", "", RF, ()),
                ("D", "CLK", "setup_rising", "", RF, ()), ("D", "CLK", "hold_rising", "", RF, ())},
    "sdfxtp_1": {("Q", "CLK", "rising_edge", "non_unate", DEL4, ()), ("CLK", "CLK", "min_pulse_width", "", RF, ())}
    | {(p, "CLK", t, "", RF, ()) for p in ("D", "SCD", "SCE") for t in ("setup_rising", "hold_rising")},
}


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
@pytest.mark.parametrize("short", list(SHIPPED_SEQ))
def test_shipped_seq_groups_are_read(short, corner):
    """The shipped groups of the new cells read with the docs/SEQUENTIAL.md arcs (our groups), the
    constraint tables over named transition axes (1-D for min_pulse_width), the disable transitions
    scalar: every group of ours has a shipped group to meet."""
    groups = st.cell_groups(kit().shipped_lib(corner), "sky130_fd_sc_hd__" + short)
    got = {(g.pin, " ".join(g.related), g.ttype, g.sense, tuple(k for k in DEL4 + RF if k in g.tables), g.scalar)
           for g in groups}
    assert got == SHIPPED_SEQ[short]
    for g in groups:
        assert not g.when
        for kind, t in g.tables.items():
            vars_ = [v for v, _ in t.axes]
            if kind in st.DELAY_TABLES:
                assert sorted(vars_) == sorted([T, L])
            elif g.ttype == "min_pulse_width":
                assert vars_ == [RT]
            else:
                assert sorted(vars_) == sorted([RT, CT])
        for kind in st.CONSTRAINT_TABLES:
            if kind in g.tables:
                assert st.constraint_floor([g], kind) > 0


# --- the real comparison: the written samples at the shipped corners -----------------------------

def _sample_cells(corner):
    text = st.sample_path(corner).read_text()
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M)


CASES_REAL = [(c, k) for k in SHIPPED_CORNERS for c in _sample_cells(k)]


@pytest.mark.parametrize("cell, corner", CASES_REAL, ids=[f"{c.split('__')[-1]}-{k}" for c, k in CASES_REAL])
def test_sample_against_shipped(cell, corner):
    """The accuracy gate on the written library: every table kind of every cell written meets its
    bound (25 %, or the class bound of the corner's committed verdict at ss/ff; docs/GATES.md)."""
    from recapo.liberty import verdict
    r = st.compare(cell, corner)
    assert r["ours_source"] == f"samples/recapo_hd__{corner}.lib"
    if "nldm_deck" in r:
        assert re.fullmatch(r"[0-9a-f]{12}", r["nldm_deck"])
    n_points = sum(t.values.size for g in st.cell_groups(st.sample_path(corner), cell) for t in g.tables.values())
    assert sum(t["n"] for t in r["tables"].values()) == n_points > 0
    bounds = verdict.load(corner, REPO / "reports")["class_bounds"]
    missed = []
    for kind, t in r["tables"].items():
        b, basis = verdict.table_bound(cell, kind, bounds)
        if t["median_abs_error_pct"] > b:
            missed.append(f"{st.figure(cell, kind, corner)}: {st.measured_text(r, kind)} > {b} % ({basis})")
    assert not missed, "\n".join(missed)


def test_cli_writes_report_and_histogram(tmp_path, monkeypatch):
    """The stage's CLI measures the candidate library (work/lib/candidate__<corner>.lib); here a
    copy of each committed sample stands in for it."""
    from recapo.liberty import writer
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setenv("RECAPO_CORNERS", " ".join(SHIPPED_CORNERS))
    monkeypatch.setenv("RECAPO_WORK", str(tmp_path / "work"))
    for k in SHIPPED_CORNERS:
        writer.candidate_path(k).parent.mkdir(parents=True, exist_ok=True)
        writer.candidate_path(k).write_bytes(st.sample_path(k).read_bytes())
    rc = st.main(["inv_1"])
    assert rc == 0
    rep = json.loads((tmp_path / "shipped_tables.json").read_text())
    png = tmp_path / "hist_shipped_tables.png"
    assert png.is_file() and png.stat().st_size < 100_000
    entries = rep["cells"]["sky130_fd_sc_hd__inv_1"]
    assert set(entries) == set(SHIPPED_CORNERS)
    for k, r in entries.items():
        assert r["ours_source"].endswith(f"candidate__{k}.lib") and rep["units"]["time"] == "ns"
        assert list(r["tables"]) == list(st.DELAY_TABLES)
        for kind in st.DELAY_TABLES:
            t = r["tables"][kind]
            assert t["figure"] == f"shipped_tables.median.inv_1.{kind}.{k}"
            assert t["met"] == (t["median_abs_error_pct"] <= st.BOUND_PCT)
        if k != "tt_025C_1v80":
            assert set(st.DELAY_TABLES) <= set(r["corner_scaling"])
    # a corner whose candidate is missing cannot be compared: the stage fails
    writer.candidate_path("ss_100C_1v60").unlink()
    assert st.main(["inv_1"]) == 1
