"""Truth table of a cell from its own netlist: dc operating point at every input code.

One deck per (cell, corner, netlist) with all codes in a control loop (decks/truth_table.sp).

Functional criterion: every output at every code is a logic level, i.e. at or below LOW x Vdd or
at or above HIGH x Vdd (20 % / 80 %). A code whose output sits between is not a logic level: the
cell is not functional at that corner. That is a finding (NotFunctional, a SimError naming the
deck), stored with its levels so the Liberty writer can mark the cell dont_use there; any other
failure (ngspice error, missing .meas, codes out of order) is a plain SimError and nothing is
stored. At a functional corner the table must equal the kit's functional Verilog (a mismatch is an
error naming the code) and the table of every other functional corner.

Vmin (decks/truth_vmin.sp): the same table at every supply of a grid in one model load; Vmin is the
lowest grid supply from which every supply up to the top of the grid classifies all codes with the
same rule, per process/temperature.

Results: work/results/truth/<cell>__<corner>__<netlist>.json; `python -m recapo.cell.truth`
writes reports/truth.json for the default cells.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import atomic
from ..kit import REPO, SPINE_CORNERS, KitError, corner
from ..sim.runner import Deck, SimError, cards, make_deck, run_all, work_dir
from . import logic
from . import netlist as _netlist
from .model import cell

LOW, HIGH = 0.2, 0.8   # fraction of Vdd: outside [LOW, HIGH] is a logic level
REPORT = REPO / "reports" / "truth.json"
# Vmin grid: from the 0.2 V spine end upwards; fine enough to place Vmin within 25 mV.
VMIN_START, VMIN_STOP, VMIN_STEP = 0.20, 0.60, 0.025
VMIN_CONDITIONS = ("tt_025C", "ss_100C", "ff_n40C")


class NotFunctional(SimError):
    """The run is complete but some output is no logic level: a finding about the cell."""


def _label(out: str) -> str:
    return "v_" + out.lower()


def _deck_params(c, source) -> dict:
    if c.sequential:
        raise KitError(f"{c.name} is sequential: its truth table needs clocked sequences, not codes")
    n = len(c.inputs)
    return dict(netlist=c.netlist(source).deck_text, cell=c.name, netlist_name=_netlist.source_name(source),
                ports=c.instance_nodes(), ncodes=2 ** n,
                out_labels=" ".join(_label(o) for o in c.outputs),
                input_sources=cards("vdc", [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}", "value": 0}
                                            for p in c.inputs]),
                set_inputs=cards("code_bit", [{"name": f"in_{p.lower()}", "weight": 2 ** (n - 1 - k)}
                                              for k, p in enumerate(c.inputs)]),
                print_outputs=cards("echo_v", [{"label": _label(o), "node": f"out_{o.lower()}"} for o in c.outputs]))


def truth_deck(c, corner_name: str, source="schematic") -> Deck:
    c = cell(c)
    if c.kind != "combinational":
        from . import truth_seq
        return truth_seq.truth_deck(c, corner_name, source)
    return make_deck(f"truth_table/{c.name}/{corner_name}/{_netlist.source_name(source)}", "truth_table",
                     corner_name, **_deck_params(c, source))


def levels(ys, vdd: float) -> list[int | None]:
    """The classification rule: 1 at or above HIGH x Vdd, 0 at or below LOW x Vdd, None between."""
    out = []
    for y in ys:
        f = y / vdd
        out.append(None if LOW < f < HIGH else (1 if f >= HIGH else 0))
    return out


def _rail_distance(y: float, vdd: float) -> float:
    return min(y / vdd, 1 - y / vdd)


def classify(deck: Deck, res: dict, vdd: float, inputs: list[str], outputs: list[str]) -> dict[str, list[int]]:
    n = 2 ** len(inputs)
    codes = [int(round(x)) for x in res["meas"]["code"]]
    if codes != list(range(n)):
        raise SimError(deck, f"expected {n} codes in order, got {len(codes)} codes")
    bits = {}
    for o in outputs:
        ys = res["meas"][_label(o)]
        if len(ys) != n:
            raise SimError(deck, f"expected {n} levels of {o}, got {len(ys)}")
        bits[o] = levels(ys, vdd)
        for c, (y, b) in enumerate(zip(ys, bits[o])):
            if b is None:
                raise NotFunctional(deck, f"code {c:0{len(inputs)}b} ({','.join(inputs)}): {o} = {y:.4g} V is "
                                          f"{100 * y / vdd:.1f} % of Vdd, not a logic level")
    return bits


def cross_check(c, deck: Deck, bits: dict[str, list[int]]) -> None:
    """Our table against the kit's functional Verilog: a mismatch is an error naming the code."""
    ref = c.verilog_table()
    for o in c.outputs:
        for code, (a, b) in enumerate(zip(bits[o], ref.bits[o])):
            if a != b:
                vals = logic.code_values(code, c.inputs)
                raise SimError(deck, f"{o} at code {code:0{len(c.inputs)}b} {vals} is {a}, the kit's functional "
                                     f"Verilog says {b}")


