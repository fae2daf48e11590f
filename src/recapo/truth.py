"""Truth table of a cell from its own netlist: dc operating point at every input code.

The Liberty `function` and every arc's `timing_sense` come from these runs only. A code whose
output sits between 20 % and 80 % of Vdd is not a logic level: the cell is not functional at that
corner. That is a finding (NotFunctional, a SimError naming the deck), stored with its levels so
the Liberty writer can mark the cell dont_use there; any other failure (ngspice error, missing
.meas, codes out of order) is a plain SimError and nothing is stored.

Vmin (decks/truth_vmin.sp): the same table at every supply of a grid in one model load; Vmin is the
lowest grid supply from which every supply up to the top of the grid classifies all 32 codes with
the same rule, per process/temperature. Written to reports/truth.json "vmin_V".

Results: work/results/truth/<cell>__<corner>__<netlist>.json
"""
from __future__ import annotations

import itertools
import json
import re
import sys
from pathlib import Path

from . import atomic
from .kit import REPO, SPINE_CORNERS, KitError, corner
from . import netlist as _netlist
from .runner import Deck, SimError, make_deck, run_all, work_dir

CELL = "sky130_fd_sc_hd__a221oi_1"
POWER = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
LOW, HIGH = 0.2, 0.8   # fraction of Vdd: outside [LOW, HIGH] is a logic level
REPORT = REPO / "reports" / "truth.json"
# Vmin grid: from the 0.2 V spine end upwards; fine enough to place Vmin within 25 mV.
VMIN_START, VMIN_STOP, VMIN_STEP = 0.20, 0.60, 0.025
# Process/temperature of the spine corners (the supply is the scanned variable).
VMIN_CONDITIONS = ("tt_025C", "ss_100C", "ff_n40C")


class NotFunctional(SimError):
    """The run is complete but some output is no logic level: a finding about the cell."""


# --- the cell netlist --------------------------------------------------------------------------

def cell_subckt(cell: str = CELL, netlist: str = "schematic") -> str:
    """The .subckt text (recapo.netlist): "schematic", "extracted" or a path to a netlist file."""
    return _netlist.cell_subckt(cell, _source(netlist))


def _source(netlist: str):
    return netlist if netlist in ("schematic", "extracted") else Path(netlist)


def netlist_tag(netlist: str) -> str:
    return _netlist.netlist_name(_source(netlist))


def cell_pins(cell: str = CELL, netlist: str = "schematic") -> tuple[list[str], list[str], list[str]]:
    """(port order, input pins, output pins); the cell's signal pins are everything not power.
    The kit names outputs X/Y (and Q for flops); everything else that is not power is an input."""
    first = cell_subckt(cell, netlist).splitlines()[0].split()
    ports = first[2:]
    sig = [p for p in ports if p not in POWER]
    outs = [p for p in sig if p in ("X", "Y", "Q", "Q_N")]
    ins = [p for p in sig if p not in outs]
    return ports, ins, outs


# --- decks -------------------------------------------------------------------------------------

def truth_deck(cell: str, corner_name: str, netlist: str = "schematic") -> Deck:
    ports, ins, outs = cell_pins(cell, netlist)
    if len(ins) != 5 or len(outs) != 1:
        raise KitError(f"decks/truth_table.sp drives 5 inputs and reads 1 output; {cell} has {ins} -> {outs}")
    nodes = {p: POWER.get(p) or (f"in{ins.index(p) + 1}" if p in ins else p.lower()) for p in ports}
    return make_deck(f"truth_table/{cell}/{corner_name}/{netlist_tag(netlist)}", "truth_table", corner_name,
                     netlist=cell_subckt(cell, netlist), cell=cell,
                     ports=" ".join(nodes[p] for p in ports), out=outs[0].lower())


def levels(ys, vdd: float) -> list[int | None]:
    """The classification rule: 1 at or above HIGH x Vdd, 0 at or below LOW x Vdd, None between."""
    out = []
    for y in ys:
        f = y / vdd
        out.append(None if LOW < f < HIGH else (1 if f >= HIGH else 0))
    return out


