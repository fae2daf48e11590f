"""Liberty writer: one fragment per (cell, corner), merged into one library per corner.

Sources, all the project's own results except the header form:
  * header units, thresholds, delay_model and the operating_conditions form: the shipped
    tt_025C_1v80 header (recapo.liberty_header); voltage/temperature/process: the corner name;
  * pin capacitances: work/results/pincap/<cell>__<corner>__<netlist>.json (recapo pin bench):
    rise_capacitance / fall_capacitance = the free (with Miller) rise / fall values, capacitance =
    their mean; the gate and Miller parts go to the sidecar report, not into Liberty;
  * function and timing_sense: recapo.truth; NLDM tables: recapo.nldm;
  * area: the kit's LEF SIZE (um2).

    python -m recapo.liberty frag <cell> <corner> [--netlist N] [--pincap FILE]
    python -m recapo.liberty merge <corner> <out.lib> <frag.lib>... [--report R]

A fragment work/frag/<corner>/<cell>.lib has a sidecar <cell>.json (report fields); merge writes
the library atomically and reports/liberty__<corner>.json from the sidecars.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from .. import atomic
from . import kit as _kit, nldm, truth
from ..kit import REPO, corner, kit
from .header import Header, header
from ..sim.runner import work_dir

TEMPLATE = "recapo_del_2x2"
TABLE_LEN = 2            # index length of TEMPLATE; every table must match it (Yosys abc asserts)
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x:.6g}"


def _q(s: str) -> str:
    return f'"{s}"'


def library_name(corner_name: str) -> str:
    return f"recapo_hd__{corner_name}"


def pincap_path(cell: str, corner_name: str, netlist: str = "schematic") -> Path:
    return work_dir() / "results" / "pincap" / f"{cell}__{corner_name}__{netlist}.json"


def frag_path(cell: str, corner_name: str) -> Path:
    return work_dir() / "frag" / corner_name / f"{cell}.lib"


def lef_area(cell: str) -> float:
    """Cell area (um2) from the kit's LEF SIZE."""
    lef = kit().sc_hd / "lef" / "sky130_fd_sc_hd.lef"
    text = lef.read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise LibertyError(f"no MACRO {cell} in {lef}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise LibertyError(f"MACRO {cell} has no SIZE in {lef}")
    return float(s.group(1)) * float(s.group(2))


# --- header ------------------------------------------------------------------------------------

def header_text(corner_name: str, h: Header | None = None) -> str:
    h = h or header()
    c = corner(corner_name)
    values = {"voltage": fmt(c.vdd), "process": "1", "temperature": fmt(c.temp)}
    # The operating_conditions form is the shipped one: the same attributes, our corner's values.
    shipped_oc = _shipped_oc_values(h)
    oc_lines = []
    for a in h.operating_conditions_attrs:
        if a in values:
            oc_lines.append(f"        {a} : {values[a]};")
        elif a in shipped_oc:
            oc_lines.append(f"        {a} : {shipped_oc[a]};")
    mult, unit = h.capacitive_load_unit
    lines = [f"/* Recapo {library_name(corner_name)}: written by python -m recapo.liberty from the project's own",
             f"   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__{corner_name}.json).",
             "   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */",
             f"library ({_q(library_name(corner_name))}) {{",
             '    technology ("cmos");',
             f"    delay_model : {h.delay_model};"]
    lines += [f"    {a} : {_q(v)};" for a, v in h.units.items()]
    lines.append(f"    capacitive_load_unit ({fmt(mult)}, {unit});")
    lines += [f"    {a} : {fmt(v)};" for a, v in h.thresholds.items()]
    lines += [f"    nom_process : 1;", f"    nom_voltage : {fmt(c.vdd)};", f"    nom_temperature : {fmt(c.temp)};",
              f"    operating_conditions ({_q(corner_name)}) {{", *oc_lines, "    }",
              f"    default_operating_conditions : {_q(corner_name)};",
              f"    lu_table_template ({TEMPLATE}) {{",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              '        index_1 ("' + ", ".join(str(k + 1) for k in range(TABLE_LEN)) + '");',
              '        index_2 ("' + ", ".join(str(k + 1) for k in range(TABLE_LEN)) + '");',
              "    }"]
    return "\n".join(lines) + "\n"


def _shipped_oc_values(h: Header) -> dict:
    """Non-numeric attributes of the shipped operating_conditions (tree_type): form, not data."""
    from liberty.parser import parse_liberty
    from .liberty_header import header_text as shipped_header
    lib = parse_liberty(shipped_header(Path(h.source)))
    oc = lib.get_groups("operating_conditions")[0]
    return {a.name: str(a.value) for a in oc.attributes if a.name not in ("voltage", "process", "temperature")}


# --- fragment ----------------------------------------------------------------------------------

def _table(name: str, idx1, idx2, values) -> list[str]:
    if len(idx1) != TABLE_LEN or len(idx2) != TABLE_LEN or len(values) != TABLE_LEN \
            or any(len(r) != TABLE_LEN for r in values):
        raise LibertyError(f"{name}: table is not {TABLE_LEN} x {TABLE_LEN} like {TEMPLATE}")
    rows = ", \\\n                        ".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in values)
    return [f"            {name} ({TEMPLATE}) {{",
            '                index_1 ("' + ", ".join(fmt(v) for v in idx1) + '");',
            '                index_2 ("' + ", ".join(fmt(v) for v in idx2) + '");',
            f"                values ({rows});",
            "            }"]


