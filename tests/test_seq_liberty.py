"""Delay tables, constraints and Liberty of the tri-state, latch and flop cells (docs/SEQUENTIAL.md):
the benches' gates (just inside passes, just past fails) and measured values against stated bounds.
The independent simulation of the written tables is tests/test_verify_seq.py."""
import json
import re
from pathlib import Path

import pytest
from conftest import full_library

from recapo.cell import sequential
from recapo.cell.model import SEQUENTIAL_CELLS, cell
from recapo.liberty import constraint, seq_table, writer
from recapo.sim.runner import Deck, SimError

REPO = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
SHIPPED = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_rows_cover_every_delay_arc_and_state():
    for name in SEQUENTIAL_CELLS:
        c = cell(name)
        rs = seq_table.rows(c)
        for a in seq_table.delay_arcs(c):
            mine = [r for r in rs if r["key"] == seq_table.key(a)]
            per_state = 2 if a.kind == "combinational" else 1
            assert len(mine) == per_state * len(a.states), (name, a)
    # enable: TE_B falls, Z goes to A; disable: TE_B rises, 0 -> Z is cell_rise, Z held 10 % off its level
    en = [r for r in seq_table.rows(cell("ebufn_4")) if r["arc"].kind == "three_state_enable"]
    assert [(r["in_edge"], r["value"], r["out_edge"], r["pull"]) for r in en] == \
        [("fall", 0, "fall", (1, None)), ("fall", 1, "rise", (0, None))]
    dis = [r for r in seq_table.rows(cell("ebufn_4")) if r["arc"].kind == "three_state_disable"]
    assert [(r["in_edge"], r["value"], r["out_edge"], r["mode"]) for r in dis] == \
        [("rise", 0, "rise", 1), ("rise", 1, "fall", 1)]
    assert [round(r["pull"][0], 6) for r in dis] == [0.1, 0.9]


def _meas(n, **kw):
    base = {"nd": [1e-10] * n, "ns": [5e-11] * n, "ny0": [0.0] * n, "ny1": [1.8] * n, "ni0": [1e-5] * n,
            "ni1": [0.0] * n, "nz": [1.8] * n}
    base.update({k: [v] * n for k, v in kw.items()})
    return {"meas": base}


def _rise_row():
    return next(r for r in seq_table.rows(cell("dfxtp_1")) if r["out_edge"] == "rise")


@pytest.mark.parametrize("kw, bad", [
    ({}, False),
    ({"ny1": 1.8 * 0.95 + 1e-6, "nz": 1.8 * 0.95 + 1e-6}, False),                  # end level, 5 % of Vdd
    ({"ny1": 1.8 * 0.95 - 1e-4, "nz": 1.8 * 0.95 - 1e-4}, True),
    ({"ny0": 1.8 * 0.05 - 1e-6}, False), ({"ny0": 1.8 * 0.05 + 1e-4}, True),      # start level
    ({"nz": 1.8 - 0.01 * 1.8 + 1e-6}, False), ({"nz": 1.8 - 0.01 * 1.8 - 1e-4}, True),   # settled: 1 % of swing
])
def test_table_point_gates_voltage(kw, bad):
    r = _rise_row()
    d = Deck("test/seq_table", "*\n")
    if bad:
        with pytest.raises(SimError):
            seq_table._check(cell("dfxtp_1"), d, [r], _meas(1, **kw), 1.8)
    else:
        seq_table._check(cell("dfxtp_1"), d, [r], _meas(1, **kw), 1.8)


@pytest.mark.parametrize("ni1, bad", [(0.999e-6, False), (1.001e-6, True), (-0.999e-6, False), (-1.001e-6, True)])
def test_disable_current_gate(ni1, bad):
    """The driver current must fall below DISABLE_FRAC of its pre-edge value by the end."""
    r = next(r for r in seq_table.rows(cell("ebufn_4")) if r["mode"] == 1)
    d = Deck("test/seq_table", "*\n")
    res = _meas(1, ni0=1e-5, ni1=ni1)
    if bad:
        with pytest.raises(SimError, match="does not fall"):
            seq_table._check(cell("ebufn_4"), d, [r], res, 1.8)
    else:
        seq_table._check(cell("ebufn_4"), d, [r], res, 1.8)


def _result(kind: str, name: str, corner: str) -> dict:
    mod = {"seq_table": seq_table, "constraint": constraint}[kind]
    p = mod.result_path(cell(name), corner)
    assert p.is_file(), f"{p} missing: make seq"
    return json.loads(p.read_text())


@pytest.fixture(scope="module")
def ci_flop():
    """The CI sample's flop at tt (built by make frags in tests/test_ci_sample.py, cached)."""
    return {"tables": seq_table.load("dfxtp_1", TT), "checks": constraint.load("dfxtp_1", TT)}


