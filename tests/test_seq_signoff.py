"""Sign-off of the tri-state, latch and flip-flop cells (issue 7): Yosys maps tests/cases/seq_top.v
(dfxtp_1, dlxtp_1 and ebufn_4 used, no `$` cell left), OpenSTA times it with sta/seq_<corner>.sdc
(flop setup and hold, latch time borrowing and hold, a path through the latch, the tri-state
enable, disable and data arcs, every min_pulse_width, nothing unconstrained, no Warning or Error
line), and the SDF round trip annotates every delay and check (ebufn_4's TE_B->Z in the 6-value
form), the flop, latch and tri-state arcs and every pulse width with the values they were written
with (recapo.liberty.seq_signoff).

On the committed samples where they can map the design. A sample that cannot (the flop, latch,
tri-state cell, inverter or 2-input gate left out of it, or dont_use) must really fail to map, and
the figure signoff.seq_map.<corner> must stand in UNMET.md. The same checks then run on a library
that holds every cell (full_library: the corner's candidate library, else the last committed
sample that held them), so they can still fail. Where the cells do not work (tt_025C_0v20) they
must be dont_use with pin capacitances and nothing else, there too.
A copy of the tt library with one arc kind removed must fail (OpenSTA itself stays silent when a
setup_rising group is missing: the sign-off looks for each check in the reports), and so must a
copy of the sign-off module patched to read the SDF back as OpenSTA writes it.
"""
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import full_library

from recapo import unmet
from recapo.cell.model import cell
from recapo.kit import SPINE_CORNERS
from recapo.liberty import seq_signoff as so
from recapo.liberty.path_timing import StaError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SPEC = json.loads((REPO / "sta" / "spec.json").read_text())
TT = "tt_025C_1v80"
NEEDED = tuple(so.MAPPED + so.ABC_NEEDS)       # the cells seq_top.v is mapped with
# The last commit whose committed samples hold every default cell at every corner (dfxtp_1,
# dlxtp_1, ebufn_4 included): the library of the checks where no candidate library holds them.
def sample(corner: str) -> Path:
    p = REPO / "samples" / f"recapo_hd__{corner}.lib"
    assert p.is_file(), f"sample library missing: {p} (make builds it)"
    return p


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    d = tmp_path_factory.mktemp("full")
    return lambda corner: full_library(corner, NEEDED, d)


def _dont_use_shape(lib: Path) -> None:
    """Every new cell the library holds but does not use: dont_use, pin capacitances, nothing else."""
    cells, ok = so.lib_cells(lib), so.usable(lib)
    for c in so.NEW_CELLS:
        if c in cells and c not in ok:
            so.check_dont_use_cell(cells[c], c)


def _maps(lib: Path, out: Path) -> bool:
    m = so.map_design(lib, out)
    return m["ok"] and not m["unexpected_warnings"] and all(m["used"].get(c) for c in so.MAPPED)


def _signed_off(lib: Path, corner: str, work: Path) -> None:
    s = so.summary(so.signoff(lib, corner, work))
    ns = [v for k, v in s.items() if k.endswith("_ns") and not isinstance(v, dict)] + list(s["mpw_ns"].values())
    assert ns and all(math.isfinite(v) for v in ns), s
    assert s["sdf_delays"] > 0 and s["sdf_checks"] > 0, s


# --- per corner: the sample's sign-off or its UNMET row, and the checks on a full library ---------

@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_seq_signoff(corner, tmp_path):
    """The written sample: the whole sign-off where it can map the design; where it cannot, the
    map really fails and signoff.seq_map.<corner> stands in UNMET.md (recapo.unmet.check)."""
    lib = sample(corner)
    _dont_use_shape(lib)
    miss = so.missing_for_map(lib)
    fig = so.cannot_map_figure(corner)
    if miss:
        assert not _maps(lib, tmp_path / "mapped.v"), f"{lib.name} maps {so.DESIGN.name} without {miss}"
        unmet.check(fig, False, f"{so.DESIGN.name} with {lib.name}: {miss} absent or dont_use "
                                f"(working: {sorted(so.usable(lib))})")
    else:
        unmet.check(fig, True, f"{lib.name} holds {list(NEEDED)} working")
        _signed_off(lib, corner, tmp_path)


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_seq_signoff_full_library(corner, full, tmp_path):
    """The same checks on a library that holds every cell: the whole sign-off where every cell the
    design needs works at the corner (truth records); below Vmin they are dont_use with pin caps
    only and Yosys cannot map the design (the figure's row, test_seq_signoff)."""
    lib = full(corner)
    _dont_use_shape(lib)
    works = {c: cell(c).functional(corner) for c in NEEDED}
    if all(works.values()):
        assert so.can_map(lib), f"{lib}: {so.missing_for_map(lib)} dont_use although they work at {corner}"
        _signed_off(lib, corner, tmp_path)
    else:
        assert set(so.missing_for_map(lib)) == {c for c, w in works.items() if not w}, (lib, works)
        assert not _maps(lib, tmp_path / "mapped.v"), f"{lib} maps {so.DESIGN.name} with dont_use cells"
        unmet.check(so.cannot_map_figure(corner), False, f"not working at {corner}: "
                                                         f"{sorted(c for c, w in works.items() if not w)}")


