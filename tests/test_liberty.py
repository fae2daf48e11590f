"""Liberty stage (issue section 5): header, truth table, NLDM, fragment writer and merge."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from recapo import liberty, liberty_header, nldm, truth
from recapo.kit import SHIPPED_CORNERS
from recapo.runner import Deck, SimError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = truth.CELL
HANDMADE = CASES / "handmade_pincap__sky130_fd_sc_hd__a221oi_1__tt_025C_1v80.json"
PINS = ["A1", "A2", "B1", "B2", "C1"]


def a221oi(a1, a2, b1, b2, c1):
    # The kit's documented logic of a221oi: Y = !((A1 & A2) | (B1 & B2) | C1).
    return int(not ((a1 and a2) or (b1 and b2) or c1))


def test_header_read_from_shipped():
    h = liberty_header.header()
    assert h.units["time_unit"] == "1ns" and h.cap_unit_name == "pf"
    assert h.time_s == pytest.approx(1e-9) and h.cap_F == pytest.approx(1e-12)
    assert h.delay_model == "table_lookup"
    assert h.thresholds["input_threshold_pct_rise"] == 50.0
    assert (h.thresholds["slew_lower_threshold_pct_fall"], h.thresholds["slew_upper_threshold_pct_fall"]) == (20.0, 80.0)
    assert {"voltage", "process", "temperature"} <= set(h.operating_conditions_attrs)


def test_unit_scale():
    assert liberty_header.unit_scale("1ns", "s") == pytest.approx(1e-9)
    assert liberty_header.unit_scale("pf", "f") == pytest.approx(1e-12)
    assert liberty_header.unit_scale("ff", "f") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        liberty_header.unit_scale("1ns", "f")


def test_minimizer_on_known_tables():
    pins = ["A", "B", "C"]
    maj = [int(bin(c).count("1") >= 2) for c in range(8)]
    f = truth.function_of(maj, pins)
    truth.check_function(f, maj, pins)
    assert f.count("|") == 2            # majority: three 2-literal products
    xor = [bin(c).count("1") % 2 for c in range(8)]
    assert truth.senses(xor, pins) == {p: "non_unate" for p in pins}
    assert truth.senses(maj, pins) == {p: "positive_unate" for p in pins}


def test_classify_rejects_mid_level():
    d = Deck("synthetic/mid", "*@meas code y\n")
    res = {"meas": {"code": [float(c) for c in range(32)], "y": [1.8] * 31 + [0.9]}}
    with pytest.raises(truth.NotFunctional, match=r"synthetic/mid.*not a logic level"):
        truth.classify(d, res, 1.8, 5)


def test_classify_other_failures_are_not_a_finding():
    # Only levels between the thresholds make a cell "not functional"; a broken run stays an error.
    d = Deck("synthetic/short", "*@meas code y\n")
    res = {"meas": {"code": [float(c) for c in range(31)], "y": [1.8] * 31}}
    with pytest.raises(SimError, match="expected 32 codes") as e:
        truth.classify(d, res, 1.8, 5)
    assert not isinstance(e.value, truth.NotFunctional)


def test_fragment_failed_truth_run_is_a_hard_error(tmp_path, monkeypatch):
    d = Deck("synthetic/failed_truth", "*@meas code y\n")

    def failed(*a, **k):
        raise SimError(d, "ngspice reported: 'singular matrix'")
    monkeypatch.setattr(truth, "status", failed)
    out = tmp_path / f"{CELL}.lib"
    with pytest.raises(SimError, match="synthetic/failed_truth"):
        liberty.write_fragment(CELL, "tt_025C_0v20", out=out)
    assert not out.exists()


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_truth_table_measured(corner):
    t = truth.load(CELL, corner)
    assert t["inputs"] == PINS and t["output"] == "Y"
    want = [a221oi(*[(c >> (4 - k)) & 1 for k in range(5)]) for c in range(32)]
    assert t["bits"] == want
    truth.check_function(t["function"], want, PINS)
    assert t["timing_sense"] == {p: "negative_unate" for p in PINS}
    # Full-swing static logic: every level within 1 % of Vdd from its rail.
    assert t["worst_rail_distance_pct"] < 1.0
    assert re.fullmatch(r"[0-9a-f]{12}", t["deck"])


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_nldm_tables(corner):
    r = nldm.load(CELL, corner)
    assert r["index_2"] == list(nldm.LOADS_PF)
    assert len(r["index_1"]) == 2 and r["index_1"][0] < r["index_1"][1]
    assert set(r["arcs"]) == set(PINS)
    for p, a in r["arcs"].items():
        assert re.fullmatch(r"[0-9a-f]{12}", a["deck"])
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = a[t]
            assert len(v) == 2 and all(len(row) == 2 for row in v)
            # Bounds: a small hd cell at 1.6-1.95 V switches in 5 ps .. 5 ns on 2-20 fF. A delay may
            # be negative when the input ramp is much slower than the output (the output crosses
            # 50 % before the input does), but never by more than the input transition itself.
            for i, row in enumerate(v):
                for x in row:
                    lo = -r["index_1"][i] if t.startswith("cell_") else 0.005
                    assert lo < x < 5.0, (p, t, v)
            # More load, slower output (each row over index_2).
            assert all(row[1] > row[0] for row in v), (p, t, v)


def test_nldm_index_scales_with_corner_speed():
    ss, tt, ff = (nldm.load(CELL, c) for c in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"))
    assert ss["probe"]["t_p_s"] > tt["probe"]["t_p_s"] > ff["probe"]["t_p_s"]
    assert ss["index_1"][0] >= tt["index_1"][0] >= ff["index_1"][0]


def test_fragment_and_merge_handmade(tmp_path):
    # HANDMADE is a hand-written test input (not a measurement): it only exercises the writer.
    frag = liberty.write_fragment(CELL, "tt_025C_1v80", pincap=HANDMADE, out=tmp_path / "frag" / f"{CELL}.lib")
    text = frag.read_text()
    # capacitance must precede rise/fall in every pin (OpenSTA overwrites rise/fall with it).
    for m in re.finditer(r"pin \(\"(\w+)\"\) \{(.*?)\}", text, re.S):
        body = m.group(2)
        if "direction : input" in body:
            assert body.index("capacitance :") < body.index("rise_capacitance") < body.index("fall_capacitance")
    out = tmp_path / "lib.lib"
    rep = tmp_path / "rep.json"
    liberty.merge("tt_025C_1v80", [frag], out, report=rep)
    lib = parse_liberty(out.read_text())
    assert str(lib.args[0]).strip('"') == "recapo_hd__tt_025C_1v80"
    cell = lib.get_groups("cell")[0]
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    hm = json.loads(HANDMADE.read_text())["pins"]
    for p in PINS:
        assert float(pins[p]["rise_capacitance"]) == pytest.approx(hm[p]["rise"]["free"] / 1e-12, rel=1e-5)
        assert float(pins[p]["fall_capacitance"]) == pytest.approx(hm[p]["fall"]["free"] / 1e-12, rel=1e-5)
    timings = pins["Y"].get_groups("timing")
    assert len(timings) == 5
    r = json.loads(rep.read_text())
    # gate / Miller parts live in the report, never in the library.
    assert "miller" not in out.read_text()
    assert r["cells"][CELL]["pins"]["A1"]["rise_miller"] == pytest.approx(hm["A1"]["rise"]["miller"] / 1e-12)


def test_merge_cli_is_atomic_and_complete(tmp_path):
    frag = liberty.write_fragment(CELL, "tt_025C_1v80", pincap=HANDMADE, out=tmp_path / f"{CELL}.lib")
    out = tmp_path / "m.lib"
    p = subprocess.run([sys.executable, "-m", "recapo.liberty", "merge", "tt_025C_1v80", str(out), str(frag),
                        "--report", str(tmp_path / "r.json")],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert text.count("{") == text.count("}")
    assert not list(tmp_path.glob("*.tmp"))


def test_merge_rejects_a_non_fragment(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text("library (x) { }\n")
    with pytest.raises(liberty.LibertyError):
        liberty.merge("tt_025C_1v80", [bad], tmp_path / "o.lib", report=tmp_path / "r.json")


LOW_CORNER = "tt_025C_0v20"


def test_truth_not_functional_at_0v2():
    """At 0.2 V (tt, 25 C) three series hvt pfets lose against the off nfets' leakage: the truth run
    classifies the cell as not functional. A finding with its levels, not a run failure."""
    t = truth.status(CELL, LOW_CORNER)
    assert t["functional"] is False and re.fullmatch(r"[0-9a-f]{12}", t["deck"])
    # the worst code sits between the logic thresholds (20 % / 80 % of Vdd)
    assert 100 * truth.LOW < t["worst_level_pct"] < 100 * truth.HIGH
    assert len(t["level_pct"]) == 32 and "function" not in t
    with pytest.raises(truth.NotFunctional, match=t["deck"]):
        truth.load(CELL, LOW_CORNER)


def test_fragment_not_functional_at_0v2(tmp_path):
    t = truth.status(CELL, LOW_CORNER)
    frag = liberty.write_fragment(CELL, LOW_CORNER, out=tmp_path / f"{CELL}.lib")
    text = frag.read_text()
    assert "NOT FUNCTIONAL" in text and t["deck"] in text and f"{t['worst_level_pct']:.1f} % of Vdd" in text
    out = tmp_path / "lib.lib"
    liberty.merge(LOW_CORNER, [frag], out, report=tmp_path / "r.json")
    cell = parse_liberty(out.read_text()).get_groups("cell")[0]
    assert str(cell["dont_use"]).lower() == "true"
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    assert set(pins) == set(PINS) | {"Y"}
    assert str(pins["Y"]["direction"]) == "output"
    assert pins["Y"]["function"] is None and not pins["Y"].get_groups("timing")
    pc = json.loads(liberty.pincap_path(CELL, LOW_CORNER).read_text())["pins"]
    for p in PINS:
        r, f = pc[p]["rise"]["free"] / 1e-12, pc[p]["fall"]["free"] / 1e-12
        assert float(pins[p]["rise_capacitance"]) == pytest.approx(r, rel=1e-5)
        assert float(pins[p]["fall_capacitance"]) == pytest.approx(f, rel=1e-5)
        assert float(pins[p]["capacitance"]) == pytest.approx((r + f) / 2, rel=1e-5)
        # an input pin of a small hd cell: 0.1 fF .. 100 fF
        assert 1e-4 < float(pins[p]["capacitance"]) < 0.1
    for m in re.finditer(r"pin \(\"(\w+)\"\) \{(.*?)\}", text, re.S):
        if "direction : input" in m.group(2):
            b = m.group(2)
            assert b.index("capacitance :") < b.index("rise_capacitance") < b.index("fall_capacitance")
    r = json.loads((tmp_path / "r.json").read_text())["cells"][CELL]
    assert r["functional"] is False and r["truth_deck"] == t["deck"]
    assert r["worst_level_pct"] == t["worst_level_pct"] and len(r["level_pct"]) == 32


def test_vmin_scan():
    """One deck per process/temperature scans the supply (0.2 .. 0.6 V, 25 mV) and all 32 codes."""
    v = truth.vmin(CELL, write=False)
    want = [a221oi(*[(c >> (4 - k)) & 1 for k in range(5)]) for c in range(32)]
    tt = v["conditions"]["tt_025C"]
    assert re.fullmatch(r"[0-9a-f]{12}", tt["deck"])
    # consistent with the 0.2 V finding: tt 25 C needs more than 0.2 V, and far less than nominal
    assert tt["vmin_V"] is not None and 0.2 < tt["vmin_V"] < 1.6
    assert tt["bits_at_vmin"] == want
    # the scan's 0.2 V table is the truth deck's: same operating points, another deck (0.01 % of Vdd)
    t = truth.status(CELL, LOW_CORNER)
    row = tt["scan"][0]
    assert row["vdd_V"] == pytest.approx(0.2) and row["functional"] is False
    assert row["worst_level_pct"] == pytest.approx(t["worst_level_pct"], abs=0.01)
    for cond, vdd in (("ss_100C", 1.6), ("ff_n40C", 1.95)):
        r = v["conditions"][cond]
        assert r["vmin_V"] is not None and 0.2 <= r["vmin_V"] < vdd, (cond, r["vmin_V"])
        assert r["bits_at_vmin"] == want, cond
