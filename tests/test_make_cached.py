"""A second `make` on an unchanged tree runs no ngspice at all (counted, not timed)."""
import os
import subprocess
from pathlib import Path

from recapo.sim import runner

REPO = Path(__file__).resolve().parents[1]


def test_second_make_runs_no_ngspice():
    env = dict(os.environ)
    env.pop("RECAPO_WORK", None)
    subprocess.run(["make", "-s", "all"], cwd=REPO, env=env, check=True, capture_output=True)
    before = runner.runs_count()
    out = subprocess.run(["make", "-s", "all"], cwd=REPO, env=env, check=True,
                         capture_output=True, text=True)
    after = runner.runs_count()
    assert after == before, f"cached rerun started {after - before} ngspice runs:\n{out.stderr[-2000:]}"
    assert before > 0
