"""The report of bench/ci_time.sh: where one `.ci/run` (make test) spent its time.

Inputs, all from the benchmark's clone: the stage table `make test` printed (tests/stages.sh:
wall and CPU seconds per stage), pytest's per-test durations in work/stages/<i>.log, the shims'
log of every ngspice, yosys, sta, magic and netgen call (wall, user, sys, stage, test, folder),
and the runner's lists of ngspice starts (work/ngspice_runs.*.txt: deck hash and name).
Python's share of a stage is its CPU less the CPU of the tools it called. Standard library only.
A line it cannot read is counted and named in the report, never dropped silently."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

STAGE_RE = re.compile(r"^\s*(\d+) s\s+(\d+) s CPU\s+(.+?)(?:\s+\(budget [^)]*\).*)?$")
DUR_RE = re.compile(r"^([\d.]+)s (setup|call|teardown)\s+(\S.*)$")


def read_stage_table(out: str) -> list[tuple[str, int, int]]:
    rows, on = [], False
    for line in out.splitlines():
        if line.startswith("==== stage times"):
            on = True
            continue
        if on:
            m = STAGE_RE.match(line)
            if not m:
                break
            rows.append((m.group(3), int(m.group(1)), int(m.group(2))))
    if not rows:
        raise SystemExit("make test printed no stage table (tests/stages.sh): nothing to report")
    return rows


def read_tools(path: Path):
    calls, bad = [], []
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) != 7:
            if not line.startswith("Command exited with non-zero status"):
                bad.append(line)
            continue
        try:
            calls.append({"tool": f[0], "wall": float(f[1]), "cpu": float(f[2]) + float(f[3]),
                          "stage": f[4], "test": f[5], "cwd": f[6]})
        except ValueError:
            bad.append(line)
    return calls, bad


def deck_names(work: Path) -> dict[str, str]:
    names = {}
    for p in work.glob("ngspice_runs*.txt"):
        for line in p.read_text().splitlines():
            h, _, name = line.partition(" ")
            names[h[:16]] = name
    return names


def stage_names(repo: Path) -> dict[str, str]:
    """ngspice_runs.<i>.txt -> the stage's name, from the stages array of tests/stages.sh (read by
    tests/budget.py, which prints the stage table)."""
    sys.path.insert(0, str(repo / "tests"))
    import budget
    out = {f"ngspice_runs.{i}.txt": n for i, n in enumerate(budget.stage_names(repo / "tests" / "stages.sh"))}
    out["ngspice_runs.warm.txt"] = budget.WARM
    return out


def durations(work: Path) -> dict[tuple[str, str], float]:
    d = {}
    for p in sorted((work / "stages").glob("*.log")):
        for line in p.read_text().splitlines():
            m = DUR_RE.match(line)
            if m:
                d[(m.group(3).strip(), m.group(2))] = float(m.group(1))
    return d


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--clone", type=Path, required=True)
    ap.add_argument("--tools", type=Path, required=True)
    ap.add_argument("--wall", type=int, required=True)
    ap.add_argument("--rc", type=int, required=True)
    ap.add_argument("--cpus", required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--note", default="", help="a remark on the run, printed under the heading")
    a = ap.parse_args()
    repo, work = a.clone, a.clone / "work"
    out_text = (a.clone.parent / "make_test.out").read_text()
    stages = read_stage_table(out_text)
    calls, bad = read_tools(a.tools)
    names = deck_names(work)
    snames = stage_names(repo)
    durs = durations(work)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=repo, capture_output=True,
                            text=True).stdout.strip()
    m = re.search(r"^(\d+) passed, (\d+) failed$", out_text, re.M)
    verdict = f"{m.group(1)} passed, {m.group(2)} failed" if m else "no pass/fail line"

    tool_by_stage = defaultdict(lambda: defaultdict(lambda: [0, 0.0]))
    for c in calls:
        t = tool_by_stage[snames.get(c["stage"], c["stage"] or "(no stage)")][c["tool"]]
        t[0] += 1
        t[1] += c["cpu"]

    L = [f"# CI time: commit {commit}, cpus {a.cpus}",
         "",
         f"`bench/ci_time.sh` (a fresh clone, cold cache, empty HOME, timing shims on PATH): `.ci/run` exit {a.rc}, {verdict}, "
         f"{a.wall} s wall. Seconds; CPU is user + system of the stage's pytest and every tool it "
         "waited for; Python = CPU less the tools' CPU.",
         ""] + ([a.note, ""] if a.note else []) + [
         "## Stages",
         "",
         "| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |",
         "|---|---:|---:|---:|---:|---:|---:|"]
    for name, wall, cpu in stages:
        if name == "total":
            continue
        t = tool_by_stage.get(name, {})
        ng = t.get("ngspice", [0, 0.0])
        other = sum(v[1] for k, v in t.items() if k != "ngspice")
        L.append(f"| {name} | {wall} | {cpu} | {ng[0]} | {ng[1]:.0f} | {other:.0f} | {cpu - ng[1] - other:.0f} |")
    tot = [s for s in stages if s[0] == "total"]
    if tot:
        L.append(f"| **total** | {tot[0][1]} | {tot[0][2]} | | | | |")

    L += ["", "## Tool calls", "", "| tool | calls | wall s (sum) | CPU s (sum) |", "|---|---:|---:|---:|"]
    per_tool = defaultdict(lambda: [0, 0.0, 0.0])
    for c in calls:
        t = per_tool[c["tool"]]
        t[0] += 1; t[1] += c["wall"]; t[2] += c["cpu"]
    for k, (n, w, cp) in sorted(per_tool.items(), key=lambda kv: -kv[1][2]):
        L.append(f"| {k} | {n} | {w:.0f} | {cp:.0f} |")

    fam = defaultdict(lambda: [0, 0.0, 0.0])
    by_hash = defaultdict(list)
    for c in calls:
        if c["tool"] != "ngspice":
            continue
        h = Path(c["cwd"]).name.split(".")[0]
        if len(h) != 16:       # ngspice -v from the runner's version check
            continue
        name = names.get(h, "(unnamed)")
        f = fam[name.split("/")[0]]
        f[0] += 1; f[1] += c["cpu"]; f[2] = max(f[2], c["wall"])
        by_hash[h].append(c)
    L += ["", "## ngspice decks by template family (top 20 by CPU)", "",
          "| family | runs | CPU s | longest deck wall s |", "|---|---:|---:|---:|"]
    for k, (n, cp, w) in sorted(fam.items(), key=lambda kv: -kv[1][1])[:20]:
        L.append(f"| {k} | {n} | {cp:.0f} | {w:.1f} |")
    twice = {h: cs for h, cs in by_hash.items() if len(cs) > 1}
    waste = sum(sum(c["cpu"] for c in cs[1:]) for cs in twice.values())
    L += ["", f"Decks started more than once in this run: {len(twice)} (CPU of the repeats {waste:.0f} s)."]
    for h, cs in sorted(twice.items(), key=lambda kv: -sum(c["cpu"] for c in kv[1][1:]))[:10]:
        st = sorted({snames.get(c["stage"], c["stage"]) for c in cs})
        L.append(f"- {names.get(h, h)} [{h[:12]}]: {len(cs)} starts, {cs[0]['cpu']:.1f} s CPU each; stages: {'; '.join(st)}")

    test_cpu = defaultdict(float)
    for c in calls:
        if c["test"]:
            node, _, phase = c["test"].rpartition(" (")
            test_cpu[(node, phase.rstrip(")"))] += c["cpu"]
    L += ["", "## Tests (top 30 by duration)", "",
          "| test | phase | s | tool CPU s inside |", "|---|---|---:|---:|"]
    for (node, phase), s in sorted(durs.items(), key=lambda kv: -kv[1])[:30]:
        L.append(f"| {node} | {phase} | {s:.1f} | {test_cpu.get((node, phase), 0.0):.0f} |")
    L += ["", f"Tests timed: {len(durs)}; tool calls logged: {len(calls)}; unreadable log lines: {len(bad)}"]
    L += [f"- `{b[:120]}`" for b in bad[:5]]
    a.out.write_text("\n".join(L) + "\n")
    print(f"wrote {a.out}")
    return 0 if not bad else 1


if __name__ == "__main__":
    raise SystemExit(main())
