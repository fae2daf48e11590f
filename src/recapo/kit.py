"""The process kit as Recapo sees it: model library, corners, devices and their model bins.

Everything is read from $PDK_ROOT/$PDK (sky130A on this machine). An unknown kit, device or a
W/L outside the model bins is an error, never a silent fallback.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
DECKS = REPO / "decks"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass(frozen=True)
class Kit:
    name: str = "sky130A"

    @property
    def root(self) -> Path:
        return pdk_root() / self.name

    def check(self) -> "Kit":
        if not self.model_lib.is_file():
            raise KitError(f"kit {self.name!r}: model library not found at {self.model_lib}")
        return self

    @property
    def model_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def models_fet(self) -> Path:
        return self.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice"

    @property
    def sc_hd(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd"

    @property
    def cell_spice(self) -> Path:
        return self.sc_hd / "spice" / "sky130_fd_sc_hd.spice"

    def shipped_lib(self, corner: str) -> Path:
        p = self.sc_hd / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
        if not p.is_file():
            raise KitError(f"no shipped Liberty for corner {corner!r}: {p}")
        return p

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"


def kit(name: str | None = None) -> Kit:
    return Kit(name or os.environ.get("PDK", "sky130A")).check()


# --- corners -----------------------------------------------------------------------------------

_CORNER_RE = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str      # section of the combined model library
    temp: float       # C
    vdd: float        # V


@functools.lru_cache(maxsize=None)
def supply_max_V(kit_name: str | None = None) -> tuple[float, str]:
    """The highest supply at which the kit characterises its 1.8 V cells: the largest Vdd in the
    names of its shipped sky130_fd_sc_hd Liberty files (libs.ref/sky130_fd_sc_hd/lib/
    sky130_fd_sc_hd__<corner>.lib; on this machine 1.95 V, ff_n40C_1v95 and ff_100C_1v95), and
    the file it came from. The kit's circuit checker states 1.8 V for their Vgs and Vds
    (libs.tech/openlane/cvc/models), so 1.95 V is the nominal plus the kit's own fast-corner
    margin, not a rating of its own."""
    k = kit(kit_name)
    best = None
    for p in sorted((k.sc_hd / "lib").glob("sky130_fd_sc_hd__*.lib")):
        m = re.search(r"_(\d+)v(\d+)(?:_|\.lib$)", p.name)
        if m:
            v = float(f"{m.group(1)}.{m.group(2)}")
            if best is None or v > best[0]:
                best = (v, str(p.relative_to(k.root)))
    if best is None:
        raise KitError(f"kit {k.name!r}: no sky130_fd_sc_hd Liberty under {k.sc_hd / 'lib'} to read the "
                       "highest supply from")
    return best


def corner(name: str) -> Corner:
    """tt_025C_1v80 -> tt, 25 C, 1.80 V; ff_n40C_1v95 -> ff, -40 C, 1.95 V.

    A supply of 0 V, or above the highest the kit characterises its 1.8 V cells at
    (supply_max_V), is an error naming the corner. (The kit on this machine states no temperature
    range for its models, so the temperature is not checked: UNMET.md.)"""
    m = _CORNER_RE.match(name)
    if not m:
        raise KitError(f"malformed corner name {name!r} (expected e.g. tt_025C_1v80)")
    proc, neg, t, vi, vf = m.groups()
    temp = -float(t) if neg else float(t)
    vdd = float(f"{vi}.{vf}")
    if vdd <= 0:
        raise KitError(f"corner {name!r}: a supply of {vdd:g} V (nothing switches; give e.g. tt_025C_0v20)")
    vmax, where = supply_max_V()
    if vdd > vmax:
        raise KitError(f"corner {name!r}: supply {vdd:g} V is above {vmax:g} V, the highest the kit "
                       f"characterises its 1.8 V cells at ({where})")
    return Corner(name, proc, temp, vdd)


SPINE_CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_025C_0v20"]
SHIPPED_CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


# --- devices and model bins --------------------------------------------------------------------

DEVICES = {
    # device -> (polarity, model base name in models_fet.spice)
    "nfet_01v8": ("n", "nshort_model"),
    "pfet_01v8": ("p", "pshort_model"),
    "pfet_01v8_hvt": ("p", "phighvt_model"),
    # the latch's and flops' pass gates; its bins are in its own model file (MODEL_FILES)
    "special_nfet_01v8": ("n", "sky130_fd_pr__special_nfet_01v8__model"),
}
# devices whose bins are not in models_fet.spice: their model file under libs.ref/sky130_fd_pr/spice
MODEL_FILES = {"special_nfet_01v8": "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"}


@dataclass(frozen=True)
class Bin:
    model: str
    lmin: float  # um
    lmax: float
    wmin: float
    wmax: float


def device(name: str) -> tuple[str, str]:
    name = name.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known: {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


@functools.lru_cache(maxsize=None)
def _bins(models_fet: str, base: str) -> tuple[Bin, ...]:
    text = Path(models_fet).read_text()
    out = []
    num = r"([-+0-9.eE]+)"
    # continuation lines, with comment lines between them in the per-device model files
    for m in re.finditer(rf"^\.model\s+({re.escape(base)}\.\d+)\s+\w+\s*\n((?:[+*].*\n)+)", text, re.M):
        body = m.group(2)
        vals = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            k = re.search(rf"\b{key}\s*=\s*{num}", body)
            if not k:
                raise KitError(f"model {m.group(1)} has no {key}")
            vals[key] = float(k.group(1)) * 1e6  # m -> um (the kit uses .option scale=1.0u)
        out.append(Bin(m.group(1), **vals))
    if not out:
        raise KitError(f"no model bins named {base}.N in {models_fet}")
    return tuple(out)


def bins(dev: str, k: Kit | None = None) -> tuple[Bin, ...]:
    _, base = device(dev)
    k = k or kit()
    name = dev.removeprefix("sky130_fd_pr__")
    if name in MODEL_FILES:
        return _bins(str(k.root / "libs.ref" / "sky130_fd_pr" / "spice" / MODEL_FILES[name]), base)
    return _bins(str(k.models_fet), base)


def check_wl(dev: str, w: float, l: float, nf: int = 1, k: Kit | None = None) -> Bin:
    """Return the bin that covers W/L (um, per finger); raise if none does."""
    wf = w / nf
    eps = 1e-9
    for b in bins(dev, k):
        if b.lmin - eps <= l < b.lmax + eps and b.wmin - eps <= wf < b.wmax + eps:
            return b
    raise KitError(f"{dev}: W={w} um (per finger {wf}) L={l} um is outside the model bins")


def reports_dir() -> Path:
    """Where stage mains write their short reports: reports/ (committed) unless $RECAPO_REPORTS
    says otherwise; `make test` points it into work/ so a partial CI build never rewrites the
    committed reports of the full set."""
    return Path(os.environ.get("RECAPO_REPORTS", REPO / "reports"))


def selected(var: str, default: list[str]) -> list[str]:
    """The cells or corners a stage main runs on: $RECAPO_CELLS / $RECAPO_CORNERS (space
    separated, set by make) or the default set."""
    v = os.environ.get(var, "").split()
    return v or list(default)


def selected_corners() -> list[str]:
    out = selected("RECAPO_CORNERS", SPINE_CORNERS)
    for c in out:
        corner(c)          # a malformed name fails here
    return out


def shown(path) -> str:
    """A path as reports show it: relative to the repo, or under $PDK_ROOT, so committed
    reports do not name this machine's folders."""
    p = Path(path).resolve()
    for base, label in ((REPO, ""), (pdk_root().resolve(), "$PDK_ROOT/")):
        try:
            return label + str(p.relative_to(base))
        except ValueError:
            pass
    return str(p)
