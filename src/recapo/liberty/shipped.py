"""Comparison only: our pin capacitances against the shipped sky130_fd_sc_hd Liberty.

Only the cell's group is read from the shipped library (its text is cut out first, then parsed);
nothing from it enters our libraries. Per corner the figure is the median |error| over
capacitance, rise_capacitance and fall_capacitance of every input pin (15 values for a221oi_1).
Ours are exactly the values the Liberty writer prints (recapo.liberty.pin_caps of the pin-charge
result). Writes reports/shipped.json.
"""
from __future__ import annotations

import functools
import re
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .. import atomic
from . import kit as _kit, liberty, truth
from ..kit import REPO, SHIPPED_CORNERS, kit
from .header import header, read_header

ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
BOUND_PCT = 25.0          # sign-off: median |error| at every shipped corner (schematic netlist)
REPORT = REPO / "reports" / "shipped.json"


def cell_group_text(path: Path, cell: str) -> str:
    """The text of `cell ("<cell>") { ... }` in a Liberty file, braces matched."""
    text = path.read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise KeyError(f"no cell {cell} in {path}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        elif ch == '"':
            i = text.index('"', i + 1)
        i += 1
    raise ValueError(f"unbalanced braces in cell {cell} of {path}")


@functools.lru_cache(maxsize=None)
def shipped_pin_caps(corner_name: str, cell: str = truth.CELL) -> dict:
    """{pin: {attr: value in the shipped library's capacitance unit}} plus that unit in farads."""
    path = kit().shipped_lib(corner_name)
    h = read_header(str(path))
    lib = parse_liberty("library (shipped_cut) {\n" + cell_group_text(path, cell) + "\n}\n")
    cg = lib.get_groups("cell")[0]
    pins = {}
    for p in cg.get_groups("pin"):
        if str(p.get("direction")).strip('"') != "input":
            continue
        name = str(p.args[0]).strip('"')
        pins[name] = {a: float(p[a]) for a in ATTRS if p.get(a) is not None}
    return {"cap_F": h.cap_F, "source": _kit.shown(path), "pins": pins}


def compare(corner_name: str, cell: str = truth.CELL, netlist: str = "schematic",
            pincap: Path | None = None, shipped_corner: str | None = None) -> dict:
    """Our values (from the pin-charge result) against shipped at `shipped_corner` (default: same)."""
    sc = shipped_corner or corner_name
    ship = shipped_pin_caps(sc, cell)
    h = header()
    pc = liberty.load_pincap(cell, corner_name, netlist, pincap)
    ours = liberty.pin_caps(pc, h)
    to_pF = lambda v, f_per_unit: v * f_per_unit / 1e-12
    rows, errs = {}, []
    for pin, attrs in ship["pins"].items():
        if pin not in ours:
            raise KeyError(f"{pc['_path']} lacks pin {pin}")
        rows[pin] = {}
        for a in ATTRS:
            if a not in attrs:
                raise KeyError(f"shipped {cell} pin {pin} lacks {a}")
            o, s = to_pF(ours[pin][a], h.cap_F), to_pF(attrs[a], ship["cap_F"])
            e = 100.0 * (o - s) / s
            errs.append(abs(e))
            decks = {k: ours[pin].get(f"{k}_deck") for k in ("rise", "fall")}
            rows[pin][a] = {"ours_pF": round(o, 7), "shipped_pF": round(s, 7), "error_pct": round(e, 3),
                            "decks": decks}
    return {"corner": corner_name, "shipped_corner": sc, "netlist": netlist, "units": "pF",
            "pincap_source": pc["_path"], "shipped_source": ship["source"], "n": len(errs),
            "median_abs_error_pct": round(statistics.median(errs), 3),
            "max_abs_error_pct": round(max(errs), 3), "pins": rows}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = {"stage": "shipped", "cell": truth.CELL, "bound_median_abs_error_pct": BOUND_PCT, "corners": {}}
    bad = []
    for c in SHIPPED_CORNERS:
        try:
            r = compare(c)
        except (liberty.LibertyError, KeyError) as e:
            out["corners"][c] = {"error": str(e)}
            bad.append(c)
            print(f"{c} schematic: FAILED {e}", file=sys.stderr)
            continue
        out["corners"][c] = r
        ok = r["median_abs_error_pct"] <= BOUND_PCT
        bad += [] if ok else [c]
        print(f"{c} schematic: median |error| {r['median_abs_error_pct']} % over {r['n']} values "
              f"(max {r['max_abs_error_pct']} %) {'<=' if ok else '>'} {BOUND_PCT} %")
    ext = liberty.pincap_path(truth.CELL, "tt_025C_1v80", "extracted")
    if ext.is_file():
        r = compare("tt_025C_1v80", netlist="extracted")
        out["extracted"] = r
        print(f"tt_025C_1v80 extracted: median |error| {r['median_abs_error_pct']} % over {r['n']} values")
    else:
        out["extracted"] = {"missing": str(ext)}
        print(f"tt_025C_1v80 extracted: no result yet ({ext})")
    atomic.write_json(REPORT, out)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
