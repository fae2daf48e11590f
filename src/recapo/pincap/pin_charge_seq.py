"""Input pin charge of tri-state, latch and flop cells (docs/SEQUENTIAL.md, issue 7): the charge a
pin's driver delivers over an input edge, / Vdd, with every output free and with every output held,
in every state of the cell; every input, the clock (CLK, GATE) and the enable (TE_B) included.

Jobs (one `tran` each, all in ONE deck per (cell, corner, netlist): decks/pin_charge_seq.sp, a
control loop over the slot tables of recapo.cell.sequence): every input pin x state x input edge.
A state is a code of the other inputs plus, where the cell stores a value that the code does not
set, the stored value under the key "IQ" (recapo.cell.sequential.STATE):
  * flop: every other-input code x IQ in {0, 1}, for the clock pin (rising from CLK = 0, falling
    from CLK = 1, both with the stored value showing at Q) and for every data pin (the clock at its
    side level). dfxtp_1 CLK: D x IQ = 4 states; D: CLK x IQ = 4 states.
  * latch: IQ in {0, 1} where the latch is closed before the edge (GATE = 0); where it is open
    (GATE = 1) the data is the state and there is no IQ. dlxtp_1 D: {GATE: 1}, {GATE: 0, IQ: 0},
    {GATE: 0, IQ: 1}. GATE rises from a closed latch (states {D, IQ}) and falls from an open one
    (states {D}): a state holds the edges it has, so these states hold one edge each.
  * tri-state (and any cell without storage): every other-input code. ebufn_4 A: TE_B in {0, 1};
    TE_B: A in {0, 1}.
Each job: the inputs start at a code whose DC point is determined (the tran's initial op), then
recapo.cell.sequence.prepare(c, side, stored, clock level, P, r0) stores the value and sets the
clock and side inputs (phases of P, edges of r0), every phase settled; at its ready time t0 the
pin makes its edge, a linear 0-100 % ramp of Tr; the run lasts t0 + Tr + SETTLE_PHASES x P.

Two copies of the cell in one circuit, each with its own input sources driven by the same slot
tables (the job's PWL vector is altered into both), so each copy's pin charge is measured alone:
  * FREE: every output loads LOAD_F = 4 fF. A tri-state output also has R_PULL
    (recapo.cell.truth_seq.r_pull(corner)["ohm"]) to the rail opposite the level it drives with the
    job's pre-edge data (ebufn_4: opposite A's pre-edge level), so a high-Z output has a defined
    level (DC and transient) and the disable edge moves it (driven level -> pulled rail).
  * HELD: every output an ideal source at the level the free copy's output has just before the
    edge. That level comes from a first tran of the same job that stops at t0 (same sources, same
    initial op); the held sources are set to it with `alter`, then the full tran runs. The held
    outputs sit at that level during the whole sequence: no output of these cells feeds back into
    the cell, so a held output does not change the held copy's state. The free copy's level at t0
    in the full tran must equal the first tran's to START_TOL x Vdd (checked).
Body pins: VPB = VPWR = Vdd, VNB = VGND = 0.

Integration window (per job, the SAME for both copies):
    [t0, max(t0 + Tr, t80 of the latest moving free output)]
an output's swing is its own: its level just before the edge (yf, at t0) to its level at the end of
the run (yt); it moves if |yt - yf| >= SW_FRAC x Vdd; t80 is the first time after t0 at which it
reaches yf + 0.8 (yt - yf). A moving output must have settled: it moves by at most DONE_FRAC of its
swing over the second half of the post-ramp run (|yt - y(tq)|, tq = t0 + Tr + SETTLE_PHASES x P / 2),
else SimError naming the deck. Where the cell is functional (its truth record), the kit Verilog
simulated over the job's steps (recapo.cell.verilog.Module.simulate; a tri-state's z is the pulled
rail) gives every output's level before and after the edge: the measured yf and yt must be those
logic levels (recapo.cell.truth.levels) and an output moves exactly where the Verilog says it
toggles, else SimError. Where it is not functional (tt_025C_0v20 for all four cells) the jobs are
measured anyway: an edge that moves no output is integrated over the ramp alone.

Charge (per job and copy): each input source's current is copied by a current-controlled current
source (gain 1) into an integrating capacitor (CQ = 1 fF, with RQ_K x the longest run as its time
constant for a DC path); the charge is -(v at the window's end - v at its start) x CQ. The simulator
integrates that capacitor with the same companion model as the transistors' charges, so the result
equals the change of the pin transistors' gate charge at the simulated time points. Measured
reason: `meas ... integ` of the sampled source current (decks/pin_charge.sp's way) moved by up to
0.27 % when the time step was halved (sdfxtp_1 D at 1.8 V; a current that jumps at the ramp's
start and bends as internal nodes switch, integrated by the trapezoid rule between samples), while
the node voltages at the window's ends agreed to 0.1 mV; the integrator moves by < 0.01 % there.

Time scale (per cell and corner, timing()): Tr = the cell's slowest 50 % delay at 4 fF (the
recapo.liberty.seq_table ladder) where the cell works, TR_K x t_p(inv_1 at the corner) where it
does not; phases P = PHASE_K x t_p and sequence edges r0 = RAMP0_K x t_p, t_p = t_p(inv_1 at the
corner) (recapo.cell.speed.slowdown). Largest time step Tr / TMAX_DIV = Tr / 10 over the whole run. The
combinational bench's Tr / 5 failed the step study here (halving it must move no free or held charge
of any pin, state and edge by more than 0.1 %): CLK falling moved by up to 0.16 % (dfxtp_1 at
ff_n40C_1v95: the slave's floating stack nodes a_1017_47h / a_975_413h keep a charge from the storing
clock pulse that Tr / 5 resolves differently, by up to 1 V; sdfxtp_1 / dfxtp_1 at 0.2 V: the clock
phases are still moving when the window closes). Tr / 10 against Tr / 20: at most 0.045 % over all
four cells and corners (tests/test_pin_charge_seq.py re-runs it). Each tran must reach its final
time (ran_to; ngspice can stop a tran early without a message). Tolerances: reltol
1e-4 and chgtol 1e-18 C as decks/pin_charge.sp; abstol = min(1e-16 A, ABSTOL_REL x 1 fF x Vdd / Tr),
the solver's current tolerance small against the pin's own current: at 0.2 V (Tr = 12.6 ms, ~2e-14 A
into a 1 fF pin) 1e-16 A moved the charges by up to 2 % between Tr / 5 and Tr / 10.

Gate part, independent estimates (gate_estimate; decks/parts/pcs_gate_ss.sp): the pin's own
transistors alone, every terminal forced to the held run's window-start and window-end node
voltages (body pins included; no transient, no DC solution of the cell): "charge" = the change of
BSIM4's gate charge (intrinsic qg plus overlap charges), "small_signal" = the line integral of
BSIM4's small-signal gate row along the straight line between the two states. The held value must
lie within max(5 %, 0.1 fF) of each (recapo.pincap.predict.bound). The device-fit prediction of
recapo.pincap.predict is not used here: it takes the body at the source (Vbs = 0), and sdfxtp_1's D
stack nodes float beyond the rails (a_483_47h at -0.35 V, a_467_369h at 2.18 V with SCE = 1).

Capacitances (farads): C = (charge delivered into the pin over the window) / (pin's voltage change),
i.e. q / Vdd on the rise, -q / Vdd on the fall.
    free    what the driver sees (outputs free)          gate = held    miller = free - held
Signs are kept. Liberty: rise_capacitance / fall_capacitance = the largest free value over the states
that have that edge, capacitance = their mean; pins[P]["rise"] / ["fall"] are the values of the
state giving that worst case; every state's values are under "states" (side: the other inputs'
levels, plus "IQ" where the state has a stored value), the range over states under "spread".

Result: work/results/pincap/<cell>__<corner>__<netlist>.json (units F), the layout of
recapo.pincap.pin_charge (recapo.liberty.writer reads it unchanged);
`python -m recapo.pincap.pin_charge_seq [cells...] [--corners ...]` writes them for the tri-state,
latch and flop cells among the selected cells ($RECAPO_CELLS or the default set) at the selected
corners, and <reports>/pincap_seq.json (fF).
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import sys
import time

from .. import atomic
from ..cell import netlist as _netlist
from ..cell import sequence, sequential, speed, truth_seq
from ..cell.model import POWER, cell, selected_cells
from ..cell.truth import levels
from ..kit import DECKS, REPO, corner, reports_dir
from ..sim.runner import Deck, SimError, cards, make_deck, run_all
from . import pin_charge, predict
from .pin_charge import bias_nodes, load, result_path, write  # noqa: F401  (load: the same file layout)

LOAD_F = speed.LOAD_F
T80 = pin_charge.T80
SW_FRAC = speed.SW_FRAC
DONE_FRAC = speed.DONE_FRAC
END_FRACTION = 0.382     # of a largest step: where each tran ends, off the step grid (recapo.liberty.seq_table)
TMAX_DIV = 10            # largest step Tr / TMAX_DIV (the step study: Tr / 5 moved CLK's fall by 0.16 %)
TR_K = 6.0               # Tr = TR_K x t_p(inv_1) where the cell does not work (no delay of its own)
PHASE_K = 40.0           # phase P = PHASE_K x t_p
RAMP0_K = 2.0            # edges of the preparing sequence: RAMP0_K x t_p (near steps)
SETTLE_PHASES = 4        # run after the measured ramp: SETTLE_PHASES x P
START_TOL = 1e-3         # free output at t0: full tran vs the first tran, x Vdd
HELD_TOL = 1e-6          # held output vs its source value, V
CQ = 1e-15               # F, the charge integrators (v(nq) in volts ~ charge in fC)
RQ_K = 1e4               # Rq x Cq = RQ_K x the longest run of the deck
ABSTOL_MAX = 1e-16       # A, as decks/pin_charge.sp
ABSTOL_REL = 1e-4        # x the current a 1 fF pin draws on the ramp (1 fF x Vdd / Tr)
V_OFFSET = 10.0          # V, added to the gate deck's voltage tables (compose reads "a -b" as a - b)
N_SEG_SS = 24            # gate-part estimate: midpoints on the straight line start -> end
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_025C_0v20"]
REPORT = REPO / "reports" / "pincap_seq.json"
WINDOW = "[input ramp start, max(input ramp end, t80 of the latest moving free output)]"
fF = 1e15


# --- time scale --------------------------------------------------------------------------------

def scale(tr: float, tp: float, deck: str, rule: str) -> dict:
    if not (tr > 0 and tp > 0):
        raise ValueError(f"time scale [{deck}]: Tr {tr} s, t_p {tp} s must be positive")
    P = PHASE_K * tp
    return {"tr_s": tr, "t_p_s": tp, "phase_s": P, "ramp0_s": RAMP0_K * tp, "settle_s": SETTLE_PHASES * P,
            "probe_deck": deck, "rule": rule}


def timing(c, corner_name: str, source="schematic") -> dict:
    """{"tr_s", "t_p_s", "phase_s", "ramp0_s", "settle_s", "probe_deck", "rule"} of (cell, corner).
    Tr: where the cell works, its own slowest 50 % delay at 4 fF (recapo.liberty.seq_table.time_scale,
    the input slews about as slowly as the cell switches, as pin_charge's probe rule); where it does
    not (no delay to measure), TR_K x t_p(inv_1 at the corner). The phases of the preparing sequence
    scale with t_p(inv_1) either way (they only need to settle)."""
    sd = speed.slowdown(corner_name)
    tp = sd["t_p_s"]
    if c.functional(corner_name, source):
        from ..liberty import seq_table
        ts = seq_table.time_scale(c, corner_name, source)
        return scale(ts["delay50_s"], tp, ts["deck"], f"Tr = the cell's slowest delay at 4 fF (seq_table ladder), "
                                                         f"P = {PHASE_K:g} x t_p(inv_1)")
    return scale(TR_K * tp, tp, sd["decks"][0], f"not functional: Tr = {TR_K:g} x t_p(inv_1), P = {PHASE_K:g} x t_p(inv_1)")


def abstol(vdd: float, tr: float) -> float:
    """ngspice abstol (A): at most ABSTOL_MAX, and ABSTOL_REL of the current a 1 fF pin draws on the
    ramp (1 fF x Vdd / Tr): at 0.2 V that current is ~2e-14 A and 1e-16 A moved charges by 2 %."""
    return min(ABSTOL_MAX, ABSTOL_REL * 1e-15 * vdd / tr)


def _codes(pins: list[str]):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def _clock(c) -> str | None:
    return sequential.storage(c).clock if c.kind in ("flop", "latch") else None


def stored_values(c, pre: dict[str, int]) -> list[int | None]:
    """The stored values a state takes with the inputs at `pre` (the pre-edge code): both for a flop
    and for a closed latch; none (the code sets the state) for an open latch and a cell without
    storage."""
    k = c.kind
    if k == "flop" or (k == "latch" and pre[_clock(c)] == 0):
        return [0, 1]
    return [None]


def pull_levels(c, pre: dict[str, int]) -> dict[str, int]:
    """Tri-state outputs: the rail of R_PULL, opposite the level the output drives with the pre-edge
    data (the enable forced on)."""
    if c.kind != "tristate":
        return {}
    t = sequential.tristate(c)
    on = c.verilog.evaluate({**pre, t.enable: 1 - t.off_level})
    out = {}
    for o in c.outputs:
        if on[o] not in "01":
            raise ValueError(f"{c.name}: {o} = {on[o]} when enabled at {pre}")
        out[o] = 1 - int(on[o])
    return out


def expected(c, steps: list[dict[str, int]], pull: dict[str, int]) -> list[dict[str, int | None]]:
    """Every output's logic level after each step per the kit Verilog (z -> the pulled rail;
    x -> None)."""
    out = []
    for s in c.verilog.simulate(steps):
        row = {}
        for o in c.outputs:
            v = s[o]
            row[o] = int(v) if v in "01" else (pull[o] if v == "z" and o in pull else None)
        out.append(row)
    return out


def jobs(c, tim: dict) -> list[dict]:
    """Every input pin x state x edge (pin in input order, other-input code in code order, stored
    value 0 before 1, rise before fall), each with its sequence.Job and the Verilog's expectation."""
    c = cell(c)
    tr, P, r0, settle = tim["tr_s"], tim["phase_s"], tim["ramp0_s"], tim["settle_s"]
    tmax = tr / TMAX_DIV
    clk = _clock(c)
    out = []
    for pin in c.inputs:
        others = [p for p in c.inputs if p != pin]
        for code in _codes(others):
            for stored in (0, 1, None):
                for edge in ("rise", "fall"):
                    lo = 0 if edge == "rise" else 1
                    pre = {p: (lo if p == pin else code[p]) for p in c.inputs}
                    if stored not in stored_values(c, pre):
                        continue
                    clock = pre[clk] if clk else None
                    start, edges, t0 = sequence.prepare(c, pre, stored, clock, P, r0)
                    edges = edges + [sequence.Edge(pin, t0, tr, 1 - lo)]
                    # both trans end off the grid of largest steps (seq_table.END_FRACTION says why)
                    tstop = t0 + tr + (math.ceil(settle / tmax - 1e-9) + END_FRACTION) * tmax
                    job = sequence.Job(start=start, edges=edges, tstop=tstop)
                    job.check(list(c.inputs))
                    steps = [dict(start)] + [{e.pin: e.level} for e in sorted(edges, key=lambda e: e.t)]
                    pull = pull_levels(c, pre)
                    exp = expected(c, steps, pull)
                    if stored is not None and exp[-2][sequential.storage(c).output] != stored:
                        raise ValueError(f"{c.name}: the sequence of {pin} {edge} {code} leaves "
                                         f"{exp[-2]} per the Verilog, not the stored {stored}")
                    side = dict(code) | ({sequential.STATE: stored} if stored is not None else {})
                    out.append({"pin": pin, "side": side, "in_edge": edge, "stored": stored, "pre": pre,
                                "job": job, "t0": t0, "tpre": t0 - (1 - END_FRACTION) * tmax,
                                "tq": t0 + tr + 0.5 * settle, "pull": pull,
                                "steps": steps, "expect": {o: (exp[-2][o], exp[-1][o]) for o in c.outputs}})
    return out


