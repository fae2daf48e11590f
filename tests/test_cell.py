"""The cell model: ports from the kit, measured truth tables, arcs and side states, speed probe."""
import re

import pytest

from recapo.cell import logic, speed, truth, verilog
from recapo.cell.model import COMBINATIONAL_CELLS, cell
from recapo.kit import Kit, KitError
from recapo.sim.runner import Deck, SimError

NOMINAL, LOW_V = "tt_025C_1v80", "tt_025C_0v20"


def test_ports_and_directions_from_the_kit():
    c = cell("fa_1")
    assert c.name == "sky130_fd_sc_hd__fa_1"
    assert c.inputs == ["A", "B", "CIN"] and c.outputs == ["COUT", "SUM"]
    assert cell("mux2i_2").inputs == ["A0", "A1", "S"]
    assert cell("clkbuf_8").outputs == ["X"]
    # devices from the netlist, W in um with the kit's scale
    d = {x.name: x for x in cell("inv_1").netlist().devices}
    assert (d["X0"].device, d["X0"].w, d["X0"].l) == ("nfet_01v8", pytest.approx(0.65), pytest.approx(0.15))
    assert (d["X1"].device, d["X1"].polarity) == ("pfet_01v8_hvt", "p")


def test_unknown_cell_and_kit_are_errors():
    with pytest.raises(KitError):
        cell("sky130_fd_sc_hd__nosuchcell_1")
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit").check()


def test_verilog_model_evaluates_gates_and_udps():
    # the kit's mux2i uses a UDP table, ebufn a bufif0 (high-Z), a221oi plain gates
    m = verilog.module("sky130_fd_sc_hd__mux2i_2")
    assert m.evaluate({"A0": 1, "A1": 0, "S": 0}) == {"Y": "0"}
    assert m.evaluate({"A0": 1, "A1": 0, "S": 1}) == {"Y": "1"}
    e = verilog.module("sky130_fd_sc_hd__ebufn_4")
    assert e.evaluate({"A": 1, "TE_B": 1}) == {"Z": "z"} and e.evaluate({"A": 1, "TE_B": 0}) == {"Z": "1"}
    assert verilog.module("sky130_fd_sc_hd__dfxtp_1").sequential
    with pytest.raises(KitError, match="sequential"):
        verilog.module("sky130_fd_sc_hd__dfxtp_1").evaluate({"CLK": 0, "D": 1})


@pytest.mark.parametrize("name", COMBINATIONAL_CELLS)
def test_truth_table_measured_equals_verilog(name):
    """Our DC table at nominal is functional and equal to the kit's Verilog (compute raises on a
    mismatch, naming the code); every level sits within 1 % of Vdd from its rail."""
    c = cell(name)
    r = truth.load(c, NOMINAL)
    assert r["functional"] and re.fullmatch(r"[0-9a-f]{12}", r["deck"])
    assert r["bits"] == {o: list(v) for o, v in c.verilog_table().bits.items()}
    assert r["worst_rail_distance_pct"] < 1.0


def test_senses_and_arcs_as_the_kit_writes_them():
    mux = cell("mux2i_2")
    assert mux.table().timing_sense("S", "Y") == "non_unate"
    assert [a.name for a in mux.arcs()] == ["A0->Y:negative_unate", "A1->Y:negative_unate",
                                           "S->Y:positive_unate", "S->Y:negative_unate"]
    fa = cell("fa_1")
    t = fa.table()
    assert {t.timing_sense(p, "COUT") for p in fa.inputs} == {"positive_unate"}
    assert {t.timing_sense(p, "SUM") for p in fa.inputs} == {"non_unate"}
    assert len(fa.arcs()) == 9
    a221 = cell("a221oi_1")
    # every sensitising side state, not one: A1 moves Y when A2 = 1, C1 = 0 and not (B1 & B2)
    a1 = [a for a in a221.arcs() if a.related_pin == "A1"][0]
    assert sorted(tuple(sorted(dict(s).items())) for s in a1.states) == [
        (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0)), (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)),
        (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0))]
    assert len(a221.pin_states("C1")) == 9
    assert cell("clkbuf_8").arcs()[0].sense == "positive_unate"


