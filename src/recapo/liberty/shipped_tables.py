"""Comparison only: our NLDM and constraint tables against the shipped sky130_fd_sc_hd Liberty
(issue 6; the tri-state, latch and flop cells of issue 7).

Only the cell's group is read from the shipped library (its text is cut out first, as
recapo.liberty.shipped does, then parsed), plus the header's units, thresholds and table templates;
nothing from it enters our libraries. Ours: the candidate library work/lib/candidate__<corner>.lib
(every fragment; the CLI), or any Liberty file given (the tests give the committed samples).

Matching rule (MATCH_RULE): for each of our timing groups (the pin that holds it, related_pin,
timing_sense where there is one, timing_type) the shipped groups on the same pin whose related_pin
lists our related pin and whose timing_type is ours (combinational when absent) are taken, of the
same timing_sense, else the non_unate ones (a non_unate group covers both senses); a constraint
group (setup_*, hold_*, min_pulse_width on an input pin) has no sense on either side, so pin,
related_pin and timing_type alone choose it (related_output_pin, sim_opt and
violation_delay_degrade_pct of the shipped group are ignored). Among those, the unconditional
groups (no `when`; sdf_cond only labels SDF and is ignored) if any, else every conditional group,
the shipped value at a point being the largest over the groups taken. Ours carry no `when` and
are the worst case over the side states, so the largest over the shipped states is the like value.

Table kinds (TABLES): cell_rise, cell_fall, rise_transition, fall_transition (DELAY_TABLES) and
rise_constraint, fall_constraint (CONSTRAINT_TABLES). A scalar table (Liberty's built-in `scalar`
template, e.g. the 0 transitions of a three_state_disable group) is skipped on both sides. Every
non-scalar kind of our group must have a non-scalar table of that kind among the shipped groups
taken and the other way round, else the comparison is an error (a figure would silently go).

The shipped table is interpolated at OUR index points as OpenSTA's table model does: per axis the
segment holding the point, the end segment outside the grid, and multilinear weights (bilinear
inside the grid, linear extrapolation outside; a 1-D table, e.g. min_pulse_width over
related_pin_transition, along its one axis). Axes are matched by the template's variable names
(input_net_transition, total_output_net_capacitance, related_pin_transition,
constrained_pin_transition); both tables must have the same set of variables. Units are converted
through each library's header (ns, pF in the report).

Error (ERROR_RULE). Delay and transition tables: error = (ours - shipped) / shipped in %; a point
whose shipped value is <= 0 has none and counts as infinitely far (relative_error_pct). Constraint
tables are signed by nature (hold is mostly negative, setup crosses zero at slow data edges), so
there: error = (ours - shipped) / max(|shipped|, floor) in %, floor = CONSTRAINT_FLOOR_FRAC (10 %)
x the largest |value| on the grid of the shipped table (of the shipped tables taken, if several)
(constraint_error_pct). Where |shipped| >= floor this is the plain relative error: a factor of 2
either way is +100 % / -50 %, a sign error -200 %; only where |shipped| is within 10 % of the
table's scale of zero is the error measured against that scale, where a ratio to a near-zero
value says nothing. Within 25 % a point can then hide twice the shipped value only where
|shipped| < floor / 4, half of it only where |shipped| < floor / 2, a sign error only where
|shipped| < floor / 8. Figure per (cell, corner, table kind): median |error| over
every arc and point of ours, bound BOUND_PCT; the worst point is reported with where it is.

    python -m recapo.liberty.shipped_tables [cell...]

(default $RECAPO_CELLS at the shipped corners among $RECAPO_CORNERS) measures the candidate
libraries and writes <reports>/shipped_tables.json and <reports>/hist_shipped_tables.png (signed
errors per table kind; the constraint panels only when there are constraint points); the exit
status is 1 only where a comparison cannot run. `met` there is against the flat BOUND_PCT; the gate
itself, with the class bounds at ss and ff, is recapo.liberty.verdict's (figure
shipped_tables.median.<cell>.<table>.<corner>). Beside each figure at ss/ff, corner_scaling compares how
far our corner moves the tables from tt_025C_1v80 with how far the shipped corner does (over the
points where all four values are > 0).
"""
from __future__ import annotations

import bisect
import functools
import itertools
import json
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import atomic
from ..cell.model import cell as _cell, selected_cells
from ..kit import REPO, SHIPPED_CORNERS, KitError, kit, reports_dir, selected_corners, shown
from .header import REFERENCE_CORNER, THRESHOLD_ATTRS, header_text, read_header
from . import shipped
from .shipped import cell_class, cell_group_text, summarise