# --- deck --------------------------------------------------------------------------------------

def _vec(xs) -> str:
    # a trailing pad value: ngspice makes a one-value `compose` a scalar, which cannot be indexed
    return " ".join([f"{x:.9g}" for x in xs] + ["0"])


def compose_cards(tabs: list[dict]) -> str:
    """`compose` cards of tables whose values are all >= 0: ngspice's compose reads "1 -1" as the one
    value 0 (an expression), which would silently shift every later value of the table."""
    for t in tabs:
        bad = [v for v in t["values"].split() if float(v) < 0]
        if bad:
            raise ValueError(f"table {t['name']}: negative values {bad[:3]} (compose would merge them)")
    return cards("compose", tabs)


def _pwl(pins: list[str], ns: int) -> str:
    """Per input: build the job's PWL vector from its slot tables, alter it into both copies."""
    out = []
    for p in pins:
        q = p.lower()
        out.append(cards("seq_pwl_begin", [{"pin": q, "npw": 2 + 4 * ns}]))
        out.append(cards("seq_pwl_slot", [{"pin": q, "s": s, "it": 2 + 4 * s, "ib": 3 + 4 * s,
                                           "ie": 4 + 4 * s, "ia": 5 + 4 * s, "iprev": 1 + 4 * s}
                                          for s in range(ns)]))
        out.append(cards("pcs_pwl_end", [{"pin": q}]))
    return "\n".join(out)


