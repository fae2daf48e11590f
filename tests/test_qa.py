"""QA rules (issue section 5), each proven by a planted fault that must make QA fail, with cases
just past each limit (fail) and just inside (pass); the clean samples must pass every rule on every
cell. The planted faults on the committed samples are patches (tests/cases/qa_*.patch, each headed
as a deliberate test bug) that the tests apply with `git apply` to a copy of a sample, as it stands
and with the cells the nominal samples are losing (fa_1, dlxtp_1, sdfxtp_1, dfxtp_1) removed."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from recapo.cell import speed
from recapo.cell.model import cell
from recapo.kit import SPINE_CORNERS
from recapo.liberty import qa, writer
from recapo.pincap import pin_charge, pin_charge_seq

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TT, LOW = "tt_025C_1v80", "tt_025C_0v20"
SAMPLE_CELLS = ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2")


def rules(findings, rule):
    return [f for f in findings if f.rule == rule]


def handmade(c: str, k: str) -> Path:
    return CASES / f"handmade_pincap__{cell(c).name}__{k}.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Libraries of the fixed sample from hand-made pin capacitances (not measurements) and the
    project's NLDM runs, with the hand-made files where QA looks for measured ones."""
    d = tmp_path_factory.mktemp("qa")
    pcd = d / "pincap"
    pcd.mkdir()
    libs = {}
    for k in (TT, LOW):
        frags = []
        for c in SAMPLE_CELLS:
            shutil.copy(handmade(c, k), pcd / f"{c}__{k}__schematic.json")
            frags.append(writer.write_fragment(c, k, pincap=handmade(c, k), out=d / "frag" / k / f"{c}.lib"))
        # every fragment merged (writer.candidate: no verdict asked, these are not measurements)
        libs[k] = writer.candidate(k, frags, d / "samples" / f"{writer.library_name(k)}.lib", report=d / f"rep_{k}.json")
    return {"dir": d, "pincap": pcd, "libs": libs}


def test_built_libraries_pass(built):
    for k, lib in built["libs"].items():
        notes = []
        assert qa.check(lib, built["pincap"], notes) == [], k
        if k == LOW:
            assert len(notes) == len(SAMPLE_CELLS) and all("nothing to check" in n for n in notes)


# --- (a) pin capacitances -----------------------------------------------------------------------

def _cap_lib(tmp_path, attr, factor, corner_name=TT, c=SAMPLE_CELLS[0]):
    """The writer's header and one cell's input pins, one attribute of its first pin scaled."""
    h = writer.header()
    pc = writer.load_pincap(c, corner_name, path=handmade(c, corner_name))
    caps = writer.pin_caps(pc, h)
    p0 = cell(c).inputs[0]
    caps[p0] = dict(caps[p0])
    caps[p0][attr] *= factor
    # 12 digits, not the writer's 6: the gate cases sit 1 % of the tolerance from its edge
    pins = "".join(f'        pin ("{p}") {{\n            direction : input;\n'
                   + "".join(f"            {a} : {caps[p][a]:.12g};\n" for a in writer.CAP_ATTRS) + "        }\n"
                   for p in cell(c).inputs)
    text = writer.header_text(corner_name, h) + f'    cell ("{c}") {{\n' + pins + "    }\n}\n"
    f = tmp_path / f"cap_{attr}_{factor}.lib"
    f.write_text(text)
    return f, p0


@pytest.mark.parametrize("attr", writer.CAP_ATTRS)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_tolerance_gate(tmp_path, built, attr, sign):
    for pct, fails in ((qa.CAP_TOL_PCT * 1.01, True), (qa.CAP_TOL_PCT * 0.99, False)):
        f, p0 = _cap_lib(tmp_path, attr, 1 + sign * pct / 100)
        fs = rules(qa.check(f, built["pincap"]), "a")
        if fails:
            assert len(fs) == 1 and fs[0].where.endswith(f"/{p0}") and fs[0].what.startswith(attr), [str(x) for x in fs]
        else:
            assert fs == [], [str(x) for x in fs]


