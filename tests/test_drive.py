"""Drive ladder, Liberty limits and the NLDM axes (recapo.liberty.drive, docs/NLDM.md).

Measured at tt_025C_1v80 on a221oi_1 and mux2i_2 (the CI sample); the fastest edge needs the speed
probes of every default cell there. The shipped library is only compared against.
"""
import copy
import json
import math
import os

import pytest
from liberty.parser import parse_liberty

from recapo.cell import speed
from recapo.cell.model import COMBINATIONAL_CELLS, SEQUENTIAL_CELLS, cell
from recapo.kit import kit
from recapo.liberty import drive, header as lh, nldm, shipped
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


# --- the NLDM step study as a gate (issue 14) ----------------------------------------------------
# `python -m recapo.liberty.nldm --steps` must exit non-zero, naming cell, corner, table and figure,
# when a table value moves past STEP_BOUND_PCT, and when a record it compares is missing or garbled
# (before issue 14 it printed the worst change and exited 0 either way).

MUX = "sky130_fd_sc_hd__mux2i_2"


@pytest.fixture(scope="module")
def mux_steps(tmp_path_factory):
    """mux2i_2 at tt through the CLI: its exit code and the report it wrote (module scope: no
    monkeypatch, so RECAPO_REPORTS is set and restored by hand)."""
    d = tmp_path_factory.mktemp("steps")
    old = os.environ.get("RECAPO_REPORTS")
    os.environ["RECAPO_REPORTS"] = str(d)
    try:
        rc = nldm.main(["--steps", "mux2i_2", TT])
    finally:
        if old is None:
            del os.environ["RECAPO_REPORTS"]
        else:
            os.environ["RECAPO_REPORTS"] = old
    return rc, json.loads((d / "nldm_steps.json").read_text())


def test_step_study_cli_meets_bound(mux_steps):
    # Halving the step and reltol moves no value of mux2i_2 at tt by more than STEP_BOUND_PCT, and
    # the command says so with exit code 0.
    rc, rep = mux_steps
    r = rep["cells"][MUX][TT]
    assert set(r["tables"]) == set(nldm.TABLES)
    for t, x in r["tables"].items():
        assert 0 <= x["max_change_pct"] <= nldm.STEP_BOUND_PCT, (t, x)
    assert rc == 0


@pytest.mark.parametrize("factor,fails", [(0.999, True), (1.001, False)])
def test_step_study_cli_exit_at_bound(mux_steps, tmp_path, monkeypatch, capsys, factor, fails):
    """The bound set just under the measured worst change: exit 1 naming cell, corner, table and
    figure; just over it: exit 0."""
    _, rep = mux_steps
    tabs = rep["cells"][MUX][TT]["tables"]
    worst_t = max(tabs, key=lambda t: tabs[t]["max_change_pct"])
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setattr(nldm, "STEP_BOUND_PCT", tabs[worst_t]["max_change_pct"] * factor)
    rc = nldm.main(["--steps", "mux2i_2", TT])
    err = capsys.readouterr().err
    assert (rc != 0) is fails, err
    if fails:
        line = next(ln for ln in err.splitlines() if worst_t in ln)
        assert MUX in line and TT in line and "max_change_pct" in line


def _garbled(how):
    """compute_all whose fine results have one thing removed or garbled (the tables as written stay)."""
    real = nldm.compute_all

    def fake(pairs, source="schematic", fine=False):
        out = real(pairs, source, fine)
        if fine:
            out = copy.deepcopy(out)
            how(out, out[(MUX, TT)], next(iter(out[(MUX, TT)]["arcs"].values())))
        return out
    return fake


GARBLES = {
    "pair missing": lambda out, r, a: out.pop((MUX, TT)),
    "arc missing": lambda out, r, a: r["arcs"].pop(next(iter(r["arcs"]))),
    "state missing": lambda out, r, a: a["per_state"].pop(),
    "table missing": lambda out, r, a: a["per_state"][0].pop("cell_fall"),
    "row missing": lambda out, r, a: a["per_state"][0]["rise_transition"].pop(),
    "point missing": lambda out, r, a: a["per_state"][0]["cell_rise"][0].pop(),
    "value not a number": lambda out, r, a: a["per_state"][0]["fall_transition"][1].__setitem__(2, None),
    "value NaN": lambda out, r, a: a["per_state"][0]["cell_rise"][3].__setitem__(4, float("nan")),
    "axis differs": lambda out, r, a: r["index_1"].__setitem__(0, 2 * r["index_1"][0]),
}


