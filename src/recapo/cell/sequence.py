"""Clocked input sequences for the benches of tri-state, latch and flop cells.

A job is one `tran`: the inputs sit at `start` for the initial DC operating point, then each input
makes its own edges (start time, 0-100 % ramp, level after). A deck holds many jobs in one model
load; per input and slot s it gets `compose` tables (one value per job):
    st<s>_<pin>  edge start (s)      sr<s>_<pin>  ramp (s)      sl<s>_<pin>  level after (0/1)
    mv<s>_<pin>  how the edge moves with the deck's offset variable `off` (+1, -1 or 0)
and l0_<pin> (the start level). Every input gets the same number of slots; an input with fewer
edges is padded with edges that keep its level, placed after the job's end (a PWL may run past
tstop). decks/parts/seq_pwl_*.sp build each input's PWL from these tables inside the job loop
(index vector `k`), so no SPICE is written here.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..sim.runner import cards, compose_values


@dataclass(frozen=True)
class Edge:
    pin: str
    t: float            # ramp start, s
    ramp: float         # 0-100 %, s
    level: int          # level after the edge
    moves: int = 0      # the start time moves by moves x `off` (bisection); 0: fixed


@dataclass
class Job:
    start: dict[str, int]
    edges: list[Edge]
    tstop: float
    info: dict = field(default_factory=dict)

    def edges_of(self, pin: str) -> list[Edge]:
        return sorted((e for e in self.edges if e.pin == pin), key=lambda e: e.t)

    def check(self, pins: list[str]) -> None:
        if set(self.start) != set(pins):
            raise ValueError(f"job start levels {sorted(self.start)} are not the inputs {pins}")
        for p in pins:
            es = self.edges_of(p)
            for a, b in zip(es, es[1:]):
                if b.t < a.t + a.ramp:
                    raise ValueError(f"{p}: edge at {b.t:g} s starts inside the ramp of the edge at {a.t:g} s")


def levels_of(job: Job, t: float, pins: list[str]) -> dict[str, int]:
    """The input code in force at time t (edges completed by t)."""
    out = dict(job.start)
    for e in sorted(job.edges, key=lambda e: e.t):
        if e.t + e.ramp <= t:
            out[e.pin] = e.level
    return {p: out[p] for p in pins}


def n_slots(jobs: list[Job], pins: list[str]) -> int:
    return max(1, max(len(j.edges_of(p)) for j in jobs for p in pins))


def tables(jobs: list[Job], pins: list[str]) -> list[dict]:
    """`compose` rows (name, values) of the jobs' slots."""
    ns = n_slots(jobs, pins)
    rows = {}
    for j in jobs:
        j.check(pins)
        for p in pins:
            q = p.lower()
            es = j.edges_of(p)
            lvl = j.start[p] if not es else es[-1].level
            t_pad = 2.0 * j.tstop
            for s in range(ns):
                if s < len(es):
                    e = es[s]
                    vals = (e.t, e.ramp, e.level, e.moves)
                else:
                    # a padding edge keeps the level, after the end of the run
                    vals = (t_pad * (1 + s), j.tstop / 100.0, lvl, 0)
                for name, v in zip(("st", "sr", "sl", "mv"), vals):
                    rows.setdefault(f"{name}{s}_{q}", []).append(v)
            rows.setdefault(f"l0_{q}", []).append(j.start[p])
    return [{"name": n, "values": compose_values(vs)} for n, vs in rows.items()]


def pwl_cards(pins: list[str], nodes: dict[str, str], ns: int) -> str:
    """The job-loop lines that set every input's PWL from its slot tables."""
    out = []
    for p in pins:
        q = p.lower()
        lines = [cards("seq_pwl_begin", [{"pin": q, "npw": 2 + 4 * ns}])]
        lines.append(cards("seq_pwl_slot", [{"pin": q, "s": s, "it": 2 + 4 * s, "ib": 3 + 4 * s,
                                             "ie": 4 + 4 * s, "ia": 5 + 4 * s, "iprev": 1 + 4 * s}
                                            for s in range(ns)]))
        lines.append(cards("seq_pwl_end", [{"node": nodes[p]}]))
        out.append("\n".join(lines))
    return "\n".join(out)


# --- state-initialised starts ------------------------------------------------------------------

def _code_for(s, value: int) -> dict[str, int]:
    """The first data code (in code order) whose next state is `value`."""
    n = len(s.data)
    for k in range(2 ** n):
        code = {p: (k >> (n - 1 - j)) & 1 for j, p in enumerate(s.data)}
        if s.next_of(code) == value:
            return code
    raise ValueError(f"no data code gives next state {value}")


def prepare(c, side: dict[str, int], stored: int | None, clock: int | None, P: float, r: float
            ) -> tuple[dict[str, int], list[Edge], float]:
    """(start code, edges, ready time): from a DC-determined start, a clocked sequence that leaves
    the cell holding `stored` with the clock at `clock` and every other input at `side`, each
    phase P long (edges of ramp r); everything settled at the ready time. A cell without state
    (stored None: combinational, tri-state, or a transparent latch) starts at its code and is
    ready after one quiet phase."""
    from . import sequential
    ins = list(c.inputs)
    k = sequential.kind(c)
    if stored is None or k not in ("flop", "latch"):
        start = {p: side[p] for p in ins}
        return start, [], P
    s = sequential.storage(c)
    clk = s.clock
    cq = _code_for(s, stored)
    edges: list[Edge] = []
    t = P

    def to(code: dict[str, int]):
        nonlocal t
        moved = [p for p in s.data if code[p] != cur[p]]
        for i, p in enumerate(moved):
            edges.append(Edge(p, t + 2 * i * r, r, code[p]))
            cur[p] = code[p]
        if moved:
            t += P

    def clock_to(v: int):
        nonlocal t
        edges.append(Edge(clk, t, r, v))
        cur[clk] = v
        t += P

    want = {p: side[p] for p in s.data}
    if s.kind == "flop":
        start = {clk: 0, **cq}         # CLK = 0: the master follows the data, a DC-determined point
        cur = dict(start)
        clock_to(1)                     # the slave takes the stored value
        if clock == 0:
            clock_to(0)
        to(want)
    else:
        start = {clk: 1, **cq}          # transparent: Q = the data, a DC-determined point
        cur = dict(start)
        if clock == 0:
            clock_to(0)
            to(want)
        elif want != cq:
            raise ValueError(f"{c.name}: a transparent latch cannot hold {stored} with data {want}")
    return {p: start[p] for p in ins}, edges, t
