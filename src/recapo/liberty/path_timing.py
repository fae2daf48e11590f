"""Path timing: OpenSTA with a sample library and SPEF wires against ngspice on the same chain.

A chain (tests/cases/chain_*.v: gate-level Verilog, one input, one output, side inputs tied to
1'b0/1'b1) runs through the library's combinational cells. At each corner the first chain of
CHAINS whose cells are all usable there (not dont_use in samples/recapo_hd__<corner>.lib) is timed:
    * SPEF (write_spef): every stage-to-stage net is one series R from the driver pin to the load
      pin with C/2 at each end, R and C the corner's pair of sta/spec.json "corner_rc". The header
      has the 14 keywords of IEEE 1481-1998 in order (*SPEF .. *L_UNIT) and a fixed *DATE, so the
      file is the same on every run.
    * OpenSTA (sta/path.tcl): the sample, the Verilog, sta/<corner>.sdc (input transition, output
      load, virtual clock vclk), the SPEF; the arrival at the output for an input rise and an input
      fall (max path, -digits 6); write_sdf. A fresh session (sta/sdf_read.tcl) reads the SDF back
      and `report_annotated_delay -report_unannotated` must list nothing. No session may print a
      line starting Warning or Error (OpenSTA exits 0 on warnings).
    * ngspice (decks/chain_path.sp): the kit cells, the same R and C/2 + C/2 per wire, the SDC's
      load on the output, the input ramp of the SDC's transition; one deck per corner, both input
      edges, each from the DC steady state at its pre-edge level; input 50 % -> output 50 %.
Error per edge = (STA - SPICE) / SPICE; the bound is ERR_BOUND_PCT at every corner (a miss is
the UNMET.md row `figure(chain, corner, edge)`).

Units: Liberty/SDC/SPEF times in ns, loads in pF (SDC) and fF (SPEF); the deck in s, F, ohm.
`python -m recapo.liberty.path_timing [corner...]` (default $RECAPO_CORNERS) writes
<reports>/path.json; SPEF and SDF go to work/path/<corner>/.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import atomic, unmet
from ..cell.model import cell as _cell
from ..kit import REPO, corner as _corner, reports_dir, selected_corners, shown
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir
from ..sim import runner
from .header import header

CASES = REPO / "tests" / "cases"
STA_DIR = REPO / "sta"
# In order of preference: the first whose cells all work at a corner is timed there.
CHAINS = (CASES / "chain_mixed7.v", CASES / "chain_mixed6.v", CASES / "chain_inv6.v")
MIN_STAGES = 6
ERR_BOUND_PCT = 10.0
EDGES = ("rise", "fall")

# SPEF header: IEEE 1481-1998 keywords in the order the standard gives them (OpenSTA needs all).
SPEF_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                 "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
SPEF_DATE = "Thu Jan  1 00:00:00 2026"      # fixed: the file is reproducible byte for byte

# Deck window: sizes H0_RAMPS x ramp x GROW^k (k < NSTEPS) until the output settles within DONE_FRAC.
H0_RAMPS = 2.0
GROW = 10.0
NSTEPS = 8
DONE_FRAC = 0.05
TMAX_DIV = 20          # largest step = ramp / TMAX_DIV (and at most the window / STEPS)
STEPS = 2000


class StaError(RuntimeError):
    """An OpenSTA session that failed, warned or did not report what it was asked."""


# --- the chain ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str                 # full kit name
    in_pin: str               # the chain pin (related_pin of the timed arc)
    out_pin: str
    in_net: str
    out_net: str
    ties: tuple               # ((pin, 0|1), ...) side inputs tied to constants
    conns: tuple              # ((pin, net or None), ...) as written


@dataclass(frozen=True)
class Chain:
    path: Path
    top: str
    inp: str
    out: str
    stages: tuple

    @property
    def name(self) -> str:
        return self.path.stem

    @property
    def wires(self) -> list[tuple[Stage, Stage, str]]:
        """(driver stage, load stage, net) of every stage-to-stage net, in chain order."""
        return [(a, b, a.out_net) for a, b in zip(self.stages, self.stages[1:])]

    @property
    def cells(self) -> list[str]:
        return sorted({s.cell for s in self.stages})


_MOD_RE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", re.S)
_INST_RE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.S | re.M)
_CONN_RE = re.compile(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)")


def read_chain(path: Path) -> Chain:
    """A chain from its gate-level Verilog: each stage's one non-constant input is the previous
    stage's output net (the first stage's is the top input), the last stage drives the top output;
    anything else (fanout, a second live input, a loop) is an error naming the file."""
    path = Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = _MOD_RE.search(text)
    if not m:
        raise ValueError(f"{path}: no module")
    top, body = m.group(1), m.group(3)
    inputs = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
    if len(inputs) != 1 or len(outputs) != 1:
        raise ValueError(f"{path}: a chain has one input and one output, got {inputs} / {outputs}")
    stages, net = [], inputs[0]
    insts = [(c, i, conn) for c, i, conn in _INST_RE.findall(body) if c not in ("input", "output", "wire")]
    for k, (cname, inst, conn) in enumerate(insts):
        c = _cell(cname)
        conns = tuple((p, n or None) for p, n in _CONN_RE.findall(conn))
        pins = dict(conns)
        if set(pins) != set(c.inputs) | set(c.outputs):
            raise ValueError(f"{path}: {inst} ({c.short}) connects {sorted(pins)}, the cell has "
                             f"{sorted(set(c.inputs) | set(c.outputs))}")
        ties, live = [], []
        for p in c.inputs:
            v = pins[p]
            if v in ("1'b0", "1'b1"):
                ties.append((p, int(v[-1])))
            else:
                live.append(p)
        if len(live) != 1 or pins[live[0]] != net:
            raise ValueError(f"{path}: {inst} must take net {net} on its one live input, got {live}")
        driven = [o for o in c.outputs if pins[o]]
        if len(driven) != 1:
            raise ValueError(f"{path}: {inst} must drive exactly one net, drives {driven}")
        o = driven[0]
        stages.append(Stage(inst, c.name, live[0], o, net, pins[o], tuple(ties), conns))
        net = pins[o]
    if net != outputs[0]:
        raise ValueError(f"{path}: the last stage drives {net}, not the output {outputs[0]}")
    return Chain(path, top, inputs[0], outputs[0], tuple(stages))


def sample_lib(corner_name: str) -> Path:
    return REPO / "samples" / f"recapo_hd__{corner_name}.lib"


def usable_cells(corner_name: str) -> set[str]:
    """Cells of the corner's sample that are not dont_use (those have function and arcs)."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(sample_lib(corner_name).read_text())
    s = lambda v: str(v).strip().strip('"')
    return {s(g.args[0]) for g in lib.get_groups("cell") if s(g.get("dont_use")).lower() != "true"}


