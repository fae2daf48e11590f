"""The cell model of the tri-state, latch and flop cells (docs/SEQUENTIAL.md): kinds, state and arcs
read from the kit's Verilog, and the truth runs that measure them."""
import pytest

from recapo.cell import logic, sequence, sequential, truth, truth_seq, verilog
from recapo.cell.model import COMBINATIONAL_CELLS, SEQUENTIAL_CELLS, cell
from recapo.kit import KitError
from recapo.sim.runner import Deck, SimError

NOMINAL, LOW_V = "tt_025C_1v80", "tt_025C_0v20"


def test_kinds_and_state_from_the_kit_verilog():
    assert [cell(c).kind for c in SEQUENTIAL_CELLS] == ["tristate", "latch", "flop", "flop"]
    assert {cell(c).kind for c in COMBINATIONAL_CELLS} == {"combinational"}
    s = sequential.storage(cell("sdfxtp_1"))
    assert (s.kind, s.clock, s.data, s.output) == ("flop", "CLK", ("D", "SCD", "SCE"), "Q")
    assert s.scan == {"data": "D", "scan_in": "SCD", "scan_enable": "SCE"}
    # next state as the kit's mux: D when SCE = 0, SCD when SCE = 1
    for code in range(8):
        v = logic.code_values(code, ["D", "SCD", "SCE"])
        assert s.next_of(v) == (v["SCD"] if v["SCE"] else v["D"])
        assert logic.evaluate(s.next_state, v) == s.next_of(v)
    l = sequential.storage(cell("dlxtp_1"))
    assert (l.kind, l.clock, l.data, l.scan) == ("latch", "GATE", ("D",), None)
    t = sequential.tristate(cell("ebufn_4"))
    assert (t.output, t.enable, t.off_level, t.three_state) == ("Z", "TE_B", 1, "(TE_B)")
    with pytest.raises(KitError, match="stores nothing"):
        sequential.storage(cell("inv_1"))


def test_verilog_sequential_simulation():
    f = verilog.module("sky130_fd_sc_hd__dfxtp_1")
    # unknown before a clock, captured on the rising edge only, held on falling and data edges
    got = [o["Q"] for o in f.simulate([{"CLK": 0, "D": 1}, {"CLK": 1}, {"D": 0}, {"CLK": 0}, {"CLK": 1}])]
    assert got == ["x", "1", "1", "1", "0"]
    l = verilog.module("sky130_fd_sc_hd__dlxtp_1")
    got = [o["Q"] for o in l.simulate([{"GATE": 1, "D": 1}, {"GATE": 0}, {"D": 0}, {"GATE": 1}, {"D": 1}])]
    assert got == ["1", "1", "1", "0", "1"]
    with pytest.raises(KitError, match="change at once"):
        verilog.udp_step(f.udps["sky130_fd_sc_hd__udp_dff$P"], ["0", "0"], ["1", "1"], "0")


def test_arcs_have_the_kit_shapes():
    names = lambda c: [(a.kind, a.related_pin, a.pin, a.sense) for a in c.arcs() + c.seq_arcs()]
    assert names(cell("ebufn_4")) == [("combinational", "A", "Z", "positive_unate"),
                                      ("three_state_enable", "TE_B", "Z", "negative_unate"),
                                      ("three_state_disable", "TE_B", "Z", "positive_unate")]
    assert names(cell("dlxtp_1")) == [("combinational", "D", "Q", "positive_unate"),
                                      ("rising_edge", "GATE", "Q", "non_unate"),
                                      ("setup_falling", "GATE", "D", ""), ("hold_falling", "GATE", "D", ""),
                                      ("min_pulse_width", "GATE", "GATE", "")]
    sdf = names(cell("sdfxtp_1"))
    assert sdf[0] == ("rising_edge", "CLK", "Q", "non_unate") and sdf[-1] == ("min_pulse_width", "CLK", "CLK", "")
    assert sorted(x[:3] for x in sdf[1:-1]) == sorted((f"{k}_rising", "CLK", p) for p in ("D", "SCD", "SCE")
                                                      for k in ("setup", "hold"))
    # states: every data code with the other value stored, so the output moves at the edge
    cq = cell("sdfxtp_1").seq_arcs()[0]
    assert len(cq.states) == 8
    for st in cq.states:
        d = dict(st)
        assert d[sequential.STATE] != sequential.storage(cell("sdfxtp_1")).next_of(d)
    # SCE's setup states: D and SCD differ (otherwise SCE changes nothing)
    sce = next(a for a in cell("sdfxtp_1").seq_arcs() if a.kind == "setup_rising" and a.pin == "SCE")
    assert [dict(s) for s in sce.states] == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert sequential.pulses(cell("dfxtp_1")) == ("rise", "fall") and sequential.pulses(cell("dlxtp_1")) == ("rise",)