def pin_charge_seq_deck(c, corner_name: str, source="schematic", tim: dict | None = None,
                        tmax_div: float = TMAX_DIV) -> tuple[Deck, list[dict]]:
    """The one pin-charge deck of a tri-state, latch or flop cell at a corner, and its jobs."""
    c = cell(c)
    if c.kind == "combinational":
        raise ValueError(f"{c.name} is combinational: recapo.pincap.pin_charge measures it")
    tim = tim or timing(c, corner_name, source)
    js = jobs(c, tim)
    nl = c.netlist(source)
    pins = list(c.inputs)
    ins = [p.lower() for p in pins]
    outs = [o.lower() for o in c.outputs]
    sj = [j["job"] for j in js]
    tabs = sequence.tables(sj, pins)
    tabs += [{"name": "pc_te", "values": _vec([j["t0"] for j in js])},
             {"name": "pc_tp", "values": _vec([j["tpre"] for j in js])},
             {"name": "pc_tl", "values": _vec([j["job"].tstop for j in js])},
             {"name": "pc_tq", "values": _vec([j["tq"] for j in js])}]
    tabs += [{"name": f"pc_sel_{p.lower()}", "values": _vec([int(j["pin"] == p) for j in js])} for p in pins]
    tri = c.kind == "tristate"
    if tri:
        tabs += [{"name": f"pc_pl_{o.lower()}", "values": _vec([j["pull"][o] for j in js])} for o in c.outputs]
    rp = truth_seq.r_pull(corner_name)["ohm"] if tri else None
    rq = RQ_K * max(j["job"].tstop for j in js) / CQ
    nodes = bias_nodes(c, nl)
    bias = [{"path": path, "label": f"b{copy}_{k.lower()}"} for k, fp, hp in nodes
            for copy, path in (("f", fp), ("h", hp))]
    d = make_deck(
        f"pin_charge_seq/{c.name}/{corner_name}/{_netlist.source_name(source)}", "pin_charge_seq", corner_name,
        cell=c.name, kind=c.kind, netlist_name=_netlist.source_name(source), netlist=nl.deck_text, njobs=len(js),
        ports_free=c.instance_nodes(inp="nfi_", out="nfo_"), ports_held=c.instance_nodes(inp="nhi_", out="nho_"),
        cload=LOAD_F, tr=tim["tr_s"], tmax=tim["tr_s"] / tmax_div, tmax_div=f"{tmax_div:g}", sw_frac=SW_FRAC, cq=CQ,
        rq=f"{rq:.3g}",
        integrators=cards("pcs_integ", [{"x": x, "pin": p, "cq": CQ, "rq": f"{rq:.3g}"} for p in ins for x in "fh"]),
        abstol=f"{abstol(corner(corner_name).vdd, tim['tr_s']):.3g}",
        done_pre=cards("pcs_done", [{"var": "tpre"}]), done_full=cards("pcs_done", [{"var": "tfin"}]),
        pull_note=(f" and {rp:g} Ohm to the rail pc_pl_o[k] (R_PULL)" if tri else ""),
        out_meas=" ".join(f"{v}_{o}" for o in outs for v in ("sw", "yf", "yt", "yq")),
        bias_meas=" ".join(f"{b['label']}_{e}" for b in bias for e in ("s", "e")),
        input_sources=cards("vpwl0", [{"name": f"{x}_{p}", "node": f"{x}_{p}"} for x in ("nfi", "nhi") for p in ins]),
        loads=cards("cap", [{"name": f"nfo_{o}", "node": f"nfo_{o}", "value": LOAD_F} for o in outs]),
        pulls=cards("pull", [{"name": o, "node": f"nfo_{o}", "rpull": f"{rp:g}"} for o in outs]) if tri else "",
        held_sources=cards("vdc", [{"name": f"nho_{o}", "node": f"nho_{o}", "value": 0} for o in outs]),
        job_tables=compose_cards(tabs),
        out_init=cards("let", [{"name": f"{v}_{o}", "value": 0} for o in outs for v in ("yf", "yt", "yq", "sw")]),
        set_inputs=_pwl(pins, sequence.n_slots(sj, pins)),
        set_pulls=cards("pcs_set_pull", [{"out": o} for o in outs]) if tri else "",
        read_pre=cards("pcs_read", [{"out": o, "var": "yf"} for o in outs]),
        hold_outputs=cards("pincap_hold", [{"out": o} for o in outs]),
        read_end=cards("pcs_read", [{"out": o, "var": "yt"} for o in outs]),
        window=cards("pcs_window", [{"out": o, "t80_frac": T80, "sw_frac": SW_FRAC} for o in outs]),
        select_pin=cards("pcs_select", [{"pin": p} for p in ins]),
        print_outputs=cards("pcs_print", [{"out": o} for o in outs]),
        bias=cards("pincap_bias", bias))
    return d, js


