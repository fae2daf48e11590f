"""Sign-off of the committed sample libraries: each test fails CI when missed.

samples/recapo_hd__<corner>.lib for the four spine corners hold every default cell. liberty-parser
parses each; Yosys MAPS a small design (tests/cases/map_top.v: a 4-bit adder, a 2:1 mux, an
and-or-invert term) with `abc -liberty` and leaves no `$_` cell; OpenSTA reads the library with the
mapped netlist and the corner's SDC (sta/<corner>.sdc, values from sta/spec.json) and reports a
finite path with no line starting Warning or Error (OpenSTA exits 0 on warnings); Yosys' reading of
every `function` is the measured truth table. Where only the inverter works (tt_025C_0v20) abc
cannot map (it needs an inverter and a 2-input gate): that miss is an UNMET.md row, and OpenSTA is
then checked on an inverter chain (tests/cases/inv_chain.v).
"""
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from recapo import unmet
from recapo.cell import logic
from recapo.cell.model import DEFAULT_CELLS, cell
from recapo.kit import SPINE_CORNERS

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
MAP_TOP = CASES / "map_top.v"
INV_CHAIN = CASES / "inv_chain.v"
MISSION = {"sky130_fd_sc_hd__" + c for c in ("a221oi_1", "nor3_4", "clkbuf_8", "mux2i_2", "fa_1")}


def sample(corner: str) -> Path:
    p = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert p.is_file(), f"sample library missing: {p} (make builds it)"
    return p


def _s(v) -> str:
    return str(v).strip().strip('"')


def cells_of(corner: str) -> dict:
    lib = parse_liberty(sample(corner).read_text())
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def functional_cells(corner: str) -> set[str]:
    return {n for n, c in cells_of(corner).items() if _s(c.get("dont_use")).lower() != "true"}


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_liberty_parser_reads_every_cell(corner):
    """Every default cell the corner's committed verdict writes, and no other (a left-out cell is
    absent: docs/GATES.md); every input's capacitance triple, and per output one timing group per
    arc of the cell's logic (non_unate pins as two groups) or, where the cell does not work at this
    corner, dont_use with no function and no timing."""
    from recapo.liberty import verdict
    cells = cells_of(corner)
    v = verdict.load(corner, REPO / "reports")
    assert set(cells) == set(verdict.written(v)) and set(DEFAULT_CELLS) == set(v["cells"])
    for name in verdict.written(v):
        c, g = cell(name), cells[name]
        pins = {_s(p.args[0]): p for p in g.get_groups("pin")}
        assert set(c.inputs) | set(c.outputs) <= set(pins)
        for p in c.inputs:
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert float(pins[p][a]) > 0, (name, p, a)
        if c.functional(corner):
            assert _s(g.get("dont_use")).lower() != "true"
            for o in c.outputs:
                got = sorted((_s(t.get("related_pin")), _s(t.get("timing_sense")), _s(t.get("timing_type")))
                             for t in pins[o].get_groups("timing"))
                # combinational arcs, and a tri-state / latch / flop output's other delay arcs
                want = sorted((a.related_pin, a.sense, a.kind) for a in c.arcs() + c.seq_arcs()
                              if a.pin == o and a.pin in c.outputs)
                assert got == want, (name, o)
        else:
            assert _s(g.get("dont_use")).lower() == "true"
            for o in c.outputs:
                assert pins[o].get("function") is None and not pins[o].get_groups("timing")


def _yosys(script: str, ok: bool = True) -> subprocess.CompletedProcess:
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"),
                       timeout=300, stdin=subprocess.DEVNULL)
    if ok:
        assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return p


def map_design(corner: str, out: Path) -> subprocess.CompletedProcess:
    lib = sample(corner)
    return _yosys(f"read_verilog {MAP_TOP}; synth -flatten -top recapo_map_top; dfflibmap -liberty {lib}; "
                  f"abc -liberty {lib}; opt_clean; select -assert-none t:$_*; tee -o {out}.stat stat -liberty {lib}; "
                  f"write_verilog -noattr {out}", ok=False)