BOUND_PCT = 25.0          # sign-off: median |error| per (cell, corner, table kind), schematic netlist
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLES = DELAY_TABLES + CONSTRAINT_TABLES     # report order
CONSTRAINT_FLOOR_FRAC = 0.10  # constraint error scale: max(|shipped|, this x the shipped table's largest |value|)
SCALAR = "scalar"         # Liberty's built-in template of a one-value table
SAMPLES = REPO / "samples"
# Report units: every time in ns, every capacitance in pF, whatever the libraries use.
TIME_UNIT_S, CAP_UNIT_F = 1e-9, 1e-12
# Template variables a delay/transition table may use, and which unit each index is in.
VARIABLE_KIND = {"input_net_transition": "time", "total_output_net_capacitance": "cap",
                 "related_pin_transition": "time", "constrained_pin_transition": "time"}
SHOW_UNDEFINED = 3        # points with shipped <= 0 listed per table kind (all are counted in n_undefined)
TRANS, LOAD = "input_net_transition", "total_output_net_capacitance"
MATCH_RULE = ("same pin (output pin, or the constrained input pin), related_pin and timing_type; same "
              "timing_sense (none on constraint groups), else non_unate; the unconditional groups (no when) if any, "
              "else the largest over every conditional group at each point; scalar tables skipped")
ERROR_RULE = {
    "delay": "(ours - shipped) / shipped; a point with shipped <= 0 counts as infinitely far (n_undefined)",
    "constraint": f"(ours - shipped) / max(|shipped|, floor), floor = {CONSTRAINT_FLOOR_FRAC:g} x the largest |value| "
                  "on the grid of the shipped table(s) taken (floor_ns); a factor of 2 is +100 % / -50 % and a sign "
                  "error -200 % wherever |shipped| >= floor"}
INTERPOLATION = ("OpenSTA table model: per axis the grid segment holding the point (the end segment outside "
                 "the grid), multilinear weights: bilinear inside, linear extrapolation outside")


class CompareError(RuntimeError):
    pass


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


# --- tables and their lookup -----------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """One NLDM table in report units: axes ((variable, index in ns or pF), ...), values in ns."""
    axes: tuple
    values: np.ndarray

    def points(self):
        """Every grid point as ({variable: index value}, value)."""
        for idx in itertools.product(*[range(len(a)) for _, a in self.axes]):
            yield {v: float(a[i]) for (v, a), i in zip(self.axes, idx)}, float(self.values[idx])


def axis_weights(x: float, index) -> list[tuple[int, float]]:
    """OpenSTA's findAxisIndex plus the linear weights of x on that segment; outside the grid the
    end segment is used, so the weights extrapolate linearly (one of them negative)."""
    n = len(index)
    if n == 1:
        return [(0, 1.0)]
    if x <= index[0]:
        i = 0
    elif x >= index[-1]:
        i = n - 2
    else:
        i = bisect.bisect_right(list(index), x) - 1
    d = (float(x) - float(index[i])) / (float(index[i + 1]) - float(index[i]))
    return [(i, 1.0 - d), (i + 1, d)]


def lookup(t: Table, point: dict) -> float:
    """The table at `point` ({variable: value} in report units), multilinear over its axes."""
    per_axis = []
    for var, index in t.axes:
        if var not in point:
            raise CompareError(f"no value of {var} at the point {point}")
        per_axis.append(axis_weights(point[var], index))
    total = 0.0
    for combo in itertools.product(*per_axis):
        w = 1.0
        for _, wk in combo:
            w *= wk
        total += w * float(t.values[tuple(k for k, _ in combo)])
    return float(total)


def outside(t: Table, point: dict) -> bool:
    return any(not (float(index[0]) <= point[var] <= float(index[-1])) for var, index in t.axes)


# --- reading a library ------------------------------------------------------------------------

@dataclass(frozen=True)
class Lib:
    """What the comparison takes from a library file: units (time and cap per report unit), the
    table templates, the thresholds (both sides must measure at the same ones)."""
    path: Path
    time_scale: float           # report time units per library time unit
    cap_scale: float            # report cap units per library cap unit
    templates: dict             # name -> ((variable, index or None), ...)
    thresholds: dict


