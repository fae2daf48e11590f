"""Cell netlists as the benches see them: the .subckt text and its transistors.

`cell_subckt(cell, source)` returns the subckt text that a deck template pastes in through
${subckt}, so the deck hash covers the netlist itself (a changed netlist is a new deck):
  * "schematic": the kit's libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice;
  * "extracted": work/results/extract/<cell>.spice (written by `python -m recapo.extract`);
  * a Path: a file holding the subckt (e.g. an injected fault under tests/cases/).
Node names are made SPICE-expression safe ('#' -> 'h'): ngspice cannot name v(x.a_1_2#) in a
control-block expression, and the rename keeps names unique because no kit name uses 'h' + '#'.
"""
from __future__ import annotations

import re
from pathlib import Path

from .kit import KitError, kit
from .runner import work_dir

_SUBCKT_RE = r"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*"


def _extract(text: str, cell: str, where: str) -> str:
    # Join continuation lines first: a '+' line belongs to the card above it.
    text = re.sub(r"\n\+", " ", text)
    m = re.search(_SUBCKT_RE.format(name=re.escape(cell)), text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"no .subckt {cell} in {where}")
    return m.group(0).replace("#", "h") + "\n"


def extracted_path(cell: str) -> Path:
    return work_dir() / "results" / "extract" / f"{cell}.spice"


def cell_subckt(cell: str, source: str | Path = "schematic") -> str:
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
    return _extract(path.read_text(), cell, str(path))


def netlist_name(source: str | Path) -> str:
    """The <netlist> field of result file names: schematic, extracted or the fault file's stem."""
    return Path(source).stem if isinstance(source, Path) else source


def ports(subckt_text: str) -> list[str]:
    return subckt_text.split("\n", 1)[0].split()[2:]


def nodes(subckt_text: str) -> list[str]:
    """Every node the subckt's transistors touch, ports first, then internal nodes (sorted)."""
    p = ports(subckt_text)
    inner = set()
    for d in devices(subckt_text):
        inner.update(d[1:5])
    return p + sorted(inner - set(p))


_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15, "k": 1e3}


def _um(value: str) -> float:
    """A W/L as written under the kit's `.option scale=1.0u`: the number is in um after scaling."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not m:
        raise KitError(f"unreadable dimension {value!r}")
    suf = m.group(2).lower()
    if suf not in _SCALE:
        raise KitError(f"unknown unit suffix in {value!r}")
    return float(m.group(1)) * _SCALE[suf]


def devices(subckt_text: str) -> list[tuple]:
    """(name, d, g, s, b, model, w_um, l_um) for every transistor instance (X... sky130_fd_pr__*).

    W and L are in um (the kit's scale=1u: `w=650000u` is 0.65 um). A multiplier m is folded
    into W so the prediction sees the total gate area (BSIM4's W is already the total over nf).
    """
    out = []
    for line in subckt_text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "XxMm" or len(tok) < 6:
            continue
        model = tok[5]
        if "fet" not in model:
            continue
        params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        params = {k.lower(): v for k, v in params.items()}
        w = _um(params["w"])
        l = _um(params["l"])
        mult = float(params.get("m", params.get("mult", "1")))
        out.append((tok[0], tok[1], tok[2], tok[3], tok[4], model, w * mult, l))
    if not out:
        raise KitError("subckt has no transistors")
    return out