# --- checks (each a gate with its limit; tests/test_pin_charge_seq.py tries both sides) ---------

def moves(yf: float, yt: float, vdd: float) -> bool:
    return abs(yt - yf) >= SW_FRAC * vdd


def settled(yf: float, yt: float, yq: float) -> bool:
    """A moving output moved at most DONE_FRAC of its swing over the second half of the run."""
    return abs(yt - yq) <= DONE_FRAC * abs(yt - yf)


def same_start(y_first: float, y_full: float, vdd: float) -> bool:
    """The free output at t0 in the full tran is the level the first tran gave the held source."""
    return abs(y_full - y_first) <= START_TOL * vdd


def ran_to(t_end: float, t_want: float, tmax: float) -> bool:
    """A tran reached its final time (within half a largest step): ngspice can stop a tran early
    without an error message."""
    return t_end >= t_want - 0.5 * tmax


def check_job(d: Deck, j: dict, k: int, out: dict, vdd: float, functional: bool,
              runs: tuple[float, float] | None = None, tmax: float = 0.0) -> None:
    """out: {o: {"yf", "yt", "yq", "sw", "y0" (free at t0, full tran), "h0", "h1" (held at t0, tw)}};
    runs: the last time points of the first and the full tran."""
    where = f"job {k} ({j['pin']} {j['in_edge']}, state {j['side']})"
    if runs is not None:
        for what, t_end, t_want in (("first", runs[0], j["tpre"]), ("full", runs[1], j["job"].tstop)):
            if not ran_to(t_end, t_want, tmax):
                raise SimError(d, f"{where}: the {what} tran stopped at {t_end:.6g} s, before {t_want:.6g} s")
    for o, y in out.items():
        mv = moves(y["yf"], y["yt"], vdd)
        if mv != (y["sw"] > 0.5):
            raise SimError(d, f"{where}: {o} moves by the deck but not by {SW_FRAC} x Vdd here (or the reverse): "
                              f"{y['yf']:.6g} -> {y['yt']:.6g} V")
        if not same_start(y["yf"], y["y0"], vdd):
            raise SimError(d, f"{where}: free {o} at the edge is {y['y0']:.6g} V in the full run, {y['yf']:.6g} V in "
                              f"the first (held source): more than {START_TOL} x Vdd apart")
        for h in (y["h0"], y["h1"]):
            if abs(h - y["yf"]) > HELD_TOL:
                raise SimError(d, f"{where}: held {o} = {h:.6g} V, not its source {y['yf']:.6g} V")
        if mv and not settled(y["yf"], y["yt"], y["yq"]):
            raise SimError(d, f"{where}: free output {o} did not settle: {y['yq']:.6g} V -> {y['yt']:.6g} V over the "
                              f"last half of the run, more than {DONE_FRAC} of its swing {y['yf']:.6g} -> {y['yt']:.6g} V")
        if functional:
            b, a = j["expect"][o]
            if b is None or a is None:
                raise SimError(d, f"{where}: the Verilog gives no level for {o} ({b} -> {a})")
            got = tuple(levels([y["yf"], y["yt"]], vdd))
            if got != (b, a) or mv != (b != a):
                raise SimError(d, f"{where}: {o} goes {y['yf']:.4g} -> {y['yt']:.4g} V (levels {got}, "
                                  f"{'moves' if mv else 'still'}), the kit Verilog says {b} -> {a}")


