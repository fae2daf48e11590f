"""Sign-off of the committed sample libraries (issue section 5): each test fails CI when missed.

samples/recapo_hd__<corner>.lib for the four spine corners: liberty-parser parses it; OpenSTA
reads it with tests/cases/a221oi_1_top.v and reports a finite path through a221oi_1; Yosys reads
it and links the netlist (and its reading of `function` reproduces the measured truth table);
the shipped comparison has median |error| <= 25 % at the three shipped corners.
Where the truth run shows the cell not functional (tt_025C_0v20) the sample has no function and
no arcs: Yosys links it as a black box, and the OpenSTA path is a missed figure (UNMET.md row
signoff.sta_path.<corner>).
"""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from recapo import shipped, truth, unmet
from recapo.kit import SHIPPED_CORNERS, SPINE_CORNERS

REPO = Path(__file__).resolve().parents[1]
TOP_V = REPO / "tests" / "cases" / "a221oi_1_top.v"
TOP = "a221oi_1_top"
CELL = truth.CELL
PINS = ["A1", "A2", "B1", "B2", "C1"]


def sample(corner: str) -> Path:
    p = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert p.is_file(), f"sample library missing: {p} (make builds it)"
    return p


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_liberty_parser_parses_sample(corner):
    lib = parse_liberty(sample(corner).read_text())
    assert str(lib.args[0]).strip('"') == f"recapo_hd__{corner}"
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert CELL in cells
    pins = {str(p.args[0]).strip('"'): p for p in cells[CELL].get_groups("pin")}
    assert set(PINS) <= set(pins)
    for p in PINS:
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(pins[p][a]) > 0
    if truth.status(CELL, corner)["functional"]:
        assert len(pins["Y"].get_groups("timing")) == 5
    else:
        # not functional there (truth run): dont_use, no function, no arcs
        assert str(cells[CELL]["dont_use"]).lower() == "true"
        assert pins["Y"]["function"] is None and not pins["Y"].get_groups("timing")


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_opensta_reports_finite_path(corner):
    env = dict(os.environ, RECAPO_LIB=str(sample(corner)), RECAPO_VERILOG=str(TOP_V), RECAPO_TOP=TOP)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "read_sample.tcl")],
                       capture_output=True, text=True, env=env, timeout=120, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    m = re.search(r"^\s*(-?[0-9.eE+-]+|inf|-inf|nan)\s+data arrival time", out, re.M)
    arrival = float(m.group(1)) if m else math.nan
    met = bool(m) and math.isfinite(arrival) and arrival > 0 and f"({CELL})" in out
    if truth.status(CELL, corner)["functional"]:
        assert met, out
    else:
        # The cell has no arcs where it is not functional: no path can exist, a missed figure.
        assert re.search(r"^No paths found", out, re.M), out
        unmet.check(f"signoff.sta_path.{corner}", met, "no path through a221oi_1: the cell is not functional "
                    "there (truth table) so the library has no timing arcs")


def _yosys(script: str) -> str:
    env = dict(os.environ, TMPDIR="/tmp")
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=env, timeout=120,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return p.stdout


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_yosys_reads_sample_and_links(corner):
    lib = sample(corner)
    out = _yosys(f"read_liberty -lib {lib}; read_verilog {TOP_V}; hierarchy -check -top {TOP}; stat -liberty {lib}")
    m = re.search(rf"^\s*2\s+([0-9.]+)\s+{CELL}\s*$", out, re.M)
    assert m, out[-2000:]
    assert float(m.group(1)) > 0   # area from the library (LEF SIZE) x 2 instances


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_yosys_function_is_the_measured_table(corner):
    if not truth.status(CELL, corner)["functional"]:
        # No measured function: Yosys must not find one either (the cell is a black box there).
        p = subprocess.run(["yosys", "-p", f"read_liberty {sample(corner)}"], capture_output=True, text=True,
                           env=dict(os.environ, TMPDIR="/tmp"), timeout=120, stdin=subprocess.DEVNULL)
        assert p.returncode != 0 and "Missing function on output Y" in p.stdout + p.stderr, p.stdout[-2000:]
        return
    out = _yosys(f"read_liberty {sample(corner)}; hierarchy -top {CELL}; proc; eval -table {','.join(PINS)}")
    rows = re.findall(r"^\s*((?:1'[01]\s+){5})\|\s+1'([01])\s*$", out, re.M)
    assert len(rows) == 32, out[-2000:]
    got = {int("".join(re.findall(r"1'([01])", ins)), 2): int(y) for ins, y in rows}
    t = truth.load(CELL, corner)
    assert [got[c] for c in range(32)] == t["bits"]


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_shipped_median_error(corner):
    r = shipped.compare(corner)
    assert r["n"] == 15
    assert r["median_abs_error_pct"] <= shipped.BOUND_PCT, r


@pytest.mark.parametrize("corner", SHIPPED_CORNERS)
def test_sample_prints_the_measured_caps(corner):
    """The committed sample carries the pin bench's numbers (pF, 6 significant digits)."""
    lib = parse_liberty(sample(corner).read_text())
    cell = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == CELL][0]
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    r = shipped.compare(corner)
    for p in PINS:
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(pins[p][a]) == pytest.approx(r["pins"][p][a]["ours_pF"], rel=1e-4)


def test_extracted_median_error_goal():
    """Layout-extracted netlist at tt_025C_1v80 against shipped: the later release's 10 % goal.
    A miss must stand in UNMET.md."""
    from recapo import unmet

    r = shipped.compare("tt_025C_1v80", netlist="extracted")
    assert r["n"] == 15
    unmet.check("signoff.extracted_median_10pct", r["median_abs_error_pct"] <= 10.0,
                f"median |error| {r['median_abs_error_pct']:.2f} % (tt_025C_1v80, extracted)")