def result_path(c, corner_name: str, source="schematic") -> Path:
    c = cell(c)
    return work_dir() / "results" / "truth" / f"{c.name}__{corner_name}__{_netlist.source_name(source)}.json"


def compute(c, corners=tuple(SPINE_CORNERS), source="schematic") -> dict[str, dict]:
    """Truth table per corner. A corner where the cell is not functional gets a record with
    "functional": false and its levels (a finding, not raised here). A failed run, a table that
    differs from the Verilog or from another functional corner's, is an error naming its deck;
    the corners that passed are still written."""
    c = cell(c)
    if c.kind != "combinational":
        from . import truth_seq
        out = truth_seq.compute(c, corners, source)
        for k, v in out.items():
            atomic.write_json(result_path(c, k, source), v)
        return out
    decks = [truth_deck(c, k, source) for k in corners]
    results = run_all(decks)
    out, errors = {}, {}
    for k, d, r in zip(corners, decks, results):
        vdd = corner(k).vdd
        ys = {o: r["meas"][_label(o)] for o in c.outputs}
        worst_o, worst_c = max(((o, i) for o in c.outputs for i in range(len(ys[o]))),
                               key=lambda x: _rail_distance(ys[x[0]][x[1]], vdd))
        rec = {"cell": c.name, "corner": k, "netlist": _netlist.source_name(source), "deck": d.hash[:12],
               "units": "V", "inputs": c.inputs, "outputs": c.outputs, "y_V": ys, "vdd_V": vdd,
               "level_pct": {o: [round(100 * y / vdd, 3) for y in v] for o, v in ys.items()},
               # how far the worst code sits from its nearest rail, % of Vdd (50 = mid-rail)
               "worst_rail_distance_pct": float(f"{100 * _rail_distance(ys[worst_o][worst_c], vdd):.3g}"),
               "worst_output": worst_o, "worst_code": f"{worst_c:0{len(c.inputs)}b}",
               "worst_y_V": ys[worst_o][worst_c], "worst_level_pct": round(100 * ys[worst_o][worst_c] / vdd, 3)}
        try:
            bits = classify(d, r, vdd, c.inputs, c.outputs)
            cross_check(c, d, bits)
        except NotFunctional as e:
            rec.update(functional=False, finding=e.why)
            out[k] = rec
            continue
        except SimError as e:
            errors[k] = e
            rec["error"] = str(e)
            out[k] = rec
            continue
        t = logic.Table(tuple(c.inputs), tuple(c.outputs), {o: tuple(b) for o, b in bits.items()})
        fn = {o: t.function(o) for o in c.outputs}
        for o in c.outputs:
            logic.check_function(fn[o], bits[o], c.inputs)
        rec.update(functional=True, bits=bits, function=fn,
                   timing_sense={o: {p: t.timing_sense(p, o) for p in c.inputs} for o in c.outputs})
        out[k] = rec
    good = [k for k in corners if k not in errors and out[k]["functional"]]
    for k in good[1:]:
        if out[k]["bits"] != out[good[0]]["bits"]:
            errors[k] = SimError(decks[list(corners).index(k)], f"truth table differs from {good[0]}")
            out[k]["error"] = str(errors[k])
    for k, v in out.items():
        p = result_path(c, k, source)
        if "error" in v:
            p.unlink(missing_ok=True)
        else:
            atomic.write_json(p, v)
    if errors:
        e = next(iter(errors.values()))
        if len(errors) > 1:
            raise SimError(e.deck, f"{e.why} (and {len(errors) - 1} more corners failed: {', '.join(list(errors)[1:])})")
        raise e
    return out