def chain_for(corner_name: str) -> Chain:
    ok = usable_cells(corner_name)
    for p in CHAINS:
        ch = read_chain(p)
        if set(ch.cells) <= ok:
            return ch
    raise ValueError(f"no chain of {[p.name for p in CHAINS]} has all its cells usable at {corner_name}")


def spec() -> dict:
    return json.loads((STA_DIR / "spec.json").read_text())


def corner_rc(corner_name: str) -> dict:
    rc = spec()["corner_rc"][corner_name]
    return {"rc_corner": rc["rc_corner"], "r_ohm": float(rc["r_ohm"]), "c_fF": float(rc["c_fF"])}


def sdc(corner_name: str) -> Path:
    return STA_DIR / f"{corner_name}.sdc"


# --- SPEF ---------------------------------------------------------------------------------------

def _g(x: float) -> str:
    return f"{x:.9g}"


def spef_text(ch: Chain, rc: dict, keywords=SPEF_KEYWORDS) -> str:
    """SPEF of the chain's stage-to-stage wires (pin caps are the library's: PIN_CAP NONE).
    `keywords` exists so a test can drop one and see the check bite."""
    head = {
        "*SPEF": '"IEEE 1481-1998"', "*DESIGN": f'"{ch.top}"', "*DATE": f'"{SPEF_DATE}"',
        "*VENDOR": '"Recapo"', "*PROGRAM": '"recapo.liberty.path_timing"', "*VERSION": '"1"',
        "*DESIGN_FLOW": '"PIN_CAP NONE"', "*DIVIDER": "/", "*DELIMITER": ":", "*BUS_DELIMITER": "[ ]",
        "*T_UNIT": "1 NS", "*C_UNIT": "1 FF", "*R_UNIT": "1 OHM", "*L_UNIT": "1 HENRY"}
    lines = [f"{k} {head[k]}" for k in keywords]
    lines.append("")
    half = rc["c_fF"] / 2
    for a, b, net in ch.wires:
        d, l = f"{a.inst}:{a.out_pin}", f"{b.inst}:{b.in_pin}"
        lines += [f"*D_NET {net} {_g(rc['c_fF'])}", "*CONN",
                  f"*I {d} O *D {a.cell}", f"*I {l} I *D {b.cell}",
                  "*CAP", f"1 {d} {_g(half)}", f"2 {l} {_g(half)}",
                  "*RES", f"1 {d} {l} {_g(rc['r_ohm'])}", "*END", ""]
    return "\n".join(lines)


