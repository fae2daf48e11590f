"""Pin-charge bench of the tri-state, latch and flop cells (recapo.pincap.pin_charge_seq): every input
pin (CLK, GATE, TE_B included) x state x edge of a (cell, corner) in one deck; measured input
capacitances against stated bounds, the gate part against two independent estimates, the step
study, and every gate of the bench tried just inside and just past its limit."""
import json

import pytest

from recapo.cell import sequential, speed
from recapo.cell.model import cell
from recapo.kit import corner
from recapo.liberty import writer
from recapo.liberty.header import header
from recapo.pincap import pin_charge_seq as pcs
from recapo.pincap import predict
from recapo.sim.runner import Deck, SimError, run_all

fF = 1e-15
CELLS = ["sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_1"]
# the CI corners (Makefile CI_CORNERS): the bench's every path (pull, latch open and closed, 0.2 V
# where nothing works) runs there; `make pincap` measures ss and ff with the same decks
CORNERS = ["tt_025C_1v80", "tt_025C_0v20"]
NOMINAL = "tt_025C_1v80"
PAIRS = [(c, k) for c in CELLS for k in CORNERS]
JOBS = {"ebufn_4": 8, "dlxtp_1": 12, "dfxtp_1": 16, "sdfxtp_1": 128}
STEP_TOL = 1e-3          # halving the largest step moves no charge by more than 0.1 %


def short(name: str) -> str:
    return name.removeprefix("sky130_fd_sc_hd__")


@pytest.fixture(scope="module")
def results():
    out = {}
    for r in pcs.measure_all(PAIRS):
        pcs.write(r)
        out[(r["cell"], r["corner"])] = r
    return out


# The step study on the tri-state, the latch and the plain flop: sdfxtp_1's 128 jobs at half the
# step are the longest deck of CI, and its flop is dfxtp_1's (`make pincap` keeps every deck).
HALVED = [(c, k) for c, k in PAIRS if c != "sky130_fd_sc_hd__sdfxtp_1"]


@pytest.fixture(scope="module")
def halved():
    return {(r["cell"], r["corner"]): r for r in pcs.measure_all(HALVED, tmax_div=2 * pcs.TMAX_DIV)}


@pytest.fixture(scope="module")
def estimates(results):
    # the decks side by side first (cached by hash); gate_estimate then reads each from the cache
    run_all([pcs.gate_estimate_deck(key[0], r)[0] for key, r in results.items()])
    return {key: pcs.gate_estimate(key[0], r) for key, r in results.items()}


def cases(r):
    for p, v in r["pins"].items():
        for st in v["states"]:
            for e in ("rise", "fall"):
                if e in st:
                    yield p, st, e


# --- jobs and deck -----------------------------------------------------------------------------

def test_one_deck_per_cell_and_corner(monkeypatch):
    """All pins, states and edges of a (cell, corner) run in ONE deck: one model load, a control loop
    with one first tran (to the edge) and one full tran per job."""
    seen = []
    real = pcs.run_all

    def spy(decks, *a, **k):
        seen.extend(decks)
        return real(decks, *a, **k)

    monkeypatch.setattr(pcs, "run_all", spy)
    pcs.measure_all(PAIRS)
    assert sorted(d.name for d in seen) == sorted(f"pin_charge_seq/{c}/{k}/schematic" for c, k in PAIRS)
    for d in seen:
        assert d.text.count(".lib ") == 1 and d.text.count("  tran ") == 2
    for c in CELLS:
        d, js = pcs.pin_charge_seq_deck(c, NOMINAL)
        assert len(js) == JOBS[short(c)] and f"while k < {len(js)}" in d.text