def test_a_missing_measurement_fails(tmp_path, built):
    f, _ = _cap_lib(tmp_path, "capacitance", 1.0)
    fs = rules(qa.check(f, tmp_path), "a")        # no pin-charge result in that folder
    assert len(fs) == 1 and "no measured pin capacitances" in fs[0].what


# --- (b) units ----------------------------------------------------------------------------------

@pytest.mark.parametrize("bound", [0, 1])
def test_b_cap_range_gate(tmp_path, built, bound):
    h = writer.header()
    pc = writer.load_pincap(SAMPLE_CELLS[0], TT, path=handmade(SAMPLE_CELLS[0], TT))
    base = pc["pins"][cell(SAMPLE_CELLS[0]).inputs[0]]["rise_capacitance"]
    edge = qa.CAP_RANGE_F[bound]
    for eps, fails in ((1e-3, True), (-1e-3, False)):
        target = edge * (1 + eps) if bound == 1 else edge * (1 - eps)
        f, _ = _cap_lib(tmp_path, "rise_capacitance", target / base)
        fs = rules(qa.check(f, built["pincap"]), "b")
        assert (len(fs) == 1 and "wrong unit" in fs[0].what) if fails else fs == [], (bound, eps, [str(x) for x in fs])


@pytest.mark.parametrize("bound", [0, 1])
def test_b_transition_ratio_gate(tmp_path, built, bound):
    """A table transition just past TR_RATIO x t_p (speed probe) fails, just inside passes."""
    c = "sky130_fd_sc_hd__mux2i_2"
    lib = built["libs"][TT].read_text()
    tp = speed.probe(c, TT)["t_p_s"]
    a, b = writer.cell_span(lib, c)
    body = lib[a:b]
    m = re.search(r"rise_transition \(\w+\) \{.*?values \(\"([0-9.eE+-]+),", body, re.S)
    edge = qa.TR_RATIO[bound]
    for eps, fails in ((1e-3, True), (-1e-3, False)):
        q = edge * (1 + eps) if bound == 1 else edge * (1 - eps)
        v = f"{q * tp / 1e-9:.12g}"
        f = tmp_path / f"tr_{bound}_{eps}.lib"
        f.write_text(lib[:a] + body[:m.start(1)] + v + body[m.end(1):] + lib[b:])
        fs = rules(qa.check(f, built["pincap"]), "b")
        assert (len(fs) == 1 and "t_p" in fs[0].what) if fails else fs == [], (bound, eps, [str(x) for x in fs])


# --- (c) logic on every arc -----------------------------------------------------------------------

def _edit(built, tmp_path, name, c, fn):
    text = built["libs"][TT].read_text()
    a, b = writer.cell_span(text, c)
    body = fn(text[a:b])
    assert body != text[a:b]
    f = tmp_path / f"{name}.lib"
    f.write_text(text[:a] + body + text[b:])
    return rules(qa.check(f, built["pincap"]), "c")


def _group(body, rp, sense):
    m = re.search(rf'            timing \(\) \{{\s*related_pin : "{rp}";\s*timing_sense : {sense};.*?\n            \}}\n',
                  body, re.S)
    assert m, (rp, sense)
    return m


MUX = "sky130_fd_sc_hd__mux2i_2"


def test_c_non_unate_pin_missing_a_sense_fails(built, tmp_path):
    fs = _edit(built, tmp_path, "mux_no_pos", MUX, lambda b: b.replace(_group(b, "S", "positive_unate").group(0), ""))
    assert len(fs) == 1 and "arc S" in fs[0].where and "non_unate" in fs[0].what, [str(x) for x in fs]


def test_c_written_non_unate_fails(built, tmp_path):
    def fn(b):
        m = _group(b, "S", "positive_unate")
        return b[:m.start()] + b[m.start():m.end()].replace("positive_unate", "non_unate") + b[m.end():]
    fs = _edit(built, tmp_path, "mux_non_unate", MUX, fn)
    assert len(fs) == 1 and "arc S" in fs[0].where, [str(x) for x in fs]


def test_c_duplicate_group_fails(built, tmp_path):
    def fn(b):
        m = _group(b, "A0", "negative_unate")
        return b[:m.end()] + m.group(0) + b[m.end():]
    fs = _edit(built, tmp_path, "mux_dup", MUX, fn)
    assert len(fs) == 1 and "arc A0" in fs[0].where, [str(x) for x in fs]


