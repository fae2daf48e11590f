"""Independent NLDM verification (issue 6): recapo.liberty.verify, decks/nldm_verify.sp.

CI subset (verify.CI_SUBSET): a221oi_1 and mux2i_2 at tt_025C_1v80 in the committed sample, every
timing group and side state, 4 index values per axis (first and last included), the geometric
midpoints of the grid cells that start at them, and 4 random points (seed verify.SEED).
Planted faults go into COPIES of the committed sample in a tmp folder (samples/ is only read) and
are judged at the index points of the CI subset. A deck holds no table value, so a copy with other
values reuses the CI subset's cached runs; only the wrong timing_sense moves input edges and runs
its own decks. The fastest-state table comes from the characterisation bench's result
(work/results/nldm/<cell>__<corner>__schematic.json, `<table>_min`): read here only, never by
recapo.liberty.verify.
"""
import ast
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from recapo.liberty import verify as v
from recapo.sim.runner import Deck, SimError, work_dir

REPO = Path(__file__).resolve().parents[1]
TT, LOW = "tt_025C_1v80", "tt_025C_0v20"
SAMPLE = REPO / "samples" / f"recapo_hd__{TT}.lib"
SAMPLE_LOW = REPO / "samples" / f"recapo_hd__{LOW}.lib"
A221, MUX = "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2"
CI = dict(points=v.CI_SUBSET["points"], n_random=v.CI_SUBSET["n_random"], per_axis=v.CI_SUBSET["per_axis"])
CI_BUDGET = 2500      # (point x state) runs of the CI subset; 1944 on 12x10 tables: 220 s of ngspice
                      # in 22 decks (longest 12 s), 79 s wall on 3 workers, about 30 s on 8


# --- Liberty text edits for the planted copies (the test's own, not the writer's) --------------

