"""Sign-off of the tri-state, latch and flip-flop cells (issue 7, docs/SEQUENTIAL.md) with Yosys
and OpenSTA, and the SDF round trip.

The design, tests/cases/seq_top.v (behaviour only): a 4-bit register with enable on clk rising, a
4-bit latch transparent while clk is high fed by the register, and a tri-state output.

Yosys (`yosys_script`, Yosys 0.69), each step for a reason measured on this machine:
    read_verilog; hierarchy -check -top; proc
    tribuf              the `oe ? x : 1'bz` mux becomes a $tribuf. Without it `synth` folds the 'z'
                        as don't-care and y becomes a plain wire (no tri-state cell, no error)
    synth -flatten      $_DFFE_PP_ x4, $_DLATCH_P_ x4, $_TBUF_ x1
    iopadmap -bits -toutpad <ebufn_4> ~TE_B:A:Z
                        a $_TBUF_ driving an output port becomes the tri-state cell; `~` marks its
                        enable active-low, so Yosys puts a $_NOT_ in front of TE_B that abc maps.
                        (The alternative, `techmap` of $_TBUF_ with `.TE_B(~E)`, leaves a word-level
                        $not that `select -assert-none t:$_*` does not see; hence also t:$*.)
    dfflibmap -liberty  dfxtp_1 for $_DFF_P_ and dlxtp_1 for $_DLATCH_P_ ("direct match"); the
                        register's enable becomes a mux in front of the flop (dfflegalize);
                        sdfxtp_1 is not a plain flop to dfflibmap and is left out
    abc -liberty; opt_clean
    select -assert-none t:$_*; select -assert-none t:$*   no gate-level or word-level cell left
    stat -liberty; write_verilog -noattr
The only Yosys warnings allowed are the two the design causes on purpose (YOSYS_WARNINGS).

OpenSTA (sta/seq_checks.tcl with sta/seq_<corner>.sdc, one session): check_setup -verbose (must
print nothing), every endpoint's setup and hold, the worst path of each check kind (flop setup and
hold, latch setup with time borrowing, latch hold, a path through the latch D->Q, the tri-state
enable, disable and data arcs), every min_pulse_width check, the arc inventory (report_edges from
every input pin of every instance), then write_sdf. No line may start with Warning or Error.
A check kind is present when its report shows it (OpenSTA says nothing when a library lacks an arc:
a flop without setup_rising is simply no setup endpoint).

SDF: OpenSTA 3.1 write_sdf gives a tri-state cell's enable pin one 2-value IOPATH (the enable
arc's Z1 and Z0 as rise and fall) and nothing of the disable arc, while read_sdf takes a tri-state
arc's value from the SDF position of its transition (01 10 0Z Z1 1Z Z0): read back, neither the
enable nor the disable edge is annotated. `complete_tristate_iopaths` therefore rewrites each
tri-state IOPATH to the 6-value form `() () (0Z) (Z1) (1Z) (Z0)` from the writing session's own
arc delays (no 01/10 transition exists from the enable pin). A fresh session (sta/seq_sdf_read.tcl)
reads the SDF: nothing may be unannotated, delays or checks, and every arc of the flop, latch
and tri-state instances and every pulse width must come back equal to the writing session's within
ROUNDTRIP_REL (print precision). The combinational cells' values are not compared: a non_unate pin
written as two timing groups (mux2i_2 S->Y, one per sense) becomes two IOPATH S Y lines without
edge specifiers, and read_sdf applies each line to both S->Y edges, so the last one wins (measured:
the negative-unate edge reads back the positive-unate group's 0.119193 / 0.105211 ns instead of its
own 0.096155 / 0.042924 ns).

Liberty convention measured (distinct scalar tables, report_edges / report_dcalc): on a
three_state_disable group cell_rise is the 0->Z delay and cell_fall the 1->Z delay; a disable group
without rise_transition / fall_transition makes read_liberty print "Warning 1210: ... missing
rise_transition" (and fall_transition).

`python -m recapo.liberty.seq_signoff [corner...]` signs off the committed samples and prints a
summary (default $RECAPO_CORNERS); where a sample cannot map the design (its cells left out, or
dont_use), the corner's UNMET.md row signoff.seq_map.<corner> must stand and the checks run on the
corner's candidate library instead (main()).
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..kit import REPO, selected_corners
from ..sim import runner
from .path_timing import StaError, check_annotation, parse_annotation, run_sta, sample_lib

CASES = REPO / "tests" / "cases"
STA_DIR = REPO / "sta"
DESIGN = CASES / "seq_top.v"
TOP = "recapo_seq_top"

_P = "sky130_fd_sc_hd__"
FLOP, LATCH, SCAN, TRI = (_P + c for c in ("dfxtp_1", "dlxtp_1", "sdfxtp_1", "ebufn_4"))
INV, NAND = _P + "inv_1", _P + "nand2_1"
NEW_CELLS = (FLOP, LATCH, SCAN, TRI)
MAPPED = (FLOP, LATCH, TRI)                 # the design must use each of these
ABC_NEEDS = (INV, NAND)                      # abc maps nothing without an inverter and a 2-input gate
TRI_EN, TRI_IN, TRI_OUT = "TE_B", "A", "Z"
DIGITS = 6
ROUNDTRIP_REL = 1e-6                         # |after - before| <= max(1e-6, 1e-6 * |before|) (ns)

# Yosys warnings the design causes on purpose; any other line starting "Warning:" fails.
YOSYS_WARNINGS = (re.compile(r"^Warning: Yosys has only limited support for tri-state logic"),
                  re.compile(r"^Warning: Latch inferred for signal `\\recapo_seq_top\.\\l'"))

# The arcs OpenSTA must build for each mapped cell (report_edges: from pin, to pin, role ->
# {(from transition, to transition)}); docs/SEQUENTIAL.md's table as OpenSTA names it. A width
# check ^ -> v is the high pulse, v -> ^ the low pulse.
ARCS = {
    FLOP: {("CLK", "Q", "Reg Clk to Q"): {("^", "^"), ("^", "v")},
           ("CLK", "D", "setup"): {("^", "^"), ("^", "v")},
           ("CLK", "D", "hold"): {("^", "^"), ("^", "v")},
           ("CLK", "CLK", "width"): {("^", "v"), ("v", "^")}},
    LATCH: {("GATE", "Q", "Latch En to Q"): {("^", "^"), ("^", "v")},
            ("D", "Q", "Latch D to Q"): {("^", "^"), ("v", "v")},
            ("GATE", "D", "setup"): {("v", "^"), ("v", "v")},
            ("GATE", "D", "hold"): {("v", "^"), ("v", "v")},
            ("GATE", "GATE", "width"): {("^", "v")}},
    TRI: {(TRI_IN, TRI_OUT, "combinational"): {("^", "^"), ("v", "v")},
          (TRI_EN, TRI_OUT, "tristate enable"): {("v", "Z1"), ("v", "Z0")},
          (TRI_EN, TRI_OUT, "tristate disable"): {("^", "0Z"), ("^", "1Z")}},
}
# min_pulse_width rows every clock pin must get: (cell, pin) -> pulses.
MPW = {(FLOP, "CLK"): {"high", "low"}, (LATCH, "GATE"): {"high"}}
# SDF positions of a tri-state IOPATH (SDF 3.0: 01 10 0Z Z1 1Z Z0).
SDF6 = ("01", "10", "0Z", "Z1", "1Z", "Z0")


class SignoffError(AssertionError):
    """A sign-off gate missed: what, where, and the report lines that show it."""


def sdc(corner_name: str) -> Path:
    return STA_DIR / f"seq_{corner_name}.sdc"


# --- the library ---------------------------------------------------------------------------------

def _s(v) -> str:
    return str(v).strip().strip('"')


def lib_cells(lib: Path) -> dict:
    """liberty-parser cell groups by name."""
    from liberty.parser import parse_liberty
    return {_s(g.args[0]): g for g in parse_liberty(Path(lib).read_text()).get_groups("cell")}


def usable(lib: Path) -> set[str]:
    return {n for n, g in lib_cells(lib).items() if _s(g.get("dont_use")).lower() != "true"}


def missing_for_map(lib: Path) -> list[str]:
    """The cells seq_top.v needs that the library lacks or marks dont_use: Yosys can map it only if
    the flop, the latch, the tri-state cell, an inverter and a 2-input gate all work there."""
    return sorted(set(MAPPED + ABC_NEEDS) - usable(lib))


def can_map(lib: Path) -> bool:
    return not missing_for_map(lib)


def check_dont_use_cell(g, name: str) -> None:
    """A cell below its Vmin: dont_use, every input pin with its three capacitances > 0, no
    function, no state (ff, latch, statetable, test_cell), no three_state, no timing group."""
    if _s(g.get("dont_use")).lower() != "true":
        raise SignoffError(f"{name}: not dont_use")
    for k in ("ff", "latch", "statetable", "test_cell"):
        if g.get_groups(k):
            raise SignoffError(f"{name}: dont_use cell with a {k} group")
    pins = {_s(p.args[0]): p for p in g.get_groups("pin")}
    ins = [p for p, v in pins.items() if _s(v.get("direction")) == "input"]
    if not ins:
        raise SignoffError(f"{name}: no input pin")
    for p in ins:
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = pins[p].get(a)
            if v is None or not (math.isfinite(float(v)) and float(v) > 0):
                raise SignoffError(f"{name} pin {p}: {a} = {v}")
    for p, v in pins.items():
        for a in ("function", "three_state"):
            if v.get(a) is not None:
                raise SignoffError(f"{name} pin {p}: dont_use cell with {a}")
        if v.get_groups("timing"):
            raise SignoffError(f"{name} pin {p}: dont_use cell with timing groups")


def check_tristate_pin(lib: Path) -> None:
    """The tri-state cell's output names its enable in `three_state` (abc leaves a cell with it
    out of its gate library; without it OpenSTA still times the enable/disable groups and ebufn_4
    would be an ordinary buffer to abc)."""
    g = lib_cells(lib).get(TRI)
    pins = {_s(p.args[0]): p for p in g.get_groups("pin")} if g else {}
    ts = pins[TRI_OUT].get("three_state") if TRI_OUT in pins else None
    if ts is None or not re.search(rf"\b{TRI_EN}\b", _s(ts)):
        raise SignoffError(f"{TRI} pin {TRI_OUT}: three_state is {ts}, not an expression of {TRI_EN}")


# --- Yosys ---------------------------------------------------------------------------------------

def yosys_script(lib: Path, out: Path) -> str:
    lib = Path(lib)
    return (f"read_verilog {DESIGN}; hierarchy -check -top {TOP}; proc; tribuf; synth -flatten -top {TOP}; "
            f"iopadmap -bits -toutpad {TRI} ~{TRI_EN}:{TRI_IN}:{TRI_OUT}; "
            f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; "
            f"select -assert-none t:$_*; select -assert-none t:$*; "
            f"tee -o {out}.stat stat -liberty {lib}; write_verilog -noattr {out}")


def run_yosys(script: str) -> subprocess.CompletedProcess:
    """abc hangs unless TMPDIR=/tmp. One slot of the runner's pool (runner.slot)."""
    with runner.slot():
        return subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                              env=dict(os.environ, TMPDIR="/tmp"), stdin=subprocess.DEVNULL)


