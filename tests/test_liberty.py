"""Liberty stage (issue section 5): header, NLDM tables, fragment writer, merge, shipped comparison.

Fixed CI sample: a221oi_1 and mux2i_2 at tt_025C_1v80 (functional: NLDM on every arc and side
state) and tt_025C_0v20 (not functional: dont_use fragments). Pin capacitances come from hand-made
files (tests/cases/handmade_pincap__*.json, not measurements) wherever only the writer is tested.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from recapo.cell import truth
from recapo.cell.model import cell
from recapo.kit import corner
from recapo.liberty import drive, header as lh, nldm, shipped, writer
from recapo.sim.runner import Deck, SimError, cards, make_deck, run

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TT, LOW = "tt_025C_1v80", "tt_025C_0v20"
SAMPLE_CELLS = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2")


def handmade(c: str, k: str) -> Path:
    # A hand-written test input (not a measurement): it only exercises the writer and QA.
    return CASES / f"handmade_pincap__{cell(c).name}__{k}.json"


def test_header_read_from_shipped():
    h = lh.header()
    assert h.units["time_unit"] == "1ns" and h.cap_unit_name == "pf"
    assert h.time_s == pytest.approx(1e-9) and h.cap_F == pytest.approx(1e-12)
    assert h.delay_model == "table_lookup"
    assert h.thresholds["input_threshold_pct_rise"] == 50.0
    assert (h.thresholds["slew_lower_threshold_pct_fall"], h.thresholds["slew_upper_threshold_pct_fall"]) == (20.0, 80.0)
    assert {"voltage", "process", "temperature"} <= set(h.operating_conditions_attrs)


def test_unit_scale():
    assert lh.unit_scale("1ns", "s") == pytest.approx(1e-9)
    assert lh.unit_scale("pf", "f") == pytest.approx(1e-12)
    assert lh.unit_scale("ff", "f") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        lh.unit_scale("1ns", "f")


def test_round2():
    assert nldm.round2(0.1234) == 0.12 and nldm.round2(9.96e-3) == 0.01 and nldm.round2(2.09e6) == 2.1e6
    with pytest.raises(ValueError):
        nldm.round2(0.0)


# --- NLDM ------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tables():
    return nldm.compute_all([(c, TT) for c in SAMPLE_CELLS])


MAX_CAP_TOL = 0.03     # linear interpolation between 4x rungs of the drive ladder


def reaches_limit(worst_transition: float, max_transition: float) -> bool:
    """The slowest transition at (fastest input, max_capacitance) is max_transition within MAX_CAP_TOL."""
    return abs(worst_transition / max_transition - 1) <= MAX_CAP_TOL


@pytest.mark.parametrize("f,ok", [(1 + 0.999 * MAX_CAP_TOL, True), (1 + 1.001 * MAX_CAP_TOL, False),
                                  (1 - 0.999 * MAX_CAP_TOL, True), (1 - 1.001 * MAX_CAP_TOL, False)])
def test_max_capacitance_gate(f, ok):
    """Just inside the tolerance either way passes, just past it fails (over and under)."""
    assert reaches_limit(1.5 * f, 1.5) is ok


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_nldm_every_arc_and_state(tables, name):
    c = cell(name)
    r = tables[(c.name, TT)]
    n1, n2 = drive.N_INDEX_1, drive.N_INDEX_2
    assert re.fullmatch(r"[0-9a-f]{12}", r["deck"]) and re.fullmatch(r"[0-9a-f]{12}", r["probe"]["deck"])
    # the axes follow the drive rule (docs/NLDM.md): fastest edge .. max_transition, c_min .. max_capacitance
    dr = r["drive"]
    assert r["index_1"] == drive.spread(dr["fastest_edge"]["value"], dr["max_transition"]["value"], n1, drive.SPREAD_1)
    assert r["index_2"] == drive.geometric(dr["c_min"]["value"], max(dr["max_capacitance"].values()), n2)
    assert r["index_1"][-1] == 1.5 and 0.005 < r["index_1"][0] < 0.03          # ns at tt 1.8 V
    assert 0.001 < r["index_2"][0] < 0.005 and 0.02 < r["index_2"][-1] < 0.5   # pF
    # one deck per related pin: every arc x state x input edge x (transition, load) is a tran in one of them
    assert sorted(r["decks"]) == sorted(c.inputs)
    assert r["n_tran"] == sum(len(a.states) for a in c.arcs()) * 2 * n1 * n2
    assert sorted(r["arcs"]) == sorted(a.name for a in c.arcs())
    for a in c.arcs():
        rec = r["arcs"][a.name]
        assert (rec["related_pin"], rec["pin"], rec["timing_sense"]) == (a.related_pin, a.pin, a.sense)
        assert rec["states"] == [dict(s) for s in a.states] and len(rec["per_state"]) == len(a.states)
        for t in nldm.TABLES:
            v = rec[t]
            assert len(v) == n1 and all(len(row) == n2 for row in v)
            for i in range(n1):
                for j in range(n2):
                    per = [s[t][i][j] for s in rec["per_state"]]
                    # the unconditional value is the worst state's; the minimum is kept beside it
                    assert v[i][j] == max(per) and rec[f"{t}_min"][i][j] == min(per)
                    assert per[rec[f"{t}_worst_state"][i][j]] == v[i][j]
                    # Bounds at 1.8 V: 2 ps .. 5 ns. A delay may be negative when the input ramp
                    # is much slower than the output, never by more than the ramp.
                    lo = -r["index_1"][i] if t.startswith("cell_") else 0.002
                    assert lo < v[i][j] < 5.0, (a.name, t, v)
            # More load, slower output (each row over index_2)
            assert all(x < y for row in v for x, y in zip(row, row[1:])), (a.name, t, v)
        # the heaviest load sits at max_capacitance: the slowest transition of the output at the
        # fastest input reaches max_transition there (linear interpolation on a 4x ladder: 3 %)
    for o in c.outputs:
        worst = max(r["arcs"][a.name][f"{e}_transition"][0][-1] for a in c.arcs() if a.pin == o
                    for e in ("rise", "fall"))
        if r["drive"]["max_capacitance"][o] == r["index_2"][-1]:
            assert reaches_limit(worst, dr["max_transition"]["value"]), (o, worst)


def test_nldm_non_unate_pin_has_both_senses(tables):
    r = tables[("sky130_fd_sc_hd__mux2i_2", TT)]
    s = {n: a for n, a in r["arcs"].items() if a["related_pin"] == "S"}
    assert sorted(a["timing_sense"] for a in s.values()) == ["negative_unate", "positive_unate"]
    assert [a["states"] for a in s.values()] == [[{"A0": 1, "A1": 0}], [{"A0": 0, "A1": 1}]]


def test_nldm_side_states_differ_and_worst_is_kept(tables):
    """The side states are really different circuits (a single chosen state would be fast): in
    a221oi_1 C1 -> Y the nine states' cell_rise spread by more than 1.5x (stated bound; measured
    1.76x at tt), and the table is the slowest of them."""
    rep = nldm.summary(tables[("sky130_fd_sc_hd__a221oi_1", TT)])
    c1 = rep["arcs"]["C1->Y:negative_unate"]
    assert c1["n_states"] == 9
    assert c1["cell_rise"]["spread_max_over_min"] > 1.5
    a = tables[("sky130_fd_sc_hd__a221oi_1", TT)]["arcs"]["C1->Y:negative_unate"]
    assert a["cell_rise"][0][0] > 1.5 * a["cell_rise_min"][0][0]


def test_nldm_not_functional_raises():
    for name in SAMPLE_CELLS:
        with pytest.raises(truth.NotFunctional):
            nldm.compute(name, LOW)


def _check_point(c, corner_name, rec, k_state, in_edge, i, j, r):
    """Recompute one table point with decks/nldm_check.sp: its own template, own threshold code."""
    h = lh.header()
    vdd = corner(corner_name).vdd
    side = rec["states"][k_state]
    a = rec["related_pin"]
    out_edge = in_edge if rec["timing_sense"] == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
    pct = h.thresholds
    span = (pct[f"slew_upper_threshold_pct_{in_edge}"] - pct[f"slew_lower_threshold_pct_{in_edge}"]) / 100
    ramp = r["index_1"][i] * 1e-9 * pct["slew_derate_from_library"] / span
    tp = r["probe"]["t_p_s"]
    lo_v, hi_v = (vdd * pct[f"slew_lower_threshold_pct_{out_edge}"] / 100,
                  vdd * pct[f"slew_upper_threshold_pct_{out_edge}"] / 100)
    d = make_deck(f"nldm_check/{c.name}/{corner_name}/{rec['related_pin']}/{k_state}/{in_edge}/{i}{j}", "nldm_check",
                  corner_name, cell=c.name, netlist_name="schematic", netlist=c.netlist().deck_text,
                  ports=c.instance_nodes(),
                  side_sources=cards("vdc", [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}",
                                              "value": v * vdd} for p, v in side.items()]),
                  arc_node=f"in_{a.lower()}", a0=0.0 if in_edge == "rise" else vdd, a1=vdd if in_edge == "rise" else 0.0,
                  t0=tp, t1=tp + ramp, cload=r["index_2"][j] * 1e-12, cmin=r["index_2"][0] * 1e-12,
                  loads=cards("nldm_load", [{"name": f"l_{o.lower()}", "node": f"out_{o.lower()}",
                                             "value": (r["index_2"][j] if o == rec["pin"] else r["index_2"][0]) * 1e-12}
                                            for o in c.outputs]),
                  tmax=ramp / 50, tstop=tp + ramp + 100 * tp, tend=tp + ramp + 99 * tp, out_node=f"out_{rec['pin'].lower()}",
                  vin=vdd * pct[f"input_threshold_pct_{in_edge}"] / 100, in_dir=in_edge,
                  vout=vdd * pct[f"output_threshold_pct_{out_edge}"] / 100, out_dir=out_edge,
                  vfrom=lo_v if out_edge == "rise" else hi_v, vto=hi_v if out_edge == "rise" else lo_v)
    m = run(d)["meas"]
    return out_edge, m["dly"][0] / 1e-9, m["slew"][0] / 1e-9 / pct["slew_derate_from_library"]


@pytest.mark.parametrize("arc,in_edge,i,j", [("C1->Y:negative_unate", "fall", 0, 0),
                                             ("C1->Y:negative_unate", "rise", 5, 6),
                                             ("C1->Y:negative_unate", "fall", 11, 9)])
def test_nldm_point_independent_deck(tables, arc, in_edge, i, j):
    """The worst state's table point against a plain .tran/.meas deck at 5x finer time steps:
    delay and transition within 1 %."""
    c = cell("a221oi_1")
    r = tables[(c.name, TT)]
    rec = r["arcs"][arc]
    out_edge = "rise" if in_edge == "fall" else "fall"
    k = rec[f"cell_{out_edge}_worst_state"][i][j]
    oe, dly, slew = _check_point(c, TT, rec, k, in_edge, i, j, r)
    assert oe == out_edge
    assert dly == pytest.approx(rec[f"cell_{out_edge}"][i][j], rel=0.01)
    assert slew == pytest.approx(rec["per_state"][k][f"{out_edge}_transition"][i][j], rel=0.01)


NPTS = 4     # points per row of a synthetic result (the swing check does not care how many)


def _synthetic(c, corner_name, frac_start=0.0, frac_end=0.0, row=0):
    """A perfect result for every point of a cell's deck (the truth run's DC levels), with one
    point moved by the given fractions of its swing at the start and at the end."""
    st = c.status(corner_name)
    rs = nldm.rows(c)
    m = {k: [] for k in ("nd", "ns", "ny0", "ny1")}
    for n, r in enumerate(rs):
        y0, y1 = nldm.dc_levels(st, r)
        for p in range(NPTS):
            m["nd"].append(1e-10)
            m["ns"].append(1e-10)
            hit = n == row and p == 0
            m["ny0"].append(y0 + (frac_start * (y1 - y0) if hit else 0.0))
            m["ny1"].append(y1 - (frac_end * (y1 - y0) if hit else 0.0))
    return st, rs, {"meas": m, "data": {}}


@pytest.mark.parametrize("row", [0, 1])          # row 0: input rise (Y falls), row 1: input fall (Y rises)
@pytest.mark.parametrize("where", ["start", "end"])
def test_swing_gate(row, where):
    c = cell("a221oi_1")
    d = Deck("synthetic/nldm_swing", "*@meas nd ns ny0 ny1\n")
    for frac, ok in ((nldm.SWING - 1e-4, True), (nldm.SWING + 1e-4, False)):
        st, rs, res = _synthetic(c, TT, **({"frac_start": frac} if where == "start" else {"frac_end": frac}), row=row)
        if ok:
            nldm.check_swing(d, res, rs, 4, st)
        else:
            with pytest.raises(SimError, match=r"synthetic/nldm_swing.*does not complete its swing"):
                nldm.check_swing(d, res, rs, 4, st)


def test_swing_gate_counts_points():
    c = cell("a221oi_1")
    st, rs, res = _synthetic(c, TT)
    res["meas"]["ny1"].pop()
    with pytest.raises(SimError, match="points per measurement"):
        nldm.check_swing(Deck("synthetic/short", ""), res, rs, 4, st)


# --- writer ------------------------------------------------------------------------------------

def _lib_pins(cg):
    return {str(p.args[0]).strip('"'): p for p in cg.get_groups("pin")}


def _merge(tmp_path, corner_name, nl=None):
    frags = [writer.write_fragment(c, corner_name, pincap=handmade(c, corner_name),
                                   out=tmp_path / "frag" / f"{cell(c).name}.lib", nl=(nl or {}).get(cell(c).name))
             for c in SAMPLE_CELLS]
    out = tmp_path / "lib.lib"
    writer.candidate(corner_name, frags, out, report=tmp_path / "rep.json")
    return frags, out


def test_fragment_and_merge_tt(tmp_path, tables):
    frags, out = _merge(tmp_path, TT, {n: tables[(n, TT)] for n in SAMPLE_CELLS})
    text = out.read_text()
    # capacitance must precede rise/fall in every input pin (OpenSTA overwrites rise/fall with it).
    for m in re.finditer(r"pin \(\"(\w+)\"\) \{(.*?)\}", text, re.S):
        if "direction : input" in m.group(2):
            b = m.group(2)
            assert b.index("capacitance :") < b.index("rise_capacitance") < b.index("fall_capacitance")
    lib = parse_liberty(text)
    assert str(lib.args[0]).strip('"') == "recapo_hd__tt_025C_1v80"
    assert float(lib["default_max_transition"]) == 1.5
    rep = json.loads((tmp_path / "rep.json").read_text())
    for cg in lib.get_groups("cell"):
        c = cell(str(cg.args[0]).strip('"'))
        assert float(cg["area"]) == pytest.approx(writer.lef_area(c.name))
        pins = _lib_pins(cg)
        hm = json.loads(handmade(c.name, TT).read_text())["pins"]
        for p in c.inputs:
            for a in writer.CAP_ATTRS:
                assert float(pins[p][a]) == pytest.approx(hm[p][a] / 1e-12, rel=1e-5)
        st = c.status(TT)
        r = tables[(c.name, TT)]
        for p in c.inputs:
            assert float(pins[p]["max_transition"]) == r["drive"]["max_transition"]["value"]
        for o in c.outputs:
            assert str(pins[o]["function"]).strip('"') == st["function"][o]
            assert float(pins[o]["max_transition"]) == r["drive"]["max_transition"]["value"]
            assert float(pins[o]["max_capacitance"]) == pytest.approx(r["drive"]["max_capacitance"][o], rel=1e-6)
            groups = pins[o].get_groups("timing")
            want = [a for a in c.arcs() if a.pin == o]
            assert [(str(g["related_pin"]).strip('"'), str(g["timing_sense"])) for g in groups] == \
                [(a.related_pin, a.sense) for a in want]
            for g, a in zip(groups, want):
                assert str(g["timing_type"]) == "combinational"
                for t in writer.TABLES:
                    tab = g.get_groups(t)[0]
                    got = [float(x) for x in tab.get_array("values").ravel()]
                    assert got == pytest.approx([x for row in r["arcs"][a.name][t] for x in row], rel=1e-5)
        # gate / Miller / spread parts live in the sidecar, never in the library
        side = rep["cells"][c.name]
        assert side["pins"][c.inputs[0]]["rise_miller"] == pytest.approx(hm[c.inputs[0]]["rise"]["miller"] / 1e-12)
        assert side["nldm"]["deck"] == r["deck"]
    assert "miller" not in text and "gate" not in text.lower().replace("pg_pin", "")
    cg = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    # mux2i_2 S -> Y is non_unate: one group per sense, as the kit writes it
    ys = _lib_pins(cg["sky130_fd_sc_hd__mux2i_2"])["Y"].get_groups("timing")
    assert sorted(str(g["timing_sense"]) for g in ys if str(g["related_pin"]).strip('"') == "S") == \
        ["negative_unate", "positive_unate"]


def test_merge_is_deterministic(tmp_path, tables):
    nl = {n: tables[(n, TT)] for n in SAMPLE_CELLS}
    frags, out = _merge(tmp_path, TT, nl)
    first = out.read_bytes()
    rep1 = (tmp_path / "rep.json").read_bytes()
    # the same fragments in the other order, and rewritten: byte-identical library and report
    frags2 = [writer.write_fragment(c, TT, pincap=handmade(c, TT), out=tmp_path / "again" / f"{cell(c).name}.lib",
                                    nl=nl[cell(c).name]) for c in SAMPLE_CELLS]
    out2 = tmp_path / "again" / "lib.lib"
    writer.candidate(TT, list(reversed(frags2)), out2, report=tmp_path / "rep2.json")
    assert out2.read_bytes() == first
    assert (tmp_path / "rep2.json").read_bytes() == rep1


def test_fragment_not_functional_at_0v2(tmp_path):
    frags, out = _merge(tmp_path, LOW)
    lib = parse_liberty(out.read_text())
    rep = json.loads((tmp_path / "rep.json").read_text())["cells"]
    for cg in lib.get_groups("cell"):
        c = cell(str(cg.args[0]).strip('"'))
        t = c.status(LOW)
        assert t["functional"] is False
        text = (tmp_path / "frag" / f"{c.name}.lib").read_text()
        assert "NOT FUNCTIONAL" in text and t["deck"] in text and f"{t['worst_level_pct']:.1f} % of Vdd" in text
        assert "Lowest functional supply" in text or "No functional supply" in text
        assert str(cg["dont_use"]).lower() == "true"
        pins = _lib_pins(cg)
        assert set(pins) == set(c.inputs) | set(c.outputs)
        for o in c.outputs:
            assert str(pins[o]["direction"]) == "output"
            assert pins[o]["function"] is None and not pins[o].get_groups("timing")
        hm = json.loads(handmade(c.name, LOW).read_text())["pins"]
        for p in c.inputs:
            for a in writer.CAP_ATTRS:
                assert float(pins[p][a]) == pytest.approx(hm[p][a] / 1e-12, rel=1e-5)
        r = rep[c.name]
        assert r["functional"] is False and r["truth_deck"] == t["deck"] and r["nldm"] is None
        assert r["vmin"]["vmin_V"] is None or 0.2 < r["vmin"]["vmin_V"] <= 0.6


def test_fragment_failed_truth_run_is_a_hard_error(tmp_path, monkeypatch):
    d = Deck("synthetic/failed_truth", "*@meas code y\n")

    def failed(*a, **k):
        raise SimError(d, "ngspice reported: 'singular matrix'")
    monkeypatch.setattr(truth, "status", failed)
    out = tmp_path / "x.lib"
    with pytest.raises(SimError, match="synthetic/failed_truth"):
        writer.write_fragment("a221oi_1", LOW, pincap=handmade("a221oi_1", LOW), out=out)
    assert not out.exists()


def test_pincap_of_wrong_cell_or_layout_is_rejected(tmp_path):
    with pytest.raises(writer.LibertyError, match="expected sky130_fd_sc_hd__mux2i_2"):
        writer.load_pincap("mux2i_2", TT, path=handmade("a221oi_1", TT))
    old = json.loads(handmade("a221oi_1", TT).read_text())
    for p in old["pins"].values():
        del p["rise_capacitance"]
    f = tmp_path / "old.json"
    f.write_text(json.dumps(old))
    with pytest.raises(writer.LibertyError, match="lacks"):
        writer.load_pincap("a221oi_1", TT, path=f)


def test_merge_cli(tmp_path):
    frag = writer.write_fragment("a221oi_1", LOW, pincap=handmade("a221oi_1", LOW), out=tmp_path / "a.lib")
    out = tmp_path / "m.lib"
    p = subprocess.run([sys.executable, "-m", "recapo.liberty.writer", "candidate", LOW, str(frag), "--out", str(out),
                        "--report", str(tmp_path / "r.json")], capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert text.count("{") == text.count("}")
    assert not list(tmp_path.glob("*.tmp"))


def test_merge_rejects_bad_fragments(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text("library (x) { }\n")
    with pytest.raises(writer.LibertyError, match="not a cell fragment"):
        writer.candidate(TT, [bad], tmp_path / "o.lib", report=tmp_path / "r.json")
    nos = tmp_path / "y.lib"
    nos.write_text('cell ("sky130_fd_sc_hd__inv_1") { }\n')
    with pytest.raises(writer.LibertyError, match="no sidecar"):
        writer.candidate(TT, [nos], tmp_path / "o.lib", report=tmp_path / "r.json")
    frag = writer.write_fragment("a221oi_1", LOW, pincap=handmade("a221oi_1", LOW), out=tmp_path / "a.lib")
    with pytest.raises(writer.LibertyError, match="merging"):
        writer.candidate(TT, [frag], tmp_path / "o.lib", report=tmp_path / "r.json")


# --- shipped comparison -------------------------------------------------------------------------

def test_shipped_bound_gate():
    assert shipped.summarise([25.01, -25.01, 25.01])["met"] is False
    assert shipped.summarise([24.99, -24.99, 24.99])["met"] is True
    # the median, not the max, is the figure: one large error among small ones still meets it
    s = shipped.summarise([1.0, -2.0, 80.0])
    assert s["met"] and s["median_abs_error_pct"] == 2.0 and s["max_abs_error_pct"] == 80.0


def test_cell_classes():
    want = {"a221oi_1": "AOI/complex", "mux2i_2": "AOI/complex", "fa_1": "AOI/complex", "nor3_4": "NOR/NAND/INV",
            "nand2_1": "NOR/NAND/INV", "inv_1": "NOR/NAND/INV", "clkbuf_8": "buffer"}
    assert {c: shipped.cell_class(c) for c in want} == want


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_shipped_compare_uses_writer_values(name):
    r = shipped.compare(name, TT, pincap=handmade(name, TT))
    c = cell(name)
    assert set(r["pins"]) == set(c.inputs) and r["n"] == 3 * len(c.inputs)
    hm = json.loads(handmade(name, TT).read_text())["pins"]
    for p, attrs in r["pins"].items():
        for a, v in attrs.items():
            assert v["ours_pF"] == pytest.approx(hm[p][a] / 1e-12, rel=1e-6)
            assert v["error_pct"] == pytest.approx(100 * (v["ours_pF"] - v["shipped_pF"]) / v["shipped_pF"], abs=2e-3)
            assert 1e-4 < v["shipped_pF"] < 0.1


@pytest.mark.parametrize("name", SAMPLE_CELLS)
def test_shipped_median_error(name):
    """Measured pin capacitances (worst case over the side states) against shipped at tt: the
    sample cells are written at tt by their committed verdict, so they meet the 25 % gate."""
    r = shipped.compare(name, TT)
    assert r["met"], f"median |error| {r['median_abs_error_pct']} % over {r['n']} values [pincap {r['pincap_deck']}]"


# --- step and tolerance study -------------------------------------------------------------------

def test_step_study_mux2i_2():
    """Halving the largest time step and reltol moves no table value of mux2i_2 at tt by more than
    STEP_BOUND_PCT (the full set: make steps, reports/nldm_steps.json)."""
    rep = nldm.step_study([("mux2i_2", TT)])
    r = rep["cells"]["sky130_fd_sc_hd__mux2i_2"][TT]
    assert r["deck"] != r["fine_deck"]
    for t, x in r["tables"].items():
        assert x["n"] == sum(len(a.states) for a in cell("mux2i_2").arcs()) * drive.N_INDEX_1 * drive.N_INDEX_2
        assert x["max_change_pct"] <= nldm.STEP_BOUND_PCT, (t, x)


def _one_value_result(t: str, v: float) -> dict:
    return {"arcs": {"X": {"states": [{}], "per_state": [{k: [[v if k == t else 1.0]] for k in nldm.TABLES}]}}}


@pytest.mark.parametrize("t", nldm.TABLES)
@pytest.mark.parametrize("sign", [1, -1])
def test_step_change_gate(t, sign):
    """The study's figure is the change in % of the fine value: just past the bound fails, just
    inside passes, for each table kind and either direction."""
    b = nldm.STEP_BOUND_PCT / 100
    for frac, ok in ((b * 0.999, True), (b * 1.001, False)):
        base = _one_value_result(t, 1.0 + sign * frac)
        got = nldm.step_change(base, _one_value_result(t, 1.0))[t]["max_change_pct"]
        assert (got <= nldm.STEP_BOUND_PCT) is ok, (frac, got)