def _block(text: str, start: int) -> tuple[int, int]:
    """(index of the opening brace, index after the closing brace) of the group at `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return i, j + 1
    raise ValueError("unbalanced braces")


def _group_span(text: str, cell: str, related: str, pin: str, sense: str) -> tuple[int, int]:
    c0, c1 = _block(text, text.index(f'cell ("{cell}")'))
    p0, p1 = _block(text, text.index(f'pin ("{pin}")', c0, c1))
    for m in re.finditer(r"timing\s*\(\s*\)", text[p0:p1]):
        t0, t1 = _block(text, p0 + m.start())
        body = text[t0:t1]
        if f'related_pin : "{related}";' in body and f"timing_sense : {sense};" in body:
            return t0, t1
    raise ValueError(f"no timing group {related}->{pin}:{sense} in {cell}")


def _table_span(text: str, span: tuple[int, int], table: str) -> tuple[int, int]:
    m = re.compile(rf"\b{table}\s*\(").search(text, span[0], span[1])
    return _block(text, m.start())


def _fmt_table(index_1, index_2, grid) -> str:
    rows = ", \\\n".join('"' + ", ".join(f"{x:.7g}" for x in row) + '"' for row in grid)
    return (f'{{\n index_1 ("{", ".join(f"{x:g}" for x in index_1)}");\n'
            f' index_2 ("{", ".join(f"{x:g}" for x in index_2)}");\n values ({rows});\n}}')


def plant(dst: Path, edit) -> Path:
    text = SAMPLE.read_text()
    dst.write_text(edit(text))
    return dst


def swap_rise_fall(cell, related, pin, sense):
    def edit(text):
        g = _group_span(text, cell, related, pin, sense)
        r, f = _table_span(text, g, "cell_rise"), _table_span(text, g, "cell_fall")
        (a, b), (c, d) = sorted([r, f])
        return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]
    return edit


def scale_table(cell, related, pin, sense, table, factor):
    def edit(text):
        a, b = _table_span(text, _group_span(text, cell, related, pin, sense), table)
        body = text[a:b]
        vs = body.index("values")
        vals = re.sub(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group()) * factor:.7g}", body[vs:])
        return text[:a] + body[:vs] + vals + text[b:]
    return edit


def set_sense(cell, related, pin, sense, new):
    def edit(text):
        a, b = _group_span(text, cell, related, pin, sense)
        return text[:a] + text[a:b].replace(f"timing_sense : {sense};", f"timing_sense : {new};") + text[b:]
    return edit


def put_table(cell, related, pin, sense, table, index_1, index_2, grid):
    def edit(text):
        a, b = _table_span(text, _group_span(text, cell, related, pin, sense), table)
        return text[:a] + _fmt_table(index_1, index_2, grid) + text[b:]
    return edit


def at_index(res, cell, related, pin, cls, sense=None) -> dict:
    """{(transition, load): record} of the index points of one arc class of one cell."""
    return {(r["transition"], r["load"]): r for r in res["_records"]
            if r["kind"] == "index" and r["cell"] == cell and r["class"] == cls
            and r["arc"].startswith(f"{related}->{pin}:") and (sense is None or r["arc"].endswith(sense))}


def assert_fails_by_value(planted: dict, clean: dict):
    """The planted copy exceeds the bound somewhere; the unplanted one passes at those points."""
    over = {p for p, r in planted.items() if r["over"]}
    assert over, "the planted fault passes every index point"
    assert set(clean) >= over, "the unplanted copy was not judged at the same points"
    also = sorted(p for p in over if clean[p]["over"])
    assert not also, f"the unplanted copy fails there too: {also}"


# --- fixtures ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ci_result(tmp_path_factory):
    return v.run(SAMPLE, cells=v.CI_SUBSET["cells"], corner=v.CI_SUBSET["corner"],
                 records=tmp_path_factory.mktemp("rec"), **CI)


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    # the unplanted control: a byte-for-byte copy judged exactly like the planted ones
    p = tmp_path_factory.mktemp("clean") / SAMPLE.name
    shutil.copyfile(SAMPLE, p)
    return v.run(p, cells=v.CI_SUBSET["cells"], records=False, quiet=True, **CI)


# --- (a) the CI subset -------------------------------------------------------------------------

def test_ci_subset_meets_the_gate(ci_result):
    """The accuracy gate on the written library: the CI subset's cells stand in the written tt
    sample, so every class of each meets max(5 %, 2 ps) at every point of the subset (the full run,
    make verify, judges every cell at every point)."""
    assert ci_result["corner"] == TT and not ci_result["structure"], ci_result["structure"]
    missed = []
    for c in v.CI_SUBSET["cells"]:
        assert set(ci_result["cells"][c]["classes"]) == set(v.CLASSES)
        for t, s in ci_result["cells"][c]["classes"].items():
            assert s["n_points"] > 0, (c, t)
            if not s["met"]:
                missed.append(f"{v.figure(t, TT)} {c}: {s['n_over']} of {s['n_points']} points over; worst "
                              f"{s['worst_scaled_pct']} % [{s['worst_at']['deck']}]")
    assert not missed, "\n".join(missed)


def test_ci_subset_size(ci_result):
    lib = v.read_library(SAMPLE)
    n = sum(len(j.rows) * len(j.pts) for c in v.CI_SUBSET["cells"] for g in lib.cells[c].groups
            for j in v.jobs_of(lib, lib.cells[c], g, CI["points"], CI["n_random"], CI["per_axis"]))
    assert 0 < n <= CI_BUDGET
    # every group, both input edges, every kept state
    assert set(ci_result["cells"][A221]["groups"]) == {f"{p}->Y:negative_unate" for p in ("A1", "A2", "B1", "B2", "C1")}
    assert ci_result["cells"][A221]["groups"]["C1->Y:negative_unate"]["states"] == 9
    assert {k: g["states"] for k, g in ci_result["cells"][MUX]["groups"].items()} == {
        "A0->Y:negative_unate": 2, "A1->Y:negative_unate": 2, "S->Y:positive_unate": 1, "S->Y:negative_unate": 1}


def test_cli_ci_writes_small_report(ci_result, tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    rc = v.main(["--ci", "--gate", str(SAMPLE)])
    assert rc == (0 if all(ci_result["classes"][t]["met"] for t in v.CLASSES) else 1)
    rep = json.loads((tmp_path / "verify.json").read_text())
    assert set(rep["corners"][TT]["classes"]) == set(v.CLASSES)
    png = tmp_path / "hist_verify.png"
    assert png.is_file() and png.stat().st_size < 100_000


# --- (b) planted faults, judged at the index points --------------------------------------------

def test_planted_rise_fall_swap(clean_copy, tmp_path):
    lib = v.read_library(SAMPLE)
    g = next(g for g in lib.cells[A221].groups if g.name == "A1->Y:negative_unate")
    r, f = g.tables["cell_rise"], g.tables["cell_fall"]
    assert r.index_1 == f.index_1 and r.index_2 == f.index_2
    diff = [abs(a - b) - v.bound(max(a, b), lib.time_s) for a, b in zip(r.values.ravel(), f.values.ravel())]
    assert min(diff) > 0, "cell_rise and cell_fall of A1->Y must differ by more than the bound at every index point"
    p = plant(tmp_path / SAMPLE.name, swap_rise_fall(A221, "A1", "Y", "negative_unate"))
    res = v.run(p, cells=[A221], arcs=["A1->Y:negative_unate"], records=False, quiet=True, **CI)
    for t in ("cell_rise", "cell_fall"):
        planted, clean = at_index(res, A221, "A1", "Y", t), at_index(clean_copy, A221, "A1", "Y", t)
        assert all(r["over"] for r in planted.values()), t
        assert_fails_by_value(planted, clean)
        assert not any(r["wrong_direction"] for r in planted.values())


def test_planted_table_doubled(clean_copy, tmp_path):
    p = plant(tmp_path / SAMPLE.name, scale_table(MUX, "A1", "Y", "negative_unate", "rise_transition", 2.0))
    res = v.run(p, cells=[MUX], arcs=["A1->Y:negative_unate"], records=False, quiet=True, **CI)
    planted = at_index(res, MUX, "A1", "Y", "rise_transition")
    assert all(r["over"] and r["rel_pct"] > 50 for r in planted.values())
    assert_fails_by_value(planted, at_index(clean_copy, MUX, "A1", "Y", "rise_transition"))
    # the untouched classes of the same group judge as in the clean copy
    for t in ("cell_rise", "cell_fall", "fall_transition"):
        assert {k: r["over"] for k, r in at_index(res, MUX, "A1", "Y", t).items()} == \
               {k: r["over"] for k, r in at_index(clean_copy, MUX, "A1", "Y", t).items()}


def test_planted_wrong_timing_sense(clean_copy, tmp_path):
    p = plant(tmp_path / SAMPLE.name, set_sense(MUX, "A0", "Y", "negative_unate", "positive_unate"))
    res = v.run(p, cells=[MUX], arcs=["A0->Y:positive_unate"], records=False, quiet=True, **CI)
    assert any("A0->Y: the negative_unate states" in s for s in res["structure"])
    assert not res["met"]
    for t in v.CLASSES:
        planted = at_index(res, MUX, "A0", "Y", t, "positive_unate")
        assert planted and all(r["over"] and r["wrong_direction"] and abs(r["rel_pct"]) >= 100 for r in planted.values())
        assert_fails_by_value(planted, at_index(clean_copy, MUX, "A0", "Y", t, "negative_unate"))


def _bench_result(cell: str) -> dict:
    p = work_dir() / "results" / "nldm" / f"{cell}__{TT}__schematic.json"
    assert p.is_file(), f"{p} missing: the characterisation bench (make nldm) writes it"
    return json.loads(p.read_text())


def test_planted_fastest_state(tmp_path):
    """The bench's min-over-states table written where the max belongs fails; its max passes."""
    r = _bench_result(A221)
    arc = r["arcs"]["A1->Y:negative_unate"]
    lib = v.read_library(SAMPLE)
    spread = [hi - lo - v.bound(hi, lib.time_s) for rh, rl in zip(arc["cell_rise"], arc["cell_rise_min"])
              for hi, lo in zip(rh, rl)]
    assert max(spread) > 0, "the fastest and the worst state of A1->Y must differ by more than the bound somewhere"
    runs = {}
    for name, key in (("min", "cell_rise_min"), ("max", "cell_rise")):
        d = tmp_path / name
        d.mkdir()
        p = plant(d / SAMPLE.name, put_table(A221, "A1", "Y", "negative_unate", "cell_rise",
                                             r["index_1"], r["index_2"], arc[key]))
        runs[name] = v.run(p, cells=[A221], arcs=["A1->Y:negative_unate"], classes=("cell_rise",),
                           records=False, quiet=True, **CI)
    planted = {k: x for k, x in at_index(runs["min"], A221, "A1", "Y", "cell_rise").items()
               if k[0] in r["index_1"] and k[1] in r["index_2"]}
    clean = at_index(runs["max"], A221, "A1", "Y", "cell_rise")
    assert_fails_by_value(planted, clean)
    assert all(x["err"] < 0 for x in planted.values() if x["over"])     # fastest state: the table is low