def test_prepare_stores_the_value_then_sets_the_side():
    c = cell("sdfxtp_1")
    start, edges, ready = sequence.prepare(c, {"CLK": 0, "D": 1, "SCD": 0, "SCE": 1}, 1, 0, 1.0, 0.01)
    steps = [start] + [{e.pin: e.level} for e in sorted(edges, key=lambda e: e.t)]
    q = c.verilog.simulate(steps)[-1]["Q"]
    assert q == "1" and ready > max(e.t for e in edges)
    assert sequence.levels_of(sequence.Job(start, edges, ready), ready, c.inputs) == \
        {"CLK": 0, "D": 1, "SCD": 0, "SCE": 1}


def test_compose_values_keep_negative_numbers_apart():
    from recapo.sim.runner import compose_values
    # ngspice reads "1 -2" as 1 - 2: a negative value is parenthesised; a pad ends the list
    assert compose_values([1, -2, 3.5e-9, -1e-12]) == "1 (-2) 3.5e-09 (-1e-12) 0"


@pytest.mark.parametrize("name", SEQUENTIAL_CELLS)
def test_truth_at_nominal_equals_the_kit(name):
    c = cell(name)
    r = truth.status(c, NOMINAL)
    assert r["functional"] and r["kind"] == c.kind
    if c.kind == "tristate":
        assert r["function"] == {"Z": "(A)"} and r["three_state"] == "(TE_B)"
        # driven codes within 3 % of their rail under the 100 kOhm pull, high-Z codes follow the pull
        for code, (l0, l1) in enumerate(r["levels_pct"]["Z"]):
            if logic.code_values(code, c.inputs)["TE_B"]:
                assert l0 < 1 and l1 > 99
            else:
                assert abs(l0 - l1) < 3
    else:
        assert r["function"] == {"Q": "IQ"} and r["next_state"] == sequential.storage(c).next_state
        assert r["samples_checked"] >= 4 * 2 ** len(sequential.storage(c).data)


@pytest.mark.parametrize("name", SEQUENTIAL_CELLS)
def test_not_functional_at_0v2_is_a_finding(name):
    """The hvt pull-ups: none of the four works at tt 25 C 0.2 V (a finding, so dont_use)."""
    r = truth.status(cell(name), LOW_V)
    assert r["functional"] is False and r["finding"]
    assert 20 < r["worst_level_pct"] < 80 or "Verilog" in r["finding"] or "moves" in r["finding"]


def _deck():
    return Deck("test/truth_seq", "* none\n")


