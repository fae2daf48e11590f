"""QA rules (issue section 5), each proven by an injected fault that must make QA fail, with cases
just past each limit (fail) and just inside (pass); the clean samples must pass. The committed
cases are regenerated from the committed samples with `python -m recapo.liberty.qa --make-cases`."""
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
        libs[k] = writer.merge(k, frags, d / "samples" / f"{writer.library_name(k)}.lib", report=d / f"rep_{k}.json")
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


# --- the injected-fault cases -------------------------------------------------------------------

def test_make_cases_each_fault_found(built, tmp_path):
    """make_cases on libraries of known content: each case has exactly its own fault."""
    dest = tmp_path / "cases"
    dest.mkdir()
    qa.make_cases(built["dir"] / "samples", dest, built["pincap"])
    c, pin, diff = qa.swap_pin(built["libs"][LOW].read_text(), LOW, built["pincap"])
    assert abs(diff) > qa.CAP_TOL_PCT
    fa = qa.check(dest / "qa_swapped_rise_fall.lib", built["pincap"])
    assert {f.rule for f in fa} == {"a"} and {f.where.split(" ")[-1] for f in fa} == {f"{c}/{pin}"}
    assert {f.what.split()[0] for f in fa} == {"rise_capacitance", "fall_capacitance"}
    fb = qa.check(dest / "qa_pf_unit_ff_values.lib", built["pincap"])
    n_caps = 3 * sum(len(cell(x).inputs) for x in SAMPLE_CELLS)
    assert len(rules(fb, "b")) == n_caps
    fc = qa.check(dest / "qa_negated_timing_sense.lib", built["pincap"])
    assert len(fc) == 1 and fc[0].rule == "c" and f"{qa.SENSE_CELL}/Y arc A0" in fc[0].where, [str(x) for x in fc]


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_clean_sample_passes_qa(corner):
    """Every committed cell passes the rules that need no bulk results ((b) pin-cap and load range,
    (c), (t)); the fixed CI sample's cells pass every rule, against their regenerated results."""
    lib = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert lib.is_file(), f"sample missing: {lib}"
    measured = set(SAMPLE_CELLS) if corner in (TT, LOW) else set()
    from recapo.pincap import pin_charge
    for r in pin_charge.measure_all([(cell(c), corner) for c in measured]):   # cached decks
        pin_charge.write(r)
    notes: list[str] = []
    fs = qa.check(lib, notes=notes, measured=measured)
    assert not fs, [str(f) for f in fs]
    text = lib.read_text()
    for c in qa.lib_cells(text):
        if not cell(c).functional(corner):
            # rule (c) has no arc to check there: QA says so instead of passing silently
            assert any(f"{c}: timing_sense has nothing to check" in n for n in notes), notes
        if c not in measured:
            assert any(f"QA (a) recapo_hd__{corner}.lib {c}: not checked" in n for n in notes), notes


def test_committed_a_swapped_rise_fall_fails():
    case = CASES / "qa_swapped_rise_fall.lib"
    c, pin, diff = qa.swap_pin((REPO / "samples" / f"recapo_hd__{qa.SWAP_CORNER}.lib").read_text(), qa.SWAP_CORNER)
    # The fault is only visible when rise and fall differ by more than the QA tolerance.
    assert abs(diff) > qa.CAP_TOL_PCT, f"largest rise/fall difference at {qa.SWAP_CORNER}: {c} {pin} {diff:+.4f} %"
    fs = qa.check(case)
    # Only the swapped pin: other findings would mean the case is stale (regenerate it).
    assert {f.rule for f in fs} == {"a"} and {f.where.split(" ")[-1] for f in fs} == {f"{c}/{pin}"}, [str(f) for f in fs]
    assert {f.what.split()[0] for f in fs} == {"rise_capacitance", "fall_capacitance"}
    p = subprocess.run([sys.executable, "-m", "recapo.liberty.qa", str(case)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1


def test_committed_b_pf_unit_with_ff_values_fails():
    case = CASES / "qa_pf_unit_ff_values.lib"
    text = (REPO / "samples" / f"recapo_hd__{qa.FAULT_CORNER}.lib").read_text()
    fs = rules(qa.check(case), "b")
    # every pin capacitance of every cell is out of the plausible input-pin range (rule (a) also
    # fires: the values are 1000x the measured ones)
    n = 3 * sum(len(cell(c).inputs) for c in qa.lib_cells(text))
    assert len(fs) == n and all("wrong unit" in f.what for f in fs), [str(f) for f in fs]


def test_committed_c_negated_timing_sense_fails():
    case = CASES / "qa_negated_timing_sense.lib"
    fs = qa.check(case)
    assert len(fs) == 1 and fs[0].rule == "c" and f"{qa.SENSE_CELL}/Y arc A0" in fs[0].where, [str(f) for f in fs]
    p = subprocess.run([sys.executable, "-m", "recapo.liberty.qa", str(case)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1
