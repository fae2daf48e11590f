"""Independent verification of the NLDM tables a Liberty file writes (issue 6).

Not the characterisation bench: it imports neither recapo.liberty.nldm nor .writer nor the cell
logic/speed models. Everything it checks against comes from the Liberty FILE under test, read here
with liberty-parser: units, thresholds and slew derate from the library header, the corner from
default_operating_conditions; per cell the pin `function` strings, limits (max_transition,
max_capacitance, or the library defaults) and every timing group (related_pin, timing_sense, the
four tables with their own index_1 / index_2). The sensitising side states come from the written
`function` through this module's own Boolean evaluator and Boolean difference. From
recapo.cell.model only the netlist text, the instance ports and the pin names are taken; ngspice
runs through recapo.sim.runner (its own deck template decks/nldm_verify.sp).

States of a timing group (related pin P, output O, written timing_sense S): every side code where
O depends on P (f(P=1) != f(P=0)). If P is binate (some states positive, some negative: mux2i_2 S,
fa_1 A->SUM) only the states whose polarity is S are kept; if P is unate every state is kept and
the WRITTEN sense picks the input edge of each table (cell_rise: input rise if positive_unate, else
input fall). A wrongly written sense is then caught by value: the output moves the other way, the
delay is still measured to its last threshold crossing, and the point counts as a 100 % error
(and `structure` reports the polarity left without a group).

Points per group: every index point ("index"), every geometric midpoint of adjacent index pairs in
both axes ("mid", sqrt(a b)), and N random points log-uniform inside the grid ("random";
numpy default_rng([SEED, crc32("<cell>/<related pin>/<output>")]), values rounded to 6 significant
digits. A subset may keep `per_axis` evenly spaced index values per axis (first and last
included) and the midpoints of the grid cells that start at them.
Per point the worst (max) over the states of the simulated value is compared with the written
table interpolated bilinearly as OpenSTA's Table2::findValue does (linear in each axis inside the
grid cell that holds the point). err = table - sim; a point passes if
|err| <= max(REL x |sim|, ABS_S). Goal: no point over the bound, per arc class (cell_rise,
cell_fall, rise_transition, fall_transition), cell and corner: a cell that misses is left out of
the corner's written library (recapo.liberty.verdict, gate verify.<class>).

Time grid: two trans per point, each from the DC steady state of the pre-edge code. Windows and
steps come from index values, library limits and the simulation itself, never from table values,
so a copy with other values reuses the cached runs (the runner caches by deck text).
  pass 1 (sizing): T_lim = max(largest index_1, max_transition of the related pin or the library
    default), C_lim = max(largest index_2, max_capacitance of the output or the library default),
    T_exp = max(smallest index_1, T_lim x C / C_lim); ramp (0..100 %) = transition x
    slew_derate_from_library / (upper - lower slew fraction of the input edge); tmax1 =
    max(ramp, T_exp) / SIZE_DIV, t0 = T0_STEPS x tmax1, tstop1 = t0 + ramp + SETTLE x T_exp. While
    the output ends farther than BAND of its swing from its post-edge DC level (an op at the
    post-edge code) the window after the ramp grows x GROW and the step x 2, at most NGROW runs,
    then SimError (a multi-stage cell such as fa_1 has an intrinsic delay no index predicts).
  pass 2 (measured), from pass 1's own waveform: tq = the output's 20-80 % Vdd time, tsx = when it
    last left the BAND of its end level, dl = its delay floored at ABS_S / REL (where the bound
    turns absolute) and at tq / DELAY_K; tmax = min(tq, RAMP_K x ramp, dl) / STEP_DIV (the output
    edge gets >= 40 steps, the input ramp >= 10, a delay near zero a step fine enough for 5 % of
    it), tstop = max(tsx, t1) + TAIL x tq; ngspice reltol = 1e-4 (OPTIONS). Pass 2 must end within
    END_FRAC of the swing from the DC level. Every window after t1 is a whole number of steps
    (decks/nldm_verify.sp says why).
  Step study (tt_025C_1v80, CI points, against STEP_DIV 160 with RAMP_K 1): clkbuf_8, inv_1, nor3_4
  and fa_1 on 12x10 tables within 0.07 % (0.6 ps at most; 4.6x cheaper than the reference);
  a221oi_1 A1->Y and mux2i_2 S->Y on 13x13 tables within 0.1 % (1.2 ps at 1.2 ns); inv_1 at
  tt_025C_0v20 (index points, cell_fall and fall_transition) within 0.13 %. Without the delay cap a
  -35 us delay at 0.2 V (20 ms ramp) was 8 % off; one pass at max(ramp, T_exp) / 40 with ngspice's
  default tolerances was 17 % off (clkbuf_8: a fast output edge after a slow input ramp).

Delay: input threshold time (analytic, on the linear ramp) to the output's LAST crossing of the
output threshold; transition: slew thresholds' last crossings / slew_derate_from_library; both in
the direction the output really moved. Decks: one per (cell, timing group, input edge, up to
ROWS_PER_DECK states, up to POINTS_PER_DECK points), every point a tran inside one control loop.

API: run(lib_path, cells=None, corner=None, points=("index","mid","random"), arcs=None) -> result.
CLI: python -m recapo.liberty.verify [--ci] [--gate] <library.lib> ... writes <reports>/verify.json
and hist_verify.png with the figures per class and per cell; exit 1 when a timing group is
structurally wrong or a simulation fails, and with --gate (a written library: every cell in it
must pass) when a class misses or has no point. `make verify` measures the candidate libraries
(work/lib/candidate__<corner>.lib); recapo.liberty.verdict leaves out each cell that misses.
CI subset (CI_SUBSET): a221oi_1 and mux2i_2 at tt_025C_1v80, every arc and state, 4 index values
per axis (16 index points), the 16 midpoints of the grid cells starting at them, 4 random points.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import os
import re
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

CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REL = 0.05                 # bound: max(REL x |sim|, ABS_S)
ABS_S = 2e-12
SEED = 6                   # issue 6
N_RANDOM = 8               # random points per timing group in the full run
POINT_KINDS = ("index", "mid", "random")
SIZE_DIV = 10              # pass 1 (sizing): tmax = max(ramp, T_exp) / SIZE_DIV
T0_STEPS = 10              # quiet time before the ramp, in pass-1 tmax
SETTLE = 10.0              # pass-1 window after the ramp, in T_exp
STEP_DIV = 40              # pass 2 (measured): tmax = min(ramp, output edge time) / STEP_DIV
RAMP_K = 4.0               # pass 2: tmax = min(tq, RAMP_K x ramp, delay) / STEP_DIV, the delay
DELAY_K = 20.0             # floored at ABS_S / REL and at tq / DELAY_K
BAND = 0.01                # pass 1 settles within BAND of the swing; pass 2 ends TAIL edge times
TAIL = 4.0                 # after the output last left that band
GROW, NGROW = 4, 6         # pass-1 window growth when it did not settle, at most NGROW runs
END_FRAC = 0.02            # output must end within 2 % of its swing from its post-edge DC level
ROWS_PER_DECK = 3          # side states per deck (decks spread over the cores)
POINTS_PER_DECK = 200      # ngspice `compose` takes a few hundred values per line
WRONG_DIRECTION_PCT = 100.0
OPTIONS = "reltol=1e-4"    # tighter than ngspice's 1e-3: see the step study above
# CI: both CI cells, every arc and state, at the CI corner; a thinned grid and 4 random points.
CI_SUBSET = {"cells": ("sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2"),
             "corner": "tt_025C_1v80", "points": POINT_KINDS, "n_random": 4, "per_axis": 4}
NETLIST = "schematic"


# --- units --------------------------------------------------------------------------------------

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_value(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base s); 'pf' -> 1e-12 (base f); '10ps' -> 1e-11."""
    m = re.fullmatch(rf"\s*([0-9.eE+-]*)\s*([a-zA-Z]?)\s*{base}\s*", str(text).strip().strip('"'), re.I)
    if not m or m.group(2).lower() not in _PREFIX:
        raise ValueError(f"unit {text!r} is not a {base} unit")
    return (float(m.group(1)) if m.group(1) else 1.0) * _PREFIX[m.group(2).lower()]


