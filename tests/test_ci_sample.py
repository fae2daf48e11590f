"""The fixed CI sample, regenerated afresh through make, stands byte for byte in the committed
samples; a second make of it starts no ngspice (counted, not timed)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from recapo.sim import runner

REPO = Path(__file__).resolve().parents[1]
# The README names this sample; the Makefile's CI_CELLS / CI_CORNERS say the same.
CI_CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__dfxtp_1"]
CI_CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]


def _make(target: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, RECAPO_CELLS=" ".join(CI_CELLS), RECAPO_CORNERS=" ".join(CI_CORNERS),
               RECAPO_REPORTS=str(REPO / "work" / "reports"))
    p = subprocess.run(["make", "-s", target], cwd=REPO, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return p


@pytest.fixture(scope="module")
def built():
    _make("frags")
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
    frag = built[(name, corner)].read_text()
    sample = (REPO / "samples" / f"recapo_hd__{corner}.lib").read_text()
    assert frag.startswith(f'    cell ("{name}")'), frag[:200]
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