def classify(deck: Deck, res: dict, vdd: float, n_in: int) -> list[int]:
    codes = [int(round(c)) for c in res["meas"]["code"]]
    ys = res["meas"]["y"]
    if codes != list(range(2 ** n_in)) or len(ys) != 2 ** n_in:
        raise SimError(deck, f"expected {2 ** n_in} codes in order, got {len(codes)} codes / {len(ys)} outputs")
    bits = levels(ys, vdd)
    for c, (y, b) in enumerate(zip(ys, bits)):
        if b is None:
            raise NotFunctional(deck, f"code {c:0{n_in}b}: output {y:.4g} V is {100 * y / vdd:.1f} % of Vdd, "
                                      "not a logic level")
    return bits


# --- logic from the table ----------------------------------------------------------------------

def _minterms_to_primes(ones: set[int], n: int) -> list[tuple[int, int]]:
    """Quine-McCluskey prime implicants as (value, care mask)."""
    full = (1 << n) - 1
    terms = {(m, full) for m in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms)
        for (v1, m1), (v2, m2) in itertools.combinations(tl, 2):
            if m1 == m2:
                d = (v1 ^ v2) & m1
                if d and not d & (d - 1):
                    merged.add((v1 & ~d & m1, m1 & ~d))
                    used.update({(v1, m1), (v2, m2)})
        primes |= terms - used
        terms = merged
    return sorted(primes)


def _cover(ones: set[int], primes: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """Smallest cover by exhaustive search over prime subsets (fine for <= 5 inputs)."""
    def covers(p, m):
        return (m & p[1]) == p[0]
    essential = [p for p in primes if any(sum(covers(q, m) for q in primes) == 1 and covers(p, m) for m in ones)]
    left = {m for m in ones if not any(covers(p, m) for p in essential)}
    rest = [p for p in primes if p not in essential]
    for k in range(len(rest) + 1):
        for combo in itertools.combinations(rest, k):
            if all(any(covers(p, m) for p in combo) for m in left):
                return essential + list(combo)
    raise AssertionError("no cover")  # primes always cover the on-set


def function_of(bits: list[int], pins: list[str]) -> str:
    """Liberty boolean expression (sum of products, minimal) of the table; pin 0 = MSB."""
    n = len(pins)
    ones = {c for c, b in enumerate(bits) if b}
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = []
    for v, m in _cover(ones, _minterms_to_primes(ones, n)):
        lits = []
        for k, p in enumerate(pins):
            bit = 1 << (n - 1 - k)
            if m & bit:
                lits.append(p if v & bit else f"!{p}")
        terms.append("(" + "&".join(lits) + ")")
    return " | ".join(terms)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty expression of the form written here (!, &, |, parentheses, 0/1)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b",
                lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else str(int(values[m.group(1)])), py)
    return int(bool(eval(py, {"__builtins__": {}})))


def check_function(expr: str, bits: list[int], pins: list[str]) -> None:
    n = len(pins)
    for c, b in enumerate(bits):
        vals = {p: (c >> (n - 1 - k)) & 1 for k, p in enumerate(pins)}
        if evaluate(expr, vals) != b:
            raise AssertionError(f"function {expr!r} disagrees with the table at {vals}: table {b}")


def senses(bits: list[int], pins: list[str]) -> dict[str, str]:
    """timing_sense per input pin from the table: how Y moves when that pin rises."""
    n = len(pins)
    out = {}
    for k, p in enumerate(pins):
        bit = 1 << (n - 1 - k)
        ups = downs = 0
        for c in range(2 ** n):
            if c & bit:
                continue
            d = bits[c | bit] - bits[c]
            ups += d > 0
            downs += d < 0
        if ups and not downs:
            out[p] = "positive_unate"
        elif downs and not ups:
            out[p] = "negative_unate"
        elif ups and downs:
            out[p] = "non_unate"
        else:
            out[p] = "none"   # pin never controls the output: no arc
    return out


