"""Comparison only: our NLDM tables against the shipped sky130_fd_sc_hd Liberty (issue 6).

Only the cell's group is read from the shipped library (its text is cut out first, as
recapo.liberty.shipped does, then parsed), plus the header's units, thresholds and table templates;
nothing from it enters our libraries. Ours are the committed samples/recapo_hd__<corner>.lib.

Matching rule (MATCH_RULE): for each of our timing groups (output pin, related_pin, timing_sense,
timing_type) the shipped groups of the same output pin whose related_pin lists our related pin and
whose timing_type is ours (combinational when absent) are taken, of the same timing_sense, else
the non_unate ones (a non_unate group covers both senses). Among those, the unconditional groups
(no `when`; sdf_cond only labels SDF and is ignored) if any, else every conditional group, the
shipped value at a point being the largest over the groups taken. Ours carry no `when` and are
the worst case over the side states, so the largest over the shipped states is the like value.

The shipped table is interpolated at OUR index points as OpenSTA's table model does: per axis the
segment holding the point, the end segment outside the grid, and multilinear weights (bilinear
inside the grid, linear extrapolation outside). Axes are matched by the template's variable names,
units converted through each library's header (ns, pF in the report). error = (ours - shipped) /
shipped in %. Figure per (cell, corner, table kind): median |error| over every arc and point of
ours, bound BOUND_PCT; the worst point is reported with where it is.

    python -m recapo.liberty.shipped_tables [--unmet-rows] [cell...]

(default $RECAPO_CELLS at the shipped corners among $RECAPO_CORNERS) writes
<reports>/shipped_tables.json and <reports>/hist_shipped_tables.png (signed errors per table kind).
A figure missed must have its row in UNMET.md (shipped_tables.median.<cell>.<table>.<corner>), a
figure met must not; otherwise the exit status is 1. --unmet-rows prints the rows every missed
figure needs (UNMET.md is edited by hand). Beside each figure at ss/ff, corner_scaling compares how
far our corner moves the tables from tt_025C_1v80 with how far the shipped corner does.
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

from .. import atomic, unmet
from ..cell.model import cell as _cell, selected_cells
from ..kit import REPO, SHIPPED_CORNERS, KitError, kit, reports_dir, selected_corners, shown
from .header import REFERENCE_CORNER, THRESHOLD_ATTRS, header_text, read_header
from . import shipped
from .shipped import cell_class, cell_group_text, summarise

BOUND_PCT = 25.0          # sign-off: median |error| per (cell, corner, table kind), schematic netlist
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SAMPLES = REPO / "samples"
# Report units: every time in ns, every capacitance in pF, whatever the libraries use.
TIME_UNIT_S, CAP_UNIT_F = 1e-9, 1e-12
# Template variables a delay/transition table may use, and which unit each index is in.
VARIABLE_KIND = {"input_net_transition": "time", "total_output_net_capacitance": "cap",
                 "related_pin_transition": "time", "constrained_pin_transition": "time"}
SHOW_UNDEFINED = 3        # points with shipped <= 0 listed per table kind (all are counted in n_undefined)
TRANS, LOAD = "input_net_transition", "total_output_net_capacitance"
MATCH_RULE = ("same output pin, related_pin and timing_type; same timing_sense, else non_unate; the unconditional "
              "groups (no when) if any, else the largest over every conditional group at each point")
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

    @property
    def arc(self) -> str:
        """Our arc name form, e.g. A1->Y:negative_unate (recapo.cell.logic.Arc.name)."""
        return f"{' '.join(self.related)}->{self.pin}:{self.sense}" + (f" when {self.when}" if self.when else "")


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
            tabs = {}
            for kind in TABLES:
                gs = t.get_groups(kind)
                if len(gs) > 1:
                    raise CompareError(f"{shown(lib.path)} {cell} pin {_s(p.args[0])}: two {kind} in one timing group")
                if gs:
                    tabs[kind] = read_table(gs[0], lib)
            out.append(Group(pin=_s(p.args[0]), related=tuple(_s(t.get("related_pin")).split()),
                             sense=_s(t.get("timing_sense")), ttype=_s(t.get("timing_type")) or "combinational",
                             when=_s(t.get("when")), sdf_cond=_s(t.get("sdf_cond")), tables=tabs))
    return tuple(out)


# --- matching and comparing -------------------------------------------------------------------

def match(ours: Group, shipped: list[Group]) -> tuple[list[Group], str]:
    """The shipped groups `ours` is compared with, and which tier of MATCH_RULE chose them."""
    same = [g for g in shipped if g.pin == ours.pin and len(ours.related) == 1 and ours.related[0] in g.related
            and g.ttype == ours.ttype]
    tier = [g for g in same if g.sense == ours.sense]
    how = "same sense"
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


def shipped_value(groups: list[Group], kind: str, point: dict) -> tuple[float, bool]:
    """Largest interpolated shipped value over `groups` and whether any lookup extrapolated."""
    ts = [g.tables[kind] for g in groups if kind in g.tables]
    if not ts:
        raise CompareError(f"no shipped {kind} in {[g.arc for g in groups]}")
    return max(lookup(t, point) for t in ts), any(outside(t, point) for t in ts)


def relative_error_pct(ours: float, shipped: float) -> float:
    """(ours - shipped) / shipped in %. Where the shipped value is <= 0 (a delay with a slow input
    ramp and a light load goes negative) there is no relative error: the point is counted as
    infinitely far, with the sign of ours - shipped, so it can only hurt the median, never be
    dropped from it."""
    if shipped > 0:
        return 100.0 * (ours - shipped) / shipped
    return 0.0 if ours == shipped else math.copysign(math.inf, ours - shipped)


def judge(errors_pct: list[float], bound: float = BOUND_PCT) -> dict:
    """The gate: median |error| <= bound (recapo.liberty.shipped.summarise), plus the signed median
    and how many points had no relative error (shipped <= 0)."""
    if not errors_pct:
        raise CompareError("no table point to compare")
    return {**summarise(errors_pct, bound), "median_error_pct": round(statistics.median(errors_pct), 3),
            "n_undefined": sum(1 for e in errors_pct if math.isinf(e))}


def _where(arc: str, point: dict, o: float, s: float, e: float, ext: bool) -> dict:
    return {"arc": arc, TRANS + "_ns": point.get(TRANS), LOAD + "_pF": point.get(LOAD), "ours_ns": round(o, 7),
            "shipped_ns": round(s, 7), "error_pct": round(e, 3), "extrapolated": ext}


def compare_groups(ours: list[Group], shipped: list[Group], bound: float = BOUND_PCT) -> dict:
    """Per table kind the gate over every arc and point of ours, the worst point (and every point
    with no relative error), and per arc the same figures."""
    if not ours:
        raise CompareError("ours has no timing group")
    for g in ours:
        if g.when:
            raise CompareError(f"ours {g.arc}: a conditional group (ours are the worst over side states)")
    errs = {k: [] for k in TABLES}
    worst, undefined, n_ext = {k: None for k in TABLES}, {k: [] for k in TABLES}, {k: 0 for k in TABLES}
    arcs = {}
    for g in ours:
        chosen, how = match(g, shipped)
        a = {"matched": [s.arc for s in chosen], "rule": how}
        per = {}
        for kind in TABLES:
            if kind not in g.tables:
                raise CompareError(f"ours {g.arc} lacks {kind}")
            e_arc = []
            for point, o in g.tables[kind].points():
                s, ext = shipped_value(chosen, kind, point)
                e = relative_error_pct(o, s)
                here = _where(g.arc, point, o, s, e, ext)
                n_ext[kind] += ext
                if math.isinf(e):
                    undefined[kind].append(here)
                if worst[kind] is None or abs(e) > abs(worst[kind]["error_pct"]):
                    worst[kind] = here
                e_arc.append(e)
            errs[kind] += e_arc
            per[kind] = judge(e_arc, bound)
        for f in ("median_abs_error_pct", "max_abs_error_pct"):
            a[f] = {k: per[k][f] for k in TABLES}
        if any(per[k]["n_undefined"] for k in TABLES):
            a["n_undefined"] = {k: per[k]["n_undefined"] for k in TABLES}
        arcs[g.arc] = a
    tables = {}
    for k in TABLES:
        tables[k] = {**judge(errs[k], bound), "extrapolated_points": n_ext[k], "worst": worst[k]}
        tables[k].pop("bound_pct")
        if undefined[k]:
            tables[k]["undefined_first"] = [[u["arc"], u[TRANS + "_ns"], u[LOAD + "_pF"], u["ours_ns"], u["shipped_ns"]]
                                            for u in undefined[k][:SHOW_UNDEFINED]]
    return {"tables": tables, "arcs": arcs, "errors_pct": errs}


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


def nldm_deck(cell: str, corner_name: str, groups: list[Group]) -> dict:
    """The NLDM deck hash of `cell` from the sample's sidecar (reports/liberty__<corner>.json),
    if it has one; a sidecar whose index values are not the sample's is stale and an error."""
    side = REPO / "reports" / f"liberty__{corner_name}.json"
    if not side.is_file():
        return {}
    r = json.loads(side.read_text())
    nl = (r.get("cells", {}).get(cell) or {}).get("nldm")
    if not nl or "deck" not in nl:
        return {}
    for g in groups:
        for kind, t in g.tables.items():
            axes = dict(t.axes)
            for key, var in (("index_1", TRANS), ("index_2", LOAD)):
                if key in nl and var in axes and (len(nl[key]) != len(axes[var])
                                                  or not np.allclose(nl[key], axes[var], rtol=1e-6, atol=0)):
                    raise CompareError(f"{shown(side)}: {cell} {key} {nl[key]} is not the sample's "
                                       f"{list(axes[var])} ({g.arc} {kind}): stale sidecar")
    return {"nldm_deck": nl["deck"], "nldm_sidecar": shown(side)}


