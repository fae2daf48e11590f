"""QA of written Liberty files against the project's own measurements.

    python -m recapo.liberty.qa <lib>...        exit 1 on any finding

Rules (each proven by a planted fault: a patch under tests/cases/qa_*.patch that tests/test_qa.py
applies to a copy of a committed sample; nothing in this module plants a fault):
  (a) pin capacitances: capacitance / rise_capacitance / fall_capacitance of every input pin equal
      the measured worst-case values of work/results/pincap/<cell>__<corner>__schematic.json within
      CAP_TOL_PCT. The Liberty is a copy of a deterministic, cached measurement printed with 6
      significant digits (rounding <= 5e-4 %), so the tolerance is the print precision with a 20x
      margin, not a measurement spread: any larger difference is a writing fault, e.g. rise and
      fall swapped;
  (b) units: with the library's capacitive_load_unit, every pin capacitance must fall in
      CAP_RANGE_F (a standard-cell input pin is 0.1 fF to 100 fF) and every load index in
      LOAD_RANGE_F: fF numbers under a pF unit are 1000x too large and fail. Times span seven
      decades over the corners (5 ps at ff 1.95 V to 20 ms at 0.2 V), so no fixed range separates a
      unit fault from a true value; every table transition must lie within TR_RATIO of the cell's
      own time scale t_p at that corner (recapo.cell.speed.probe, a deck of its own): measured
      0.09 .. 9.7 x t_p over the default cells and spine corners, so 1000x is far outside;
  (c) logic, on every arc of every cell: each output's function evaluates to the corner's measured
      truth table, and the timing groups of each (related_pin, output) carry exactly the senses
      the table gives: a unate pin exactly one group of its sense, a non_unate pin exactly one
      positive_unate and one negative_unate group (the kit's form; `non_unate` itself is not
      written), a pin that never moves the output no group;
  (t) every table's index lengths match its lu_table_template (Yosys abc asserts on a mismatch).
Tri-state, latch and flop cells (docs/SEQUENTIAL.md): rule (c) also wants, per output, exactly
the timing groups (timing_type, timing_sense) of the cell model's arcs (combinational from the
code table, three_state_enable/disable, rising_edge), the state output's function "IQ" with an
ff / latch group whose clock and next state are the truth record's, a tri-state output's
three_state the record's, and on every input exactly the cell model's constraint groups
(setup_* / hold_* with rise_constraint and fall_constraint, min_pulse_width with the pulses of
recapo.cell.sequential.pulses); rule (b)'s time scale is the cell's own ladder
(recapo.liberty.seq_table.time_scale), and rule (t) covers the constraint tables too.
The corner is the library's default_operating_conditions.

Rule (a) needs the cell's pin-charge result and the transition check of rule (b) its time scale
(bulk results). A caller that has them for some cells only says which (check(measured=, timed=));
every rule left out on a cell is then a CannotRun item, one per rule and library, named by its
UNMET.md figure (qa.pincap.<corner>, qa.transition.<corner>): it is never a pass. Passed no list to
collect them, check() returns each as a finding.

At a corner where the truth run classifies a cell as not functional (recapo.cell.truth), rule (c)
checks the other side: the cell must be dont_use and its outputs must carry no function and no
timing; timing_sense then has nothing to check, which QA states as a note (not a finding).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..cell import logic
from ..cell.model import cell as _cell
from . import writer
from .header import unit_scale

CAP_TOL_PCT = 0.01
CAP_RANGE_F = (0.1e-15, 100e-15)
LOAD_RANGE_F = (0.1e-15, 100e-12)
TR_RATIO = (0.01, 100.0)         # table transition / t_p of the speed probe
TABLES = writer.TABLES
CONSTRAINTS = ("rise_constraint", "fall_constraint")
CAP_ATTRS = writer.CAP_ATTRS


@dataclass
class Finding:
    rule: str
    where: str
    what: str

    def __str__(self):
        return f"QA ({self.rule}) {self.where}: {self.what}"


FIGURES = {"a": "qa.pincap", "b": "qa.transition"}
NEEDS = {"a": "no pin-charge result of it in this run",
         "b": "no time scale (speed probe or ladder) of it in this run"}


def figure(rule: str, corner_name: str) -> str:
    """The UNMET.md figure of a rule that could not run on some cells of a library at a corner."""
    return f"{FIGURES[rule]}.{corner_name}"


@dataclass
class CannotRun:
    """Rule `rule` did not run on `cells` of library `where` (they have something it checks, but
    the run lacks their bulk results). Not a pass: the caller accounts for it (tests/test_qa.py:
    the figure's UNMET.md row through recapo.unmet)."""
    rule: str
    figure: str
    where: str
    cells: list[str]

    def __str__(self):
        return (f"QA ({self.rule}) {self.where}: cannot run on {len(self.cells)} cell(s) "
                f"({', '.join(self.cells)}): {NEEDS[self.rule]} [{self.figure}]")

    def finding(self) -> Finding:
        return Finding(self.rule, self.where, str(self).split(": ", 1)[1])


def _s(v) -> str:
    return str(v).strip().strip('"')


def _index(group, name: str) -> list[float]:
    if group.get(name) is None:
        return []
    return [float(x) for x in group.get_array(name).ravel()]


def _want_senses(st: dict) -> dict[tuple[str, str], list[str]]:
    """{(related_pin, output): [sense, ...]} of the corner's measured truth table; a tri-state,
    latch or flop cell's other groups as "timing_type/sense" (recapo.cell.sequential)."""
    t = logic.Table(tuple(st["inputs"]), tuple(st["outputs"]), {o: tuple(b) for o, b in st["bits"].items()})
    out: dict[tuple[str, str], list[str]] = {}
    for a in t.arcs():
        out.setdefault((a.related_pin, a.pin), []).append(a.sense)
    if st.get("kind", "combinational") != "combinational":
        for a in _cell(st["cell"]).seq_arcs():
            if not (a.kind.startswith(("setup_", "hold_")) or a.kind == "min_pulse_width"):
                out.setdefault((a.related_pin, a.pin), []).append(f"{a.kind}/{a.sense}")
    return out


def _group_label(tg) -> str:
    """A timing group as _want_senses names it: the sense of a combinational group, else
    "timing_type/sense"."""
    tt = _s(tg.get("timing_type") or "combinational")
    sense = _s(tg.get("timing_sense"))
    return sense if tt == "combinational" else f"{tt}/{sense}"


def _want_checks(cname: str) -> dict[str, list[str]]:
    """{input pin: ["timing_type related_pin rise_constraint,fall_constraint", ...]} of the cell model."""
    from ..cell import sequential
    c = _cell(cname)
    out: dict[str, list[str]] = {}
    for a in c.seq_arcs():
        if a.kind.startswith(("setup_", "hold_")):
            tabs = CONSTRAINTS
        elif a.kind == "min_pulse_width":
            tabs = tuple(f"{e}_constraint" for e in sequential.pulses(c))
        else:
            continue
        out.setdefault(a.pin, []).append(f"{a.kind} {a.related_pin} {','.join(tabs)}")
    return out


def _state_findings(cg, st: dict, where: str) -> list[str]:
    """The ff / latch group or three_state of a functional cell against its truth record."""
    out = []
    kind = st.get("kind", "combinational")
    groups = {k: cg.get_groups(k) for k in ("ff", "latch")}
    if kind in ("flop", "latch"):
        g = groups["ff" if kind == "flop" else "latch"]
        other = groups["latch" if kind == "flop" else "ff"]
        if len(g) != 1 or other:
            return [f"{kind}: {len(g)} {'ff' if kind == 'flop' else 'latch'} and {len(other)} other state groups"]
        g = g[0]
        clock = _s(g.get("clocked_on" if kind == "flop" else "enable"))
        nxt = _s(g.get("next_state" if kind == "flop" else "data_in"))
        if clock != st["clock"]:
            out.append(f"clock {clock!r}, the truth record [{st['deck']}] {st['clock']!r}")
        pins = st["inputs"]
        ref = [logic.evaluate(st["next_state"], logic.code_values(k, pins)) for k in range(2 ** len(pins))]
        try:
            got = [logic.evaluate(nxt, logic.code_values(k, pins)) for k in range(2 ** len(pins))]
        except KeyError as e:
            got = None
            out.append(f"next state {nxt!r} names {e}, not an input")
        if got is not None and got != ref:
            out.append(f"next state {nxt!r} is not the truth record's {st['next_state']!r} [{st['deck']}]")
    elif groups["ff"] or groups["latch"]:
        out.append(f"{kind} cell with a state group")
    return out


def _check_caps(out, where, pin, cap_F, clu, pc_pin):
    vals = {a: pin.get(a) for a in CAP_ATTRS}
    for a, v in vals.items():
        if v is None:
            out.append(Finding("a", where, f"{a} missing"))
            continue
        f = float(v) * cap_F
        if not CAP_RANGE_F[0] <= f <= CAP_RANGE_F[1]:
            out.append(Finding("b", where, f"{a} {float(v):g} x {cap_F:g} F = {f:.4g} F is outside "
                                          f"{CAP_RANGE_F[0]:g}..{CAP_RANGE_F[1]:g} F for an input pin "
                                          f"(unit {float(clu[0]):g}{_s(clu[1])}): wrong unit?"))
    if pc_pin is False:
        return
    if pc_pin is None:
        out.append(Finding("a", where, "pin not in the measured pin-charge result"))
        return
    for a in CAP_ATTRS:
        if vals[a] is None:
            continue
        got, w = float(vals[a]) * cap_F, pc_pin[a]
        err = 100 * (got - w) / w
        if abs(err) > CAP_TOL_PCT:
            out.append(Finding("a", where, f"{a} {got:.6g} F differs from measured {w:.6g} F "
                                          f"by {err:+.4f} % (> {CAP_TOL_PCT} %)"))


def _t_p(cname: str, corner_name: str, cache: dict) -> dict:
    if (cname, corner_name) not in cache:
        if _cell(cname).kind == "combinational":
            from ..cell import speed
            cache[(cname, corner_name)] = speed.probe(cname, corner_name)
        else:
            from . import seq_table
            cache[(cname, corner_name)] = seq_table.time_scale(cname, corner_name)
    return cache[(cname, corner_name)]


class _NoBulk(Exception):
    pass


def check(lib_path: Path, pincap_dir: Path | None = None, notes: list[str] | None = None,
          measured: set[str] | None = None, timed: set[str] | None = None,
          cannot_run: list[CannotRun] | None = None) -> list[Finding]:
    """Findings of every rule; `notes` (if given) collects what a rule had nothing to check.

    measured: the cells whose pin-charge results this run has; rule (a) runs only on them (None:
    every cell, and a missing result is a finding). timed: the cells whose time scale (speed probe
    or ladder, cached decks) this run may compute; the transition check of rule (b) runs only on
    them (default: `measured`; None: every cell). A rule left out on a cell that has something for
    it to check (input pins for (a), a transition table for (b)) is a CannotRun item appended to
    `cannot_run`; without that list it is returned as a finding, so it never passes unseen."""
    notes = notes if notes is not None else []
    timed = measured if timed is None else timed
    left_out: dict[str, list[str]] = {"a": [], "b": []}
    lib = parse_liberty(Path(lib_path).read_text())
    name = Path(lib_path).name
    out: list[Finding] = []
    corner_name = _s(lib.get("default_operating_conditions"))
    clu = lib.get("capacitive_load_unit")
    cap_F = float(clu[0]) * unit_scale(_s(clu[1]), "f")
    time_s = unit_scale(_s(lib.get("time_unit")), "s")
    templates, tp_cache = {}, {}
    for t in lib.get_groups("lu_table_template"):
        templates[_s(t.args[0])] = (len(_index(t, "index_1")), len(_index(t, "index_2")))
    for cg in lib.get_groups("cell"):
        cname = _s(cg.args[0])
        bulk = measured is None or cname in measured
        has_tp = timed is None or cname in timed
        if not bulk and cg.get_groups("pin"):
            left_out["a"].append(cname)
        try:
            if not bulk:
                raise _NoBulk
            pc = writer.load_pincap(cname, corner_name, "schematic",
                                    pincap_dir / f"{cname}__{corner_name}__schematic.json" if pincap_dir else None)
        except _NoBulk:
            pc = None
        except writer.LibertyError as e:
            pc = None
            out.append(Finding("a", f"{name} {cname}", f"no measured pin capacitances to compare: {e}"))
        st, nf = None, None     # truth record where functional / where not functional
        try:
            rec = _cell(cname).status(corner_name)
            st, nf = (rec, None) if rec["functional"] else (None, rec)
        except Exception as e:  # a corner without a valid truth table cannot pass rule (c)
            out.append(Finding("c", f"{name} {cname}", f"no truth table for {corner_name}: {e}"))
        if nf is not None:
            if _s(cg.get("dont_use")).lower() != "true":
                out.append(Finding("c", f"{name} {cname}", f"not functional at {corner_name} (truth [{nf['deck']}]: "
                                                           f"{nf['finding']}) but not dont_use"))
            notes.append(f"QA (c) {name} {cname}: timing_sense has nothing to check: truth [{nf['deck']}] shows the "
                         f"cell not functional at {corner_name} (worst level {nf['worst_level_pct']} % of Vdd), "
                         "so the library carries no function and no arcs")
        want = _want_senses(st) if st is not None else {}
        pins = {_s(p.args[0]): p for p in cg.get_groups("pin")}
        if st is not None:
            for p in st["inputs"] + st["outputs"]:
                if p not in pins:
                    out.append(Finding("c", f"{name} {cname}/{p}", f"pin missing (truth [{st['deck']}] has it)"))
        for pname, pin in pins.items():
            where = f"{name} {cname}/{pname}"
            direction = _s(pin.get("direction"))
            if direction == "input":
                _check_caps(out, where, pin, cap_F, clu, False if pc is None else pc["pins"].get(pname))
            if nf is not None and direction == "output":
                claims = (["function"] if pin.get("function") is not None else []) + \
                         ([f"{len(pin.get_groups('timing'))} timing groups"] if pin.get_groups("timing") else [])
                if claims:
                    out.append(Finding("c", where, f"claims {' and '.join(claims)} but truth [{nf['deck']}] shows the "
                                                  f"cell not functional at {corner_name}"))
            if st is not None and direction == "input":
                got_checks = sorted(f"{_s(tg.get('timing_type'))} {_s(tg.get('related_pin'))} "
                                    + ",".join(t for t in CONSTRAINTS if tg.get_groups(t))
                                    for tg in pin.get_groups("timing"))
                want_checks = sorted(_want_checks(cname).get(pname, []))
                if got_checks != want_checks:
                    out.append(Finding("c", where, f"constraint groups {got_checks or 'none'} but the cell model "
                                                   f"gives {want_checks or 'none'}"))
            if st is not None and direction == "output":
                fn = pin.get("function")
                if fn is None:
                    out.append(Finding("c", where, "output without function"))
                elif st["function"].get(pname) == "IQ":
                    if _s(fn) != "IQ":
                        out.append(Finding("c", where, f"function {_s(fn)!r}: the output shows the stored value IQ"))
                    for f in _state_findings(cg, st, where):
                        out.append(Finding("c", where, f))
                else:
                    try:
                        logic.check_function(_s(fn), st["bits"][pname], st["inputs"])
                    except (AssertionError, KeyError) as e:
                        out.append(Finding("c", where, f"function {_s(fn)!r}: {e}"))
                if st.get("three_state") != (_s(pin.get("three_state")) if pin.get("three_state") is not None else None):
                    out.append(Finding("c", where, f"three_state {pin.get('three_state')!r}, the truth record "
                                                   f"[{st['deck']}] {st.get('three_state')!r}"))
                got: dict[str, list[str]] = {}
                for tg in pin.get_groups("timing"):
                    got.setdefault(_s(tg.get("related_pin")), []).append(_group_label(tg))
                for rp in sorted(set(got) | {r for r, o in want if o == pname}):
                    w = sorted(want.get((rp, pname), []))
                    g = sorted(got.get(rp, []))
                    if g != w:
                        kind = ("non_unate: one positive_unate and one negative_unate group"
                                if w == ["negative_unate", "positive_unate"]
                                else " and ".join(f"one {x} group" for x in w) if w
                                else "no timing group (the pin never moves it)")
                        out.append(Finding("c", f"{where} arc {rp}", f"timing_sense {g or 'none'} but the truth table "
                                                                    f"[{st['deck']}] gives {kind}"))
            for tg in pin.get_groups("timing"):
                rp = _s(tg.get("related_pin"))
                for tname in TABLES + CONSTRAINTS:
                    for tab in tg.get_groups(tname):
                        tw = f"{where} arc {rp} {_group_label(tg)} {tname}"
                        tpl = _s(tab.args[0]) if tab.args else ""
                        if tpl == "scalar":
                            continue    # Liberty's one-value table (a disabled output's transition)
                        i1, i2 = _index(tab, "index_1"), _index(tab, "index_2")
                        if tpl not in templates:
                            out.append(Finding("t", tw, f"template {tpl!r} not defined"))
                        elif (len(i1), len(i2)) != templates[tpl]:
                            out.append(Finding("t", tw, f"index lengths {len(i1)}x{len(i2)} != template {tpl} "
                                                        f"{templates[tpl][0]}x{templates[tpl][1]}"))
                        vals = [float(x) for x in tab.get_array("values").ravel()]
                        if len(vals) != len(i1) * max(1, len(i2)):
                            out.append(Finding("t", tw, f"{len(vals)} values for {len(i1)}x{len(i2)} indices"))
                        if tname.endswith("transition") and not has_tp:
                            if cname not in left_out["b"]:
                                left_out["b"].append(cname)
                        elif tname.endswith("transition"):
                            tp = _t_p(cname, corner_name, tp_cache)
                            for x in vals:
                                q = x * time_s / tp["t_p_s"]
                                if not TR_RATIO[0] <= q <= TR_RATIO[1]:
                                    out.append(Finding("b", tw, f"transition {x:g} x {time_s:g} s is {q:.3g} x the "
                                                                f"cell's t_p {tp['t_p_s']:.3g} s [speed {tp['deck']}], "
                                                                f"outside {TR_RATIO[0]:g}..{TR_RATIO[1]:g}: wrong unit?"))
                        for x in i2:
                            if not LOAD_RANGE_F[0] <= x * cap_F <= LOAD_RANGE_F[1]:
                                out.append(Finding("b", tw, f"load index {x:g} x {cap_F:g} F is outside "
                                                            f"{LOAD_RANGE_F[0]:g}..{LOAD_RANGE_F[1]:g} F"))
    for rule, cells in left_out.items():
        if cells:
            item = CannotRun(rule, figure(rule, corner_name), name, cells)
            if cannot_run is not None:
                cannot_run.append(item)
            else:
                out.append(item.finding())
    return out


def lib_cells(text: str) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M)


def main(argv=None) -> int:
    """Every rule on every cell (the stage has every bulk result; a missing one is a finding)."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(a.startswith("-") for a in argv):
        print("usage: python -m recapo.liberty.qa <lib>...", file=sys.stderr)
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