@pytest.mark.parametrize("c,rp", [(MUX, "A0"), (MUX, "A1"), ("sky130_fd_sc_hd__a221oi_1", "C1")])
def test_c_negated_sense_on_any_arc_fails(built, tmp_path, c, rp):
    def fn(b):
        m = _group(b, rp, "negative_unate")
        return b[:m.start()] + b[m.start():m.end()].replace("negative_unate", "positive_unate") + b[m.end():]
    fs = _edit(built, tmp_path, f"neg_{rp}", c, fn)
    assert len(fs) == 1 and f"arc {rp}" in fs[0].where and "positive_unate" in fs[0].what, [str(x) for x in fs]


def test_c_wrong_function_fails(built, tmp_path):
    fs = _edit(built, tmp_path, "mux_fn", MUX, lambda b: b.replace('function : "(!A0&!S) | (!A1&S)"',
                                                                   'function : "(!A0&S) | (!A1&!S)"'))
    assert len(fs) == 1 and "function" in fs[0].what, [str(x) for x in fs]


def test_c_function_claimed_where_not_functional_fails(built, tmp_path):
    clean = built["libs"][LOW].read_text()
    bad = clean.replace("direction : output;", 'direction : output;\n            function : "!S";', 1)
    bad = bad.replace("dont_use : true;", "", 1)
    assert bad != clean
    f = tmp_path / "nf.lib"
    f.write_text(bad)
    what = [x.what for x in rules(qa.check(f, built["pincap"]), "c")]
    assert any("claims function" in w for w in what) and any("not dont_use" in w for w in what), what


# --- (t) templates ------------------------------------------------------------------------------

def test_t_template_length_mismatch_fails(built, tmp_path):
    clean = built["libs"][TT].read_text()
    n1 = writer.TABLE_LEN[0]
    tmpl = 'index_1 ("' + ", ".join(str(k + 1) for k in range(n1)) + '");'
    bad = clean.replace(tmpl, tmpl.replace(f'{n1}");', f'{n1}, {n1 + 1}");'), 1)
    assert bad != clean
    f = tmp_path / "t.lib"
    f.write_text(bad)
    fs = rules(qa.check(f, built["pincap"]), "t")
    assert fs and all("template" in x.what for x in fs)


# --- a rule that cannot run is a named item, never a pass ------------------------------------------

def test_rules_left_out_are_named_items(built):
    """A caller with the bulk results of some cells only gets one CannotRun item per rule left out,
    naming its UNMET.md figure and exactly the cells; without a list to collect them, check()
    returns them as findings (so they fail a caller that ignores them)."""
    a221, mux = SAMPLE_CELLS
    items = []
    fs = qa.check(built["libs"][TT], built["pincap"], measured={a221}, timed={mux}, cannot_run=items)
    assert fs == [], [str(f) for f in fs]
    assert sorted((x.rule, x.figure, tuple(x.cells)) for x in items) == [
        ("a", f"qa.pincap.{TT}", (mux,)), ("b", f"qa.transition.{TT}", (a221,))], [str(x) for x in items]
    fs = qa.check(built["libs"][TT], built["pincap"], measured={a221}, timed={mux})
    assert sorted((f.rule, f.where) for f in fs) == [("a", f"recapo_hd__{TT}.lib"), ("b", f"recapo_hd__{TT}.lib")]
    assert all("cannot run on 1 cell(s)" in f.what for f in fs), [str(f) for f in fs]
    # below Vmin the cells have pin caps (rule (a) has work) but no tables ((b)'s transitions have none)
    items = []
    assert qa.check(built["libs"][LOW], built["pincap"], measured=set(), cannot_run=items) == []
    assert [(x.figure, sorted(x.cells)) for x in items] == [(f"qa.pincap.{LOW}", sorted(SAMPLE_CELLS))]


# --- the committed samples: every rule on every cell, and the planted faults ----------------------

PATCHES = {rule: CASES / f"qa_{name}.patch" for rule, name in
           (("a", "swapped_rise_fall"), ("b", "pf_unit_ff_values"), ("c", "negated_timing_sense"))}
