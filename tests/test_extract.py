"""Layout extraction of a221oi_1 (Magic + Netgen + the extracted netlist's own truth table) and the QA
rule (d) fault netlist."""
import json
import shutil
from collections import Counter
from pathlib import Path

import pytest

from recapo.cell import truth
from recapo.cell.model import cell
from recapo.cell.netlist import parse, subckt_text
from recapo.kit import Kit, KitError, check_wl, kit
from recapo.pincap import extract
from recapo.sim import runner

CELL = "sky130_fd_sc_hd__a221oi_1"
CASES = Path(__file__).parent / "cases"
FAULT = CASES / "a221oi_1_A1_L2x.spice"
PORTS = ["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture(scope="module")
def extracted():
    p = extract.extract_cell(CELL)
    return p, json.loads(p.with_suffix(".json").read_text())


def test_extracted_interface_matches_schematic(extracted):
    p, _ = extracted
    first = subckt_text(p.read_text(), CELL).splitlines()[0].split()
    assert first[:2] == [".subckt", CELL]
    assert first[2:] == PORTS


def test_extracted_devices_and_wl(extracted):
    p, s = extracted
    n = extract.parse_subckt(p.read_text(), CELL)
    assert len(n.devices) == 10
    sig = Counter((d.model, d.w, d.l) for d in n.devices)
    assert sig == Counter({("sky130_fd_pr__nfet_01v8", 0.65, 0.15): 5,
                           ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15): 5})
    for d in n.devices:
        check_wl(d.model, d.w, d.l)
    # every input drives exactly one nfet and one pfet gate
    gates = Counter(d.g for d in n.devices)
    assert {g: gates[g] for g in ("A1", "A2", "B1", "B2", "C1")} == dict.fromkeys(("A1", "A2", "B1", "B2", "C1"), 2)


def test_parasitic_caps_present_and_bounded(extracted):
    _, s = extracted
    assert s["units"] == "fF"
    assert s["n_caps_nonzero"] > 20
    assert 0.5 < s["total_cap_fF"] < 20.0
    assert set(s["pin_cap_fF"]) == {"A1", "A2", "B1", "B2", "C1"}
    for pin, c in s["pin_cap_fF"].items():
        assert 0.05 <= c <= 2.0, (pin, c)


def test_netgen_lvs_matches(extracted):
    _, s = extracted
    assert s["lvs"] == "Circuits match uniquely."
    out = extract.run_dir(CELL) / "lvs.out"
    assert "Circuits match uniquely" in out.read_text()


def test_truth_table_of_extracted_equals_the_cell_model(extracted):
    """The extracted netlist runs the same truth-table deck as the schematic: functional at
    tt_025C_1v80, and every code gives the cell model's level."""
    _, s = extracted
    t = s["truth"]
    assert t["corner"] == "tt_025C_1v80" and len(t["deck"]) == 12 and t["functional"]
    c = cell(CELL)
    r = truth.status(c, "tt_025C_1v80", "extracted")
    assert r["functional"] and r["deck"] == t["deck"]
    assert r["bits"] == {o: list(b) for o, b in c.table().bits.items()}
    assert r["deck"] != truth.status(c, "tt_025C_1v80", "schematic")["deck"]   # its own netlist


def test_extracted_is_read_by_the_cell_model(extracted):
    p, s = extracted
    n = cell(CELL).netlist("extracted")
    assert n.ports == PORTS and len(n.devices) == 10 and len(n.caps) == s["n_caps"]


def test_rerun_is_cached(extracted):
    n0 = runner.runs_count()
    mtime = extract.run_dir(CELL).joinpath("magic.log").stat().st_mtime_ns
    extract.extract_cell(CELL)
    assert runner.runs_count() == n0
    assert extract.run_dir(CELL).joinpath("magic.log").stat().st_mtime_ns == mtime


def _kit_schematic():
    return parse(kit().cell_spice.read_text(), CELL)


def test_fault_differs_in_exactly_one_l():
    ref = _kit_schematic()
    bad = parse(FAULT.read_text(), CELL)
    assert bad.ports == ref.ports == PORTS
    assert len(bad.devices) == len(ref.devices) == 10
    diffs = []
    for a, b in zip(ref.devices, bad.devices):
        assert (a.name, a.d, a.g, a.s, a.b, a.model, a.w) == (b.name, b.d, b.g, b.s, b.b, b.model, b.w)
        if a.l != b.l:
            diffs.append((a, b))
    assert len(diffs) == 1
    a, b = diffs[0]
    assert a.g == "A1" and a.model == "sky130_fd_pr__nfet_01v8"
    assert (a.l, b.l) == (0.15, 0.30)
    check_wl(b.model, b.w, b.l)  # still inside the model bins


def test_netgen_catches_fault(tmp_path):
    k = kit()
    shutil.copy(FAULT, tmp_path / "fault.spice")
    (tmp_path / "schematic.spice").write_text("* kit\n" + subckt_text(k.cell_spice.read_text(), CELL))
    with pytest.raises(extract.ExtractError, match="LVS"):
        extract._run_netgen(CELL, k, tmp_path, tmp_path / "fault.spice", tmp_path / "schematic.spice")


def test_nokit_is_an_error():
    with pytest.raises(KitError):
        extract.extract_cell(CELL, k=Kit("nokit"))


def test_capacitor_order_is_canonical():
    """Magic's capacitor order varies between runs; the written netlist (and so every deck hash
    built on it) must not."""
    from recapo.pincap.extract import canonical_caps

    a = ".subckt c A B Y\nX0 Y A 0 0 n w=1 l=0.15\nC0 A B 0.1f\nC1 B Y 0.2f\nC2 A Y 0\n.ends\n"
    b = ".subckt c A B Y\nX0 Y A 0 0 n w=1 l=0.15\nC7 A Y 0\nC3 B Y 0.2f\nC9 A B 0.1f\n.ends\n"
    assert canonical_caps(a) == canonical_caps(b)
    assert canonical_caps(b).splitlines()[2:5] == ["C0 A B 0.1f", "C1 A Y 0", "C2 B Y 0.2f"]


def test_pin_caps_need_a_capacitor_on_every_pin():
    """A pin whose net carries no capacitor is an error naming it (before issue 14 the sum over
    nothing gave 0 fF, and only the 0.05 fF floor stood between that and a result)."""
    text = ".subckt c A B Y\nX0 Y A 0 0 n w=1 l=0.15\nC0 A B 0.1f\nC1 B Y 0.2f\nC2 A 0 0.05f\n.ends\n"
    n = parse(text, "c")
    caps = extract.pin_caps(n, ["A", "B"])
    assert caps == {"A": pytest.approx(0.15), "B": pytest.approx(0.3)}
    for pin in ("Y2", "a"):            # a net the netlist does not have; the wrong case
        with pytest.raises(extract.ExtractError, match=pin):
            extract.pin_caps(n, ["A", pin])
    # a pin whose only capacitor is shorted to itself has none to the rest of the cell
    with pytest.raises(extract.ExtractError, match="pin B"):
        extract.pin_caps(parse(text.replace("C0 A B", "C0 B B").replace("C1 B Y", "C1 Y Y"), "c"), ["A", "B"])