def test_deck_text_holds_no_table_value(tmp_path):
    lib = v.read_library(SAMPLE)
    p = plant(tmp_path / SAMPLE.name, scale_table(MUX, "A1", "Y", "negative_unate", "cell_fall", 3.0))
    lib2 = v.read_library(p)
    hashes = lambda L: [j.deck.hash for g in L.cells[MUX].groups
                        for j in v.jobs_of(L, L.cells[MUX], g, CI["points"], CI["n_random"], CI["per_axis"])]
    assert hashes(lib) == hashes(lib2)


# --- (c) the gate max(5 %, 2 ps), each table kind ----------------------------------------------

NS = 1e-9


@pytest.mark.parametrize("cls", v.CLASSES)
@pytest.mark.parametrize("sim,margin,over", [
    (1.0, +0.0499, False), (1.0, +0.0501, True), (1.0, -0.0499, False), (1.0, -0.0501, True),   # 5 % rules
    (0.02, +0.00199, False), (0.02, +0.00201, True), (0.02, -0.00199, False), (0.02, -0.00201, True),  # 2 ps
])
def test_gate(cls, sim, margin, over):
    # a 2x2 table whose bilinear value at the grid's geometric midpoint is sim + margin
    base = np.array([[1.0, 2.0], [3.0, 5.0]]) * (0.3 if cls.endswith("transition") else 0.2)
    x1, x2 = (0.1 * 0.4) ** 0.5, (0.001 * 0.004) ** 0.5
    t = v.Table([0.1, 0.4], [0.001, 0.004], base)
    t.values = base + (sim + margin - v.interpolate(t, x1, x2))
    table = v.interpolate(t, x1, x2)
    assert table == pytest.approx(sim + margin, abs=1e-12)
    j = v.judge(table, [(sim * 0.7, False), (sim, False)], NS)     # the worst of two states decides
    assert j["over"] is over and j["sim"] == sim and not j["wrong_direction"]
    assert v.within(table, sim, NS) is not over
    assert (abs(j["scaled_pct"]) > 100 * v.REL) is over          # the histogram's +-5 % is the bound