P = "sky130_fd_sc_hd__"
A221, MUX, INV = P + "a221oi_1", P + "mux2i_2", P + "inv_1"
# Cells the nominal samples are losing (their groups go whole): the patches must not touch them.
LEAVING = tuple(P + c for c in ("fa_1", "dlxtp_1", "sdfxtp_1", "dfxtp_1"))


def sample(corner: str) -> Path:
    lib = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert lib.is_file(), f"sample missing: {lib}"
    return lib


def without_cells(text: str, cells) -> str:
    """The library text without the groups of `cells`, each from its line `    cell ("<name>") {` to
    the next line `    }` (the samples' layout); a cell the text does not hold stays absent."""
    heads = {f'    cell ("{c}") {{\n' for c in cells}
    out, inside = [], False
    for ln in text.splitlines(keepends=True):
        if inside:
            inside = ln != "    }\n"
        elif ln in heads:
            inside = True
        else:
            out.append(ln)
    assert not inside, "a cell group without its closing line"
    return "".join(out)


VARIANTS = {"as_committed": lambda t: t, "cells_removed": lambda t: without_cells(t, LEAVING)}

_measured: set[str] = set()


def measure(corner: str) -> None:
    """Pin-charge results of every cell of the committed sample at its corner (cached decks, a few
    seconds each where not cached), written where QA rule (a) reads them: every rule runs on every
    cell, so nothing is left out."""
    if corner in _measured:
        return
    cs = [cell(c) for c in qa.lib_cells(sample(corner).read_text())]
    for r in pin_charge.measure_all([(c, corner) for c in cs if c.kind == "combinational"]):
        pin_charge.write(r)
    for r in pin_charge_seq.measure_all([(c, corner) for c in cs if c.kind != "combinational"]):
        pin_charge_seq.write(r)
    _measured.add(corner)


def planted(rule: str, text: str, tmp_path: Path) -> Path:
    """`text` under the patch's file name in a folder of its own, with the rule's patch applied by
    `git apply` (it finds a hunk whose lines moved where its context matches; a patch that does not
    apply fails the test with git's message)."""
    patch = PATCHES[rule]
    body = patch.read_text()
    assert body.startswith("# Deliberate test bug"), f"{patch.name} must open by saying it is a deliberate test bug"
    name = re.search(r"^\+\+\+ b/(\S+)$", body, re.M).group(1)
    d = tmp_path / f"planted_{rule}"
    d.mkdir()
    (d / name).write_text(text)
    # git looks for no repository above tmp_path: the patch's path is relative to this folder
    p = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path)))
    assert p.returncode == 0, f"{patch.name} does not apply to the sample:\n{p.stdout}{p.stderr}"
    return d / name


def changed_cells(before: str, after: str) -> set[str]:
    """The cells whose groups differ; the text outside every cell group must be equal."""
    names = qa.lib_cells(before)
    assert qa.lib_cells(after) == names
    out, rest = set(), [before, after]
    for c in names:
        spans = [writer.cell_span(t, c) for t in rest]
        if rest[0][slice(*spans[0])] != rest[1][slice(*spans[1])]:
            out.add(c)
        rest = [t[:a] + t[b:] for t, (a, b) in zip(rest, spans)]
    assert rest[0] == rest[1], "the patch changed text outside the cell groups"
    return out


def run_cli(lib: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "recapo.liberty.qa", str(lib)], capture_output=True, text=True,
                          cwd=REPO)


@pytest.fixture
def tt_copies(request, tmp_path):
    """(clean copy, its text) of the tt sample in the variant's form, and the clean copy passing
    every rule on every cell (the control of each planted fault)."""
    measure(TT)
    text = VARIANTS[request.param](sample(TT).read_text())
    clean = tmp_path / "clean" / f"recapo_hd__{TT}.lib"
    clean.parent.mkdir()
    clean.write_text(text)
    fs = qa.check(clean)
    assert fs == [], [str(f) for f in fs]
    return clean, text


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_clean_sample_passes_qa(corner):
    """Every committed cell passes every rule ((a) against its regenerated pin charge, (b) with its
    own time scale, (c), (t)): nothing is left out."""
    lib = sample(corner)
    measure(corner)
    notes: list[str] = []
    fs = qa.check(lib, notes=notes)
    assert not fs, [str(f) for f in fs]
    for c in qa.lib_cells(lib.read_text()):
        if not cell(c).functional(corner):
            # rule (c) has no arc to check there: QA says so instead of passing silently
            assert any(f"{c}: timing_sense has nothing to check" in n for n in notes), notes