def can_map(corner: str) -> bool:
    """abc needs an inverter and a 2-input gate among the cells that work at this corner."""
    f = functional_cells(corner)
    return "sky130_fd_sc_hd__inv_1" in f and "sky130_fd_sc_hd__nand2_1" in f


def _sta(corner: str, verilog: Path, top: str, lib: Path | None = None) -> str:
    """OpenSTA with the corner's sample (or `lib`) and SDC on a netlist: a finite run, no Warning or Error."""
    env = dict(os.environ, RECAPO_LIB=str(lib or sample(corner)), RECAPO_VERILOG=str(verilog), RECAPO_TOP=top,
               RECAPO_SDC=str(REPO / "sta" / f"{corner}.sdc"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "check_design.tcl")],
                       capture_output=True, text=True, env=env, timeout=300, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    return out


def _arrival(out: str) -> float:
    m = re.search(r"^\s*(-?[0-9.eE+-]+|inf|-inf|nan)\s+data arrival time", out, re.M)
    return float(m.group(1)) if m else math.nan


# The last commit whose committed samples hold every default cell at every corner (inv_1 working at
# tt_025C_0v20 among them; tests/test_seq_signoff.py PINNED).
PINNED = "d6931038cf197aa8f430881a476deb6da04f3301"
INV = "sky130_fd_sc_hd__inv_1"