def map_design(lib: Path, out: Path) -> dict:
    """Yosys on seq_top.v with the library: exit code, the cells used (stat), the unexpected
    warnings, the log tail."""
    out = Path(out)
    p = run_yosys(yosys_script(lib, out))
    log = p.stdout + p.stderr
    stat = Path(f"{out}.stat")
    used = {}
    if p.returncode == 0 and stat.is_file():
        used = {c: int(n) for n, c in re.findall(r"^\s*(\d+)\s+(?:[-0-9.]+\s+)?(\w+)\s*$", stat.read_text(), re.M)
                if c.startswith(_P)}
    warnings = [ln for ln in log.splitlines() if re.match(r"Warning\b", ln)]   # not the "Warnings: n" tally
    return {"ok": p.returncode == 0 and out.is_file(), "used": used, "netlist": out,
            "unexpected_warnings": [w for w in warnings if not any(r.match(w) for r in YOSYS_WARNINGS)],
            "log_tail": log[-3000:]}


def check_map(m: dict) -> None:
    if not m["ok"]:
        raise SignoffError(f"Yosys failed to map {DESIGN.name}:\n{m['log_tail']}")
    if m["unexpected_warnings"]:
        raise SignoffError(f"Yosys warned: {m['unexpected_warnings']}")
    missing = [c for c in MAPPED if not m["used"].get(c)]
    if missing:
        raise SignoffError(f"Yosys did not use {missing}; used {m['used']}")