@pytest.mark.parametrize("how", GARBLES)
def test_step_study_cli_garbled_record_fails(tmp_path, monkeypatch, capsys, how):
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setattr(nldm, "compute_all", _garbled(GARBLES[how]))
    rc = nldm.main(["--steps", "mux2i_2", TT])
    err = capsys.readouterr().err
    assert rc != 0, (how, err)
    assert "FAILED" in err and MUX in err and TT in err, err


def _rep(t, pct):
    tabs = {x: {"max_change_pct": pct if x == t else 0.0, "max_abs_change": 0.0, "where": None, "n": 1}
            for x in nldm.TABLES}
    return {"cells": {MUX: {TT: {"deck": "0" * 12, "fine_deck": "1" * 12, "tables": tabs}}}}


@pytest.mark.parametrize("t", nldm.TABLES)
def test_step_failures_gate(t):
    # just inside the bound passes, just past it fails and names cell, corner, table and figure
    b = nldm.STEP_BOUND_PCT
    assert nldm.step_failures(_rep(t, b * 0.999), [(MUX, TT)]) == []
    bad = nldm.step_failures(_rep(t, b * 1.001), [(MUX, TT)])
    assert len(bad) == 1 and MUX in bad[0] and TT in bad[0] and t in bad[0] and "max_change_pct" in bad[0]


@pytest.mark.parametrize("garble", ["no pair", "no table", "no figure", "figure None", "figure NaN", "figure text",
                                    "empty study"])
def test_step_failures_missing_or_garbled(garble):
    rep, pairs = _rep("cell_rise", 0.1), [(MUX, TT)]
    tabs = rep["cells"][MUX][TT]["tables"]
    if garble == "no pair":
        rep["cells"].clear()
    elif garble == "no table":
        tabs.pop("fall_transition")
    elif garble == "no figure":
        tabs["cell_fall"].pop("max_change_pct")
    elif garble == "figure None":
        tabs["cell_fall"]["max_change_pct"] = None
    elif garble == "figure NaN":
        tabs["cell_fall"]["max_change_pct"] = float("nan")
    elif garble == "figure text":
        tabs["cell_fall"]["max_change_pct"] = "0.1"
    else:
        rep["cells"].clear()
        pairs = []
    bad = nldm.step_failures(rep, pairs)
    assert bad, garble


# --- c_min quotes the deck that measured it (issue 14) -------------------------------------------
# Before issue 14 a pin-charge result without its deck gave c_min a null deck in the reports.

@pytest.mark.parametrize("name", ["a221oi_1", "dfxtp_1"])
def test_c_min_needs_its_deck(monkeypatch, name):
    from recapo.liberty import seq_table
    from recapo.pincap import pin_charge, pin_charge_seq
    c = cell(name)
    mod, get = (drive, pin_charge) if c.kind == "combinational" else (seq_table, pin_charge_seq)
    r = mod.c_min(c, TT)
    pc = get.ensure(c, TT)
    # the smallest input pin at tt lies within the stated 0.5 .. 20 fF of one sky130 hd input
    assert 0.5e-15 <= r["value"] * lh.header().cap_F <= 20e-15 and r["deck"] == pc["deck"]
    monkeypatch.setattr(get, "ensure", lambda *a, **k: {x: v for x, v in pc.items() if x != "deck"})
    with pytest.raises(drive.DriveError, match=f"{c.name} {TT}"):
        mod.c_min(c, TT)


# --- report sections 5, 5d and 6 read every field they print (issue 14) --------------------------
# Before issue 14 these sections read with .get defaults: a functional NLDM entry without arcs, a
# failed extracted or shipped-table comparison and a sequential entry without its first values
# were left out; a missing bound printed as 25 %, a verify_seq class without its count or a
# sign-off corner without "mapped" as none.