# --- result ------------------------------------------------------------------------------------

def parse(c, deck: Deck, res: dict, js: list[dict], corner_name: str, source, tim: dict,
          tmax_div: float = TMAX_DIV) -> dict:
    c = cell(c)
    m = res["meas"]
    n = len(js)
    if [int(round(x)) for x in m["job"]] != list(range(n)):
        raise SimError(deck, f"expected {n} jobs in order, got {len(m['job'])}")
    for key, v in m.items():
        if len(v) != n:
            raise SimError(deck, f"{key}: {len(v)} values for {n} jobs")
    vdd = corner(corner_name).vdd
    functional = c.functional(corner_name, source)
    nodes = bias_nodes(c, c.netlist(source))
    per: dict[str, dict] = {p: {} for p in c.inputs}
    for k, j in enumerate(js):
        ol = {o: o.lower() for o in c.outputs}
        ys = {o: {"yf": m[f"yf_{q}"][k], "yt": m[f"yt_{q}"][k], "yq": m[f"yq_{q}"][k], "sw": m[f"sw_{q}"][k],
                  "y0": m[f"bf_{q}_s"][k], "h0": m[f"bh_{q}_s"][k], "h1": m[f"bh_{q}_e"][k]} for o, q in ol.items()}
        check_job(deck, j, k, ys, vdd, functional, (m["tpre"][k], m["tfin"][k]), tim["tr_s"] / tmax_div)
        dv = vdd if j["in_edge"] == "rise" else -vdd
        cf, ch = m["qf"][k] / dv, m["qh"][k] / dv
        rec = {"free": cf, "held": ch, "gate": ch, "miller": cf - ch, "window_s": [j["t0"], m["tw"][k]],
               "outputs": {o: {"moves": moves(y["yf"], y["yt"], vdd), "from_V": y["yf"], "to_V": y["yt"],
                               "settle_V": y["yq"], "expect": list(j["expect"][o])} for o, y in ys.items()},
               "bias": {mode: {e: {key: m[f"b{mode[0]}_{key.lower()}_{e[0]}"][k] for key, _, _ in nodes}
                               for e in ("start", "end")} for mode in ("held", "free")}}
        if j["pull"]:
            rec["pull"] = j["pull"]
        skey = json.dumps(j["side"], sort_keys=True)
        per[j["pin"]].setdefault(skey, {"side": j["side"]})[j["in_edge"]] = rec
    out = {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source), "kind": c.kind,
           "units": "F", "load_F": LOAD_F, "vdd_V": vdd, "functional": functional,
           "tr_s": tim["tr_s"], "phase_s": tim["phase_s"], "t_p_s": tim["t_p_s"], "ramp0_s": tim["ramp0_s"],
           "settle_s": tim["settle_s"], "tmax_s": tim["tr_s"] / tmax_div,
           "tstop_s": max(j["job"].tstop for j in js), "time_rule": tim["rule"],
           "window": WINDOW, "deck": deck.hash[:12], "probe_deck": tim["probe_deck"], "pins": {}}
    if c.kind == "tristate":
        out["r_pull_ohm"] = truth_seq.r_pull(corner_name)["ohm"]
        out["pull"] = "free copy: R_PULL from each output to the rail opposite the level it drives with the pre-edge data"
    for p in c.inputs:
        states = list(per[p].values())
        pin = {"states": states}
        for e in ("rise", "fall"):
            have = [s for s in states if e in s]
            w = max(have, key=lambda s: s[e]["free"])
            pin[e] = {x: w[e][x] for x in ("free", "held", "gate", "miller", "window_s")} | \
                {"side": w["side"], "deck": deck.hash[:12]}
            pin[f"{e}_capacitance"] = w[e]["free"]
        pin["capacitance"] = 0.5 * (pin["rise_capacitance"] + pin["fall_capacitance"])
        pin["spread"] = {e: {"min": min(s[e]["free"] for s in states if e in s),
                             "max": max(s[e]["free"] for s in states if e in s),
                             "states": sum(e in s for s in states)} for e in ("rise", "fall")}
        out["pins"][p] = pin
    return out


