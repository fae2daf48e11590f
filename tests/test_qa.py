"""QA rules (issue section 5), each proven by an injected fault under tests/cases/ that must make
QA fail; the clean samples must pass. Regenerate the cases with `python -m recapo.qa --make-cases`."""
import subprocess
import sys
from pathlib import Path

import pytest

from recapo import qa, truth
from recapo.kit import SPINE_CORNERS

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = truth.CELL


def rules(findings, rule):
    return [f for f in findings if f.rule == rule]


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_clean_sample_passes_qa(corner):
    lib = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert lib.is_file(), f"sample missing: {lib}"
    p = subprocess.run([sys.executable, "-m", "recapo.qa", str(lib)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stdout + p.stderr
    if not truth.status(CELL, corner)["functional"]:
        # rule (c) has no arc to check there: QA says so instead of passing silently
        assert "timing_sense has nothing to check" in p.stdout, p.stdout


def test_c_function_claimed_where_not_functional_fails(tmp_path):
    """A library that claims a function at a corner where the truth run shows none fails (c)."""
    clean = (REPO / "samples" / f"recapo_hd__{qa.SWAP_CORNER}.lib").read_text()
    bad = clean.replace("direction : output;", 'direction : output;\n            function : "!C1";', 1)
    bad = bad.replace("dont_use : true;", "", 1)
    assert bad != clean
    f = tmp_path / "nf.lib"
    f.write_text(bad)
    what = [x.what for x in rules(qa.check(f), "c")]
    assert any("claims function" in w for w in what) and any("not dont_use" in w for w in what), what


def test_a_swapped_rise_fall_at_0v2_fails():
    pin, diff_pct = qa.swap_pin(CELL, qa.SWAP_CORNER)
    # The fault is only visible when rise and fall differ by more than the QA tolerance.
    assert abs(diff_pct) > qa.CAP_TOL_PCT, (
        f"no pin's rise/fall capacitances differ by more than {qa.CAP_TOL_PCT} % at {qa.SWAP_CORNER}: "
        f"largest is {pin} with {diff_pct:+.3f} % -- rule (a) cannot be proven by a swap there")
    case = CASES / "qa_swapped_rise_fall.lib"
    fs = rules(qa.check(case), "a")
    assert fs, "QA did not flag the swapped pin"
    flagged = {f.where.split("/")[-1] for f in fs}
    # Only the swapped pin: other findings would mean the case is stale (regenerate it).
    assert flagged == {pin}, [str(f) for f in fs]
    assert {f.what.split()[0] for f in fs} == {"rise_capacitance", "fall_capacitance"}
    p = subprocess.run([sys.executable, "-m", "recapo.qa", str(case)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode != 0


def test_b_pf_unit_with_ff_values_fails():
    case = CASES / "qa_pf_unit_ff_values.lib"
    fs = rules(qa.check(case), "b")
    # every one of the 15 pin capacitances is out of the plausible input-pin range
    assert len(fs) == 15, [str(f) for f in fs]
    assert all("wrong unit" in f.what for f in fs)
    clean = REPO / "samples" / f"recapo_hd__{qa.FAULT_CORNER}.lib"
    assert not rules(qa.check(clean), "b")


def test_c_negated_timing_sense_fails():
    case = CASES / "qa_negated_timing_sense.lib"
    fs = rules(qa.check(case), "c")
    assert len(fs) == 1 and "arc A1" in fs[0].where and "positive_unate" in fs[0].what, [str(f) for f in fs]
    p = subprocess.run([sys.executable, "-m", "recapo.qa", str(case)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode != 0


def test_t_template_length_mismatch_fails(tmp_path):
    clean = (REPO / "samples" / f"recapo_hd__{qa.FAULT_CORNER}.lib").read_text()
    bad = clean.replace('index_1 ("1, 2");', 'index_1 ("1, 2, 3");', 1)
    assert bad != clean
    f = tmp_path / "t.lib"
    f.write_text(bad)
    assert rules(qa.check(f), "t")