def check_spef_header(text: str) -> None:
    """All 14 header keywords, each once, in the standard's order, before the first *D_NET."""
    head = text.split("*D_NET", 1)[0]
    got = [ln.split()[0] for ln in head.splitlines() if ln.startswith("*")]
    if tuple(got) != SPEF_KEYWORDS:
        missing = [k for k in SPEF_KEYWORDS if k not in got]
        raise ValueError(f"SPEF header keywords {got} are not the 14 of IEEE 1481-1998 in order"
                         + (f" (missing {missing})" if missing else ""))


def spef_rc(text: str) -> list[dict]:
    """Per *D_NET: total C, the *CAP values and *RES values (file units: fF, ohm)."""
    out = []
    for blk in re.findall(r"^\*D_NET\s+(.*?)^\*END", text, re.S | re.M):
        first, rest = blk.split("\n", 1)
        name, tot = first.split()
        caps = re.search(r"^\*CAP\n(.*?)^\*", rest, re.S | re.M).group(1).split("\n")
        ress = re.search(r"^\*RES\n(.*?)\Z", rest, re.S | re.M).group(1).split("\n")
        out.append({"net": name, "total_fF": float(tot),
                    "caps_fF": [float(x.split()[-1]) for x in caps if x.strip()],
                    "res_ohm": [float(x.split()[-1]) for x in ress if x.strip()]})
    return out


def write_spef(ch: Chain, corner_name: str, path: Path | None = None) -> Path:
    path = path or work_dir() / "path" / corner_name / f"{ch.name}.spef"
    text = spef_text(ch, corner_rc(corner_name))
    check_spef_header(text)
    atomic.write_text(path, text)
    return path


# --- ngspice ------------------------------------------------------------------------------------

def _node(net: str, end: str = "") -> str:
    return f"net_{net}" + (f"_{end}" if end else "")


def _edges_along(ch: Chain, in_edge: str) -> list[str]:
    """The edge of each stage's output for an input edge (each stage runs one unate arc)."""
    out, e = [], in_edge
    for s in ch.stages:
        e = _arc_of(s).out_edge(e)
        out.append(e)
    return out


def _arc_of(s: Stage):
    """The cell arc a stage runs: its chain pin to its output under its tied side state. A state
    sensitises one sense only (Table.arcs), so this arc is unate."""
    arcs = [a for a in _cell(s.cell).arcs() if a.related_pin == s.in_pin and a.pin == s.out_pin
            and any(dict(st) == dict(s.ties) for st in a.states)]
    if len(arcs) != 1:
        raise ValueError(f"{s.inst}: {s.in_pin}->{s.out_pin} under {dict(s.ties)} sensitises "
                         f"{[a.name for a in arcs] or 'no arc'} of {s.cell}: a stage needs exactly one")
    return arcs[0]


