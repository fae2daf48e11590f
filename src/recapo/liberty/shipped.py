"""Comparison only: our pin capacitances against the shipped sky130_fd_sc_hd Liberty.

Only the cell's group is read from the shipped library (its text is cut out first, then parsed);
nothing from it enters our libraries. Per cell and shipped corner the figure is the median |error|
over capacitance, rise_capacitance and fall_capacitance of every input pin (e.g. 15 values for
a221oi_1), bound BOUND_PCT. Ours are exactly the values the Liberty writer prints
(recapo.liberty.writer.pin_caps of the pin-charge result: the worst case over the side states).

The tri-state, latch and flop cells (issue 7) follow the same rule over every input pin, the
clock (CLK, GATE) and enable (TE_B) pins included.

    python -m recapo.liberty.shipped [cell...]

(default $RECAPO_CELLS at the shipped corners among $RECAPO_CORNERS) writes <reports>/shipped.json
and <reports>/hist_shipped.png (errors per cell class; recapo.kit.reports_dir). It measures every
candidate cell (the pin-charge results the writer prints) and exits non-zero only where a
comparison cannot run; the gate is recapo.liberty.verdict's (figure shipped.median.<cell>.<corner>):
a cell that misses is left out of the written library, and the tests judge the written library
with compare_library.
"""
from __future__ import annotations

import functools
import re
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .. import atomic
from ..cell.model import cell as _cell, selected_cells
from ..kit import SHIPPED_CORNERS, kit, reports_dir, selected_corners, shown
from . import writer
from .header import header, read_header

ATTRS = writer.CAP_ATTRS
BOUND_PCT = 25.0          # sign-off: median |error| per cell at every shipped corner (schematic netlist)
# Cell classes of the histogram, by the kit's cell family name (the part before _<drive>).
CLASSES = (("AOI/complex", r"^(a\d+oi|o\d+ai|a\d+o|o\d+a|mux\d+i?|fa|ha|xor\d+|xnor\d+|maj\d+)$"),
           ("NOR/NAND/INV", r"^(nor\d+b?|nand\d+b?|inv|and\d+b?|or\d+b?)$"),
           ("buffer", r"^(buf|clkbuf|clkinv|bufinv|dlygate\w*)$"),
           ("tri-state", r"^(ebufn|einvn|einvp)$"),
           ("latch/flop", r"^(dlx\w+|dlr\w+|s?df\w+)$"))
XLABEL = "ours - shipped, % of shipped"


def cell_class(cell: str) -> str:
    family = re.sub(r"_\d+$", "", _cell(cell).short)
    for name, rx in CLASSES:
        if re.match(rx, family):
            return name
    raise KeyError(f"{cell}: no cell class for family {family!r}")


def figure(cell: str, corner_name: str) -> str:
    return f"shipped.median.{_cell(cell).short}.{corner_name}"


def cell_group_text(path: Path, cell: str) -> str:
    """The text of `cell ("<cell>") { ... }` in a Liberty file, braces matched."""
    text = path.read_text()
    try:
        a, b = writer.cell_span(text, cell)
    except (KeyError, ValueError) as e:
        raise type(e)(f"{e} in {path}") from None
    return text[a:b]


@functools.lru_cache(maxsize=None)
def shipped_pin_caps(corner_name: str, cell: str) -> dict:
    """{pin: {attr: value in the shipped library's capacitance unit}} plus that unit in farads."""
    cell = _cell(cell).name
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
    return {"cap_F": h.cap_F, "source": shown(path), "pins": pins}


def summarise(errors_pct: list[float], bound: float = BOUND_PCT) -> dict:
    """Median and max |error| of signed errors (%) and whether the median meets the bound."""
    a = [abs(e) for e in errors_pct]
    med = statistics.median(a)
    return {"n": len(a), "median_abs_error_pct": round(med, 3), "max_abs_error_pct": round(max(a), 3),
            "bound_pct": bound, "met": med <= bound}


def compare(cell: str, corner_name: str, netlist: str = "schematic", pincap: Path | None = None,
            shipped_corner: str | None = None) -> dict:
    """Our values (from the pin-charge result) against shipped at `shipped_corner` (default: same)."""
    c = _cell(cell)
    sc = shipped_corner or corner_name
    ship = shipped_pin_caps(sc, c.name)
    h = header()
    pc = writer.load_pincap(c.name, corner_name, netlist, pincap)
    ours = writer.pin_caps(pc, h)
    to_pF = lambda v, f_per_unit: v * f_per_unit / 1e-12
    rows, errs = {}, []
    for pin, attrs in ship["pins"].items():
        if pin not in ours:
            raise KeyError(f"{pc['_path']} lacks pin {pin}")
        rows[pin] = {}
        for a in ATTRS:
            if a not in attrs:
                raise KeyError(f"shipped {c.name} pin {pin} lacks {a}")
            o, s = to_pF(ours[pin][a], h.cap_F), to_pF(attrs[a], ship["cap_F"])
            e = 100.0 * (o - s) / s
            errs.append(e)
            rows[pin][a] = {"ours_pF": round(o, 7), "shipped_pF": round(s, 7), "error_pct": round(e, 3)}
    return {"cell": c.name, "class": cell_class(c.name), "corner": corner_name, "shipped_corner": sc,
            "netlist": netlist, "units": "pF", "pincap_source": pc["_path"], "pincap_deck": pc["deck"],
            "shipped_source": ship["source"], **summarise(errs), "pins": rows}