def sensitizing_sides(bits: list[int], pins: list[str]) -> dict[str, dict[str, int]]:
    """For every pin, the side-input values under which it controls the output: the one with the
    fewest inputs high (then the lowest code), so the choice is deterministic."""
    n = len(pins)
    out = {}
    for k, p in enumerate(pins):
        bit = 1 << (n - 1 - k)
        cands = [c for c in range(2 ** n) if not c & bit and bits[c] != bits[c | bit]]
        if not cands:
            continue
        c = min(cands, key=lambda c: (bin(c).count("1"), c))
        out[p] = {q: (c >> (n - 1 - j)) & 1 for j, q in enumerate(pins) if q != p}
    return out


# --- stage -------------------------------------------------------------------------------------

def result_path(cell: str, corner_name: str, netlist: str = "schematic") -> Path:
    return work_dir() / "results" / "truth" / f"{cell}__{corner_name}__{netlist_tag(netlist)}.json"


def _update_report(cell: str, netlist: str, corners: dict) -> None:
    """reports/truth.json keyed by netlist then corner; a run for some corners keeps the others."""
    rep = json.loads(REPORT.read_text()) if REPORT.is_file() else {}
    if rep.get("stage") != "truth":
        rep = {"stage": "truth", "cell": cell, "units": "V (level_pct: % of Vdd)",
               "thresholds_pct_of_vdd": [100 * LOW, 100 * HIGH], "netlists": {}}
    rep["netlists"].setdefault(netlist_tag(netlist), {}).update(corners)
    atomic.write_json(REPORT, rep)


def compute(cell: str = CELL, corners=tuple(SPINE_CORNERS), netlist: str = "schematic") -> dict[str, dict]:
    """Truth table per corner. A corner where the cell is not functional gets a record with
    "functional": false and its levels (a finding, not raised here). A failed run, or a functional
    corner whose table differs from the first functional corner's, is an error naming its deck; the
    corners that passed are still written."""
    ports, ins, outs = cell_pins(cell, netlist)
    decks = [truth_deck(cell, c, netlist) for c in corners]
    results = run_all(decks)
    out, errors = {}, {}
    for c, d, r in zip(corners, decks, results):
        vdd = corner(c).vdd
        ys = r["meas"]["y"]
        rec = {"cell": cell, "corner": c, "netlist": netlist_tag(netlist), "deck": d.hash[:12], "units": "V",
               "inputs": ins, "output": outs[0], "y_V": ys, "vdd_V": vdd,
               "level_pct": [round(100 * y / vdd, 3) for y in ys],
               # how far the worst code sits from its nearest rail, % of Vdd (50 = mid-rail)
               "worst_rail_distance_pct": float(f"{max(min(y / vdd, 1 - y / vdd) for y in ys) * 100:.3g}")}
        try:
            bits = classify(d, r, vdd, len(ins))
        except NotFunctional as e:
            worst = max(range(len(ys)), key=lambda k: min(ys[k] / vdd, 1 - ys[k] / vdd))
            rec.update(functional=False, finding=e.why, worst_code=f"{worst:0{len(ins)}b}",
                       worst_y_V=ys[worst], worst_level_pct=round(100 * ys[worst] / vdd, 3))
            out[c] = rec
            continue
        except SimError as e:
            errors[c] = e
            rec["error"] = str(e)
            out[c] = rec
            continue
        fn = function_of(bits, ins)
        check_function(fn, bits, ins)
        rec.update(functional=True, bits=bits, function=fn, timing_sense=senses(bits, ins),
                   side=sensitizing_sides(bits, ins))
        out[c] = rec
    # The logic must not depend on the corner: a cell that changes function is a finding.
    good = [c for c in corners if c not in errors and out[c]["functional"]]
    for c in good[1:]:
        if out[c]["bits"] != out[good[0]]["bits"]:
            diff = [i for i, (a, b) in enumerate(zip(out[c]["bits"], out[good[0]]["bits"])) if a != b]
            errors[c] = SimError(decks[list(corners).index(c)], f"truth table differs from {good[0]} at codes {diff}")
            out[c]["error"] = str(errors[c])
    for c, v in out.items():
        p = result_path(cell, c, netlist)
        if "error" in v:
            p.unlink(missing_ok=True)
        else:
            atomic.write_json(p, v)
    _update_report(cell, netlist, {c: {k: v.get(k) for k in ("deck", "functional", "function", "timing_sense",
                                                          "worst_rail_distance_pct", "finding", "worst_code",
                                                          "worst_level_pct", "level_pct", "error")}
                                   for c, v in out.items()})
    if errors:
        e = next(iter(errors.values()))
        if len(errors) > 1:
            raise SimError(e.deck, f"{e.why} (and {len(errors) - 1} more corners failed: {', '.join(list(errors)[1:])})")
        raise e
    return out


