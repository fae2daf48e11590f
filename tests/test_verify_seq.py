"""Independent verification of the tri-state, latch and flop arcs (issue 7): recapo.liberty.verify_seq.

The gate on the written library: verify_seq.CI_SUBSET, ebufn_4 in the committed sample at
tt_025C_1v80 (samples/recapo_hd__tt_025C_1v80.lib), every group and state, 3 index values per axis
(first, middle, last), the midpoints of the grid cells starting at them, 2 random points (seed
verify.SEED): every class must meet the bound. dfxtp_1 is left out of the written library
(docs/GATES.md), so its arcs (verify_seq.CI_FLOP, the same subset) and the planted faults are judged
on a test library made of the candidate library CI regenerates (work/lib/candidate__tt_025C_1v80.lib,
which holds dfxtp_1) with the sample's ebufn_4 group added. Planted faults go into COPIES of that
library in a tmp folder and are judged at
the index points of the subset against the unplanted file's records there (each job is its own
tran from its own op, so a deck's other jobs do not move it): a fault must fail by value wherever
the unplanted file passes and the fault moves the table by more than twice the bound there, at one
point at least.
Gates: the bound max(5 %, 2 ps) per table kind (2-D constraint, 1-D pulse width, delay), the
settle, end and rail checks of the results, and the deck's own pass parts (end band, delay
degrade, glitch) and pulse clip on a synthetic deck whose waveforms are known in advance.
"""
import ast
import json
import re
from pathlib import Path

import numpy as np
import pytest

from recapo.liberty import verify as V
from recapo.liberty import verify_seq as S
from recapo.sim.runner import Deck, SimError, cards, make_deck, run_all

REPO = Path(__file__).resolve().parents[1]
TT = "tt_025C_1v80"
SAMPLE = REPO / "samples" / f"recapo_hd__{TT}.lib"
DFF, EBUF = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__ebufn_4"
CI = dict(points=S.CI_SUBSET["points"], n_random=S.CI_SUBSET["n_random"], per_axis=S.CI_SUBSET["per_axis"])
CI_BUDGET = {"edge": 200, "enable": 100, "disable": 100, "bisect": 150}    # jobs of the CI subset per mode


# --- Liberty text edits for the planted copies (the test's own) ---------------------------------

def _block(text: str, start: int) -> tuple[int, int]:
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return i, j + 1
    raise ValueError("unbalanced braces")


def _group_span(text: str, cell: str, pin: str, related: str, timing_type: str) -> tuple[int, int]:
    c0, c1 = _block(text, text.index(f'cell ("{cell}")'))
    p0, p1 = _block(text, text.index(f'pin ("{pin}")', c0, c1))
    for m in re.finditer(r"timing\s*\(\s*\)", text[p0:p1]):
        t0, t1 = _block(text, p0 + m.start())
        body = text[t0:t1]
        if re.search(rf'related_pin\s*:\s*"{related}"\s*;', body) and \
                re.search(rf'timing_type\s*:\s*"?{timing_type}"?\s*;', body):
            return t0, t1
    raise ValueError(f"no timing group {related}->{pin}:{timing_type} in {cell}")


def _table_span(text: str, span: tuple[int, int], table: str) -> tuple[int, int]:
    m = re.compile(rf"\b{table}\s*\(").search(text, span[0], span[1])
    return _block(text, m.start())


def swap_tables(cell, pin, related, timing_type, a, b):
    def edit(text):
        g = _group_span(text, cell, pin, related, timing_type)
        (x0, x1), (y0, y1) = sorted([_table_span(text, g, a), _table_span(text, g, b)])
        return text[:x0] + text[y0:y1] + text[x1:y0] + text[x0:x1] + text[y1:]
    return edit


def swap_timing_types(cell, pin, related, t1, t2):
    """The group written as t1 becomes t2 and the other way round (its tables stay)."""
    def edit(text):
        a = _group_span(text, cell, pin, related, t1)
        b = _group_span(text, cell, pin, related, t2)
        out = text
        for (s0, s1), old, new in sorted([(a, t1, t2), (b, t2, t1)], reverse=True):
            body = re.sub(rf'(timing_type\s*:\s*"?){old}("?\s*;)', rf"\g<1>{new}\g<2>", out[s0:s1])
            out = out[:s0] + body + out[s1:]
        return out
    return edit


