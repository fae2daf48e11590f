"""Drive ladder, Liberty limits and the NLDM axes (recapo.liberty.drive, docs/NLDM.md).

Measured at tt_025C_1v80 on a221oi_1 and mux2i_2 (the CI sample); the fastest edge needs the speed
probes of every default cell there. The shipped library is only compared against.
"""
import math

import pytest
from liberty.parser import parse_liberty

from recapo.cell import speed
from recapo.cell.model import COMBINATIONAL_CELLS, SEQUENTIAL_CELLS, cell
from recapo.kit import kit
from recapo.liberty import drive, header as lh, shipped
from recapo.sim.runner import Deck

TT = "tt_025C_1v80"
SAMPLE_CELLS = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2")


@pytest.fixture(scope="module")
def drives():
    return drive.measure_all([(c, TT) for c in SAMPLE_CELLS])


def test_spread_rule():
    g = drive.spread(0.01, 1.5, 12, 1.0)
    assert g[0] == 0.01 and g[-1] == 1.5 and len(g) == 12
    ratios = [b / a for a, b in zip(g, g[1:])]
    assert max(ratios) / min(ratios) < 1.01     # f = 1: geometric (values rounded to 4 digits)
    lin = drive.spread(0.01, 1.5, 12, 1e-9)
    steps = [b - a for a, b in zip(lin, lin[1:])]
    assert max(steps) / min(steps) < 1.01       # f -> 0: linear
    mid = drive.spread(0.01, 1.5, 12, drive.SPREAD_1)
    assert all(a < b for a, b in zip(mid, mid[1:]))
    # between the two: each value above the geometric one and below the linear one
    assert all(x <= y <= z for x, y, z in zip(g[1:-1], mid[1:-1], lin[1:-1]))
    for lo, hi, n in ((1.0, 1.0, 5), (2.0, 1.0, 5), (0.0, 1.0, 5), (0.1, 1.0, 1)):
        with pytest.raises(drive.DriveError):
            drive.spread(lo, hi, n)


LOADS = [4e-15 * 4 ** k for k in range(6)]


def _line(a, b):
    return [a + b * c for c in LOADS]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_gate(edge):
    """max_capacitance: linear between the rungs around max_transition; a limit not reached within
    the ladder, or already passed at its first rung, is an error (never a clipped value)."""
    d = Deck(f"synthetic/ladder_{edge}", "")
    tr = _line(0.02 if edge == "rise" else 0.01, 1e13 if edge == "rise" else 7e12)   # ns, ns per F
    c = drive._crossing(LOADS, tr, 1.5, d, edge)
    want = (1.5 - tr[0]) / ((tr[-1] - tr[0]) / (LOADS[-1] - LOADS[0]))
    assert c == pytest.approx(want, rel=1e-9)
    # just inside the ladder at both ends: found; just outside: an error naming the deck
    assert drive._crossing(LOADS, tr, tr[0] * (1 + 1e-6), d, edge) == pytest.approx(LOADS[0], rel=1e-3)
    assert drive._crossing(LOADS, tr, tr[-1] * (1 - 1e-6), d, edge) == pytest.approx(LOADS[-1], rel=1e-3)
    with pytest.raises(drive.DriveError, match="already reaches"):
        drive._crossing(LOADS, tr, tr[0] * (1 - 1e-6), d, edge)
    with pytest.raises(drive.DriveError, match="stays below"):
        drive._crossing(LOADS, tr, tr[-1] * (1 + 1e-6), d, edge)


def test_fastest_edge_is_the_library_fastest():
    fe = drive.fastest_edge(TT)
    assert fe["cell"] in COMBINATIONAL_CELLS and cell(fe["cell"]).functional(TT)
    assert 0.005 < fe["value"] < 0.03                       # ns at 1.8 V: a few gate delays of ps
    h = lh.header()
    probes = speed.probe_all([(c, TT) for c in COMBINATIONAL_CELLS if cell(c).functional(TT)])
    fastest = min(j["transition_s"] for p in probes.values() for j in p["jobs"]) / h.time_s
    assert fe["value"] == drive.round2(fastest)


def test_sequential_cells_drive_no_faster_edge():
    """The tri-state, latch and flop cells' fastest output transition at 4 fF (their own ladders)
    is slower than the library's fastest edge, so index_1 from it covers what they drive too."""
    from recapo.liberty import seq_table
    fe = drive.fastest_edge(TT)["value"]
    for name in SEQUENTIAL_CELLS:
        assert seq_table.ladder(name, TT)["fastest_transition"] > fe, name


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_drive_limits_and_axes(drives, name):
    r = drives[(cell(name).name, TT)]
    assert r["max_transition"]["value"] == 1.5
    assert r["index_1"][0] == drive.fastest_edge(TT)["value"] and r["index_1"][-1] == 1.5
    assert len(r["index_1"]) == drive.N_INDEX_1 and len(r["index_2"]) == drive.N_INDEX_2
    # c_min: the cell's own smallest input pin, which its pin-charge result measured
    assert 0.001 < r["c_min"]["value"] < 0.01 and r["c_min"]["pin"] in cell(name).inputs
    for o, v in r["outputs"].items():
        # the slowest output transition grows with load on the ladder and brackets max_transition
        w = v["worst_transition"]
        assert all(a < b for a, b in zip(w, w[1:])) and w[0] < 1.5 < w[-1]
        assert r["index_2"][-1] == pytest.approx(max(x["max_capacitance"] for x in r["outputs"].values()))


def within_factor_2(ours: float, theirs: float) -> bool:
    return 0.5 < ours / theirs < 2.0


@pytest.mark.parametrize("ratio,ok", [(2.0 * 0.999, True), (2.0 * 1.001, False), (0.5 * 1.001, True), (0.5 * 0.999, False)])
def test_factor_2_gate(ratio, ok):
    """The shipped comparison of max_capacitance: just inside a factor of 2 either way passes,
    just past it fails (over and under)."""
    assert within_factor_2(0.1 * ratio, 0.1) is ok


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_max_capacitance_against_shipped(drives, name):
    """Comparison only: the kit's max_capacitance of the same pin at the same corner is within a
    factor of 2 (catches a unit or factor-of-2 slip; measured a221oi_1 -18 %, mux2i_2 -13 %)."""
    c = cell(name)
    text = shipped.cell_group_text(kit().shipped_lib(TT), c.name)
    g = parse_liberty("library (cut) {\n" + text + "\n}\n").get_groups("cell")[0]
    r = drives[(c.name, TT)]
    for p in g.get_groups("pin"):
        o = str(p.args[0]).strip('"')
        if o in r["outputs"]:
            ours, theirs = r["outputs"][o]["max_capacitance"], float(p["max_capacitance"])
            assert within_factor_2(ours, theirs), (o, ours, theirs)


def test_ladder_windows_cover_the_rows(drives):
    """Every row's time scales at every index_2 load are positive and grow with the load."""
    r = drives[(cell(SAMPLE_CELLS[0]).name, TT)]
    w = drive.windows(r, r["index_2"])
    assert len(w["slow"]) == len(r["rows"]) == len(drive.rows(SAMPLE_CELLS[0]))
    for s, f in zip(w["slow"], w["fast"]):
        assert all(x > 0 and math.isfinite(x) for x in s + f)
        assert all(a <= b * (1 + 1e-9) for a, b in zip(s, s[1:])) and all(y <= x for x, y in zip(s, f))