def test_states_per_kind():
    """Flop: other-input code x IQ for every pin; latch: IQ only where GATE is 0 before the edge;
    tri-state: the other input's code."""
    def states(c, p):
        return [(j["side"], j["in_edge"]) for j in pcs.jobs(cell(c), pcs.timing(cell(c), NOMINAL)) if j["pin"] == p]

    assert states("dfxtp_1", "CLK") == [({"D": d, "IQ": q}, e) for d in (0, 1) for q in (0, 1) for e in ("rise", "fall")]
    assert states("dfxtp_1", "D") == [({"CLK": k, "IQ": q}, e) for k in (0, 1) for q in (0, 1) for e in ("rise", "fall")]
    assert states("dlxtp_1", "D") == [({"GATE": 0, "IQ": q}, e) for q in (0, 1) for e in ("rise", "fall")] + \
        [({"GATE": 1}, e) for e in ("rise", "fall")]
    assert states("dlxtp_1", "GATE") == [x for d in (0, 1) for x in
                                         [({"D": d, "IQ": 0}, "rise"), ({"D": d, "IQ": 1}, "rise"), ({"D": d}, "fall")]]
    assert states("ebufn_4", "TE_B") == [({"A": a}, e) for a in (0, 1) for e in ("rise", "fall")]
    assert len(states("sdfxtp_1", "SCE")) == 8 * 2 * 2


def test_sequences_reach_the_state():
    """prepare() leaves the stored value at Q per the kit Verilog before every measured edge, and the
    measured edge is the job's last, at its ready time, a linear ramp of Tr."""
    for c in CELLS:
        c = cell(c)
        tim = pcs.timing(c, NOMINAL)
        for j in pcs.jobs(c, tim):
            last = max(j["job"].edges, key=lambda e: e.t)
            assert (last.pin, last.t, last.ramp) == (j["pin"], j["t0"], tim["tr_s"])
            assert last.level == (1 if j["in_edge"] == "rise" else 0)
            if j["stored"] is not None:
                assert j["expect"][sequential.storage(c).output][0] == j["stored"]


def test_pull_is_opposite_the_driven_level():
    c = cell("ebufn_4")
    for j in pcs.jobs(c, pcs.timing(c, NOMINAL)):
        assert j["pull"] == {"Z": 1 - j["pre"]["A"]}


def test_time_scale_rule():
    """Tr = the cell's own slowest delay at 4 fF where it works (its ladder), TR_K x t_p(inv_1)
    where it does not; phases scale with t_p(inv_1) either way."""
    from recapo.liberty import seq_table
    for name in CELLS:
        c = cell(name)
        for k in CORNERS:
            t = pcs.timing(c, k)
            tp = speed.slowdown(k)["t_p_s"]
            want = seq_table.time_scale(c, k)["delay50_s"] if c.functional(k) else pcs.TR_K * tp
            assert t["tr_s"] == pytest.approx(want) and t["phase_s"] == pytest.approx(pcs.PHASE_K * tp)
            assert t["settle_s"] == pytest.approx(pcs.SETTLE_PHASES * t["phase_s"])


# --- results -----------------------------------------------------------------------------------

def test_result_format_and_worst_case(results):
    for (name, k), r in results.items():
        assert r["units"] == "F" and r["netlist"] == "schematic" and r["load_F"] == pcs.LOAD_F
        assert r["tmax_s"] == pytest.approx(r["tr_s"] / pcs.TMAX_DIV)
        assert pcs.load(name, k)["pins"] == r["pins"]
        assert list(r["pins"]) == cell(name).inputs
        for p, v in r["pins"].items():
            for e in ("rise", "fall"):
                free = [s[e]["free"] for s in v["states"] if e in s]
                assert v[f"{e}_capacitance"] == max(free) == v[e]["free"] == v["spread"][e]["max"]
                assert v["spread"][e]["min"] == min(free) and v["spread"][e]["states"] == len(free)
                assert v[e]["gate"] == v[e]["held"]
            assert v["capacitance"] == pytest.approx(0.5 * (v["rise_capacitance"] + v["fall_capacitance"]))
            for st in v["states"]:
                # GATE's level before the edge: a side input of every other pin's state (its absence
                # there is an error), and for GATE's own jobs the level its rising edge starts from
                gate = (st["side"]["GATE"] if p != "GATE" else 0 if "rise" in st else 1) \
                    if cell(name).kind == "latch" else None
                assert ("IQ" in st["side"]) == (cell(name).kind == "flop" or
                                                (cell(name).kind == "latch" and gate == 0))
                for e in ("rise", "fall"):
                    if e in st:
                        assert st[e]["miller"] == pytest.approx(st[e]["free"] - st[e]["held"])