def _library_with(corner: str, name: str, d: Path) -> Path:
    """A library of the corner in which cell `name` works (not dont_use): the candidate library
    (work/lib/candidate__<corner>.lib, every fragment) if so, else the committed sample of PINNED
    (git show); neither: the test fails, naming both."""
    from recapo.liberty.writer import candidate_path

    def works(p: Path) -> bool:
        g = {_s(c.args[0]): c for c in parse_liberty(p.read_text()).get_groups("cell")}.get(name)
        return g is not None and _s(g.get("dont_use")).lower() != "true"

    cand = candidate_path(corner)
    if cand.is_file() and works(cand):
        return cand
    p = subprocess.run(["git", "show", f"{PINNED}:samples/recapo_hd__{corner}.lib"], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{cand} has no working {name}, and git show {PINNED}: {p.stderr}"
    out = d / f"pinned__recapo_hd__{corner}.lib"
    out.write_text(p.stdout)
    assert works(out), f"{PINNED}:samples/recapo_hd__{corner}.lib has no working {name} at {corner}"
    return out


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_yosys_maps_and_opensta_times_the_design(corner, tmp_path):
    """Yosys maps map_top.v with the sample and OpenSTA times it. Where abc has no working inverter
    and 2-input gate in the sample, the map must really fail and signoff.yosys_map.<corner> must
    stand in UNMET.md; OpenSTA then times an inverter chain, with the sample where its inverter
    works, else (the sample holds no working inverter) with a library whose inverter works there."""
    mapped = tmp_path / "mapped.v"
    p = map_design(corner, mapped)
    met = p.returncode == 0 and mapped.is_file()
    if can_map(corner):
        assert met, p.stdout[-3000:] + p.stderr
    unmet.check(f"signoff.yosys_map.{corner}", met, f"cells working at {corner}: {sorted(functional_cells(corner))}")
    if met:
        stat = Path(f"{mapped}.stat").read_text()
        used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", stat))
        assert used <= set(DEFAULT_CELLS) and used & MISSION, used
        out = _sta(corner, mapped, "recapo_map_top")
        t = _arrival(out)
        assert math.isfinite(t) and t > 0, out
        assert re.search(r"\(sky130_fd_sc_hd__\w+\)", out), out
    else:
        # the cause the row states: no working inverter and 2-input gate for abc in the sample
        assert not can_map(corner), sorted(functional_cells(corner))
        # OpenSTA still reads a library of this corner and times what works there: an inverter chain
        lib = sample(corner) if INV in functional_cells(corner) else _library_with(corner, INV, tmp_path)
        out = _sta(corner, INV_CHAIN, "recapo_inv_chain", lib)
        assert math.isfinite(_arrival(out)) and _arrival(out) > 0 and f"({INV})" in out, out


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_yosys_reads_each_function_as_the_measured_table(corner):
    """-ignore_miss_func: a dont_use cell there has outputs without a function, on purpose. The
    combinational cells: a stored value (function "IQ") or a high-Z output has no code table for
    `eval`; their ff / latch groups and three_state are checked against the truth records by QA
    rule (c) and used by Yosys' dfflibmap and tribuf mapping in tests/test_seq_signoff.py."""
    lib = sample(corner)
    for name in sorted(n for n in functional_cells(corner) if cell(n).kind == "combinational"):
        c = cell(name)
        p = _yosys(f"read_liberty -ignore_miss_func {lib}; hierarchy -top {name}; proc; eval -table {','.join(c.inputs)}")
        head = re.search(r"^\s*((?:\\\w+\s+)+)\|((?:\s+\\\w+)+)\s*$", p.stdout, re.M)
        assert head, p.stdout[-2000:]
        names_in, names_out = (re.findall(r"\\(\w+)", head.group(k)) for k in (1, 2))
        assert names_in == c.inputs and sorted(names_out) == sorted(c.outputs), head.group(0)
        rows = re.findall(r"^\s*((?:1'[01]\s+)+)\|\s+((?:1'[01]\s*)+)$", p.stdout, re.M)
        assert len(rows) == 2 ** len(c.inputs), (name, p.stdout[-2000:])
        want = c.status(corner)["bits"]
        for ins, outs in rows:
            code = int("".join(re.findall(r"1'([01])", ins)), 2)
            got = [int(x) for x in re.findall(r"1'([01])", outs)]
            assert got == [want[o][code] for o in names_out], (name, code)


def test_sta_constraints_are_the_spec():
    """Clock, input transitions, loads, I/O delays and derates of every SDC equal sta/spec.json."""
    spec = json.loads((REPO / "sta" / "spec.json").read_text())
    num = r"([-+0-9.eE]+)"
    for corner in SPINE_CORNERS:
        v = spec["corners"][corner]
        sdc = (REPO / "sta" / f"{corner}.sdc").read_text()
        got = {
            "clock_period": re.search(rf"create_clock -name {spec['clock']} -period {num}", sdc),
            "input_transition": re.search(rf"set_input_transition {num} \[all_inputs\]", sdc),
            "output_load": re.search(rf"set_load {num} \[all_outputs\]", sdc),
            "input_delay": re.search(rf"set_input_delay {num} -clock {spec['clock']}", sdc),
            "output_delay": re.search(rf"set_output_delay {num} -clock {spec['clock']}", sdc),
            "derate_early": re.search(rf"set_timing_derate -early {num}", sdc),
            "derate_late": re.search(rf"set_timing_derate -late {num}", sdc)}
        for k, m in got.items():
            assert m, (corner, k)
            assert float(m.group(1)) == pytest.approx(v[k], rel=1e-12), (corner, k)
        assert set(got) == set(v)


@pytest.mark.parametrize("delta,ok", [(0.0, True), (1e-9, False)])
def test_sta_spec_check_catches_a_drift(delta, ok):
    """The spec comparison is exact: a constraint moved by one part in 1e9 is a mismatch."""
    spec = json.loads((REPO / "sta" / "spec.json").read_text())["corners"]["tt_025C_1v80"]
    written = spec["input_transition"] * (1 + delta)
    assert (written == pytest.approx(spec["input_transition"], rel=1e-12)) is ok


def _limits_of(text: str) -> dict:
    """default_max_transition and, per functional cell, every pin's max_transition and each output's
    max_capacitance, read with liberty-parser."""
    lib = parse_liberty(text)
    out = {"default_max_transition": float(lib["default_max_transition"]), "cells": {}}
    for name, g in {_s(c.args[0]): c for c in lib.get_groups("cell")}.items():
        if _s(g.get("dont_use")).lower() == "true":
            continue
        pins = {_s(p.args[0]): p for p in g.get_groups("pin")}
        out["cells"][name] = {p: {a: float(v[a]) for a in ("max_transition", "max_capacitance") if v.get(a) is not None}
                              for p, v in pins.items()}
    return out


def check_limits(text: str, want_max_transition: float) -> None:
    """The library limit is the spec's, on the header and on every pin of every functional cell;
    every output carries a positive max_capacitance no larger than its table's heaviest load."""
    lim = _limits_of(text)
    assert lim["default_max_transition"] == pytest.approx(want_max_transition, rel=1e-12)
    lib = parse_liberty(text)
    groups = {_s(c.args[0]): c for c in lib.get_groups("cell")}
    for name, pins in lim["cells"].items():
        c = cell(name)
        for p in c.inputs + c.outputs:
            assert pins[p]["max_transition"] == pytest.approx(want_max_transition, rel=1e-12), (name, p)
        for o in c.outputs:
            pg = {_s(p.args[0]): p for p in groups[name].get_groups("pin")}[o]
            heaviest = max(float(t.get_groups("cell_rise")[0].get_array("index_2").ravel()[-1])
                           for t in pg.get_groups("timing"))
            assert 0 < pins[o]["max_capacitance"] <= heaviest * (1 + 1e-6), (name, o)


def test_liberty_limits_are_the_spec():
    """max_transition per corner (sta/spec.json liberty_limits, rule in docs/NLDM.md) stands in every
    sample's header and on every pin; max_capacitance is measured per output (drive ladder)."""
    spec = json.loads((REPO / "sta" / "spec.json").read_text())["liberty_limits"]["default_max_transition"]
    assert set(spec) == set(SPINE_CORNERS)
    for corner in SPINE_CORNERS:
        check_limits(sample(corner).read_text(), spec[corner])


@pytest.mark.parametrize("factor,ok", [(1.0, True), (1 + 1e-9, False), (1 - 1e-9, False)])
def test_limits_check_catches_a_drift(factor, ok):
    """A header limit off by one part in 1e9 either way is a mismatch."""
    spec = json.loads((REPO / "sta" / "spec.json").read_text())["liberty_limits"]["default_max_transition"]
    text = sample("tt_025C_1v80").read_text()
    if ok:
        check_limits(text, spec["tt_025C_1v80"] * factor)
    else:
        with pytest.raises(AssertionError):
            check_limits(text, spec["tt_025C_1v80"] * factor)


def test_low_supply_max_transition_follows_the_rule():
    """At the corner the kit does not ship the limit is the shipped tt value scaled by the measured
    slowdown of inv_1 (speed probes), 2 significant digits; elsewhere it is the shipped header's."""
    from recapo.liberty import drive
    spec = json.loads((REPO / "sta" / "spec.json").read_text())["liberty_limits"]["default_max_transition"]
    for corner in ("tt_025C_1v80", "tt_025C_0v20"):
        assert drive.max_transition(corner)["value"] == pytest.approx(spec[corner], rel=1e-12), corner


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
@pytest.mark.parametrize("name", DEFAULT_CELLS)
def test_shipped_median_per_cell(name, corner):
    """The accuracy gate on the written library: a cell the sample holds has pin capacitances
    whose median |error| against the kit's Liberty (capacitance, rise_capacitance, fall_capacitance
    of every input pin, read back from the sample) is <= 25 %; a cell the sample does not hold is
    left out by its committed verdict, with the gate it misses (docs/GATES.md)."""
    from recapo.liberty import shipped, verdict
    c = cell(name).name
    v = verdict.load(corner, REPO / "reports")["cells"][c]
    if c not in cells_of(corner):
        assert v["verdict"] == "left_out", (c, corner, v["verdict"])
        assert v["failed"], (c, corner)
        return
    assert v["verdict"] == "written", (c, corner, v["verdict"])
    r = shipped.compare_library(sample(corner), name, corner)
    assert r["n"] == 3 * len(cell(name).inputs)
    assert r["met"], f"{shipped.figure(name, corner)}: median abs error {r['median_abs_error_pct']} % > 25 %"


@pytest.mark.parametrize("med,ok", [(24.99, True), (25.0, True), (25.01, False)])
def test_shipped_bound_edges(med, ok):
    from recapo.liberty import shipped
    assert shipped.summarise([med, -med, med])["met"] is ok
