"""The kit's functional Verilog model of a cell: port directions and, for combinational cells,
the output of every input code. Used to cross-check the project's own truth-table runs (a
mismatch is an error naming the code) and to read which ports are inputs and outputs.

Read from $PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_hd/verilog: the module of the cell inside the
`SKY130_FD_SC_HD__<CELL>_FUNCTIONAL_V` guard (no power pins, no specify block), and the
user-defined primitives it instantiates from primitives.v. Evaluated here, by a small
four-valued (0, 1, x, z) interpreter of the gate primitives and the UDP tables, because Yosys
reads no UDP. Sequential UDPs (a table with a current-state column) are recognised and marked:
the cell is sequential and its state is set by clocked sequences, not by a code.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

from ..kit import KitError, kit

_GATES = {"and", "or", "nand", "nor", "xor", "xnor", "not", "buf", "bufif0", "bufif1", "notif0", "notif1"}


_EDGES = {"r": ("01",), "f": ("10",), "p": ("01", "0x", "x1"), "n": ("10", "1x", "x0"), "*": None}


@dataclass(frozen=True)
class Udp:
    name: str
    inputs: tuple[str, ...]
    sequential: bool
    rows: tuple[tuple[str, ...], ...]   # input columns, [current state,] output

    @property
    def edge_sensitive(self) -> bool:
        return self.sequential and any(_is_edge(e) for r in self.rows for e in r[:len(self.inputs)])


def _is_edge(entry: str) -> bool:
    return entry.startswith("(") or entry in _EDGES


def _level_match(p: str, v: str) -> bool:
    return p == "?" or p == v or (p == "b" and v in "01")


def _edge_match(p: str, old: str, new: str) -> bool:
    if p.startswith("("):
        return _level_match(p[1], old) and _level_match(p[2], new)
    allowed = _EDGES[p]
    return old != new if allowed is None else old + new in allowed


def udp_step(u: Udp, old: list[str], new: list[str], state: str) -> str:
    """Next state of a sequential UDP when its inputs go from `old` to `new` (at most one input
    changes; the caller orders simultaneous changes)."""
    changed = [k for k, (a, b) in enumerate(zip(old, new)) if a != b]
    if len(changed) > 1:
        raise KitError(f"UDP {u.name}: inputs {changed} change at once")
    n = len(u.inputs)
    for row in u.rows:
        ins, cur, nxt = row[:n], row[n], row[n + 1]
        edges = [k for k, e in enumerate(ins) if _is_edge(e)]
        if edges:
            if not changed or edges != changed:
                continue
            k = edges[0]
            if not _edge_match(ins[k], old[k], new[k]):
                continue
            if not all(_level_match(e, v) for j, (e, v) in enumerate(zip(ins, new)) if j != k):
                continue
        elif not all(_level_match(e, v) for e, v in zip(ins, new)):
            continue
        if not _level_match(cur, state):
            continue
        return state if nxt == "-" else nxt
    return state if not changed else "x"


@dataclass
class Module:
    cell: str
    inputs: list[str]
    outputs: list[str]
    instances: list[tuple[str, list[str]]] = field(default_factory=list)   # (kind, [out, in...])
    udps: dict[str, Udp] = field(default_factory=dict)

    @property
    def sequential(self) -> bool:
        return any(k in self.udps and self.udps[k].sequential for k, _ in self.instances)

    def evaluate(self, values: dict[str, int]) -> dict[str, str]:
        """Output levels ('0', '1', 'x', 'z') for one input code of a combinational cell."""
        if self.sequential:
            raise KitError(f"{self.cell} is sequential: its outputs depend on state, not only on a code")
        net = self._nets(values, {})
        return {o: net[o] for o in self.outputs}

    @property
    def sequential_instances(self) -> list[tuple[str, list[str]]]:
        return [(k, c) for k, c in self.instances if k in self.udps and self.udps[k].sequential]

    def nets(self, values: dict[str, int], state: dict[str, str] | None = None) -> dict[str, str]:
        """Every net's level for one input code, the sequential UDPs' outputs at `state` (net ->
        level, 'x' where not given): the logic that feeds a flop's or latch's data input."""
        held = {c[0]: (state or {}).get(c[0], "x") for _, c in self.sequential_instances}
        return self._nets(values, held)

    def simulate(self, steps: list[dict[str, int]]) -> list[dict[str, str]]:
        """Outputs after each step of input values; within a step the inputs change one at a
        time in the order given (a dict's order), as a clocked sequence does. State starts at x."""
        state = {c[0]: "x" for _, c in self.sequential_instances}
        cur: dict[str, int] | None = None
        out = []
        for step in steps:
            if cur is None:
                cur = {p: int(step[p]) for p in self.inputs}
                state = self._settle(cur, cur, state)
            for p, v in step.items():
                if p not in self.inputs:
                    raise KitError(f"{self.cell}: {p} is not an input")
                if int(v) != cur[p]:
                    new = dict(cur, **{p: int(v)})
                    state = self._settle(cur, new, state)
                    cur = new
            net = self._nets(cur, state)
            out.append({o: net[o] for o in self.outputs})
        return out

    def _settle(self, old: dict[str, int], new: dict[str, int], state: dict[str, str]) -> dict[str, str]:
        a, b = self._nets(old, state), self._nets(new, state)
        nxt = dict(state)
        for kind, conn in self.sequential_instances:
            nxt[conn[0]] = udp_step(self.udps[kind], [a[c] for c in conn[1:]], [b[c] for c in conn[1:]],
                                    state[conn[0]])
        return nxt

    def _nets(self, values: dict[str, int], held: dict[str, str]) -> dict[str, str]:
        missing = set(self.inputs) - set(values)
        if missing:
            raise KitError(f"{self.cell}: no value for inputs {sorted(missing)}")
        net = {k: str(int(v)) for k, v in values.items() if k in self.inputs} | held
        todo = [(k, c) for k, c in self.instances if c[0] not in held]
        # The model is a DAG written in any order: evaluate each instance once its inputs are known.
        while todo:
            left = []
            for kind, conn in todo:
                if all(c in net for c in conn[1:]):
                    net[conn[0]] = self._gate(kind, [net[c] for c in conn[1:]])
                else:
                    left.append((kind, conn))
            if len(left) == len(todo):
                raise KitError(f"{self.cell}: functional model has a loop or an undriven net "
                               f"({[c for _, c in left]})")
            todo = left
        return net

    def _gate(self, kind: str, ins: list[str]) -> str:
        if kind in self.udps:
            return _udp(self.udps[kind], ins)
        bits = ["x" if v == "z" else v for v in ins]
        if kind in ("buf", "not"):
            v = bits[0]
            return v if kind == "buf" or v == "x" else str(1 - int(v))
        if kind in ("bufif0", "bufif1", "notif0", "notif1"):
            d, en = bits
            on = {"bufif0": "0", "notif0": "0"}.get(kind, "1")
            if en == "x":
                return "x"
            if en != on:
                return "z"
            return d if kind.startswith("buf") or d == "x" else str(1 - int(d))
        base = kind.removeprefix("n") if kind in ("nand", "nor") else kind.removesuffix("n") if kind == "xnor" else kind
        inv = kind in ("nand", "nor", "xnor")
        if base == "and":
            v = "0" if "0" in bits else ("x" if "x" in bits else "1")
        elif base == "or":
            v = "1" if "1" in bits else ("x" if "x" in bits else "0")
        elif base in ("xor", "xno"):
            v = "x" if "x" in bits else str(sum(int(b) for b in bits) % 2)
        else:
            raise KitError(f"{self.cell}: unknown gate {kind}")
        return v if not inv or v == "x" else str(1 - int(v))


def _udp(u: Udp, ins: list[str]) -> str:
    if u.sequential:
        raise KitError(f"UDP {u.name} is sequential")
    for row in u.rows:
        if all(_level_match(p, v) for p, v in zip(row[:-1], ins)):
            return row[-1]
    return "x"


def _verilog_dir():
    return kit().sc_hd / "verilog"


@functools.lru_cache(maxsize=None)
def _udps(path: str) -> dict[str, Udp]:
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^primitive\s+(\S+)\s*\((.*?)\);(.*?)^endprimitive", text, re.M | re.S):
        name, body = m.group(1), m.group(3)
        ins = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
        tab = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S).group(1)
        rows = []
        seq = False
        for ln in tab.splitlines():
            ln = ln.split("//")[0].strip().rstrip(";").strip()
            if not ln:
                continue
            parts = ln.split(":")
            seq |= len(parts) == 3
            # edge entries like "(01)" are one column; split the rest on blanks
            cols = re.findall(r"\([01x?b]{2}\)|\S", parts[0])
            rows.append(tuple(cols) + tuple(x.strip() for x in parts[1:]))
        out[name] = Udp(name, tuple(ins), seq, tuple(rows))
    return out