def chain_deck(ch: Chain, corner_name: str, variant: str = "") -> tuple[Deck, dict]:
    h = header()
    t = h.thresholds
    k = _corner(corner_name)
    sp = spec()["corners"][corner_name]
    rc = corner_rc(corner_name)
    vdd = k.vdd
    span = {e: (t[f"slew_upper_threshold_pct_{e}"] - t[f"slew_lower_threshold_pct_{e}"]) / 100 for e in EDGES}
    # 0..100 % ramp of the SDC's 20-80 % input transition; one ramp for both edges needs equal spans
    ramps = {e: sp["input_transition"] * h.time_s * t["slew_derate_from_library"] / span[e] for e in EDGES}
    if abs(ramps["rise"] - ramps["fall"]) > 1e-12 * ramps["rise"]:
        raise ValueError(f"rise and fall slew spans differ ({span}): the deck has one ramp")
    ramp = ramps["rise"]
    cload = sp["output_load"] * h.cap_F
    along = {e: _edges_along(ch, e) for e in EDGES}
    # measured nodes: each wire's driver end (_d) and load end (_l), then the chain output
    nodes = []
    for i, (a, b, net) in enumerate(ch.wires):
        for end in ("d", "l"):
            nodes.append({"label": f"{net}_{end}", "node": _node(net, end), "stage": i})
    nodes.append({"label": ch.out, "node": _node(ch.out), "stage": len(ch.stages) - 1})
    lvl = lambda e, pre: vdd * ((0 if pre else 1) if e == "rise" else (1 if pre else 0))
    v = lambda pct: f"{vdd * pct / 100:.6g}"
    tables = [{"name": f"vt_{n['label']}",
               "values": " ".join(v(t[f"output_threshold_pct_{along[e][n['stage']]}"]) for e in EDGES)}
              for n in nodes]
    node_of = {}        # (stage index, pin) -> deck node
    for i, s in enumerate(ch.stages):
        node_of[(i, s.in_pin)] = _node(s.in_net, "l") if i else _node(ch.inp)
        node_of[(i, s.out_pin)] = _node(s.out_net, "d") if i < len(ch.stages) - 1 else _node(ch.out)
    stage_rows = []
    for i, s in enumerate(ch.stages):
        c = _cell(s.cell)
        pins = dict(s.conns)
        nodes_i = []
        for p in c.ports:
            if (i, p) in node_of:
                nodes_i.append(node_of[(i, p)])
            elif p in dict(s.ties):
                nodes_i.append("vdd" if dict(s.ties)[p] else "0")
            elif p in c.outputs and not pins.get(p):
                nodes_i.append(f"open_{s.inst}_{p.lower()}")      # an unused output, unloaded as in STA
            else:
                nodes_i.append(c.instance_nodes(ports=[p]))        # power pins
        stage_rows.append({"inst": s.inst, "nodes": " ".join(nodes_i), "cell": c.name})
    wires = [{"net": net, "drv": _node(net, "d"), "load": _node(net, "l"), "r_ohm": _g(rc["r_ohm"]),
              "c_half_F": _g(rc["c_fF"] / 2 * 1e-15)} for _, _, net in ch.wires]
    d = make_deck(
        f"chain_path/{ch.name}/{corner_name}" + (f"/{variant}" if variant else ""), "chain_path", corner_name,
        design=ch.top, chain_file=shown(ch.path), nstages=len(ch.stages),
        subckts="\n".join(_cell(c).netlist().deck_text for c in ch.cells),
        in_node=_node(ch.inp), out_node=_node(ch.out), cload=_g(cload), ramp=_g(ramp),
        stages=cards("chain_stage", stage_rows), wires=cards("chain_wire", wires),
        lv0=" ".join(f"{lvl(e, True):.6g}" for e in EDGES), lv1=" ".join(f"{lvl(e, False):.6g}" for e in EDGES),
        vin=" ".join(v(t[f"input_threshold_pct_{e}"]) for e in EDGES),
        node_tables=cards("compose", tables), measure=cards("chain_meas", nodes),
        node_meas=" ".join(f"t_{n['label']}" for n in nodes),
        h0=_g(H0_RAMPS * ramp), grow=_g(GROW), nsteps=NSTEPS, done_frac=DONE_FRAC, tmax_div=TMAX_DIV,
        steps=STEPS)
    meta = {"corner": corner_name, "nodes": nodes, "along": along, "ramp_s": ramp, "cload_F": cload, "rc": rc, "vdd": vdd,
            "vth_out": {e: vdd * t[f"output_threshold_pct_{along[e][-1]}"] / 100 for e in EDGES}}
    return d, meta


def parse_deck(ch: Chain, d: Deck, meta: dict, res: dict) -> dict:
    m = res["meas"]
    names = ["edge", "h", "yf", "yt", "ny0", "tin"] + [f"t_{n['label']}" for n in meta["nodes"]]
    for nm in names:
        if len(m[nm]) != len(EDGES):
            raise SimError(d, f"{nm}: expected {len(EDGES)} values (one per edge), got {len(m[nm])}")
    if [round(x) for x in m["edge"]] != list(range(len(EDGES))):
        raise SimError(d, f"edges out of order: {m['edge']}")
    out = {}
    for i, e in enumerate(EDGES):
        yf, yt, y0 = m["yf"][i], m["yt"][i], m["ny0"][i]
        want = meta["along"][e][-1]
        # The levels need not reach the rails (at 0.2 V a chain's high level droops below a lone
        # cell's): they must lie on the two sides of the output threshold, moving the logic's way.
        vth = meta["vth_out"][e]
        if (yt > yf) != (want == "rise") or (yf - vth) * (yt - vth) >= 0:
            raise SimError(d, f"input {e}: output DC levels {yf:.4g} V -> {yt:.4g} V do not {want} "
                              f"across the output threshold {vth:.4g} V")
        if abs(y0 - yf) > DONE_FRAC * abs(yt - yf):
            raise SimError(d, f"input {e}: output {y0:.4g} V at the ramp start, not at its DC level {yf:.4g} V")
        tin = m["tin"][i]
        out[e] = {"delay_s": m[f"t_{ch.out}"][i] - tin, "out_edge": want, "window_s": m["h"][i],
                  "out_dc_pct_vdd": [_r(100 * yf / meta["vdd"], 4), _r(100 * yt / meta["vdd"], 4)],
                  "nodes_s": {n["label"]: m[f"t_{n['label']}"][i] - tin for n in meta["nodes"]}}
    return out