def compare_library(lib_path: Path, cell: str, corner_name: str) -> dict:
    """The same figure read from a written Liberty file instead of the pin-charge result: what a
    user of that file gets (the gate on the written library, tests/test_signoff.py)."""
    c = _cell(cell)
    text = Path(lib_path).read_text()
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not m:
        raise writer.LibertyError(f"{lib_path}: no capacitive_load_unit")
    ours_pF = float(m.group(1)) * {"pf": 1.0, "ff": 1e-3}[m.group(2).lower()]
    try:
        g = parse_liberty("library (x) {\n" + cell_group_text(Path(lib_path), c.name) + "\n}\n").get_groups("cell")[0]
    except KeyError:
        raise writer.LibertyError(f"{lib_path}: no cell {c.name}") from None
    pins = {str(p.args[0]).strip('"'): p for p in g.get_groups("pin")}
    ship = shipped_pin_caps(corner_name, c.name)
    errs = []
    for pin, attrs in ship["pins"].items():
        if pin not in pins:
            raise writer.LibertyError(f"{lib_path}: {c.name} lacks pin {pin}")
        for a in ATTRS:
            v = pins[pin].get(a)
            if v is None:
                raise writer.LibertyError(f"{lib_path}: {c.name} pin {pin} lacks {a}")
            o, s_ = float(v) * ours_pF, attrs[a] * ship["cap_F"] / 1e-12
            errs.append(100.0 * (o - s_) / s_)
    return {"cell": c.name, "corner": corner_name, "library": shown(Path(lib_path)), **summarise(errs)}


def measured_text(r: dict) -> str:
    """The `measured` column of an UNMET.md row for one cell and corner."""
    caps = {pin: a["capacitance"]["error_pct"] for pin, a in r["pins"].items()}
    side = ("ours low on every pin " if all(e < 0 for e in caps.values()) else
            "ours high on every pin " if all(e > 0 for e in caps.values()) else "")
    return (f"{r['median_abs_error_pct']} % over {r['n']} values, max {r['max_abs_error_pct']} %, {side}(capacitance "
            + ", ".join(f"{pin} {e:+.0f} %" for pin, e in caps.items()) + f") [pincap {r['pincap_deck']}]")


def error_panels(panels: list[tuple[str, list[float]]], lim: int, step: int, ylabel: str, path: Path,
                 xlabels: list[str] | None = None) -> Path:
    """One histogram panel per (title, signed errors in %), the +-BOUND_PCT lines, a small PNG; the
    x label per panel (default XLABEL)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, max(1, len(panels)), figsize=(2.3 * max(1, len(panels)), 2.4), dpi=80, squeeze=False)
    for ax, (title, e), xlabel in zip(axes[0], panels, xlabels or [XLABEL] * len(panels)):
        ax.hist(e, bins=range(-lim, lim + 1, step), color="0.4")
        ax.set_xlim(-lim, lim)
        for x in (-BOUND_PCT, BOUND_PCT):
            ax.axvline(x, color="k", ls=":", lw=0.8)
        ax.set_title(title, fontsize=8)
        ax.set_xlabel(xlabel, fontsize=7)
        ax.tick_params(labelsize=6)
    axes[0][0].set_ylabel(ylabel, fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return path


def histogram(rep: dict, path: Path | None = None) -> Path:
    """Signed errors per cell class over the shipped corners (schematic netlist)."""
    by = {name: [] for name, _ in CLASSES}
    for cname, corners in rep["cells"].items():
        for k, r in corners.items():
            if "pins" in r:
                by[r["class"]] += [v["error_pct"] for pin in r["pins"].values() for v in pin.values()]
    used = [(n, e) for n, e in by.items() if e]
    lim = 5 * (int(max([BOUND_PCT] + [abs(x) for _, e in used for x in e]) / 5) + 2)
    return error_panels([(f"{n} ({len(e)})", e) for n, e in used], lim, 2, "pin attributes",
                        path or reports_dir() / "hist_shipped.png")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cells = [_cell(a).name for a in argv] or [c.name for c in selected_cells()]
    out = {"stage": "shipped", "units": "pF, error in % of shipped", "bound_median_abs_error_pct": BOUND_PCT,
           "rule": "median |error| over capacitance, rise_capacitance, fall_capacitance of every input pin",
           "cells": {}}
    bad = []
    for name in cells:
        for k in [k for k in selected_corners() if k in SHIPPED_CORNERS]:
            try:
                r = compare(name, k)
            except (writer.LibertyError, KeyError) as e:
                out["cells"].setdefault(name, {})[k] = {"error": str(e)}
                bad.append(f"{_cell(name).short} {k}: no comparison")
                print(f"{_cell(name).short:9s} {k}: FAILED {e}", file=sys.stderr)
                continue
            r["figure"] = figure(name, k)
            out["cells"].setdefault(name, {})[k] = r
            print(f"{_cell(name).short:9s} {k}: median |error| {r['median_abs_error_pct']} % over {r['n']} values "
                  f"(max {r['max_abs_error_pct']} %) {'<=' if r['met'] else '>'} {BOUND_PCT} % "
                  f"[pincap {r['pincap_deck']}]")
    from ..pincap.extract import CELLS as EXTRACTED_CELLS, TRUTH_CORNER as k
    out["extracted"] = {}
    for c in EXTRACTED_CELLS:
        ext = writer.pincap_path(c, k, "extracted")
        try:
            r = compare(c, k, netlist="extracted")
            out["extracted"][c] = r
            print(f"{_cell(c).short} {k} extracted: median |error| {r['median_abs_error_pct']} % over {r['n']} values")
        except writer.LibertyError as e:
            out["extracted"][c] = {"missing": shown(ext), "error": str(e)}
            print(f"{_cell(c).short} {k} extracted: no result ({e})")
    atomic.write_json(reports_dir() / "shipped.json", out)
    histogram(out)
    for b in bad:
        print(b, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