def load_pincap(cell: str, corner_name: str, netlist: str = "schematic", path: Path | None = None) -> dict:
    p = path or pincap_path(cell, corner_name, netlist)
    if not p.is_file():
        raise LibertyError(f"no pin-charge result for {cell} at {corner_name}: {p} (run python -m recapo.pin_charge)")
    pc = json.loads(p.read_text())
    if pc.get("units") != "F":
        raise LibertyError(f"{p}: units {pc.get('units')!r}, expected F")
    if pc.get("corner") != corner_name or pc.get("cell") != cell:
        raise LibertyError(f"{p}: holds {pc.get('cell')} at {pc.get('corner')}, expected {cell} at {corner_name}")
    return pc | {"_path": _kit.shown(p)}


def pin_caps(pc: dict, h: Header) -> dict[str, dict]:
    """Liberty pin capacitances (library unit) and the report fields, from a pin-charge result."""
    out = {}
    for pin, d in pc["pins"].items():
        r, f = d["rise"], d["fall"]
        rec = {"rise_capacitance": r["free"] / h.cap_F, "fall_capacitance": f["free"] / h.cap_F}
        rec["capacitance"] = (rec["rise_capacitance"] + rec["fall_capacitance"]) / 2
        for edge, e in (("rise", r), ("fall", f)):
            for part in ("held", "gate", "miller"):
                if part in e:
                    rec[f"{edge}_{part}"] = e[part] / h.cap_F
            rec[f"{edge}_deck"] = e.get("deck")
            rec[f"{edge}_window_s"] = e.get("window_s")
        out[pin] = rec
    return out


def _input_pins(inputs, caps) -> list[str]:
    lines = []
    for p in inputs:
        c = caps[p]
        # capacitance first: OpenSTA lets a later `capacitance` overwrite rise/fall.
        lines += [f"        pin ({_q(p)}) {{", "            direction : input;",
                  f"            capacitance : {fmt(c['capacitance'])};",
                  f"            rise_capacitance : {fmt(c['rise_capacitance'])};",
                  f"            fall_capacitance : {fmt(c['fall_capacitance'])};", "        }"]
    return lines


def _report_units(h: Header) -> dict:
    return {"capacitance": f"{fmt(h.capacitive_load_unit[0])}{h.cap_unit_name}", "time": h.units["time_unit"],
            "area": "um2"}