# --- the SDC is the spec ------------------------------------------------------------------------

_N = r"([-+0-9.eE]+)"


def seq_sdc_values(text: str, clock: dict) -> dict:
    """Every constraint of a sequential SDC by spec key; a line that is none of them fails."""
    name, port = re.escape(clock["name"]), re.escape(clock["port"])
    pats = {
        "clock": rf"^create_clock -name {name} -period {_N} -waveform \{{0 {_N}\}} \[get_ports {port}\]$",
        "propagated": rf"^set_propagated_clock \[get_clocks {name}\]$",
        "input_delay": rf"^set_input_delay {_N} -clock {name} \[all_inputs -no_clocks\]$",
        "output_delay": rf"^set_output_delay {_N} -clock {name} \[all_outputs\]$",
        "input_transition": rf"^set_input_transition {_N} \[all_inputs\]$",
        "output_load": rf"^set_load {_N} \[all_outputs\]$",
        "derate_early": rf"^set_timing_derate -early {_N}$",
        "derate_late": rf"^set_timing_derate -late {_N}$"}
    got = {}
    for ln in text.splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        hit = [(k, re.match(p, ln.strip())) for k, p in pats.items() if re.match(p, ln.strip())]
        assert len(hit) == 1, f"SDC line not in the spec: {ln!r}"
        k, m = hit[0]
        assert k not in got, f"constraint given twice: {ln!r}"
        got[k] = [float(x) for x in m.groups()]
    assert set(got) == set(pats), f"SDC lacks {sorted(set(pats) - set(got))}"
    out = {"clock_period": got["clock"][0], "duty": got["clock"][1] / got["clock"][0], "propagated": True}
    out.update({k: v[0] for k, v in got.items() if k not in ("clock", "propagated")})
    return out


def check_seq_sdc(text: str, corner: str, spec: dict) -> None:
    v, ck = spec["corners"][corner], spec["seq_clock"]
    got = seq_sdc_values(text, ck)
    want = {**v, "duty": ck["duty"], "propagated": ck["propagated"]}
    assert set(got) == set(want), (corner, sorted(set(got) ^ set(want)))
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-12), (corner, k, got[k], want[k])


def test_seq_sdc_is_the_spec():
    """Clock (name, port, period, duty, propagated), I/O delays, input transitions, loads and
    derates of every sta/seq_<corner>.sdc equal sta/spec.json; no other constraint is there."""
    assert set(SPEC["corners"]) == set(SPINE_CORNERS)
    for corner in SPINE_CORNERS:
        check_seq_sdc(so.sdc(corner).read_text(), corner, SPEC)


@pytest.mark.parametrize("factor,ok", [(1.0, True), (1 + 1e-9, False), (1 - 1e-9, False)])
def test_seq_sdc_check_catches_a_drift(factor, ok):
    """The spec's clock period moved by one part in 1e9 either way is a mismatch."""
    spec = json.loads(json.dumps(SPEC))
    spec["corners"]["tt_025C_1v80"]["clock_period"] *= factor
    text = so.sdc("tt_025C_1v80").read_text()
    if ok:
        check_seq_sdc(text, "tt_025C_1v80", spec)
    else:
        with pytest.raises(AssertionError):
            check_seq_sdc(text, "tt_025C_1v80", spec)


def test_seq_sdc_check_catches_an_extra_constraint():
    text = so.sdc("tt_025C_1v80").read_text() + "set_clock_uncertainty 0.01 [get_clocks clk]\n"
    with pytest.raises(AssertionError, match="not in the spec"):
        check_seq_sdc(text, "tt_025C_1v80", SPEC)