def scale_table(cell, pin, related, timing_type, table, factor):
    def edit(text):
        a, b = _table_span(text, _group_span(text, cell, pin, related, timing_type), table)
        body = text[a:b]
        vs = body.index("values")
        vals = re.sub(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group()) * factor:.7g}", body[vs:])
        return text[:a] + body[:vs] + vals + text[b:]
    return edit


def drop_group(cell, pin, related, timing_type):
    def edit(text):
        a, b = _group_span(text, cell, pin, related, timing_type)
        a = text.rindex("timing", 0, a)
        return text[:a] + text[b:]
    return edit


def plant(src: Path, dst: Path, *edits) -> Path:
    text = src.read_text()
    for e in edits:
        text = e(text)
    assert text != src.read_text()
    dst.write_text(text)
    return dst


def at_index(res, cell, arc, tbl) -> dict:
    return {(r["x"], r["y"]): r for r in res["_records"]
            if r["kind"] == "index" and r["cell"] == cell and r["arc"] == arc and r["tbl"] == tbl}


def assert_fails_by_value(planted: dict, clean: dict, time_s: float):
    """Wherever the clean copy passes and the planted table is more than twice the bound away from
    the clean one, the planted copy fails; there is at least one such point."""
    assert planted and set(planted) == set(clean), "planted and clean copies judged at other points"
    checked = [p for p in planted if not clean[p]["over"]
               and abs(planted[p]["table"] - clean[p]["table"]) > 2 * V.bound(clean[p]["sim"], time_s)]
    assert checked, "no index point where the clean copy passes and the fault moves the table by 2x the bound"
    missed = [p for p in checked if not planted[p]["over"]]
    assert not missed, f"the planted fault passes at {missed}"


# --- fixtures ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def lib(ci_candidates, tmp_path_factory) -> Path:
    """The candidate tt library CI regenerated (dfxtp_1 among its cells) with the written sample's
    ebufn_4 group added: both kinds of cell in one file, as the planted faults need."""
    from recapo.liberty.writer import cell_span
    cand, sample = ci_candidates[TT].read_text(), SAMPLE.read_text()
    a, b = cell_span(sample, EBUF)
    assert f'cell ("{DFF}")' in cand and f'cell ("{EBUF}")' not in cand
    end = cand.rstrip().rindex("}")
    p = tmp_path_factory.mktemp("lib") / f"recapo_hd__{TT}.lib"
    p.write_text(cand[:end] + sample[a:b] + "\n" + cand[end:])
    return p


@pytest.fixture(scope="module")
def gate_result(tmp_path_factory):
    return S.run(SAMPLE, cells=S.CI_SUBSET["cells"], corner=S.CI_SUBSET["corner"],
                 records=tmp_path_factory.mktemp("rec"), **CI)


@pytest.fixture(scope="module")
def ci_result(lib, tmp_path_factory):
    """Both cells on the test library: ebufn_4's decks are the gate's (cached), dfxtp_1's CI_FLOP's."""
    return S.run(lib, cells=S.CI_SUBSET["cells"] + S.CI_FLOP["cells"], corner=TT,
                 records=tmp_path_factory.mktemp("rec"), **CI)


# --- (a) the CI subset -------------------------------------------------------------------------

def test_ci_subset_meets_the_gate(gate_result):
    """The accuracy gate on the written library: ebufn_4 stands in the written tt sample, so every
    class meets max(5 %, 2 ps) at every point of the subset (make verify judges every point)."""
    assert gate_result["corner"] == TT and not gate_result["structure"], gate_result["structure"]
    assert set(gate_result["classes"]) == {"combinational", "three_state_enable", "three_state_disable"}
    missed = []
    for k, s in gate_result["classes"].items():
        assert s["n_points"] > 0, k
        if not s["met"]:
            missed.append(f"{S.figure(k, TT)}: {s['n_over']} of {s['n_points']} points over; worst "
                          f"{s['worst_scaled_pct']} % [{s['worst_at']['deck']}]")
    assert not missed, "\n".join(missed)
    assert set(gate_result["tables"]["three_state_disable"]) == {"cell_rise", "cell_fall"}


def test_flop_subset_is_measured(ci_result):
    """dfxtp_1's classes on the candidate: every class judged at points (its figures; dfxtp_1 is
    left out of the written library by its kit figures, docs/GATES.md)."""
    assert not ci_result["structure"], ci_result["structure"]
    assert set(ci_result["classes"]) == set(S.CLASSES)
    for k, s in ci_result["cells"][DFF]["classes"].items():
        assert s["n_points"] > 0, k
    assert set(ci_result["tables"]["clock_q"]) == set(V.CLASSES)
    assert set(ci_result["tables"]["min_pulse_width"]) == {"rise_constraint", "fall_constraint"}


