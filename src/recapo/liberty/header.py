"""Units, thresholds and the operating-condition form of the shipped sky130_fd_sc_hd library.

Only the library header is read (text up to the first `cell (` group, braces closed), parsed with
liberty-parser. Nothing else is taken from the shipped library: no tables, no cells.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..kit import kit

REFERENCE_CORNER = "tt_025C_1v80"

UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_ATTRS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


@dataclass(frozen=True)
class Header:
    source: str
    delay_model: str
    units: dict                 # attribute -> string as the library spells it, e.g. "1ns"
    capacitive_load_unit: tuple  # (1.0, "pf")
    thresholds: dict            # attribute -> float (percent, derate as factor)
    operating_conditions_attrs: tuple = field(default_factory=tuple)  # e.g. voltage, process, ...

    @property
    def time_s(self) -> float:
        """Seconds per library time unit."""
        return unit_scale(self.units["time_unit"], "s")

    @property
    def cap_F(self) -> float:
        """Farads per library capacitance unit."""
        mult, unit = self.capacitive_load_unit
        return float(mult) * unit_scale(unit, "f")

    @property
    def cap_unit_name(self) -> str:
        return self.capacitive_load_unit[1].lower()

    def pct(self, name: str) -> float:
        return self.thresholds[name]


def unit_scale(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'); 'pf' -> 1e-12 (base 'f'); '1kohm' -> 1e3 (base 'ohm')."""
    m = re.fullmatch(rf"\s*([0-9.eE+-]*)\s*([a-zA-Z]*?)\s*{re.escape(base)}\s*", text, re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not in {base}")
    num = float(m.group(1)) if m.group(1) else 1.0
    pre = m.group(2).lower()
    if pre not in _SCALE:
        raise ValueError(f"unit {text!r}: unknown prefix {pre!r}")
    return num * _SCALE[pre]


def header_text(path: Path) -> str:
    """Library text up to the first cell group, with the library brace closed."""
    chunks, tail = [], ""
    with open(path) as f:
        while True:
            block = f.read(1 << 16)
            if not block:
                raise ValueError(f"{path}: no cell group found")
            text = tail + block
            m = re.search(r"^\s*cell\s*\(", text, re.M)
            if m:
                chunks.append(text[:m.start()])
                break
            chunks.append(text[:-64])
            tail = text[-64:]
    return "".join(chunks) + "\n}\n"


def _s(v) -> str:
    return str(v).strip().strip('"')


@functools.lru_cache(maxsize=None)
def read_header(path: str) -> Header:
    lib = parse_liberty(header_text(Path(path)))

    def need(a):
        v = lib.get(a)
        if v is None:
            raise ValueError(f"{path}: header lacks {a}")
        return v

    units = {a: _s(need(a)) for a in UNIT_ATTRS}
    clu = need("capacitive_load_unit")
    thr = {a: float(need(a)) for a in THRESHOLD_ATTRS}
    oc = lib.get_groups("operating_conditions")
    if not oc:
        raise ValueError(f"{path}: header has no operating_conditions group")
    return Header(source=str(path), delay_model=_s(lib.get("delay_model")), units=units,
                  capacitive_load_unit=(float(clu[0]), _s(clu[1])), thresholds=thr,
                  operating_conditions_attrs=tuple(a.name for a in oc[0].attributes))


def header() -> Header:
    """The header of the shipped library at the reference corner (tt_025C_1v80)."""
    return read_header(str(kit().shipped_lib(REFERENCE_CORNER)))


def main() -> int:
    h = header()
    print(f"{h.source}\n delay_model {h.delay_model}; units {h.units}; capacitive_load_unit {h.capacitive_load_unit}")
    print(f" thresholds {h.thresholds}\n operating_conditions attributes {h.operating_conditions_attrs}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