def _res(levels, outs=("Y",)):
    n = len(levels[outs[0]])
    return {"meas": {"code": [float(c) for c in range(n)], **{f"v_{o.lower()}": levels[o] for o in outs}}}


@pytest.mark.parametrize("frac,want", [(0.1999, 0), (0.8001, 1)])
def test_classify_just_inside_the_thresholds(frac, want):
    d = Deck("synthetic/inside", "*@meas code v_y\n")
    lv = [1.8 * frac] + [0.0, 1.8, 0.0]
    assert truth.classify(d, _res({"Y": lv}), 1.8, ["A", "B"], ["Y"])["Y"][0] == want


@pytest.mark.parametrize("frac", [0.2001, 0.7999])
def test_classify_just_past_the_thresholds_is_not_functional(frac):
    d = Deck("synthetic/mid", "*@meas code v_y\n")
    with pytest.raises(truth.NotFunctional, match=r"synthetic/mid.*not a logic level"):
        truth.classify(d, _res({"Y": [1.8 * frac, 0.0, 1.8, 0.0]}), 1.8, ["A", "B"], ["Y"])


def test_classify_checks_every_output():
    d = Deck("synthetic/two", "*@meas code v_cout v_sum\n")
    ok = [0.0, 1.8]
    with pytest.raises(truth.NotFunctional, match="SUM"):
        truth.classify(d, _res({"COUT": ok, "SUM": [0.0, 0.9]}, ("COUT", "SUM")), 1.8, ["A"], ["COUT", "SUM"])


def test_classify_other_failures_are_not_a_finding():
    d = Deck("synthetic/short", "*@meas code v_y\n")
    res = {"meas": {"code": [0.0, 1.0, 2.0], "v_y": [1.8, 0.0, 0.0]}}
    with pytest.raises(SimError, match="expected 4 codes") as e:
        truth.classify(d, res, 1.8, ["A", "B"], ["Y"])
    assert not isinstance(e.value, truth.NotFunctional)


def test_verilog_cross_check_names_the_code():
    c = cell("nand2_1")
    d = Deck("synthetic/xcheck", "*@meas code v_y\n")
    bits = {"Y": [1, 1, 1, 0]}
    truth.cross_check(c, d, bits)           # the true table passes
    bits["Y"][2] = 0
    with pytest.raises(SimError, match=r"synthetic/xcheck.*Y at code 10 .*Verilog says 1"):
        truth.cross_check(c, d, bits)


def test_not_functional_at_0v2_is_a_finding():
    """At 0.2 V (tt, 25 C) series hvt pull-ups lose against the off nfets' leakage: a221oi_1's Y sits
    at 36.6 % of Vdd with all inputs low. The inverter still works there."""
    t = truth.status(cell("a221oi_1"), LOW_V)
    assert t["functional"] is False and t["worst_code"] == "00000"
    assert 100 * truth.LOW < t["worst_level_pct"] < 100 * truth.HIGH
    with pytest.raises(truth.NotFunctional, match=t["deck"]):
        truth.load(cell("a221oi_1"), LOW_V)
    assert truth.status(cell("inv_1"), LOW_V)["functional"] is True


def test_vmin_scan_brackets_the_finding():
    v = truth.vmin(cell("a221oi_1"), ("tt_025C",))["conditions"]["tt_025C"]
    assert v["vmin_V"] is not None and 0.2 < v["vmin_V"] < 1.6
    assert v["bits_at_vmin"] == {"Y": list(cell("a221oi_1").verilog_table().bits["Y"])}
    assert v["scan"][0]["vdd_V"] == pytest.approx(0.2) and v["scan"][0]["functional"] is False
    # the finding, checked by another deck: the scan's 0.2 V row gives the truth deck's worst level
    t = truth.status(cell("a221oi_1"), LOW_V)
    assert v["scan"][0]["worst_level_pct"] == pytest.approx(t["worst_level_pct"], abs=0.01)
    assert v["deck"] != t["deck"]


@pytest.fixture(scope="module")
def probes():
    pairs = [(c, k) for c in ("a221oi_1", "mux2i_2") for k in (NOMINAL, LOW_V)]
    return speed.probe_all(pairs)


