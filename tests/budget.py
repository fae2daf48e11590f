"""The CI time budget (tests/budget.tsv) beside the measured stage times: tests/stages.sh pipes its
rows `wall<TAB>cpu<TAB>stage` here and prints what this writes.

The budget is a figure to report and keep, not an assertion (a shared machine's times vary): a
stage over its budget is marked OVER BUDGET and CI still passes. A missing or garbled budget file,
or a stage it does not name, is an error (exit 1): the budget of every stage is stated.
Fewer than 8 cores read the 2-core column."""
from __future__ import annotations

import re
import sys
from pathlib import Path

BUDGET = Path(__file__).with_name("budget.tsv")
STAGES = Path(__file__).with_name("stages.sh")
WARM = "0 truth decks side by side (cache only)"    # the name tests/stages.sh prints for its warm-up


def stage_names(stages_sh: Path = STAGES) -> list[str]:
    """The stage names of tests/stages.sh's stages array, in order (stage i writes
    work/ngspice_runs.<i>.txt); the warm-up and the total are not in it."""
    text = stages_sh.read_text()
    start = text.index("stages=(")
    return re.findall(r'^\s*"([^:"]+):', text[start + 8: text.index("\n)", start)], re.M)


class BudgetError(ValueError):
    pass


def read(path: Path = BUDGET) -> dict[str, tuple[int, int]]:
    """{stage: (seconds on 8 cores, seconds on 2 cores)}"""
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 3 or not (f[0].isdigit() and f[1].isdigit()) or not f[2].strip():
            raise BudgetError(f"{path.name}:{n}: want 'seconds on 8 cores<TAB>seconds on 2 cores<TAB>stage': {line!r}")
        if f[2] in out:
            raise BudgetError(f"{path.name}:{n}: stage {f[2]!r} twice")
        out[f[2]] = (int(f[0]), int(f[1]))
    if "total" not in out:
        raise BudgetError(f"{path.name}: no 'total' row")
    return out


def table(rows: list[tuple[int, int, str]], cores: int, budget: dict[str, tuple[int, int]]) -> tuple[list[str], int]:
    """The printed lines and the number of stages over budget; a stage without one is an error."""
    col = 0 if cores >= 8 else 1
    lines, over = [], 0
    for wall, cpu, name in rows:
        if name not in budget:
            raise BudgetError(f"stage {name!r} has no budget in {BUDGET.name}")
        b = budget[name][col]
        flag = "  OVER BUDGET" if wall > b else ""
        over += wall > b
        lines.append(f"{wall:5d} s  {cpu:6d} s CPU  {name}  (budget {b} s){flag}")
    return lines, over


def main() -> int:
    cores = int(sys.argv[1])
    rows = []
    for line in sys.stdin.read().splitlines():
        w, c, name = line.split("\t", 2)
        rows.append((int(w), int(c), name))
    try:
        lines, over = table(rows, cores, read())
    except BudgetError as e:
        print(f"budget: {e}")
        return 1
    print("\n".join(lines))
    print(f"{over} of {len(rows)} over budget ({'8' if cores >= 8 else '2'}-core column of {BUDGET.name})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