@functools.lru_cache(maxsize=None)
def read_lib(path: str) -> Lib:
    h = read_header(path)
    head = parse_liberty(header_text(Path(path)))
    templates = {}
    for g in head.get_groups("lu_table_template"):
        axes = []
        for k in (1, 2, 3):
            var = g.get(f"variable_{k}")
            if var is None:
                break
            idx = g.get_array(f"index_{k}")[0] if g.get(f"index_{k}") is not None else None
            axes.append((_s(var), idx))
        templates[_s(g.args[0])] = tuple(axes)
    return Lib(Path(path), h.time_s / TIME_UNIT_S, h.cap_F / CAP_UNIT_F, templates, dict(h.thresholds))


def is_scalar(g, lib: Lib) -> bool:
    """A one-value table: Liberty's built-in `scalar` template, or a template with no variable."""
    tmpl = _s(g.args[0]) if g.args else ""
    return tmpl == SCALAR or lib.templates.get(tmpl, None) == ()


def read_table(g, lib: Lib) -> Table:
    tmpl = _s(g.args[0]) if g.args else ""
    if tmpl not in lib.templates:
        raise CompareError(f"{shown(lib.path)}: {g.group_name} uses unknown template {tmpl!r}")
    axes = []
    for k, (var, tidx) in enumerate(lib.templates[tmpl], start=1):
        if var not in VARIABLE_KIND:
            raise CompareError(f"{shown(lib.path)}: template {tmpl} variable {var} is not a delay table variable")
        idx = g.get_array(f"index_{k}")[0] if g.get(f"index_{k}") is not None else tidx
        if idx is None:
            raise CompareError(f"{shown(lib.path)}: {g.group_name} ({tmpl}) has no index_{k}")
        scale = lib.time_scale if VARIABLE_KIND[var] == "time" else lib.cap_scale
        idx = np.asarray(idx, dtype=float) * scale
        if np.any(np.diff(idx) <= 0):
            raise CompareError(f"{shown(lib.path)}: {g.group_name} index_{k} is not increasing: {idx}")
        axes.append((var, idx))
    vals = np.asarray(g.get_array("values"), dtype=float)
    shape = tuple(len(a) for _, a in axes)
    if vals.size != int(np.prod(shape)):
        raise CompareError(f"{shown(lib.path)}: {g.group_name} has {vals.size} values for indices {shape}")
    return Table(tuple(axes), vals.reshape(shape) * lib.time_scale)


@dataclass(frozen=True)
class Group:
    """A timing group: output pin, related pins, sense, type, condition and its tables."""
    pin: str
    related: tuple
    sense: str
    ttype: str
    when: str
    sdf_cond: str
    tables: dict = field(default_factory=dict)
    scalar: tuple = ()          # kinds present as scalar tables (skipped)

    @property
    def arc(self) -> str:
        """Our arc name form, e.g. A1->Y:negative_unate (recapo.cell.logic.Arc.name) for a combinational
        group; else the timing_type follows: TE_B->Z:negative_unate three_state_enable,
        CLK->Q:non_unate rising_edge, CLK->D:setup_rising (no sense), CLK->CLK:min_pulse_width."""
        head = f"{' '.join(self.related)}->{self.pin}:"
        if self.ttype == "combinational":
            head += self.sense
        else:
            head += f"{self.sense} {self.ttype}" if self.sense else self.ttype
        return head + (f" when {self.when}" if self.when else "")


def cell_groups(path: Path, cell: str) -> list[Group]:
    """Every timing group of `cell`, read from its cut-out text alone."""
    return list(_cell_groups(str(path), cell))


@functools.lru_cache(maxsize=None)
def _cell_groups(path: str, cell: str) -> tuple:
    lib = read_lib(path)
    text = cell_group_text(lib.path, cell)
    cg = parse_liberty("library (cut) {\n" + text + "\n}\n").get_groups("cell")[0]
    out = []
    for p in cg.get_groups("pin"):
        for t in p.get_groups("timing"):
            tabs, scalar = {}, []
            for kind in TABLES:
                gs = t.get_groups(kind)
                if len(gs) > 1:
                    raise CompareError(f"{shown(lib.path)} {cell} pin {_s(p.args[0])}: two {kind} in one timing group")
                if gs and is_scalar(gs[0], lib):
                    scalar.append(kind)
                elif gs:
                    tabs[kind] = read_table(gs[0], lib)
            out.append(Group(pin=_s(p.args[0]), related=tuple(_s(t.get("related_pin")).split()),
                             sense=_s(t.get("timing_sense")), ttype=_s(t.get("timing_type")) or "combinational",
                             when=_s(t.get("when")), sdf_cond=_s(t.get("sdf_cond")), tables=tabs,
                             scalar=tuple(scalar)))
    return tuple(out)