def compare(cell: str, corner_name: str, ours_path: Path | None = None) -> dict:
    c = _cell(cell)
    ours_path = ours_path or sample_path(corner_name)
    if not ours_path.is_file():
        raise CompareError(f"no sample library {shown(ours_path)}")
    r = compare_files(ours_path, kit().shipped_lib(corner_name), c.name)
    return {"cell": c.name, "class": cell_class(c.name), "corner": corner_name, "netlist": "schematic",
            **nldm_deck(c.name, corner_name, cell_groups(ours_path, c.name)), **r,
            "corner_scaling": corner_scaling(c.name, corner_name) if ours_path == sample_path(corner_name) else None}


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


def corner_scaling(cell: str, corner_name: str, ref: str = REFERENCE_CORNER) -> dict | None:
    """How far our corner moves the tables from `ref`, relative to how far the shipped corner moves
    them: per table kind the median over arcs and shared points of
    (ours at corner / ours at ref) / (shipped at corner / shipped at ref); 1 = the same scaling,
    < 1 ours move less (the error at the corner = the error at ref x this factor)."""
    if corner_name == ref:
        return None
    c = _cell(cell).name
    try:
        ok, oref = (cell_groups(sample_path(k), c) for k in (corner_name, ref))
        sk, sref = (cell_groups(kit().shipped_lib(k), c) for k in (corner_name, ref))
    except (CompareError, KeyError, OSError, KitError) as e:
        return {"reference_corner": ref, "error": str(e)}
    by_arc = {g.arc: g for g in oref}
    ratios = {k: [] for k in TABLES}
    for g in ok:
        if g.arc not in by_arc:
            continue
        mk, mref = match(g, sk)[0], match(by_arc[g.arc], sref)[0]
        for kind in TABLES:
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
    return (f"{t['median_abs_error_pct']} % over {t['n']} points (signed median {t['median_error_pct']} %"
            + (f", {t['n_undefined']} points with shipped <= 0" if t["n_undefined"] else "") + "), worst "
            f"{w['error_pct']} % at {w['arc']} {w[TRANS + '_ns']} ns {w[LOAD + '_pF']} pF"
            + scaling
            + f" [{r['ours_source']}, nldm {r.get('nldm_deck', 'no sidecar')}, ns, pF]")


