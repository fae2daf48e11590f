"""QA of written Liberty files against the project's own measurements.

    python -m recapo.qa <lib>...        exit 1 on any finding

Rules (each proven by an injected fault under tests/cases/):
  (a) pin capacitances: rise_capacitance / fall_capacitance of every input pin equal the measured
      free rise / fall values of work/results/pincap/<cell>__<corner>__schematic.json within
      CAP_TOL_PCT, capacitance their mean. The Liberty is a copy of a deterministic, cached
      measurement printed with 6 significant digits (rounding <= 5e-4 %), so the tolerance is the
      print precision with a 20x margin, not a measurement spread: any larger difference is a
      writing fault, e.g. rise and fall swapped (at 0.2 V they differ by well under 1 %);
  (b) units: with the library's capacitive_load_unit, every pin capacitance must fall in
      CAP_RANGE_F (a standard-cell input pin is 0.1 fF to 100 fF) and every table time in
      TIME_RANGE_S: fF numbers written under a pF unit are 1000x too large and fail;
  (c) logic: each timing arc's timing_sense equals the truth-table result of that corner, and the
      output function evaluates to the measured truth table;
  (t) every table's index lengths match its lu_table_template (Yosys abc asserts on a mismatch).
The corner is the library's default_operating_conditions.

At a corner where the truth run classifies the cell as not functional (recapo.truth), rule (c)
checks the other side: the cell must be dont_use and its outputs must carry no function and no
timing; timing_sense then has nothing to check, which QA states as a note (not a finding).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import atomic
from . import liberty, truth
from .header import unit_scale

CAP_TOL_PCT = 0.01
CAP_RANGE_F = (0.1e-15, 100e-15)
TIME_RANGE_S = (1e-13, 1e-2)     # 0.1 ps (fast corner, light load) .. 10 ms (0.2 V, heavy load)
TABLES = liberty.TABLES


@dataclass
class Finding:
    rule: str
    where: str
    what: str

    def __str__(self):
        return f"QA ({self.rule}) {self.where}: {self.what}"


def _s(v) -> str:
    return str(v).strip().strip('"')


def _index(group, name: str) -> list[float]:
    if group.get(name) is None:
        return []
    return [float(x) for x in group.get_array(name).ravel()]


def check(lib_path: Path, pincap_dir: Path | None = None, notes: list[str] | None = None) -> list[Finding]:
    """Findings of every rule; `notes` (if given) collects what a rule had nothing to check."""
    notes = notes if notes is not None else []
    lib = parse_liberty(Path(lib_path).read_text())
    name = Path(lib_path).name
    out: list[Finding] = []
    corner_name = _s(lib.get("default_operating_conditions"))
    clu = lib.get("capacitive_load_unit")
    cap_F = float(clu[0]) * unit_scale(_s(clu[1]), "f")
    time_s = unit_scale(_s(lib.get("time_unit")), "s")
    templates = {}
    for t in lib.get_groups("lu_table_template"):
        templates[_s(t.args[0])] = (len(_index(t, "index_1")), len(_index(t, "index_2")))
    for cg in lib.get_groups("cell"):
        cell = _s(cg.args[0])
        try:
            pc = liberty.load_pincap(cell, corner_name, "schematic",
                                     pincap_dir / f"{cell}__{corner_name}__schematic.json" if pincap_dir else None)
        except liberty.LibertyError as e:
            pc = None
            out.append(Finding("a", f"{name} {cell}", f"no measured pin capacitances to compare: {e}"))
        nf = None     # the truth record where the cell is not functional at this corner
        try:
            tt = truth.status(cell, corner_name)
            if not tt["functional"]:
                nf, tt = tt, None
        except Exception as e:  # a corner without a valid truth table cannot pass rule (c)
            tt = None
            out.append(Finding("c", f"{name} {cell}", f"no truth table for {corner_name}: {e}"))
        if nf is not None:
            if _s(cg.get("dont_use")).lower() != "true":
                out.append(Finding("c", f"{name} {cell}", f"not functional at {corner_name} (truth [{nf['deck']}]: "
                                                          f"{nf['finding']}) but not dont_use"))
            notes.append(f"QA (c) {name} {cell}: timing_sense has nothing to check: truth [{nf['deck']}] shows the "
                         f"cell not functional at {corner_name} (worst level {nf['worst_level_pct']} % of Vdd), "
                         "so the library carries no function and no arcs")
        for pin in cg.get_groups("pin"):
            pname = _s(pin.args[0])
            where = f"{name} {cell}/{pname}"
            if _s(pin.get("direction")) == "input":
                vals = {a: pin.get(a) for a in ("capacitance", "rise_capacitance", "fall_capacitance")}
                for a, v in vals.items():
                    if v is None:
                        out.append(Finding("a", where, f"{a} missing"))
                        continue
                    f = float(v) * cap_F
                    if not CAP_RANGE_F[0] <= f <= CAP_RANGE_F[1]:
                        out.append(Finding("b", where, f"{a} {float(v):g} x {cap_F:g} F = {f:.4g} F is outside "
                                                      f"{CAP_RANGE_F[0]:g}..{CAP_RANGE_F[1]:g} F for an input pin "
                                                      f"(unit {float(clu[0]):g}{_s(clu[1])}): wrong unit?"))
                if pc is not None and all(v is not None for v in vals.values()):
                    m = pc["pins"].get(pname)
                    if m is None:
                        out.append(Finding("a", where, "pin not in the measured pin-charge result"))
                    else:
                        want = {"rise_capacitance": m["rise"]["free"], "fall_capacitance": m["fall"]["free"]}
                        want["capacitance"] = (want["rise_capacitance"] + want["fall_capacitance"]) / 2
                        for a, w in want.items():
                            got = float(vals[a]) * cap_F
                            err = 100 * (got - w) / w
                            if abs(err) > CAP_TOL_PCT:
                                out.append(Finding("a", where, f"{a} {got:.5g} F differs from measured {w:.5g} F "
                                                              f"by {err:+.2f} % (> {CAP_TOL_PCT} %)"))
            if nf is not None and _s(pin.get("direction")) == "output":
                claims = (["function"] if pin.get("function") is not None else []) + \
                         ([f"{len(pin.get_groups('timing'))} timing groups"] if pin.get_groups("timing") else [])
                if claims:
                    out.append(Finding("c", where, f"claims {' and '.join(claims)} but truth [{nf['deck']}] shows the "
                                                  f"cell not functional at {corner_name}"))
            fn = pin.get("function")
            if fn is not None and tt is not None:
                try:
                    truth.check_function(_s(fn), tt["bits"], tt["inputs"])
                except AssertionError as e:
                    out.append(Finding("c", where, str(e)))
            for tg in pin.get_groups("timing"):
                rp = _s(tg.get("related_pin"))
                sense = _s(tg.get("timing_sense"))
                if tt is not None:
                    want = tt["timing_sense"].get(rp)
                    if sense != want:
                        out.append(Finding("c", f"{where} arc {rp}", f"timing_sense {sense} but the truth table "
                                                                    f"[{tt['deck']}] gives {want}"))
                for tname in TABLES:
                    for tab in tg.get_groups(tname):
                        tw = f"{where} arc {rp} {tname}"
                        tpl = _s(tab.args[0]) if tab.args else ""
                        i1, i2 = _index(tab, "index_1"), _index(tab, "index_2")
                        if tpl not in templates:
                            out.append(Finding("t", tw, f"template {tpl!r} not defined"))
                        elif (len(i1), len(i2)) != templates[tpl]:
                            out.append(Finding("t", tw, f"index lengths {len(i1)}x{len(i2)} != template {tpl} "
                                                        f"{templates[tpl][0]}x{templates[tpl][1]}"))
                        vals = [float(x) for x in tab.get_array("values").ravel()]
                        if len(vals) != len(i1) * len(i2):
                            out.append(Finding("t", tw, f"{len(vals)} values for {len(i1)}x{len(i2)} indices"))
                        if tname.endswith("transition"):
                            for x in vals:
                                if not TIME_RANGE_S[0] <= x * time_s <= TIME_RANGE_S[1]:
                                    out.append(Finding("b", tw, f"transition {x:g} x {time_s:g} s is outside "
                                                                f"{TIME_RANGE_S[0]:g}..{TIME_RANGE_S[1]:g} s"))
                        for x in i2:
                            if not CAP_RANGE_F[0] <= x * cap_F <= 1000 * CAP_RANGE_F[1]:
                                out.append(Finding("b", tw, f"load index {x:g} x {cap_F:g} F is implausible"))
    return out


# --- injected faults (tests/cases/qa_*.lib) ------------------------------------------------------

CASES = liberty.REPO / "tests" / "cases"
SWAP_CORNER = "tt_025C_0v20"
FAULT_CORNER = "tt_025C_1v80"


def swap_pin(cell: str = truth.CELL, corner_name: str = SWAP_CORNER) -> tuple[str, float]:
    """The input pin whose measured free rise and fall capacitances differ most, and by how much
    (percent of their mean)."""
    pc = liberty.load_pincap(cell, corner_name)
    diffs = {p: 200 * (d["rise"]["free"] - d["fall"]["free"]) / (d["rise"]["free"] + d["fall"]["free"])
             for p, d in pc["pins"].items()}
    p = max(diffs, key=lambda k: abs(diffs[k]))
    return p, diffs[p]


def make_cases(cell: str = truth.CELL) -> list[Path]:
    """Write the injected-fault libraries, each an edit of a committed sample: (a) the 0.2 V
    sample with rise and fall swapped on the pin where the measured values differ most; (b) and (c)
    edits of the tt_025C_1v80 sample."""
    pc = liberty.load_pincap(cell, SWAP_CORNER)
    pin, _ = swap_pin(cell, SWAP_CORNER)
    text = (liberty.REPO / "samples" / f"recapo_hd__{SWAP_CORNER}.lib").read_text()
    m = re.search(rf'pin \("{pin}"\) \{{\s*direction : input;\s*capacitance : [^;]+;\s*'
                  r"rise_capacitance : ([^;]+);\s*fall_capacitance : ([^;]+);", text)
    if not m:
        raise RuntimeError(f"samples/recapo_hd__{SWAP_CORNER}.lib has no input pin {pin} to swap")
    r, f = m.group(1), m.group(2)
    swapped = text[:m.start(1)] + f + text[m.end(1):m.start(2)] + r + text[m.end(2):]   # the injected fault
    note = (f"/* Injected fault for QA rule (a), written by python -m recapo.qa --make-cases: rise_capacitance and "
            f"fall_capacitance of pin {pin} swapped ({pc['_path'].split('/')[-1]}). */\n")
    out = []
    p = CASES / "qa_swapped_rise_fall.lib"
    atomic.write_text(p, note + swapped)
    out.append(p)
    sample = liberty.REPO / "samples" / f"recapo_hd__{FAULT_CORNER}.lib"
    text = sample.read_text()
    # (b): the numbers of a library written in fF under a pF unit.
    fF = re.sub(r"(\b(?:rise_|fall_)?capacitance : )([0-9.eE+-]+);",
                 lambda m: f"{m.group(1)}{liberty.fmt(float(m.group(2)) * 1000)};", text)
    p = CASES / "qa_pf_unit_ff_values.lib"
    atomic.write_text(p, "/* Injected fault for QA rule (b): pin capacitances in fF numbers under "
                            "capacitive_load_unit (1, pf). */\n" + fF)
    out.append(p)
    # (c): the first arc's timing_sense negated.
    m = re.search(r"timing_sense : (\w+);", text)
    neg = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[m.group(1)]
    p = CASES / "qa_negated_timing_sense.lib"
    atomic.write_text(p, "/* Injected fault for QA rule (c): timing_sense of the first arc negated. */\n"
                         + text[:m.start()] + f"timing_sense : {neg};" + text[m.end():])
    out.append(p)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--make-cases"]:
        for p in make_cases():
            print(p)
        return 0
    if not argv:
        print("usage: python -m recapo.qa <lib>... | --make-cases", file=sys.stderr)
        return 2
    n = 0
    for p in argv:
        notes: list[str] = []
        fs = check(Path(p), notes=notes)
        for f in fs:
            print(f)
        for t in notes:
            print(t)
        print(f"{p}: {len(fs)} finding(s)")
        n += len(fs)
    return 1 if n else 0


if __name__ == "__main__":
    raise SystemExit(main())