# --- a library without one arc kind must fail ---------------------------------------------------
# The test's own Liberty edits on a copy (never committed): remove every timing group of a
# timing_type on a pin, one table of it, or one attribute.

def _block(text: str, start: int) -> tuple[int, int]:
    """(start of the group's line, index after its closing brace) of the group named at `start`."""
    i, depth = text.index("{", start), 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text.rindex("\n", 0, start) + 1, j + 1
    raise ValueError("unbalanced braces")


def _span(text: str, cell: str, pin: str | None) -> tuple[int, int]:
    """The cell's group, or its pin's group."""
    c0, c1 = _block(text, re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text).start())
    if pin is None:
        return c0, c1
    m = re.compile(rf'\bpin\s*\(\s*"?{pin}"?\s*\)').search(text, c0, c1)
    return _block(text, m.start())


def drop(text: str, cell: str, pin: str | None, what: str, table: str | None = None) -> str:
    """Without the timing groups of timing_type `what` on the pin (or only their `table`); for
    what = "attr:<name>" without that attribute of the pin, for "group:<name>" without that group
    of the cell (pin None). Something must go."""
    p0, p1 = _span(text, cell, pin)
    body = text[p0:p1]
    if what.startswith("attr:"):
        new = re.sub(rf"^\s*{what[5:]}\s*:[^;]*;\n", "", body, flags=re.M)
    elif what.startswith("group:"):
        m, new = re.compile(rf"\b{what[6:]}\s*\(").search(body), body
        if m:
            a, b = _block(body, m.start())
            new = body[:a] + body[b:].removeprefix("\n")
    else:
        spans = []
        for m in re.finditer(r"\btiming\s*\(\s*\)", body):
            t0, t1 = _block(body, m.start())
            if re.search(rf'timing_type\s*:\s*"?{what}"?\s*;', body[t0:t1]):
                if table is None:
                    spans.append((t0, t1))
                else:
                    tm = re.compile(rf"\b{table}\s*\(").search(body, t0, t1)
                    if tm:
                        spans.append(_block(body, tm.start()))
        new = body
        for a, b in reversed(spans):
            new = new[:a] + new[b:]
    assert new != body, f"nothing to remove: {cell} {pin} {what} {table or ''}"
    return text[:p0] + new + text[p1:]


def set_scalar(text: str, cell: str, pin: str, what: str, table: str, value: float) -> str:
    """The `table` of every timing group of timing_type `what` on the pin replaced by a scalar."""
    p0, p1 = _span(text, cell, pin)
    body, n = text[p0:p1], 0
    for m in reversed(list(re.finditer(r"\btiming\s*\(\s*\)", body))):
        t0, t1 = _block(body, m.start())
        tm = re.compile(rf"\b{table}\s*\(").search(body, t0, t1)
        if tm and re.search(rf'timing_type\s*:\s*"?{what}"?\s*;', body[t0:t1]):
            a, b = _block(body, tm.start())
            ind = body[a:tm.start()]
            body = body[:a] + f'{ind}{table} (scalar) {{\n{ind}    values ("{value}");\n{ind}}}' + body[b:]
            n += 1
    assert n, f"no {table} in {what} groups of {cell} {pin}"
    return text[:p0] + body + text[p1:]


DROPS = {
    # name: (cell, pin, timing_type | attr:<name> | group:<name>, table, what the failure says)
    "flop setup_rising": (so.FLOP, "D", "setup_rising", None, r"^flop_setup: no path"),
    "flop hold_rising": (so.FLOP, "D", "hold_rising", None, r"^flop_hold: no path"),
    "flop min_pulse_width": (so.FLOP, "CLK", "min_pulse_width", None, r"^no high min_pulse_width check on \S+/CLK"),
    "flop low pulse": (so.FLOP, "CLK", "min_pulse_width", "fall_constraint", r"^no low min_pulse_width check on \S+/CLK"),
    "flop clock->Q": (so.FLOP, "Q", "rising_edge", None, r"unconstrained endpoints"),
    "flop ff group": (so.FLOP, None, "group:ff", None, r"^Yosys (failed|did not use)"),
    "latch setup_falling": (so.LATCH, "D", "setup_falling", None, r"^latch_setup: no path"),
    "latch hold_falling": (so.LATCH, "D", "hold_falling", None, r"^latch_hold: no path"),
    "latch min_pulse_width": (so.LATCH, "GATE", "min_pulse_width", None, r"^no high min_pulse_width check on \S+/GATE"),
    "latch D->Q": (so.LATCH, "Q", "combinational", None, r"^latch_setup: no 'time borrowed from endpoint'"),
    "latch GATE->Q": (so.LATCH, "Q", "rising_edge", None, r"Warning 1121: .* no latch enable found"),
    "latch latch group": (so.LATCH, None, "group:latch", None, r"^Yosys (failed|did not use)"),
    "tri three_state_enable": (so.TRI, "Z", "three_state_enable", None, r"^tri_enable: no path"),
    "tri three_state_disable": (so.TRI, "Z", "three_state_disable", None, r"^tri_disable: no path"),
    "tri disable cell_rise": (so.TRI, "Z", "three_state_disable", "cell_rise", r"Warning 1211: .* missing cell_rise"),
    "tri disable rise_transition": (so.TRI, "Z", "three_state_disable", "rise_transition",
                                    r"Warning 1210: .* missing rise_transition"),
    "tri A->Z": (so.TRI, "Z", "combinational", None, r"^tri_data: no path"),
    "tri three_state attribute": (so.TRI, "Z", "attr:three_state", None, r"three_state"),
}