# --- matching and comparing -------------------------------------------------------------------

def match(ours: Group, shipped: list[Group]) -> tuple[list[Group], str]:
    """The shipped groups `ours` is compared with, and which tier of MATCH_RULE chose them."""
    same = [g for g in shipped if g.pin == ours.pin and len(ours.related) == 1 and ours.related[0] in g.related
            and g.ttype == ours.ttype]
    tier = [g for g in same if g.sense == ours.sense]
    how = "same sense" if ours.sense else "no sense (constraint)"
    if not tier:
        tier = [g for g in same if g.sense in ("non_unate", "")]
        how = "non_unate"
    if not tier and ours.sense == "non_unate":
        tier, how = same, "both senses"
    if not tier:
        raise CompareError(f"shipped has no timing group for {ours.arc} ({ours.ttype}); it has "
                           f"{sorted({g.arc for g in shipped if g.pin == ours.pin})}")
    uncond = [g for g in tier if not g.when]
    if uncond:
        return uncond, f"{how}, unconditional" + (f" (largest of {len(uncond)})" if len(uncond) > 1 else "")
    return tier, f"{how}, largest of {len(tier)} conditional groups"


def _shipped_tables(groups: list[Group], kind: str) -> list[Table]:
    ts = [g.tables[kind] for g in groups if kind in g.tables]
    if not ts:
        raise CompareError(f"no shipped {kind} in {[g.arc for g in groups]}"
                           + (" (only a scalar one)" if any(kind in g.scalar for g in groups) else ""))
    return ts


def shipped_value(groups: list[Group], kind: str, point: dict) -> tuple[float, bool]:
    """Largest interpolated shipped value over `groups` and whether any lookup extrapolated."""
    ts = _shipped_tables(groups, kind)
    return max(lookup(t, point) for t in ts), any(outside(t, point) for t in ts)


def constraint_floor(groups: list[Group], kind: str) -> float:
    """CONSTRAINT_FLOOR_FRAC x the largest |value| on the grid of the shipped `kind` tables of `groups`."""
    return CONSTRAINT_FLOOR_FRAC * max(float(np.max(np.abs(t.values))) for t in _shipped_tables(groups, kind))


def same_variables(ours: Table, shipped: Table, what: str) -> None:
    """Axes are matched by variable name: both tables must have the same variables."""
    vo, vs = sorted(v for v, _ in ours.axes), sorted(v for v, _ in shipped.axes)
    if vo != vs:
        raise CompareError(f"{what}: ours is over {vo}, the shipped over {vs}")


def relative_error_pct(ours: float, shipped: float) -> float:
    """(ours - shipped) / shipped in %. Where the shipped value is <= 0 (a delay with a slow input
    ramp and a light load goes negative) there is no relative error: the point is counted as
    infinitely far, with the sign of ours - shipped, so it can only hurt the median, never be
    dropped from it."""
    if shipped > 0:
        return 100.0 * (ours - shipped) / shipped
    return 0.0 if ours == shipped else math.copysign(math.inf, ours - shipped)


def constraint_error_pct(ours: float, shipped: float, floor: float) -> float:
    """(ours - shipped) / max(|shipped|, floor) in % (ERROR_RULE["constraint"]). A shipped table that is
    0 everywhere has floor 0: a point there follows relative_error_pct's rule (0 or infinitely far)."""
    scale = max(abs(shipped), floor)
    if scale > 0:
        return 100.0 * (ours - shipped) / scale
    return 0.0 if ours == shipped else math.copysign(math.inf, ours - shipped)


def error_pct(kind: str, ours: float, shipped: float, floor: float | None = None) -> float:
    """The error of one point of a `kind` table (ERROR_RULE)."""
    if kind in CONSTRAINT_TABLES:
        if floor is None:
            raise CompareError(f"{kind}: a constraint error needs the shipped table's floor")
        return constraint_error_pct(ours, shipped, floor)
    return relative_error_pct(ours, shipped)


def judge(errors_pct: list[float], bound: float = BOUND_PCT) -> dict:
    """The gate: median |error| <= bound (recapo.liberty.shipped.summarise), plus the signed median
    and how many points had no relative error (shipped <= 0)."""
    if not errors_pct:
        raise CompareError("no table point to compare")
    return {**summarise(errors_pct, bound), "median_error_pct": round(statistics.median(errors_pct), 3),
            "n_undefined": sum(1 for e in errors_pct if math.isinf(e))}


def _unit(var: str) -> str:
    return "ns" if VARIABLE_KIND[var] == "time" else "pF"