def _tristate_res(levels):
    """meas of a one-supply tri-state run: levels[(code)] = (pulled to 0, pulled to Vdd) in % of 1 V."""
    n = len(levels)
    m = {"vs": [1.0] * 2 * n, "code": [k // 2 for k in range(2 * n)], "pull": [0, 1] * n,
         "v_z": [x / 100 for pair in levels for x in pair]}
    return {"meas": m}


@pytest.mark.parametrize("driven, highz, bad", [
    ((19.9, 20.0), (0.0, 100.0), False),   # driven low just inside 20 %
    ((20.1, 20.1), (0.0, 100.0), True),    # just past
    ((80.0, 81.0), (0.0, 100.0), False),   # driven high just inside 80 %
    ((79.9, 80.0), (0.0, 100.0), True),    # one pull just past
    ((0.0, 0.0), (20.0, 80.0), False),     # high-Z follows both pulls just inside
    ((0.0, 0.0), (20.1, 80.0), True),      # pulled to 0 stays just past 20 %
    ((0.0, 0.0), (20.0, 79.9), True),      # pulled to Vdd stays just under 80 %
])
def test_tristate_classification_gates(driven, highz, bad):
    c = cell("ebufn_4")
    # codes (A, TE_B): 00 driven low, 01 high-Z, 10 driven high (given), 11 high-Z
    levels = [driven, highz, (100.0, 100.0), (0.0, 100.0)] if driven[0] < 50 else \
             [(0.0, 0.0), highz, driven, (0.0, 100.0)]
    row = truth_seq._tristate_rows(c, _deck(), _tristate_res(levels))[0]
    assert bool(row["bad"]) is bad, row


def _seq_res(c, jobs, y, ye):
    """meas of a one-supply sequence run: every sample of every job at y, its settle value ye (V)."""
    m = {"vs": [1.8] * len(jobs), "job": list(range(len(jobs)))}
    ns = len(jobs[0].info["samples"])
    for i in range(ns):
        m[f"q{i}_q"] = [y(j, i) for j in jobs]
        m[f"c{i}_q"] = [ye(j, i) for j in jobs]
    return {"meas": m}


@pytest.mark.parametrize("level, settle, bad", [
    (0.0, 0.0, False), (0.2 * 1.8 - 1e-6, 0.2 * 1.8 - 1e-6, False), (0.2 * 1.8 + 1e-3, 0.2 * 1.8 + 1e-3, True),
    (0.0, 0.05 * 1.8 - 1e-6, False), (0.0, 0.05 * 1.8 + 1e-3, True)])
def test_sequence_classification_gates(level, settle, bad):
    """A sample counts if it is a logic level (<= 20 % / >= 80 %), the Verilog's, and settled
    (within 5 % of Vdd of its value earlier in the phase); the right level is the rail here, the
    deviation goes toward mid-rail."""
    c = cell("dfxtp_1")
    jobs = truth_seq.seq_jobs(c, 1.0, 0.01)
    def y(j, i):
        want = j.info["expect"][i]["Q"]
        return 1.8 - level if want == "1" else level
    def ye(j, i):
        want = j.info["expect"][i]["Q"]
        return 1.8 - settle if want == "1" else settle
    row = truth_seq._seq_rows(c, _deck(), _seq_res(c, jobs, y, ye), jobs)[0]
    assert bool(row["bad"]) is bad
    if bad:
        return
    wrong = truth_seq._seq_rows(c, _deck(), _seq_res(c, jobs, lambda j, i: 1.8 - y(j, i), ye), jobs)[0]
    assert wrong["bad"] and any("Verilog" in b["why"] for b in wrong["bad"])


def test_logic_corner_mismatch_is_an_error_not_a_finding():
    rec = {"cell": "x"}
    with pytest.raises(SimError, match="the bench"):
        truth_seq._not_functional(rec, "the bench", None, NOMINAL, _deck())
    assert truth_seq._not_functional(dict(rec), "a finding", None, LOW_V, _deck())["functional"] is False


# --- constraint tables: every state, every point (issue 14) --------------------------------------
# recapo.liberty.constraint takes the per-point maximum over a check's side states. Before issue 14
# a state that lacked a table the others had dropped out of that maximum, and a point no job
# filled stayed null in the table, both without a word.

def _states(n=2, kinds=("rise_constraint", "fall_constraint"), size=3):
    return [{"state": {"IQ": k}, "tables": {t: [[0.01 * (i + j + k) for j in range(size)] for i in range(size)]
                                            for t in kinds},
             "ref_delay": {t: [0.1] * size * size for t in kinds}} for k in range(n)]


def test_constraint_states_complete_pass():
    from recapo.liberty import constraint
    constraint.check_states("dfxtp_1", "tt_025C_1v80", "setup_rising:CLK->D", _states(), ["0" * 12])
    # a check with one edge only (the latch's min_pulse_width): the same one in every state
    constraint.check_states("dlxtp_1", "tt_025C_1v80", "min_pulse_width:GATE->GATE",
                            _states(kinds=("rise_constraint",)), ["0" * 12])


@pytest.mark.parametrize("garble", ["state lacks a table", "point not filled", "no states", "no tables",
                                    "ref_delay missing"])
def test_constraint_states_incomplete_fail(garble):
    from recapo.liberty import constraint
    st = _states()
    if garble == "state lacks a table":
        del st[1]["tables"]["fall_constraint"]
    elif garble == "point not filled":
        st[0]["tables"]["rise_constraint"][2][1] = None
    elif garble == "no states":
        st = []
    elif garble == "no tables":
        for s in st:
            s["tables"].clear()
    else:
        del st[1]["ref_delay"]["rise_constraint"]
    with pytest.raises(constraint.ConstraintError, match="dfxtp_1 tt_025C_1v80 setup_rising:CLK->D"):
        constraint.check_states("dfxtp_1", "tt_025C_1v80", "setup_rising:CLK->D", st, ["0" * 12])