def test_liberty_writer_reads_it_unchanged(results):
    h = header()
    for (name, k) in results:
        pc = writer.load_pincap(name, k)
        caps = writer.pin_caps(pc, h)
        assert set(caps) == set(cell(name).inputs)
        for p, c in caps.items():
            assert c["capacitance"] * h.cap_F == pytest.approx(pc["pins"][p]["capacitance"])


def test_caps_in_range(results):
    """Every state's free and held value: 0.5 .. 20 fF at tt_025C_1v80 (the smallest is sdfxtp_1 D with
    SCE = 1, its stack nodes floating: ~0.8 fF; the largest ebufn_4 TE_B, six gates: ~6 fF); positive
    and below 20 fF at every corner (0.2 V: weak inversion, ~0.65 fF and up)."""
    for (name, k), r in results.items():
        lo = 0.5 * fF if k == NOMINAL else 0.0
        for p, st, e in cases(r):
            for part in ("free", "held"):
                assert lo < st[e][part] < 20 * fF, (name, k, p, st["side"], e, part, st[e][part])


def test_held_outputs_and_starts(results):
    """The held copy's outputs sit at the free copy's pre-edge level; the free copy starts the window
    where the first tran left it."""
    for (name, k), r in results.items():
        vdd = corner(k).vdd
        for p, st, e in cases(r):
            for o, y in st[e]["outputs"].items():
                b = st[e]["bias"]
                assert b["held"]["start"][o] == pytest.approx(y["from_V"], abs=pcs.HELD_TOL)
                assert b["held"]["end"][o] == pytest.approx(y["from_V"], abs=pcs.HELD_TOL)
                assert abs(b["free"]["start"][o] - y["from_V"]) <= pcs.START_TOL * vdd


def test_outputs_move_as_the_verilog_says(results):
    """At the functional corners every job's outputs go between the Verilog's levels; the flops' Q
    moves only on CLK rising with D != IQ, the latch's on D with GATE = 1 and GATE rising with
    D != IQ; ebufn_4's Z on A with TE_B = 0 and on every TE_B edge."""
    for (name, k), r in results.items():
        if not cell(name).functional(k):
            assert k == "tt_025C_0v20"
            continue
        for p, st, e in cases(r):
            for o, y in st[e]["outputs"].items():
                b, a = y["expect"]
                assert y["moves"] == (b != a)
                side = st["side"]
                if short(name) in ("dfxtp_1", "sdfxtp_1"):
                    if p != "CLK":
                        assert not y["moves"]
                        continue
                    nxt = sequential.storage(cell(name)).next_of({q: v for q, v in side.items() if q != "IQ"})
                    assert y["moves"] == (e == "rise" and nxt != side["IQ"])
                elif short(name) == "dlxtp_1":
                    assert y["moves"] == ((p == "D" and side["GATE"] == 1) or
                                          (p == "GATE" and e == "rise" and side["D"] != side["IQ"]))
                else:
                    assert y["moves"] == (p == "TE_B" or side["TE_B"] == 0)


def test_window_tied_to_the_edge(results):
    for (name, k), r in results.items():
        for p, st, e in cases(r):
            t0, t1 = st[e]["window_s"]
            moving = any(y["moves"] for y in st[e]["outputs"].values())
            # (the deck prints times to 6 significant digits)
            if moving:
                assert t1 >= (t0 + r["tr_s"]) * (1 - 1e-5)
            else:
                assert t1 == pytest.approx(t0 + r["tr_s"], rel=1e-5)
            assert t1 - t0 < r["settle_s"]