def test_ci_subset_size(lib):
    lib_ = S.read(lib)
    n = {m: 0 for m in CI_BUDGET}
    for c in S.CI_SUBSET["cells"] + S.CI_FLOP["cells"]:
        sc = lib_.cells[c]
        for g in sc.groups:
            for p in S.plan_group(lib_, sc, g, CI["points"], CI["n_random"], CI["per_axis"]):
                for j in p.get("jobs", []):
                    n[j.mode] += 1
    assert all(0 < n[m] <= CI_BUDGET[m] for m in n), n


def test_ci_states(ci_result):
    g = ci_result["cells"][DFF]["groups"]
    assert {k: v["class"] for k, v in g.items()} == {
        "CLK->Q:rising_edge": "clock_q", "CLK->D:setup_rising": "setup", "CLK->D:hold_rising": "hold",
        "CLK->CLK:min_pulse_width": "min_pulse_width"}
    recs = [r for r in ci_result["_records"] if r["cell"] == DFF and r["class"] == "clock_q"]
    assert {s["state"] for r in recs for s in r["states"]} == {"D=0 Q=1", "D=1 Q=0"}
    recs = [r for r in ci_result["_records"] if r["cell"] == EBUF and r["class"] == "three_state_enable"]
    assert {(r["tbl"], s["state"]) for r in recs for s in r["states"]} == {
        ("cell_rise", "A=1"), ("rise_transition", "A=1"), ("cell_fall", "A=0"), ("fall_transition", "A=0")}
    recs = [r for r in ci_result["_records"] if r["cell"] == EBUF and r["class"] == "three_state_disable"]
    assert {(r["tbl"], s["state"]) for r in recs for s in r["states"]} == {("cell_rise", "A=0"), ("cell_fall", "A=1")}