@pytest.fixture(scope="module")
def tt_text(full):
    """The tt library the faults are planted in: one that holds and uses every cell (full_library)."""
    lib = full(TT)
    assert so.can_map(lib), (lib, so.missing_for_map(lib))
    return lib.read_text()


def test_unmodified_copy_passes(tt_text, tmp_path):
    """The control: a byte-for-byte copy of the sample passes the same sign-off."""
    lib = tmp_path / "copy.lib"
    lib.write_text(tt_text)
    so.signoff(lib, "tt_025C_1v80", tmp_path / "w")


SDF_PATCH = CASES / "seq_signoff_sdf_as_written.patch"


def planted_module(tmp_path: Path):
    """A copy of src/recapo/liberty/seq_signoff.py with SDF_PATCH applied by `git apply` (a patch
    that does not apply fails the test), imported inside the recapo.liberty package (its relative
    imports are the product's)."""
    body = SDF_PATCH.read_text()
    assert body.startswith("# Deliberate test bug"), f"{SDF_PATCH.name} must open by saying it is a deliberate test bug"
    rel = Path(so.__file__).resolve().relative_to(REPO)
    dst = tmp_path / "copy" / rel
    dst.parent.mkdir(parents=True)
    shutil.copy(so.__file__, dst)
    # git looks for no repository above tmp_path: the patch's path is relative to the copy's root
    p = subprocess.run(["git", "apply", "--verbose", str(SDF_PATCH)], cwd=tmp_path / "copy", capture_output=True,
                       text=True, env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path)))
    assert p.returncode == 0, f"{SDF_PATCH.name} does not apply to {rel}:\n{p.stdout}{p.stderr}"
    assert dst.read_text() != Path(so.__file__).read_text()
    spec = importlib.util.spec_from_file_location("recapo.liberty._planted_seq_signoff", dst)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_sdf_as_opensta_writes_it_misses(tt_text, tmp_path):
    """OpenSTA 3.1 writes ebufn_4's TE_B->Z as a 2-value IOPATH (its enable arc as rise/fall) and
    reads a tri-state arc from the 0Z/Z1/1Z/Z0 positions: read back as written (the module patched
    not to complete it), the enable and the disable edges are both unannotated. Completed to 6
    values (test_unmodified_copy_passes, the product) none is."""
    lib = tmp_path / "copy.lib"
    lib.write_text(tt_text)
    m = planted_module(tmp_path)
    with pytest.raises(m.SignoffError, match=r"SDF delays: SDF annotates (\d+) of (\d+) delay arcs; "
                                             r"unannotated: \[.*TE_B -> .*/Z.*TE_B -> .*/Z.*\]"):
        m.signoff(lib, TT, tmp_path / "w")