def _where(arc: str, kind: str, point: dict, o: float, s: float, e: float, ext: bool,
           floor: float | None = None) -> dict:
    if kind in DELAY_TABLES:
        at = {TRANS + "_ns": point.get(TRANS), LOAD + "_pF": point.get(LOAD)}
    else:
        at = {f"{v}_{_unit(v)}": x for v, x in point.items()}
    w = {"arc": arc, **at, "ours_ns": round(o, 7), "shipped_ns": round(s, 7), "error_pct": round(e, 3),
         "extrapolated": ext}
    if floor is not None:
        w["floor_ns"] = round(floor, 7)
    return w


def _point_values(w: dict) -> list:
    """The index values of a _where record, in its order."""
    return [v for k, v in w.items() if k.endswith(("_ns", "_pF")) and k not in ("ours_ns", "shipped_ns", "floor_ns")]


def kinds_of(g: Group, chosen: list[Group]) -> list[str]:
    """The table kinds of our group `g`, in TABLES order; the shipped groups taken must have the same
    non-scalar kinds (a kind on one side only would drop a figure or compare nothing)."""
    ko = [k for k in TABLES if k in g.tables]
    ks = [k for k in TABLES if any(k in s.tables for s in chosen)]
    if not ko:
        raise CompareError(f"ours {g.arc} ({g.ttype}) has no non-scalar table")
    if ko != ks:
        scal = sorted({k for s in chosen for k in s.scalar})
        raise CompareError(f"ours {g.arc} ({g.ttype}) has tables {ko}"
                           + (f" (scalar {list(g.scalar)})" if g.scalar else "")
                           + f", the shipped {[s.arc for s in chosen]} {ks}" + (f" (scalar {scal})" if scal else ""))
    return ko


def compare_groups(ours: list[Group], shipped: list[Group], bound: float = BOUND_PCT) -> dict:
    """Per table kind the gate over every arc and point of ours, the worst point (and every point
    with no relative error), and per arc the same figures."""
    if not ours:
        raise CompareError("ours has no timing group")
    for g in ours:
        if g.when:
            raise CompareError(f"ours {g.arc}: a conditional group (ours are the worst over side states)")
    names = [g.arc for g in ours]
    if len(set(names)) != len(names):
        twice = sorted(n for n in set(names) if names.count(n) > 1)
        raise CompareError(f"ours has two timing groups of one arc: {twice}")
    errs = {k: [] for k in TABLES}
    worst, undefined, n_ext = {k: None for k in TABLES}, {k: [] for k in TABLES}, {k: 0 for k in TABLES}
    arcs = {}
    for g in ours:
        chosen, how = match(g, shipped)
        kinds = kinds_of(g, chosen)
        a = {"matched": [s.arc for s in chosen], "rule": how}
        per, floors = {}, {}
        for kind in kinds:
            floor = constraint_floor(chosen, kind) if kind in CONSTRAINT_TABLES else None
            for t in _shipped_tables(chosen, kind):
                same_variables(g.tables[kind], t, f"{g.arc} {kind}")
            e_arc = []
            for point, o in g.tables[kind].points():
                s, ext = shipped_value(chosen, kind, point)
                e = error_pct(kind, o, s, floor)
                here = _where(g.arc, kind, point, o, s, e, ext, floor)
                n_ext[kind] += ext
                if math.isinf(e):
                    undefined[kind].append(here)
                if worst[kind] is None or abs(e) > abs(worst[kind]["error_pct"]):
                    worst[kind] = here
                e_arc.append(e)
            errs[kind] += e_arc
            per[kind] = judge(e_arc, bound)
            if floor is not None:
                floors[kind] = round(floor, 7)
        for f in ("median_abs_error_pct", "max_abs_error_pct"):
            a[f] = {k: per[k][f] for k in kinds}
        if any(per[k]["n_undefined"] for k in kinds):
            a["n_undefined"] = {k: per[k]["n_undefined"] for k in kinds}
        if floors:
            a["floor_ns"] = floors
        if g.scalar:
            a["scalar_skipped"] = list(g.scalar)
        arcs[g.arc] = a
    tables = {}
    for k in TABLES:
        if not errs[k]:
            continue
        tables[k] = {**judge(errs[k], bound), "extrapolated_points": n_ext[k], "worst": worst[k]}
        tables[k].pop("bound_pct")
        if undefined[k]:
            tables[k]["undefined_first"] = [[u["arc"], *_point_values(u), u["ours_ns"], u["shipped_ns"]]
                                            for u in undefined[k][:SHOW_UNDEFINED]]
    return {"tables": tables, "arcs": arcs, "errors_pct": {k: e for k, e in errs.items() if e}}