def test_cli_ci_gate_writes_report(gate_result, tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    rc = S.main(["--ci", "--gate", str(SAMPLE)])
    assert rc == (0 if all(s["met"] for s in gate_result["classes"].values()) else 1)
    rep = json.loads((tmp_path / "verify_seq.json").read_text())
    assert set(rep["corners"][TT]["classes"]) == set(gate_result["classes"])
    assert rep["corners"][TT]["r_pull_ohm"] == pytest.approx(1e5)


def test_cli_ci_refuses_a_library_without_the_subset_cell(lib, tmp_path, monkeypatch):
    """A subset cell the library lacks is a check that cannot run: exit 1, never a silent skip."""
    from recapo.liberty.writer import cell_span
    text = lib.read_text()
    a, b = cell_span(text, EBUF)
    p = tmp_path / lib.name
    p.write_text(text[:a] + text[b:])
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    assert S.main(["--ci", "--gate", str(p)]) == 1
    assert not (tmp_path / "verify_seq.json").exists()


# --- (b) planted faults, judged at the index points --------------------------------------------

def test_planted_setup_hold_swapped(ci_result, lib, tmp_path):
    clean = ci_result                   # the unplanted file: its index points, judged by the same jobs
    p = plant(lib, tmp_path / lib.name, swap_timing_types(DFF, "D", "CLK", "setup_rising", "hold_rising"))
    res = S.run(p, cells=[DFF], classes=("setup", "hold"), points=("index",), n_random=0,
                per_axis=CI["per_axis"], records=False, quiet=True)
    for arc in ("CLK->D:setup_rising", "CLK->D:hold_rising"):
        for t in S.CONSTRAINT_TABLES:
            assert_fails_by_value(at_index(res, DFF, arc, t), at_index(clean, DFF, arc, t), 1e-9)


def test_planted_clock_q_rise_fall_swapped(ci_result, lib, tmp_path):
    clean = ci_result
    p = plant(lib, tmp_path / lib.name, swap_tables(DFF, "Q", "CLK", "rising_edge", "cell_rise", "cell_fall"))
    res = S.run(p, cells=[DFF], classes=("clock_q",), points=("index",), n_random=0,
                per_axis=CI["per_axis"], records=False, quiet=True)
    for t in ("cell_rise", "cell_fall"):
        assert_fails_by_value(at_index(res, DFF, "CLK->Q:rising_edge", t),
                              at_index(clean, DFF, "CLK->Q:rising_edge", t), 1e-9)
    # the same jobs (edge decks hold no table value): only the tables moved
    for t in ("rise_transition", "fall_transition"):
        a, b = at_index(res, DFF, "CLK->Q:rising_edge", t), at_index(clean, DFF, "CLK->Q:rising_edge", t)
        assert set(a) == set(b) and all(a[k]["sim"] == pytest.approx(b[k]["sim"], rel=1e-4) for k in a)


def test_planted_constraint_halved(ci_result, lib, tmp_path):
    clean = ci_result
    p = plant(lib, tmp_path / lib.name, scale_table(DFF, "D", "CLK", "setup_rising", "fall_constraint", 0.5))
    res = S.run(p, cells=[DFF], groups=["CLK->D:setup_rising"], points=("index",), n_random=0,
                per_axis=CI["per_axis"], records=False, quiet=True)
    assert_fails_by_value(at_index(res, DFF, "CLK->D:setup_rising", "fall_constraint"),
                          at_index(clean, DFF, "CLK->D:setup_rising", "fall_constraint"), 1e-9)
    # the untouched table of the group: the same constraints, to the bisection's resolution
    a = at_index(res, DFF, "CLK->D:setup_rising", "rise_constraint")
    b = at_index(clean, DFF, "CLK->D:setup_rising", "rise_constraint")
    assert set(a) == set(b) and all(abs(a[k]["sim"] - b[k]["sim"]) * 1e-9 <= 2 * S.RESOLUTION for k in a)


def test_planted_missing_group_is_structural(lib, tmp_path):
    p = plant(lib, tmp_path / lib.name, drop_group(DFF, "D", "CLK", "hold_rising"))
    assert "CLK->D:hold_rising: no timing group" in S.structure(S.read(p).cells[DFF])
    assert S.structure(S.read(lib).cells[DFF]) == []


def test_edge_decks_hold_no_table_value(lib, tmp_path):
    p = plant(lib, tmp_path / lib.name, scale_table(DFF, "Q", "CLK", "rising_edge", "cell_fall", 3.0),
              scale_table(EBUF, "Z", "TE_B", "three_state_enable", "cell_rise", 3.0))
    hashes = {}
    for name, path in (("clean", lib), ("planted", p)):
        lib_ = S.read(path)
        hashes[name] = [d.hash for c in (DFF, EBUF) for g in lib_.cells[c].groups
                        if g.cls in ("clock_q", "three_state_enable", "three_state_disable")
                        for pl in S.plan_group(lib_, lib_.cells[c], g, ("index",), 0, 2) for d in pl["decks"]]
    assert hashes["clean"] == hashes["planted"] and hashes["clean"]


# --- (c) gates: the bound per table kind -------------------------------------------------------

NS = 1e-9


def _judge_one(tab: V.Table, cls: str, x: float, y: float, sims: list[float]) -> dict:
    g = S.SGroup("D", "CLK", "setup_rising" if cls == "setup" else "min_pulse_width", "",
                 {"rise_constraint": tab})
    job = S.SJob("bisect", "rise_constraint", "", ("mid", x, y), S.Stim({}), {}, {})
    got = [{"values": {"rise_constraint": v}, "raw": {}} for v in sims]
    (r,) = S.judge_points(type("L", (), {"time_s": NS})(), S.SCell("c", False, [], [], {}, {}, [], {}, {}, None,
                                                                   None, []),
                          g, cls, [job] * len(sims), got, ["d"] * len(sims))
    return r


@pytest.mark.parametrize("sim,margin,over", [
    (1.0, +0.0499, False), (1.0, +0.0501, True), (1.0, -0.0499, False), (1.0, -0.0501, True),   # 5 % rules
    (0.02, +0.00199, False), (0.02, +0.00201, True), (0.02, -0.00199, False), (0.02, -0.00201, True),  # 2 ps
    (-0.3, +0.0149, False), (-0.3, +0.0151, True),                                              # negative hold
])
@pytest.mark.parametrize("cls", ["setup", "min_pulse_width"])
def test_gate_constraint(cls, sim, margin, over):
    if cls == "setup":
        base = np.array([[1.0, 2.0], [3.0, 5.0]]) * 0.1
        x, y = (0.01 * 1.5) ** 0.5, (0.02 * 0.8) ** 0.5
        t = V.Table([0.01, 1.5], [0.02, 0.8], base)
    else:
        base = np.array([[1.0], [4.0]]) * 0.1
        x, y = (0.01 * 1.5) ** 0.5, 0.0
        t = V.Table([0.01, 1.5], [0.0], base)
    t.values = base + (sim + margin - V.interpolate(t, x, y))
    r = _judge_one(t, cls, x, y, [sim - 0.05, sim])              # the largest state decides
    assert r["table"] == pytest.approx(sim + margin, abs=1e-12) and r["sim"] == sim
    assert r["over"] is over


# --- (c) gates: the result checks (synthetic deck output) ---------------------------------------

_HDR_LIB = []


def _lib():
    """A header to measure against (tt_025C_1v80, 50 % / 20-80 %, derate 1): the cases file below."""
    if not _HDR_LIB:
        import tempfile
        p = Path(tempfile.mkdtemp()) / "seq_cases.lib"
        p.write_text(HEADER + SDF)
        _HDR_LIB.append(S.read(p))
    return _HDR_LIB[0]


def _edge_job(lib, before=1.8, after=0.0):
    st = S.Stim({"CLK": 0, "D": 1})
    st.edge("CLK", 1e-9, 1e-10, 1)
    return S.SJob("edge", "fall", "D=0 Q=1", ("index", 0.1, 0.002), st, {},
                  {"before": before, "after": after, "in_pin": "CLK", "in_slot": -1, "in_edge": "rise"})


def _edge_res(**kw):
    m = {"qa": 1.8, "qb": 1.8, "qe": 0.0, "tco": 1.3e-9, "tcl": 1.35e-9, "tch": 1.25e-9} | kw
    return {"meas": {k: [v] for k, v in m.items()}, "data": {}}


def _deck():
    return Deck("synthetic", "* none\n")


def test_measure_edge_values():
    lib = _lib()
    (r,) = S.measure(lib, _deck(), [_edge_job(lib)], _edge_res())
    # clock threshold at 1e-9 + 0.5 x 1e-10; Q 50 % at 1.3e-9; 80 -> 20 % in 1e-10 s
    assert r["values"]["cell_fall"] == pytest.approx(0.25) and r["values"]["fall_transition"] == pytest.approx(0.1)


@pytest.mark.parametrize("which,ref", [("qa", 1.8), ("qb", 1.8), ("qe", 0.0)])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False)])
def test_gate_edge_settled_and_ended(which, ref, frac, ok):
    lib = _lib()
    lim = (S.SETTLED if which != "qe" else S.END_FRAC) * lib.vdd * frac
    res = _edge_res(**{which: ref - lim if ref else lim})
    if ok:
        S.measure(lib, _deck(), [_edge_job(lib)], res)
    else:
        with pytest.raises(SimError, match="not settled|too short"):
            S.measure(lib, _deck(), [_edge_job(lib)], res)