def prefetch(pairs, source="schematic") -> None:
    """Run, in one run_all, the truth decks of every (cell, corner) pair whose stored record is not
    today's. status() of each pair then reads its result from the cache instead of running its deck
    alone: a stage that asks many cells whether they work (c.functional) waits for one batch of
    decks side by side, not for a chain of single ones. Nothing is judged here."""
    from . import truth_seq
    decks = []
    for c, k in pairs:
        c = cell(c)
        d = (truth_deck if c.kind == "combinational" else truth_seq.truth_deck)(c, k, source)
        p = result_path(c, k, source)
        if not (p.is_file() and json.loads(p.read_text()).get("deck") == d.hash[:12]):
            decks.append(d)
    if decks:
        run_all(decks)


def status(c, corner_name: str = "tt_025C_1v80", source="schematic") -> dict:
    """The record of one corner, functional or not ("functional": bool); a failed run raises.
    The stored record is used if it belongs to today's deck, else the (cached) deck is rerun."""
    c = cell(c)
    p = result_path(c, corner_name, source)
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == truth_deck(c, corner_name, source).hash[:12] and "functional" in r:
            return r
    return compute(c, (corner_name,), source)[corner_name]


def load(c, corner_name: str = "tt_025C_1v80", source="schematic") -> dict:
    """The table of a functional corner; NotFunctional (naming the deck) where the cell has none."""
    c = cell(c)
    r = status(c, corner_name, source)
    if not r["functional"]:
        raise NotFunctional(truth_deck(c, corner_name, source), r["finding"])
    return r


# --- Vmin scan ---------------------------------------------------------------------------------

def vmin_deck(c, condition: str, source="schematic", start: float = VMIN_START,
              stop: float = VMIN_STOP, step: float = VMIN_STEP) -> Deck:
    """condition: process and temperature as in a corner name, e.g. tt_025C."""
    c = cell(c)
    nsteps = int(round((stop - start) / step))
    if abs(start + nsteps * step - stop) > 1e-9 or nsteps < 1:
        raise ValueError(f"Vmin grid {start}..{stop} V is not a whole number of {step} V steps")
    # The supply in the corner name is a placeholder: the deck scans it (its ${vdd} is not used).
    return make_deck(f"truth_vmin/{c.name}/{condition}/{_netlist.source_name(source)}", "truth_vmin",
                     f"{condition}_1v80", vstart=start, vstop=stop, vstep=step, nsteps=nsteps,
                     **_deck_params(c, source))