def compare_files(ours_path: Path, shipped_path: Path, cell: str, bound: float = BOUND_PCT) -> dict:
    """`cell` of library `ours_path` against the same cell of `shipped_path`."""
    lo, ls = read_lib(str(ours_path)), read_lib(str(shipped_path))
    diff = {a: (lo.thresholds[a], ls.thresholds[a]) for a in THRESHOLD_ATTRS if lo.thresholds[a] != ls.thresholds[a]}
    if diff:
        raise CompareError(f"thresholds differ (ours, shipped), the tables measure different things: {diff}")
    return {"ours_source": shown(ours_path), "shipped_source": shown(shipped_path),
            **compare_groups(cell_groups(ours_path, cell), cell_groups(shipped_path, cell), bound)}


# --- the project's samples --------------------------------------------------------------------

def sample_path(corner_name: str) -> Path:
    return SAMPLES / f"recapo_hd__{corner_name}.lib"


def figure(cell: str, kind: str, corner_name: str) -> str:
    return f"shipped_tables.median.{_cell(cell).short}.{kind}.{corner_name}"


def _check_index(side: Path, cell: str, groups: list[Group], rec: dict, keys: tuple, kinds: tuple) -> None:
    """Each (sidecar key, table variable) of `keys`: the sidecar's index equals the sample's axis."""
    for g in groups:
        for kind, t in g.tables.items():
            if kind not in kinds:
                continue
            axes = dict(t.axes)
            for key, var in keys:
                if key in rec and var in axes and (len(rec[key]) != len(axes[var])
                                                   or not np.allclose(rec[key], axes[var], rtol=1e-6, atol=0)):
                    raise CompareError(f"{shown(side)}: {cell} {key} {rec[key]} is not the sample's "
                                       f"{list(axes[var])} ({g.arc} {kind}): stale sidecar")


def sidecar_decks(cell: str, corner_name: str, groups: list[Group]) -> dict:
    """The deck hashes of `cell` from the sample's sidecar (reports/liberty__<corner>.json), if it has
    them: the delay tables' (`nldm`, or `seq_table` for a tri-state, latch or flop cell) as
    nldm_deck, the constraint tables' as constraint_deck. A sidecar whose index values are not the
    sample's is stale and an error."""
    side = REPO / "reports" / f"liberty__{corner_name}.json"
    if not side.is_file():
        return {}
    r = json.loads(side.read_text())
    rec = r.get("cells", {}).get(cell) or {}
    out = {}
    nl = rec.get("nldm") or rec.get("seq_table")
    if nl and "deck" in nl:
        _check_index(side, cell, groups, nl, (("index_1", TRANS), ("index_2", LOAD)), DELAY_TABLES)
        out |= {"nldm_deck": nl["deck"], "nldm_sidecar": shown(side)}
    con = rec.get("constraint")
    if con and "deck" in con:
        _check_index(side, cell, groups, con, (("index", "related_pin_transition"),
                                               ("index", "constrained_pin_transition")), CONSTRAINT_TABLES)
        out |= {"constraint_deck": con["deck"], "constraint_sidecar": shown(side)}
    return out


def compare(cell: str, corner_name: str, ours_path: Path | None = None, path_of=None) -> dict:
    """One cell's tables in `ours_path` (default: the committed sample) against the kit's at the
    same corner; `path_of(corner)` names our library at another corner for the corner scaling
    (default: the sample of that corner when ours_path is the sample, else no scaling)."""
    c = _cell(cell)
    ours_path = ours_path or sample_path(corner_name)
    if not ours_path.is_file():
        raise CompareError(f"no library {shown(ours_path)}")
    if path_of is None and ours_path == sample_path(corner_name):
        path_of = sample_path
    r = compare_files(ours_path, kit().shipped_lib(corner_name), c.name)
    return {"cell": c.name, "class": cell_class(c.name), "corner": corner_name, "netlist": "schematic",
            **sidecar_decks(c.name, corner_name, cell_groups(ours_path, c.name)), **r,
            "corner_scaling": corner_scaling(c.name, corner_name, path_of=path_of) if path_of else None}


