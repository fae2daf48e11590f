"""Pin-charge bench (part 4): every input pin x side state x edge of a (cell, corner) in one deck;
measured input capacitances against stated bounds. CI sample: a221oi_1 and mux2i_2 at
tt_025C_1v80 and tt_025C_0v20 (the full set runs in `make pincap`)."""
import pytest

from recapo.cell import netlist as cnet
from recapo.cell import speed
from recapo.cell.model import cell
from recapo.pincap import pin_charge as pc
from recapo.sim import runner
from recapo.sim.runner import SimError

fF = 1e-15
CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2"]
CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
PAIRS = [(c, k) for c in CELLS for k in CORNERS]


@pytest.fixture(scope="module")
def results():
    out = {}
    for r in pc.measure_all(PAIRS):
        pc.write(r)
        out[(r["cell"], r["corner"])] = r
    return out


def test_one_deck_per_cell_and_corner(monkeypatch):
    """All pins, modes and side states of a (cell, corner) run in ONE deck (plus the shared speed
    probe): a221oi_1 has 21 states x 2 edges = 42 jobs in it."""
    seen = []
    real = pc.run_all

    def spy(decks, *a, **k):
        seen.extend(decks)
        return real(decks, *a, **k)

    monkeypatch.setattr(pc, "run_all", spy)
    pc.measure_all(PAIRS)
    assert sorted(d.name for d in seen) == sorted(f"pin_charge/{c}/{k}/schematic" for c, k in PAIRS)
    d, js = pc.pin_charge_deck(CELLS[0], CORNERS[0])
    assert len(js) == 42 and d.text.count("\ntran ") == 0 and d.text.count("  tran ") == 1


def test_states_are_the_cell_models(results):
    for (name, _), r in results.items():
        c = cell(name)
        assert list(r["pins"]) == c.inputs
        for p, v in r["pins"].items():
            assert [s["side"] for s in v["states"]] == c.pin_states(p)


def test_result_format_and_worst_case(results):
    for (name, k), r in results.items():
        assert r["units"] == "F" and r["netlist"] == "schematic" and r["load_F"] == pc.LOAD_F
        assert len(r["deck"]) == 12 and len(r["probe_deck"]) == 12
        assert pc.load(name, k)["pins"] == r["pins"]
        nodes = {key for key, _, _ in pc.bias_nodes(cell(name), cell(name).netlist())}
        for p, v in r["pins"].items():
            for e in ("rise", "fall"):
                free = [s[e]["free"] for s in v["states"]]
                # Liberty's unconditional value: the worst (largest) state
                assert v[f"{e}_capacitance"] == max(free) == v[e]["free"] == v["spread"][e]["max"]
                assert v["spread"][e]["min"] == min(free)
                assert v[e]["gate"] == v[e]["held"]
                assert v[e]["miller"] == pytest.approx(v[e]["free"] - v[e]["held"])
                for s in v["states"]:
                    x = s[e]
                    assert x["miller"] == pytest.approx(x["free"] - x["held"])
                    for mode in ("held", "free"):
                        assert set(x["bias"][mode]["start"]) == set(x["bias"][mode]["end"]) == nodes
            assert v["capacitance"] == pytest.approx(0.5 * (v["rise_capacitance"] + v["fall_capacitance"]))


def test_held_outputs_sit_at_their_pre_edge_level(results):
    for r in results.values():
        for v in r["pins"].values():
            for s in v["states"]:
                for e in ("rise", "fall"):
                    for o, y in s[e]["outputs"].items():
                        b = s[e]["bias"]["held"]
                        assert b["start"][o] == pytest.approx(y["from_V"], abs=1e-6)
                        assert b["end"][o] == pytest.approx(y["from_V"], abs=1e-6)


def test_gate_part_physical_range(results):
    """a221oi_1: each pin drives one nfet 0.65x0.15 and one pfet 1.0x0.15 um: 0.2475 um2 of gate,
    at Cox ~ 8.5 fF/um2 <= 2.1 fF of channel plus < 0.9 fF overlap/fringe -> < 3 fF; even in weak
    inversion overlap plus depletion keep it above 0.8 fF. Every side state, both corners."""
    for k in CORNERS:
        for p, v in results[(CELLS[0], k)]["pins"].items():
            for s in v["states"]:
                for e in ("rise", "fall"):
                    assert 0.8 * fF < s[e]["held"] < 3.0 * fF, (k, p, s["side"], e, s[e]["held"])