def unmet_row(r: dict, kind: str) -> str:
    goal = (f"median abs error of {kind} against the kit's shipped Liberty (interpolated at our index points) "
            f"<= {BOUND_PCT:g} % over every arc and point (schematic netlist)")
    return f"| {figure(r['cell'], kind, r['corner'])} | {goal} | {measured_text(r, kind)} | 6 |"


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
    """Signed errors per table kind over every cell and shipped corner."""
    n_inf = {k: sum(1 for x in errors.get(k, []) if not math.isfinite(x)) for k in TABLES}
    errors = {k: [x for x in errors.get(k, []) if math.isfinite(x)] for k in TABLES}
    allv = [abs(x) for k in TABLES for x in errors[k]]
    lim = 10 * (int(max([BOUND_PCT] + allv) / 10) + 1)
    step = max(2, 2 * round(lim / 60))
    panels = [(f"{k} ({len(errors[k])}" + (f"; {n_inf[k]} shipped <= 0" if n_inf[k] else "") + ")", errors[k])
              for k in TABLES]
    return shipped.error_panels(panels, lim, step, "table points", path or reports_dir() / "hist_shipped_tables.png")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    rows = "--unmet-rows" in argv
    cells = [_cell(a).name for a in argv if a != "--unmet-rows"] or [c.name for c in selected_cells()]
    corners = [k for k in selected_corners() if k in SHIPPED_CORNERS]
    proposed = []
    out = {"stage": "shipped_tables", "units": {"time": "ns", "capacitance": "pF", "error": "% of shipped"},
           "bound_median_abs_error_pct": BOUND_PCT, "match_rule": MATCH_RULE, "interpolation": INTERPOLATION,
           "rule": "per (cell, corner, table kind): median |error| over every arc and index point of ours; a point "
                   "where the shipped value is <= 0 has no relative error and counts as infinitely far (n_undefined)",
           "undefined_first": "[arc, input_net_transition ns, total_output_net_capacitance pF, ours ns, shipped ns]",
           "corner_scaling": "per table kind the median over arcs and points inside both of our grids of "
                             "(ours at corner / ours at reference_corner) / "
                             "(shipped at corner / shipped at reference_corner)",
           "cells": {}}
    bad, hist = [], {k: [] for k in TABLES}
    for name in cells:
        for k in corners:
            short = _cell(name).short
            try:
                r = compare(name, k)
            except (CompareError, KeyError, ValueError, OSError, KitError) as e:
                out["cells"].setdefault(name, {})[k] = {"error": str(e)}
                bad.append(f"{short} {k}: no comparison ({e})")
                continue
            for kind, e in r.pop("errors_pct").items():
                hist[kind] += e
            for kind, t in r["tables"].items():
                fig = figure(name, kind, k)
                t["figure"], t["unmet_listed"] = fig, unmet.listed(fig)
                if t["met"] == t["unmet_listed"]:
                    bad.append(f"{fig}: {'met but listed in' if t['met'] else 'missed and not listed in'} UNMET.md")
                if not t["met"]:
                    proposed.append(unmet_row(r, kind))
                print(f"{short:9s} {k} {kind:15s} {'<=' if t['met'] else '> '} {BOUND_PCT:g} %: "
                      f"{measured_text(r, kind)}")
            out["cells"].setdefault(name, {})[k] = r
    atomic.write_text(reports_dir() / "shipped_tables.json", report_text(out) + "\n")
    histogram(hist)
    if rows:
        print("\n".join(["proposed UNMET.md rows (every figure missed now):"] + proposed))
    for b in bad:
        print(b, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