# --- OpenSTA ------------------------------------------------------------------------------------

_BAD_RE = re.compile(r"^(Warning|Error)", re.M)


def run_sta(tcl: str, env: dict, what: str) -> str:
    """One fresh `sta` session; a non-zero exit or any line starting Warning or Error is a StaError."""
    with runner.slot():     # one pool with the ngspice runs (runner.slot)
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / tcl)], capture_output=True,
                           text=True, env=dict(os.environ, **{k: str(v) for k, v in env.items()}),
                           stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    bad = _BAD_RE.search(out)
    if p.returncode != 0 or bad:
        line = out[bad.start():out.find("\n", bad.start())] if bad else f"exit {p.returncode}"
        raise StaError(f"sta/{tcl} ({what}): {line}\n{out[-3000:]}")
    return out


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PIN_RE = re.compile(rf"^((?:[ \t]+{_NUM})+)[ \t]+([\^v])[ \t]+(\S+)(?:[ \t]+\(([^)\n]*)\))?[ \t]*$", re.M)


def parse_path(section: str) -> dict:
    """Arrival (ns) and per-pin rows of one report_checks path printed with -fields {cap slew input_pins}:
    columns Cap (output pins only), Slew, Delay, Time; pin, its edge (^ rise, v fall)."""
    m = re.search(rf"^\s*({_NUM})\s+data arrival time", section, re.M)
    if not m:
        raise StaError(f"no data arrival time in:\n{section[-2000:]}")
    pins = []
    for nums, mark, pin, _ in _PIN_RE.findall(section[:m.start()]):
        x = [float(v) for v in nums.split()]
        if len(x) < 3:
            continue            # clock and external-delay lines carry no slew
        pins.append({"pin": pin, "time_ns": x[-1], "delay_ns": x[-2], "slew_ns": x[-3],
                     "cap_pF": x[-4] if len(x) > 3 else None, "edge": "rise" if mark == "^" else "fall"})
    return {"arrival_ns": float(m.group(1)), "pins": pins}


def sta_paths(ch: Chain, corner_name: str, spef: Path, sdf: Path) -> dict:
    env = {"RECAPO_LIB": sample_lib(corner_name), "RECAPO_VERILOG": ch.path, "RECAPO_TOP": ch.top,
           "RECAPO_SDC": sdc(corner_name), "RECAPO_SPEF": spef, "RECAPO_SDF": sdf,
           "RECAPO_IN": ch.inp, "RECAPO_OUT": ch.out}
    sdf.parent.mkdir(parents=True, exist_ok=True)
    out = run_sta("path.tcl", env, f"{ch.name} {corner_name}")
    res = {}
    for e in EDGES:
        m = re.search(rf"^recapo_path {e} begin$(.*?)^recapo_path {e} end$", out, re.S | re.M)
        if not m:
            raise StaError(f"sta/path.tcl ({ch.name} {corner_name}): no {e} path report\n{out[-2000:]}")
        res[e] = parse_path(m.group(1))
        first = res[e]["pins"][0] if res[e]["pins"] else None
        if not first or first["pin"] != ch.inp or first["edge"] != e:
            raise StaError(f"{ch.name} {corner_name}: the {e} report does not start at {ch.inp} {e}: {first}")
    if not re.search(r"^recapo_sdf written$", out, re.M) or not sdf.is_file():
        raise StaError(f"sta/path.tcl ({ch.name} {corner_name}): no SDF written")
    return res


def sdf_readback(ch: Chain, corner_name: str, sdf: Path) -> dict:
    """A fresh session reads the SDF: the annotation table's totals; nothing may be unannotated."""
    out = run_sta("sdf_read.tcl", {"RECAPO_LIB": sample_lib(corner_name), "RECAPO_VERILOG": ch.path,
                                   "RECAPO_TOP": ch.top, "RECAPO_SDF": sdf}, f"{ch.name} {corner_name} SDF")
    return parse_annotation(out)


def parse_annotation(out: str) -> dict:
    """report_annotated_delay -report_unannotated: the total row and the listed unannotated arcs."""
    rows = {r[0].strip(): [int(x) for x in r[1:]] for r in
            re.findall(r"^([a-z][a-z ]+?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$", out, re.M)}
    tot = re.findall(r"^-{20,}\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", out, re.M)
    if not tot:
        raise StaError(f"no annotation totals in:\n{out[-2000:]}")
    total, annotated, not_annotated = (int(x) for x in tot[-1])
    m = re.search(r"^Unannotated Arcs\s*$(.*)", out, re.S | re.M)
    if not m:
        raise StaError(f"no Unannotated Arcs section in:\n{out[-2000:]}")
    listed = [ln.strip() for ln in m.group(1).splitlines() if ln.strip()]
    return {"total": total, "annotated": annotated, "not_annotated": not_annotated, "rows": rows,
            "unannotated_listed": listed}


