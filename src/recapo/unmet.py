"""Figures not yet met live in UNMET.md at the repo root (one row each: figure, goal, measured,
issue). A stage or test whose figure misses must find its row there, keyed by the figure name in
the first column, or it fails; a met figure must not keep a stale row. This is the only way a
figure may be let through: nothing is skipped, xfailed or loosened.
"""
from .kit import REPO

UNMET = REPO / "UNMET.md"


def rows() -> dict[str, list[str]]:
    out = {}
    for line in UNMET.read_text().splitlines():
        if not line.lstrip().startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 4 and cells[0] != "figure" and not set(cells[0]) <= set("-: "):
            out[cells[0].strip("`")] = cells
    return out


def listed(figure: str) -> bool:
    return figure in rows()


def check(figure: str, met: bool, measured: str) -> None:
    """Raise AssertionError unless (met and not listed) or (missed and listed)."""
    if met:
        assert not listed(figure), f"{figure} is met ({measured}) but still listed in UNMET.md: remove the row"
    else:
        assert listed(figure), f"{figure} missed ({measured}) and has no row in UNMET.md"