@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False)])
def test_gate_disable_pre_edge_current(frac, ok):
    lib = _lib()
    st = S.Stim({"TE_B": 0, "A": 0})
    st.edge("TE_B", 1e-9, 1e-10, 1)
    job = S.SJob("disable", "rise", "A=0", ("index", 0.1, 0.002), st, {},
                 {"driven": 0.0, "pulled": 1.8, "in_pin": "TE_B", "in_slot": 0, "in_edge": "rise"})
    i0 = S.DISABLE_HOLD * lib.vdd / S.r_pull(lib) / frac
    res = {"meas": {"zpre": [0.0], "ipre": [-i0], "iend": [0.0], "nwin": [0.0], "tdi": [1.2e-9]}, "data": {}}
    if ok:
        (r,) = S.measure(lib, _deck(), [job], res)
        assert r["values"]["cell_rise"] == pytest.approx(0.15)
    else:
        with pytest.raises(SimError, match="not driven"):
            S.measure(lib, _deck(), [job], res)


@pytest.mark.parametrize("which,frac,ok", [("zpre", 0.99, True), ("zpre", 1.01, False), ("zpost", 0.99, True),
                                           ("zpost", 1.01, False), ("ze", 0.99, True), ("ze", 1.01, False)])
def test_gate_enable_levels(which, frac, ok):
    lib = _lib()
    st = S.Stim({"TE_B": 1, "A": 1})
    st.edge("TE_B", 1e-9, 1e-10, 0)
    job = S.SJob("enable", "rise", "A=1", ("index", 0.1, 0.002), st, {},
                 {"driven": 1.8, "pulled": 0.0, "in_pin": "TE_B", "in_slot": 0, "in_edge": "fall"})
    m = {"zpost": 1.8, "zpre": 0.0, "ze": 1.8, "tco": 1.3e-9, "tcl": 1.25e-9, "tch": 1.35e-9}
    off = (0.05 * lib.vdd if which != "ze" else S.END_FRAC * 1.8) * frac
    m[which] += off if which == "zpre" else -off
    if which == "zpost":
        m["ze"] = m["zpost"]
    res = {"meas": {k: [v] for k, v in m.items()}, "data": {}}
    if ok:
        S.measure(lib, _deck(), [job], res)
    else:
        with pytest.raises(SimError):
            S.measure(lib, _deck(), [job], res)