def check_annotation(ann: dict, what: str) -> None:
    """Every delay arc of the design annotated from the SDF, none listed as unannotated."""
    if ann["not_annotated"] or ann["annotated"] != ann["total"] or ann["unannotated_listed"] or not ann["total"]:
        raise StaError(f"{what}: SDF annotates {ann['annotated']} of {ann['total']} delay arcs; "
                       f"unannotated: {ann['unannotated_listed']}")


# --- the comparison -----------------------------------------------------------------------------

def figure(ch: Chain, corner_name: str, edge: str) -> str:
    return f"path.{ch.name}.{corner_name}.{edge}"


def err_pct(sta_ns: float, spice_ns: float) -> float:
    return 100.0 * (sta_ns - spice_ns) / spice_ns


def met(err: float) -> bool:
    return abs(err) <= ERR_BOUND_PCT


def compare(sta_ns: dict, spice_ns: dict) -> dict:
    """Per input edge: error % of STA against SPICE and whether it is within the bound."""
    if set(sta_ns) != set(EDGES) or set(spice_ns) != set(EDGES):
        raise ValueError(f"need both edges: STA {sorted(sta_ns)}, SPICE {sorted(spice_ns)}")
    out = {}
    for e in EDGES:
        er = err_pct(sta_ns[e], spice_ns[e])
        out[e] = {"sta_ns": sta_ns[e], "spice_ns": spice_ns[e], "error_pct": er, "met": met(er)}
    return out


def file_hash(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:12]


def _r(x: float, sig: int = 6) -> float:
    return float(f"{x:.{sig}g}")


def _stage_labels(ch: Chain, i: int) -> tuple[str | None, str]:
    """Deck node labels at a stage's input (None: the chain input) and output."""
    a = ch.wires[i - 1][2] + "_l" if i else None
    b = ch.wires[i][2] + "_d" if i < len(ch.stages) - 1 else ch.out
    return a, b


def survey_decks(ch: Chain, corner_name: str) -> list[dict]:
    """One chain deck per sensitising side state of every stage whose arc has several, the other
    stages as the chain has them (the chain's own state gives the chain's own deck)."""
    out = []
    for i, s in enumerate(ch.stages):
        arc = _arc_of(s)
        if len(arc.states) < 2:
            continue
        for st in arc.states:
            code = "".join(f"{p}{v}" for p, v in st)
            v = replace(ch, stages=ch.stages[:i] + (replace(s, ties=tuple(st)),) + ch.stages[i + 1:])
            d, meta = chain_deck(v, corner_name, f"survey/{s.inst}/{code}")
            out.append({"i": i, "stage": s, "arc": arc, "state": dict(st), "chain": v, "deck": d, "meta": meta})
    return out


def survey(rows: list[dict], results: list[dict]) -> list[dict]:
    """Per multi-state stage: each state's stage delay per chain input edge (stage input node ->
    output node at the thresholds, ns) and the slowest state, the one with the largest sum over
    the two edges (the Liberty table takes the max per edge; where the edges disagree no one state
    is worst for both)."""
    by = {}
    for r, res in zip(rows, results):
        sp = parse_deck(r["chain"], r["deck"], r["meta"], res)
        a, b = _stage_labels(r["chain"], r["i"])
        dl = {e: _r((sp[e]["nodes_s"][b] - (sp[e]["nodes_s"][a] if a else 0.0)) * 1e9) for e in EDGES}
        by.setdefault(r["i"], []).append({"state": r["state"], "deck": r["deck"].hash[:12], "stage_delay_ns": dl})
    out = []
    for i, states in sorted(by.items()):
        r0 = next(r for r in rows if r["i"] == i)
        s = r0["stage"]
        slow = max(states, key=lambda x: sum(x["stage_delay_ns"].values()))
        out.append({"stage": s.inst, "cell": _cell(s.cell).short, "arc": r0["arc"].name, "chosen": dict(s.ties),
                    "slowest": slow["state"], "chosen_is_slowest": slow["state"] == dict(s.ties),
                    "slowest_per_input_edge": {e: max(states, key=lambda x: x["stage_delay_ns"][e])["state"] for e in EDGES},
                    "states": states})
    return out


def _nearest(axis: list[float], x: float) -> int:
    # the table axes are geometric: nearest on a log scale
    return min(range(len(axis)), key=lambda j: abs(math.log(axis[j] / x)))