def status(cell: str = CELL, corner_name: str = "tt_025C_1v80", netlist: str = "schematic") -> dict:
    """The record of one corner, functional or not ("functional": bool); a failed run raises.
    The stored record is used if it belongs to today's deck, else the (cached) deck is rerun."""
    p = result_path(cell, corner_name, netlist)
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == truth_deck(cell, corner_name, netlist).hash[:12] and "functional" in r:
            return r
    return compute(cell, (corner_name,), netlist)[corner_name]


def load(cell: str = CELL, corner_name: str = "tt_025C_1v80", netlist: str = "schematic") -> dict:
    """The table of a functional corner; NotFunctional (naming the deck) where the cell has none."""
    r = status(cell, corner_name, netlist)
    if not r["functional"]:
        raise NotFunctional(truth_deck(cell, corner_name, netlist), r["finding"])
    return r


# --- Vmin scan ---------------------------------------------------------------------------------

def vmin_deck(cell: str, condition: str, netlist: str = "schematic", start: float = VMIN_START,
              stop: float = VMIN_STOP, step: float = VMIN_STEP) -> Deck:
    """condition: process and temperature as in a corner name, e.g. tt_025C."""
    ports, ins, outs = cell_pins(cell, netlist)
    if len(ins) != 5 or len(outs) != 1:
        raise KitError(f"decks/truth_vmin.sp drives 5 inputs and reads 1 output; {cell} has {ins} -> {outs}")
    nsteps = int(round((stop - start) / step))
    if abs(start + nsteps * step - stop) > 1e-9 or nsteps < 1:
        raise ValueError(f"Vmin grid {start}..{stop} V is not a whole number of {step} V steps")
    nodes = {p: POWER.get(p) or (f"in{ins.index(p) + 1}" if p in ins else p.lower()) for p in ports}
    # The supply in the corner name is a placeholder: the deck scans it (its ${vdd} is not used).
    return make_deck(f"truth_vmin/{cell}/{condition}/{netlist_tag(netlist)}", "truth_vmin", f"{condition}_1v80",
                     netlist=cell_subckt(cell, netlist), cell=cell, ports=" ".join(nodes[p] for p in ports),
                     out=outs[0].lower(), vstart=start, vstop=stop, vstep=step, nsteps=nsteps)