_INST_RE = re.compile(rf"^\s*({_P}\w+)\s+(\S+)\s*\(", re.M)
_PORT_RE = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)


def netlist(path: Path) -> dict:
    """Instances by cell and the port bits of a Yosys write_verilog netlist."""
    text = Path(path).read_text()
    inst = {}
    for c, i in _INST_RE.findall(text):
        inst.setdefault(c, []).append(i)
    ports = {"input": [], "output": []}
    for d, hi, lo, n in _PORT_RE.findall(text):
        if hi:
            a, b = int(hi), int(lo)
            ports[d] += [f"{n}[{k}]" for k in range(min(a, b), max(a, b) + 1)]
        else:
            ports[d].append(n)
    return {"instances": inst, "inputs": ports["input"], "outputs": ports["output"]}


# --- OpenSTA reports -----------------------------------------------------------------------------

_NUM = r"(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)"


def sections(out: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in
            re.finditer(r"^recapo_seq (\w+) begin\n(.*?)^recapo_seq \1 end$", out, re.S | re.M)}


def _f(x: str) -> float:
    return float(x)


def parse_path(text: str) -> dict:
    """One report_checks path (-format full_clock_expanded): start and end points with their kind,
    the data path rows (pin, edge, cell) up to the arrival, the check lines by name, the
    Time Borrowing Information block, arrival, required, slack."""
    if re.search(r"^No paths found\.", text, re.M) or "Startpoint:" not in text:
        return {}
    sp = re.search(r"^Startpoint: (\S+) \((.*)\)$", text, re.M)
    ep = re.search(r"^Endpoint: (\S+) \((.*)\)$", text, re.M)
    arr = re.search(rf"^\s*({_NUM})\s+data arrival time$", text, re.M)
    req = re.findall(rf"^\s*({_NUM})\s+data required time$", text, re.M)
    sl = re.search(rf"^\s*({_NUM})\s+slack \((MET|VIOLATED)\)$", text, re.M)
    head = text[:arr.start()] if arr else ""
    rows = [{"edge": e, "pin": p, "cell": c} for e, p, c in
            re.findall(rf"^(?:\s+{_NUM})+\s+([\^v])\s+(\S+)\s+\(([^)\s]+)\)\s*$", head, re.M)]
    lines = {}
    for k in ("library setup time", "library hold time", "time borrowed from endpoint",
              "time given to startpoint"):
        m = re.search(rf"^\s+({_NUM})(?:\s+{_NUM})?\s+{k}$", text, re.M)     # the Delay column
        if m:
            lines[k] = _f(m.group(1))
    borrow = {}
    b = re.search(r"^Time Borrowing Information\n-+\n(.*?)^-+\n(.*?)^-+$", text, re.S | re.M)
    if b:
        for name, v in re.findall(rf"^(\S.*?)\s+({_NUM})\s*$", b.group(1) + b.group(2), re.M):
            borrow[name] = _f(v)
    return {"startpoint": sp.groups() if sp else None, "endpoint": ep.groups() if ep else None,
            "rows": rows, "lines": lines, "borrow": borrow,
            "arrival": _f(arr.group(1)) if arr else math.nan,
            "required": _f(req[-1]) if req else math.nan,
            "slack": _f(sl.group(1)) if sl else math.nan, "met": bool(sl and sl.group(2) == "MET")}