def worst_state_check(ch: Chain, corner_name: str, sta: dict) -> list[dict]:
    """Per stage and input edge: is the chain's side state the one the characterisation found
    slowest (work/results/nldm, `<table>_worst_state` at the table point nearest the stage's STA
    input slew and load)? Empty where those results are not stored."""
    from . import nldm
    out = []
    for s in ch.stages:
        c = _cell(s.cell)
        arc = _arc_of(s)
        p = nldm.result_path(c, corner_name)
        if len(arc.states) < 2 or not p.is_file():
            continue
        r = json.loads(p.read_text())
        rec = r.get("arcs", {}).get(arc.name)
        if not rec:
            continue
        k = next(j for j, st in enumerate(arc.states) if dict(st) == dict(s.ties))
        for e in EDGES:
            pins = {x["pin"]: x for x in sta[e]["pins"]}
            pin_in, pin_out = pins[f"{s.inst}/{s.in_pin}"], pins[f"{s.inst}/{s.out_pin}"]
            tab = f"cell_{arc.out_edge(pin_in['edge'])}"
            ws = rec.get(f"{tab}_worst_state")
            if ws is None:
                continue
            i1, i2 = _nearest(r["index_1"], pin_in["slew_ns"]), _nearest(r["index_2"], pin_out["cap_pF"])
            out.append({"stage": s.inst, "cell": c.short, "arc": arc.name, "input_edge": e, "table": tab,
                        "state": dict(s.ties), "worst_state": dict(arc.states[ws[i1][i2]]),
                        "is_worst": ws[i1][i2] == k, "point": [r["index_1"][i1], r["index_2"][i2]],
                        "nldm_deck": r.get("deck")})
    return out


@dataclass
class Prepared:
    corner: str
    chain: Chain
    spef: Path
    sdf: Path
    sta: dict
    ann: dict
    deck: Deck
    meta: dict


def prepare(corner_name: str) -> Prepared:
    """Everything but ngspice: the chain, its SPEF, the STA paths, the SDF round trip, the deck."""
    ch = chain_for(corner_name)
    if len(ch.stages) < MIN_STAGES:
        raise ValueError(f"{ch.name} has {len(ch.stages)} stages (< {MIN_STAGES})")
    spef = write_spef(ch, corner_name)
    sdf = work_dir() / "path" / corner_name / f"{ch.name}.sdf"
    sta = sta_paths(ch, corner_name, spef, sdf)
    ann = sdf_readback(ch, corner_name, sdf)
    check_annotation(ann, f"{shown(sdf)} ({ch.name} {corner_name})")
    d, meta = chain_deck(ch, corner_name)
    return Prepared(corner_name, ch, spef, sdf, sta, ann, d, meta)


def time_corners(corners, with_survey: bool = False) -> list[dict]:
    """STA and SPICE of each corner's chain (decks run in parallel), the SDF round trip, the
    errors per edge; with_survey adds the side-state survey of every multi-state stage."""
    preps = [prepare(k) for k in corners]
    rows = [r for p in preps for r in (survey_decks(p.chain, p.corner) if with_survey else [])]
    decks = [p.deck for p in preps] + [r["deck"] for r in rows]
    # a survey deck of the chain's own state is the chain's deck: run each text once
    uniq = {d.hash: d for d in reversed(decks)}
    got = dict(zip(uniq, run_all(list(uniq.values()))))
    results = [got[d.hash] for d in decks]
    out = []
    for p, res in zip(preps, results):
        r = assemble(p, parse_deck(p.chain, p.deck, p.meta, res))
        r["side_states_vs_nldm"] = worst_state_check(p.chain, p.corner, p.sta)
        if with_survey:
            mine = [(x, y) for x, y in zip(rows, results[len(preps):]) if x["meta"]["corner"] == p.corner]
            r["side_state_survey"] = survey([x for x, _ in mine], [y for _, y in mine])
        out.append(r)
    return out


def time_corner(corner_name: str, with_survey: bool = False) -> dict:
    return time_corners([corner_name], with_survey)[0]


