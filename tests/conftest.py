"""Shared fixtures: the fixed CI sample built through make (cached by deck hash, so a second build
in another test file starts no ngspice)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
# The README names this sample; the Makefile's CI_CELLS / CI_CORNERS say the same
# (tests/test_ci_sample.py checks it).
CI_CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__dfxtp_1"]
CI_CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
CI_REPORTS = REPO / "work" / "reports"      # never the committed reports/


def ci_make(target: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, RECAPO_CELLS=" ".join(CI_CELLS), RECAPO_CORNERS=" ".join(CI_CORNERS),
               RECAPO_REPORTS=str(CI_REPORTS))
    # -j: independent make stages (the NLDM tables beside the flop's table and constraint decks)
    # run side by side; their ngspice runs share the runner's one slot pool (runner.slot)
    from recapo.sim.runner import jobs
    p = subprocess.run(["make", "-s", f"-j{jobs()}", target], cwd=REPO, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return p


@pytest.fixture(scope="session", autouse=True)
def _truth_decks_side_by_side():
    """Every default cell's truth deck at the CI corners in one batch before the tests ask for
    them one by one (each cell's c.functional(corner) would otherwise run its deck alone): only the
    cache is warmed, nothing is judged here, and a later session finds them cached."""
    from recapo.cell import truth
    from recapo.cell.model import DEFAULT_CELLS
    truth.prefetch([(c, k) for c in DEFAULT_CELLS for k in CI_CORNERS])


@pytest.fixture(scope="session")
def ci_candidates():
    """{corner: work/lib/candidate__<corner>.lib} of the CI cells, from their regenerated fragments."""
    from recapo.liberty.writer import candidate_path
    # Built once per `make test`: tests/stages.sh names a folder it empties at the start of the
    # run (RECAPO_BUILT); the first stage to build the candidates leaves a mark there and the later
    # stages read the same files (a second make finds every deck cached but re-reads them all,
    # about half a minute of Python; test_ci_sample.py still checks that second make).
    mark = Path(os.environ["RECAPO_BUILT"]) / "candidates" if os.environ.get("RECAPO_BUILT") else None
    paths = {k: candidate_path(k) for k in CI_CORNERS}
    if not (mark and mark.is_file() and all(p.is_file() for p in paths.values())):
        ci_make("candidates")
        if mark:
            mark.write_text("built by make candidates in this run\n")
    return paths


# The last commit whose samples held every cell (before the written libraries left cells out,
# docs/GATES.md): its samples are the candidate libraries of the default set, byte for byte.
PINNED = "d6931038cf197aa8f430881a476deb6da04f3301"


def lib_cell_names(path: Path) -> set[str]:
    return set(re.findall(r'^    cell \("([^"]+)"\)', Path(path).read_text(), re.M))


def full_library(corner: str, needed, d: Path) -> Path:
    """A library of the corner that holds every cell in `needed`: the candidate library
    (work/lib/candidate__<corner>.lib, every fragment; `make candidates`) when it holds them all
    (a full `make`), else the committed sample of PINNED (git show; CI's candidates hold only the
    CI cells). Neither: the test fails, naming both."""
    cand_p = REPO / "work" / "lib" / f"candidate__{corner}.lib"
    if cand_p.is_file() and set(needed) <= lib_cell_names(cand_p):
        return cand_p
    out = d / f"pinned__recapo_hd__{corner}.lib"
    if not out.is_file():
        p = subprocess.run(["git", "show", f"{PINNED}:samples/recapo_hd__{corner}.lib"], cwd=REPO,
                           capture_output=True, text=True)
        assert p.returncode == 0, (f"no library holds {sorted(needed)} at {corner}: {cand_p} "
                                   f"{'lacks some' if cand_p.is_file() else 'is missing'}, and git show "
                                   f"{PINNED}: {p.stderr}")
        out.write_text(p.stdout)
    missing = sorted(set(needed) - lib_cell_names(out))
    assert not missing, f"{PINNED}:samples/recapo_hd__{corner}.lib lacks {missing}"
    return out