# --- physics -----------------------------------------------------------------------------------

def test_gate_part_against_independent_estimates(estimates):
    """The held part of every pin, state and edge, every corner: within max(5 %, 0.1 fF) of BSIM4's
    gate-charge change of the pin's own transistors between the held run's window states, and of
    the small-signal line integral between them (decks/parts/pcs_gate_ss.sp)."""
    for key, g in estimates.items():
        for p, rows in g["pins"].items():
            for x in rows:
                for k in ("charge", "small_signal"):
                    assert x[f"within_{k}"], (key, p, x["side"], x["edge"], k, x["held"], x[k])


def test_clock_miller_is_nil_and_q_switching_adds_gate_charge(results):
    """The flops' CLK drives one inverter (X18/X19 of dfxtp_1): Q is three stages away, so holding Q
    changes nothing at CLK: |Miller| < 0.001 fF in every state. Q switching (D != IQ) still adds
    charge at CLK rising, in the gate part: the slave's nodes switch and couple into the clock
    phases the CLK inverter drives (+0.002 .. 0.004 fF, ~10x the step study's movement)."""
    for name in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_1"):
        r = results[(name, NOMINAL)]
        s = sequential.storage(cell(name))
        sw, still = [], []
        for st in r["pins"]["CLK"]["states"]:
            for e in ("rise", "fall"):
                assert abs(st[e]["miller"]) < 0.001 * fF
            nxt = s.next_of({q: v for q, v in st["side"].items() if q != "IQ"})
            (sw if nxt != st["side"]["IQ"] else still).append(st["rise"]["held"])
        assert min(sw) - max(still) > 0.001 * fF, (name, sw, still)


def test_enable_miller_follows_the_output_stack(results):
    """ebufn_4 TE_B gates the four pfets (X11/12/15/16) whose drains are the output stack node
    a_320_309h. With A = 1 the output pfets are on and a_320_309h follows Z, so Z's swing comes back
    to TE_B: Miller > +0.1 fF on both edges (measured +0.14 / +0.17 fF). With A = 0 those pfets are off
    and Z's swing does not reach a_320_309h: |Miller| < 0.03 fF. A drives an inverter only: |Miller|
    < 0.06 fF, negative where Z follows it (TE_B = 0: Z moves with A and slows A's inverter output)."""
    r = results[("sky130_fd_sc_hd__ebufn_4", NOMINAL)]
    for p, st, e in cases(r):
        m = st[e]["miller"]
        if p == "TE_B" and st["side"]["A"] == 1:
            assert m > 0.1 * fF, (e, m)
        elif p == "TE_B":
            assert abs(m) < 0.03 * fF, (e, m)
        else:
            assert abs(m) < 0.06 * fF and (m < 0 if st["side"]["TE_B"] == 0 else True), (st["side"], e, m)


def test_state_spread(results):
    """sdfxtp_1 D: with SCE = 1 its stack nodes float and the pin sees ~0.5 fF less than with SCE = 0;
    one chosen state would miss the worst case."""
    s = results[("sky130_fd_sc_hd__sdfxtp_1", NOMINAL)]["pins"]["D"]["spread"]["rise"]
    assert s["max"] - s["min"] > 0.4 * fF


def test_step_study(results, halved):
    """Halving the largest step (Tr / TMAX_DIV -> Tr / 2 TMAX_DIV) moves no free or held charge of any
    pin, state and edge by more than 0.1 %, at the CI corners (HALVED: every cell but sdfxtp_1)."""
    worst = 0.0
    for key in halved:
        r = results[key]
        w = pcs.step_change(r, halved[key])
        worst = max(worst, w["rel"])
        assert pcs.step_ok(w["rel"], STEP_TOL), (key, w)
    assert worst > 0          # the two runs are distinct decks


# --- the bench refuses -------------------------------------------------------------------------