# --- (c) gates inside the deck: pass parts and pulse clip on known waveforms --------------------

VDD = 1.8
R_P = 1e-10          # P's ramps (0..100 %)


def _gate_jobs(kind: str) -> list[dict]:
    """Synthetic jobs: Q's level at t = 0 and slots, the width w of P's pulse (P: 0 -> 1 -> 0,
    ramps R_P, threshold crossings w apart; below R_P the two ramps add and the pulse tops out at
    w / R_P of Vdd), the pass part's inputs, and the verdict and delay the pass part must give."""
    out = []

    def job(name, q0, q, w, ok, dl=None, **inp):
        base = {"st": 1, "x": 0.0, "lim": 1.0, "qx": VDD, "vo": 0.9, "tr": 0.0, "dm": 0.0}
        out.append({"name": name, "q0": q0, "q": q, "w": w, "ok": ok, "dl": dl, "inp": base | inp})
    rise = [(1.5e-9, 1e-9, 1, 0)]       # Q: 0 -> Vdd from 1.5 to 2.5 ns, 0.9 V at 2 ns
    if kind == "delay":
        for f, ok in ((1.0001, True), (0.9999, False)):           # the degraded-delay limit
            job(f"degrade{f}", 0, rise, 3e-10, ok, 0.8e-9, lim=0.8e-9 * f, tr=1.2e-9)
        job("latch_setup", 0, rise, 6e-11, True, 0.9e-9, x=1e-10, lim=1e-9, tr=1.2e-9, dm=-1.0)
        job("reference", 0, rise, 1.7e-10, True, 0.8e-9, st=0, lim=0.0, tr=1.2e-9)
    if kind in ("delay", "end"):
        for f, ok in ((0.999, True), (1.001, False)):             # Q ends END_BAND x Vdd short
            lv = 1 - S.END_BAND * f
            job(f"end{f}", 0, [(1.5e-9, 1e-9, lv, 0)], 3e-10 if ok else 5.5e-11, ok, vo=0.5 * lv * VDD)
    if kind == "glitch":
        for held in (0, 1):
            for f, ok in ((0.999, True), (1.001, False)):         # a bump of GLITCH x Vdd
                bump = held + S.GLITCH * f * (1 if held == 0 else -1)
                job(f"glitch{held}_{f}", held, [(1.5e-9, 1e-10, bump, 0), (1.7e-9, 1e-10, held, 0)],
                    3e-10 if held else 8e-11, ok, qx=held * VDD)
    return out


