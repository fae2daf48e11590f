"""Independent verification of the tri-state, latch and flip-flop arcs a Liberty file writes (issue 7).

The sequential counterpart of recapo.liberty.verify, and as independent of the characterisation
benches: it imports none of recapo.liberty.nldm / .drive / .writer, the sequential benches or the
cell logic, truth and speed models. Everything it checks against comes from the Liberty FILE under
test: thresholds, slew derate, units, corner and limits from the header (the corner gives the
supply); per cell the `ff` / `latch` group (clocked_on, next_state; enable, data_in), each output's
`function` and `three_state`, every timing group on every pin (timing_type, related_pin,
timing_sense, tables with their own index and the template's variables). States come from those
functions through verify.py's Boolean parser and evaluator. From recapo.cell.model only the
netlist text, the instance port order and the pin names are taken. ngspice runs through
recapo.sim.runner with this module's own deck template decks/seq_verify.sp and the parts
decks/parts/vseq_*.sp. Liberty reading helpers, point placement (verify.points), interpolation
(verify.interpolate, as OpenSTA), the bound max(5 %, 2 ps) (verify.bound) and the per-point
judgement (verify.judge: the worst state is the largest value) are verify.py's, imported.

Classes (a cell that misses one is left out of the corner's written library, recapo.liberty.verdict):
  clock_q              rising_edge / falling_edge groups (flop CLK->Q, latch GATE->Q), four tables
  combinational        the combinational group of a latch (D->Q, latch open) or tri-state buffer
                       (A->Z, enabled): verify.py's own decks and measurement, with the output
                       function restricted to the transparent / enabled codes
  three_state_enable   cell_rise, cell_fall, rise_transition, fall_transition
  three_state_disable  cell_rise, cell_fall (no transition is written for a released output)
  setup, hold          rise_constraint, fall_constraint over (related_pin_transition,
                       constrained_pin_transition)
  min_pulse_width      rise_constraint (high pulse), fall_constraint (low pulse), 1-D over
                       related_pin_transition
The report also splits each class by table.

States (from the written functions; a "code" sets the data pins):
  flop  (ff: clocked_on C, next_state ns): clock_q: every data code c, Q held at !ns(c) before the
        edge; setup/hold on pin P: every code of the other data pins where ns depends on P;
        min_pulse_width: for ns = 0 and 1 the first code (binary order, first pin most
        significant) that gives it.
  latch (latch: enable G, data_in din): clock_q: every data code, Q held at !din; setup/hold on
        P: the codes of the other data pins where din depends on P; min_pulse_width (high pulse):
        din = 0 and 1 as for the flop.
  tri-state (function f, three_state e): enable / disable on the pin T of e: every code of the
        other pins where e depends on T; the driven value f decides the table (enable: cell_rise
        when Z -> 1; disable: cell_rise when 0 -> Z).
  A constraint's table value is the largest over its states, a delay's too.

Starts and sequences. Every job is one tran from the DC point of its t = 0 levels: flop with the
clock inactive (the master follows the data), latch open, tri-state as coded. A flop's stored
value is set by one clock pulse from an initial code whose next state is the value wanted
(fast edges: the smallest index_1 of the cell's tables as a 20-80 % transition), a closed latch's
by closing it after the op; then the data pins take the job's code and the measured edges come.
Every phase lasts PHASE_K x T_lim x max(1, the corner's t_p ratio below) (T_lim: the largest
transition index or max_transition of the cell's pins or the library default), the output is checked settled (within SETTLED of Vdd of its
old level at half a phase and at the start of the measured edge), and the window runs at least
a phase past the last edge.

Criteria (docs/SEQUENTIAL.md, implemented here with this module's own stimulus and measurement):
  clock_q: clock input threshold -> Q's LAST output-threshold crossing; transition: slew
    thresholds' last crossings / slew_derate_from_library. Q ends within END_FRAC of its rail.
  three_state_enable: Z pulled through R_PULL to the rail opposite its driven value; TE_B's input
    threshold -> Z's last crossing of the output threshold of its own swing (pre-edge DC, pulled,
    to post-edge DC, driven); transition between the slew thresholds of that swing / derate.
  three_state_disable: Z held by an ideal source (HOLD_OHM) DISABLE_HOLD x Vdd off its driven
    level toward the other rail, so the driver carries a current only its own turn-off ends; TE_B's
    input threshold -> the last time |I(Z)| (0 V source in series with Z) falls to DISABLE_FRAC of
    its pre-edge DC value. (Pulled through R_PULL instead, Z's own pin capacitance carries the pull
    current through the meter and the delay is R_PULL x C: measured below.)
  setup / hold (flop), setup (latch): pass = Q ends within END_BAND of Vdd of the expected value
    and the delay (flop: clock threshold -> Q threshold; latch setup: D threshold -> Q threshold)
    is at most (1 + DEGRADE) x its value at ample margin: the same job first runs at x_am, where
    the data edge ends half a phase before the clock ramp starts (setup) or starts half a phase
    after it ends (hold); the far side of each offset range is the other one. Latch hold: Q stays
    within GLITCH x Vdd of its held value from t = 0 to the end. min_pulse_width: Q ends right
    (x from 0 to x_am = the ramp + half a phase). Offsets: setup x = t(clock thr) - t(data thr); hold x = t(data thr) - t(clock thr);
    pulse x = the offset of the pulse's second ramp, the width between the two threshold crossings
    while they exist; a pulse narrower than its ramps is the sum of the two ramps, as two sources
    in series (decks/parts/vseq_pwl_clip.sp), so it may not reach the rail nor the threshold.
  Constraint value: smallest passing x, by bisection inside the deck: the bracket starts at the
    table value +-(BRACKET_REL x |table| + BRACKET_ABS), each end is checked (a failing top or a
    passing bottom moves that end outwards by the bracket span, doubling), then halvings until
    the bracket is at most RESOLUTION; all bounded by an iteration count (NMAX runs). Q carries
    LOAD_F on every constraint job.
  R_PULL = 100 kOhm x TP_RATIO, and RESOLUTION and BRACKET_ABS scale by the same TP_RATIO =
    t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80), 2 significant digits, from this module's
    own inverter deck (decks/parts/vseq_tp.sp: 4 fF, a 1 ps input, t_p the slowest of |delay50| and
    the 20-80 % transition of the output's own swing over both edges). Measured: 1.4 at
    ss_100C_1v60, 0.92 at ff_n40C_1v95, 4.4e7 at tt_025C_0v20 (t_p 48.0 ps at tt). The library's
    max_transition does not scale the same (1.5 ns at all three shipped corners).
    Sensitivity, measured (ebufn_4, 4 x 4 index points of the shipped-tt grid, R_PULL x 0.5 and
    x 2): enable delays move by at most 4.2 % and 2.0 % (median 0.3 % and 0.1 %), enable
    transitions by at most 8.5 % and 4.0 %. With Z pulled (not held) while disabled, the disable
    delays moved by -50 % and +100 % up to 34 fF and by -4 .. -57 % and +0.5 .. +84 % at 0.22 pF.

Points per table: the index points, the geometric midpoints of neighbouring index values, and
N random points log-uniform inside the grid (verify.points: numpy default_rng([verify.SEED,
crc32(key)]), key "<cell>/<related pin>/<pin>/<timing_type>[/<table>]"); 1-D tables the same on
one axis. A subset keeps per_axis evenly spaced index values per axis (first and last) and the
midpoints of the grid cells starting at them. Per point the largest simulated value over the
states is compared with the table interpolated as OpenSTA does (verify.interpolate, bilinear;
1-D for min_pulse_width); pass if |table - sim| <= max(5 % of |sim|, 2 ps) (verify.bound).

Time grid: windows and steps come from index values, library limits and the job's own phases,
never from table values; only the bisection bracket does (a copy with other constraint values
reruns its constraint decks and nothing else). ngspice's largest step is one number per tran and
the set-up phases make the windows long, so
  edge / enable / disable jobs: tmax = T_lim / TMAX_DIV (10 ps at tt) and a step guide: a pulse
    source on its own resistor with a corner (a breakpoint) every gd = min(RAMP_K x ramp,
    T_exp) / GUIDE_DIV from the measured edge on (T_exp = max(smallest index_1, T_lim x C /
    C_lim), verify.window's expected output edge);
  constraint jobs: tmax = T_lim / TMAX_DIV_BISECT (2.5 ps at tt), no guide;
  reltol 1e-4 (OPTIONS); a disable job's window grows x GROW (at most NGROW runs) until |I(Z)|
  ends below its threshold. Every window ends a whole number of steps and END_FRACTION of one
  after its last PWL corner (a constraint run sets its end from the corner x has moved): an
  sdfxtp_1 setup deck stopped with "timestep too small" at its final time without the whole steps
  (as decks/nldm_verify.sp records for verify.py), and three sdfxtp_1 decks at ss_100C_1v60 with
  them but no fraction.
Step study (tt_025C_1v80, dfxtp_1 of the shipped-tt cut, 2 index values per axis, the deck
settings changed one at a time): clock_q, 16 points x 4 tables, within 0.015 % (0.05 ps) of
GUIDE_DIV 40 with tmax / 4 and reltol 1e-5 (GUIDE_DIV 5: 0.06 %, 0.2 ps; no guide at 10 ps: 28 %
on an 11 ps transition); setup and hold, 16 constraints, within 0.22 ps of a guide /40, tmax
T_lim / 1200 and reltol 1e-5 (tmax T_lim / 300: 0.44 ps; a guide /10 at T_lim / 300: 0.16 ps for
1.4x the cost); the bisection's own resolution is 0.25 ps. PHASE_K 0.5 against 1.0: clock_q within
0.09 ps, setup/hold within 0.28 ps.

API: run(lib_path, cells=None, corner=None, points=("index","mid","random"), classes=CLASSES,
groups=None, n_random=N_RANDOM, per_axis=None) -> result (per class summaries, per cell, records).
CLI: python -m recapo.liberty.verify_seq [--ci] [--gate] <lib> ... writes <reports>/verify_seq.json
with the figures per class and per cell; exit 1 on a structural fault or a failed simulation, and
with --gate (a written library) when a class misses or has no point. CI subset (CI_SUBSET, the
gate on the written library): ebufn_4 at tt_025C_1v80, 3 index values per axis, the midpoints of
the grid cells starting at them, 2 random points; CI_FLOP: dfxtp_1 the same way on the candidate
library (dfxtp_1 is left out of the written one; its figures and the planted faults need it).
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import atomic
from ..cell.model import cell as _cell
from ..kit import corner as _corner, reports_dir, shown
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir
from . import verify as V

CLASSES = ("clock_q", "combinational", "three_state_enable", "three_state_disable", "setup", "hold",
           "min_pulse_width")
DELAY_TABLES = V.CLASSES                       # cell_rise, cell_fall, rise_transition, fall_transition
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POINT_KINDS = V.POINT_KINDS
N_RANDOM = 4                 # random points per table (full run)
PHASE_K = 0.5                # a phase of the clocked sequence, in T_lim
SETTLED = 0.01               # Q within 1 % of Vdd of its old level before the measured edge
END_FRAC = 0.02              # clock_q: Q ends within 2 % of Vdd of its rail; enable: of its swing
END_BAND = 0.10              # constraint pass: Q ends within 10 % of Vdd of the expected rail
DEGRADE = 0.10               # the delay may grow by 10 % over its ample-margin value
GLITCH = 0.10                # latch hold: Q within 10 % of Vdd of its held value
DISABLE_FRAC = 0.10          # disable: |I(Z)| falls to 10 % of its pre-edge value
R_PULL_TT = 100e3            # Ohm at tt_025C_1v80
TP_RAMP = 1e-12              # s: the near-step input of the inverter that gives the corner's time scale
HOLD_OHM = 1e-3              # disable: Z held by an ideal source through 1 mOhm ...
DISABLE_HOLD = 0.10          # ... at 10 % of Vdd from its driven level toward the other rail
LOAD_F = 4e-15               # F on Q for the constraint jobs
RESOLUTION = 0.25e-12        # s at tt_025C_1v80: the bisection's final bracket
BRACKET_REL, BRACKET_ABS = 0.20, 5e-12   # initial bracket: table +- (20 % |table| + 5 ps)
NMAX = 64                    # runs per constraint job at most (reference, checks, expansions, halvings)
TMAX_DIV = 150               # the tran's largest step: T_lim / 150 (10 ps at tt_025C_1v80) ...
GUIDE_DIV = 10               # ... and a breakpoint every min(RAMP_K x ramp, T_exp) / GUIDE_DIV
TMAX_DIV_BISECT = 600        # constraint jobs: largest step T_lim / 600 (2.5 ps at tt_025C_1v80), no guide
RAMP_K = 4.0
SETTLE_EXP = 3.0             # window after the measured edge: a phase + SETTLE_EXP x T_exp
Q_SETTLE = 4.0               # the flop's set-up pulse lasts a phase + Q_SETTLE x T_exp (Q on its load)
GROW, NGROW = 4, 4           # disable: the window after the edge grows x4 (at most 4 runs) until
                             # |I(Z)| ends below its threshold
OPTIONS = "reltol=1e-4"
JOBS_PER_DECK = {"edge": 40, "enable": 40, "disable": 40, "bisect": 12}
NETLIST = "schematic"
CI_SUBSET = {"cells": ("sky130_fd_sc_hd__ebufn_4",), "corner": "tt_025C_1v80",
             "points": POINT_KINDS, "n_random": 2, "per_axis": 3}
CI_FLOP = {**CI_SUBSET, "cells": ("sky130_fd_sc_hd__dfxtp_1",)}
_CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
_KIND_OF_TYPE = {"rising_edge": "clock_q", "falling_edge": "clock_q", "three_state_enable": "three_state_enable",
                 "three_state_disable": "three_state_disable", "setup_rising": "setup", "setup_falling": "setup",
                 "hold_rising": "hold", "hold_falling": "hold", "min_pulse_width": "min_pulse_width",
                 "combinational": "combinational"}


# --- reading the file under test ----------------------------------------------------------------

@dataclass
class SGroup:
    pin: str                   # the pin the group sits on
    related_pin: str
    timing_type: str
    sense: str
    tables: dict[str, V.Table]             # normalised axes (see _read_table)
    scalars: dict[str, float] = field(default_factory=dict)

    @property
    def cls(self) -> str | None:
        return _KIND_OF_TYPE.get(self.timing_type)

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}:{self.timing_type}"


@dataclass
class SCell:
    name: str
    dont_use: bool
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]              # output -> function
    three_state: dict[str, str]            # output -> three_state expression
    clock_pins: list[str]
    max_transition: dict[str, float]
    max_capacitance: dict[str, float]
    ff: dict[str, str] | None
    latch: dict[str, str] | None
    groups: list[SGroup]

    @property
    def kind(self) -> str:
        if self.ff:
            return "flop"
        if self.latch:
            return "latch"
        if any(self.three_state.values()):
            return "tristate"
        return "combinational"


@dataclass
class SLib:
    lib: V.Library             # header (cells empty: verify.py's Library, read by the same rules)
    cells: dict[str, SCell]

    def __getattr__(self, k):  # header fields straight through (vdd, time_s, thr, ...)
        return getattr(self.__dict__["lib"], k)


def _vars(template, n: int) -> tuple[str, ...]:
    if template is None:
        return ()
    return tuple(V._s(template.get(f"variable_{k}")) for k in range(1, n + 1) if template.get(f"variable_{k}") is not None)


def _read_table(g, template, where: str) -> tuple[V.Table | None, float | None]:
    """(table, None), or (None, scalar) for a `scalar` table. Axes are normalised: delay tables to
    (input_net_transition, total_output_net_capacitance), constraint tables to
    (related_pin_transition, constrained_pin_transition); a 1-D table gets index_2 = [0]."""
    name = V._s(g.args[0]) if g.args else ""
    vals = np.ravel(np.array(g.get_array("values"), dtype=float))
    if name == "scalar" or (template is None and g.get("index_1") is None):
        if vals.size != 1:
            raise ValueError(f"{where}: a scalar table with {vals.size} values")
        return None, float(vals[0])
    var = _vars(template, 3)

    def axis(k):
        for src in (g, template):
            if src is not None and src.get(k) is not None:
                return [float(x) for x in np.ravel(src.get_array(k))]
        raise ValueError(f"{where}: no {k}")
    if len(var) == 1:
        i1 = axis("index_1")
        if var[0] != "related_pin_transition":
            raise ValueError(f"{where}: 1-D table over {var[0]}, not related_pin_transition")
        return V.Table(i1, [0.0], vals.reshape(len(i1), 1)), None
    if len(var) != 2:
        raise ValueError(f"{where}: table variables {var}")
    i1, i2 = axis("index_1"), axis("index_2")
    v = vals.reshape(len(i1), len(i2))
    for want in (V._AXES, _CONSTRAINT_AXES):
        if var == want:
            return V.Table(i1, i2, v), None
        if var == want[::-1]:
            return V.Table(i2, i1, v.T), None
    raise ValueError(f"{where}: table variables {var} are neither {V._AXES} nor {_CONSTRAINT_AXES}")


def _header(lib, path: Path, text: str) -> V.Library:
    """The library header by verify.py's rules (its _THR, units and corner), cells left empty."""
    def need(a):
        if lib.get(a) is None:
            raise ValueError(f"{path}: the library header has no {a}")
        return lib[a]
    thr = {a: float(V._s(need(a))) for a in V._THR}
    clu = need("capacitive_load_unit")
    corner_name = V._s(need("default_operating_conditions"))
    k = _corner(corner_name)
    nom_v = V._opt(lib, "nom_voltage")
    if nom_v is not None and abs(nom_v - k.vdd) > 1e-6:
        raise ValueError(f"{path}: nom_voltage {nom_v} is not the supply of {corner_name} ({k.vdd} V)")
    time_unit = V._s(need("time_unit"))
    return V.Library(path=path, sha12=hashlib.sha256(text.encode()).hexdigest()[:12], name=V._s(lib.args[0]),
                     corner=corner_name, vdd=k.vdd, time_s=V.unit_value(time_unit, "s"),
                     cap_F=float(clu[0]) * V.unit_value(V._s(clu[1]), "f"), time_unit=time_unit, thr=thr,
                     default_max_transition=V._opt(lib, "default_max_transition"),
                     default_max_capacitance=V._opt(lib, "default_max_capacitance"), cells={})