def fragment(cell: str, corner_name: str, netlist: str = "schematic", pincap: Path | None = None) -> tuple[str, dict]:
    h = header()
    # Only the truth run's own classification (levels between the thresholds) leads to the
    # not-functional fragment; a failed run raises here.
    tt = truth.status(cell, corner_name, netlist)
    if not tt["functional"]:
        return fragment_not_functional(cell, corner_name, tt, netlist, pincap)
    nl = nldm.load(cell, corner_name, netlist)
    pc = load_pincap(cell, corner_name, netlist, pincap)
    caps = pin_caps(pc, h)
    missing = [p for p in tt["inputs"] if p not in caps]
    if missing:
        raise LibertyError(f"pin-charge result {pc['_path']} lacks pins {missing}")
    area = lef_area(cell)
    lines = [f"    cell ({_q(cell)}) {{", f"        area : {fmt(area)};"]
    lines += _input_pins(tt["inputs"], caps)
    lines += [f"        pin ({_q(tt['output'])}) {{", "            direction : output;",
              f"            function : {_q(tt['function'])};"]
    for p in tt["inputs"]:
        a = nl["arcs"].get(p)
        if a is None:
            continue
        if a["timing_sense"] != tt["timing_sense"][p]:
            raise LibertyError(f"{cell} {corner_name} arc {p}: NLDM sense {a['timing_sense']} "
                               f"!= truth {tt['timing_sense'][p]}")
        lines += ["            timing () {", f"                related_pin : {_q(p)};",
                  f"                timing_sense : {tt['timing_sense'][p]};",
                  "                timing_type : combinational;"]
        for t in TABLES:
            lines += ["    " + s for s in _table(t, nl["index_1"], nl["index_2"], a[t])]
        lines.append("            }")
    lines += ["        }", "    }"]
    report = {"cell": cell, "corner": corner_name, "netlist": netlist, "units": _report_units(h),
              "area": area, "functional": True, "function": tt["function"], "truth_deck": tt["deck"],
              "pincap_source": pc["_path"], "pincap_load_F": pc.get("load_F"),
              "pins": caps, "nldm": {"probe_deck": nl["probe"]["deck"], "index_1": nl["index_1"],
                                     "index_2": nl["index_2"],
                                     "arcs": {p: {"deck": a["deck"], "timing_sense": a["timing_sense"],
                                                  "side": a["side"]} for p, a in nl["arcs"].items()}}}
    return "\n".join(lines) + "\n", report


def fragment_not_functional(cell: str, corner_name: str, tt: dict, netlist: str = "schematic",
                            pincap: Path | None = None) -> tuple[str, dict]:
    """The cell at a corner where its truth run shows no logic levels: dont_use, the measured input
    pin capacitances, and an output pin with no function and no timing (claiming either would be
    false). A comment in the cell group states the finding."""
    if tt.get("functional") is not False or "worst_level_pct" not in tt:
        raise LibertyError(f"{cell} {corner_name}: not a not-functional truth record")
    h = header()
    pc = load_pincap(cell, corner_name, netlist, pincap)
    caps = pin_caps(pc, h)
    missing = [p for p in tt["inputs"] if p not in caps]
    if missing:
        raise LibertyError(f"pin-charge result {pc['_path']} lacks pins {missing}")
    condition = corner_name.rsplit("_", 1)[0]
    vm = truth.vmin(cell, (condition,), netlist)
    v = vm["conditions"][condition]
    c = corner(corner_name)
    lo, hi = min(tt["level_pct"]), max(tt["level_pct"])
    vmin_txt = (f"Lowest functional supply on the {vm['grid_V'][0]:g}..{vm['grid_V'][1]:g} V grid (step "
                f"{vm['grid_V'][2]:g} V) at {c.process} {fmt(c.temp)} C: {v['vmin_V']} V [truth_vmin {v['deck']}]"
                if v["vmin_V"] is not None else
                f"No functional supply up to {vm['grid_V'][1]:g} V at {c.process} {fmt(c.temp)} C [truth_vmin {v['deck']}]")
    area = lef_area(cell)
    lines = [f"    cell ({_q(cell)}) {{",
             f"        /* NOT FUNCTIONAL at {corner_name}: truth table [{tt['deck']}] code {tt['worst_code']} "
             f"({','.join(tt['inputs'])})",
             f"           gives {tt['output']} = {tt['worst_y_V']:.4g} V = {tt['worst_level_pct']:.1f} % of Vdd "
             f"({fmt(c.vdd)} V), between the {100 * truth.LOW:g} % / {100 * truth.HIGH:g} % logic thresholds;",
             f"           over the {len(tt['level_pct'])} codes {tt['output']} spans {lo:.2f} .. {hi:.2f} % of Vdd. "
             f"Hence dont_use, no function and no timing on {tt['output']};",
             "           the input pin capacitances are measured at this corner.",
             f"           {vmin_txt}. */",
             "        dont_use : true;", f"        area : {fmt(area)};"]
    lines += _input_pins(tt["inputs"], caps)
    lines += [f"        pin ({_q(tt['output'])}) {{", "            direction : output;", "        }", "    }"]
    report = {"cell": cell, "corner": corner_name, "netlist": netlist, "units": _report_units(h) | {"level": "% of Vdd"},
              "area": area, "functional": False, "dont_use": True, "function": None, "truth_deck": tt["deck"],
              "finding": tt["finding"], "vdd_V": c.vdd, "worst_code": tt["worst_code"], "worst_y_V": tt["worst_y_V"],
              "worst_level_pct": tt["worst_level_pct"], "level_pct": tt["level_pct"],
              "thresholds_pct_of_vdd": [100 * truth.LOW, 100 * truth.HIGH],
              "vmin": {"condition": condition, "vmin_V": v["vmin_V"], "deck": v["deck"], "grid_V": vm["grid_V"],
                       "at_grid_bottom": v["at_grid_bottom"], "units": "V"},
              "pincap_source": pc["_path"], "pincap_load_F": pc.get("load_F"), "pins": caps, "nldm": None}
    return "\n".join(lines) + "\n", report