@pytest.mark.parametrize("kind", ["delay", "end", "glitch"])
def test_gate_deck_pass_parts_and_clip(kind):
    jobs = _gate_jobs(kind)
    tstop, tmax = 4e-9, 1e-12
    tables = [{"name": "l0_q", "values": S._vec(j["q0"] * VDD for j in jobs)},
              {"name": "l0_p", "values": S._vec(0.0 for _ in jobs)}]
    nq = max(len(j["q"]) for j in jobs)
    for s in range(nq):
        rows = [j["q"][s] if s < len(j["q"]) else (tstop * (2 + s), 1e-10, j["q"][-1][2], 0) for j in jobs]
        for f, idx, sc in (("t", 0, 1.0), ("r", 1, 1.0), ("l", 2, VDD), ("m", 3, 1.0)):
            tables.append({"name": f"{f}{s + 1}_q", "values": S._vec(r[idx] * sc for r in rows)})
    # P rises from 1 ns (threshold at 1 ns + R_P / 2); its fall starts at 1 ns + w (moved by m x = x)
    p_rows = [[(1e-9, R_P, 1, 0), (1e-9 + j["w"] - j["inp"]["x"], R_P, 0, 1)] for j in jobs]
    for s in range(2):
        for f, idx, sc in (("t", 0, 1.0), ("r", 1, 1.0), ("l", 2, VDD), ("m", 3, 1.0)):
            tables.append({"name": f"{f}{s + 1}_p", "values": S._vec(r[s][idx] * sc for r in p_rows)})
    for k in ("x", "st", "lim", "qx", "vo", "tr", "dm"):
        tables.append({"name": f"jv_{k}", "values": S._vec(j["inp"][k] for j in jobs)})
    for k, v in (("te", tstop - 2 * tmax), ("ts", tstop), ("tm", tmax)):
        tables.append({"name": f"jv_{k}", "values": S._vec(v for _ in jobs)})
    out = "out_q"
    deck = make_deck(f"vseq_gatecheck/{kind}", "parts/vseq_gatecheck", vdd=VDD, out=out, vp=0.5 * VDD,
                     pass_name=f"vseq_pass_{kind}", njobs=len(jobs), tables=cards("vseq_vec", tables),
                     lets=cards("vseq_let", [{"name": n} for n in S._LETS]),
                     pwl=S._pwl_cards(["q", "p"], {"q": nq, "p": 2}, "p"),
                     **{"pass": cards(f"vseq_pass_{kind}", [{"out": out, "band": S._n(S.END_BAND),
                                                             "glitch": S._n(S.GLITCH)}])})
    (res,) = run_all([deck], quiet=True)
    m = res["meas"]
    assert any(j["w"] < R_P for j in jobs) and any(j["w"] > R_P for j in jobs)
    for n, j in enumerate(jobs):
        assert bool(m["ok"][n] > 0.5) is j["ok"], (j["name"], m["ok"][n])
        if j["dl"] is not None:
            assert m["dl"][n] == pytest.approx(j["dl"], rel=1e-5), j["name"]
        assert m["wp"][n] == pytest.approx(j["w"], rel=1e-4), j["name"]      # clipped or not: width w
        assert m["pk"][n] == pytest.approx(VDD * min(1.0, j["w"] / R_P), rel=1e-4), j["name"]


def test_deck_degrade_factor():
    body = cards("vseq_bisect", [{"pwl": "", "guide": "", "out": "out_q", "what": "w", "nmax": S.NMAX,
                                  "degrade": S._n(1 + S.DEGRADE), "pass": ""}])
    assert "let lim = 1.1 * dl" in body


# --- (d) reading, functions, states, points ------------------------------------------------------