def measure_all(pairs, source="schematic", tim: dict | None = None, tmax_div: float = TMAX_DIV) -> list[dict]:
    """Results for many (cell, corner) pairs, every deck in one run_all. tim: one timing() dict for
    every pair instead of each pair's own."""
    pairs = [(cell(c), k) for c, k in pairs]
    if tim is None:
        # timing() asks each cell whether it works and, where it does, for its ladder: both in one
        # batch each (cached by deck hash) instead of one deck at a time
        from ..cell import truth
        from ..liberty import seq_table
        truth.prefetch(pairs, source)
        seq_table.ladder_all([(c, k) for c, k in pairs if c.functional(k, source)], source)
    tims = [tim or timing(c, k, source) for c, k in pairs]
    built = [(c, k, t, *pin_charge_seq_deck(c, k, source, t, tmax_div)) for (c, k), t in zip(pairs, tims)]
    results = run_all([b[3] for b in built])
    return [parse(c, d, r, js, k, source, t, tmax_div) for (c, k, t, d, js), r in zip(built, results)]


def measure(c, corner_name: str = "tt_025C_1v80", source="schematic", tim: dict | None = None) -> dict:
    return measure_all([(c, corner_name)], source, tim)[0]


def ensure(c, corner_name: str, source="schematic") -> dict:
    """The stored result if it belongs to today's deck, else a run (written)."""
    c = cell(c)
    p = result_path(c, corner_name, _netlist.source_name(source))
    if p.is_file():
        r = json.loads(p.read_text())
        if r.get("deck") == pin_charge_seq_deck(c, corner_name, source)[0].hash[:12]:
            return r
    r = measure(c, corner_name, source)
    write(r)
    return r


# --- independent estimates of the gate part ----------------------------------------------------
# The held (gate) part is the charge the pin's source delivers into the gates of the pin's own
# transistors: by charge conservation at the pin node, the change of their total gate charge between
# the held run's window-start and window-end node voltages. Two estimates of it that use neither the
# transient nor its current integration (decks/parts/pcs_gate_ss.sp: the cell's input-gated
# transistors alone, every terminal forced by an ideal source, body pins included, one op per row):
#   * "charge": BSIM4's gate charge at the two end states, Qg = qg + cgso (Vg - Vs) + cgdo (Vg - Vd)
#     + cgbo (Vg - Vb) (qg intrinsic; the overlaps as recapo.device.cv_lut), summed over the pin's
#     transistors, end minus start;
#   * "small_signal": the line integral of BSIM4's small-signal gate row (cgg, cgd, cgs, cgb plus
#     the overlaps) along the straight line from start to end, N_SEG_SS midpoints. BSIM4's op
#     capacitances are not exactly the derivatives of its charges where drain current flows (up to
#     3.5 % for pfet_01v8_hvt, recapo.device.cv_lut), so this one carries that bias.
# Both are compared with the held value: |held - estimate| <= max(5 %, 0.1 fF)
# (recapo.pincap.predict.bound) for every pin, state and edge.

def _pin_devices(c, source="schematic"):
    return [d for d in c.netlist(source).devices if d.g in c.inputs]


def _net(n: str) -> str:
    return n.replace("#", "h")


def _node_volts(net: str, bias: dict, side: dict, pin: str, vg: float, vdd: float) -> float:
    n = _net(net)
    if n == pin:
        return vg
    if n in POWER:
        return vdd if POWER[n] == "vdd" else 0.0
    if n in side:
        return vdd * side[n]
    if n not in bias:
        raise KeyError(f"node {net} has no recorded voltage (bias keys {sorted(bias)})")
    return bias[n]


def _cases(res: dict) -> list[tuple[str, dict, str]]:
    """(pin, state, edge) of a result, in its order."""
    return [(p, st, e) for p, v in res["pins"].items() for st in v["states"] for e in ("rise", "fall") if e in st]


def _rows(c, res: dict, nseg: int, source="schematic") -> tuple[list[str], list[dict]]:
    """Nets (deck-safe names) and, per case, nseg + 2 rows of every net's voltage: the window's start,
    its end, then the segment midpoints (each with the segment's step per net under "_d"; the deck
    computes the same points from the start and end tables)."""
    vdd = res["vdd_V"]
    devs = _pin_devices(c, source)
    nets = sorted({_net(n) for d in devs for n in (d.d, d.g, d.s, d.b)})
    rows = []
    for pin, st, e in _cases(res):
        side = {k: v for k, v in st["side"].items() if k != sequential.STATE}
        b = st[e]["bias"]["held"]
        vg0, vg1 = (0.0, vdd) if e == "rise" else (vdd, 0.0)
        a = {n: _node_volts(n, b["start"], side, pin, vg0, vdd) for n in nets}
        z = {n: _node_volts(n, b["end"], side, pin, vg1, vdd) for n in nets}
        step = {n: (z[n] - a[n]) / nseg for n in nets}
        rows += [a, z] + [{n: a[n] + (m + 0.5) / nseg * (z[n] - a[n]) for n in nets} | {"_d": step}
                          for m in range(nseg)]
    return nets, rows


