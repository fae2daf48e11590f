"""Atomic file writes: a crash or a kill mid-write leaves the old file or the new one, never half
of one (results and caches are read back by later stages and later sessions)."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

import numpy as np


def _write(path: Path, mode: str, fill) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, mode) as f:
            fill(f)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def write_text(path: Path, text: str) -> None:
    _write(path, "w", lambda f: f.write(text))


def rounded(obj, sig: int):
    """Floats to `sig` significant digits: a report of a least-squares solve then reads the same on
    every machine (BLAS thread counts change the last bits of such a solve)."""
    if isinstance(obj, float):
        return float(f"{obj:.{sig}g}")
    if isinstance(obj, dict):
        return {k: rounded(v, sig) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [rounded(v, sig) for v in obj]
    return obj


def write_json(path: Path, obj, sig: int | None = None) -> None:
    write_text(path, json.dumps(obj if sig is None else rounded(obj, sig), indent=1) + "\n")


def savez(path: Path, arrays: dict) -> None:
    _write(path, "wb", lambda f: np.savez(f, **arrays))