HEADER = """library ("t") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  default_operating_conditions : "tt_025C_1v80";
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("vio") { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("1, 2"); index_2 ("1, 2"); }
  lu_table_template ("mpw") { variable_1 : related_pin_transition; index_1 ("1, 2"); }
"""
SDF = """  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "(D&!SCE) | (SCD&SCE)"; }
    pin ("CLK") { direction : input; clock : true;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint ("mpw") { index_1 ("0.01, 1.5"); values ("0.1, 0.2"); }
        fall_constraint ("scalar") { values ("0.3"); } } }
    pin ("D") { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint ("vio") { index_1 ("0.01, 1.5"); index_2 ("0.02, 0.8"); values ("1, 2", "3, 4"); } } }
    pin ("SCD") { direction : input; }
    pin ("SCE") { direction : input; }
    pin ("Q") { direction : output; function : "IQ"; }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }
    pin ("D") { direction : input; }
    pin ("GATE") { direction : input; clock : true; }
    pin ("Q") { direction : output; function : "IQ"; }
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    pin ("A") { direction : input; }
    pin ("TE_B") { direction : input; }
    pin ("Z") { direction : output; function : "(A)"; three_state : "(TE_B)"; }
  }
}
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    p = tmp_path_factory.mktemp("cases") / "seq_cases.lib"
    p.write_text(HEADER + SDF)
    return S.read(p)


def test_reads_tables_scalars_and_axes(written):
    c = written.cells["sky130_fd_sc_hd__sdfxtp_1"]
    g = {x.name: x for x in c.groups}
    mpw = g["CLK->CLK:min_pulse_width"]
    assert mpw.tables["rise_constraint"].index_1 == [0.01, 1.5] and mpw.tables["rise_constraint"].index_2 == [0.0]
    assert mpw.scalars == {"fall_constraint": 0.3} and "fall_constraint" not in mpw.tables
    # the template names the constrained transition first: read back as (related, constrained)
    su = g["CLK->D:setup_rising"].tables["rise_constraint"]
    assert su.index_1 == [0.02, 0.8] and su.index_2 == [0.01, 1.5]
    assert su.values.tolist() == [[1.0, 3.0], [2.0, 4.0]]
    assert V.interpolate(su, 0.8, 0.01) == 2.0 and V.interpolate(mpw.tables["rise_constraint"], 1.5, 0.0) == 0.2


def test_flop_states_from_next_state(written):
    s = S.seq_of(written.cells["sky130_fd_sc_hd__sdfxtp_1"])
    assert (s.kind, s.clock, s.active, s.data, s.out) == ("flop", "CLK", 1, ["D", "SCD", "SCE"], "Q")
    assert s.sensitising("D") == [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}]
    assert s.sensitising("SCD") == [{"D": 0, "SCE": 1}, {"D": 1, "SCE": 1}]
    assert s.sensitising("SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    for code in s.codes():
        ic = s.init_code(code)
        assert s.ns(ic) == 1 - s.ns(code) and sum(ic[p] != code[p] for p in s.data) == 1
    assert [s.ns(c) for c in s.codes()] == [0, 0, 0, 1, 1, 0, 1, 1]


def test_latch_and_tristate_functions(written):
    lt = written.cells["sky130_fd_sc_hd__dlxtp_1"]
    s = S.seq_of(lt)
    assert (s.kind, s.clock, s.active, s.data) == ("latch", "GATE", 1, ["D"])
    f = S.transparent_function(lt)
    assert V.sensitising(f, lt.inputs, "D") == [({"GATE": 1}, "positive_unate")]
    eb = written.cells["sky130_fd_sc_hd__ebufn_4"]
    f = S.transparent_function(eb)
    assert V.sensitising(f, eb.inputs, "A") == [({"TE_B": 0}, "positive_unate")]
    # enable: TE_B falls; the driven value decides the table; disable: TE_B rises
    assert S.tristate_states(eb, "TE_B", True) == [({"A": 0}, 1, 0, 0), ({"A": 1}, 1, 0, 1)]
    assert S.tristate_states(eb, "TE_B", False) == [({"A": 0}, 0, 1, 0), ({"A": 1}, 0, 1, 1)]
    exp = S.expected_groups(eb)
    assert ("Z", "TE_B", "three_state_disable", ("cell_rise", "cell_fall")) in exp
    assert [e[:3] for e in S.expected_groups(lt)] == [
        ("Q", "GATE", "rising_edge"), ("Q", "D", "combinational"), ("D", "GATE", "setup_falling"),
        ("D", "GATE", "hold_falling"), ("GATE", "GATE", "min_pulse_width")]


def test_points_1d():
    t = V.Table([0.01, 0.05, 0.2, 0.6, 1.5], [0.0], np.ones((5, 1)))
    pts = S.points_1d(t, S.POINT_KINDS, 4, "k")
    kinds = [k for k, _, _ in pts]
    assert (kinds.count("index"), kinds.count("mid"), kinds.count("random")) == (5, 4, 4)
    assert pts == S.points_1d(t, S.POINT_KINDS, 4, "k")
    assert all(0.01 <= x <= 1.5 and y == 0.0 for _, x, y in pts)
    thin = S.points_1d(t, S.POINT_KINDS, 2, "k", per_axis=3)
    assert [x for k, x, _ in thin if k == "index"] == [0.01, 0.2, 1.5]
    assert [round(x, 6) for k, x, _ in thin if k == "mid"] == [round((0.01 * 0.05) ** 0.5, 6),
                                                                round((0.2 * 0.6) ** 0.5, 6), round((0.6 * 1.5) ** 0.5, 6)]


def test_time_scale_and_pull(written):
    assert S.tp_ratio(written) == 1.0 and S.r_pull(written) == pytest.approx(1e5)


def test_independent_of_the_characterisation_benches():
    tree = ast.parse((REPO / "src" / "recapo" / "liberty" / "verify_seq.py").read_text())
    names = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom):
            names |= {f"{n.module}.{a.name}" for a in n.names} | {n.module or ""}
        elif isinstance(n, ast.Import):
            names |= {a.name for a in n.names}
    for banned in ("nldm", "drive", "writer", "header", "clock_q", "constraint", "tristate", "pincap",
                   "sequential", "sequence", "truth", "speed", "logic"):
        assert not any(banned in x.split(".") for x in names), (banned, sorted(names))
    decks = [REPO / "decks" / "seq_verify.sp"] + sorted((REPO / "decks" / "parts").glob("vseq_*.sp"))
    for p in decks:
        t = p.read_text()
        for other in ("seq_pwl_", "seqt_", "clock_q.sp", "constraint.sp", "tristate_table.sp", "truth_seq.sp",
                      "truth_tristate.sp", "pin_charge_seq.sp", "nldm_table.sp"):
            assert not re.search(rf"\b{re.escape(other)}", t), (p.name, other)
