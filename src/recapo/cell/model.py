"""The one cell model every stage asks: ports and directions, devices, measured logic, arcs.

    from recapo.cell.model import cell
    c = cell("mux2i_2")                 # or the full kit name sky130_fd_sc_hd__mux2i_2
    c.inputs, c.outputs                 # signal pins in subckt port order (directions: kit Verilog)
    c.netlist("schematic")              # recapo.cell.netlist.Netlist (devices, deck text, nodes)
    c.table()                           # measured truth table (recapo.cell.logic.Table)
    c.arcs()                            # combinational arcs, one per (related pin, output, sense)
    c.pin_states("S")                   # side codes under which S moves an output
    c.status("tt_025C_0v20")            # truth record there: functional or the finding

Built from the kit: ports from the subckt line, directions from the kit's functional Verilog
(recapo.cell.verilog), devices from the netlist. The logic is the project's own DC truth table
(recapo.cell.truth) at the reference corner LOGIC_CORNER, cross-checked against the Verilog; every
functional corner must give the same table (checked by recapo.cell.truth). Arcs and side states
come from that table (recapo.cell.logic), so they do not depend on the corner: at a corner where
the cell is not functional the benches still know which states to drive for pin charge.

Deck node names (every bench uses these): input pin P -> `${inp}p`, output pin P -> `${out}p`
(lower case), VPWR/VPB -> vdd, VGND/VNB -> 0.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitError
from . import logic, netlist as _netlist, verilog

PREFIX = "sky130_fd_sc_hd__"
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
LOGIC_CORNER = "tt_025C_1v80"
# The default set: the mission's combinational cells plus the helpers Yosys' abc needs.
COMBINATIONAL_CELLS = [PREFIX + c for c in ("a221oi_1", "nor3_4", "clkbuf_8", "mux2i_2", "fa_1", "inv_1", "nand2_1")]
# The tri-state, latch and scan flop of the mission, and dfxtp_1: Yosys' dfflibmap needs a plain D flop.
SEQUENTIAL_CELLS = [PREFIX + c for c in ("ebufn_4", "dlxtp_1", "sdfxtp_1", "dfxtp_1")]
DEFAULT_CELLS = COMBINATIONAL_CELLS + SEQUENTIAL_CELLS


@dataclass(frozen=True)
class Cell:
    name: str

    @property
    def short(self) -> str:
        return self.name.removeprefix(PREFIX)

    @functools.cached_property
    def verilog(self) -> verilog.Module:
        return verilog.module(self.name)

    def netlist(self, source: str | Path = "schematic") -> _netlist.Netlist:
        return _netlist.load(self.name, source)

    @functools.cached_property
    def ports(self) -> list[str]:
        ports = self.netlist().ports
        sig = set(self.verilog.inputs) | set(self.verilog.outputs)
        want = sig | set(POWER)
        if set(ports) != want:
            raise KitError(f"{self.name}: subckt ports {ports} are not the Verilog ports {sorted(sig)} "
                           f"plus the power pins {sorted(POWER)}")
        return ports

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.ports if p in self.verilog.inputs]

    @property
    def outputs(self) -> list[str]:
        return [p for p in self.ports if p in self.verilog.outputs]

    @property
    def sequential(self) -> bool:
        return self.verilog.sequential

    @property
    def kind(self) -> str:
        """combinational, tristate, latch or flop (recapo.cell.sequential, docs/SEQUENTIAL.md)."""
        from . import sequential
        return sequential.kind(self)

    def seq_arcs(self) -> list[logic.Arc]:
        """The timing groups a code table cannot give: three_state_enable/disable, rising_edge,
        setup/hold and min_pulse_width (recapo.cell.sequential.arcs); [] for a combinational cell."""
        from . import sequential
        return sequential.arcs(self)

    def instance_nodes(self, inp: str = "in_", out: str = "out_", ports: list[str] | None = None) -> str:
        """The node list of an `X... <nodes> <cell>` card, in the subckt's port order."""
        nodes = []
        for p in ports or self.ports:
            if p in POWER:
                nodes.append(POWER[p])
            elif p in self.verilog.inputs:
                nodes.append(inp + p.lower())
            else:
                nodes.append(out + p.lower())
        return " ".join(nodes)

    def verilog_table(self) -> logic.Table:
        """The kit Verilog's truth table (combinational cells): the cross-check of ours."""
        bits = {o: [] for o in self.outputs}
        for c in range(2 ** len(self.inputs)):
            got = self.verilog.evaluate(logic.code_values(c, self.inputs))
            for o in self.outputs:
                if got[o] not in "01":
                    raise KitError(f"{self.name}: Verilog gives {o} = {got[o]} at code {c}")
                bits[o].append(int(got[o]))
        return logic.Table(tuple(self.inputs), tuple(self.outputs), {o: tuple(b) for o, b in bits.items()})

    def status(self, corner: str, source: str | Path = "schematic") -> dict:
        from . import truth
        return truth.status(self, corner, source)

    def functional(self, corner: str, source: str | Path = "schematic") -> bool:
        return bool(self.status(corner, source)["functional"])

    def table(self) -> logic.Table:
        """The measured code table at the logic corner; a level is None where the code sets none
        (high-Z, a stored value), so only combinational arcs follow from it."""
        from . import truth
        r = truth.load(self, LOGIC_CORNER)
        return logic.Table(tuple(r["inputs"]), tuple(r["outputs"]), {o: tuple(b) for o, b in r["bits"].items()})

    def arcs(self) -> list[logic.Arc]:
        """The combinational arcs (of a tri-state or latch cell: A->Z while enabled, D->Q while
        transparent); the other kinds are seq_arcs()."""
        return self.table().arcs()

    def pin_states(self, pin: str) -> list[dict[str, int]]:
        if pin not in self.inputs:
            raise KitError(f"{self.name} has no input {pin} (inputs {self.inputs})")
        return self.table().pin_states(pin)


def selected_cells() -> list[Cell]:
    """$RECAPO_CELLS (short or full names, space separated) or DEFAULT_CELLS."""
    from ..kit import selected
    return [cell(n) for n in selected("RECAPO_CELLS", DEFAULT_CELLS)]


def cell(name: "str | Cell") -> Cell:
    """The cell model of a kit cell: a short or full name, or a Cell (returned as it is)."""
    return name if isinstance(name, Cell) else _cell(name)


@functools.lru_cache(maxsize=None)
def _cell(name: str) -> Cell:
    full = name if name.startswith(PREFIX) else PREFIX + name
    c = Cell(full)
    c.ports      # an unknown cell or a port mismatch fails here, not later inside a bench
    return c
