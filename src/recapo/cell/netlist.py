"""The one SPICE netlist reader: a cell's .subckt text, ports, transistors and capacitors.

Sources: "schematic" (the kit's libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice),
"extracted" (work/results/extract/<cell>.spice, written by recapo.pincap.extract) or a Path
(e.g. an injected fault under tests/cases/).

Two texts of the same subckt:
  * `raw`: as written (continuation lines joined), for Magic/Netgen and for reading devices;
  * `deck_text`: node names made SPICE-expression safe ('#' -> 'h'): ngspice cannot name
    v(x.a_1_2#) in a control-block expression, and the rename keeps names unique because no kit
    name uses 'h' + '#'. A deck template pastes this text, so the deck hash covers the netlist.
W and L are in um (the kit's `.option scale=1.0u`: `w=650000u` is 0.65 um); a multiplier m is
folded into W so callers see the total gate area (BSIM4's W is already the total over nf).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KitError, kit
from ..sim.runner import work_dir

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_value(s: str) -> float:
    m = _NUM_RE.match(s.strip())
    if not m:
        raise KitError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float   # um, total (times m)
    l: float   # um

    @property
    def device(self) -> str:
        """Kit device name without the sky130_fd_pr__ prefix, e.g. pfet_01v8_hvt."""
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def polarity(self) -> str:
        return "n" if "nfet" in self.model else "p"


@dataclass
class Netlist:
    cell: str
    raw: str                      # the .subckt ... .ends block, continuations joined
    ports: list[str]
    devices: list[Device]
    caps: list[tuple[str, str, str, float]] = field(default_factory=list)   # (name, n1, n2, fF)
    source: str = "schematic"
    # instance path from the cell's subckt to its transistors: "xmagic." where the extracted
    # netlist wraps Magic's subckt behind the kit's port order, else ""
    inner: str = ""

    @property
    def deck_text(self) -> str:
        return self.raw.replace("#", "h")

    def nodes(self) -> list[str]:
        """Ports first, then the internal nodes the transistors touch (sorted), deck-safe names."""
        inner = {n for d in self.devices for n in (d.d, d.g, d.s, d.b)} - set(self.ports)
        return self.ports + sorted(n.replace("#", "h") for n in inner)

    def internal_nodes(self) -> list[str]:
        return [n for n in self.nodes() if n not in self.ports]


def _join(text: str) -> list[str]:
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    return lines


def subckt_text(text: str, cell: str, where: str = "netlist") -> str:
    """The `.subckt cell ... .ends` block of a SPICE text, continuation lines joined."""
    out, inside = [], False
    for ln in _join(text):
        words = ln.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        if inside:
            out.append(ln)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise KitError(f"no .subckt {cell} in {where}")


def parse(text: str, cell: str, where: str = "netlist", source: str = "schematic") -> Netlist:
    block = subckt_text(text, cell, where)
    lines = block.splitlines()
    ports = lines[0].split()[2:]
    devs, caps = [], []
    for ln in lines[1:]:
        w = ln.split()
        if not w or w[0].startswith("*") or w[0].lower() == ".ends":
            continue
        kind = w[0][0].upper()
        if kind in "XM" and len(w) >= 6 and "fet" in w[5]:
            params = {k.lower(): v for k, v in (p.split("=", 1) for p in w[6:] if "=" in p)}
            if "w" not in params or "l" not in params:
                raise KitError(f"{cell} ({where}): device {w[0]} has no w or l")
            mult = spice_value(params.get("m", params.get("mult", "1")))
            devs.append(Device(w[0], w[1], w[2], w[3], w[4], w[5],
                               spice_value(params["w"]) * mult, spice_value(params["l"])))
        elif kind == "C":
            caps.append((w[0], w[1], w[2], spice_value(w[3]) * 1e15))
        elif kind == "X":
            continue            # a wrapper instance (extracted netlist with a renamed inner subckt)
        else:
            raise KitError(f"{cell} ({where}): unexpected element {w[0]!r}")
    return Netlist(cell, block, ports, devs, caps, source)


def extracted_path(cell: str) -> Path:
    return work_dir() / "results" / "extract" / f"{cell}.spice"


def source_name(source: str | Path) -> str:
    """The <netlist> field of result file names: schematic, extracted or the fault file's stem."""
    return Path(source).stem if isinstance(source, Path) else source


def load(cell: str, source: str | Path = "schematic") -> Netlist:
    if isinstance(source, Path):
        path = source
    elif source == "schematic":
        path = kit().cell_spice
    elif source == "extracted":
        path = extracted_path(cell)
    else:
        raise KitError(f"unknown netlist source {source!r} (schematic, extracted or a Path)")
    if not path.is_file():
        raise KitError(f"netlist for {cell} not found: {path}")
    text = path.read_text()
    n = parse(text, cell, str(path), source_name(source))
    if source == "extracted" and not n.devices:
        # the extracted file wraps Magic's subckt (renamed <cell>__magic) behind the kit's ports
        inner = parse(text, f"{cell}__magic", str(path), "extracted")
        n = Netlist(cell, subckt_text(text, f"{cell}__magic", str(path)) + n.raw, n.ports, inner.devices,
                    inner.caps, "extracted", "xmagic.")
    if not n.devices:
        raise KitError(f"{cell} ({path}): subckt has no transistors")
    return n