@pytest.fixture
def reports(tmp_path, monkeypatch):
    """The committed stage reports in a folder of their own; verify_seq.json is made here (a small
    one: the section needs its shape, not its numbers)."""
    import shutil
    from recapo.kit import REPO
    for p in (REPO / "reports").glob("*.json"):
        shutil.copy(p, tmp_path / p.name)
    vs = {"corners": {TT: {"classes": {
        "cell_rise": {"n_points": 3, "n_over": 0, "worst_scaled_pct": 1.0, "worst_at": {"deck": "0" * 12}},
        "setup": {"n_points": 0, "n_over": 0, "met": True}}}}}
    (tmp_path / "verify_seq.json").write_text(json.dumps(vs))
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))

    def edit(name, f):
        p = tmp_path / f"{name}.json"
        r = json.loads(p.read_text())
        f(r)
        p.write_text(json.dumps(r))
    return edit


def _first_functional(r):
    return next(d for ks in r["cells"].values() for d in ks.values() if "not_functional" not in d)


def _first_arc(r):
    return next(a for ks in r["cells"].values() for d in ks.values() for a in d["arcs"].values())


SECTION_GARBLES = {
    # name: (section, stage report, garble, error)
    "nldm arcs": ("liberty", "nldm", lambda r: _first_functional(r).pop("arcs"), KeyError),
    "shipped bound": ("liberty", "shipped", lambda r: r.pop("bound_median_abs_error_pct"), KeyError),
    "shipped extracted": ("liberty", "shipped", lambda r: r.pop("extracted"), KeyError),
    "extracted failed": ("liberty", "shipped", lambda r: r["extracted"].__setitem__(
        next(iter(r["extracted"])), {"missing": "x.json", "error": "no pin charge"}), "no pin charge"),
    "shipped corner": ("liberty", "shipped", lambda r: next(iter(r["cells"].values())).pop("ss_100C_1v60"),
                       "no comparison at ss_100C_1v60"),
    "shipped_tables kind": ("checks", "shipped_tables", lambda r: next(iter(next(iter(r["cells"].values())).values()))
                            ["tables"].pop("fall_transition"), "no fall_transition"),
    "shipped_tables failed": ("checks", "shipped_tables", lambda r: next(iter(r["cells"].values())).__setitem__(
        TT, {"error": "no tables"}), "no tables"),
    "seq_table first": ("seq", "seq_table", lambda r: next(iter(next(iter(r["cells"].values())).values())).pop("first"),
                        KeyError),
    "constraint tables": ("seq", "constraint", lambda r: [_first_arc(r).pop(t) for t in ("rise_constraint",
                                                                                         "fall_constraint")],
                          "no constraint table"),
    "verify_seq count": ("seq", "verify_seq", lambda r: r["corners"][TT]["classes"]["setup"].pop("n_points"), KeyError),
    "signoff mapped": ("seq", "seq_signoff", lambda r: next(iter(r["corners"].values())).pop("mapped"), KeyError),
}


def _section(name):
    from recapo import report
    out = []
    getattr(report, f"_section_{name}")(out)
    return out


@pytest.mark.parametrize("sec", ["liberty", "checks", "seq"])
def test_report_sections_render_as_committed(reports, sec):
    # the committed stage reports hold every field these sections read
    assert len(_section(sec)) > 10


@pytest.mark.parametrize("case", SECTION_GARBLES)
def test_report_section_missing_field_fails(reports, case):
    from recapo import report
    sec, stage, garble, err = SECTION_GARBLES[case]
    reports(stage, garble)
    if isinstance(err, str):
        with pytest.raises(report.ReportError, match=err):
            _section(sec)
    else:
        with pytest.raises(err):
            _section(sec)


@pytest.mark.parametrize("stored", [None, {"deck": "0" * 12}, "{garbled"])
def test_nldm_report_without_result_fails(tmp_path, monkeypatch, stored):
    """A functional pair whose NLDM result is missing or stale is an error naming it; before
    issue 14 reports/nldm.json was written without it. (A garbled file fails to parse.)"""
    p = tmp_path / "result.json"
    if stored is not None:
        p.write_text(stored if isinstance(stored, str) else json.dumps(stored))
    monkeypatch.setenv("RECAPO_REPORTS", str(tmp_path))
    monkeypatch.setattr(nldm, "result_path", lambda *a, **k: p)
    assert cell(MUX).functional(TT)
    with pytest.raises(nldm.NldmError if stored != "{garbled" else json.JSONDecodeError):
        nldm.write_report([MUX], [TT])
    assert not (tmp_path / "nldm.json").exists()