def test_opensta_tristate_convention(tt_text, tmp_path):
    """What the writer relies on, measured with distinct scalars: on three_state_disable cell_rise
    is OpenSTA's 0->Z arc and cell_fall its 1->Z arc; on three_state_enable cell_rise is Z->1 and
    cell_fall Z->0; all four reach the SDF positions 0Z Z1 1Z Z0 and read back."""
    text = tt_text
    for what, tab, v in (("three_state_disable", "cell_rise", 7.0), ("three_state_disable", "cell_fall", 3.0),
                         ("three_state_enable", "cell_rise", 11.0), ("three_state_enable", "cell_fall", 13.0)):
        text = set_scalar(text, so.TRI, so.TRI_OUT, what, tab, v)
    lib = tmp_path / "conv.lib"
    lib.write_text(text)
    r = so.signoff(lib, "tt_025C_1v80", tmp_path / "w")
    (inst,) = r["netlist"]["instances"][so.TRI]
    e = r["reports"]["edges"]
    got = {**{to: v[0] for (_, to), v in e[(inst, so.TRI_EN, so.TRI_OUT, "tristate disable")].items()},
           **{to: v[0] for (_, to), v in e[(inst, so.TRI_EN, so.TRI_OUT, "tristate enable")].items()}}
    assert got == {"0Z": 7.0, "1Z": 3.0, "Z1": 11.0, "Z0": 13.0}
    sdf6 = so.iopaths(r["sdf"].read_text())[(inst, so.TRI_EN, so.TRI_OUT)]
    assert [x and x[0] for x in sdf6] == [None, None, 7.0, 11.0, 3.0, 13.0]


@pytest.mark.parametrize("name", sorted(DROPS))
def test_missing_arc_kind_fails(name, tt_text, tmp_path):
    cell, pin, what, table, says = DROPS[name]
    lib = tmp_path / "planted.lib"
    lib.write_text(drop(tt_text, cell, pin, what, table))
    with pytest.raises((so.SignoffError, StaError)) as e:
        so.signoff(lib, "tt_025C_1v80", tmp_path / "w")
    assert re.search(says, str(e.value)), str(e.value)[:2000]


# --- the gates at their limits ------------------------------------------------------------------

@pytest.mark.parametrize("slack,ok", [(0.0, True), (1e-6, True), (-1e-6, False), (math.nan, False),
                                      (math.inf, False)])
def test_slack_bound(slack, ok):
    if ok:
        so.check_slack("x", slack)
    else:
        with pytest.raises(so.SignoffError):
            so.check_slack("x", slack)


@pytest.mark.parametrize("before,after,ok", [
    (1.0, 1.0 + 0.999e-6, True), (1.0, 1.0 + 1.001e-6, False), (1.0, 1.0 - 1.001e-6, False),
    (0.01, 0.01 + 0.999e-6, True), (0.01, 0.01 + 1.001e-6, False),          # absolute floor 1e-6 ns
    (1e6, 1e6 + 0.999, True), (1e6, 1e6 + 1.001, False),                    # relative 1e-6 (0.2 V)
    (1.0, math.nan, False)])
def test_roundtrip_bound(before, after, ok):
    assert so.roundtrip_ok(before, after) is ok


def test_roundtrip_check_uses_the_max_for_checks():
    """A hold check reads back its max value at both indices; a delay reads back index by index."""
    key_h, key_d = ("i", "CLK", "D", "hold"), ("i", "CLK", "Q", "Reg Clk to Q")
    before = {key_h: {("^", "^"): (-0.026243, -0.026719)}, key_d: {("^", "^"): (0.3, 0.4)}}
    so.check_roundtrip(before, {key_h: {("^", "^"): (-0.026719, -0.026719)}, key_d: {("^", "^"): (0.3, 0.4)}}, "arc")
    with pytest.raises(so.SignoffError):
        so.check_roundtrip(before, {key_h: {("^", "^"): (-0.026243, -0.026719)}, key_d: {("^", "^"): (0.3, 0.4)}}, "arc")
    with pytest.raises(so.SignoffError):
        so.check_roundtrip(before, {key_h: {("^", "^"): (-0.026719, -0.026719)}, key_d: {("^", "^"): (0.4, 0.4)}}, "arc")
    with pytest.raises(so.SignoffError):
        so.check_roundtrip(before, {key_h: {("^", "^"): (-0.026719, -0.026719)}}, "arc")


@pytest.mark.parametrize("text,ok", [("", True), ("\n  \n", True),
                                     ("Warning: There is 1 unconstrained endpoint.\n  y\n", False)])
def test_check_setup_must_be_silent(text, ok):
    if ok:
        so.check_setup_clean(text)
    else:
        with pytest.raises(so.SignoffError):
            so.check_setup_clean(text)


