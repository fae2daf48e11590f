"""Pin-charge bench (issue section 4): measured input capacitances against stated bounds."""
import itertools

import pytest

from recapo import pin_charge as pc
from recapo.kit import SPINE_CORNERS
from recapo.netlist import cell_subckt, devices, extracted_path
from recapo.runner import SimError

fF = 1e-15
PINS = ["A1", "A2", "B1", "B2", "C1"]


@pytest.fixture(scope="module")
def results():
    out = {}
    for c in SPINE_CORNERS:
        out[c] = pc.measure(pc.CELL, c, "schematic")
        pc.write(out[c])
    return out


def test_function_read_from_netlist_is_a221oi():
    s = cell_subckt(pc.CELL)
    for bits in itertools.product((0, 1), repeat=5):
        v = dict(zip(PINS, bits))
        want = int(not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]) or v["C1"]))
        assert pc.logic(s, v) == want, v


def test_side_inputs_rule():
    s = cell_subckt(pc.CELL)
    assert pc.side_inputs(s, "A1") == {"A2": 1, "B1": 0, "B2": 0, "C1": 0}
    assert pc.side_inputs(s, "B2") == {"A1": 0, "A2": 0, "B1": 1, "C1": 0}
    assert pc.side_inputs(s, "C1") == {"A1": 0, "A2": 0, "B1": 0, "B2": 0}


def test_devices_parse_kit_units():
    d = {x[0]: x for x in devices(cell_subckt(pc.CELL))}
    assert d["X4"][1:6] == ("Y", "A1", "a_465_47h", "VNB", "sky130_fd_pr__nfet_01v8")
    assert d["X4"][6:] == pytest.approx((0.65, 0.15))
    assert d["X2"][6:] == pytest.approx((1.0, 0.15))


def test_result_format_and_split(results):
    for c, r in results.items():
        assert r["units"] == "F" and r["netlist"] == "schematic" and r["load_F"] == pc.LOAD_F
        assert sorted(r["pins"]) == PINS
        got = pc.load(pc.CELL, c, "schematic")
        assert got["pins"]["A1"]["rise"]["held"] == r["pins"]["A1"]["rise"]["held"]
        for p, v in r["pins"].items():
            assert v["capacitance"] == pytest.approx(0.5 * (v["rise"]["free"] + v["fall"]["free"]))
            for e in ("rise", "fall"):
                x = v[e]
                assert x["gate"] == x["held"]
                assert x["miller"] == pytest.approx(x["free"] - x["held"])
                assert len(x["deck"]["free"]) == 12 and len(x["deck"]["held"]) == 12


def test_gate_part_physical_range(results):
    """Each pin drives one nfet 0.65x0.15 and one pfet 1.0x0.15 um: 0.2475 um2 of gate, at
    Cox ~ 8.5 fF/um2 (tox ~ 4.1 nm) <= 2.1 fF of channel plus < 0.9 fF overlap/fringe -> < 3 fF;
    even in weak inversion overlap plus depletion keep it above 0.8 fF."""
    for c, r in results.items():
        for p, v in r["pins"].items():
            for e in ("rise", "fall"):
                assert 0.8 * fF < v[e]["held"] < 3.0 * fF, (c, p, e, v[e]["held"])


def test_miller_part_adds_charge(results):
    # inverting cell: the output moves against the input, so Cgd coupling adds to the pin charge
    for c, r in results.items():
        for p, v in r["pins"].items():
            for e in ("rise", "fall"):
                assert v[e]["miller"] > 0, (c, p, e, v[e]["miller"])


def test_window_tied_to_input_and_scaled(results):
    lengths = {}
    for c, r in results.items():
        tr = r["tr_s"]
        for p, v in r["pins"].items():
            for e, t_edge in (("rise", tr), ("fall", tr + r["phase_s"])):
                t0, t1 = v[e]["window_s"]
                assert t0 == pytest.approx(t_edge) and t1 >= t0 + tr * (1 - 1e-12)
                # closes with the output transition, far before the next phase
                assert t1 - t0 < 0.25 * r["phase_s"]
                lengths.setdefault(c, []).append(t1 - t0)
    # the cell is orders of magnitude slower at 0.2 V: the window follows
    assert min(lengths["tt_025C_0v20"]) > 1e3 * max(lengths["tt_025C_1v80"])


def test_rise_differs_from_fall_at_nominal(results):
    """A window closing at full settling would make rise == fall (charge conservation)."""
    v = results["tt_025C_1v80"]["pins"]
    worst = max(abs(x["rise"]["free"] - x["fall"]["free"]) for x in v.values())
    assert worst > 0.1 * fF


def test_incomplete_output_is_an_error():
    """At 0.2 V a 20 us phase is far too short: the bench must refuse, naming the deck."""
    with pytest.raises(SimError, match=r"pin_charge/tt_025C_0v20/.*did not complete"):
        pc.measure(pc.CELL, "tt_025C_0v20", "schematic", timing={"tr_s": 1e-6, "phase_s": 2e-5})


def test_extracted_netlist_at_nominal(results):
    if not extracted_path(pc.CELL).is_file():
        from recapo.extract import extract_cell
        extract_cell(pc.CELL)
    r = pc.measure(pc.CELL, "tt_025C_1v80", "extracted")
    pc.write(r)
    sch = results["tt_025C_1v80"]["pins"]
    for p, v in r["pins"].items():
        assert v["side"] == sch[p]["side"]
        for e in ("rise", "fall"):
            # layout parasitics only add capacitance; less than 1 fF per pin (extract bounds 2 fF
            # of wiring per net, mostly to the rails which the held run sees in full)
            d = v[e]["held"] - sch[p][e]["held"]
            assert 0 < d < 1.0 * fF, (p, e, d)