def parse_endpoints(text: str) -> dict:
    """report_checks -format end, min_max: {"max": {endpoint: row}, "min": {...}}."""
    out = {"max": {}, "min": {}}
    for kind, body in re.findall(r"^(min_delay/hold|max_delay/setup) group \S+\n(.*?)(?=^\S+_delay/\S+ group|\Z)",
                                 text, re.S | re.M):
        k = "min" if kind.startswith("min") else "max"
        for ep, what, a, b, c, met in re.findall(
                rf"^(\S+) \(([^)]+)\)\s+({_NUM})\s+({_NUM})\s+({_NUM}) \((MET|VIOLATED)\)\s*$", body, re.M):
            out[k][ep] = {"of": what, "required": _f(a), "actual": _f(b), "slack": _f(c), "met": met == "MET"}
    return out


def parse_mpw(text: str) -> dict:
    """report_check_types -min_pulse_width -format end: {(pin, "high"|"low"): row}."""
    return {(pin, hl): {"required": _f(a), "actual": _f(b), "slack": _f(c), "met": met == "MET"}
            for pin, hl, a, b, c, met in re.findall(
                rf"^(\S+) \((high|low)\)\s+({_NUM})\s+({_NUM})\s+({_NUM}) \((MET|VIOLATED)\)\s*$", text, re.M)}


def parse_edges(text: str) -> dict:
    """The arc inventory: {(instance, from pin, to pin, role): {(from tr, to tr): (min, max)}}; a
    second edge with the same pins and role (a non_unate pin written as one group per sense, as
    mux2i_2 S->Y) gets the role "<role>#2"."""
    out = {}
    for blk in re.split(r"^recapo_edges_from ", text, flags=re.M)[1:]:
        first, _, body = blk.partition("\n")
        inst = first.strip().rsplit("/", 1)[0]
        key = None
        for ln in body.splitlines():
            m = re.match(r"^(\S+) -> (\S+) (.+?)(?: enable \S+ [\^v])?\s*$", ln)
            if m and not ln.startswith(" "):
                key, n = (inst, m.group(1), m.group(2), m.group(3)), 1
                while key in out:
                    n += 1
                    key = (inst, m.group(1), m.group(2), f"{m.group(3)}#{n}")
                out[key] = {}
                continue
            m = re.match(rf"^\s+(\S+) -> (\S+) ({_NUM}):({_NUM})(?: disabled)?\s*$", ln)
            if m and key:
                out[key][(m.group(1), m.group(2))] = (_f(m.group(3)), _f(m.group(4)))
    return out


def _finite(*xs) -> bool:
    return all(isinstance(x, (int, float)) and math.isfinite(x) for x in xs)


# --- the gates -----------------------------------------------------------------------------------

def check_slack(what: str, slack: float) -> None:
    """Every check met: slack >= 0 (a latch that borrows has slack 0 by construction)."""
    if not _finite(slack) or slack < 0:
        raise SignoffError(f"{what}: slack {slack} (bound: finite and >= 0)")


def check_path(name: str, p: dict, want: dict) -> None:
    """A path report of one check kind: present, finite, met, with its check lines.
    want: endpoint_kind / startpoint_kind (text in the Start/Endpoint line), lines (that must be
    there), borrow (Time Borrowing Information names), through (cell, pin, edge or None) rows."""
    if not p:
        raise SignoffError(f"{name}: no path reported (the check kind is missing)")
    if not _finite(p["arrival"], p["required"], p["slack"]):
        raise SignoffError(f"{name}: arrival {p['arrival']}, required {p['required']}, slack {p['slack']}")
    check_slack(name, p["slack"])
    for k in ("endpoint", "startpoint"):
        w = want.get(f"{k}_kind")
        if w and (not p[k] or w not in p[k][1]):
            raise SignoffError(f"{name}: {k} {p[k]} is not a {w}")
    for k in want.get("lines", ()):
        if k not in p["lines"] or not _finite(p["lines"][k]):
            raise SignoffError(f"{name}: no '{k}' line (got {sorted(p['lines'])})")
    for k in want.get("borrow", ()):
        if k not in p["borrow"] or not _finite(p["borrow"][k]):
            raise SignoffError(f"{name}: no '{k}' in Time Borrowing Information (got {sorted(p['borrow'])})")
    for cell, pin, edge in want.get("through", ()):
        hit = [r for r in p["rows"] if r["cell"] == cell and r["pin"].rsplit("/", 1)[-1] == pin
               and (edge is None or r["edge"] == edge)]
        if not hit:
            raise SignoffError(f"{name}: the path does not pass {cell.split('__')[-1]}/{pin}"
                               f"{' ' + edge if edge else ''}: {[(r['pin'], r['edge']) for r in p['rows']]}")