def test_miller_part_adds_charge(results):
    # a221oi_1 is one inverting stage whose every input device has a channel end on Y: the output
    # moves against the input, so Cgd coupling adds to the pin charge. (mux2i_2's S reaches Y only
    # through its internal inverter and the select devices: its Miller part is ~0, either sign.)
    for k in CORNERS:
        r = results[(CELLS[0], k)]
        for p, v in r["pins"].items():
            for s in v["states"]:
                for e in ("rise", "fall"):
                    assert s[e]["miller"] > 0, (r["cell"], r["corner"], p, s["side"], e, s[e]["miller"])


def test_window_tied_to_input_and_scaled(results):
    lengths = {}
    for (name, k), r in results.items():
        tr = r["tr_s"]
        for p, v in r["pins"].items():
            for s in v["states"]:
                for e in ("rise", "fall"):
                    t0, t1 = s[e]["window_s"]
                    assert t0 == pytest.approx(tr) and t1 >= t0 + tr * (1 - 1e-9)
                    # closes with the output transition, far before the end of the run
                    assert t1 - t0 < 0.25 * r["phase_s"]
                    lengths.setdefault(k, []).append(t1 - t0)
    # the cells are orders of magnitude slower at 0.2 V: the window follows
    assert min(lengths["tt_025C_0v20"]) > 1e3 * max(lengths["tt_025C_1v80"])


def test_time_scale_from_the_probe(results):
    for (name, k), r in results.items():
        p = speed.probe(name, k)
        assert r["probe_deck"] == p["deck"]
        assert r["tr_s"] == p["delay50_s"] and r["phase_s"] == pytest.approx(2 * (p["delay50_s"] + p["H_s"]))


def test_rise_differs_from_fall_at_nominal(results):
    """A window closing at full settling would make rise == fall (charge conservation)."""
    v = results[(CELLS[0], "tt_025C_1v80")]["pins"]
    worst = max(abs(s["rise"]["free"] - s["fall"]["free"]) for x in v.values() for s in x["states"])
    assert worst > 0.1 * fF


def test_side_states_spread():
    """mux2i_2 S at 1.8 V: the two side states differ by more than 0.2 fF (which data input is 1 sets
    which internal stage switches), so one chosen state would miss the worst case."""
    r = pc.load(CELLS[1], "tt_025C_1v80")
    s = r["pins"]["S"]["spread"]["rise"]
    assert s["max"] - s["min"] > 0.2 * fF


def test_incomplete_output_is_an_error():
    """At 0.2 V a 20 us run is far too short: the bench must refuse, naming the deck."""
    with pytest.raises(SimError, match=r"pin_charge/sky130_fd_sc_hd__a221oi_1/tt_025C_0v20/.*(did not complete|failed)"):
        pc.measure(CELLS[0], "tt_025C_0v20", "schematic", timing={"tr_s": 1e-6, "phase_s": 2e-5})


def test_rerun_is_cached(results):
    n = runner.runs_count()
    pc.measure_all(PAIRS)
    assert runner.runs_count() == n


def test_extracted_netlist_at_nominal(results):
    name = CELLS[0]
    if not cnet.extracted_path(name).is_file():
        from recapo.pincap.extract import extract_cell
        extract_cell(name)
    r = pc.measure(name, "tt_025C_1v80", "extracted")
    pc.write(r)
    sch = results[(name, "tt_025C_1v80")]["pins"]
    for p, v in r["pins"].items():
        for s, t in zip(v["states"], sch[p]["states"]):
            assert s["side"] == t["side"]
            for e in ("rise", "fall"):
                # layout parasitics only add capacitance; less than 1 fF per pin (extract bounds 2 fF
                # of wiring per net, mostly to the rails which the held run sees in full)
                d = s[e]["held"] - t[e]["held"]
                assert 0 < d < 1.0 * fF, (p, s["side"], e, d)