def vmin_rows(deck: Deck, res: dict, n_in: int = 5) -> list[dict]:
    """Per supply: the levels and classification of all codes (same rule as the truth table)."""
    vs, codes, ys = res["meas"]["vs"], [int(round(c)) for c in res["meas"]["code"]], res["meas"]["y"]
    n = 2 ** n_in
    if not (len(vs) == len(codes) == len(ys)) or len(ys) % n or codes != list(range(n)) * (len(ys) // n):
        raise SimError(deck, f"expected whole tables of {n} codes in order, got {len(vs)}/{len(codes)}/{len(ys)} rows")
    rows = []
    for k in range(0, len(ys), n):
        v = vs[k]
        if any(abs(x - v) > 1e-9 for x in vs[k:k + n]):
            raise SimError(deck, f"supply changed inside the table at row {k}")
        y = ys[k:k + n]
        bits = levels(y, v)
        worst = max(range(n), key=lambda c: min(y[c] / v, 1 - y[c] / v))
        rows.append({"vdd_V": round(v, 6), "functional": None not in bits, "bits": bits,
                     "worst_code": f"{worst:0{n_in}b}", "worst_level_pct": round(100 * y[worst] / v, 3),
                     "y_V": y})
    return rows


def vmin(cell: str = CELL, conditions=VMIN_CONDITIONS, netlist: str = "schematic", write: bool = True) -> dict:
    """Vmin per process/temperature: the lowest grid supply from which every grid supply up to the
    top classifies every code; None (a finding) if the top of the grid does not. The grid's tables
    must agree with each other where they classify (one function at every functional supply)."""
    decks = [vmin_deck(cell, c, netlist) for c in conditions]
    results = run_all(decks)
    out = {}
    for c, d, r in zip(conditions, decks, results):
        rows = vmin_rows(d, r)
        vm = None
        for row in reversed(rows):
            if not row["functional"]:
                break
            vm = row
        tables = {tuple(row["bits"]) for row in rows if row["functional"]}
        if len(tables) > 1:
            raise SimError(d, f"the functional supplies give {len(tables)} different truth tables")
        out[c] = {"vmin_V": vm["vdd_V"] if vm else None, "deck": d.hash[:12],
                  # at the grid's bottom Vmin is only an upper bound: the cell may work lower still
                  "at_grid_bottom": bool(vm) and vm is rows[0], "process": c.split("_")[0],
                  "temp_C": corner(f"{c}_1v80").temp, "bits_at_vmin": vm["bits"] if vm else None,
                  "functional_below_vmin_V": [row["vdd_V"] for row in rows
                                              if row["functional"] and vm and row["vdd_V"] < vm["vdd_V"]],
                  "scan": [{k: row[k] for k in ("vdd_V", "functional", "worst_code", "worst_level_pct")}
                           for row in rows]}
    rec = {"units": "V", "grid_V": [VMIN_START, VMIN_STOP, VMIN_STEP], "netlist": netlist_tag(netlist),
           "rule": f"every code below {100 * LOW:g} % or above {100 * HIGH:g} % of the supply, at this and every "
                   "higher grid supply", "conditions": out}
    if write:
        rep = json.loads(REPORT.read_text()) if REPORT.is_file() else {}
        if rep.get("stage") != "truth":
            rep = {"stage": "truth", "cell": cell, "units": "V (level_pct: % of Vdd)",
                   "thresholds_pct_of_vdd": [100 * LOW, 100 * HIGH], "netlists": {}}
        rep.setdefault("vmin_V", {})[netlist_tag(netlist)] = rec | {
            "conditions": {**rep.get("vmin_V", {}).get(netlist_tag(netlist), {}).get("conditions", {}), **out}}
        atomic.write_json(REPORT, rep)
    return rec


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    corners = argv or SPINE_CORNERS
    try:
        compute(CELL, tuple(corners))
        bad = None
    except SimError as e:
        bad = e
    rep = json.loads(REPORT.read_text())["netlists"]["schematic"]
    for c, r in ((c, rep[c]) for c in corners):
        if r.get("error"):
            print(f"{c} [{r['deck']}]: FAILED {r['error']}", file=sys.stderr)
        elif not r.get("functional"):
            print(f"{c} [{r['deck']}]: NOT FUNCTIONAL (finding): {r['finding']}; worst code {r['worst_code']} "
                  f"at {r['worst_level_pct']} % of Vdd")
        else:
            print(f"{c} [{r['deck']}]: Y = {r['function']}  senses {r['timing_sense']}  "
                  f"worst level {r['worst_rail_distance_pct']} % of Vdd from its rail")
    if not argv:
        v = vmin(CELL)
        for c, r in v["conditions"].items():
            print(f"Vmin {c} [{r['deck']}]: {r['vmin_V']} V (grid {VMIN_START}..{VMIN_STOP} V step {VMIN_STEP} V)")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