PATHS = {
    "flop_setup": {"endpoint_kind": "edge-triggered flip-flop", "lines": ("library setup time",)},
    "flop_hold": {"endpoint_kind": "edge-triggered flip-flop", "lines": ("library hold time",)},
    "latch_setup": {"endpoint_kind": "level-sensitive latch", "lines": ("time borrowed from endpoint",),
                    "borrow": ("library setup time", "max time borrow", "actual time borrow")},
    "latch_hold": {"endpoint_kind": "level-sensitive latch", "lines": ("library hold time",)},
    "latch_through": {"startpoint_kind": "level-sensitive latch", "lines": ("time given to startpoint",),
                      "through": ((LATCH, "D", None), (LATCH, "Q", None))},
    "tri_enable": {"through": ((TRI, TRI_EN, "v"), (TRI, TRI_OUT, None))},
    "tri_disable": {"through": ((TRI, TRI_EN, "^"), (TRI, TRI_OUT, None))},
    "tri_data": {"through": ((TRI, TRI_IN, None), (TRI, TRI_OUT, None))},
}


def check_borrow(p: dict) -> None:
    """Time borrowed: 0 <= actual <= max, and the path line equals the block's actual value."""
    b, got = p["borrow"], p["lines"]["time borrowed from endpoint"]
    if not (0 <= b["actual time borrow"] <= b["max time borrow"]) or abs(got - b["actual time borrow"]) > 10 ** -DIGITS:
        raise SignoffError(f"latch_setup: borrowed {got}, Time Borrowing Information {b}")


def check_arcs(edges: dict, nl: dict) -> None:
    """Every instance of a mapped cell has exactly the arcs ARCS names, each value finite."""
    for cell, want in ARCS.items():
        for inst in nl["instances"].get(cell, []):
            got = {k[1:]: set(v) for k, v in edges.items() if k[0] == inst}
            if got != want:
                miss = {k: sorted(v - got.get(k, set())) for k, v in want.items() if v - got.get(k, set())}
                extra = {k: sorted(v - want.get(k, set())) for k, v in got.items() if v - want.get(k, set())}
                raise SignoffError(f"{inst} ({cell.split('__')[-1]}): arcs missing {miss}, unexpected {extra}")
            for k, v in edges.items():
                if k[0] == inst and not all(_finite(*x) for x in v.values()):
                    raise SignoffError(f"{inst} {k[1:]}: {v}")


def check_mpw(rows: dict, nl: dict) -> None:
    for (cell, pin), pulses in MPW.items():
        for inst in nl["instances"].get(cell, []):
            for hl in sorted(pulses):
                r = rows.get((f"{inst}/{pin}", hl))
                if r is None:
                    raise SignoffError(f"no {hl} min_pulse_width check on {inst}/{pin} ({cell.split('__')[-1]})")
                if not (_finite(r["required"], r["actual"]) and r["required"] > 0):
                    raise SignoffError(f"{inst}/{pin} {hl}: {r}")
                check_slack(f"{inst}/{pin} {hl} pulse", r["slack"])


def check_endpoints(ep: dict, nl: dict) -> None:
    """Setup and hold on every flop D and latch D, and every output port, each finite and met."""
    want = [f"{i}/D" for c in (FLOP, LATCH) for i in nl["instances"].get(c, [])] + nl["outputs"]
    for k in ("max", "min"):
        miss = [e for e in want if e not in ep[k]]
        if miss:
            raise SignoffError(f"{k} ({'setup' if k == 'max' else 'hold'}) endpoints missing: {miss}")
        for e in want:
            r = ep[k][e]
            if not _finite(r["required"], r["actual"]):
                raise SignoffError(f"{k} endpoint {e}: {r}")
            check_slack(f"{k} endpoint {e}", r["slack"])


def check_setup_clean(text: str) -> None:
    """check_setup -verbose prints nothing: no unconstrained endpoint, unclocked register or
    latch, missing input or output delay, multiple clocks, loop or generated-clock problem."""
    if text.strip():
        raise SignoffError(f"check_setup -verbose reports:\n{text.strip()}")


