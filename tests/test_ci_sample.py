"""The fixed CI sample, regenerated afresh through make, stands byte for byte in the committed
samples; a second make of it starts no ngspice (counted, not timed)."""
import re

import pytest
from conftest import CI_CELLS, CI_CORNERS, REPO, ci_make as _make

from recapo.liberty import verdict
from recapo.sim import runner


@pytest.fixture(scope="module")
def built(ci_candidates):
    """The fragments `make candidates` regenerated (it makes frags first)."""
    return {(c, k): REPO / "work" / "frag" / k / f"{c}.lib" for c in CI_CELLS for k in CI_CORNERS}


def test_makefile_names_the_same_sample():
    mk = (REPO / "Makefile").read_text()
    cells = re.search(r"^CI_CELLS := (.*)$", mk, re.M).group(1).split()
    corners = re.search(r"^CI_CORNERS := (.*)$", mk, re.M).group(1).split()
    assert ["sky130_fd_sc_hd__" + c for c in cells] == CI_CELLS and corners == CI_CORNERS
    readme = (REPO / "README.md").read_text()
    assert all(c in readme for c in CI_CELLS + CI_CORNERS)


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("name", CI_CELLS)
def test_regenerated_fragment_is_in_the_committed_sample(built, name, corner):
    """A cell the committed verdict writes stands byte for byte in the sample; a left-out one is
    absent from it (its fragment is regenerated all the same: the verdict judges it)."""
    frag = built[(name, corner)].read_text()
    sample = (REPO / "samples" / f"recapo_hd__{corner}.lib").read_text()
    assert frag.startswith(f'    cell ("{name}")'), frag[:200]
    v = verdict.load(corner, REPO / "reports")["cells"][name]["verdict"]
    if v == "left_out":
        assert f'cell ("{name}")' not in sample, f"{name} is left out at {corner} but stands in the sample"
        return
    if frag not in sample:
        # name the first line that differs, so a drift is readable in the CI log
        m = re.search(rf'^    cell \("{re.escape(name)}"\) \{{.*?^    \}}\n', sample, re.M | re.S)
        assert m, f"{name} is not in samples/recapo_hd__{corner}.lib"
        a, b = frag.splitlines(), m.group(0).splitlines()
        k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        pytest.fail(f"{name} {corner}: regenerated fragment differs from the committed sample at line {k + 1}:\n"
                    f"  regenerated: {a[k] if k < len(a) else '<end>'}\n  committed:   {b[k] if k < len(b) else '<end>'}")


def test_second_make_runs_no_ngspice(built):
    before = runner.runs_count()
    p = _make("frags")
    after = runner.runs_count()
    assert after == before, f"cached rerun started {after - before} ngspice runs:\n{p.stderr[-2000:]}"
    assert before > 0