def test_speed_probe_one_deck_every_state(probes):
    for (name, k), p in probes.items():
        c = cell(name)
        assert re.fullmatch(r"[0-9a-f]{12}", p["deck"])
        want = sum(2 * len(c.pin_states(x)) for x in c.inputs)
        assert len(p["jobs"]) + len(p["still"]) >= want
        for j in p["jobs"]:
            # a near-step input: the output's 50 % comes after the input's, within the window
            assert 0 < j["delay50_s"] < p["H_s"] and 0 < j["transition_s"] < p["H_s"]
        if p["functional"]:
            assert not p["still"]


def test_speed_probe_scales_with_the_corner(probes):
    for name in ("a221oi_1", "mux2i_2"):
        fast, slow = probes[(cell(name).name, NOMINAL)], probes[(cell(name).name, LOW_V)]
        # 0.2 V is sub-threshold: orders of magnitude slower, and the window grows with it
        assert slow["t_p_s"] > 1e3 * fast["t_p_s"] and slow["H_s"] > fast["H_s"]
        # tt 1.8 V, 4 fF: a small hd cell switches in 5 ps .. 1 ns
        assert 5e-12 < fast["t_p_s"] < 1e-9


def test_arc_out_edge():
    a = logic.Arc("combinational", "A", "Y", "negative_unate", ())
    assert a.out_edge("rise") == "fall" and a.out_edge("fall") == "rise"
    assert logic.Arc("combinational", "A", "X", "positive_unate", ()).out_edge("rise") == "rise"


# --- the truth report's fields: null only where a record cannot have one (issue 14) --------------
# Before issue 14 every field was read with r.get(x), so a record that lost a measured field
# (its worst code, its function) was reported as null without a word.

REPORT_CASES = [("a221oi_1", NOMINAL), ("a221oi_1", LOW_V), ("dfxtp_1", NOMINAL), ("dfxtp_1", LOW_V)]


@pytest.mark.parametrize("name,k", REPORT_CASES)
def test_truth_report_fields_as_committed(name, k):
    # the committed reports/truth.json holds these fields for the same decks, byte for byte
    import json
    from recapo.kit import REPO
    c = cell(name)
    got = truth.report_corner(c, k, truth.status(c, k))
    assert got == json.loads((REPO / "reports" / "truth.json").read_text())["cells"][c.name]["corners"][k]


@pytest.mark.parametrize("name,k", REPORT_CASES)
def test_truth_report_field_missing_or_extra_fails(name, k):
    c = cell(name)
    r = truth.status(c, k)
    can_miss = {"finding"} if r["functional"] else {"function"}
    if r["functional"] and c.kind != "combinational":
        can_miss |= {"worst_output", "worst_code", "worst_level_pct"}
    for x in truth.REPORT_FIELDS:
        garbled = dict(r)
        if x in can_miss:
            garbled[x] = "added"             # a field this kind of record cannot have
        else:
            del garbled[x]                   # a measured field lost
        with pytest.raises(SimError, match=x):
            truth.report_corner(c, k, garbled)


# --- the report's cell section: every spine corner of every cell (issue 14) ----------------------
# Before issue 14 a cell without a truth record or speed probe at a spine corner got a "-" there.

@pytest.mark.parametrize("stage", ["truth", "speed"])
def test_report_cells_section_hole_fails(tmp_path, monkeypatch, stage):
    import json
    from recapo import report
    from recapo.kit import REPO
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    reps = {n: json.loads((REPO / "reports" / f"{n}.json").read_text()) for n in ("truth", "speed")}
    for n, r in reps.items():
        (tmp_path / f"{n}.json").write_text(json.dumps(r))
    out = []
    report._section_cells(out)          # as committed: every cell at every spine corner
    name = "sky130_fd_sc_hd__nand2_1"
    assert sum(ln.startswith("| nand2_1 |") for ln in out) == 2
    cell_rec = reps[stage]["cells"][name]
    del (cell_rec["corners"] if stage == "truth" else cell_rec)[LOW_V]
    (tmp_path / f"{stage}.json").write_text(json.dumps(reps[stage]))
    with pytest.raises(report.ReportError, match=f"{name}.*{LOW_V}"):
        report._section_cells([])