def check_reports(out: str, nl: dict) -> dict:
    """All the gates on one seq_checks.tcl session; returns what was parsed."""
    sec = sections(out)
    need = ["check_setup", "endpoints", "mpw_verbose", "mpw", "edges"] + list(PATHS)
    missing = [s for s in need if s not in sec]
    if missing:
        raise SignoffError(f"sta/seq_checks.tcl printed no {missing} section")
    check_setup_clean(sec["check_setup"])
    paths = {k: parse_path(sec[k]) for k in PATHS}
    for k, want in PATHS.items():
        check_path(k, paths[k], want)
    check_borrow(paths["latch_setup"])
    ep = parse_endpoints(sec["endpoints"])
    check_endpoints(ep, nl)
    mpw = parse_mpw(sec["mpw"])
    check_mpw(mpw, nl)
    if not re.search(r"^Check: sequential_clock_pulse_width$", sec["mpw_verbose"], re.M):
        raise SignoffError(f"report_check_types -min_pulse_width -verbose shows no check:\n{sec['mpw_verbose']}")
    edges = parse_edges(sec["edges"])
    check_arcs(edges, nl)
    return {"paths": paths, "endpoints": ep, "mpw": mpw, "edges": edges}


def sta_env(lib: Path, verilog: Path, corner_sdc: Path, **kw) -> dict:
    return {"RECAPO_LIB": lib, "RECAPO_VERILOG": verilog, "RECAPO_TOP": TOP, "RECAPO_SDC": corner_sdc,
            "RECAPO_FLOP": FLOP, "RECAPO_LATCH": LATCH, "RECAPO_TRI": TRI, "RECAPO_TRI_EN": TRI_EN,
            "RECAPO_TRI_IN": TRI_IN, "RECAPO_DIGITS": DIGITS, **kw}


# --- SDF -----------------------------------------------------------------------------------------

_TRIPLE_RE = re.compile(rf"\(\s*(?:({_NUM})?\s*:\s*({_NUM})?\s*:\s*({_NUM})?|({_NUM}))?\s*\)")


def _cells(sdf: str) -> list[tuple[str, str, int, int]]:
    """(celltype, instance, start, end) of every CELL entry, parentheses matched."""
    out = []
    for m in re.finditer(r'\(CELL\s*\(CELLTYPE\s+"([^"]*)"\)\s*\(INSTANCE\s*([^)]*?)\s*\)', sdf):
        depth, i = 0, m.start()
        while True:
            depth += {"(": 1, ")": -1}.get(sdf[i], 0)
            i += 1
            if depth == 0:
                break
        out.append((m.group(1), m.group(2), m.start(), i))
    return out


