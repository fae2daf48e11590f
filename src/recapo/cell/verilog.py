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


@dataclass(frozen=True)
class Udp:
    name: str
    inputs: tuple[str, ...]
    sequential: bool
    rows: tuple[tuple[str, ...], ...]   # input columns then output (combinational only)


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
        missing = set(self.inputs) - set(values)
        if missing:
            raise KitError(f"{self.cell}: no value for inputs {sorted(missing)}")
        net = {k: str(int(v)) for k, v in values.items()}
        todo = list(self.instances)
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
        return {o: net[o] for o in self.outputs}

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
        if all(p == "?" or p == v or (p == "b" and v in "01") for p, v in zip(row[:-1], ins)):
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
            if len(parts) == 2:
                rows.append(tuple(parts[0].split()) + (parts[1].strip(),))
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