def gate_estimate_deck(c, res: dict, source="schematic", nseg: int = N_SEG_SS) -> tuple[Deck, list[dict]]:
    """decks/parts/pcs_gate_ss.sp for a pin-charge result (its rows: _rows)."""
    c = cell(c)
    devs = _pin_devices(c, source)
    nets, rows = _rows(c, res, nseg, source)
    dn = lambda d: d.name.lower()
    caps = [(dn(d), x, q) for d in devs for x, q in (("g", "cgg"), ("d", "cgd"), ("s", "cgs"), ("b", "cgb"),
                                                    ("q", "qg"))]
    ovs = [(dn(d), x, q) for d in devs for x, q in (("s", "cgso"), ("d", "cgdo"), ("b", "cgbo"))]
    model = {dn(d): d.model for d in devs}
    low = lambda n: n.lower()
    d = make_deck(
        f"pin_charge_seq_gate/{c.name}/{res['corner']}/{res['netlist']}", str(DECKS / "parts" / "pcs_gate_ss.sp"),
        res["corner"], cell=c.name, netlist_name=res["netlist"], ndev=len(devs), nseg=nseg, nper=nseg + 2,
        ncases=len(rows) // (nseg + 2), pincap_deck=res["deck"],
        cap_meas=" ".join(f"c_{k}_{x}" for k, x, _ in caps), ov_meas=" ".join(f"ov_{k}_{x}" for k, x, _ in ovs),
        sources=cards("vdc", [{"name": f"q_{low(n)}", "node": f"n_{low(n)}", "value": 0} for n in nets]),
        devices=cards("pcs_ss_device", [{"dev": d.name, "d": low(_net(d.d)), "g": low(_net(d.g)), "s": low(_net(d.s)),
                                         "b": low(_net(d.b)), "model": d.model, "w": f"{d.w:g}", "l": f"{d.l:g}"}
                                        for d in devs]),
        # stored + V_OFFSET: `compose` reads "1.8 -0.3" as one value, 1.5 (an expression)
        voff=V_OFFSET,
        tables=compose_cards([{"name": f"p{x}_{low(n)}", "values": _vec([r[n] + V_OFFSET for r in rows[k::nseg + 2]])}
                              for n in nets for x, k in (("a", 0), ("z", 1))]),
        print_overlaps=cards("pcs_ss_cap", [{"dev": k, "model": model[k], "q": q, "label": f"ov_{k}_{x}"}
                                            for k, x, q in ovs]),
        set_nodes=cards("pcs_ss_node", [{"node": low(n), "voff": V_OFFSET} for n in nets]),
        print_caps=cards("pcs_ss_cap", [{"dev": k, "model": model[k], "q": q, "label": f"c_{k}_{x}"}
                                        for k, x, q in caps]))
    return d, rows


def _terms(dev):
    return _net(dev.d), _net(dev.g), _net(dev.s), _net(dev.b)


def gate_charge_state(dev, qg: float, ov: dict, v: dict) -> float:
    """Total gate charge (C) of one transistor at node voltages v: BSIM4's intrinsic qg (which
    ngspice prints in the n-equivalent frame: the physical charge of a pfet is -qg, as
    recapo.device.cv_lut reads it) plus the overlap charges of its terminals."""
    d, g, s, b = _terms(dev)
    q = qg if dev.polarity == "n" else -qg
    return q + ov["s"] * (v[g] - v[s]) + ov["d"] * (v[g] - v[d]) + ov["b"] * (v[g] - v[b])


def gate_charge_ss(dev, caps: dict, ov: dict, v: dict, dv: dict) -> float:
    """dQg (C) of one transistor over one segment: BSIM4's small-signal gate row at the segment's
    midpoint v times the terminal steps dv. cgd/cgs come in the device's own orientation (source =
    the lower channel end of an nfet, the higher of a pfet; the terminal named source when the two
    are equal: ngspice's mode), so they are mapped back to the terminals; the overlaps belong to the
    terminals as named."""
    d, g, s, b = _terms(dev)
    normal = (v[d] >= v[s]) if dev.polarity == "n" else (v[s] >= v[d])
    src, drn = (s, d) if normal else (d, s)
    dq = caps["g"] * dv[g] + caps["s"] * dv[src] + caps["d"] * dv[drn] + caps["b"] * dv[b]
    return dq + ov["s"] * (dv[g] - dv[s]) + ov["d"] * (dv[g] - dv[d]) + ov["b"] * (dv[g] - dv[b])