def test_gate_takes_the_worst_state():
    # within 5 % of the fast state but 6 % under the worst one: fails
    assert v.judge(0.94, [(0.9, False), (1.0, False)], NS)["over"]
    assert not v.judge(0.96, [(0.9, False), (1.0, False)], NS)["over"]


def test_gate_wrong_direction_is_a_full_error():
    j = v.judge(1.0, [(1.0, False), (1.0, True)], NS)
    assert j["over"] and j["wrong_direction"] and j["rel_pct"] == 100.0


# --- the measurement of one point (synthetic deck output) ---------------------------------------

def _job(lib, in_edge="rise", expected="fall"):
    g = lib.cells[MUX].groups[0]
    row = v.Row({"A1": 0, "S": 0}, "negative_unate", in_edge, expected)
    return v.Job(MUX, g, in_edge, [row], [("index", 0.1, 0.002)], [6e-10], [1e-10], Deck("synthetic", "* none\n"))


def _meas(yend=0.0, ye1=0.0, y0=1.8, ypost=0.0, t_out=5e-10):
    m = {"ypost": [ypost], "ye1": [ye1], "nw1": [0.0], "tm2": [1e-12], "y0": [y0], "yend": [yend]}
    for s in "rf":
        m |= {f"to{s}": [t_out], f"tl{s}": [t_out + 0.5e-10], f"th{s}": [t_out - 0.5e-10]}
    return {"meas": m, "data": {}}