def iopaths(sdf: str) -> dict:
    """{(instance, from, to): [triple, ...]}, a triple (min, typ, max) with None where empty, or
    None for `()`."""
    out = {}
    for _, inst, a, b in _cells(sdf):
        for m in re.finditer(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", sdf[a:b]):
            trip = []
            for t in _TRIPLE_RE.finditer(m.group(3)):
                vals = t.groups()
                if vals[3] is not None:
                    trip.append((float(vals[3]),) * 3)
                elif any(v is not None for v in vals[:3]):
                    trip.append(tuple(float(v) if v is not None else None for v in vals[:3]))
                else:
                    trip.append(None)
            out[(inst, m.group(1), m.group(2))] = trip
    return out


def _triple(v: tuple[float, float]) -> str:
    return f"({v[0]:.{DIGITS}f}::{v[1]:.{DIGITS}f})"


def complete_tristate_iopaths(sdf: str, edges: dict, instances: list[str]) -> str:
    """Each tri-state instance's IOPATH enable -> output rewritten in the 6-value form
    `() () (0Z) (Z1) (1Z) (Z0)` from the session's arc delays (min::max); an IOPATH that already
    has 6 values is left as written."""
    cells = {inst: (a, b) for _, inst, a, b in _cells(sdf)}
    for inst in instances:
        if inst not in cells:
            raise SignoffError(f"SDF has no CELL for tri-state instance {inst}")
        dis = edges.get((inst, TRI_EN, TRI_OUT, "tristate disable"), {})
        ena = edges.get((inst, TRI_EN, TRI_OUT, "tristate enable"), {})
        want = {"0Z": dis.get(("^", "0Z")), "1Z": dis.get(("^", "1Z")),
                "Z1": ena.get(("v", "Z1")), "Z0": ena.get(("v", "Z0"))}
        if any(v is None for v in want.values()):
            raise SignoffError(f"{inst}: tri-state arcs missing for the SDF: {want}")
        a, b = cells[inst]
        body = sdf[a:b]
        m = re.search(rf"\(IOPATH {TRI_EN} {TRI_OUT} ((?:\([^()]*\)\s*)+)\)", body)
        if not m:
            raise SignoffError(f"SDF has no IOPATH {TRI_EN} {TRI_OUT} for {inst}")
        if len(_TRIPLE_RE.findall(m.group(1))) == 6:
            continue
        six = "() () " + " ".join(_triple(want[k]) for k in ("0Z", "Z1", "1Z", "Z0"))
        body = body[:m.start()] + f"(IOPATH {TRI_EN} {TRI_OUT} {six})" + body[m.end():]
        sdf = sdf[:a] + body + sdf[b:]
        cells = {i: (x, y) for _, i, x, y in _cells(sdf)}
    return sdf


def check_tristate_sdf(sdf: str, instances: list[str]) -> None:
    """Every tri-state IOPATH enable -> output has the 6 SDF positions, 0Z Z1 1Z Z0 filled."""
    io = iopaths(sdf)
    for inst in instances:
        t = io.get((inst, TRI_EN, TRI_OUT))
        if t is None or len(t) != 6 or any(t[SDF6.index(k)] is None for k in ("0Z", "Z1", "1Z", "Z0")):
            raise SignoffError(f"{inst}: IOPATH {TRI_EN} {TRI_OUT} is {t}, not the 6-value form "
                               f"with 0Z Z1 1Z Z0 ({' '.join(SDF6)})")


def roundtrip_ok(before: float, after: float) -> bool:
    return _finite(before, after) and abs(after - before) <= max(ROUNDTRIP_REL, ROUNDTRIP_REL * abs(before))


CHECK_ROLES = ("setup", "hold")


def check_roundtrip(before: dict, after: dict, what: str) -> None:
    """Same arcs (or pulse checks) and every value equal within the print precision. A setup or
    hold check reads back its SDF max value at both min and max (OpenSTA's read_sdf takes the triple's
    max for a check, measured: HOLD (-0.026243::-0.026719) reads back -0.026719:-0.026719)."""
    if set(before) != set(after):
        raise SignoffError(f"{what}: read back {sorted(set(after) ^ set(before))[:6]} differ in presence")
    for k, v in before.items():
        w = after[k]
        if isinstance(v, dict) and "required" in v:
            pairs = [(v["required"], w["required"])]
        else:
            if set(v) != set(w):
                raise SignoffError(f"{what} {k}: transitions {sorted(v)} -> {sorted(w)}")
            src = (1, 1) if k[-1] in CHECK_ROLES else (0, 1)
            pairs = [(v[t][src[i]], w[t][i]) for t in v for i in (0, 1)]
        bad = [(x, y) for x, y in pairs if not roundtrip_ok(x, y)]
        if bad:
            raise SignoffError(f"{what} {k}: written {bad[0][0]}, read back {bad[0][1]} "
                               f"(bound max({ROUNDTRIP_REL}, {ROUNDTRIP_REL} x |value|))")


def check_readback(out: str) -> dict:
    """The fresh session: every delay arc and every timing check annotated (setup, hold and
    width rows present); returns the parsed annotation and the read-back inventory."""
    sec = sections(out)
    for s in ("delays", "checks", "edges", "mpw"):
        if s not in sec:
            raise SignoffError(f"sta/seq_sdf_read.tcl printed no {s} section")
    ann = {k: parse_annotation(sec[k]) for k in ("delays", "checks")}
    for k in ("delays", "checks"):
        try:
            check_annotation(ann[k], f"SDF {k}")
        except StaError as e:
            raise SignoffError(str(e)) from None
    rows = ann["checks"]["rows"]
    for kind in ("setup", "hold", "width"):
        r = rows.get(f"cell {kind} arcs")
        if not r or r[0] == 0:
            raise SignoffError(f"SDF read-back has no {kind} checks: {rows}")
    return {"annotation": ann, "edges": parse_edges(sec["edges"]), "mpw": parse_mpw(sec["mpw"])}


# --- the whole sign-off --------------------------------------------------------------------------

def signoff(lib: Path, corner_name: str, work: Path) -> dict:
    """Map, time, write and read back SDF for one library at one corner's SDC; raises SignoffError
    (or StaError for a session that warned or failed) at the first gate missed. (That the SDF as
    OpenSTA writes it misses is shown by tests/test_seq_signoff.py on a patched copy of this module.)"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    check_tristate_pin(lib)
    mapped = work / "seq_top.mapped.v"
    m = map_design(lib, mapped)
    check_map(m)
    nl = netlist(mapped)
    sdf = work / "seq_top.sdf"
    out = run_sta("seq_checks.tcl", sta_env(lib, mapped, sdc(corner_name), RECAPO_SDF=sdf), f"seq {corner_name}")
    rep = check_reports(out, nl)
    if not re.search(r"^recapo_seq sdf written$", out, re.M) or not sdf.is_file():
        raise SignoffError("sta/seq_checks.tcl wrote no SDF")
    text = sdf.read_text()
    tm = re.search(r"\(TIMESCALE\s+(\S+)\)", text)
    lib_unit = re.search(r'^\s*time_unit\s*:\s*"?([^";]+)"?\s*;', Path(lib).read_text(), re.M)
    if not tm or not lib_unit or tm.group(1).lower() != lib_unit.group(1).strip().lower():
        raise SignoffError(f"SDF TIMESCALE {tm and tm.group(1)} is not the library time_unit "
                           f"{lib_unit and lib_unit.group(1)}: report_edges values could not be written into it")
    written = {"raw_tristate_iopaths": {i: iopaths(text).get((i, TRI_EN, TRI_OUT))
                                        for i in nl["instances"].get(TRI, [])}}
    text = complete_tristate_iopaths(text, rep["edges"], nl["instances"].get(TRI, []))
    check_tristate_sdf(text, nl["instances"].get(TRI, []))
    sdf.write_text(text)
    back = check_readback(run_sta("seq_sdf_read.tcl", sta_env(lib, mapped, sdc(corner_name), RECAPO_SDF=sdf),
                                  f"seq {corner_name} SDF"))
    ours = {i for c in MAPPED for i in nl["instances"].get(c, [])}
    mine = lambda e: {k: v for k, v in e.items() if k[0] in ours}
    check_roundtrip(mine(rep["edges"]), mine(back["edges"]), "arc")
    check_roundtrip(rep["mpw"], back["mpw"], "min_pulse_width")
    return {"map": m, "netlist": nl, "reports": rep, "sdf": sdf, "written": written, "readback": back}


def summary(r: dict) -> dict:
    """The worst paths' check values (OpenSTA prints a setup time as the required time's
    increment, i.e. negated), the pulse widths and the SDF annotation totals."""
    p = r["reports"]["paths"]
    return {"cells": r["map"]["used"],
            "flop_setup_ns": -p["flop_setup"]["lines"]["library setup time"],
            "flop_hold_ns": p["flop_hold"]["lines"]["library hold time"],
            "latch_borrow_ns": p["latch_setup"]["lines"]["time borrowed from endpoint"],
            "latch_hold_ns": p["latch_hold"]["lines"]["library hold time"],
            "mpw_ns": {f"{k[0]} {k[1]}": v["required"] for k, v in sorted(r["reports"]["mpw"].items())},
            "sdf_delays": r["readback"]["annotation"]["delays"]["total"],
            "sdf_checks": r["readback"]["annotation"]["checks"]["total"]}


def cannot_map_figure(corner_name: str) -> str:
    """The UNMET.md figure of a corner whose written library cannot map seq_top.v: a sign-off step
    that cannot run there (not an accuracy gate)."""
    return f"signoff.seq_map.{corner_name}"


def _signoff_summary(lib: Path, k: str) -> dict:
    with tempfile.TemporaryDirectory(dir="/tmp") as d:
        return {"mapped": True, "library": str(lib), **summary(signoff(lib, k, Path(d)))}


def main(argv=None) -> int:
    """Per corner: the written sample, where it can map the design; where it cannot (the cells are
    left out of it, or dont_use), the figure's UNMET.md row must stand, and the same checks run on
    the corner's candidate library (work/lib/candidate__<corner>.lib, every fragment), so they can
    still fail. Exit 1 on a missed check, a missing row, or a corner where no library holds the
    cells the design needs."""
    from .. import atomic, unmet
    from ..kit import reports_dir
    from .writer import candidate_path
    corners = (argv if argv is not None else sys.argv[1:]) or selected_corners()
    rc = 0
    rep = {"stage": "seq_signoff", "design": DESIGN.name, "units": "ns", "corners": {}, "candidates": {}}
    for k in corners:
        lib = sample_lib(k)
        miss = missing_for_map(lib)
        try:
            if not miss:
                rep["corners"][k] = s = _signoff_summary(lib, k)
                print(k, json.dumps(s, indent=1))
                continue
            fig = cannot_map_figure(k)
            rep["corners"][k] = {"mapped": False, "library": str(lib), "working_cells": sorted(usable(lib)),
                                 "missing": miss, "figure": fig}
            print(f"{k}: {lib.name} cannot map {DESIGN.name}: {miss} absent or dont_use [{fig}]")
            if not unmet.listed(fig):
                print(f"FAILED {fig} has no row in UNMET.md", file=sys.stderr)
                rc = 1
            cand = candidate_path(k)
            cmiss = missing_for_map(cand) if cand.is_file() else sorted(set(MAPPED + ABC_NEEDS))
            if not cmiss:
                rep["candidates"][k] = s = _signoff_summary(cand, k)
                print(k, cand.name, json.dumps(s, indent=1))
            elif cand.is_file() and set(cmiss) <= set(lib_cells(cand)):
                # every cell is there but dont_use (below Vmin): nothing works to map; the row says so
                rep["candidates"][k] = {"mapped": False, "library": str(cand), "missing": cmiss}
                print(f"{k}: {cand.name} has {cmiss} dont_use: the design cannot be mapped at this corner")
            else:
                print(f"FAILED {k}: no library holds {cmiss}: the sign-off cannot run anywhere "
                      f"({cand} {'lacks them' if cand.is_file() else 'missing: make candidates'})", file=sys.stderr)
                rc = 1
        except (SignoffError, StaError) as e:
            print(f"{k}: {e}")
            rc = 1
    atomic.write_json(reports_dir() / "seq_signoff.json", rep)
    return rc


if __name__ == "__main__":
    sys.exit(main())