def gate_estimate(c, res: dict, source="schematic", nseg: int = N_SEG_SS) -> dict:
    """{"deck", "nseg", "pins": {pin: [{"side", "edge", "held", "charge", "small_signal", "bound_charge",
    "bound_small_signal", "within_charge", "within_small_signal"}]}} (farads; bounds: predict.bound)."""
    c = cell(c)
    d, rows = gate_estimate_deck(c, res, source, nseg)
    m = run_all([d], quiet=True)[0]["meas"]
    if [int(round(x)) for x in m["row"]] != list(range(len(rows))):
        raise SimError(d, f"expected {len(rows)} rows in order")
    devs = _pin_devices(c, source)
    ov = {dv.name: {x: m[f"ov_{dv.name.lower()}_{x}"][0] for x in "sdb"} for dv in devs}
    val = lambda dv, x, r: m[f"c_{dv.name.lower()}_{x}"][r]
    vdd = res["vdd_V"]
    out: dict[str, list] = {p: [] for p in c.inputs}
    per = nseg + 2
    for i, (pin, st, e) in enumerate(_cases(res)):
        mine = [dv for dv in devs if dv.g == pin]
        r0 = i * per
        qc = sum(gate_charge_state(dv, val(dv, "q", r0 + 1), ov[dv.name], rows[r0 + 1])
                 - gate_charge_state(dv, val(dv, "q", r0), ov[dv.name], rows[r0]) for dv in mine)
        qs = sum(gate_charge_ss(dv, {x: val(dv, x, r) for x in "gdsb"}, ov[dv.name], rows[r], rows[r]["_d"])
                 for r in range(r0 + 2, r0 + per) for dv in mine)
        dv_ = vdd if e == "rise" else -vdd
        held = st[e]["held"]
        rec = {"side": st["side"], "edge": e, "held": held}
        for k, q in (("charge", qc), ("small_signal", qs)):
            rec[k] = q / dv_
            rec[f"bound_{k}"] = predict.bound(rec[k])
            rec[f"within_{k}"] = predict.within(held, rec[k])
        out[pin].append(rec)
    return {"deck": d.hash[:12], "nseg": nseg, "pins": out}


# --- step study --------------------------------------------------------------------------------

def step_change(a: dict, b: dict) -> dict:
    """The largest relative change of any free or held value between two results of the same cell
    and corner (e.g. Tr / TMAX_DIV and half of it). Both must hold the same pins, states and edges,
    every value a finite number and a's non-zero, else ValueError naming what differs: zip() would
    stop at the shorter list and a NaN never compares larger, so either read as no change."""
    where = f"{a['cell']} {a['corner']}"
    if set(a["pins"]) != set(b["pins"]) or not a["pins"]:
        raise ValueError(f"{where}: pins {sorted(a['pins'])} against {sorted(b['pins'])}")
    worst = {"rel": 0.0, "abs_F": 0.0, "where": None}
    for p, v in a["pins"].items():
        if len(v["states"]) != len(b["pins"][p]["states"]) or not v["states"]:
            raise ValueError(f"{where} {p}: {len(v['states'])} states against {len(b['pins'][p]['states'])}")
        for sa, sb in zip(v["states"], b["pins"][p]["states"]):
            if sa["side"] != sb["side"]:
                raise ValueError(f"{a['cell']} {p}: states differ between the two results")
            edges = [e for e in ("rise", "fall") if e in sa]
            if not edges or edges != [e for e in ("rise", "fall") if e in sb]:
                raise ValueError(f"{where} {p} {sa['side']}: edges {edges} against "
                                 f"{[e for e in ('rise', 'fall') if e in sb]}")
            for e in edges:
                for part in ("free", "held"):
                    x, y = sa[e][part], sb[e][part]
                    if not (isinstance(x, (int, float)) and isinstance(y, (int, float))
                            and math.isfinite(x) and math.isfinite(y) and x != 0):
                        raise ValueError(f"{where} {p} {sa['side']} {e} {part}: {x!r} against {y!r}")
                    d = abs(y - x)
                    worst["abs_F"] = max(worst["abs_F"], d)
                    if d / abs(x) > worst["rel"]:
                        worst.update(rel=d / abs(x), where=[p, sa["side"], e, part, x, y])
    return worst


def step_ok(rel: float, tol: float) -> bool:
    return rel <= tol


# --- report ------------------------------------------------------------------------------------

def summary(results: list[dict]) -> dict:
    out = pin_charge.summary(results)
    out["capacitance"] = ("Liberty worst case over the states (other inputs' code and the stored value IQ): "
                          "max free per edge; capacitance = their mean")
    out["gate"] = "held (every output an ideal source at the free copy's level just before the edge)"
    for r, s in zip(results, out["results"]):
        s.update(kind=r["kind"], functional=r["functional"], tmax_s=r["tmax_s"], time_rule=r["time_rule"])
        for p, v in r["pins"].items():
            s["pins"][p]["states"] = {e: v["spread"][e]["states"] for e in ("rise", "fall")}
    return out


def main(argv=None) -> int:
    from ..kit import selected_corners
    ap = argparse.ArgumentParser(description="pin charge of every input of tri-state, latch and flop cells")
    ap.add_argument("cells", nargs="*", help="cells (default: the tri-state, latch and flop cells of $RECAPO_CELLS "
                                             "or of the default set)")
    ap.add_argument("--corners", nargs="+", default=None)
    a = ap.parse_args(argv)
    cells = [c for c in ([cell(x) for x in a.cells] or selected_cells()) if c.kind != "combinational"]
    corners = a.corners or selected_corners()
    t0 = time.monotonic()
    results = measure_all([(c, k) for c in cells for k in corners])
    for r in results:
        write(r)
    atomic.write_json(reports_dir() / REPORT.name, summary(results))
    for r in results:
        for p, v in r["pins"].items():
            s = v["spread"]
            print(f"{r['cell'].removeprefix('sky130_fd_sc_hd__'):9s} {r['corner']:13s} [{r['deck']}] {p:5s} "
                  f"rise {s['rise']['min'] * fF:.4f}..{s['rise']['max'] * fF:.4f} "
                  f"fall {s['fall']['min'] * fF:.4f}..{s['fall']['max'] * fF:.4f} fF "
                  f"(gate {v['rise']['gate'] * fF:.4f}/{v['fall']['gate'] * fF:.4f}, "
                  f"miller {v['rise']['miller'] * fF:+.4f}/{v['fall']['miller'] * fF:+.4f})", file=sys.stderr)
    print(f"pin_charge_seq: {len(results)} results in {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