@pytest.mark.parametrize("tt_copies", sorted(VARIANTS), indirect=True)
def test_planted_a_swapped_rise_fall_fails(tt_copies, tmp_path):
    clean, text = tt_copies
    lib = planted("a", text, tmp_path)
    assert changed_cells(text, lib.read_text()) == {A221}
    # The fault is visible only where the measured rise and fall differ by more than the tolerance.
    pc = writer.load_pincap(A221, TT)["pins"]["C1"]
    r, f = pc["rise_capacitance"], pc["fall_capacitance"]
    assert abs(200 * (r - f) / (r + f)) > 10 * qa.CAP_TOL_PCT, (r, f)
    fs = qa.check(lib)
    assert {x.rule for x in fs} == {"a"} and {x.where.split(" ")[-1] for x in fs} == {f"{A221}/C1"}, [str(x) for x in fs]
    assert sorted(x.what.split()[0] for x in fs) == ["fall_capacitance", "rise_capacitance"]
    p = run_cli(lib)
    assert p.returncode == 1 and f"{A221}/C1" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    p = run_cli(clean)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]


@pytest.mark.parametrize("tt_copies", sorted(VARIANTS), indirect=True)
def test_planted_b_pf_unit_with_ff_values_fails(tt_copies, tmp_path):
    clean, text = tt_copies
    lib = planted("b", text, tmp_path)
    assert changed_cells(text, lib.read_text()) == {A221, INV}
    fs = qa.check(lib)
    # every pin capacitance of the two cells is out of the plausible input-pin range, and (rule (a))
    # 1000x the measured value; nothing else
    n = 3 * (len(cell(A221).inputs) + len(cell(INV).inputs))
    fb = [x for x in fs if x.rule == "b"]
    assert len(fb) == n == 18 and all("wrong unit" in x.what for x in fb), [str(x) for x in fb]
    assert {x.rule for x in fs} == {"a", "b"} and len(fs) == 2 * n, [str(x) for x in fs]
    assert {x.where.split(" ")[-1].split("/")[0] for x in fs} == {A221, INV}


@pytest.mark.parametrize("tt_copies", sorted(VARIANTS), indirect=True)
def test_planted_c_negated_timing_sense_fails(tt_copies, tmp_path):
    clean, text = tt_copies
    lib = planted("c", text, tmp_path)
    assert changed_cells(text, lib.read_text()) == {MUX}
    fs = qa.check(lib)
    assert len(fs) == 1 and fs[0].rule == "c" and f"{MUX}/Y arc A0" in fs[0].where, [str(x) for x in fs]
    assert "positive_unate" in fs[0].what, fs[0].what
    p = run_cli(lib)
    assert p.returncode == 1 and f"{MUX}/Y arc A0" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]


def test_without_cells_removes_whole_groups():
    """The simulated sample change: the removed cells' groups go whole, every other cell stays
    byte for byte, and the result still parses with the same header."""
    text = (REPO / "samples" / f"recapo_hd__{TT}.lib").read_text()
    fake = text.replace('    cell ("' + A221 + '") {', '    cell ("' + P + 'fa_1") {\n        area : 1;\n    }\n'
                        '    cell ("' + A221 + '") {', 1)
    assert qa.lib_cells(fake) == [P + "fa_1"] + qa.lib_cells(text)
    assert without_cells(fake, LEAVING) == without_cells(text, LEAVING)
    out = without_cells(text, LEAVING)
    assert not set(qa.lib_cells(out)) & set(LEAVING)
    assert set(qa.lib_cells(out)) == set(qa.lib_cells(text)) - set(LEAVING)
    for c in qa.lib_cells(out):
        assert out[slice(*writer.cell_span(out, c))] == text[slice(*writer.cell_span(text, c))]
