"""The CI time budget (tests/budget.tsv, printed by tests/budget.py): every stage of tests/stages.sh
has one on 8 and on 2 cores, within issue 15's targets; over budget is marked, not failed."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import budget as B  # noqa: E402

TARGET_8, TARGET_2 = 20 * 60, 45 * 60      # s: room under CI's 30 and 60 minutes (issue 15)


def stage_names() -> list[str]:
    return [B.WARM] + B.stage_names() + ["total"]


def test_every_stage_has_a_budget_within_the_targets():
    b = B.read()
    assert sorted(b) == sorted(stage_names())
    assert b["total"][0] <= TARGET_8 and b["total"][1] <= TARGET_2, b["total"]
    for name, (b8, b2) in b.items():
        assert 0 < b8 <= b2, (name, b8, b2)        # two cores never faster than eight


def _budget(tmp_path, text):
    p = tmp_path / "budget.tsv"
    p.write_text(text)
    return B.read(p)


def test_edges_each_column_and_order():
    b = {"a": (10, 40), "b": (20, 50), "total": (30, 90)}
    rows = [(10, 1, "a"), (21, 1, "b"), (30, 1, "total")]          # b one second over on 8 cores
    lines, over = B.table(rows, 8, b)
    assert over == 1 and "OVER" in lines[1] and "OVER" not in lines[0] + lines[2]
    lines, over = B.table(rows[::-1], 8, b)                       # the other order: the same stage
    assert over == 1 and "OVER" in lines[1] and lines[1].endswith("b  (budget 20 s)  OVER BUDGET")
    lines, over = B.table([(41, 1, "a"), (50, 1, "b"), (30, 1, "total")], 2, b)   # 2-core column
    assert over == 1 and "OVER" in lines[0]
    lines, over = B.table([(40, 1, "a"), (50, 1, "b"), (90, 1, "total")], 7, b)   # < 8 cores: 2-core
    assert over == 0


@pytest.mark.parametrize("text, why", [
    ("10\t40\ta\n", "no 'total'"),
    ("10\t40\ta\n10\t40\ta\n5\t5\ttotal\n", "twice"),
    ("10 40 a\n5\t5\ttotal\n", "want"),
    ("ten\t40\ta\n5\t5\ttotal\n", "want"),
    ("10\t40\n5\t5\ttotal\n", "want"),
], ids=["no-total-row", "stage-twice", "spaces-not-tabs", "not-a-number", "two-fields"])
def test_garbled_budget_is_an_error(tmp_path, text, why):
    with pytest.raises(B.BudgetError, match=why):
        _budget(tmp_path, text)


def test_missing_budget_or_stage_fails(tmp_path):
    with pytest.raises(B.BudgetError, match="missing"):
        B.read(tmp_path / "none.tsv")
    with pytest.raises(B.BudgetError, match="no budget"):
        B.table([(1, 1, "new stage")], 8, {"total": (1, 1)})
    p = subprocess.run([sys.executable, str(Path(B.__file__)), "8"], input="5\t5\tnot a stage\n",
                       capture_output=True, text=True)
    assert p.returncode == 1 and "no budget" in p.stdout