def assemble(p: Prepared, spice: dict) -> dict:
    ch, to_ns = p.chain, 1e9
    cmp = compare({e: p.sta[e]["arrival_ns"] for e in EDGES}, {e: spice[e]["delay_s"] * to_ns for e in EDGES})
    edges = {}
    for e in EDGES:
        arrivals = []
        for n in p.meta["nodes"]:
            pin = _sta_pin(ch, n)
            st = next((x["time_ns"] for x in p.sta[e]["pins"] if x["pin"] == pin), None)
            arrivals.append({"node": n["label"], "sta_pin": pin, "sta_ns": st,
                             "spice_ns": _r(spice[e]["nodes_s"][n["label"]] * to_ns)})
        c = cmp[e]
        edges[e] = {"output_edge": spice[e]["out_edge"], "sta_ns": c["sta_ns"], "spice_ns": _r(c["spice_ns"]),
                    "error_pct": _r(c["error_pct"], 4), "met": c["met"], "figure": figure(ch, p.corner, e),
                    "spice_window_s": spice[e]["window_s"], "spice_output_dc_pct_vdd": spice[e]["out_dc_pct_vdd"],
                    "arrivals": arrivals}
    return {"corner": p.corner, "chain": shown(ch.path), "top": ch.top,
            "stages": [f"{s.inst} {_cell(s.cell).short} {s.in_pin}->{s.out_pin} {dict(s.ties)}" for s in ch.stages],
            "deck": p.deck.hash[:12], "sample": shown(sample_lib(p.corner)),
            "sample_sha256": file_hash(sample_lib(p.corner)), "sdc": shown(sdc(p.corner)),
            "corner_rc": p.meta["rc"], "spef_sha256": file_hash(p.spef),
            # write_sdf stamps the session's date: hash the rest so the report is reproducible
            "sdf_sha256_without_date": hashlib.sha256(re.sub(r'^ \(DATE "[^"]*"\)\n', "", p.sdf.read_text(),
                                                             flags=re.M).encode()).hexdigest()[:12],
            "input_ramp_0_100_s": _r(p.meta["ramp_s"]), "output_load_F": _r(p.meta["cload_F"]),
            "sdf_readback": {k: p.ann[k] for k in ("total", "annotated", "not_annotated", "unannotated_listed")},
            "edges": edges}


def _sta_pin(ch: Chain, n: dict) -> str:
    """The STA pin whose arrival matches a deck node: driver end = the driver's output pin, load
    end = the load's input pin, the chain output = the output port."""
    if n["label"] == ch.out:
        return ch.out
    i = n["stage"]
    a = ch.stages[i]
    if n["label"].endswith("_d"):
        return f"{a.inst}/{a.out_pin}"
    b = ch.stages[i + 1]
    return f"{b.inst}/{b.in_pin}"


def cannot_run_figure(corner_name: str) -> str:
    """The UNMET.md figure of a corner whose written library holds no chain (not an accuracy gate:
    nothing was timed)."""
    return f"signoff.timed_path.{corner_name}"


def write_report(results: list[dict], cannot_run: dict | None = None) -> dict:
    rep = {"stage": "path", "units": {"sta": "ns", "spice": "ns", "r": "ohm", "c": "fF", "ramp": "s", "load": "F"},
           "rule": f"|STA - SPICE| / SPICE <= {ERR_BOUND_PCT:g} % per input edge at every corner "
                   "(input 50 % -> output 50 %; OpenSTA with the sample library, the SDC and the SPEF)",
           "corners": {r["corner"]: r for r in results},
           "cannot_run": cannot_run or {}}
    atomic.write_json(reports_dir() / "path.json", rep)
    return rep


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    corners = argv or selected_corners()
    rc, timed, cannot = 0, [], {}
    for k in corners:
        try:
            chain_for(k)
            timed.append(k)
        except ValueError as e:     # no chain in the written library: a figure on the list, never a pass
            cannot[k] = str(e)
            print(f"{k}: the path cannot be timed ({e})", file=sys.stderr)
            if not unmet.listed(cannot_run_figure(k)):
                print(f"FAILED {cannot_run_figure(k)} has no row in UNMET.md", file=sys.stderr)
                rc = 1
    try:
        results = time_corners(timed, with_survey=True)
    except (SimError, StaError, ValueError) as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    for r in results:
        k = r["corner"]
        for e, x in r["edges"].items():
            print(f"{k} {r['top']} input {e}: STA {x['sta_ns']:.6g} ns, SPICE {x['spice_ns']:.6g} ns "
                  f"[{r['deck']}], error {x['error_pct']:+.2f} % {'met' if x['met'] else 'MISSED'}")
        a = r["sdf_readback"]
        print(f"    SDF read back: {a['annotated']}/{a['total']} annotated, {a['not_annotated']} not")
        for s in r.get("side_state_survey", []):
            print(f"    {s['stage']} {s['cell']} {s['arc']}: chosen {s['chosen']}, slowest {s['slowest']}"
                  f"{'' if s['chosen_is_slowest'] else '  <- NOT the slowest'}")
        if not all(x["met"] for x in r["edges"].values()):
            rc = 1          # an accuracy gate: recapo.liberty.verdict --path leaves the corner out
    write_report(results, cannot)
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