@pytest.mark.parametrize("actual,ok", [(0.0, True), (499.7948, True), (499.794801, False), (-1e-6, False)])
def test_borrow_bound(actual, ok):
    """0 <= actual time borrow <= max time borrow, and the path's line equals the block's value."""
    p = {"borrow": {"max time borrow": 499.7948, "actual time borrow": actual, "library setup time": -0.2},
         "lines": {"time borrowed from endpoint": actual}}
    if ok:
        so.check_borrow(p)
    else:
        with pytest.raises(so.SignoffError):
            so.check_borrow(p)


@pytest.mark.parametrize("required,ok", [(1e-6, True), (0.0, False), (math.nan, False)])
def test_min_pulse_width_must_be_positive(required, ok):
    nl = {"instances": {so.FLOP: ["f"], so.LATCH: []}}
    rows = {("f/CLK", hl): {"required": required, "actual": 500.0, "slack": 499.0, "met": True} for hl in ("high", "low")}
    if ok:
        so.check_mpw(rows, nl)
    else:
        with pytest.raises(so.SignoffError):
            so.check_mpw(rows, nl)


_SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_4")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.1::0.1) (0.2::0.2))
    (IOPATH TE_B Z {iopath})
   )
  )
 )
)
"""
_EDGES = {("u1", "TE_B", "Z", "tristate disable"): {("^", "0Z"): (7.0, 7.0), ("^", "1Z"): (3.0, 3.0)},
          ("u1", "TE_B", "Z", "tristate enable"): {("v", "Z1"): (11.0, 11.0), ("v", "Z0"): (13.0, 13.0)}}


def test_tristate_iopath_completed_in_sdf_order():
    """OpenSTA's 2-value IOPATH becomes () () (0Z) (Z1) (1Z) (Z0) from the session's arcs."""
    sdf = _SDF.format(iopath="(11.0::11.0) (13.0::13.0)")
    with pytest.raises(so.SignoffError):
        so.check_tristate_sdf(sdf, ["u1"])
    out = so.complete_tristate_iopaths(sdf, _EDGES, ["u1"])
    so.check_tristate_sdf(out, ["u1"])
    t = so.iopaths(out)[("u1", "TE_B", "Z")]
    assert [x and x[0] for x in t] == [None, None, 7.0, 11.0, 3.0, 13.0]
    assert so.iopaths(out)[("u1", "A", "Z")] == [(0.1, None, 0.1), (0.2, None, 0.2)]


@pytest.mark.parametrize("iopath,ok", [
    ("() () (7::7) (11::11) (3::3) (13::13)", True),
    ("(1::1) (2::2) (7::7) (11::11) (3::3) (13::13)", True),
    ("() () (7::7) (11::11) (3::3) ()", False),
    ("() () () (11::11) (3::3) (13::13)", False),
    ("(7::7) (11::11) (3::3) (13::13) ()", False)])
def test_tristate_sdf_needs_every_z_position(iopath, ok):
    sdf = _SDF.format(iopath=iopath)
    if ok:
        so.check_tristate_sdf(sdf, ["u1"])
    else:
        with pytest.raises(so.SignoffError):
            so.check_tristate_sdf(sdf, ["u1"])


_DONT_USE = """library (x) {
    cell ("c") {
        dont_use : true;
        pin ("D") {
            direction : input;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : %s;
        }
        pin ("Q") {
            direction : output;
%s        }
%s    }
}
"""


@pytest.mark.parametrize("fall_cap,q_extra,cell_extra,ok", [
    ("0.001", "", "", True),
    ("1e-9", "", "", True),                                         # any positive capacitance
    ("0", "", "", False),
    ("0.001", '            function : "IQ";\n', "", False),
    ("0.001", '            three_state : "TE_B";\n', "", False),
    ("0.001", '            timing () {\n                related_pin : "D";\n            }\n', "", False),
    ("0.001", "", '        ff ("IQ", "IQ_N") {\n            clocked_on : "CLK";\n            next_state : "D";\n        }\n', False),
    ("0.001", "", '        latch ("IQ", "IQ_N") {\n            enable : "GATE";\n            data_in : "D";\n        }\n', False)])
def test_dont_use_cell_shape(fall_cap, q_extra, cell_extra, ok, tmp_path):
    """Below Vmin: dont_use, positive pin capacitances, no function, state, three_state or timing."""
    lib = tmp_path / "x.lib"
    lib.write_text(_DONT_USE % (fall_cap, q_extra, cell_extra))
    g = so.lib_cells(lib)["c"]
    if ok:
        so.check_dont_use_cell(g, "c")
    else:
        with pytest.raises(so.SignoffError):
            so.check_dont_use_cell(g, "c")