def test_unsettled_output_is_an_error():
    """ebufn_4's disable lets Z drift to the pull's rail through R_PULL (~1 ns at 1.8 V): a run that
    ends 2 Tr after the ramp is far too short; the bench refuses, naming the deck."""
    t = dict(pcs.timing(cell("ebufn_4"), NOMINAL))
    t["settle_s"] = 2 * t["tr_s"]
    with pytest.raises(SimError, match=r"pin_charge_seq/sky130_fd_sc_hd__ebufn_4/tt_025C_1v80/.*did not settle"):
        pcs.measure("ebufn_4", NOMINAL, tim=t)


DECK = Deck("pin_charge_seq/planted", "*@meas job\n")
VDD = 1.8


def job(expect=(0, 1), side=None):
    from recapo.cell.sequence import Job
    return {"pin": "D", "in_edge": "rise", "side": side or {"GATE": 1}, "t0": 1e-9, "tpre": 1e-9,
            "job": Job(start={"D": 0, "GATE": 1}, edges=[], tstop=5e-9), "expect": {"Q": expect}}


def out(yf=0.0, yt=VDD, yq=None, sw=None, y0=None, h0=None, h1=None):
    yq = yt if yq is None else yq
    sw = float(abs(yt - yf) >= pcs.SW_FRAC * VDD) if sw is None else sw
    return {"Q": {"yf": yf, "yt": yt, "yq": yq, "sw": sw, "y0": yf if y0 is None else y0,
                  "h0": yf if h0 is None else h0, "h1": yf if h1 is None else h1}}


EPS = 1e-3


def test_gate_moves():
    lim = pcs.SW_FRAC * VDD
    assert pcs.moves(0.0, lim * (1 + EPS), VDD) and not pcs.moves(0.0, lim * (1 - EPS), VDD)
    assert pcs.moves(VDD, VDD - lim * (1 + EPS), VDD) and not pcs.moves(VDD, VDD - lim * (1 - EPS), VDD)


def test_gate_settled():
    lim = pcs.DONE_FRAC * VDD
    assert pcs.settled(0.0, VDD, VDD - lim * (1 - EPS)) and not pcs.settled(0.0, VDD, VDD - lim * (1 + EPS))
    pcs.check_job(DECK, job(), 0, out(yq=VDD - lim * (1 - EPS)), VDD, True)
    with pytest.raises(SimError, match="did not settle"):
        pcs.check_job(DECK, job(), 0, out(yq=VDD - lim * (1 + EPS)), VDD, True)


def test_gate_same_start():
    lim = pcs.START_TOL * VDD
    assert pcs.same_start(0.3, 0.3 + lim * (1 - EPS), VDD) and not pcs.same_start(0.3, 0.3 + lim * (1 + EPS), VDD)
    pcs.check_job(DECK, job(), 0, out(y0=lim * (1 - EPS)), VDD, True)
    with pytest.raises(SimError, match="first"):
        pcs.check_job(DECK, job(), 0, out(y0=lim * (1 + EPS)), VDD, True)


def test_gate_held_level():
    lim = pcs.HELD_TOL
    pcs.check_job(DECK, job(), 0, out(h1=lim * (1 - EPS)), VDD, True)
    with pytest.raises(SimError, match="held Q"):
        pcs.check_job(DECK, job(), 0, out(h1=lim * (1 + EPS)), VDD, True)


def test_gate_ran_to_the_end():
    tmax = 1e-11
    j = job()
    assert pcs.ran_to(1e-9 - 0.5 * tmax * (1 - EPS), 1e-9, tmax)
    assert not pcs.ran_to(1e-9 - 0.5 * tmax * (1 + EPS), 1e-9, tmax)
    pcs.check_job(DECK, j, 0, out(), VDD, True, (1e-9, 5e-9 - 0.5 * tmax * (1 - EPS)), tmax)
    with pytest.raises(SimError, match="full tran stopped"):
        pcs.check_job(DECK, j, 0, out(), VDD, True, (1e-9, 5e-9 - 0.5 * tmax * (1 + EPS)), tmax)
    with pytest.raises(SimError, match="first tran stopped"):
        pcs.check_job(DECK, j, 0, out(), VDD, True, (1e-9 - 0.5 * tmax * (1 + EPS), 5e-9), tmax)