def test_measure_delay_and_transition():
    lib = v.read_library(SAMPLE)
    (p,), = v.measure(lib, _job(lib), _meas())
    # input 50 % at t0 + ramp / 2 = 4e-10 s; output 50 % at 5e-10 s; 80 -> 20 % in 1e-10 s
    assert p["moved"] == "fall" and p["delay"] == pytest.approx(0.1) and p["transition"] == pytest.approx(0.1)
    (p,), = v.measure(lib, _job(lib, "fall", "rise"), _meas(yend=1.8, ye1=1.8, y0=0.0, ypost=1.8))
    assert p["moved"] == "rise" and p["delay"] == pytest.approx(0.1)
    (p,), = v.measure(lib, _job(lib, "rise", "rise"), _meas())      # a wrong sense: recorded, not raised
    assert p["moved"] == "fall" and p["expected"] == "rise"


@pytest.mark.parametrize("which", ["yend", "ye1"])
@pytest.mark.parametrize("off,ok", [(0.0199, True), (0.0201, False)])
def test_measure_needs_a_completed_swing(which, off, ok):
    lib = v.read_library(SAMPLE)
    res = _meas(**{which: off * 1.8})            # 1.8 V swing: END_FRAC = 2 % is 36 mV
    if ok:
        v.measure(lib, _job(lib), res)
    else:
        with pytest.raises(SimError, match="window is too short"):
            v.measure(lib, _job(lib), res)


def test_measure_output_that_does_not_switch():
    lib = v.read_library(SAMPLE)
    with pytest.raises(SimError, match="does not switch"):
        v.measure(lib, _job(lib), _meas(y0=1.8, ypost=1.0, yend=1.0, ye1=1.0))


# --- (d) Boolean evaluator and sensitising states ----------------------------------------------

@pytest.mark.parametrize("f,vals,want", [
    ("A & B", {"A": 1, "B": 1}, 1), ("A * B", {"A": 1, "B": 0}, 0), ("A B", {"A": 1, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 0}, 0), ("A + B", {"A": 0, "B": 1}, 1), ("!A", {"A": 0}, 1), ("A'", {"A": 1}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0), ("(A+B)'", {"A": 0, "B": 0}, 1), ("!(A&B) | C", {"A": 1, "B": 1, "C": 0}, 0),
    # precedence as OpenSTA: ^ above &, & above |, side by side above ^
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0), ("A & B ^ C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A B ^ C", {"A": 1, "B": 1, "C": 1}, 0), ("A ^ B C", {"A": 1, "B": 1, "C": 0}, 1), ("1 & !0", {}, 1),
])
def test_function_evaluator(f, vals, want):
    assert v.evaluate(v.parse_function(f), vals) == want


def test_function_errors():
    for bad in ("A &", "(A | B", "A $ B", ""):
        with pytest.raises(v.FunctionError):
            v.parse_function(bad)
    with pytest.raises(v.FunctionError):
        v.evaluate(v.parse_function("A & Q"), {"A": 1})


