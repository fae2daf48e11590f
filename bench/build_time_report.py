"""The report of bench/build_time.sh: the throughput of one library build.

Inputs, from the benchmark's clone: the shims' log of every tool call (tool, wall, user, sys,
start time, folder), the runner's list of ngspice starts (work/ngspice_runs.txt: deck hash and
name) and GNU time's CPU of the whole make. Reported: wall, CPU, cores busy = CPU / (wall x
cores); ngspice starts and CPU per cell and corner (from the deck names); how many tools ran at
once over the build (the share of the wall with fewer than `cores` running says what kept cores
idle, and the longest decks name the tail). Standard library only; an unreadable line is counted
and named."""
from __future__ import annotations

import argparse
import re
import subprocess
from collections import defaultdict
from pathlib import Path

CORNER_RE = re.compile(r"^(tt|ss|ff|sf|fs)_n?\d+C(_\d+v\d+)?$")


def read_tools(path: Path):
    calls, bad = [], []
    for line in path.read_text().splitlines():
        f = line.split("\t")
        if len(f) != 6:
            if not line.startswith("Command exited with non-zero status"):
                bad.append(line)
            continue
        try:
            calls.append({"tool": f[0], "wall": float(f[1]), "cpu": float(f[2]) + float(f[3]),
                          "start": float(f[4]), "cwd": f[5]})
        except ValueError:
            bad.append(line)
    return calls, bad


def cell_corner(name: str) -> tuple[str, str]:
    """(cell, corner) of a deck name like nldm_table/sky130_fd_sc_hd__inv_1/tt_025C_0v40/...;
    ('(device and ratio decks)', corner or '-') for decks that belong to no cell."""
    parts = name.split("/")
    cell = next((p for p in parts if p.startswith("sky130_fd_sc_hd__")), None)
    corner = next((p for p in parts if CORNER_RE.match(p)), "-")
    return (cell.removeprefix("sky130_fd_sc_hd__") if cell else "(no cell: device, ratio, checks)", corner)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--clone", type=Path, required=True)
    ap.add_argument("--tools", type=Path, required=True)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--t1", type=float, required=True)
    ap.add_argument("--cores", type=int, required=True)
    ap.add_argument("--make-cpu", type=Path, required=True)
    ap.add_argument("--rc", type=int, required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args()
    calls, bad = read_tools(a.tools)
    names = {}
    runs = a.clone / "work" / "ngspice_runs.txt"
    for line in (runs.read_text().splitlines() if runs.is_file() else []):
        h, _, n = line.partition(" ")
        names[h[:16]] = n
    cpu_lines = a.make_cpu.read_text().split("\n") if a.make_cpu.is_file() else []
    cpu_line = next((ln for ln in reversed(cpu_lines) if re.match(r"^[\d.]+ [\d.]+$", ln.strip())), None)
    if cpu_line is None:
        raise SystemExit(f"no CPU line from GNU time in {a.make_cpu}")
    make_cpu = sum(map(float, cpu_line.split()))
    wall = a.t1 - a.t0
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=a.clone, capture_output=True,
                            text=True).stdout.strip()
    ng = [c for c in calls if c["tool"] == "ngspice" and len(Path(c["cwd"]).name.split(".")[0]) == 16]
    tool_cpu = sum(c["cpu"] for c in calls)

    L = [f"# Build time: {a.corners}, commit {commit}, {a.cores} cores",
         "",
         f"`bench/build_time.sh --corners \"{a.corners}\"` (a fresh clone, cold cache): `make -j{a.cores} candidates` "
         f"exit {a.rc}. Seconds.",
         "",
         f"- wall {wall:.0f} s; CPU {make_cpu:.0f} s (make, its Python stages and every tool), of which tools "
         f"{tool_cpu:.0f} s ({len(ng)} ngspice starts, {sum(c['cpu'] for c in ng):.0f} s)",
         f"- cores busy: {100 * make_cpu / (wall * a.cores):.1f} % (CPU / (wall x {a.cores} cores); goal >= 90 %)"]

    # how many tools ran at once, in 5 s bins
    step = 5.0
    nb = max(1, int(wall // step) + 1)
    busy = [0.0] * nb
    for c in calls:
        s, e = c["start"] - a.t0, c["start"] - a.t0 + c["wall"]
        for b in range(max(0, int(s // step)), min(nb, int(e // step) + 1)):
            lo, hi = b * step, (b + 1) * step
            busy[b] += max(0.0, min(e, hi) - max(s, lo)) / step
    under = sum(1 for x in busy if x < a.cores - 0.5) * step
    idle_core_s = sum(max(0.0, a.cores - x) for x in busy) * step
    L.append(f"- tools running at once: fewer than {a.cores} for {under:.0f} s of the {wall:.0f} s; idle "
             f"core-seconds (cores x time with no tool on them) {idle_core_s:.0f} s")
    quarters = [sum(busy[i * nb // 4:(i + 1) * nb // 4]) / max(1, len(busy[i * nb // 4:(i + 1) * nb // 4]))
                for i in range(4)]
    L.append("- mean tools at once by quarter of the wall: " + ", ".join(f"{q:.1f}" for q in quarters))
    longest = sorted(ng, key=lambda c: -c["wall"])[:8]
    L += ["", "## The longest decks (the tail: a single deck cannot be split across cores)", "",
          "| deck | wall s | starts at s |", "|---|---:|---:|"]
    for c in longest:
        h = Path(c["cwd"]).name.split(".")[0]
        L.append(f"| {names.get(h, h)} [{h[:12]}] | {c['wall']:.0f} | {c['start'] - a.t0:.0f} |")

    per = defaultdict(lambda: [0, 0.0])
    for c in ng:
        h = Path(c["cwd"]).name.split(".")[0]
        k = cell_corner(names.get(h, "?"))
        per[k][0] += 1
        per[k][1] += c["cpu"]
    L += ["", "## ngspice per cell and corner", "", "| cell | corner | starts | CPU s |", "|---|---|---:|---:|"]
    for (cell, corner), (n, cp) in sorted(per.items(), key=lambda kv: (kv[0][1], -kv[1][1])):
        L.append(f"| {cell} | {corner} | {n} | {cp:.0f} |")
    fam = defaultdict(lambda: [0, 0.0])
    for c in ng:
        h = Path(c["cwd"]).name.split(".")[0]
        f = fam[names.get(h, "?").split("/")[0]]
        f[0] += 1
        f[1] += c["cpu"]
    L += ["", "## ngspice per deck family", "", "| family | starts | CPU s |", "|---|---:|---:|"]
    for k, (n, cp) in sorted(fam.items(), key=lambda kv: -kv[1][1]):
        L.append(f"| {k} | {n} | {cp:.0f} |")
    L += ["", f"Tool calls logged: {len(calls)}; unreadable log lines: {len(bad)}"] + [f"- `{b[:120]}`" for b in bad[:5]]
    a.out.write_text("\n".join(L) + "\n")
    print(f"wrote {a.out}")
    return 0 if not bad else 1


if __name__ == "__main__":
    raise SystemExit(main())