def _overlap_points(a: Table, b: Table) -> list[dict]:
    """Grid points of `a` inside `b`'s grid, plus the corners of the box the two grids share."""
    ax, bx = dict(a.axes), dict(b.axes)
    if set(ax) != set(bx):
        return []
    box = {v: (max(ax[v][0], bx[v][0]), min(ax[v][-1], bx[v][-1])) for v in ax}
    if any(lo > hi for lo, hi in box.values()):
        return []
    pts = [p for p, _ in a.points() if all(box[v][0] <= p[v] <= box[v][1] for v in p)]
    pts += [dict(zip(box, c)) for c in itertools.product(*[(float(lo), float(hi)) for lo, hi in box.values()])]
    return pts


def corner_scaling(cell: str, corner_name: str, ref: str = REFERENCE_CORNER, path_of=sample_path) -> dict | None:
    """How far our corner moves the tables from `ref`, relative to how far the shipped corner moves
    them: per table kind the median over arcs and shared points of
    (ours at corner / ours at ref) / (shipped at corner / shipped at ref); 1 = the same scaling,
    < 1 ours move less (the error at the corner = the error at ref x this factor)."""
    if corner_name == ref:
        return None
    c = _cell(cell).name
    try:
        ok, oref = (cell_groups(path_of(k), c) for k in (corner_name, ref))
        sk, sref = (cell_groups(kit().shipped_lib(k), c) for k in (corner_name, ref))
    except (CompareError, KeyError, OSError, KitError) as e:
        return {"reference_corner": ref, "error": str(e)}
    by_arc = {g.arc: g for g in oref}
    ratios = {k: [] for k in TABLES if any(k in g.tables for g in ok)}
    for g in ok:
        if g.arc not in by_arc:
            continue
        mk, mref = match(g, sk)[0], match(by_arc[g.arc], sref)[0]
        for kind in TABLES:
            if kind not in g.tables or kind not in by_arc[g.arc].tables:
                continue
            if not any(kind in s.tables for s in mk) or not any(kind in s.tables for s in mref):
                continue
            for p in _overlap_points(g.tables[kind], by_arc[g.arc].tables[kind]):
                v = (lookup(g.tables[kind], p), lookup(by_arc[g.arc].tables[kind], p),
                     shipped_value(mk, kind, p)[0], shipped_value(mref, kind, p)[0])
                if min(v) > 0:
                    ratios[kind].append((v[0] / v[1]) / (v[2] / v[3]))
    return {"reference_corner": ref, **{k: round(statistics.median(r), 4) for k, r in ratios.items() if r},
            "n": {k: len(r) for k, r in ratios.items()}}


def measured_text(r: dict, kind: str) -> str:
    """The `measured` column of an UNMET.md row (and a check's message) for one figure."""
    t, w = r["tables"][kind], r["tables"][kind]["worst"]
    cs = r.get("corner_scaling") or {}
    scaling = f"; {r['corner']}/{cs['reference_corner']} scaling ours over shipped {cs[kind]}" if kind in cs else ""
    if kind in DELAY_TABLES:
        return (f"{t['median_abs_error_pct']} % over {t['n']} points (signed median {t['median_error_pct']} %"
                + (f", {t['n_undefined']} points with shipped <= 0" if t["n_undefined"] else "") + "), worst "
                f"{w['error_pct']} % at {w['arc']} {w[TRANS + '_ns']} ns {w[LOAD + '_pF']} pF"
                + scaling
                + f" [{r['ours_source']}, nldm {r.get('nldm_deck', 'no sidecar')}, ns, pF]")
    at = " ".join(f"{k.rsplit('_', 1)[0]} {v} {k.rsplit('_', 1)[1]}" for k, v in w.items()
                  if k.endswith(("_ns", "_pF")) and k not in ("ours_ns", "shipped_ns", "floor_ns"))
    return (f"{t['median_abs_error_pct']} % of max(|shipped|, floor) over {t['n']} points (signed median "
            f"{t['median_error_pct']} %" + (f", {t['n_undefined']} points with a shipped table 0 everywhere"
                                            if t["n_undefined"] else "") + "), worst "
            f"{w['error_pct']} % at {w['arc']} {at} (ours {w['ours_ns']} ns, shipped {w['shipped_ns']} ns, "
            f"floor {w.get('floor_ns')} ns)" + scaling
            + f" [{r['ours_source']}, constraint {r.get('constraint_deck', 'no sidecar')}, ns]")