# --- Liberty functions: own parser and evaluator ------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def parse_function(text: str):
    """Liberty `function` -> expression tree of tuples: ('var', name), ('const', 0|1), ('not', e),
    ('and'|'or'|'xor', a, b). Precedence as OpenSTA reads it: ! and ' on a term, then implicit AND
    (terms side by side), then ^, then & *, then | +."""
    toks = []
    for m in _TOKEN.finditer(text.strip().strip('"')):
        if m.group(1):
            toks.append(("var", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            toks.append(("op", m.group(3)))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", None)

    def take(op=None):
        nonlocal pos
        t = peek()
        if op is not None and t != ("op", op):
            raise FunctionError(f"{text!r}: expected {op!r} at token {pos}, got {t[1]!r}")
        pos += 1
        return t

    def binary(sub, ops, name):
        e = sub()
        while peek()[0] == "op" and peek()[1] in ops:
            take()
            e = (name, e, sub())
        return e

    def primary():
        t = peek()
        if t[0] in ("var", "const"):
            take()
            e = t
        elif t == ("op", "("):
            take()
            e = p_or()
            take(")")
        elif t == ("op", "!"):
            take()
            return ("not", primary())
        else:
            raise FunctionError(f"{text!r}: unexpected {t[1]!r} at token {pos}")
        while peek() == ("op", "'"):
            take()
            e = ("not", e)
        return e

    def starts_term():
        t = peek()
        return t[0] in ("var", "const") or t in (("op", "("), ("op", "!"))

    def implicit():
        e = primary()
        while starts_term():
            e = ("and", e, primary())
        return e

    def p_xor():
        return binary(implicit, "^", "xor")

    def p_and():
        return binary(p_xor, "&*", "and")

    def p_or():
        return binary(p_and, "|+", "or")

    if not toks:
        raise FunctionError("empty function")
    tree = p_or()
    if pos != len(toks):
        raise FunctionError(f"{text!r}: trailing {peek()[1]!r}")
    return tree


def evaluate(tree, values: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        if tree[1] not in values:
            raise FunctionError(f"function names {tree[1]!r}, not an input pin ({sorted(values)})")
        return int(values[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return a & b if op == "and" else a | b if op == "or" else a ^ b


def sensitising(function: str, inputs: list[str], pin: str) -> list[tuple[dict[str, int], str]]:
    """(side code, polarity) for every side code where the output depends on `pin`: the Boolean
    difference f(pin=1) xor f(pin=0) is 1. Side codes in order, first side input most significant."""
    tree = parse_function(function)
    side = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        s = dict(zip(side, bits))
        f0, f1 = evaluate(tree, {**s, pin: 0}), evaluate(tree, {**s, pin: 1})
        if f0 != f1:
            out.append((s, "positive_unate" if f1 > f0 else "negative_unate"))
    return out


# --- reading the Liberty file under test -------------------------------------------------------

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray          # len(index_1) x len(index_2)


@dataclass
class Group:
    related_pin: str
    pin: str
    sense: str
    timing_type: str
    tables: dict[str, Table]

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}:{self.sense}"


@dataclass
class LibCell:
    name: str
    dont_use: bool
    inputs: list[str]
    functions: dict[str, str]                  # output -> function text ('' if none)
    max_transition: dict[str, float]           # input pin -> library time units
    max_capacitance: dict[str, float]          # output pin -> library cap units
    groups: list[Group] = field(default_factory=list)
    stateful: bool = False                     # an ff / latch group or a three_state output


@dataclass
class Library:
    path: Path
    sha12: str
    name: str
    corner: str
    vdd: float
    time_s: float
    cap_F: float
    time_unit: str
    thr: dict[str, float]
    default_max_transition: float | None
    default_max_capacitance: float | None
    cells: dict[str, LibCell]

    @property
    def derate(self) -> float:
        return self.thr["slew_derate_from_library"]

    def span(self, edge: str) -> float:
        return (self.thr[f"slew_upper_threshold_pct_{edge}"] - self.thr[f"slew_lower_threshold_pct_{edge}"]) / 100.0


_THR = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def _s(v) -> str:
    return str(v).strip().strip('"')


def _opt(g, name):
    v = g.get(name)
    return None if v is None else float(_s(v))


_AXES = ("input_net_transition", "total_output_net_capacitance")


def _table(g, template, where: str) -> Table:
    """A table with its own index_1/index_2 (else its template's), axes ordered (transition, load)."""
    def axis(k):
        for src in (g, template):
            if src is not None and src.get(k) is not None:
                return [float(x) for x in np.ravel(src.get_array(k))]
        raise ValueError(f"{where}: no {k}")
    var = tuple(_s(template.get(f"variable_{k}")) for k in (1, 2)) if template is not None else _AXES
    if sorted(var) != sorted(_AXES):
        raise ValueError(f"{where}: table variables {var} are not {_AXES}")
    i1, i2 = axis("index_1"), axis("index_2")
    vals = np.array(g.get_array("values"), dtype=float).reshape(len(i1), len(i2))
    if var != _AXES:
        return Table(i2, i1, vals.T)
    return Table(i1, i2, vals)


def read_library(path) -> Library:
    path = Path(path)
    text = path.read_text()
    lib = parse_liberty(text)

    def need(a):
        if lib.get(a) is None:
            raise ValueError(f"{path}: the library header has no {a}")
        return lib[a]

    thr = {a: float(_s(need(a))) for a in _THR}
    clu = need("capacitive_load_unit")
    cap_F = float(clu[0]) * unit_value(_s(clu[1]), "f")
    time_unit = _s(need("time_unit"))
    corner_name = _s(need("default_operating_conditions"))
    k = _corner(corner_name)
    nom_v = _opt(lib, "nom_voltage")
    if nom_v is not None and abs(nom_v - k.vdd) > 1e-6:
        raise ValueError(f"{path}: nom_voltage {nom_v} is not the supply of {corner_name} ({k.vdd} V)")
    templates = {_s(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    cells = {}
    for cg in lib.get_groups("cell"):
        name = _s(cg.args[0])
        dont = _s(cg.get("dont_use") or "false").lower() == "true"
        # a latch, flop or tri-state cell is recapo.liberty.verify_seq's (its own sequences and criteria)
        stateful = bool(cg.get_groups("ff") or cg.get_groups("latch")) or any(
            pg.get("three_state") is not None for pg in cg.get_groups("pin"))
        inputs, functions, mt, mc, groups = [], {}, {}, {}, []
        for pg in cg.get_groups("pin"):
            pn = _s(pg.args[0])
            d = _s(pg.get("direction") or "")
            if d == "input":
                inputs.append(pn)
                if pg.get("max_transition") is not None:
                    mt[pn] = _opt(pg, "max_transition")
            elif d == "output":
                functions[pn] = _s(pg.get("function") or "")
                if pg.get("max_capacitance") is not None:
                    mc[pn] = _opt(pg, "max_capacitance")
                for tg in ([] if stateful else pg.get_groups("timing")):
                    tabs = {}
                    for t in CLASSES:
                        g = tg.get_group(t)
                        if g is not None:
                            tabs[t] = _table(g, templates.get(_s(g.args[0]) if g.args else ""), f"{name} {pn} {t}")
                    groups.append(Group(_s(tg.get("related_pin")), pn, _s(tg.get("timing_sense") or ""),
                                        _s(tg.get("timing_type") or "combinational"), tabs))
        cells[name] = LibCell(name, dont, inputs, functions, mt, mc, groups, stateful)
    return Library(path=path, sha12=hashlib.sha256(text.encode()).hexdigest()[:12], name=_s(lib.args[0]),
                   corner=corner_name, vdd=k.vdd, time_s=unit_value(time_unit, "s"), cap_F=cap_F,
                   time_unit=time_unit, thr=thr,
                   default_max_transition=_opt(lib, "default_max_transition"),
                   default_max_capacitance=_opt(lib, "default_max_capacitance"), cells=cells)


# --- interpolation and the gate -----------------------------------------------------------------

def _axis(axis: list[float], x: float) -> tuple[int, float]:
    """Lower index of the grid cell used for x and the fraction inside it (OpenSTA's
    findAxisIndex: clamped to the first/last cell, so outside the grid it extrapolates)."""
    n = len(axis)
    if n == 1:
        return 0, 0.0
    if x <= axis[0]:
        i = 0
    elif x >= axis[-1]:
        i = n - 2
    else:
        i = max(j for j in range(n - 1) if axis[j] <= x)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def interpolate(t: Table, x1: float, x2: float) -> float:
    """Bilinear in (index_1, index_2) inside the grid cell holding the point."""
    i, d1 = _axis(t.index_1, x1)
    j, d2 = _axis(t.index_2, x2)
    v = t.values
    y00 = v[i, j]
    y10 = v[i + 1, j] if len(t.index_1) > 1 else 0.0
    y01 = v[i, j + 1] if len(t.index_2) > 1 else 0.0
    y11 = v[i + 1, j + 1] if len(t.index_1) > 1 and len(t.index_2) > 1 else 0.0
    return float((1 - d1) * (1 - d2) * y00 + d1 * (1 - d2) * y10 + (1 - d1) * d2 * y01 + d1 * d2 * y11)


def bound(sim: float, time_s: float) -> float:
    """The allowed |table - sim| in library time units."""
    return max(REL * abs(sim), ABS_S / time_s)


def within(table: float, sim: float, time_s: float) -> bool:
    return abs(table - sim) <= bound(sim, time_s)


# --- points -------------------------------------------------------------------------------------

def _r6(x: float) -> float:
    return float(f"{x:.6g}")


def _pick(n: int, per_axis: int | None) -> list[int]:
    """per_axis evenly spaced indices of an axis of n values, first and last included."""
    if not per_axis or per_axis >= n:
        return list(range(n))
    return sorted({round(i * (n - 1) / (per_axis - 1)) for i in range(per_axis)})


def points(g: Group, kinds=POINT_KINDS, n_random: int = N_RANDOM, key: str = "",
           per_axis: int | None = None) -> list[tuple[str, float, float]]:
    """(kind, transition, load) in library units, over the union of the group's table axes."""
    out, seen = [], set()

    def add(kind, x, y):
        p = (_r6(x), _r6(y))
        if p not in seen:
            seen.add(p)
            out.append((kind, *p))

    axes = []
    for t in CLASSES:
        if t in g.tables and (g.tables[t].index_1, g.tables[t].index_2) not in axes:
            axes.append((g.tables[t].index_1, g.tables[t].index_2))
    for i1, i2 in axes:
        s1, s2 = _pick(len(i1), per_axis), _pick(len(i2), per_axis)
        if "index" in kinds:
            for i in s1:
                for j in s2:
                    add("index", i1[i], i2[j])
        if "mid" in kinds:
            c1 = sorted({min(i, len(i1) - 2) for i in s1}) if len(i1) > 1 else []
            c2 = sorted({min(j, len(i2) - 2) for j in s2}) if len(i2) > 1 else []
            for i in c1:
                for j in c2:
                    add("mid", math.sqrt(i1[i] * i1[i + 1]), math.sqrt(i2[j] * i2[j + 1]))
        if "random" in kinds and n_random:
            u = np.random.default_rng([SEED, zlib.crc32(key.encode())]).random((n_random, 2))
            lx, ly = np.log([min(i1), max(i1)]), np.log([min(i2), max(i2)])
            for a, b in u:
                add("random", math.exp(lx[0] + a * (lx[1] - lx[0])), math.exp(ly[0] + b * (ly[1] - ly[0])))
    return out


# --- decks --------------------------------------------------------------------------------------

def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass
class Row:
    side: dict[str, int]
    polarity: str          # of this state, from the function
    in_edge: str
    out_edge: str          # the output edge the WRITTEN sense expects


@dataclass
class Job:
    """One deck: one group, one input edge, a few states, a slice of the points."""
    cell: str
    group: Group
    in_edge: str
    rows: list[Row]
    pts: list[tuple[str, float, float]]
    ramps_s: list[float]
    t0_s: list[float]
    deck: Deck


def states(lc: LibCell, g: Group) -> tuple[list[tuple[dict, str]], str | None]:
    """Kept (side code, polarity) states of a group and a structural finding (None if sound)."""
    f = lc.functions.get(g.pin, "")
    if not f:
        return [], f"{g.name}: output {g.pin} has no function"
    if g.related_pin not in lc.inputs:
        return [], f"{g.name}: related_pin {g.related_pin} is not an input of the cell"
    allst = sensitising(f, lc.inputs, g.related_pin)
    if not allst:
        return [], f"{g.name}: {g.pin} = {f} does not depend on {g.related_pin}"
    if len({p for _, p in allst}) > 1 and g.sense in ("positive_unate", "negative_unate"):
        allst = [(s, p) for s, p in allst if p == g.sense]
    return allst, None


def rows_of(kept, sense: str, in_edge: str) -> list[Row]:
    """A written unate sense sets the expected output edge; non_unate takes each state's own."""
    rows = []
    for s, pol in kept:
        positive = sense == "positive_unate" if sense in ("positive_unate", "negative_unate") \
            else pol == "positive_unate"
        rows.append(Row(s, pol, in_edge, in_edge if positive else _flip(in_edge)))
    return rows


def structure(lc: LibCell) -> list[str]:
    """Findings about the timing groups as a whole: every polarity of every (related pin, output)
    the function shows needs a group of that sense (or non_unate); no group may name a pin that
    moves nothing; each group has the four tables and is combinational. A latch, flop or tri-state
    cell is recapo.liberty.verify_seq's: nothing here."""
    if lc.stateful:
        return []
    out = []
    for o, f in lc.functions.items():
        if not f:
            continue
        for p in lc.inputs:
            pols = {pol for _, pol in sensitising(f, lc.inputs, p)}
            senses = {g.sense for g in lc.groups if g.pin == o and g.related_pin == p}
            for pol in sorted(pols):
                if pol not in senses and "non_unate" not in senses:
                    out.append(f"{p}->{o}: the {pol} states of {o} = {f} have no timing group")
    for g in lc.groups:
        if g.timing_type != "combinational":
            out.append(f"{g.name}: timing_type {g.timing_type} is not verified here")
        missing = [t for t in CLASSES if t not in g.tables]
        if missing:
            out.append(f"{g.name}: no {', '.join(missing)} table")
        why = states(lc, g)[1]
        if why:
            out.append(why)
    return out


def _limits(lib: Library, lc: LibCell, g: Group) -> tuple[float, float, float]:
    """(smallest index_1, T_lim, C_lim) of a group in library units."""
    i1 = [x for t in g.tables.values() for x in t.index_1]
    i2 = [x for t in g.tables.values() for x in t.index_2]
    mt = lc.max_transition.get(g.related_pin, lib.default_max_transition)
    mc = lc.max_capacitance.get(g.pin, lib.default_max_capacitance)
    return min(i1), max([max(i1)] + ([mt] if mt else [])), max([max(i2)] + ([mc] if mc else []))


def window(lib: Library, lc: LibCell, g: Group, in_edge: str, tr: float, cl: float) -> dict:
    """Pass 1's time grid (s) of a point by the rule in the module docstring."""
    tmin, tlim, clim = _limits(lib, lc, g)
    ramp = tr * lib.time_s * lib.derate / lib.span(in_edge)
    t_exp = max(tmin, tlim * cl / clim) * lib.time_s
    tmax = max(ramp, t_exp) / SIZE_DIV
    t0 = T0_STEPS * tmax
    return {"ramp": ramp, "t0": t0, "t1": t0 + ramp, "tstop": t0 + ramp + SETTLE * t_exp, "tmax": tmax}


def _chunks(seq, n):
    k = max(1, math.ceil(len(seq) / n))
    size = math.ceil(len(seq) / k)
    return [seq[i:i + size] for i in range(0, len(seq), size)]


def _v(x: float) -> str:
    return f"{x:.6g}"


def _vec(xs) -> str:
    # one trailing pad value: ngspice makes a one-value `compose` a scalar, which cannot be indexed
    return " ".join([_v(x) for x in xs] + ["0"])


def _code(side: dict) -> str:
    return "".join(str(v) for v in side.values()) or "-"


def jobs_of(lib: Library, lc: LibCell, g: Group, kinds=POINT_KINDS, n_random: int = N_RANDOM,
            per_axis: int | None = None, classes=CLASSES) -> list[Job]:
    """The decks of one timing group (none if the group is structurally unsound)."""
    c = _cell(lc.name)
    if set(c.inputs) != set(lc.inputs) or set(c.outputs) != set(lc.functions):
        raise ValueError(f"{lc.name}: Liberty pins {lc.inputs} / {list(lc.functions)} are not the "
                         f"netlist's {c.inputs} / {c.outputs}")
    kept, why = states(lc, g)
    if why:
        return []
    pts_all = points(g, kinds, n_random, f"{c.short}/{g.related_pin}/{g.pin}", per_axis)
    cmin = min(x for t in g.tables.values() for x in t.index_2) * lib.cap_F
    vt = {f"{n}_{e[0]}": _v(lib.vdd * lib.thr[f"{a}_pct_{e}"] / 100.0)
          for n, a in (("vo", "output_threshold"), ("vl", "slew_lower_threshold"), ("vh", "slew_upper_threshold"))
          for e in ("rise", "fall")}
    side_pins = [p for p in c.inputs if p != g.related_pin]
    arc_node, out_node = f"in_{g.related_pin.lower()}", f"out_{g.pin.lower()}"
    jobs = []
    for in_edge in ("rise", "fall"):
        rows = [r for r in rows_of(kept, g.sense, in_edge)
                if {f"cell_{r.out_edge}", f"{r.out_edge}_transition"} & set(classes)]
        if not rows:
            continue
        a0, a1 = (0.0, lib.vdd) if in_edge == "rise" else (lib.vdd, 0.0)
        pct_in = lib.thr[f"input_threshold_pct_{in_edge}"] / 100.0
        fin = pct_in if in_edge == "rise" else 1.0 - pct_in     # input threshold time = t0 + fin x ramp
        for chunk in _chunks(rows, ROWS_PER_DECK):
            pchunks = _chunks(pts_all, POINTS_PER_DECK)
            for ci, pts in enumerate(pchunks):
                win = [window(lib, lc, g, in_edge, tr, cl) for _, tr, cl in pts]
                tables = [{"name": f"sd_{p.lower()}", "values": _vec(r.side[p] * lib.vdd for r in chunk)}
                          for p in side_pins]
                name = (f"nldm_verify/{c.name}/{lib.corner}/{g.name}/{in_edge}/" + ",".join(_code(r.side) for r in chunk)
                        + (f"/points{ci + 1}of{len(pchunks)}" if len(pchunks) > 1 else ""))
                d = make_deck(
                    name, "nldm_verify", lib.corner, cell=c.name, netlist_name=NETLIST,
                    netlist=c.netlist(NETLIST).deck_text, group=g.name, in_edge=in_edge, options=OPTIONS,
                    arc_node=arc_node, out_node=out_node, nrows=len(chunk), npts=len(pts), ports=c.instance_nodes(),
                    side_sources=cards("verify_side", [{"name": f"s_{p.lower()}", "node": f"in_{p.lower()}"}
                                                       for p in side_pins]),
                    other_loads=cards("verify_load", [{"name": f"l_{o.lower()}", "node": f"out_{o.lower()}",
                                                       "value": _v(cmin)} for o in c.outputs if o != g.pin]),
                    cmin=_v(cmin), row_tables=cards("verify_row", tables),
                    set_sides=cards("verify_set_side", [{"name": f"s_{p.lower()}", "pin": p.lower()} for p in side_pins]),
                    a0=_vec(a0 for _ in chunk), a1=_vec(a1 for _ in chunk),
                    t0s=_vec(w["t0"] for w in win), t1s=_vec(w["t1"] for w in win),
                    tstops=_vec(w["tstop"] for w in win), tmaxs=_vec(w["tmax"] for w in win),
                    loads=_vec(cl * lib.cap_F for _, _, cl in pts), v20=_v(0.2 * lib.vdd), v80=_v(0.8 * lib.vdd),
                    band=BAND, tail=TAIL, div=STEP_DIV, ramp_k=RAMP_K, grow=GROW, ngrow=NGROW,
                    vd=vt["vo_r"], fin=_v(fin), dfloor=_v(ABS_S / REL), dk=DELAY_K, **vt)
                # times as the deck has them (6 digits): the input threshold time is computed from these
                t0s = [float(_v(w["t0"])) for w in win]
                ramps = [float(_v(w["t1"])) - t for w, t in zip(win, t0s)]
                jobs.append(Job(c.name, g, in_edge, chunk, pts, ramps, t0s, d))
    return jobs


# --- results ------------------------------------------------------------------------------------

def measure(lib: Library, job: Job, res: dict) -> list[list[dict]]:
    """Per row, per point: delay and transition (library units) in the direction the output moved,
    and whether that is the direction the written sense expects."""
    m = res["meas"]
    nr, npt = len(job.rows), len(job.pts)
    for k in ("ye1", "nw1", "tm2", "y0", "yend", "tor", "tlr", "thr", "tof", "tlf", "thf"):
        if len(m.get(k, [])) != nr * npt:
            raise SimError(job.deck, f"expected {nr * npt} values of {k}, got {len(m.get(k, []))}")
    if len(m.get("ypost", [])) != nr:
        raise SimError(job.deck, f"expected {nr} values of ypost, got {len(m.get('ypost', []))}")
    pct_in = lib.thr[f"input_threshold_pct_{job.in_edge}"] / 100.0
    out = []
    for r, row in enumerate(job.rows):
        yp = m["ypost"][r]
        per = []
        for i, (kind, tr, cl) in enumerate(job.pts):
            n = r * npt + i
            y0, ye = m["y0"][n], m["yend"][n]
            swing = yp - y0
            where = f"{job.group.name} side {_code(row.side)} input {job.in_edge} point ({tr}, {cl})"
            if abs(swing) < 0.5 * lib.vdd:
                raise SimError(job.deck, f"{where}: the output does not switch (DC {y0:.4g} V -> {yp:.4g} V)")
            for what, y in (("pass 1 (sizing)", m["ye1"][n]), ("pass 2", ye)):
                if abs(y - yp) > END_FRAC * abs(swing):
                    raise SimError(job.deck, f"{where}: {what} ends at {y:.4g} V, not within {END_FRAC:.0%} of its "
                                             f"swing of its post-edge DC level {yp:.4g} V: the window is too short")
            moved = "rise" if swing > 0 else "fall"
            s = moved[0]
            t_in = job.t0_s[i] + job.ramps_s[i] * (pct_in if job.in_edge == "rise" else 1.0 - pct_in)
            per.append({"moved": moved, "expected": row.out_edge,
                        "delay": (m[f"to{s}"][n] - t_in) / lib.time_s,
                        "transition": abs(m[f"th{s}"][n] - m[f"tl{s}"][n]) / lib.derate / lib.time_s,
                        "tmax_s": m["tm2"][n], "growths": int(m["nw1"][n])})
        out.append(per)
    return out


def judge(table: float, sims: list[tuple[float, bool]], time_s: float) -> dict:
    """One point of one class: sims = (value, moved the wrong way) per state, library units.
    The worst state is the largest value; a state that moved the wrong way makes the point a
    WRONG_DIRECTION_PCT error whatever its value."""
    k = max(range(len(sims)), key=lambda i: sims[i][0])
    sim = sims[k][0]
    err = table - sim
    b = bound(sim, time_s)
    rel = 100.0 * err / abs(sim) if sim else math.copysign(math.inf, err)
    # % of max(|sim|, ABS_S / REL): +-100 REL is the bound at every point (a near-zero delay's plain
    # relative error means nothing where the bound is the absolute one)
    scaled = 100.0 * err / max(abs(sim), ABS_S / REL / time_s)
    wrong = any(w for _, w in sims)
    if wrong:
        rel = math.copysign(max(abs(rel), WRONG_DIRECTION_PCT), rel if rel else 1.0)
        scaled = math.copysign(max(abs(scaled), WRONG_DIRECTION_PCT), scaled if scaled else 1.0)
    return {"worst": k, "table": table, "sim": sim, "err": err, "err_ps": err * time_s * 1e12, "rel_pct": rel,
            "scaled_pct": scaled, "rel_governs": REL * abs(sim) * time_s >= ABS_S,
            "bound_ps": b * time_s * 1e12, "over": bool(wrong or abs(err) > b), "wrong_direction": wrong}


def compare(lib: Library, lc: LibCell, g: Group, jobs: list[Job], meas: list) -> list[dict]:
    """One record per (class, point): the worst state's simulated value vs the interpolated table."""
    by: dict[str, dict[tuple, list]] = {t: {} for t in CLASSES}
    for job, rows in zip(jobs, meas):
        for row, per in zip(job.rows, rows):
            oe = row.out_edge
            for (kind, tr, cl), v in zip(job.pts, per):
                for t, key in ((f"cell_{oe}", "delay"), (f"{oe}_transition", "transition")):
                    by[t].setdefault((kind, tr, cl), []).append(
                        {"value": v[key], "wrong": v["moved"] != v["expected"], "moved": v["moved"],
                         "state": _code(row.side), "side": row.side, "deck": job.deck.hash[:12], "tmax_s": v["tmax_s"],
                         "growths": v["growths"]})
    recs = []
    for t in CLASSES:
        if t not in g.tables:
            continue
        for (kind, tr, cl), vals in by[t].items():
            j = judge(interpolate(g.tables[t], tr, cl), [(x["value"], x["wrong"]) for x in vals], lib.time_s)
            w = vals[j.pop("worst")]
            recs.append({"cell": lc.name, "arc": g.name, "class": t, "kind": kind, "transition": tr, "load": cl,
                         "state": " ".join(f"{p}={v}" for p, v in w["side"].items()) or "-", "deck": w["deck"], **j,
                         "states": [{k: x[k] for k in ("state", "value", "moved", "deck", "tmax_s", "growths")}
                                    for x in vals]})
    return recs


def summarise(recs: list[dict]) -> dict:
    """Counts and worst points: worst_scaled_pct (% of max(|sim|, 40 ps), the bound is +-5 %),
    worst_rel_pct (plain %, over the points where the 5 % bound governs), worst_abs_ps."""
    if not recs:                # nothing judged is not a pass (a gate that cannot run fails)
        return {"n_points": 0, "n_over": 0, "met": False}
    keep = ("cell", "arc", "kind", "transition", "load", "state", "deck", "table", "sim")
    n_over = sum(r["over"] for r in recs)
    out = {"n_points": len(recs), "n_over": n_over, "met": n_over == 0,
           "n_wrong_direction": sum(r["wrong_direction"] for r in recs)}
    ws = max(recs, key=lambda r: abs(r["scaled_pct"]))
    out |= {"worst_scaled_pct": round(ws["scaled_pct"], 3), "worst_at": {k: ws[k] for k in keep}}
    rel = [r for r in recs if r["rel_governs"]]
    if rel:
        wr = max(rel, key=lambda r: abs(r["rel_pct"]))
        out |= {"worst_rel_pct": round(wr["rel_pct"], 3), "worst_rel_at": {k: wr[k] for k in keep}}
    wa = max(recs, key=lambda r: abs(r["err_ps"]))
    out |= {"worst_abs_ps": round(wa["err_ps"], 3), "worst_abs_at": {k: wa[k] for k in keep}}
    return out


def run(lib_path, cells=None, corner: str | None = None, points: tuple = POINT_KINDS, arcs=None,
        n_random: int = N_RANDOM, per_axis: int | None = None, classes=CLASSES,
        records: Path | None | bool = None, quiet: bool = False) -> dict:
    """Verify the timing groups of `cells` (default: every cell) of one Liberty file.

    arcs: None or group names "REL->OUT:sense" to verify; classes: the arc classes to simulate
    (the input edges that make them); both only select, they never change a deck.
    records: folder for the per-point records (default work/results/verify/<lib stem>_<sha12>/;
    False: none). Returns {"classes": {class: summary}, "cells", "skipped", "structure", "over"
    (every point over the bound), "met", ...}; a simulation that fails raises SimError."""
    lib = read_library(lib_path)
    if corner is not None and corner != lib.corner:
        raise ValueError(f"{lib_path}: written for {lib.corner}, not {corner}")
    want = None if cells is None else {_cell(c).name for c in cells}
    if want is not None and not want <= set(lib.cells):
        raise ValueError(f"{lib_path}: no cell {sorted(want - set(lib.cells))}")
    plan, skipped, struct = [], {}, []
    for lc in lib.cells.values():
        if want is not None and lc.name not in want:
            continue
        if lc.stateful:
            skipped[lc.name] = "a latch, flop or tri-state cell: recapo.liberty.verify_seq verifies it"
            continue
        if lc.dont_use or not lc.groups:
            skipped[lc.name] = ("dont_use" if lc.dont_use else "no timing groups") + \
                " in the Liberty: not functional at this corner, nothing to verify"
            continue
        struct += [f"{lc.name}: {s}" for s in structure(lc)]
        for g in lc.groups:
            if (arcs is None or g.name in arcs) and g.timing_type == "combinational":
                plan.append((lc, g, jobs_of(lib, lc, g, points, n_random, per_axis, classes)))
    decks = [j.deck for _, _, js in plan for j in js]
    if not quiet:
        print(f"[verify] {shown(lib.path)} ({lib.corner}): {len(plan)} timing groups, {len(decks)} decks, "
              f"{sum(len(j.rows) * len(j.pts) for _, _, js in plan for j in js)} points x states", file=sys.stderr)
    results = iter(run_all(decks, quiet=quiet))
    recs_all, cells_out = [], {}
    for lc, g, js in plan:
        recs = [r for r in compare(lib, lc, g, js, [measure(lib, j, next(results)) for j in js]) if r["class"] in classes]
        recs_all += recs
        co = cells_out.setdefault(lc.name, {"groups": {}})
        co["groups"][g.name] = {"decks": [j.deck.hash[:12] for j in js], "states": len(states(lc, g)[0]),
                                "classes": {t: summarise([r for r in recs if r["class"] == t]) for t in classes}}
    for name, co in cells_out.items():
        co["classes"] = {t: summarise([r for r in recs_all if r["cell"] == name and r["class"] == t]) for t in classes}
    out = {"library": shown(lib.path), "library_sha12": lib.sha12, "corner": lib.corner,
           "units": {"time": lib.time_unit, "capacitance": f"{lib.cap_F:g}F",
                     "errors": "ps; % of the simulated value (rel); % of max(|sim|, 40 ps) (scaled)"},
           "bound": f"|table - sim| <= max({REL:.0%} of |sim|, {ABS_S * 1e12:g} ps)",
           "points": {"kinds": list(points), "n_random": n_random if "random" in points else 0, "seed": SEED,
                      "per_axis": per_axis},
           "classes": {t: summarise([r for r in recs_all if r["class"] == t]) for t in classes},
           "cells": cells_out, "skipped": skipped, "structure": struct,
           "over": [{k: v for k, v in r.items() if k != "states"} for r in recs_all if r["over"]]}
    out["met"] = all(s["met"] for s in out["classes"].values()) and not struct
    if records is not False:
        sel = json.dumps([sorted(want or []), sorted(arcs or []), list(points), n_random, per_axis, list(classes)])
        tag = "all" if sel == json.dumps([[], [], list(POINT_KINDS), N_RANDOM, None, list(CLASSES)]) \
            else hashlib.sha256(sel.encode()).hexdigest()[:8]
        folder = Path(records) if records else work_dir() / "results" / "verify" / f"{lib.path.stem}_{lib.sha12}"
        path = folder / f"records_{tag}.json"
        atomic.write_json(path, {"library": str(lib.path), "corner": lib.corner, "selection": json.loads(sel),
                                 "records": recs_all})
        out["records"] = str(path)
    out["_records"] = recs_all
    return out


# --- report -------------------------------------------------------------------------------------

def figure(cls: str, corner: str) -> str:
    return f"verify.{cls}.{corner}"


def gate_misses(r: dict) -> list[str]:
    """The gate on a written library: every cell it holds passes every class it has (a class with
    no point is not met). One line per (cell, class) that misses, for a run() result of this module
    or of recapo.liberty.verify_seq."""
    return [f"{figure(k, r['corner'])} {_short(c)}: the written library misses the verification gate "
            f"({s['n_over']} of {s['n_points']} points over)"
            for c, v in r["cells"].items() for k, s in v["classes"].items() if not s["met"]]


def histogram(results: list[dict], path: Path) -> None:
    """Errors (%) per arc class (rows) and corner (columns), clipped at +-CLIP %."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    clip = 12.0
    fig, axs = plt.subplots(len(CLASSES), len(results), figsize=(max(4.8, 2.2 * len(results) + 0.8), 6.4),
                            squeeze=False, sharex=True)
    for j, r in enumerate(results):
        for i, t in enumerate(CLASSES):
            ax = axs[i][j]
            e = np.clip([x["scaled_pct"] for x in r["_records"] if x["class"] == t], -clip, clip)
            ax.hist(e, bins=np.linspace(-clip, clip, 49), color="tab:blue")
            for b in (-100 * REL, 100 * REL):
                ax.axvline(b, color="tab:red", lw=0.8)
            ax.tick_params(labelsize=6)
            if i == 0:
                ax.set_title(r["corner"], fontsize=7)
            if j == 0:
                ax.set_ylabel(t, fontsize=7)
    for ax in axs[-1]:
        ax.set_xlabel(f"(table - sim) / max(|sim|, {ABS_S / REL * 1e12:g} ps), % (clipped at {clip:g})", fontsize=6)
    fig.suptitle("NLDM verification: error per point vs the worst side state (red: the bound max(5 %, 2 ps))",
                 fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.stem + ".tmp.png")
    fig.savefig(tmp, dpi=72)
    plt.close(fig)
    os.replace(tmp, path)


def _cell_line(s: dict) -> dict:
    out = {k: s[k] for k in ("n_points", "n_over")}
    if s["n_points"]:
        out |= {"worst_scaled_pct": s["worst_scaled_pct"], "deck": s["worst_at"]["deck"],
                "worst_abs_ps": s["worst_abs_ps"], "deck_abs": s["worst_abs_at"]["deck"]}
    return out


def report(results: list[dict], ci: bool = False) -> dict:
    rep = {"stage": "verify", "subset": "ci (CI_SUBSET)" if ci else "default (every cell of each file)",
           "goal": "per arc class and corner: every point within max(5 %, 2 ps) of the worst side state",
           "method": "decks/nldm_verify.sp (recapo.liberty.verify): worst (max) side state per point vs the "
                     "table interpolated bilinearly as OpenSTA does; points: index, geometric midpoints, "
                     "log-uniform random (seed below)",
           "units": "errors in ps and in % of the simulated value; transition and load in the library's units",
           "seed": SEED, "corners": {}}
    for r in results:
        rep["corners"][r["corner"]] = {
            "library": r["library"], "library_sha12": r["library_sha12"], "points": r["points"],
            "classes": r["classes"],
            "cells": {c: {t: _cell_line(s) for t, s in v["classes"].items()} | {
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
        print("usage: python -m recapo.liberty.verify [--ci] [--gate] <library.lib> ...", file=sys.stderr)
        return 2
    results = []
    try:
        for p in libs:
            if ci:
                if read_library(p).corner != CI_SUBSET["corner"]:
                    continue
                results.append(run(p, cells=CI_SUBSET["cells"], points=CI_SUBSET["points"],
                                   n_random=CI_SUBSET["n_random"], per_axis=CI_SUBSET["per_axis"]))
            else:
                results.append(run(p))
    except SimError as e:
        print(f"FAILED {e}", file=sys.stderr)
        return 1
    if not results:
        print(f"no library at the CI corner {CI_SUBSET['corner']} given", file=sys.stderr)
        return 2
    rc = 0
    for r in results:
        for t, s in r["classes"].items():
            fig = figure(t, r["corner"])
            if not s["n_points"]:
                print(f"{fig}: no point judged", file=sys.stderr)
                continue
            at = s["worst_at"]
            msg = (f"{s['n_over']} of {s['n_points']} points over max(5 %, 2 ps); worst {s['worst_scaled_pct']:+.2f} % "
                   f"of max(|sim|, 40 ps) ({_short(at['cell'])} {at['arc']} at ({at['transition']:g}, "
                   f"{at['load']:g}) {r['units']['time']}/{r['units']['capacitance']}, {at['state']}) [{at['deck']}]; "
                   f"worst {s['worst_abs_ps']:+.2f} ps [{s['worst_abs_at']['deck']}]")
            print(f"{fig}: {msg}")
        for line in (gate_misses(r) if gate else []):
            print(f"FAILED {line}", file=sys.stderr)
            rc = 1
        for c, why in r["skipped"].items():
            print(f"{_short(c)} {r['corner']}: skipped ({why})")
        for s in r["structure"]:
            print(f"FAILED structure {r['corner']}: {s}", file=sys.stderr)
            rc = 1
    out = reports_dir()
    atomic.write_json(out / "verify.json", report(results, ci), sig=6)
    histogram(results, out / "hist_verify.png")
    print(f"wrote {shown(out / 'verify.json')}, {shown(out / 'hist_verify.png')}")
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