def test_states_from_sample_functions():
    lib = v.read_library(SAMPLE)
    a = lib.cells[A221]
    st = {p: v.sensitising(a.functions["Y"], a.inputs, p) for p in a.inputs}
    # C1 moves Y whenever neither A1&A2 nor B1&B2 holds: 3 x 3 side codes, all negative
    assert len(st["C1"]) == 9 and {p for _, p in st["C1"]} == {"negative_unate"}
    assert {(s["A1"], s["A2"]) for s, _ in st["C1"]} == {(0, 0), (0, 1), (1, 0)}
    # A1 needs A2 = 1, C1 = 0 and B1&B2 = 0: 3 states
    assert sorted(tuple(s.values()) for s, _ in st["A1"]) == [(1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 0, 0)]
    m = lib.cells[MUX]
    s = v.sensitising(m.functions["Y"], m.inputs, "S")
    assert sorted((tuple(x.values()), p) for x, p in s) == [((0, 1), "negative_unate"), ((1, 0), "positive_unate")]
    kept = {g.sense: v.states(m, g)[0] for g in m.groups if g.related_pin == "S"}
    assert [x for x, _ in kept["positive_unate"]] == [{"A0": 1, "A1": 0}]
    assert [x for x, _ in kept["negative_unate"]] == [{"A0": 0, "A1": 1}]
    # fa_1 is left out of the written library (docs/GATES.md): its functions as the writer spells
    # them (the candidate library's, reports/liberty__tt_025C_1v80.json)
    fa = {"SUM": "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)", "COUT": "(B&CIN) | (A&CIN) | (A&B)"}
    side = json.loads((REPO / "reports" / f"liberty__{TT}.json").read_text())["cells"]["sky130_fd_sc_hd__fa_1"]
    assert {o: side["function"][o] for o in fa} == fa
    s = v.sensitising(fa["SUM"], ["A", "B", "CIN"], "A")
    assert len(s) == 4 and sorted(p for _, p in s) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert all((x["B"] ^ x["CIN"]) == (p == "negative_unate") for x, p in s)
    s = v.sensitising(fa["COUT"], ["A", "B", "CIN"], "CIN")
    assert sorted(tuple(x.values()) for x, _ in s) == [(0, 1), (1, 0)] and {p for _, p in s} == {"positive_unate"}
    for c in lib.cells.values():
        assert v.structure(c) == [], c.name


def test_hand_written_functions():
    # the shipped-style spellings of the same a221oi_1 and mux2i_2 logic
    a = "!((A1&A2) | (B1&B2) | C1)"
    assert len(v.sensitising(a, ["A1", "A2", "B1", "B2", "C1"], "C1")) == 9
    m = "(A0&!S) | (A1&S)"        # mux2 (not inverted): S positive with A1=1,A0=0
    s = v.sensitising(m, ["A0", "A1", "S"], "S")
    assert sorted((tuple(x.values()), p) for x, p in s) == [((0, 1), "positive_unate"), ((1, 0), "negative_unate")]
    assert [p for _, p in v.sensitising("A^B^C", ["A", "B", "C"], "A")] == \
        ["positive_unate", "negative_unate", "negative_unate", "positive_unate"]


# --- (e) bilinear interpolation as OpenSTA -----------------------------------------------------