def test_flop_setup_plus_hold_is_a_positive_window(ci_flop):
    """A flop samples in a window no narrower than zero: setup + hold >= -2 x the bisection
    resolution at every (clock, data) transition and data edge (the two boundaries meet where the
    data edge is fast and the clock slow: 1.5 ns clock, 11 ps data at tt gives +43.17 / -43.17 ps);
    min_pulse_width positive and growing with the clock transition."""
    arcs = ci_flop["checks"]["arcs"]
    res_ns = ci_flop["checks"]["rule"]["resolution_s"] * 1e9
    for t in ("rise_constraint", "fall_constraint"):
        s, h = arcs["setup_rising:CLK->D"][t], arcs["hold_rising:CLK->D"][t]
        for i in range(constraint.N_CON):
            for j in range(constraint.N_CON):
                assert s[i][j] + h[i][j] >= -2 * res_ns, (t, i, j, s[i][j], h[i][j])
    mpw = arcs["min_pulse_width:CLK->CLK"]
    for t in ("rise_constraint", "fall_constraint"):
        assert all(x > 0 for x in mpw[t]) and mpw[t] == sorted(mpw[t]), mpw[t]


def test_flop_clock_to_q_bounds(ci_flop):
    """clock->Q at tt: between 0.1 and 0.4 ns at the fastest clock and lightest load (the kit's
    hd flops are 0.2-0.35 ns there), growing with the load; the worst state is at least every state."""
    a = ci_flop["tables"]["arcs"]["rising_edge:CLK->Q:non_unate"]
    for t in ("cell_rise", "cell_fall"):
        assert 0.1 < a[t][0][0] < 0.4, (t, a[t][0][0])
        assert all(row == sorted(row) for row in a[t])
        for st in a["per_state"]:
            if t in st:
                assert all(x <= y + 1e-12 for r1, r2 in zip(st[t], a[t]) for x, y in zip(r1, r2))


def test_written_flop_matches_its_results(ci_flop):
    """Copy check: the fragment carries the result's numbers (the independent comparison is
    tests/test_verify_seq.py)."""
    text, rep = writer.fragment("dfxtp_1", TT)
    assert 'ff ("IQ", "IQ_N") {' in text and 'clocked_on : "CLK";' in text and 'next_state : "(D)";' in text
    assert "clock : true;" in text and "timing_type : rising_edge;" in text
    s = ci_flop["checks"]["arcs"]["setup_rising:CLK->D"]["rise_constraint"][0]
    row = re.search(r"timing_type : setup_rising;\s*rise_constraint \(recapo_con_4x4\) \{\s*index_1 \([^)]*\);\s*"
                    r'index_2 \([^)]*\);\s*values \("([^"]+)"', text).group(1)
    assert [float(x) for x in row.split(",")] == pytest.approx(s, rel=1e-5)
    assert rep["kind"] == "flop" and rep["constraint"]["deck"] == ci_flop["checks"]["deck"]


# --- QA rule (c) on the state, three_state and constraint groups (faults on copies) ---------------

@pytest.fixture(scope="module")
def full_text(tmp_path_factory) -> str:
    """A tt library that holds the four cells: the written sample leaves dlxtp_1, sdfxtp_1 and
    dfxtp_1 out (docs/GATES.md), so the candidate library or the pinned sample (conftest)."""
    return full_library(TT, NEW, tmp_path_factory.mktemp("full")).read_text()


def _findings(text: str, tmp_path, cells) -> list:
    from recapo.liberty import qa
    p = tmp_path / "lib.lib"
    p.write_text(text)
    # rules (a) and (b) need measured results this test does not give: they come back as named
    # CannotRun items (not findings); rule (c), judged here, needs none
    left: list = []
    return [f for f in qa.check(p, measured=set(), cannot_run=left) if any(c in f.where for c in cells)]


def _in_cell(text: str, cell_name: str, old: str, new: str) -> str:
    a, b = writer.cell_span(text, cell_name)
    body = text[a:b]
    assert old in body, (cell_name, old)
    return text[:a] + body.replace(old, new, 1) + text[b:]


NEW = ["sky130_fd_sc_hd__" + c for c in ("ebufn_4", "dlxtp_1", "sdfxtp_1", "dfxtp_1")]


def test_qa_clean_sample_new_cells(full_text, tmp_path):
    assert _findings(full_text, tmp_path, NEW) == []


@pytest.mark.parametrize("cell_name, old, new, what", [
    ("sky130_fd_sc_hd__dfxtp_1", 'next_state : "(D)";', 'next_state : "(!D)";', "next state"),
    ("sky130_fd_sc_hd__sdfxtp_1", 'next_state : "(SCD&SCE) | (D&!SCE)";', 'next_state : "(SCD&SCE) | (D&SCE)";',
     "next state"),
    ("sky130_fd_sc_hd__dlxtp_1", 'enable : "GATE";', 'enable : "D";', "clock"),
    ("sky130_fd_sc_hd__ebufn_4", 'three_state : "(TE_B)";', 'three_state : "(!TE_B)";', "three_state"),
    ("sky130_fd_sc_hd__dfxtp_1", "timing_type : hold_rising;", "timing_type : setup_rising;", "constraint groups"),
    ("sky130_fd_sc_hd__dfxtp_1", "timing_type : rising_edge;", "timing_type : falling_edge;", "timing_sense"),
    ("sky130_fd_sc_hd__ebufn_4", "timing_type : three_state_disable;", "timing_type : three_state_enable;",
     "timing_sense"),
])
def test_qa_state_and_check_faults(full_text, tmp_path, cell_name, old, new, what):
    fs = _findings(_in_cell(full_text, cell_name, old, new), tmp_path, [cell_name])
    assert fs and any(what in f.what for f in fs), [str(f) for f in fs]