@functools.lru_cache(maxsize=None)
def _text() -> str:
    p = _verilog_dir() / "sky130_fd_sc_hd.v"
    if not p.is_file():
        raise KitError(f"functional Verilog not found: {p}")
    return p.read_text()


@functools.lru_cache(maxsize=None)
def module(cell: str) -> Module:
    """The functional (no power pins) model of a kit cell, e.g. sky130_fd_sc_hd__mux2i_2."""
    guard = cell.upper() + "_FUNCTIONAL_V"
    text = _text()
    m = re.search(rf"^`ifndef\s+{re.escape(guard)}\s*$(.*?)^endmodule", text, re.M | re.S)
    if not m:
        raise KitError(f"no functional Verilog model of {cell} (guard {guard}) in the kit")
    body = m.group(1)
    if not re.search(rf"^module\s+{re.escape(cell)}\s*\(", body, re.M):
        raise KitError(f"functional model under {guard} is not module {cell}")
    udps = _udps(str(_verilog_dir() / "primitives.v"))
    mod = Module(cell, re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M),
                 re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M), udps=udps)
    for im in re.finditer(r"^\s*(\S+)\s+(?:`\w+\s+)?(\w+)\s*\(([^;]*?)\)\s*;", body, re.M):
        kind = im.group(1)
        if kind in _GATES or kind in udps:
            mod.instances.append((kind, [c.strip() for c in im.group(3).split(",")]))
    if not mod.instances or not mod.outputs:
        raise KitError(f"functional model of {cell} has no outputs or no instances")
    return mod
