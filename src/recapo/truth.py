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
import os
import re
import sys
import tempfile
from pathlib import Path

from .kit import REPO, SPINE_CORNERS, KitError, corner, kit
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


def _atomic_json(path: Path, obj) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(obj, f, indent=1)
        f.write("\n")
    os.replace(tmp, path)


def _update_report(cell: str, netlist: str, corners: dict) -> None:
    """reports/truth.json keyed by netlist then corner; a run for some corners keeps the others."""
    rep = json.loads(REPORT.read_text()) if REPORT.is_file() else {}
    if rep.get("stage") != "truth":
        rep = {"stage": "truth", "cell": cell, "units": "V (level_pct: % of Vdd)",
               "thresholds_pct_of_vdd": [100 * LOW, 100 * HIGH], "netlists": {}}
    rep["netlists"].setdefault(netlist_tag(netlist), {}).update(corners)
    _atomic_json(REPORT, rep)


def compute(cell: str = CELL, corners=tuple(SPINE_CORNERS), netlist: str = "schematic") -> dict[str, dict]:
    """Truth table per corner. A corner whose output is no logic level, or whose table differs from
    the first corner's, is an error naming its deck; the corners that passed are still written."""
    ports, ins, outs = cell_pins(cell, netlist)
    decks = [truth_deck(cell, c, netlist) for c in corners]
    results = run_all(decks)
    out, errors = {}, {}
    for c, d, r in zip(corners, decks, results):
        vdd = corner(c).vdd
        ys = r["meas"]["y"]
        rec = {"cell": cell, "corner": c, "netlist": netlist_tag(netlist), "deck": d.hash[:12], "units": "V",
               "inputs": ins, "output": outs[0], "y_V": ys, "vdd_V": vdd,
               "level_pct": [round(100 * y / vdd, 3) for y in ys]}
        try:
            bits = classify(d, r, vdd, len(ins))
        except SimError as e:
            errors[c] = e
            rec["error"] = str(e)
            out[c] = rec
            continue
        fn = function_of(bits, ins)
        check_function(fn, bits, ins)
        rec.update(bits=bits, function=fn, timing_sense=senses(bits, ins), side=sensitizing_sides(bits, ins),
                   worst_rail_distance_pct=float(f"{max(min(y / vdd, 1 - y / vdd) for y in ys) * 100:.3g}"))
        out[c] = rec
    # The logic must not depend on the corner: a cell that changes function is a finding.
    good = [c for c in corners if c not in errors]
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
            _atomic_json(p, v)
    _update_report(cell, netlist, {c: {k: v.get(k) for k in ("deck", "function", "timing_sense", "worst_rail_distance_pct",
                                                          "level_pct", "error")} for c, v in out.items()})
    if errors:
        e = next(iter(errors.values()))
        if len(errors) > 1:
            raise SimError(e.deck, f"{e.why} (and {len(errors) - 1} more corners failed: {', '.join(list(errors)[1:])})")
        raise e
    return out


def load(cell: str = CELL, corner_name: str = "tt_025C_1v80", netlist: str = "schematic") -> dict:
    """The stored table of one corner if it belongs to today's deck, else computed (cached decks);
    an error if the corner fails."""
    p = result_path(cell, corner_name, netlist)
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == truth_deck(cell, corner_name, netlist).hash[:12]:
            return r
    return compute(cell, (corner_name,), netlist)[corner_name]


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
        else:
            print(f"{c} [{r['deck']}]: Y = {r['function']}  senses {r['timing_sense']}  "
                  f"worst level {r['worst_rail_distance_pct']} % of Vdd from its rail")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