def test_bilinear_hand_worked():
    t = v.Table([1.0, 2.0, 4.0], [10.0, 20.0], np.array([[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]))
    assert v.interpolate(t, 1.0, 10.0) == 1.0 and v.interpolate(t, 4.0, 20.0) == 11.0
    assert v.interpolate(t, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # (3, 12): cell [2, 4] x [10, 20], d1 = 0.5, d2 = 0.2
    assert v.interpolate(t, 3.0, 12.0) == pytest.approx(0.4 * 3 + 0.4 * 7 + 0.1 * 5 + 0.1 * 11)   # 5.6
    assert v.interpolate(t, 2.0, 20.0) == pytest.approx(5.0)
    # outside: the edge cell extrapolates linearly (OpenSTA's findAxisIndex clamps the cell)
    assert v.interpolate(t, 5.0, 20.0) == pytest.approx(-0.5 * 5 + 1.5 * 11)                    # 14
    assert v.interpolate(t, 1.0, 5.0) == pytest.approx(1.5 * 1 - 0.5 * 2)                       # 0.5


# --- reading the file under test, points, skips, independence ----------------------------------

def test_reads_its_own_header(tmp_path):
    lib = v.read_library(SAMPLE)
    assert (lib.corner, lib.vdd, lib.time_s, lib.cap_F) == (TT, 1.8, 1e-9, 1e-12)
    assert lib.thr["slew_lower_threshold_pct_rise"] == 20.0 and lib.derate == 1.0
    text = SAMPLE.read_text().replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    text = text.replace('time_unit : "1ns";', 'time_unit : "1ps";')
    p = tmp_path / "derated.lib"
    p.write_text(text)
    lib2 = v.read_library(p)
    assert lib2.derate == 0.5 and lib2.time_s == 1e-12
    c, c2 = lib.cells[MUX], lib2.cells[MUX]
    w = v.window(lib, c, c.groups[0], "rise", 0.1, 0.002)
    w2 = v.window(lib2, c2, c2.groups[0], "rise", 0.1, 0.002)
    assert w["ramp"] == pytest.approx(0.1e-9 / 0.6) and w2["ramp"] == pytest.approx(0.1e-12 * 0.5 / 0.6)


def test_template_variable_order(tmp_path):
    # a template that names the load first: the reader puts the axes back in (transition, load) order
    text = SAMPLE.read_text().replace("variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;",
                                      "variable_1 : total_output_net_capacitance;\n        variable_2 : input_net_transition;")
    assert text != SAMPLE.read_text()
    p = tmp_path / "swapped_axes.lib"
    p.write_text(text)
    t0 = v.read_library(SAMPLE).cells[MUX].groups[0].tables["cell_rise"]
    t1 = v.read_library(p).cells[MUX].groups[0].tables["cell_rise"]
    assert (t1.index_1, t1.index_2) == (t0.index_2, t0.index_1) and (t1.values == t0.values.T).all()


def test_points_full_and_thinned():
    i1 = [0.01 * 2 ** k for k in range(7)]
    i2 = [0.001 * 2 ** k for k in range(7)]
    g = v.Group("A", "Y", "negative_unate", "combinational",
                {t: v.Table(i1, i2, np.ones((7, 7))) for t in v.CLASSES})
    pts = v.points(g, n_random=8, key="x/A/Y")
    kinds = [k for k, _, _ in pts]
    assert (kinds.count("index"), kinds.count("mid"), kinds.count("random")) == (49, 36, 8)
    assert pts == v.points(g, n_random=8, key="x/A/Y")                 # fixed seed
    for k, x, y in pts:
        assert i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]
        if k == "mid":
            assert any(x == pytest.approx((a * b) ** 0.5, rel=1e-5) for a, b in zip(i1, i1[1:]))
    thin = v.points(g, n_random=4, key="x/A/Y", per_axis=4)
    kinds = [k for k, _, _ in thin]
    assert (kinds.count("index"), kinds.count("mid"), kinds.count("random")) == (16, 16, 4)
    assert {x for k, x, _ in thin if k == "index"} == {i1[0], i1[2], i1[4], i1[6]}
    assert [p for p in thin if p[0] == "random"] == [p for p in pts if p[0] == "random"][:4]


def test_dont_use_cells_are_skipped_by_design():
    res = v.run(SAMPLE_LOW, cells=[A221, MUX], records=False, quiet=True, **CI)
    assert set(res["skipped"]) == {A221, MUX} and all("dont_use" in w for w in res["skipped"].values())
    assert all(s["n_points"] == 0 for s in res["classes"].values()) and not res["cells"]
    assert not any(s["met"] for s in res["classes"].values()), "a class with no point judged is not met"


def test_independent_of_the_characterisation_bench():
    tree = ast.parse((REPO / "src" / "recapo" / "liberty" / "verify.py").read_text())
    names = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom):
            names |= {f"{n.module}.{a.name}" for a in n.names} | {n.module or ""}
        elif isinstance(n, ast.Import):
            names |= {a.name for a in n.names}
    for banned in ("nldm", "writer", "logic", "speed", "header", "truth"):
        assert not any(banned in x.split(".") for x in names), (banned, sorted(names))
    assert "nldm_table" not in (REPO / "decks" / "nldm_verify.sp").read_text()