def vmin_rows(c, deck: Deck, res: dict) -> list[dict]:
    """Per supply: the levels and classification of all codes (same rule as the truth table)."""
    n = 2 ** len(c.inputs)
    vs, codes = res["meas"]["vs"], [int(round(x)) for x in res["meas"]["code"]]
    ys = {o: res["meas"][_label(o)] for o in c.outputs}
    if len(vs) % n or codes != list(range(n)) * (len(vs) // n) or any(len(y) != len(vs) for y in ys.values()):
        raise SimError(deck, f"expected whole tables of {n} codes in order, got {len(vs)}/{len(codes)} rows")
    rows = []
    for k in range(0, len(vs), n):
        v = vs[k]
        if any(abs(x - v) > 1e-9 for x in vs[k:k + n]):
            raise SimError(deck, f"supply changed inside the table at row {k}")
        y = {o: ys[o][k:k + n] for o in c.outputs}
        bits = {o: levels(y[o], v) for o in c.outputs}
        wo, wc = max(((o, i) for o in c.outputs for i in range(n)), key=lambda x: _rail_distance(y[x[0]][x[1]], v))
        rows.append({"vdd_V": round(v, 6), "functional": all(None not in b for b in bits.values()), "bits": bits,
                     "worst_output": wo, "worst_code": f"{wc:0{len(c.inputs)}b}",
                     "worst_level_pct": round(100 * y[wo][wc] / v, 3)})
    return rows


def vmin(c, conditions=VMIN_CONDITIONS, source="schematic") -> dict:
    """Vmin per process/temperature: the lowest grid supply from which every grid supply up to the
    top classifies every code; None (a finding) if the top of the grid does not. The grid's tables
    must agree with each other where they classify (one function at every functional supply)."""
    c = cell(c)
    if c.kind != "combinational":
        from . import truth_seq
        return truth_seq.vmin(c, conditions, source)
    decks = [vmin_deck(c, k, source) for k in conditions]
    results = run_all(decks)
    out = {}
    for k, d, r in zip(conditions, decks, results):
        rows = vmin_rows(c, d, r)
        vm = None
        for row in reversed(rows):
            if not row["functional"]:
                break
            vm = row
        tables = {json.dumps(row["bits"], sort_keys=True) for row in rows if row["functional"]}
        if len(tables) > 1:
            raise SimError(d, f"the functional supplies give {len(tables)} different truth tables")
        out[k] = {"vmin_V": vm["vdd_V"] if vm else None, "deck": d.hash[:12],
                  # at the grid's bottom Vmin is only an upper bound: the cell may work lower still
                  "at_grid_bottom": bool(vm) and vm is rows[0], "process": k.split("_")[0],
                  "temp_C": corner(f"{k}_1v80").temp, "bits_at_vmin": vm["bits"] if vm else None,
                  "functional_below_vmin_V": [row["vdd_V"] for row in rows
                                              if row["functional"] and vm and row["vdd_V"] < vm["vdd_V"]],
                  "scan": [{x: row[x] for x in ("vdd_V", "functional", "worst_output", "worst_code", "worst_level_pct")}
                           for row in rows]}
    return {"units": "V", "grid_V": [VMIN_START, VMIN_STOP, VMIN_STEP], "netlist": _netlist.source_name(source),
            "rule": f"every code below {100 * LOW:g} % or above {100 * HIGH:g} % of the supply, at this and every "
                    "higher grid supply", "conditions": out}


REPORT_FIELDS = ("deck", "functional", "function", "worst_rail_distance_pct", "finding", "worst_output",
                 "worst_code", "worst_level_pct")


def report_corner(c, corner_name: str, r: dict) -> dict:
    """The report's fields of one corner's record. A field is null only where the record cannot
    have it: a functional corner has no finding, a not-functional one no function, and a working
    latch, flop or tri-state cell no worst code (every sample of it is a logic level). Any other
    field missing from the record is an error naming it (it was written as null before)."""
    if "functional" not in r:
        raise SimError(truth_deck(c, corner_name), f"{c.name} {corner_name} truth record has no functional")
    absent = {"finding"} if r["functional"] else {"function"}
    if r["functional"] and c.kind != "combinational":
        absent |= {"worst_output", "worst_code", "worst_level_pct"}
    missing = [x for x in REPORT_FIELDS if x not in absent and x not in r]
    extra = [x for x in REPORT_FIELDS if x in absent and x in r]
    if missing or extra:
        raise SimError(truth_deck(c, corner_name), f"{c.name} {corner_name} truth record "
                       + (f"has no {', '.join(missing)}" if missing else "")
                       + ("; " if missing and extra else "")
                       + (f"has {', '.join(extra)}, which a {'working' if r['functional'] else 'failing'} "
                          f"{c.kind} corner cannot have" if extra else ""))
    return {x: None if x in absent else r[x] for x in REPORT_FIELDS}


def main(argv=None) -> int:
    from ..kit import reports_dir, selected_corners
    from .model import cell, selected_cells
    argv = sys.argv[1:] if argv is None else argv
    cells = [cell(a) for a in argv] or selected_cells()
    corners = tuple(selected_corners())
    # Vmin of the process/temperature conditions the selection has (the spine's four corners: all
    # three; CI's: tt_025C): a latch's or flop's scan is a deck and a time scale per grid supply
    conditions = tuple(k for k in VMIN_CONDITIONS if any(x.startswith(k + "_") for x in corners))
    # every deck of the set at once (parallel, cached); the per-cell loop below reads the cache
    run_all([truth_deck(c, k) for c in cells for k in corners]
            + [vmin_deck(c, k) for c in cells if c.kind == "combinational" for k in conditions])
    rep = {"stage": "truth", "units": "V (level_pct: % of Vdd)", "thresholds_pct_of_vdd": [100 * LOW, 100 * HIGH],
           "cells": {}}
    for c in cells:
        recs = compute(c, corners)
        vm = vmin(c, conditions)
        rep["cells"][c.name] = {
            "corners": {k: report_corner(c, k, r) for k, r in recs.items()},
            "vmin_V": {k: {x: v[x] for x in ("vmin_V", "deck", "at_grid_bottom")} for k, v in vm["conditions"].items()}}
        for k, r in recs.items():
            what = r["function"] if r["functional"] else f"NOT FUNCTIONAL: {r['finding']}"
            print(f"{c.short:10s} {k} [{r['deck']}]: {what}")
        print(f"{c.short:10s} Vmin " + ", ".join(f"{k} {v['vmin_V']} V [{v['deck']}]" for k, v in vm["conditions"].items()))
    rep["vmin_grid_V"] = [VMIN_START, VMIN_STOP, VMIN_STEP]
    atomic.write_json(reports_dir() / REPORT.name, rep)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