def write_fragment(cell: str, corner_name: str, netlist: str = "schematic", pincap: Path | None = None,
                   out: Path | None = None) -> Path:
    text, report = fragment(cell, corner_name, netlist, pincap)
    out = out or frag_path(cell, corner_name)
    atomic.write_text(out.with_suffix(".json"), json.dumps(report, indent=1) + "\n")
    atomic.write_text(out, text)
    return out


def merge(corner_name: str, fragments, out, report: Path | None = None) -> Path:
    """Header + fragments + closing brace, written atomically; the sidecar reports are gathered
    into reports/liberty__<corner>.json (or `report`)."""
    out = Path(out)
    frags = [Path(f) for f in fragments]
    if not frags:
        raise LibertyError("merge: no fragments")
    body, reports = [], {}
    for f in frags:
        text = f.read_text()
        if not re.match(r"\s*cell\s*\(", text):
            raise LibertyError(f"{f}: not a cell fragment")
        body.append(text)
        side = f.with_suffix(".json")
        if side.is_file():
            r = json.loads(side.read_text())
            if r["corner"] != corner_name:
                raise LibertyError(f"{f}: fragment of corner {r['corner']}, merging {corner_name}")
            reports[r["cell"]] = r
    atomic.write_text(out, header_text(corner_name) + "".join(body) + "}\n")
    if report is None:
        report = REPO / "reports" / f"liberty__{corner_name}.json"
    atomic.write_text(report, json.dumps({"stage": "liberty", "corner": corner_name, "library": str(out.name),
                                     "cells": reports}, indent=1) + "\n")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    import argparse
    ap = argparse.ArgumentParser(prog="python -m recapo.liberty")
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("frag", help="write work/frag/<corner>/<cell>.lib")
    f.add_argument("cell")
    f.add_argument("corner")
    f.add_argument("--netlist", default="schematic")
    f.add_argument("--pincap", type=Path, help="pin-charge result file (default: work/results/pincap/...)")
    f.add_argument("--out", type=Path)
    m = sub.add_parser("merge", help="header + fragments -> one library")
    m.add_argument("corner")
    m.add_argument("out", type=Path)
    m.add_argument("frags", nargs="+", type=Path)
    m.add_argument("--report", type=Path, help="default reports/liberty__<corner>.json")
    a = ap.parse_args(argv)
    if a.cmd == "frag":
        p = write_fragment(a.cell, a.corner, a.netlist, a.pincap, a.out)
        print(p)
    else:
        print(merge(a.corner, a.frags, a.out, a.report))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
