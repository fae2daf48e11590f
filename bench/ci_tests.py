"""Which tests CI runs at two commits: pytest's collection (test ids) of each, per file, and the ids
one has that the other lacks. A check that stops running is a lost check (issue 15), so the
report names every removed id.

    .venv/bin/python bench/ci_tests.py BEFORE AFTER [--out reports/ci_tests.md]

Each commit is checked out in a temporary git worktree and collected there with this venv's
Python (its src/ first on the path). A collection error is an error, not an empty list."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def collect(commit: str) -> tuple[str, list[str]]:
    with tempfile.TemporaryDirectory() as d:
        wt = Path(d) / "wt"
        subprocess.run(["git", "worktree", "add", "-q", "--detach", str(wt), commit], cwd=REPO, check=True)
        try:
            full = subprocess.run(["git", "rev-parse", "--short=12", commit], cwd=REPO, capture_output=True,
                                  text=True, check=True).stdout.strip()
            p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                                "tests"], cwd=wt, capture_output=True, text=True,
                               env=dict(os.environ, PYTHONPATH=str(wt / "src")))
            if p.returncode != 0:
                raise SystemExit(f"collection failed at {commit}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
            ids = sorted(ln for ln in p.stdout.splitlines() if "::" in ln)
            if not ids:
                raise SystemExit(f"no tests collected at {commit}")
            return full, ids
        finally:
            subprocess.run(["git", "worktree", "remove", "--force", str(wt)], cwd=REPO, check=True)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("before")
    ap.add_argument("after")
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "ci_tests.md")
    a = ap.parse_args()
    (cb, before), (ca, after) = collect(a.before), collect(a.after)
    nb = Counter(i.split("::")[0] for i in before)
    na = Counter(i.split("::")[0] for i in after)
    gone, new = sorted(set(before) - set(after)), sorted(set(after) - set(before))
    L = [f"# Tests CI runs: {cb} (before) and {ca} (after)", "",
         f"`bench/ci_tests.py {a.before} {a.after}`: pytest's collection at each commit. "
         f"{len(before)} tests before, {len(after)} after; {len(gone)} removed, {len(new)} added.", "",
         "| file | before | after |", "|---|---:|---:|"]
    for f in sorted(set(nb) | set(na)):
        L.append(f"| {f} | {nb.get(f, 0)} | {na.get(f, 0)} |")
    L += ["", "## Removed", ""] + ([f"- `{i}`" for i in gone] or ["none"])
    L += ["", "## Added", ""] + ([f"- `{i}`" for i in new] or ["none"])
    a.out.write_text("\n".join(L) + "\n")
    print(f"wrote {a.out}: {len(before)} -> {len(after)}, {len(gone)} removed, {len(new)} added")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