def test_gate_verilog_levels():
    """A functional corner: the levels must be the Verilog's (thresholds 20 / 80 % of Vdd) and an output
    moves exactly where the Verilog says it toggles; elsewhere (not functional) anything is measured."""
    from recapo.cell.truth import HIGH, LOW
    pcs.check_job(DECK, job(), 0, out(yt=HIGH * VDD * (1 + EPS)), VDD, True)
    with pytest.raises(SimError, match="Verilog"):
        pcs.check_job(DECK, job(), 0, out(yt=HIGH * VDD * (1 - EPS)), VDD, True)
    pcs.check_job(DECK, job(), 0, out(yf=LOW * VDD * (1 - EPS)), VDD, True)
    with pytest.raises(SimError, match="Verilog"):
        pcs.check_job(DECK, job(), 0, out(yf=LOW * VDD * (1 + EPS)), VDD, True)
    with pytest.raises(SimError, match="Verilog"):           # still where the Verilog toggles
        pcs.check_job(DECK, job(expect=(0, 1)), 0, out(yt=0.0), VDD, True)
    with pytest.raises(SimError, match="Verilog"):           # moves where the Verilog holds
        pcs.check_job(DECK, job(expect=(0, 0)), 0, out(), VDD, True)
    pcs.check_job(DECK, job(expect=(0, 0)), 0, out(), VDD, False)


def test_gate_estimate_bound():
    """max(5 %, 0.1 fF) of the estimate (recapo.pincap.predict.bound), both sides."""
    for est in (2.0 * fF, 1.0 * fF, 0.5 * fF):
        b = max(0.05 * est, 0.1 * fF)
        for sign in (1, -1):
            assert predict.within(est + sign * b * (1 - EPS), est)
            assert not predict.within(est + sign * b * (1 + EPS), est)


def test_gate_step():
    assert pcs.step_ok(STEP_TOL * (1 - EPS), STEP_TOL) and not pcs.step_ok(STEP_TOL * (1 + EPS), STEP_TOL)


def test_report_summary(results):
    rep = pcs.summary(list(results.values()))
    json.dumps(rep)
    assert rep["units"] == "fF" and len(rep["results"]) == len(PAIRS)


def test_gate_deck_and_python_agree_on_moving():
    """The deck decides which outputs move (its window uses it); the caller must agree, both ways."""
    lim = pcs.SW_FRAC * VDD
    with pytest.raises(SimError, match="moves by the deck"):
        pcs.check_job(DECK, job(), 0, out(yt=lim * (1 + EPS), sw=0.0), VDD, False)
    with pytest.raises(SimError, match="moves by the deck"):
        pcs.check_job(DECK, job(), 0, out(yt=lim * (1 - EPS), sw=1.0), VDD, False)
    pcs.check_job(DECK, job(), 0, out(yt=lim * (1 + EPS), sw=1.0), VDD, False)
    pcs.check_job(DECK, job(), 0, out(yt=lim * (1 - EPS), sw=0.0), VDD, False)


def test_gate_result_shape(results):
    """parse() refuses a log whose jobs are missing, out of order or short of a value."""
    c = cell("dlxtp_1")
    tim = pcs.timing(c, NOMINAL)
    d, js = pcs.pin_charge_seq_deck(c, NOMINAL, tim=tim)
    res = pcs.run_all([d], quiet=True)[0]
    ok = pcs.parse(c, d, res, js, NOMINAL, "schematic", tim)
    assert ok["pins"] == results[(c.name, NOMINAL)]["pins"]
    bad = json.loads(json.dumps(res))
    bad["meas"]["job"][0], bad["meas"]["job"][1] = bad["meas"]["job"][1], bad["meas"]["job"][0]
    with pytest.raises(SimError, match="in order"):
        pcs.parse(c, d, bad, js, NOMINAL, "schematic", tim)
    bad = json.loads(json.dumps(res))
    bad["meas"]["qh"] = bad["meas"]["qh"][:-1]
    with pytest.raises(SimError, match="qh"):
        pcs.parse(c, d, bad, js, NOMINAL, "schematic", tim)


