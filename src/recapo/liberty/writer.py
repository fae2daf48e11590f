"""Liberty writer: one fragment per (cell, corner), merged into one library per corner.

Sources, all the project's own results except the header form:
  * header units, thresholds, delay_model and the operating_conditions form: the shipped
    tt_025C_1v80 header (recapo.liberty.header); voltage/temperature/process: the corner name;
  * pin capacitances: work/results/pincap/<cell>__<corner>__<netlist>.json (recapo.pincap),
    farads: rise_capacitance / fall_capacitance = the largest free (with Miller) value of that edge
    over the pin's side states, capacitance = their mean; gate, Miller and the spread over the
    states go to the sidecar report, never into Liberty;
  * function, arcs and timing_sense: the cell model (recapo.cell.model), one timing group per arc
    (a non_unate pin gets one group per sense, as the kit's Liberty writes it); NLDM tables:
    recapo.liberty.nldm (per point the largest value over the arc's side states);
  * area: the kit's LEF SIZE (um2).
Tri-state, latch and flop cells (docs/SEQUENTIAL.md): the ff / latch group and three_state from
the cell model (recapo.cell.sequential), checked against the corner's truth record; delay tables of
every arc from recapo.liberty.seq_table, setup / hold / min_pulse_width from
recapo.liberty.constraint, pin capacitances from recapo.pincap.pin_charge_seq (same result layout).

    python -m recapo.liberty.writer frag <cell> <corner> [--netlist N] [--pincap FILE] [--out F]
    python -m recapo.liberty.writer candidate <corner> <frag.lib>... [--out F] [--report R]
    python -m recapo.liberty.writer merge <corner> <out.lib> <frag.lib>... [--verdict V]

A fragment work/frag/<corner>/<cell>.lib has a sidecar <cell>.json (report fields). `candidate`
merges every fragment into work/lib/candidate__<corner>.lib (what the accuracy gates measure) and
<reports>/liberty__<corner>.json from the sidecars (recapo.kit.reports_dir); `merge` writes the
library users get, atomically, from the fragments whose verdict (recapo.liberty.verdict) passes
(cells in name order, so the same fragments and verdict give the same bytes).
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from .. import atomic
from ..cell import netlist as _netlist
from ..cell import truth
from ..cell.model import cell as _cell
from ..kit import corner, kit, reports_dir, shown
from ..sim.runner import work_dir
from . import drive, nldm
from .header import Header, header, header_text as shipped_header_text

# Index lengths of TEMPLATE; every table must match them (Yosys abc asserts).
TABLE_LEN = (drive.N_INDEX_1, drive.N_INDEX_2)
TEMPLATE = f"recapo_del_{TABLE_LEN[0]}x{TABLE_LEN[1]}"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_LEN = 4           # recapo.liberty.constraint.N_CON
CON_TEMPLATE = f"recapo_con_{CONSTRAINT_LEN}x{CONSTRAINT_LEN}"
MPW_TEMPLATE = f"recapo_mpw_{CONSTRAINT_LEN}"
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


class LibertyError(RuntimeError):
    pass


def fmt(x: float) -> str:
    return f"{x:.6g}"


def _q(s: str) -> str:
    return f'"{s}"'


def library_name(corner_name: str) -> str:
    return f"recapo_hd__{corner_name}"


def pincap_path(cell: str, corner_name: str, netlist: str = "schematic") -> Path:
    return work_dir() / "results" / "pincap" / f"{_cell(cell).name}__{corner_name}__{_netlist.source_name(netlist)}.json"


def frag_path(cell: str, corner_name: str) -> Path:
    return work_dir() / "frag" / corner_name / f"{_cell(cell).name}.lib"


def lef_area(cell: str) -> float:
    """Cell area (um2) from the kit's LEF SIZE."""
    cell = _cell(cell).name
    lef = kit().sc_hd / "lef" / "sky130_fd_sc_hd.lef"
    text = lef.read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise LibertyError(f"no MACRO {cell} in {lef}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise LibertyError(f"MACRO {cell} has no SIZE in {lef}")
    return round(float(s.group(1)) * float(s.group(2)), 6)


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
    lines = [f"/* Recapo {library_name(corner_name)}: written by python -m recapo.liberty.writer from the project's own",
             f"   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__{corner_name}.json).",
             "   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */",
             f"library ({_q(library_name(corner_name))}) {{",
             '    technology ("cmos");',
             f"    delay_model : {h.delay_model};"]
    lines += [f"    {a} : {_q(v)};" for a, v in h.units.items()]
    lines.append(f"    capacitive_load_unit ({fmt(mult)}, {unit});")
    lines += [f"    {a} : {fmt(v)};" for a, v in h.thresholds.items()]
    lines.append(f"    default_max_transition : {fmt(drive.max_transition(corner_name)['value'])};")
    lines += [f"    nom_process : 1;", f"    nom_voltage : {fmt(c.vdd)};", f"    nom_temperature : {fmt(c.temp)};",
              f"    operating_conditions ({_q(corner_name)}) {{", *oc_lines, "    }",
              f"    default_operating_conditions : {_q(corner_name)};",
              f"    lu_table_template ({TEMPLATE}) {{",
              "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              '        index_1 ("' + ", ".join(str(k + 1) for k in range(TABLE_LEN[0])) + '");',
              '        index_2 ("' + ", ".join(str(k + 1) for k in range(TABLE_LEN[1])) + '");',
              "    }",
              f"    lu_table_template ({CON_TEMPLATE}) {{",
              "        variable_1 : related_pin_transition;",
              "        variable_2 : constrained_pin_transition;",
              '        index_1 ("' + ", ".join(str(k + 1) for k in range(CONSTRAINT_LEN)) + '");',
              '        index_2 ("' + ", ".join(str(k + 1) for k in range(CONSTRAINT_LEN)) + '");',
              "    }",
              f"    lu_table_template ({MPW_TEMPLATE}) {{",
              "        variable_1 : related_pin_transition;",
              '        index_1 ("' + ", ".join(str(k + 1) for k in range(CONSTRAINT_LEN)) + '");',
              "    }"]
    return "\n".join(lines) + "\n"


def _shipped_oc_values(h: Header) -> dict:
    """Non-numeric attributes of the shipped operating_conditions (tree_type): form, not data."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(shipped_header_text(Path(h.source)))
    oc = lib.get_groups("operating_conditions")[0]
    return {a.name: str(a.value) for a in oc.attributes if a.name not in ("voltage", "process", "temperature")}


# --- pin capacitances --------------------------------------------------------------------------

def load_pincap(cell: str, corner_name: str, netlist: str = "schematic", path: Path | None = None) -> dict:
    name = _cell(cell).name
    p = Path(path) if path else pincap_path(name, corner_name, netlist)
    if not p.is_file():
        raise LibertyError(f"no pin-charge result for {name} at {corner_name}: {p} (run python -m recapo.pincap.pin_charge)")
    pc = json.loads(p.read_text())
    if pc.get("units") != "F":
        raise LibertyError(f"{p}: units {pc.get('units')!r}, expected F")
    if pc.get("corner") != corner_name or pc.get("cell") != name:
        raise LibertyError(f"{p}: holds {pc.get('cell')} at {pc.get('corner')}, expected {name} at {corner_name}")
    for pin, d in pc.get("pins", {}).items():
        missing = [a for a in CAP_ATTRS if a not in d]
        if missing:
            raise LibertyError(f"{p}: pin {pin} lacks {missing} (a pin-charge result of another layout?)")
    return pc | {"_path": shown(p)}


def pin_caps(pc: dict, h: Header) -> dict[str, dict]:
    """Liberty pin capacitances (library unit) and the report fields, from a pin-charge result."""
    out = {}
    for pin, d in pc["pins"].items():
        rec = {a: d[a] / h.cap_F for a in CAP_ATTRS}
        for edge in ("rise", "fall"):
            for part in ("free", "held", "gate", "miller"):
                if part in d.get(edge, {}):
                    rec[f"{edge}_{part}"] = d[edge][part] / h.cap_F
            sp = d.get("spread", {}).get(edge)
            if sp:
                rec[f"{edge}_min"], rec[f"{edge}_max"] = sp["min"] / h.cap_F, sp["max"] / h.cap_F
        # per-state values (with their bias points) stay in the pin-charge result and reports/pincap.json
        out[pin] = rec
    return out


def _input_pins(inputs, caps, max_transition: float | None = None, extra: dict | None = None) -> list[str]:
    """Input pin groups; extra[pin]: lines after the capacitances (clock, nextstate_type, timing)."""
    lines = []
    for p in inputs:
        c = caps[p]
        # capacitance first: OpenSTA lets a later `capacitance` overwrite rise/fall.
        lines += [f"        pin ({_q(p)}) {{", "            direction : input;",
                  f"            capacitance : {fmt(c['capacitance'])};",
                  f"            rise_capacitance : {fmt(c['rise_capacitance'])};",
                  f"            fall_capacitance : {fmt(c['fall_capacitance'])};"]
        if max_transition is not None:
            lines.append(f"            max_transition : {fmt(max_transition)};")
        lines += (extra or {}).get(p, [])
        lines.append("        }")
    return lines


def _report_units(h: Header) -> dict:
    return {"capacitance": f"{fmt(h.capacitive_load_unit[0])}{h.cap_unit_name}", "time": h.units["time_unit"],
            "area": "um2"}


def _caps_for(c, corner_name, netlist, pincap, h) -> tuple[dict, dict]:
    pc = load_pincap(c.name, corner_name, netlist, pincap)
    caps = pin_caps(pc, h)
    missing = [p for p in c.inputs if p not in caps]
    if missing:
        raise LibertyError(f"pin-charge result {pc['_path']} lacks pins {missing}")
    return pc, caps


# --- fragment ----------------------------------------------------------------------------------

def _table(name: str, idx1, idx2, values, template: str = TEMPLATE, shape=TABLE_LEN) -> list[str]:
    n1, n2 = shape
    if len(idx1) != n1 or len(idx2) != n2 or len(values) != n1 or any(len(r) != n2 for r in values):
        raise LibertyError(f"{name}: table is not {n1} x {n2} like {template}")
    rows = ", \\\n                        ".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in values)
    return [f"            {name} ({template}) {{",
            '                index_1 ("' + ", ".join(fmt(v) for v in idx1) + '");',
            '                index_2 ("' + ", ".join(fmt(v) for v in idx2) + '");',
            f"                values ({rows});",
            "            }"]


def fragment(cell: str, corner_name: str, netlist: str = "schematic", pincap: Path | None = None,
             nl: dict | None = None) -> tuple[str, dict]:
    h = header()
    c = _cell(cell)
    # Only the truth run's own classification (levels between the thresholds) leads to the
    # not-functional fragment; a failed run raises here.
    st = c.status(corner_name, netlist)
    if not st["functional"]:
        return fragment_not_functional(c.name, corner_name, st, netlist, pincap)
    if c.kind != "combinational":
        return fragment_sequential(c, corner_name, st, netlist, pincap, nl)
    nl = nl or nldm.load(c, corner_name, netlist)
    pc, caps = _caps_for(c, corner_name, netlist, pincap, h)
    arcs = c.arcs()
    names = [a.name for a in arcs]
    if sorted(nl["arcs"]) != sorted(names):
        raise LibertyError(f"{c.name} {corner_name}: NLDM result [{nl['deck']}] has arcs {sorted(nl['arcs'])}, "
                           f"the cell model {sorted(names)}")
    area = lef_area(c.name)
    lines = [f"    cell ({_q(c.name)}) {{", f"        area : {fmt(area)};"]
    limits = nl["drive"]
    mt = limits["max_transition"]["value"]
    lines += _input_pins(c.inputs, caps, mt)
    for o in c.outputs:
        lines += [f"        pin ({_q(o)}) {{", "            direction : output;",
                  f"            function : {_q(st['function'][o])};",
                  f"            max_transition : {fmt(mt)};",
                  f"            max_capacitance : {fmt(limits['max_capacitance'][o])};"]
        for a in arcs:
            if a.pin != o:
                continue
            r = nl["arcs"][a.name]
            want = st["timing_sense"][o][a.related_pin]
            if not (want == a.sense or (want == "non_unate" and a.sense in ("positive_unate", "negative_unate"))):
                raise LibertyError(f"{c.name} {corner_name} arc {a.name}: the corner's truth table gives {want}")
            lines += ["            timing () {", f"                related_pin : {_q(a.related_pin)};",
                      f"                timing_sense : {a.sense};",
                      f"                timing_type : {a.kind};"]
            for t in TABLES:
                lines += ["    " + s for s in _table(t, nl["index_1"], nl["index_2"], r[t])]
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    report = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(netlist),
              "units": _report_units(h), "area": area, "functional": True, "function": st["function"],
              "truth_deck": st["deck"], "pincap_source": pc["_path"], "pincap_deck": pc.get("deck"),
              "pincap_load_F": pc.get("load_F"), "pins": caps,
              "nldm": {"source": shown(nldm.result_path(c, corner_name, netlist)), **nldm.summary(nl)}}
    return "\n".join(lines) + "\n", report


def _table1(name: str, template: str, idx: list[float], values: list[float]) -> list[str]:
    return [f"            {name} ({template}) {{",
            '                index_1 ("' + ", ".join(fmt(v) for v in idx) + '");',
            '                values ("' + ", ".join(fmt(v) for v in values) + '");',
            "            }"]


def fragment_sequential(c, corner_name: str, st: dict, netlist: str = "schematic", pincap: Path | None = None,
                        nl: dict | None = None) -> tuple[str, dict]:
    """A functional tri-state, latch or flop cell: its state group (ff / latch, test_cell for a
    scan flop) or three_state, every delay arc (recapo.liberty.seq_table) and, for a latch or a
    flop, setup / hold on the data pins and min_pulse_width on the clock (recapo.liberty.constraint)."""
    from ..cell import sequential
    from . import constraint, seq_table
    h = header()
    kind = c.kind
    nl = nl or seq_table.load(c, corner_name, netlist)
    pc, caps = _caps_for(c, corner_name, netlist, pincap, h)
    arcs = seq_table.delay_arcs(c)
    want = sorted(seq_table.key(a) for a in arcs)
    if sorted(nl["arcs"]) != want:
        raise LibertyError(f"{c.name} {corner_name}: delay tables [{nl['deck']}] have arcs {sorted(nl['arcs'])}, "
                           f"the cell model {want}")
    limits = nl["drive"]
    mt = limits["max_transition"]["value"]
    area = lef_area(c.name)
    lines = [f"    cell ({_q(c.name)}) {{", f"        area : {fmt(area)};"]
    extra: dict[str, list[str]] = {p: [] for p in c.inputs}
    con = None
    if kind in ("latch", "flop"):
        s = sequential.storage(c)
        if st.get("next_state") != s.next_state or st.get("clock") != s.clock:
            raise LibertyError(f"{c.name} {corner_name}: truth record [{st['deck']}] gives next state "
                               f"{st.get('next_state')!r} on {st.get('clock')}, the cell model {s.next_state!r} on {s.clock}")
        if kind == "flop":
            lines += [f'        ff ("{sequential.STATE}", "{sequential.STATE}_N") {{',
                      f"            clocked_on : {_q(s.clock)};", f"            next_state : {_q(s.next_state)};", "        }"]
        else:
            (d,) = s.data
            lines += [f'        latch ("{sequential.STATE}", "{sequential.STATE}_N") {{',
                      f"            enable : {_q(s.clock)};", f"            data_in : {_q(d)};", "        }"]
        extra[s.clock].append("            clock : true;")
        scan = s.scan
        if scan:
            for role, p in scan.items():
                extra[p].append(f"            nextstate_type : {role};")
        con = constraint.load(c, corner_name, netlist)
        idx = con["index"]
        for a in constraint.checks(c):
            r = con["arcs"][constraint.key(a)]
            g = ["            timing () {", f"                related_pin : {_q(a.related_pin)};",
                 f"                timing_type : {a.kind};"]
            for t in ("rise_constraint", "fall_constraint"):
                if t not in r:
                    continue
                if a.kind == "min_pulse_width":
                    g += ["    " + x for x in _table1(t, MPW_TEMPLATE, idx, r[t])]
                else:
                    g += ["    " + x for x in _table(t, idx, idx, r[t], CON_TEMPLATE, (CONSTRAINT_LEN,) * 2)]
            g.append("            }")
            extra[a.pin] += g
    lines += _input_pins(c.inputs, caps, mt, extra)
    for o in c.outputs:
        lines += [f"        pin ({_q(o)}) {{", "            direction : output;",
                  f"            function : {_q(st['function'][o])};"]
        if kind == "tristate":
            t3 = sequential.tristate(c)
            if st.get("three_state") != t3.three_state:
                raise LibertyError(f"{c.name} {corner_name}: truth record [{st['deck']}] gives three_state "
                                   f"{st.get('three_state')!r}, the cell model {t3.three_state!r}")
            lines.append(f"            three_state : {_q(t3.three_state)};")
        lines += [f"            max_transition : {fmt(mt)};",
                  f"            max_capacitance : {fmt(limits['max_capacitance'][o])};"]
        for a in arcs:
            if a.pin != o:
                continue
            r = nl["arcs"][seq_table.key(a)]
            lines += ["            timing () {", f"                related_pin : {_q(a.related_pin)};",
                      f"                timing_sense : {a.sense};", f"                timing_type : {a.kind};"]
            for t in TABLES:
                if t in r:
                    lines += ["    " + x for x in _table(t, nl["index_1"], nl["index_2"], r[t])]
                elif a.kind == "three_state_disable":
                    # a disabled output drives no transition; OpenSTA warns when the table is missing
                    lines += [f"                {t} (scalar) {{", '                    values ("0");', "                }"]
                else:
                    raise LibertyError(f"{c.name} {corner_name} {seq_table.key(a)}: no {t} table")
            lines.append("            }")
        lines.append("        }")
    if kind == "flop" and sequential.storage(c).scan:
        s = sequential.storage(c)
        scan = s.scan
        lines += ["        test_cell () {",
                  f'            ff ("{sequential.STATE}", "{sequential.STATE}_N") {{',
                  f"                clocked_on : {_q(s.clock)};", f"                next_state : {_q(scan['data'])};",
                  "            }"]
        signal = {scan["scan_in"]: "test_scan_in", scan["scan_enable"]: "test_scan_enable"}
        for p in c.inputs:
            lines += [f"            pin ({_q(p)}) {{", "                direction : input;"]
            if p in signal:
                lines.append(f"                signal_type : {signal[p]};")
            lines.append("            }")
        lines += [f"            pin ({_q(s.output)}) {{", "                direction : output;",
                  f'                function : "{sequential.STATE}";', "                signal_type : test_scan_out;",
                  "            }", "        }"]
    lines.append("    }")
    report = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(netlist), "kind": kind,
              "units": _report_units(h), "area": area, "functional": True, "function": st["function"],
              "truth_deck": st["deck"], "pincap_source": pc["_path"], "pincap_deck": pc.get("deck"),
              "pincap_load_F": pc.get("load_F"), "pins": caps,
              "seq_table": {"source": shown(seq_table.result_path(c, corner_name, netlist)), "deck": nl["deck"],
                            "drive": nl["drive"], "index_1": nl["index_1"], "index_2": nl["index_2"],
                            "arcs": {k: {"decks": v["decks"], "n_states": len(v["states"])}
                                     for k, v in nl["arcs"].items()}},
              "constraint": None if con is None else
              {"source": shown(constraint.result_path(c, corner_name, netlist)), "deck": con["deck"],
               "index": con["index"], "rule": con["rule"],
               "arcs": {k: {"decks": v["decks"], "n_states": len(v["states"])} for k, v in con["arcs"].items()}}}
    return "\n".join(lines) + "\n", report


def fragment_not_functional(cell: str, corner_name: str, st: dict, netlist: str = "schematic",
                            pincap: Path | None = None) -> tuple[str, dict]:
    """The cell at a corner where its truth run shows no logic levels: dont_use, the measured input
    pin capacitances, and output pins with no function and no timing (claiming either would be
    false). A comment in the cell group states the finding and Vmin."""
    if st.get("functional") is not False or "worst_level_pct" not in st:
        raise LibertyError(f"{cell} {corner_name}: not a not-functional truth record")
    h = header()
    c = _cell(cell)
    pc, caps = _caps_for(c, corner_name, netlist, pincap, h)
    condition = corner_name.rsplit("_", 1)[0]
    vm = truth.vmin(c, (condition,), netlist)
    v = vm["conditions"][condition]
    k = corner(corner_name)
    wo = st["worst_output"]
    lv = st.get("level_pct") or {}
    span = "; ".join(f"{o} {min(x):.2f} .. {max(x):.2f} %" for o, x in lv.items() if None not in x)
    vmin_txt = (f"Lowest functional supply on the {vm['grid_V'][0]:g}..{vm['grid_V'][1]:g} V grid (step "
                f"{vm['grid_V'][2]:g} V) at {k.process} {fmt(k.temp)} C: {v['vmin_V']} V [truth_vmin {v['deck']}]"
                if v["vmin_V"] is not None else
                f"No functional supply up to {vm['grid_V'][1]:g} V at {k.process} {fmt(k.temp)} C [truth_vmin {v['deck']}]")
    area = lef_area(c.name)
    outs = ", ".join(c.outputs)
    if c.kind == "combinational":
        why = [f"        /* NOT FUNCTIONAL at {corner_name}: truth table [{st['deck']}] code {st['worst_code']} "
               f"({','.join(c.inputs)})",
               f"           gives {wo} = {st['worst_y_V']:.4g} V = {st['worst_level_pct']:.1f} % of Vdd "
               f"({fmt(k.vdd)} V), between the {100 * truth.LOW:g} % / {100 * truth.HIGH:g} % logic thresholds;",
               f"           over the {len(lv[wo])} codes: {span} of Vdd. Hence dont_use, no function and no timing on {outs};"]
    else:
        why = [f"        /* NOT FUNCTIONAL at {corner_name} ({c.kind}): truth run [{st['deck']}]: {st['finding']}",
               f"           ({fmt(k.vdd)} V). Hence dont_use, no function, state or timing on {outs};"]
    lines = [f"    cell ({_q(c.name)}) {{", *why,
             "           the input pin capacitances are measured at this corner.",
             f"           {vmin_txt}. */",
             "        dont_use : true;", f"        area : {fmt(area)};"]
    lines += _input_pins(c.inputs, caps)
    for o in c.outputs:
        lines += [f"        pin ({_q(o)}) {{", "            direction : output;", "        }"]
    lines.append("    }")
    report = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(netlist),
              "units": _report_units(h) | {"level": "% of Vdd"},
              "area": area, "functional": False, "dont_use": True, "function": None, "truth_deck": st["deck"],
              "finding": st["finding"], "vdd_V": k.vdd, "worst_output": wo, "worst_code": st["worst_code"],
              "worst_y_V": st["worst_y_V"], "worst_level_pct": st["worst_level_pct"], "level_pct": lv,
              "thresholds_pct_of_vdd": [100 * truth.LOW, 100 * truth.HIGH],
              "vmin": {"condition": condition, "vmin_V": v["vmin_V"], "deck": v["deck"], "grid_V": vm["grid_V"],
                       "at_grid_bottom": v["at_grid_bottom"], "units": "V"},
              "pincap_source": pc["_path"], "pincap_deck": pc.get("deck"), "pincap_load_F": pc.get("load_F"),
              "pins": caps, "nldm": None}
    return "\n".join(lines) + "\n", report


def write_fragment(cell: str, corner_name: str, netlist: str = "schematic", pincap: Path | None = None,
                   out: Path | None = None, nl: dict | None = None) -> Path:
    text, report = fragment(cell, corner_name, netlist, pincap, nl)
    out = out or frag_path(cell, corner_name)
    atomic.write_text(out.with_suffix(".json"), json.dumps(report, indent=1) + "\n")
    atomic.write_text(out, text)
    return out


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end offsets of `cell ("<cell>") { ... }` in Liberty text, braces matched."""
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise KeyError(f"no cell {cell}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return m.start(), i + 1
        elif ch == '"':
            i = text.index('"', i + 1)
        i += 1
    raise ValueError(f"unbalanced braces in cell {cell}")


def _frag_cell(text: str, f: Path) -> str:
    m = re.match(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text)
    if not m:
        raise LibertyError(f"{f}: not a cell fragment")
    return m.group(1)


def _read_fragments(corner_name: str, fragments) -> tuple[dict, dict]:
    frags = [Path(f) for f in fragments]
    if not frags:
        raise LibertyError("merge: no fragments")
    body, reports = {}, {}
    for f in frags:
        text = f.read_text()
        name = _frag_cell(text, f)
        if name in body:
            raise LibertyError(f"{f}: a second fragment of {name}")
        body[name] = text
        side = f.with_suffix(".json")
        if not side.is_file():
            raise LibertyError(f"{f}: no sidecar report {side.name}")
        r = json.loads(side.read_text())
        if r["corner"] != corner_name or r["cell"] != name:
            raise LibertyError(f"{f}: sidecar of {r['cell']} at {r['corner']}, merging {name} at {corner_name}")
        reports[name] = r
    return body, reports


def _library_text(corner_name: str, body: dict) -> str:
    return header_text(corner_name) + "".join(body[n] for n in sorted(body)) + "}\n"


def candidate_path(corner_name: str) -> Path:
    """Every fragment of the corner merged: what the accuracy gates measure (recapo.liberty.verdict)."""
    return work_dir() / "lib" / f"candidate__{corner_name}.lib"


def candidate(corner_name: str, fragments, out: Path | None = None, report: Path | None = None) -> Path:
    """Header + every fragment (in cell-name order), written atomically; the sidecar reports are
    gathered into reports/liberty__<corner>.json (or `report`). Not a library to use: the gates
    judge its cells, and `merge` writes the ones that pass."""
    out = Path(out) if out else candidate_path(corner_name)
    body, reports = _read_fragments(corner_name, fragments)
    atomic.write_text(out, _library_text(corner_name, body))
    if report is None:
        report = reports_dir() / f"liberty__{corner_name}.json"
    atomic.write_text(report, json.dumps({"stage": "liberty", "corner": corner_name, "library": str(out.name),
                                          "cells": {n: reports[n] for n in sorted(reports)}}, indent=1) + "\n")
    return out


def merge(corner_name: str, fragments, out, verdict: dict) -> Path:
    """The written library: header + the fragments whose verdict is `written` or `dont_use`, in
    cell-name order (the same fragments and verdict give the same bytes). A fragment with no
    verdict, or a verdict of another corner, is refused; a left-out cell is not written."""
    out = Path(out)
    if verdict.get("corner") != corner_name:
        raise LibertyError(f"merge {corner_name}: the verdict is of {verdict.get('corner')}")
    body, _ = _read_fragments(corner_name, fragments)
    keep = {}
    for name, text in body.items():
        v = verdict["cells"].get(name)
        if v is None:
            raise LibertyError(f"merge {corner_name}: {name} has no verdict (python -m recapo.liberty.verdict)")
        if v["verdict"] in ("written", "dont_use"):
            keep[name] = text
    if not keep:
        raise LibertyError(f"merge {corner_name}: no cell passes its gates")
    atomic.write_text(out, _library_text(corner_name, keep))
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    import argparse
    ap = argparse.ArgumentParser(prog="python -m recapo.liberty.writer")
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("frag", help="write work/frag/<corner>/<cell>.lib")
    f.add_argument("cell")
    f.add_argument("corner")
    f.add_argument("--netlist", default="schematic")
    f.add_argument("--pincap", type=Path, help="pin-charge result file (default: work/results/pincap/...)")
    f.add_argument("--out", type=Path)
    c = sub.add_parser("candidate", help="header + every fragment -> work/lib/candidate__<corner>.lib")
    c.add_argument("corner")
    c.add_argument("frags", nargs="+", type=Path)
    c.add_argument("--out", type=Path)
    c.add_argument("--report", type=Path, help="default reports/liberty__<corner>.json")
    m = sub.add_parser("merge", help="header + the fragments the verdict passes -> the written library")
    m.add_argument("corner")
    m.add_argument("out", type=Path)
    m.add_argument("frags", nargs="+", type=Path)
    m.add_argument("--verdict", type=Path, help="default reports/verdict__<corner>.json")
    a = ap.parse_args(argv)
    if a.cmd == "frag":
        p = write_fragment(a.cell, a.corner, a.netlist, a.pincap, a.out)
        print(p)
    elif a.cmd == "candidate":
        print(candidate(a.corner, a.frags, a.out, a.report))
    else:
        from . import verdict as _verdict
        try:
            v = json.loads(a.verdict.read_text()) if a.verdict else _verdict.load(a.corner)
            print(merge(a.corner, a.frags, a.out, v))
        except (LibertyError, _verdict.VerdictError, OSError) as e:
            print(f"merge: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
