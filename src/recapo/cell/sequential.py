"""What a tri-state, latch or flop cell stores and how it is clocked, read from the kit's Verilog,
and the Liberty arcs of the kinds a combinational table cannot give (docs/SEQUENTIAL.md).

    s = storage(cell("sdfxtp_1"))   # Storage(kind="flop", clock="CLK", data=("D", "SCD", "SCE"), ...)
    s.next_state                    # "(D&!SCE) | (SCD&SCE)" (minimal sum of products)
    s.scan                          # {"data": "D", "scan_in": "SCD", "scan_enable": "SCE"}
    t = tristate(cell("ebufn_4"))   # Tristate(output="Z", three_state="TE_B", ...)
    arcs(cell("dlxtp_1"))           # D->Q combinational, GATE->Q rising_edge, setup/hold, min_pulse_width

A state of a sequential arc is a dict of the side inputs' levels plus STATE (the value stored
before the edge); of a tri-state arc, the side inputs' levels. Everything here comes from the
kit's functional model (the sequential UDP's clock column and the logic feeding its data input);
the measured truth (recapo.cell.truth_seq) is checked against the same model.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

from ..kit import KitError
from . import logic

STATE = "IQ"      # the Liberty name of the stored value (ff/latch group "IQ", "IQ_N")
KINDS = ("combinational", "tristate", "latch", "flop")


@dataclass(frozen=True)
class Storage:
    kind: str                  # flop | latch
    clock: str                 # flop: clocked_on (rising edge); latch: enable (transparent at 1)
    data: tuple[str, ...]      # the other inputs, in input order
    bits: tuple[int, ...]      # next state per code of `data` (data[0] most significant)
    output: str                # the pin that shows the state (function "IQ")

    @property
    def next_state(self) -> str:
        return logic.function_of(list(self.bits), list(self.data))

    def next_of(self, values: dict[str, int]) -> int:
        return self.bits[logic.code_of(values, list(self.data))]

    @property
    def scan(self) -> dict[str, str] | None:
        """A scan mux: a select pin whose cofactors are two single data pins (data at 0, scan in
        at 1); None for a plain D input."""
        ins = list(self.data)
        for sel in ins:
            rest = [p for p in ins if p != sel]
            picks = {}
            for v in (0, 1):
                for p in rest:
                    if all(self.next_of({**dict(zip(rest, code)), sel: v}) == dict(zip(rest, code))[p]
                           for code in _codes(len(rest))):
                        picks[v] = p
            if len(picks) == 2 and picks[0] != picks[1]:
                return {"data": picks[0], "scan_in": picks[1], "scan_enable": sel}
        return None

    def sensitising(self, pin: str) -> list[dict[str, int]]:
        """Side codes of the other data pins under which `pin` changes the next state."""
        rest = [p for p in self.data if p != pin]
        out = []
        for code in _codes(len(rest)):
            side = dict(zip(rest, code))
            if self.next_of({**side, pin: 0}) != self.next_of({**side, pin: 1}):
                out.append(side)
        return out


@dataclass(frozen=True)
class Tristate:
    output: str
    enable: str                # the pin that releases the output
    off_level: int             # its level at which the output is high-Z
    three_state: str           # Liberty three_state expression (true when high-Z)


def _codes(n: int):
    return [tuple((c >> (n - 1 - k)) & 1 for k in range(n)) for c in range(2 ** n)]


def kind(c) -> str:
    m = c.verilog
    seq = m.sequential_instances
    if seq:
        if len(seq) > 1:
            raise KitError(f"{c.name}: {len(seq)} sequential primitives; one is supported")
        return "flop" if m.udps[seq[0][0]].edge_sensitive else "latch"
    if any(k in ("bufif0", "bufif1", "notif0", "notif1") for k, _ in m.instances):
        return "tristate"
    return "combinational"


def _clock_column(u) -> tuple[int, int]:
    """(column, active level) of a sequential UDP's clock: the column whose rising edge loads data
    (flop), or whose low level alone holds the state (latch: transparent at 1)."""
    n = len(u.inputs)
    for k in range(n):
        if u.edge_sensitive:
            loads = [r for r in u.rows if r[k] in ("(01)", "r", "p") and r[n + 1] in "01"
                     and all(not e.startswith("(") and e not in "rfpn*" for j, e in enumerate(r[:n]) if j != k)]
            if loads:
                return k, 1
        else:
            for v, active in (("0", 1), ("1", 0)):
                if any(r[k] == v and all(e == "?" for j, e in enumerate(r[:n]) if j != k) and r[n + 1] == "-"
                       for r in u.rows):
                    return k, active
    raise KitError(f"UDP {u.name}: no clock column found")


@functools.lru_cache(maxsize=None)
def _storage(name: str) -> Storage:
    from .model import cell
    c = cell(name)
    k = kind(c)
    if k not in ("flop", "latch"):
        raise KitError(f"{c.name} is {k}: it stores nothing")
    m = c.verilog
    udp_kind, conn = m.sequential_instances[0]
    u = m.udps[udp_kind]
    col, active = _clock_column(u)
    if active != 1:
        raise KitError(f"{c.name}: only clocks active high (flop: rising edge, latch: transparent at 1) are supported")
    clk = conn[1 + col]
    if clk not in c.inputs:
        raise KitError(f"{c.name}: the clock of {udp_kind} is net {clk}, not an input pin")
    data_col = [j for j in range(len(u.inputs)) if j != col]
    if len(data_col) != 1:
        raise KitError(f"{c.name}: {udp_kind} has {len(u.inputs)} inputs; a data and a clock input are supported")
    data_net = conn[1 + data_col[0]]
    data = tuple(p for p in c.inputs if p != clk)
    bits = []
    for code in _codes(len(data)):
        v = m.nets({**dict(zip(data, code)), clk: 0})[data_net]
        if v not in "01":
            raise KitError(f"{c.name}: next state is {v} at {dict(zip(data, code))}")
        bits.append(int(v))
    # the output pin that shows the state: it follows the state through buffers only
    outs = [o for o in c.outputs if all(m.nets({**{p: 0 for p in c.inputs}}, {conn[0]: s})[o] == s for s in "01")]
    if len(outs) != 1:
        raise KitError(f"{c.name}: {len(outs)} outputs show the stored value; one is supported")
    return Storage(k, clk, data, tuple(bits), outs[0])


def storage(c) -> Storage:
    return _storage(c.name)


@functools.lru_cache(maxsize=None)
def _tristate(name: str) -> Tristate:
    from .model import cell
    c = cell(name)
    if kind(c) != "tristate":
        raise KitError(f"{c.name} is no tri-state cell")
    if len(c.outputs) != 1:
        raise KitError(f"{c.name}: one tri-state output is supported")
    o = c.outputs[0]
    ins = list(c.inputs)
    z = [int(c.verilog.evaluate(logic.code_values(k, ins))[o] == "z") for k in range(2 ** len(ins))]
    for p in ins:
        for lvl in (0, 1):
            if all(z[k] == int(logic.code_values(k, ins)[p] == lvl) for k in range(len(z))):
                return Tristate(o, p, lvl, logic.function_of(z, ins))
    raise KitError(f"{c.name}: high-Z is not set by one input alone")


def tristate(c) -> Tristate:
    return _tristate(c.name)


# --- arcs of the kinds a combinational table cannot give --------------------------------------

def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def arcs(c) -> list[logic.Arc]:
    """Every Liberty timing group of a tri-state, latch or flop cell except the combinational ones
    (those come from the cell's code table, c.table().arcs()), in the order the writer puts them."""
    k = kind(c)
    out: list[logic.Arc] = []
    if k == "tristate":
        t = tristate(c)
        side = [p for p in c.inputs if p != t.enable]
        states = tuple(tuple(zip(side, code)) for code in _codes(len(side)))
        # TE_B (active low here) falling enables, rising disables: the senses as the kit writes them
        en_sense = "negative_unate" if t.off_level == 1 else "positive_unate"
        dis_sense = "positive_unate" if t.off_level == 1 else "negative_unate"
        out += [logic.Arc("three_state_enable", t.enable, t.output, en_sense, states),
                logic.Arc("three_state_disable", t.enable, t.output, dis_sense, states)]
        return out
    if k not in ("flop", "latch"):
        return out
    s = storage(c)
    # clock -> Q: every data code with the stored value the other way (Q moves at the edge)
    cq = tuple(tuple(zip(s.data, code)) + ((STATE, 1 - s.next_of(dict(zip(s.data, code)))),)
               for code in _codes(len(s.data)))
    out.append(logic.Arc("rising_edge", s.clock, s.output, "non_unate", cq))
    edge = "rising" if k == "flop" else "falling"      # the latch closes on GATE falling
    for p in s.data:
        st = tuple(tuple(side.items()) for side in s.sensitising(p))
        for check in ("setup", "hold"):
            out.append(logic.Arc(f"{check}_{edge}", s.clock, p, "", st))
    # min_pulse_width: the data that the pulse must store, each value
    mpw = tuple(tuple(zip(s.data, code)) for code in _codes(len(s.data)))
    out.append(logic.Arc("min_pulse_width", s.clock, s.clock, "", mpw))
    return out


def pulses(c) -> tuple[str, ...]:
    """The clock pulses min_pulse_width constrains: rise_constraint (high) and, for a flop,
    fall_constraint (low; a latch's low pulse has nothing to store)."""
    return ("rise", "fall") if kind(c) == "flop" else ("rise",)
