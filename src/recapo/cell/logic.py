"""Logic of a cell from its truth table: functions, timing senses, arcs and their side states.

A truth table here is the measured output level of every input code (recapo.cell.truth), input 0
being the most significant bit of the code. A level is None where the code does not set the output
(a tri-state output at high-Z, a latch's output while it holds): such codes are don't-cares of the
function and move no combinational arc. Everything downstream (Liberty `function`,
`timing_sense`, which side states each bench runs) is derived from it in this one place.

Arcs: one per (related pin, output, sense). A pin that moves an output both ways over its side
states (mux2i_2 S->Y, fa_1 A->SUM) is non_unate; the kit's Liberty writes such a pin as one
timing group per sense, each covering the side states with that sense, and so do we. `kind` is
the Liberty timing_type, so arcs of other kinds (three_state_enable/disable, rising_edge,
setup_rising/hold_rising, min_pulse_width) fit the same record.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Arc:
    kind: str                 # Liberty timing_type, e.g. combinational
    related_pin: str
    pin: str                  # the output
    sense: str                # positive_unate | negative_unate
    states: tuple             # side-input codes, each a tuple of (pin, 0|1) in input order

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}:{self.sense}"

    def side(self, k: int) -> dict[str, int]:
        return dict(self.states[k])

    def out_edge(self, in_edge: str) -> str:
        """The output edge an input edge ('rise' or 'fall') makes along this arc."""
        if self.sense == "positive_unate":
            return in_edge
        return "fall" if in_edge == "rise" else "rise"


def code_values(code: int, pins: list[str]) -> dict[str, int]:
    n = len(pins)
    return {p: (code >> (n - 1 - k)) & 1 for k, p in enumerate(pins)}


def code_of(values: dict[str, int], pins: list[str]) -> int:
    n = len(pins)
    return sum(int(values[p]) << (n - 1 - k) for k, p in enumerate(pins))


@dataclass(frozen=True)
class Table:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    bits: dict                 # output -> tuple of 0/1 per code

    def function(self, out: str) -> str:
        return function_of(list(self.bits[out]), list(self.inputs))

    def arcs(self, kind: str = "combinational") -> list[Arc]:
        """Every (related pin, output, sense) with its sensitising side states, in input order,
        then output order, then positive before negative."""
        ins = list(self.inputs)
        out = []
        for p in ins:
            bit = 1 << (len(ins) - 1 - ins.index(p))
            for o in self.outputs:
                b = self.bits[o]
                by_sense = {s: [] for s in SENSES}
                for c in range(2 ** len(ins)):
                    if c & bit or b[c] is None or b[c | bit] is None or b[c] == b[c | bit]:
                        continue
                    s = "positive_unate" if b[c | bit] > b[c] else "negative_unate"
                    side = tuple((q, v) for q, v in code_values(c, ins).items() if q != p)
                    by_sense[s].append(side)
                for s in SENSES:
                    if by_sense[s]:
                        out.append(Arc(kind, p, o, s, tuple(by_sense[s])))
        return out

    def timing_sense(self, related_pin: str, out: str) -> str:
        """positive_unate, negative_unate, non_unate, or none (the pin never moves the output)."""
        s = {a.sense for a in self.arcs() if a.related_pin == related_pin and a.pin == out}
        return "none" if not s else s.pop() if len(s) == 1 else "non_unate"

    def pin_states(self, pin: str) -> list[dict[str, int]]:
        """Side codes under which `pin` moves at least one output (the pin-charge states), in code order."""
        seen = {}
        for a in self.arcs():
            if a.related_pin == pin:
                for st in a.states:
                    seen[code_of(dict(st) | {pin: 0}, list(self.inputs))] = dict(st)
        return [seen[k] for k in sorted(seen)]


# --- two-level minimisation (Liberty `function`) -------------------------------------------------

def _primes(ones: set[int], n: int) -> list[tuple[int, int]]:
    """Quine-McCluskey prime implicants as (value, care mask)."""
    full = (1 << n) - 1
    terms = {(m, full) for m in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        for (v1, m1), (v2, m2) in itertools.combinations(sorted(terms), 2):
            if m1 == m2:
                d = (v1 ^ v2) & m1
                if d and not d & (d - 1):
                    merged.add((v1 & ~d & m1, m1 & ~d))
                    used.update({(v1, m1), (v2, m2)})
        primes |= terms - used
        terms = merged
    return sorted(primes)


def _cover(ones: set[int], primes: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """Smallest cover by exhaustive search over prime subsets (fine for the <= 6 inputs of a cell)."""
    def covers(p, m):
        return (m & p[1]) == p[0]
    essential = [p for p in primes if any(sum(covers(q, m) for q in primes) == 1 and covers(p, m) for m in ones)]
    left = {m for m in ones if not any(covers(p, m) for p in essential)}
    rest = [p for p in primes if p not in essential]
    for k in range(len(rest) + 1):
        for combo in itertools.combinations(rest, k):
            if all(any(covers(p, m) for p in combo) for m in left):
                return essential + list(combo)
    raise AssertionError("no cover")  # primes always cover the on-set


def function_of(bits: list, pins: list[str]) -> str:
    """Liberty boolean expression (minimal sum of products) of a table; pin 0 = MSB; a None
    level is a don't-care."""
    n = len(pins)
    ones = {c for c, b in enumerate(bits) if b == 1}
    care = {c for c, b in enumerate(bits) if b is not None}
    if not ones:
        return "0"
    if ones == care and len(care) == 2 ** n:
        return "1"
    cover = _cover(ones, _primes(ones | (set(range(2 ** n)) - care), n))
    if any(m == 0 for _, m in cover):
        return "1"
    terms = []
    for v, m in cover:
        lits = []
        for k, p in enumerate(pins):
            bit = 1 << (n - 1 - k)
            if m & bit:
                lits.append(p if v & bit else f"!{p}")
        terms.append("(" + "&".join(lits) + ")")
    return " | ".join(terms)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty expression as written here or by the kit (!, &, |, ', +, *, ^, (), 0/1)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ") \
        .replace("+", " or ").replace("^", " != ")
    py = re.sub(r"\b([A-Za-z_]\w*)\s*'", r"(not \1)", py)
    py = re.sub(r"\b([A-Za-z_]\w*)\b",
                lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else str(int(values[m.group(1)])), py)
    return int(bool(eval(py, {"__builtins__": {}})))


def check_function(expr: str, bits: list, pins: list[str]) -> None:
    for c, b in enumerate(bits):
        if b is None:
            continue
        vals = code_values(c, pins)
        if evaluate(expr, vals) != b:
            raise AssertionError(f"function {expr!r} disagrees with the table at {vals}: table {b}")