def test_gate_sequence_stores_the_value(monkeypatch):
    """jobs() refuses a sequence that, per the kit Verilog, does not leave the stored value at Q."""
    c = cell("dfxtp_1")
    tim = pcs.timing(c, NOMINAL)
    assert len(pcs.jobs(c, tim)) == JOBS["dfxtp_1"]
    real = pcs.sequence.prepare

    def no_clock(c_, side, stored, clock, P, r):
        start, edges, t = real(c_, side, stored, clock, P, r)
        return start, [e for e in edges if e.pin != "CLK"], t         # the storing pulse left out

    monkeypatch.setattr(pcs.sequence, "prepare", no_clock)
    with pytest.raises(ValueError, match="not the stored"):
        pcs.jobs(c, tim)


def test_gate_time_scale():
    assert pcs.scale(1e-12, 1e-12, "x", "r")["tr_s"] == 1e-12
    for tr, tp in ((0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12)):
        with pytest.raises(ValueError, match="positive"):
            pcs.scale(tr, tp, "x", "r")


def test_gate_no_negative_table_values():
    """ngspice's compose reads "1 -1" as one value (0): the decks refuse a negative table value."""
    assert "compose x values 0 1e-30 1" in pcs.compose_cards([{"name": "x", "values": "0 1e-30 1"}])
    with pytest.raises(ValueError, match="negative"):
        pcs.compose_cards([{"name": "x", "values": "0 -1e-30 1"}])


# --- the step study compares every pin, state, edge and value, or fails (issue 14) ---------------
# Before issue 14 zip() stopped at the shorter state list, an edge one result lacked was skipped
# and a NaN never compared larger: each read as "no change".

def _pc(vals=(1.0, 2.0), cellname="sky130_fd_sc_hd__dfxtp_1"):
    st = [{"side": {"IQ": k}, "rise": {"free": v * fF, "held": v * fF}, "fall": {"free": v * fF, "held": v * fF}}
          for k, v in enumerate(vals)]
    return {"cell": cellname, "corner": NOMINAL, "pins": {"D": {"states": st}}}


@pytest.mark.parametrize("frac,ok", [(STEP_TOL * 0.999, True), (STEP_TOL * 1.001, False),
                                     (-STEP_TOL * 0.999, True), (-STEP_TOL * 1.001, False)])
def test_step_change_gate(frac, ok):
    # a held value moved by just under / just over the tolerance, either way
    b = _pc()
    b["pins"]["D"]["states"][1]["fall"]["held"] *= 1 + frac
    w = pcs.step_change(_pc(), b)
    assert pcs.step_ok(w["rel"], STEP_TOL) is ok, w
    assert w["where"][2:4] == ["fall", "held"]


@pytest.mark.parametrize("garble", ["state missing", "edge missing", "pin missing", "value NaN", "value None",
                                    "value zero", "no pins"])
def test_step_change_garbled_fails(garble):
    a, b = _pc(), _pc()
    if garble == "state missing":
        b["pins"]["D"]["states"].pop()
    elif garble == "edge missing":
        del b["pins"]["D"]["states"][0]["fall"]
    elif garble == "pin missing":
        b["pins"]["CLK"] = b["pins"]["D"]
    elif garble == "value NaN":
        b["pins"]["D"]["states"][1]["rise"]["free"] = float("nan")
    elif garble == "value None":
        a["pins"]["D"]["states"][0]["rise"]["held"] = None
    elif garble == "value zero":
        a["pins"]["D"]["states"][0]["rise"]["held"] = 0.0
    else:
        a["pins"].clear()
        b["pins"].clear()
    with pytest.raises(ValueError, match="dfxtp_1"):
        pcs.step_change(a, b)