_TABLES = DELAY_TABLES + CONSTRAINT_TABLES


def read(path) -> SLib:
    path = Path(path)
    text = path.read_text()
    lib = parse_liberty(text)
    hdr = _header(lib, path, text)
    templates = {V._s(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    cells = {}
    for cg in lib.get_groups("cell"):
        name = V._s(cg.args[0])
        ins, outs, fn, ts, clk, mt, mc, groups = [], [], {}, {}, [], {}, {}, []
        for pg in cg.get_groups("pin"):
            pn = V._s(pg.args[0])
            d = V._s(pg.get("direction") or "")
            if d == "input":
                ins.append(pn)
                if V._s(pg.get("clock") or "false").lower() == "true":
                    clk.append(pn)
                if pg.get("max_transition") is not None:
                    mt[pn] = V._opt(pg, "max_transition")
            elif d == "output":
                outs.append(pn)
                fn[pn] = V._s(pg.get("function") or "")
                ts[pn] = V._s(pg.get("three_state") or "")
                if pg.get("max_capacitance") is not None:
                    mc[pn] = V._opt(pg, "max_capacitance")
            for tg in pg.get_groups("timing"):
                tabs, scal = {}, {}
                for t in _TABLES:
                    gs = tg.get_groups(t)
                    if not gs:
                        continue
                    g = gs[0]
                    tmpl = templates.get(V._s(g.args[0]) if g.args else "")
                    tab, sc = _read_table(g, tmpl, f"{name} {pn} {t}")
                    if tab is not None:
                        tabs[t] = tab
                    else:
                        scal[t] = sc
                groups.append(SGroup(pn, V._s(tg.get("related_pin")), V._s(tg.get("timing_type") or "combinational"),
                                     V._s(tg.get("timing_sense") or ""), tabs, scal))
        ff = lt = None
        for key in ("ff", "latch"):
            gs = cg.get_groups(key)
            if gs:
                g = gs[0]
                attrs = ("clocked_on", "next_state") if key == "ff" else ("enable", "data_in")
                val = {a: V._s(g.get(a) or "") for a in attrs} | {"vars": [V._s(a) for a in g.args]}
                if key == "ff":
                    ff = val
                else:
                    lt = val
        dont = V._s(cg.get("dont_use") or "false").lower() == "true"
        cells[name] = SCell(name, dont, ins, outs, fn, ts, clk, mt, mc, ff, lt, groups)
    return SLib(hdr, cells)


# --- the cell's behaviour from the written functions ----------------------------------------------

def _ev(text: str, values: dict[str, int]) -> int:
    return V.evaluate(V.parse_function(text), values)


def _vars_of(text: str) -> set[str]:
    out = set()

    def walk(t):
        if t[0] == "var":
            out.add(t[1])
        elif t[0] != "const":
            for s in t[1:]:
                walk(s)
    walk(V.parse_function(text))
    return out


def _edge_pin(expr: str) -> tuple[str, int]:
    """`CLK` -> (CLK, 1): active when high / on the rising edge; `!CLK` / `CLK'` -> (CLK, 0)."""
    t = V.parse_function(expr)
    if t[0] == "var":
        return t[1], 1
    if t[0] == "not" and t[1][0] == "var":
        return t[1][1], 0
    raise V.FunctionError(f"clock/enable {expr!r} is not a pin or its complement")


@dataclass
class Seq:
    """A flop or latch as its Liberty groups describe it."""
    kind: str                  # flop | latch
    clock: str                 # clocked_on / enable pin
    active: int                # 1: rising edge / open while high
    data: list[str]            # data pins (inputs other than the clock), cell order
    next_state: str            # next_state / data_in
    state_vars: tuple[str, str]
    out: str
    out_fn: str

    def ns(self, code: dict[str, int]) -> int:
        return _ev(self.next_state, code)

    def q(self, iq: int) -> int:
        a, b = self.state_vars
        return _ev(self.out_fn, {a: iq, b: 1 - iq})

    def codes(self) -> list[dict[str, int]]:
        return [dict(zip(self.data, bits)) for bits in itertools.product((0, 1), repeat=len(self.data))]

    def init_code(self, code: dict[str, int]) -> dict[str, int]:
        """The code nearest to `code` (fewest pins changed, then binary order) whose next state is
        the other value: the flop is clocked with it (the latch opened) to store !ns(code)."""
        want = 1 - self.ns(code)
        best = min((c for c in self.codes() if self.ns(c) == want),
                   key=lambda c: (sum(c[p] != code[p] for p in self.data), [c[p] for p in self.data]))
        return best

    def sensitising(self, pin: str) -> list[dict[str, int]]:
        side = [p for p in self.data if p != pin]
        out = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            s = dict(zip(side, bits))
            if self.ns({**s, pin: 0}) != self.ns({**s, pin: 1}):
                out.append(s)
        return out


def seq_of(sc: SCell) -> Seq:
    g = sc.ff or sc.latch
    clk_expr, ns = (g["clocked_on"], g["next_state"]) if sc.ff else (g["enable"], g["data_in"])
    clock, active = _edge_pin(clk_expr)
    data = [p for p in sc.inputs if p != clock]
    if not _vars_of(ns) <= set(data):
        raise V.FunctionError(f"{sc.name}: {ns!r} names pins other than the data inputs {data}")
    sv = tuple(g["vars"][:2]) if len(g["vars"]) >= 2 else (g["vars"][0], g["vars"][0] + "_N")
    outs = [o for o in sc.outputs if _vars_of(sc.functions[o]) & set(sv)]
    if len(outs) != 1:
        raise ValueError(f"{sc.name}: expected one output of {sv}, got {outs}")
    return Seq("flop" if sc.ff else "latch", clock, active, data, ns, sv, outs[0], sc.functions[outs[0]])


def transparent_function(sc: SCell) -> str:
    """The output as a combinational function of the inputs where the combinational group holds:
    a latch's output with the latch open, a tri-state output where it is driven."""
    if sc.latch:
        s = seq_of(sc)
        en = s.clock if s.active else f"!{s.clock}"
        a, b = s.state_vars
        # Q = out_fn(IQ = din) while open; written without IQ for verify.py's evaluator
        q1, q0 = s.q(1), s.q(0)
        body = f"({s.next_state})" if (q1, q0) == (1, 0) else f"!({s.next_state})" if (q1, q0) == (0, 1) else str(q1)
        return f"({body}) & {en}"
    o = next(o for o in sc.outputs if sc.three_state.get(o))
    return f"({sc.functions[o]}) & !({sc.three_state[o]})"


# --- stimulus -------------------------------------------------------------------------------------

@dataclass
class Stim:
    """Per input pin: the level at t = 0 (0/1) and edge slots (start at x = 0 (s), ramp 0..100 %
    (s), level after (0/1), m: the start moves by m x)."""
    l0: dict[str, int]
    slots: dict[str, list[tuple[float, float, int, int]]] = field(default_factory=dict)

    def edge(self, pin: str, t: float, ramp: float, level: int, m: int = 0) -> None:
        self.slots.setdefault(pin, []).append((t, ramp, level, m))

    def set_code(self, t: float, ramp: float, old: dict, new: dict) -> bool:
        moved = False
        for p in new:
            if new[p] != old[p]:
                self.edge(p, t, ramp, new[p])
                moved = True
        return moved

    def check(self, xs: tuple[float, float], tstop: float, where: str, clip: str | None = None) -> None:
        """Slots in time order on every pin at both ends of the offsets, inside the window. Only
        the last slot of the pulse pin `clip` may start before its predecessor ends (the deck
        clips the two ramps to a triangle)."""
        for p, sl in self.slots.items():
            for x in xs:
                end = 0.0
                for k, (t, r, _, m) in enumerate(sl):
                    s0 = t + m * x
                    if s0 < end - 1e-15 and not (p == clip and k == len(sl) - 1 and k > 0):
                        raise ValueError(f"{where}: pin {p} slot {k + 1} starts before the previous edge ends")
                    if s0 + r < end - 1e-15:     # the clipped pulse: the second ramp must end last
                        raise ValueError(f"{where}: pin {p} slot {k + 1} ends before the previous edge ends")
                    end = max(s0 + r, end)
                if end > tstop:
                    raise ValueError(f"{where}: pin {p} moves after the window ends")


def last_corners(st: "Stim") -> dict:
    """lc: the last corner of the slots that do not move; mb, mm: the end of the moving slot at
    x = 0 and its m (0 and 0 if none). The deck puts the window end a whole number of steps after
    the later of lc and mb + mm x (decks/parts/vseq_bisect.sp)."""
    lc, mb, mm = 0.0, 0.0, 0.0
    for sl in st.slots.values():
        for t, r, _, m in sl:
            if m:
                mb, mm = t + r, float(m)
            else:
                lc = max(lc, t + r)
    return {"lc": lc, "mb": mb, "mm": mm}


@dataclass
class SJob:
    mode: str                  # edge | enable | disable | bisect (the deck body)
    table: str                 # edge/enable/disable: the output edge (rise|fall); bisect: the table
    state: str                 # printable state
    point: tuple               # (kind, x, y) in library units
    stim: Stim
    sc: dict                   # per-job scalars for the deck (s, V, F)
    checks: dict               # levels and the measured input for the results


def _frac(lib, edge: str) -> float:
    """Fraction of a linear 0..100 % ramp at which the input threshold is crossed."""
    p = lib.thr[f"input_threshold_pct_{edge}"] / 100.0
    return p if edge == "rise" else 1.0 - p


def _ramp(lib, tr: float, edge: str) -> float:
    """0..100 % time (s) of a linear input ramp with this transition (library units)."""
    return tr * lib.time_s * lib.derate / lib.span(edge)


def _edge(level_after: int) -> str:
    return "rise" if level_after else "fall"


TP_CELL, TP_REF = "sky130_fd_sc_hd__inv_1", "tt_025C_1v80"
_TP: dict[str, dict] = {}


def time_scale(corner_name: str, quiet: bool = True) -> dict:
    """t_p(inv_1) at the corner and at tt_025C_1v80 from this module's own deck
    (decks/parts/vseq_tp.sp: 4 fF, near-step input, both edges; t_p the slowest of |delay50| and
    the 20-80 % transition) and their ratio to 2 significant digits (as docs/SEQUENTIAL.md rounds
    R_PULL): {"ratio", "t_p_s": {corner: s}, "decks": {corner: hash12}}."""
    if corner_name in _TP:
        return _TP[corner_name]
    c = _cell(TP_CELL)
    (inp,), (out,) = c.inputs, c.outputs
    decks = {}
    for k in dict.fromkeys((corner_name, TP_REF)):
        decks[k] = make_deck(f"vseq_tp/{c.name}/{k}", "parts/vseq_tp", k, cell=c.name, netlist_name=NETLIST,
                             netlist=c.netlist(NETLIST).deck_text, ports=c.instance_nodes(), options=OPTIONS,
                             in_node=f"in_{inp.lower()}", out_node=f"out_{out.lower()}", cload=_n(LOAD_F),
                             ramp=_n(TP_RAMP), grow=10, h0=_n(1e-10), nsize=14, steps=2000, band=0.01)
    res = dict(zip(decks, run_all(list(decks.values()), quiet=quiet)))
    tp = {}
    for k, r in res.items():
        m = r["meas"]
        if len(m["d50"]) != 2 or len(m["tq"]) != 2:
            raise SimError(decks[k], f"expected 2 edges, got {len(m['d50'])}")
        tp[k] = max(max(abs(d), q) for d, q in zip(m["d50"], m["tq"]))
    out = {"ratio": float(f"{tp[corner_name] / tp[TP_REF]:.2g}"), "t_p_s": tp,
           "decks": {k: d.hash[:12] for k, d in decks.items()}}
    _TP[corner_name] = out
    return out


def tp_ratio(lib) -> float:
    """t_p(inv_1 at the library's corner) / t_p(inv_1 at tt_025C_1v80), 2 significant digits."""
    return time_scale(lib.corner)["ratio"]


def r_pull(lib) -> float:
    return R_PULL_TT * tp_ratio(lib)


def limits(lib, sc: SCell, g: SGroup) -> dict:
    """Time scales from index values and library limits only (never table values): t_lim (s) the
    largest transition index or max_transition of the cell, t_fast (library units) its smallest
    transition index, phase (s), c_lim (library units) the largest load index or max_capacitance
    of the group's output."""
    trs = []
    for gg in sc.groups:
        for t in gg.tables.values():
            trs += t.index_1
            if gg.cls in ("setup", "hold"):
                trs += t.index_2
    mts = list(sc.max_transition.values()) + ([lib.default_max_transition] if lib.default_max_transition else [])
    if not trs:
        raise ValueError(f"{sc.name}: no transition index in any table")
    t_lim = max(trs + mts) * lib.time_s
    caps = [x for t in g.tables.values() for x in t.index_2] if g.cls in _LOADED else []
    out = g.pin if g.cls in _LOADED + ("combinational",) else seq_of(sc).out
    mc = sc.max_capacitance.get(out, lib.default_max_capacitance)
    c_lim = max(caps + ([mc] if mc else [])) if (caps or mc) else None
    # a slower corner's cell needs longer phases: max_transition stays 1.5 ns at tt, ss and ff, so the
    # phase also scales with this module's own inverter (never below tt's): at ss_100C_1v60 a half
    # phase of 0.375 ns was shorter than dlxtp_1's own D->Q (0.38 ns) and a reference run found Q
    # unsettled
    return {"t_lim": t_lim, "t_fast": min(x for x in trs if x > 0), "c_lim": c_lim,
            "phase": PHASE_K * t_lim * max(1.0, tp_ratio(lib))}


_LOADED = ("clock_q", "three_state_enable", "three_state_disable")


def _t_exp(lib, lim: dict, cl: float | None) -> float:
    """verify.window's expected output edge time (s) at load cl (library units)."""
    fast = lim["t_fast"] * lib.time_s
    if cl is None or not lim["c_lim"]:
        return fast
    return max(fast, lim["t_lim"] * cl / lim["c_lim"])


def grid(lim: dict, ramp: float, t_exp: float, g0: float, tstop: float, bisect: bool = False) -> dict:
    """The job's time grid (s): tm the tran's largest step, ts the window end (a whole number of
    tm after g0), and the step guide from g0 on, a breakpoint every gd (tm / gd an integer, so a
    guide corner falls on ts: the window after the last corner is whole steps, decks/nldm_verify.sp
    says why).
      edge / enable / disable: tm = T_lim / TMAX_DIV, gd ~ min(RAMP_K x ramp, t_exp) / GUIDE_DIV;
      bisect (only Q's threshold crossing and end level count): tm = T_lim / TMAX_DIV_BISECT and no
        guide (its first corner past the window); the deck sets the window end per run from the
        last PWL corner, which moves with x."""
    if bisect:
        tm = lim["t_lim"] / TMAX_DIV_BISECT
        ts = _whole(g0, tstop, tm)
        return {"tm": tm, "ts": ts, "g0": 2 * ts, "gd": tm}
    tm = lim["t_lim"] / TMAX_DIV
    gd = tm / math.ceil(tm * GUIDE_DIV / min(RAMP_K * ramp, t_exp, tm * GUIDE_DIV) - 1e-9)
    return {"tm": tm, "ts": _whole(g0, tstop, tm), "g0": g0, "gd": gd}


END_FRACTION = 0.382      # of a step past a whole number of them: where every window ends


def _whole(t_from: float, tstop: float, tmax: float) -> float:
    """The window after t_from a whole number of steps and END_FRACTION of one: an end exactly on
    the step grid (verify.py's decks/nldm_verify.sp) still stopped trans with "timestep too small"
    at their final time here (sdfxtp_1 at ss_100C_1v60, 3 decks, measured)."""
    return t_from + tmax * (math.ceil((tstop - t_from) / tmax - 1e-9) + END_FRACTION)


def _out_thr(lib, edge: str) -> dict:
    return {"vo": lib.vdd * lib.thr[f"output_threshold_pct_{edge}"] / 100.0,
            "vl": lib.vdd * lib.thr[f"slew_lower_threshold_pct_{edge}"] / 100.0,
            "vh": lib.vdd * lib.thr[f"slew_upper_threshold_pct_{edge}"] / 100.0}


def _state(d: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in d.items()) or "-"


# --- sequences (flop / latch) -------------------------------------------------------------------

def ready(lib, s: Seq, lim: dict, iq: int, code: dict, q_settle: float = 0.0) -> tuple[Stim, float]:
    """Stim that stores IQ = iq with the clock inactive / latch closed and then puts `code` on the
    data pins; returns it and the time a phase after the last set-up edge.
      flop: op with the clock inactive and a code whose next state is iq (the master holds it),
            one clock pulse (the slave takes it; the pulse lasts a phase + q_settle, the time Q
            needs on its load), then `code`;
      latch: op open with a code whose data_in is iq (Q set at DC), close, then `code`."""
    P, rf = lim["phase"], _ramp(lib, lim["t_fast"], "rise")
    init = code if s.ns(code) == iq else s.init_code(code)
    idle = 1 - s.active
    t = P / 4
    if s.kind == "flop":
        st = Stim({s.clock: idle, **init})
        st.edge(s.clock, t, rf, s.active)
        st.edge(s.clock, t + P + q_settle, rf, idle)
        t += 2 * P + q_settle
    else:
        st = Stim({s.clock: s.active, **init})
        st.edge(s.clock, t, rf, idle)
        t += P
    if st.set_code(t, rf, init, code):
        t += P
    return st, t


def clock_q_jobs(lib, s: Seq, g: SGroup, pts: list, lim: dict) -> list[SJob]:
    """Every data code, Q held at the other value; the clock's active edge (flop) or the latch's
    opening edge at the point's transition; Q loaded by the point's load."""
    jobs = []
    ce = _edge(s.active)
    for code in s.codes():
        new = s.ns(code)
        q_new, q_old = s.q(new), s.q(1 - new)
        oe = _edge(q_new)
        for pt in pts:
            _, tr, cl = pt
            te = _t_exp(lib, lim, cl)
            st, t4 = ready(lib, s, lim, 1 - new, code, Q_SETTLE * te)
            rc = _ramp(lib, tr, ce)
            st.edge(s.clock, t4, rc, s.active)
            gr = grid(lim, rc, te, t4, t4 + rc + lim["phase"] + SETTLE_EXP * te)
            st.check((0.0, 0.0), gr["ts"], g.name)
            jobs.append(SJob("edge", oe, f"{_state(code)} Q={q_old}", pt, st,
                             {"cl": cl * lib.cap_F, **gr, "ta": t4 - lim["phase"] / 2, "tb": t4,
                              "te": gr["ts"] - gr["tm"], **_out_thr(lib, oe)},
                             {"before": q_old * lib.vdd, "after": q_new * lib.vdd, "in_pin": s.clock, "in_slot": -1,
                              "in_edge": ce}))
    return jobs


def _bracket(lib, tab: float, xam: float, xmn: float) -> dict:
    """The bisection's start: the table value +- (BRACKET_REL |table| + BRACKET_ABS), inside
    [xmn, xam]; the final resolution."""
    span = BRACKET_REL * abs(tab) * lib.time_s + BRACKET_ABS * tp_ratio(lib)
    t = tab * lib.time_s
    xh = min(t + span, xam)
    xl = max(t - span, xmn)
    if xl >= xh:
        xl = max(xh - 2 * span, xmn)
    return {"xa": xam, "xh": xh, "xl": xl, "xn": xmn, "sp": span, "rs": RESOLUTION * tp_ratio(lib)}


def constraint_jobs(lib, s: Seq, g: SGroup, table: str, pts: list, lim: dict) -> list[SJob]:
    """setup / hold of g.pin (constrained) against the clock's active edge (flop) or the latch's
    closing edge. rise_constraint: the constrained pin rises (pre 0 -> post 1)."""
    P = lim["phase"]
    setup = g.cls == "setup"
    pin = g.pin
    de = "rise" if table == "rise_constraint" else "fall"
    pre, post = (0, 1) if de == "rise" else (1, 0)
    ce = _edge(s.active) if s.kind == "flop" else _edge(1 - s.active)
    clk_after = s.active if s.kind == "flop" else 1 - s.active
    fc, fd = _frac(lib, ce), _frac(lib, de)
    jobs = []
    for side in s.sensitising(pin):
        c_pre, c_post = {**side, pin: pre}, {**side, pin: post}
        if s.kind == "flop":
            cap = s.ns(c_post) if setup else s.ns(c_pre)      # the value the edge must capture
            held = 1 - cap
        else:
            cap = s.ns(c_post) if setup else s.ns(c_pre)      # setup: Q follows to post; hold: Q keeps pre
            held = s.ns(c_pre)
        for pt in pts:
            _, rtr, ctr = pt
            rc, rd = _ramp(lib, rtr, ce), _ramp(lib, ctr, de)
            x_su = fc * rc + (1 - fd) * rd + P / 2     # data edge ends P/2 before the clock ramp starts
            x_ho = (1 - fc) * rc + fd * rd + P / 2     # data edge starts P/2 after the clock ramp ends
            if s.kind == "flop":
                st, t_ok = ready(lib, s, lim, 1 - cap, c_pre)
            else:
                st, t_ok = Stim({s.clock: s.active, **c_pre}), P / 4     # open from the op: Q = din(c_pre)
            t4 = t_ok + rd + P / 2                     # the earliest data edge starts at t_ok
            st.edge(s.clock, t4, rc, clk_after)
            tc = t4 + fc * rc
            st.edge(pin, tc - fd * rd, rd, post, -1 if setup else +1)
            xam, xmn = (x_su, -x_ho) if setup else (x_ho, -x_su)
            gr = grid(lim, min(rc, rd), _t_exp(lib, lim, LOAD_F / lib.cap_F), t_ok, t4 + rc + rd + 1.5 * P,
                      bisect=True)
            st.check((xmn, xam), gr["ts"], g.name)
            tab = V.interpolate(g.tables[table], rtr, ctr)
            glitch = s.kind == "latch" and not setup
            q_end = s.q(cap)
            jobs.append(SJob("bisect", table, f"{_state(side)}", pt, st,
                             {**gr, **last_corners(st), "ta": t4 - P / 2, "tb": t4, "te": gr["ts"] - 2 * gr["tm"],
                              "qx": q_end * lib.vdd, "vo": _out_thr(lib, _edge(q_end))["vo"], "tr": tc,
                              "dm": -1.0 if (s.kind == "latch" and setup) else 0.0, **_bracket(lib, tab, xam, xmn)},
                             {"before": s.q(held) * lib.vdd, "pass": "glitch" if glitch else "delay", "table": tab,
                              # the latch's setup reference has followed D before it closes
                              "settled": {"qra": None, "qrb": q_end * lib.vdd} if (s.kind == "latch" and setup)
                              else None}))
    return jobs


def pulse_jobs(lib, s: Seq, g: SGroup, table: str, pts: list, lim: dict) -> list[SJob]:
    """min_pulse_width: rise_constraint a high pulse, fall_constraint a low one, of width x between
    the two threshold crossings; pass: Q ends at the value the pulse stores. A pulse of the active
    level (flop: the slave takes the master's value and must keep it; latch: open) starts from
    ready(); a pulse of the idle level (flop: the master must load the new value before the
    clock returns) starts with the clock active and Q = !d, then the data code changes."""
    P, rf = lim["phase"], _ramp(lib, lim["t_fast"], "rise")
    level = 1 if table == "rise_constraint" else 0          # the pulse's level
    e1, e2 = _edge(level), _edge(1 - level)
    jobs = []
    for d in (0, 1):
        code = next(c for c in s.codes() if s.ns(c) == d)
        for pt in pts:
            _, tr, _ = pt
            R1, R2 = _ramp(lib, tr, e1), _ramp(lib, tr, e2)
            if level == s.active:
                st, t4 = ready(lib, s, lim, 1 - d, code)
            else:
                if s.kind != "flop":
                    raise ValueError(f"{g.name}: a pulse of the latch's closed level is not verified")
                init = s.init_code(code)
                st = Stim({s.clock: 1 - s.active, **init})
                st.edge(s.clock, P / 4, rf, s.active)           # Q = ns(init) = !d; master closed
                st.set_code(P / 4 + P, rf, init, code)
                t4 = P / 4 + 2 * P
            st.edge(s.clock, t4, R1, level)
            t1 = t4 + _frac(lib, e1) * R1
            st.edge(s.clock, t1 - _frac(lib, e2) * R2, R2, 1 - level, +1)
            xam, xmn = max(R1, R2) + P / 2, 0.0
            gr = grid(lim, min(R1, R2), _t_exp(lib, lim, LOAD_F / lib.cap_F), t4, t1 + xam + R2 + P, bisect=True)
            st.check((xmn, xam), gr["ts"], g.name, clip=s.clock)
            tab = V.interpolate(g.tables[table], tr, 0.0)
            jobs.append(SJob("bisect", table, f"{_state(code)}", pt, st,
                             {**gr, **last_corners(st), "ta": t4 - P / 2, "tb": t4, "te": gr["ts"] - 2 * gr["tm"],
                              "qx": s.q(d) * lib.vdd, "vo": 0.0, "tr": 0.0, "dm": 0.0,
                              **_bracket(lib, tab, xam, xmn)},
                             {"before": s.q(1 - d) * lib.vdd, "pass": "end", "table": tab,
                              "clip": s.clock}))
    return jobs


# --- tri-state ----------------------------------------------------------------------------------

def tristate_of(sc: SCell) -> tuple[str, str, str]:
    o = next(o for o in sc.outputs if sc.three_state.get(o))
    return o, sc.functions[o], sc.three_state[o]


def tristate_states(sc: SCell, pin: str, enable: bool) -> list[tuple[dict, int, int, int]]:
    """(side code, pin level before, after, driven value of the output) for every code of the other
    inputs under which `pin` switches the output between driven and released."""
    o, f, e = tristate_of(sc)
    side = [p for p in sc.inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        s = dict(zip(side, bits))
        e0, e1 = _ev(e, {**s, pin: 0}), _ev(e, {**s, pin: 1})
        if e0 == e1:
            continue
        on = 0 if e0 == 0 else 1            # the pin level that drives the output
        pre, post = (1 - on, on) if enable else (on, 1 - on)
        out.append((s, pre, post, _ev(f, {**s, pin: on})))
    return out


def tristate_jobs(lib, sc: SCell, g: SGroup, pts: list, lim: dict, enable: bool) -> list[SJob]:
    """Z pulled through R_PULL to the rail opposite its driven value; the enable pin makes one
    edge from the DC point of its pre-edge code."""
    P = lim["phase"]
    jobs = []
    for side, pre, post, val in tristate_states(sc, g.related_pin, enable):
        ie = _edge(post)
        oe = _edge(val) if enable else _edge(1 - val)       # disable: cell_rise is 0 -> Z
        for pt in pts:
            _, tr, cl = pt
            r = _ramp(lib, tr, ie)
            st = Stim({g.related_pin: pre, **side})
            t0 = P / 4
            st.edge(g.related_pin, t0, r, post)
            te = _t_exp(lib, lim, cl)
            gr = grid(lim, r, te, t0, t0 + r + P + (SETTLE_EXP * te if enable else 0.0))
            st.check((0.0, 0.0), gr["ts"], g.name)
            hold = (val + (DISABLE_HOLD if val == 0 else -DISABLE_HOLD)) * lib.vdd
            scal = {"cl": cl * lib.cap_F, **gr, "te": gr["ts"] - gr["tm"],
                    "lp": (1 - val) * lib.vdd if enable else hold}
            if enable:
                scal |= {"lq": post * lib.vdd, "fo": lib.thr[f"output_threshold_pct_{oe}"] / 100.0,
                         "fl": lib.thr[f"slew_lower_threshold_pct_{oe}"] / 100.0,
                         "fh": lib.thr[f"slew_upper_threshold_pct_{oe}"] / 100.0}
            else:
                scal |= {"fi": DISABLE_FRAC}
            jobs.append(SJob("enable" if enable else "disable", oe, _state(side), pt, st, scal,
                             {"driven": val * lib.vdd, "pulled": (1 - val) * lib.vdd, "in_pin": g.related_pin,
                              "in_slot": 0, "in_edge": ie}))
    return jobs


# --- points -------------------------------------------------------------------------------------

def points_2d(g: SGroup, tables: dict, kinds, n_random: int, key: str, per_axis: int | None) -> list:
    """verify.points over the union of the tables' axes."""
    shim = V.Group(g.related_pin, g.pin, g.sense, g.timing_type,
                   {t: tab for t, tab in zip(DELAY_TABLES, tables.values())})
    return V.points(shim, kinds, n_random, key, per_axis)


def points_1d(tab: V.Table, kinds, n_random: int, key: str, per_axis: int | None = None) -> list:
    """verify.points' rule on one axis: index values, geometric midpoints, log-uniform random."""
    i1, out, seen = tab.index_1, [], set()

    def add(kind, x):
        x = V._r6(x)
        if x not in seen:
            seen.add(x)
            out.append((kind, x, 0.0))
    sel = V._pick(len(i1), per_axis)
    if "index" in kinds:
        for i in sel:
            add("index", i1[i])
    if "mid" in kinds and len(i1) > 1:
        for i in sorted({min(i, len(i1) - 2) for i in sel}):
            add("mid", math.sqrt(i1[i] * i1[i + 1]))
    if "random" in kinds and n_random:
        u = np.random.default_rng([V.SEED, zlib.crc32(key.encode())]).random(n_random)
        lo, hi = math.log(min(i1)), math.log(max(i1))
        for a in u:
            add("random", math.exp(lo + a * (hi - lo)))
    return out


# --- decks --------------------------------------------------------------------------------------

_PART = {"edge": "vseq_edge", "enable": "vseq_enable", "disable": "vseq_disable", "bisect": "vseq_bisect"}
_MEAS = {"edge": ("qa", "qb", "qe", "tco", "tcl", "tch"), "enable": ("zpost", "zpre", "ze", "tco", "tcl", "tch"),
         "disable": ("zpre", "ipre", "iend", "nwin", "tdi"),
         "bisect": ("con", "cfl", "dref", "nexp", "ntran", "qra", "qrb")}
_GRID = ("ts", "tm", "g0", "gd")
_SCALARS = {"edge": _GRID + ("cl", "ta", "tb", "te", "vo", "vl", "vh"),
            "enable": _GRID + ("cl", "te", "lp", "lq", "fo", "fl", "fh"),
            "disable": _GRID + ("cl", "lp", "fi"),
            "bisect": _GRID + ("ta", "tb", "te", "qx", "vo", "tr", "dm", "xa", "xh", "xl", "xn", "sp", "rs", "lc", "mb",
                               "mm")}
_LETS = ("x", "ok", "dl", "cl", "tstop", "tmax", "tsa", "tsb", "tse", "vo", "vl", "vh", "lp", "lq", "zp", "z0",
         "zlo", "zhi", "i0", "ith", "st", "it", "nex", "ntr", "lofail", "lim", "dr", "qra", "qrb", "xam", "xlo", "xhi",
         "xmn", "sp", "res", "qx", "tr0", "dmul", "k1", "k2", "tk", "vk", "gq", "gp", "gs", "t1", "done", "nw", "ng",
         "ie", "tl", "tmv", "g0")


def _n(x: float) -> str:
    return f"{x:.9g}"


def _vec(xs) -> str:
    """compose values: one trailing pad value (ngspice makes a one-value `compose` a scalar, which
    cannot be indexed); negative values in parentheses (measured: `values -1 -1 -1 0` is the
    expression -1-1-1 and 0, two values)."""
    return " ".join([f"({_n(x)})" if x < 0 else _n(x) for x in xs] + ["0"])


def _slots(jobs: list[SJob], pins: list[str]) -> dict[str, list[list[tuple]]]:
    """Per pin, per job: its slots padded to the deck's count (pad edges lie past the window)."""
    out = {}
    for p in pins:
        n = max(1, max(len(j.stim.slots.get(p, [])) for j in jobs))
        rows = []
        for j in jobs:
            sl = list(j.stim.slots.get(p, []))
            last = sl[-1][2] if sl else j.stim.l0[p]
            ts = j.sc["ts"]
            sl += [(ts * (2 + k), ts * 0.1, last, 0) for k in range(n - len(sl))]
            rows.append(sl)
        out[p] = rows
    return out


def _pwl_cards(pins: list[str], nslots: dict[str, int], clip: str | None) -> str:
    parts = []
    for p in pins:
        q, n = p.lower(), nslots[p]
        parts.append(cards("vseq_pwl_pin", [{"pin": q, "n": 2 + 4 * n}]))
        parts.append(cards("vseq_pwl_slot", [{"pin": q, "s": s, "i_p": 4 * s - 3, "i_t": 4 * s - 2, "i_b": 4 * s - 1,
                                              "i_e": 4 * s, "i_l": 4 * s + 1} for s in range(1, n + 1)]))
        if p == clip:
            if n < 2:
                raise ValueError(f"pulse pin {p} has {n} slot(s)")
            a, b = 4 * (n - 1), 4 * n       # base indices + 1 of the last two slots' time fields
            parts.append(cards("vseq_pwl_clip", [{"pin": q, "a_t": a - 2, "a_b": a - 1, "a_e": a, "a_l": a + 1,
                                                  "b_t": b - 2, "b_b": b - 1, "b_e": b, "b_l": b + 1}]))
        parts.append(cards("vseq_pwl_alter", [{"pin": q}]))
    return "\n".join(parts)


def make_decks(lib, c, sc: SCell, g: SGroup, jobs: list[SJob], what: str) -> tuple[list[Deck], list[slice]]:
    """Decks of one group and table kind: jobs in order, JOBS_PER_DECK[mode] each."""
    mode = jobs[0].mode
    assert all(j.mode == mode for j in jobs)
    per = JOBS_PER_DECK[mode]
    k = max(1, math.ceil(len(jobs) / per))
    size = math.ceil(len(jobs) / k)
    decks, slices = [], []
    out = g.pin if g.cls != "setup" and g.cls != "hold" and g.cls != "min_pulse_width" else _seq_out(sc)
    out_node = f"out_{out.lower()}"
    pins = list(c.inputs)
    clip = jobs[0].checks.get("clip")
    for i0 in range(0, len(jobs), size):
        chunk = jobs[i0:i0 + size]
        sl = _slots(chunk, pins)
        nslots = {p: len(sl[p][0]) for p in pins}
        if clip and any(len(j.stim.slots.get(clip, [])) != nslots[clip] for j in chunk):
            raise ValueError(f"{what}: the pulse pin {clip} has a different slot count across jobs")
        tables = []
        for p in pins:
            q = p.lower()
            tables.append({"name": f"l0_{q}", "values": _vec(j.stim.l0[p] * lib.vdd for j in chunk)})
            for s in range(nslots[p]):
                for f, idx, scale in (("t", 0, 1.0), ("r", 1, 1.0), ("l", 2, lib.vdd), ("m", 3, 1.0)):
                    tables.append({"name": f"{f}{s + 1}_{q}", "values": _vec(row[s][idx] * scale for row in sl[p])})
        for name in _SCALARS[mode]:
            tables.append({"name": f"jv_{name}", "values": _vec(j.sc[name] for j in chunk)})
        body = cards(_PART[mode], [{
            "pwl": _pwl_cards(pins, nslots, clip), "guide": cards("vseq_guide", [{}]), "out": out_node, "what": what, "nmax": NMAX,
            "degrade": _n(1.0 + DEGRADE), "band": _n(END_BAND), "glitch": _n(GLITCH), "grow": GROW, "ngrow": NGROW,
            "te": g.related_pin.lower(),
            "pass": cards(f"vseq_pass_{chunk[0].checks.get('pass', 'end')}",
                          [{"out": out_node, "band": _n(END_BAND), "glitch": _n(GLITCH)}])}])
        pull = cards("vseq_pull", [{"rpull": _n(r_pull(lib) if mode == "enable" else HOLD_OHM)}]) \
            if mode in ("enable", "disable") else ""
        others = [o for o in c.outputs if o != out]
        name = f"seq_verify/{c.name}/{lib.corner}/{what}/jobs{i0 + 1}-{i0 + len(chunk)}of{len(jobs)}"
        decks.append(make_deck(
            name, "seq_verify", lib.corner, what=what, cell=c.name, netlist_name=NETLIST, njobs=len(chunk),
            out_node=out_node, meas=" ".join(_MEAS[mode]), options=OPTIONS, netlist=c.netlist(NETLIST).deck_text,
            sources=cards("vseq_src", [{"pin": p.lower(), "node": f"in_{p.lower()}"} for p in pins]),
            ports=c.instance_nodes(), cload=_n(LOAD_F),
            pull_note=("and R_PULL to the source Vpull (the rail opposite the driven value, per job)."
                       if mode == "enable" else "and 1 mOhm to the source Vpull, which holds Z 10 % of Vdd "
                       "off its driven level toward the other rail (per job)." if mode == "disable" else "(no pull)."),
            pull=pull, other_loads=cards("vseq_cap", [{"name": f"o_{o.lower()}", "node": f"out_{o.lower()}",
                                                       "value": _n(LOAD_F)} for o in others]),
            tables=cards("vseq_vec", tables), lets=cards("vseq_let", [{"name": n} for n in _LETS]), body=body))
        slices.append(slice(i0, i0 + len(chunk)))
    return decks, slices


def _seq_out(sc: SCell) -> str:
    return seq_of(sc).out


# --- results ------------------------------------------------------------------------------------

def _in_threshold(lib, job: SJob) -> float:
    """The measured input's threshold time (s), from the slot values as the deck has them."""
    t, r, _, _ = job.stim.slots[job.checks["in_pin"]][job.checks["in_slot"]]
    t, r = float(_n(t)), float(_n(r))
    return t + _frac(lib, job.checks["in_edge"]) * r


def measure(lib, deck: Deck, jobs: list[SJob], res: dict) -> list[dict]:
    """Per job: {"values": {table: value in library units}, ...} after the checks of its mode."""
    m = res["meas"]
    mode = jobs[0].mode
    for k in _MEAS[mode]:
        if len(m.get(k, [])) != len(jobs):
            raise SimError(deck, f"expected {len(jobs)} values of {k}, got {len(m.get(k, []))}")
    out = []
    vdd, ts = lib.vdd, lib.time_s
    for n, job in enumerate(jobs):
        g = {k: m[k][n] for k in _MEAS[mode]}
        where = f"job {n} ({job.state}, point {job.point[1:]})"
        vals = {}
        if mode == "edge":
            for a in ("qa", "qb"):
                if abs(g[a] - job.checks["before"]) > SETTLED * vdd:
                    raise SimError(deck, f"{where}: Q = {g[a]:.4g} V before the measured edge, not within "
                                         f"{SETTLED:.0%} of Vdd of {job.checks['before']:.3g} V (not settled)")
            if abs(g["qe"] - job.checks["after"]) > END_FRAC * vdd:
                raise SimError(deck, f"{where}: Q ends at {g['qe']:.4g} V, not within {END_FRAC:.0%} of Vdd of "
                                     f"{job.checks['after']:.3g} V: the window is too short")
            oe = job.table
            vals[f"cell_{oe}"] = (g["tco"] - _in_threshold(lib, job)) / ts
            vals[f"{oe}_transition"] = abs(g["tch"] - g["tcl"]) / lib.derate / ts
        elif mode == "enable":
            for a, want in (("zpre", "pulled"), ("zpost", "driven")):
                if abs(g[a] - job.checks[want]) > 0.05 * vdd:
                    raise SimError(deck, f"{where}: Z = {g[a]:.4g} V {'pulled' if a == 'zpre' else 'driven'} at DC, "
                                         f"not within 5 % of Vdd of {job.checks[want]:.3g} V")
            if abs(g["ze"] - g["zpost"]) > END_FRAC * abs(g["zpost"] - g["zpre"]):
                raise SimError(deck, f"{where}: Z ends at {g['ze']:.4g} V, not within {END_FRAC:.0%} of its swing "
                                     f"of {g['zpost']:.4g} V: the window is too short")
            oe = job.table
            vals[f"cell_{oe}"] = (g["tco"] - _in_threshold(lib, job)) / ts
            vals[f"{oe}_transition"] = abs(g["tch"] - g["tcl"]) / lib.derate / ts
        elif mode == "disable":
            # held DISABLE_HOLD x Vdd off its level, the driver must carry at least what R_PULL would
            # there (the pull is ~100 x its on-resistance): a smaller current is no driven output
            if abs(g["ipre"]) < DISABLE_HOLD * vdd / r_pull(lib):
                raise SimError(deck, f"{where}: the pre-edge driver current {g['ipre']:.4g} A is below "
                                     f"{DISABLE_HOLD:.0%} of Vdd / R_PULL: Z is not driven")
            vals[f"cell_{job.table}"] = (g["tdi"] - _in_threshold(lib, job)) / ts
        else:
            want = job.checks.get("settled") or {"qra": job.checks["before"], "qrb": job.checks["before"]}
            for a in ("qra", "qrb"):
                if want[a] is not None and abs(g[a] - want[a]) > SETTLED * vdd:
                    raise SimError(deck, f"{where}: Q = {g[a]:.4g} V before the measured edge (reference run), not "
                                         f"within {SETTLED:.0%} of Vdd of {want[a]:.3g} V (not settled)")
            vals[job.table] = g["con"] / ts
        out.append({"values": vals, "raw": g})
    return out


def judge_points(lib, sc: SCell, g: SGroup, cls: str, jobs: list[SJob], got: list[dict], decks: list[str]) -> list[dict]:
    """One record per (table, point): the worst (largest) state vs the table interpolated as
    OpenSTA does (verify.interpolate; verify.judge)."""
    by: dict[tuple, list] = {}
    for job, r, dk in zip(jobs, got, decks):
        for t, v in r["values"].items():
            by.setdefault((t, job.point), []).append({"value": v, "state": job.state, "deck": dk, **{
                k: r["raw"][k] for k in ("nexp", "ntran", "dref") if k in r["raw"]}})
    recs = []
    axes = _CONSTRAINT_AXES if cls in ("setup", "hold") else ("related_pin_transition",) \
        if cls == "min_pulse_width" else V._AXES
    for (t, pt), vals in by.items():
        if t not in g.tables:
            continue
        kind, x, y = pt
        tab = V.interpolate(g.tables[t], x, y)
        j = V.judge(tab, [(v["value"], False) for v in vals], lib.time_s)
        w = vals[j.pop("worst")]
        recs.append({"cell": sc.name, "arc": g.name, "class": cls, "tbl": t, "kind": kind,
                     "x": x, "y": y if len(axes) > 1 else None, "axes": list(axes), "state": w["state"],
                     "deck": w["deck"], **j, "states": vals})
    return recs


def summarise(recs: list[dict]) -> dict:
    """verify.summarise's figures (worst scaled %, worst relative % where 5 % governs, worst ps)
    with the point named by its own axes."""
    if not recs:                # nothing judged is not a pass (a gate that cannot run fails)
        return {"n_points": 0, "n_over": 0, "met": False}
    keep = ("cell", "arc", "tbl", "kind", "x", "y", "state", "deck", "table", "sim")
    n_over = sum(r["over"] for r in recs)
    out = {"n_points": len(recs), "n_over": n_over, "met": n_over == 0}
    ws = max(recs, key=lambda r: abs(r["scaled_pct"]))
    out |= {"worst_scaled_pct": round(ws["scaled_pct"], 3), "worst_at": {k: ws[k] for k in keep}}
    rel = [r for r in recs if r["rel_governs"]]
    if rel:
        wr = max(rel, key=lambda r: abs(r["rel_pct"]))
        out |= {"worst_rel_pct": round(wr["rel_pct"], 3), "worst_rel_at": {k: wr[k] for k in keep}}
    wa = max(recs, key=lambda r: abs(r["err_ps"]))
    out |= {"worst_abs_ps": round(wa["err_ps"], 3), "worst_abs_at": {k: wa[k] for k in keep}}
    return out


# --- structure ----------------------------------------------------------------------------------

def expected_groups(sc: SCell) -> list[tuple[str, str, str, tuple[str, ...]]]:
    """(pin, related_pin, timing_type, tables) the written functions call for."""
    out = []
    if sc.kind in ("flop", "latch"):
        s = seq_of(sc)
        if sc.kind == "flop":
            out.append((s.out, s.clock, "rising_edge" if s.active else "falling_edge", DELAY_TABLES))
            cons = "rising" if s.active else "falling"
            mpw = CONSTRAINT_TABLES
        else:
            out.append((s.out, s.clock, "rising_edge" if s.active else "falling_edge", DELAY_TABLES))
            for p in s.data:
                out.append((s.out, p, "combinational", DELAY_TABLES))
            cons = "falling" if s.active else "rising"
            mpw = ("rise_constraint",) if s.active else ("fall_constraint",)
        for p in s.data:
            if s.sensitising(p):
                out += [(p, s.clock, f"setup_{cons}", CONSTRAINT_TABLES), (p, s.clock, f"hold_{cons}", CONSTRAINT_TABLES)]
        out.append((s.clock, s.clock, "min_pulse_width", mpw))
    elif sc.kind == "tristate":
        o, f, e = tristate_of(sc)
        for p in sorted(_vars_of(f)):
            out.append((o, p, "combinational", DELAY_TABLES))
        for p in sorted(_vars_of(e)):
            out.append((o, p, "three_state_enable", DELAY_TABLES))
            out.append((o, p, "three_state_disable", ("cell_rise", "cell_fall")))
    return out


def structure(sc: SCell) -> list[str]:
    out = []
    have = {(g.pin, g.related_pin, g.timing_type): g for g in sc.groups}
    for pin, rel, tt, tabs in expected_groups(sc):
        g = have.get((pin, rel, tt))
        if g is None:
            out.append(f"{rel}->{pin}:{tt}: no timing group")
            continue
        miss = [t for t in tabs if t not in g.tables]
        if miss:
            out.append(f"{g.name}: no {', '.join(miss)} table")
    for g in sc.groups:
        if g.cls is None:
            out.append(f"{g.name}: timing_type {g.timing_type} is not verified here")
        if g.cls == "clock_q" and g.sense not in ("non_unate", ""):
            out.append(f"{g.name}: timing_sense {g.sense}, the written ff/latch makes it non_unate")
        if g.cls in ("three_state_enable", "three_state_disable") and sc.kind == "tristate":
            sts = tristate_states(sc, g.related_pin, g.cls == "three_state_enable")
            if sts:
                want = "positive_unate" if _edge(sts[0][2]) == "rise" else "negative_unate"
                if g.sense and g.sense != want:
                    out.append(f"{g.name}: timing_sense {g.sense}; {g.related_pin}'s {_edge(sts[0][2])} edge "
                               f"{'enables' if g.cls == 'three_state_enable' else 'disables'} the output: {want}")
        if g.cls == "three_state_disable":
            extra = [t for t in ("rise_transition", "fall_transition") if t in g.tables]
            if extra:
                out.append(f"{g.name}: {', '.join(extra)} table(s): a released output has no driven transition")
    return out


# --- plans --------------------------------------------------------------------------------------

def _key(c, g: SGroup, table: str = "") -> str:
    return f"{c.short}/{g.related_pin}/{g.pin}/{g.timing_type}" + (f"/{table}" if table else "")


def plan_group(lib, sc: SCell, g: SGroup, kinds, n_random: int, per_axis: int | None) -> list[dict]:
    """The jobs and decks of one timing group: [{"cls", "jobs", "decks", "slices"} or the
    verify.py combinational pieces]."""
    c = _cell(sc.name)
    cls = g.cls
    lim = limits(lib, sc, g)
    out = []
    if cls == "combinational":
        lc = V.LibCell(sc.name, False, list(sc.inputs), {g.pin: transparent_function(sc)},
                       dict(sc.max_transition), dict(sc.max_capacitance))
        vg = V.Group(g.related_pin, g.pin, g.sense, "combinational", {t: g.tables[t] for t in DELAY_TABLES if t in g.tables})
        lc.groups = [vg]
        jobs = V.jobs_of(lib.lib, lc, vg, kinds, n_random, per_axis)
        if not jobs:
            raise ValueError(f"{sc.name} {g.name}: no sensitising state of {lc.functions[g.pin]}")
        return [{"cls": cls, "verify": (lc, vg, jobs), "decks": [j.deck for j in jobs]}]
    if cls in _LOADED:
        tabs = {t: g.tables[t] for t in DELAY_TABLES if t in g.tables}
        pts = points_2d(g, tabs, kinds, n_random, _key(c, g), per_axis)
        if cls == "clock_q":
            jobs = clock_q_jobs(lib, seq_of(sc), g, pts, lim)
        else:
            jobs = tristate_jobs(lib, sc, g, pts, lim, cls == "three_state_enable")
        what = f"{g.name}"
        decks, slices = make_decks(lib, c, sc, g, jobs, what)
        return [{"cls": cls, "jobs": jobs, "decks": decks, "slices": slices}]
    s = seq_of(sc)
    for t in CONSTRAINT_TABLES:
        if t not in g.tables:
            continue
        if cls == "min_pulse_width":
            level = 1 if t == "rise_constraint" else 0
            if sc.kind == "latch" and level != s.active:
                continue                       # structure() says what is missing; nothing to simulate
            pts = points_1d(g.tables[t], kinds, n_random, _key(c, g, t), per_axis)
            jobs = pulse_jobs(lib, s, g, t, pts, lim)
        else:
            pts = points_2d(g, {t: g.tables[t]}, kinds, n_random, _key(c, g, t), per_axis)
            jobs = constraint_jobs(lib, s, g, t, pts, lim)
        if not jobs:
            continue
        decks, slices = make_decks(lib, c, sc, g, jobs, f"{g.name}/{t}")
        out.append({"cls": cls, "jobs": jobs, "decks": decks, "slices": slices})
    return out


def run(lib_path, cells=None, corner: str | None = None, points: tuple = POINT_KINDS, classes=CLASSES,
        groups=None, n_random: int = N_RANDOM, per_axis: int | None = None,
        records: Path | None | bool = None, quiet: bool = False) -> dict:
    """Verify the sequential and tri-state timing groups of `cells` (default: every such cell) of
    one Liberty file. classes / groups ("REL->PIN:timing_type") only select. Returns
    {"classes": {class: summary}, "tables": {class: {table: summary}}, "cells", "skipped",
    "structure", "over", "met", "_records", ...}; a failed simulation raises SimError."""
    lib = read(lib_path)
    if corner is not None and corner != lib.corner:
        raise ValueError(f"{lib_path}: written for {lib.corner}, not {corner}")
    want = None if cells is None else {_cell(c).name for c in cells}
    if want is not None and not want <= set(lib.cells):
        raise ValueError(f"{lib_path}: no cell {sorted(want - set(lib.cells))}")
    plans, skipped, struct = [], {}, []
    for sc in lib.cells.values():
        if want is not None and sc.name not in want:
            continue
        if sc.kind == "combinational":
            if want is not None:
                skipped[sc.name] = "combinational: recapo.liberty.verify verifies it"
            continue
        if sc.dont_use or not sc.groups:
            skipped[sc.name] = ("dont_use" if sc.dont_use else "no timing groups") + \
                " in the Liberty: not functional at this corner, nothing to verify"
            continue
        struct += [f"{sc.name}: {x}" for x in structure(sc)]
        for g in sc.groups:
            if g.cls not in classes or (groups is not None and g.name not in groups):
                continue
            for p in plan_group(lib, sc, g, points, n_random, per_axis):
                plans.append((sc, g, p))
    decks = [d for _, _, p in plans for d in p["decks"]]
    if not quiet:
        n = sum(len(p.get("jobs", [])) for _, _, p in plans)
        print(f"[verify_seq] {shown(lib.path)} ({lib.corner}): {len(plans)} plans, {len(decks)} decks, {n} "
              f"sequential jobs", file=sys.stderr)
    results = iter(run_all(decks, quiet=quiet))
    recs_all, cells_out = [], {}
    for sc, g, p in plans:
        if "verify" in p:
            lc, vg, vjobs = p["verify"]
            meas = [V.measure(lib.lib, j, next(results)) for j in vjobs]
            recs = []
            for r in V.compare(lib.lib, lc, vg, vjobs, meas):
                recs.append({"cell": sc.name, "arc": g.name, "class": "combinational", "tbl": r["class"],
                             "kind": r["kind"], "x": r["transition"], "y": r["load"], "axes": list(V._AXES),
                             **{k: r[k] for k in ("state", "deck", "table", "sim", "err", "err_ps", "rel_pct",
                                                  "scaled_pct", "rel_governs", "bound_ps", "over", "wrong_direction",
                                                  "states")}})
            dks = [j.deck.hash[:12] for j in vjobs]
        else:
            got, names = [], []
            for d, sl in zip(p["decks"], p["slices"]):
                res = next(results)
                got += measure(lib, d, p["jobs"][sl], res)
                names += [d.hash[:12]] * (sl.stop - sl.start)
            recs = judge_points(lib, sc, g, p["cls"], p["jobs"], got, names)
            dks = [d.hash[:12] for d in p["decks"]]
        recs_all += recs
        co = cells_out.setdefault(sc.name, {"groups": {}})
        gr = co["groups"].setdefault(g.name, {"class": p["cls"], "decks": [], "tables": {}})
        gr["decks"] += dks
        for t in sorted({r["tbl"] for r in recs}):
            gr["tables"][t] = summarise([r for r in recs if r["tbl"] == t])
    for name, co in cells_out.items():
        co["classes"] = {k: summarise([r for r in recs_all if r["cell"] == name and r["class"] == k])
                         for k in classes if any(r["cell"] == name and r["class"] == k for r in recs_all)}
    present = [k for k in classes if any(r["class"] == k for r in recs_all)]
    out = {"library": shown(lib.path), "library_sha12": lib.sha12, "corner": lib.corner,
           "units": {"time": lib.time_unit, "capacitance": f"{lib.cap_F:g}F",
                     "errors": "ps; % of the simulated value (rel); % of max(|sim|, 40 ps) (scaled)"},
           "bound": f"|table - sim| <= max({V.REL:.0%} of |sim|, {V.ABS_S * 1e12:g} ps)",
           "r_pull_ohm": r_pull(lib), "tp_ratio": tp_ratio(lib),
           "points": {"kinds": list(points), "n_random": n_random if "random" in points else 0, "seed": V.SEED,
                      "per_axis": per_axis},
           "classes": {k: summarise([r for r in recs_all if r["class"] == k]) for k in present},
           "tables": {k: {t: summarise([r for r in recs_all if r["class"] == k and r["tbl"] == t])
                          for t in sorted({r["tbl"] for r in recs_all if r["class"] == k})} for k in present},
           "cells": cells_out, "skipped": skipped, "structure": struct,
           "over": [{k: v for k, v in r.items() if k != "states"} for r in recs_all if r["over"]]}
    out["met"] = all(s["met"] for s in out["classes"].values()) and not struct
    if records is not False:
        sel = json.dumps([sorted(want or []), sorted(groups or []), list(points), n_random, per_axis, list(classes)])
        tag = hashlib.sha256(sel.encode()).hexdigest()[:8]
        folder = Path(records) if records else work_dir() / "results" / "verify_seq" / f"{lib.path.stem}_{lib.sha12}"
        path = folder / f"records_{tag}.json"
        atomic.write_json(path, {"library": str(lib.path), "corner": lib.corner, "selection": json.loads(sel),
                                 "records": recs_all})
        out["records"] = str(path)
    out["_records"] = recs_all
    return out


# --- report and CLI -----------------------------------------------------------------------------

def figure(cls: str, corner: str) -> str:
    return f"verify.{cls}.{corner}"


def report(results: list[dict], ci: bool = False) -> dict:
    rep = {"stage": "verify_seq", "subset": "ci (CI_SUBSET)" if ci else "default (every sequential and tri-state cell)",
           "goal": "per arc class and corner: every point within max(5 %, 2 ps) of the worst state",
           "method": "decks/seq_verify.sp (recapo.liberty.verify_seq): worst (max) state per point vs the table "
                     "interpolated as OpenSTA does; points: index, geometric midpoints, log-uniform random",
           "units": "errors in ps and in % of the simulated value; axes in the library's units",
           "seed": V.SEED, "corners": {}}
    for r in results:
        rep["corners"][r["corner"]] = {
            "library": r["library"], "library_sha12": r["library_sha12"], "points": r["points"],
            "r_pull_ohm": r["r_pull_ohm"], "classes": r["classes"], "tables": r["tables"],
            "cells": {c: {"classes": {k: {a: s[a] for a in ("n_points", "n_over", "worst_scaled_pct", "worst_abs_ps")
                                          if a in s} | ({"deck": s["worst_at"]["deck"]} if s["n_points"] else {})
                                      for k, s in v["classes"].items()},
                          "n_decks": sum(len(g["decks"]) for g in v["groups"].values())}
                      for c, v in r["cells"].items()},
            "skipped": r["skipped"], "structure": r["structure"]}
    return rep


def _short(name: str) -> str:
    return name.removeprefix("sky130_fd_sc_hd__")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ci, gate = "--ci" in argv, "--gate" in argv
    libs = [a for a in argv if not a.startswith("--")]
    if not libs:
        print("usage: python -m recapo.liberty.verify_seq [--ci] [--gate] <library.lib> ...", file=sys.stderr)
        return 2
    results = []
    try:
        for p in libs:
            if ci:
                lib = read(p)
                if lib.corner != CI_SUBSET["corner"]:
                    continue
                missing = [c for c in CI_SUBSET["cells"] if c not in lib.cells]
                if missing:     # a subset cell the library lacks is a check that cannot run
                    raise ValueError(f"{p}: no {', '.join(missing)} of the CI subset")
                results.append(run(p, cells=list(CI_SUBSET["cells"]),
                                   points=CI_SUBSET["points"], n_random=CI_SUBSET["n_random"],
                                   per_axis=CI_SUBSET["per_axis"]))
            else:
                results.append(run(p))
    except (SimError, ValueError) as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    if not results:
        print(f"no library at the CI corner {CI_SUBSET['corner']} given", file=sys.stderr)
        return 2
    rc = 0
    for r in results:
        for k, s in r["classes"].items():
            fig = figure(k, r["corner"])
            if not s["n_points"]:
                print(f"{fig}: no point judged", file=sys.stderr)
                continue
            at = s["worst_at"]
            ax = f"({at['x']:g}" + (f", {at['y']:g})" if at["y"] is not None else ")")
            msg = (f"{s['n_over']} of {s['n_points']} points over max(5 %, 2 ps); worst {s['worst_scaled_pct']:+.2f} % "
                   f"of max(|sim|, 40 ps) ({_short(at['cell'])} {at['arc']} {at['tbl']} at {ax} "
                   f"{r['units']['time']}, {at['state']}) [{at['deck']}]; worst {s['worst_abs_ps']:+.2f} ps "
                   f"[{s['worst_abs_at']['deck']}]")
            print(f"{fig}: {msg}")
        for line in (V.gate_misses(r) if gate else []):
            print(f"FAILED {line}", file=sys.stderr)
            rc = 1
        for c, why in r["skipped"].items():
            print(f"{_short(c)} {r['corner']}: skipped ({why})")
        for s in r["structure"]:
            print(f"FAILED structure {r['corner']}: {s}", file=sys.stderr)
            rc = 1
    out = reports_dir()
    atomic.write_json(out / "verify_seq.json", report(results, ci), sig=6)
    print(f"wrote {shown(out / 'verify_seq.json')}")
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