def _finite(obj):
    """JSON has no infinity: a figure with no relative error is written null (n_undefined says why)."""
    if isinstance(obj, float) and not math.isfinite(obj):
        return None
    if isinstance(obj, dict):
        return {k: _finite(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_finite(v) for v in obj]
    return obj


def report_text(obj, indent: int = 0) -> str:
    """JSON with every dict or list of plain values on one line, so the report stays small and
    each figure reads as one line."""
    def plain(v):
        return not isinstance(v, (dict, list))

    def flat(v):
        return plain(v) or (isinstance(v, list) and all(plain(x) for x in v))

    if plain(obj) or (indent > 0 and all(flat(v) for v in (obj.values() if isinstance(obj, dict) else obj))):
        return json.dumps(_finite(obj), separators=(", ", ": "))
    pad, inner = " " * indent, " " * (indent + 1)
    if isinstance(obj, dict):
        body = [f"{inner}{json.dumps(k)}: {report_text(v, indent + 1)}" for k, v in obj.items()]
        return "{\n" + ",\n".join(body) + "\n" + pad + "}"
    body = [inner + report_text(v, indent + 1) for v in obj]
    return "[\n" + ",\n".join(body) + "\n" + pad + "]"


def histogram(errors: dict, path: Path | None = None) -> Path:
    """Signed errors per table kind over every cell and shipped corner: the four delay kinds always,
    a constraint kind when it has points (its errors are % of max(|shipped|, floor))."""
    kinds = [k for k in TABLES if k in DELAY_TABLES or errors.get(k)]
    n_inf = {k: sum(1 for x in errors.get(k, []) if not math.isfinite(x)) for k in kinds}
    errors = {k: [x for x in errors.get(k, []) if math.isfinite(x)] for k in kinds}
    allv = [abs(x) for k in kinds for x in errors[k]]
    lim = 10 * (int(max([BOUND_PCT] + allv) / 10) + 1)
    step = max(2, 2 * round(lim / 60))
    why = {k: "shipped <= 0" if k in DELAY_TABLES else "undefined" for k in kinds}
    panels = [(f"{k} ({len(errors[k])}" + (f"; {n_inf[k]} {why[k]}" if n_inf[k] else "") + ")", errors[k])
              for k in kinds]
    xlabels = [shipped.XLABEL if k in DELAY_TABLES else "ours - shipped,\n% of max(|shipped|, floor)" for k in kinds]
    return shipped.error_panels(panels, lim, step, "table points", path or reports_dir() / "hist_shipped_tables.png",
                                xlabels)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cells = [_cell(a).name for a in argv] or [c.name for c in selected_cells()]
    corners = [k for k in selected_corners() if k in SHIPPED_CORNERS]
    from .writer import candidate_path
    out = {"stage": "shipped_tables", "units": {"time": "ns", "capacitance": "pF",
                                                 "error": "% of shipped; constraint kinds: % of max(|shipped|, floor)"},
           "bound_median_abs_error_pct": BOUND_PCT, "match_rule": MATCH_RULE, "interpolation": INTERPOLATION,
           "rule": "per (cell, corner, table kind): median |error| over every arc and index point of ours; a point "
                   "where the shipped value is <= 0 has no relative error and counts as infinitely far (n_undefined); "
                   "constraint tables: error_rule",
           "error_rule": ERROR_RULE,
           "undefined_first": "[arc, input_net_transition ns, total_output_net_capacitance pF, ours ns, shipped ns]; "
                              "constraint kinds: [arc, related_pin_transition ns, constrained_pin_transition ns "
                              "(not for min_pulse_width), ours ns, shipped ns]",
           "corner_scaling": "per table kind the median over arcs and points inside both of our grids of "
                             "(ours at corner / ours at reference_corner) / "
                             "(shipped at corner / shipped at reference_corner)",
           "cells": {}}
    bad, hist = [], {k: [] for k in TABLES}
    for name in cells:
        for k in corners:
            short = _cell(name).short
            try:
                r = compare(name, k, candidate_path(k), path_of=candidate_path)
            except (CompareError, KeyError, ValueError, OSError, KitError) as e:
                out["cells"].setdefault(name, {})[k] = {"error": str(e)}
                bad.append(f"{short} {k}: no comparison ({e})")
                continue
            for kind, e in r.pop("errors_pct").items():
                hist[kind] += e
            for kind, t in r["tables"].items():
                t["figure"] = figure(name, kind, k)
                print(f"{short:9s} {k} {kind:15s} {'<=' if t['met'] else '> '} {BOUND_PCT:g} %: "
                      f"{measured_text(r, kind)}")
            out["cells"].setdefault(name, {})[k] = r
    atomic.write_text(reports_dir() / "shipped_tables.json", report_text(out) + "\n")
    histogram(hist)
    for b in bad:
        print(b, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
