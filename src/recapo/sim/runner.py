"""Render SPICE deck templates, run ngspice once per deck, and cache parsed results by deck hash.

Conventions every deck template in decks/ follows:
  * It is a string.Template: ${name} placeholders. ${model_lib} and ${process} come from the
    corner; everything else the caller passes.
  * Header lines declare what a good run must produce:
        *@meas name1 name2 ...     each must appear in the log as `name = value` (finite)
        *@data file.dat ...        each must be written (wrdata) and hold only finite numbers
  * Files are written relative to the run folder (the deck text never names a path of this
    session, so its hash is stable across clones).
Results are {"meas": {name: [values in print order]}, "data": {file: 2-D array}}.
A run that shows a convergence error, a failed or missing .meas, or a NaN raises SimError naming
the deck; nothing is cached for it and no default stands in.
"""
from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import atomic
from ..kit import DECKS, REPO, kit

SPICEINIT = "set num_threads=1\n"

_ERROR_PATTERNS = [
    r"timestep too small",
    r"singular matrix",
    r"no convergence",
    r"iteration limit reached",
    r"gmin stepping failed",
    r"source stepping failed",
    r"simulation\(s\) aborted",
    r"doAnalyses:",
    r"^\s*error",
    r"measure .* failed",
    r"meas\w* .*failed",
    r"could not find",
    r"unknown (model|subckt|device)",
    r"fatal",
]
_ERROR_RE = re.compile("|".join(f"(?:{p})" for p in _ERROR_PATTERNS), re.I | re.M)
_MEAS_RE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)\b", re.M | re.I)


class SimError(RuntimeError):
    """A deck that did not give a converged, complete result."""

    def __init__(self, deck: "Deck", why: str):
        super().__init__(f"deck {deck.name} [{deck.hash[:12]}]: {why}")
        self.deck = deck
        self.why = why


def work_dir() -> Path:
    return Path(os.environ.get("RECAPO_WORK", REPO / "work"))


_VERSION_LOCK = threading.Lock()
_VERSION: str | None = None


def ngspice_version() -> str:
    global _VERSION
    with _VERSION_LOCK:
        if _VERSION is None:
            out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
            m = re.search(r"ngspice-\S+", out)
            if not m:
                raise RuntimeError("ngspice not found or unreadable version")
            _VERSION = m.group(0)
        return _VERSION


def render(template: str, **params) -> str:
    """Fill decks/<template>.sp (or a path) with params; a missing placeholder is an error."""
    path = Path(template)
    if not path.suffix:
        path = DECKS / f"{template}.sp"
    text = path.read_text()
    p = {k: _fmt(v) for k, v in params.items()}
    try:
        return string.Template(text).substitute(p)
    except KeyError as e:
        raise KeyError(f"deck template {path.name} needs parameter {e}") from None


def cards(part: str, rows: list[dict]) -> str:
    """One card (or a few lines) per row from decks/parts/<part>.sp, joined: for the pieces of a
    deck whose count follows the cell (one source per input, one print per output)."""
    return "\n".join(render(DECKS / "parts" / f"{part}.sp", **r).rstrip("\n") for r in rows)


def compose_values(xs) -> str:
    """Values for a `compose <name> values ...` line, one per job. ngspice reads that list as one
    expression: "1 -2" is 1 - 2 (measured: "-1 -2 -3 -5 0" gave two values, -11 and 0), so a
    negative value is parenthesised; and one value makes a scalar that cannot be indexed, so a
    pad value ends the list."""
    def one(x):
        t = str(x) if isinstance(x, int) else f"{x:.9g}"
        return f"({t})" if t.startswith("-") else t
    return " ".join([one(x) for x in xs] + ["0"])


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.12g}"
    return str(v)


def corner_params(corner_name: str) -> dict:
    from ..kit import corner

    c = corner(corner_name)
    return {"model_lib": str(kit().model_lib), "process": c.process, "temp": c.temp, "vdd": c.vdd}


@dataclass
class Deck:
    name: str            # human name, e.g. cv_sweep/nfet_01v8/w0.65
    text: str
    meas: list[str] = field(default_factory=list)
    data: list[str] = field(default_factory=list)

    def __post_init__(self):
        for line in self.text.splitlines():
            if line.startswith("*@meas"):
                self.meas += line.split()[1:]
            elif line.startswith("*@data"):
                self.data += line.split()[1:]

    @property
    def hash(self) -> str:
        h = hashlib.sha256()
        # The model path and simulator version are part of the identity of a result.
        for part in (self.text, str(kit().model_lib), ngspice_version(), SPICEINIT):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()


def make_deck(name: str, template: str, corner_name: str | None = None, **params) -> Deck:
    if corner_name is not None:
        params = {**corner_params(corner_name), **params}
    return Deck(name, render(template, **params))


# --- cache -------------------------------------------------------------------------------------

def _cache_path(h: str) -> Path:
    return work_dir() / "cache" / h[:2] / f"{h}.npz"


def cache_load(h: str) -> dict | None:
    p = _cache_path(h)
    if not p.is_file():
        return None
    with np.load(p, allow_pickle=False) as z:
        meas = json.loads(str(z["__meas__"]))
        data = {k[5:]: z[k] for k in z.files if k.startswith("data:")}
    return {"meas": meas, "data": data}


def cache_store(h: str, res: dict) -> None:
    arrays = {"__meas__": np.array(json.dumps(res["meas"]))}
    arrays.update({f"data:{k}": v for k, v in res["data"].items()})
    atomic.savez(_cache_path(h), arrays)


# --- running -----------------------------------------------------------------------------------

_COUNT_LOCK = threading.Lock()


def runs_log() -> Path:
    """The list of real ngspice starts: work/ngspice_runs.txt, or $RECAPO_RUNS_LOG (tests/stages.sh
    gives each test stage its own, so that stages running side by side do not count each other's)."""
    return Path(os.environ.get("RECAPO_RUNS_LOG", work_dir() / "ngspice_runs.txt"))


def _count_run(deck: Deck) -> None:
    # One line per real ngspice start: tests count these to prove a rerun used the cache.
    p = runs_log()
    p.parent.mkdir(parents=True, exist_ok=True)
    with _COUNT_LOCK, open(p, "a") as f:
        f.write(f"{deck.hash} {deck.name}\n")


def runs_count() -> int:
    p = runs_log()
    return len(p.read_text().splitlines()) if p.is_file() else 0


def run_dir(deck: Deck) -> Path:
    """The deck's run folder: one per deck and process (two processes that run the same deck at
    once, e.g. two test stages side by side, never share one); the cache entry is written
    atomically, so both runs leave the same result."""
    return work_dir() / "run" / f"{deck.hash[:16]}.{os.getpid()}"


def parse_meas(log: str) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    for m in _MEAS_RE.finditer(log):
        out.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    return out


def _read_data(path: Path) -> np.ndarray:
    text = path.read_text()
    rows = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith(("#", "*"))]
    try:
        arr = np.array([[float(x) for x in r] for r in rows], dtype=float)
    except ValueError as e:
        raise ValueError(f"{path.name}: non-numeric entry ({e})") from None
    return arr


def check_result(deck: Deck, log: str, run: Path) -> dict:
    bad = _ERROR_RE.search(log)
    if bad:
        line = log[log.rfind("\n", 0, bad.start()) + 1: log.find("\n", bad.end())].strip()
        raise SimError(deck, f"ngspice reported: {line!r}")
    meas = parse_meas(log)
    for name in deck.meas:
        vals = meas.get(name.lower())
        if not vals:
            raise SimError(deck, f".meas {name} missing from the log")
        if not all(math.isfinite(v) for v in vals):
            raise SimError(deck, f".meas {name} is not finite: {vals}")
    data = {}
    for fname in deck.data:
        p = run / fname
        if not p.is_file():
            raise SimError(deck, f"data file {fname} was not written")
        try:
            arr = _read_data(p)
        except ValueError as e:
            raise SimError(deck, str(e)) from None
        if arr.size == 0:
            raise SimError(deck, f"data file {fname} is empty")
        if not np.all(np.isfinite(arr)):
            raise SimError(deck, f"data file {fname} holds NaN/inf")
        data[fname] = arr
    return {"meas": {k: v for k, v in meas.items() if k in {n.lower() for n in deck.meas}}, "data": data}


# jemalloc for ngspice: glibc's malloc is 40 % of the CPU of reading the kit's model library (perf,
# a deck that only loads sky130.lib.spice tt: _int_malloc 22 %, malloc_consolidate 7.5 %), which
# is most of a short deck's time. Measured (bench/ci_time.sh's clone, docs/CI.md): that read 6.1 s
# of CPU with glibc, 3.0 s with jemalloc; an NLDM table deck about 8 % less. The allocator is not
# part of the deck's identity: the results are the same bits (45 decks of every template family
# rerun with it: every .meas line and data file byte-equal; tests/test_runner.py checks a deck).
JEMALLOC = ("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2", "/usr/lib64/libjemalloc.so.2",
            "/usr/lib/libjemalloc.so.2")


def allocator() -> str | None:
    """The jemalloc library ngspice runs with, or None for the system's malloc: RECAPO_MALLOC=system
    asks for the latter, =jemalloc insists on the former (an error if it is not installed);
    unset, jemalloc where installed (.ci/run installs it)."""
    want = os.environ.get("RECAPO_MALLOC", "")
    if want not in ("", "system", "jemalloc"):
        raise ValueError(f"RECAPO_MALLOC={want!r}: give system or jemalloc")
    if want == "system":
        return None
    found = next((p for p in JEMALLOC if os.path.isfile(p)), None)
    if want == "jemalloc" and found is None:
        raise RuntimeError(f"RECAPO_MALLOC=jemalloc but none of {', '.join(JEMALLOC)} exists "
                           "(apt-get install libjemalloc2)")
    return found


def ngspice_env() -> dict:
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_ASCIIRAWFILE="1")
    lib = allocator()
    if lib:
        env["LD_PRELOAD"] = " ".join(x for x in (lib, os.environ.get("LD_PRELOAD", "")) if x)
    return env


def _run_one(deck: Deck) -> dict:
    run = run_dir(deck)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(deck.text)
    (run / ".spiceinit").write_text(SPICEINIT)
    env = ngspice_env()
    with slot():
        _count_run(deck)
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + "\n" + proc.stderr
    (run / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SimError(deck, f"ngspice exit {proc.returncode}: {tail}")
    res = check_result(deck, log, run)
    cache_store(deck.hash, res)
    return res


def _run_once(deck: Deck) -> tuple[dict, str]:
    """_run_one, unless another process or thread is running the same deck: then wait for it and
    read its result from the cache (two test stages side by side asked for the same NLDM decks,
    and both ran them). The lock is per deck hash (flock, freed by the kernel if its holder dies);
    a deck whose run failed is run again by the next one to ask, which meets the same error."""
    p = work_dir() / "locks" / deck.hash[:2] / f"{deck.hash}.lock"
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        c = cache_load(deck.hash)
        if c is not None:
            return c, "ok (run by another worker meanwhile)"
        return _run_one(deck), "ok"


def jobs() -> int:
    # the cores this process may use (taskset, cgroups), not the machine's count
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    v = os.environ.get("RECAPO_JOBS", "")
    if v and not (v.isdigit() and int(v) > 0):
        raise ValueError(f"RECAPO_JOBS={v!r}: give a positive whole number of parallel decks")
    return int(v) if v else max(1, cores)


@contextlib.contextmanager
def slot():
    """One of jobs() slots shared by every process of this work folder: the make stages and test
    stages that run side by side each keep a thread pool of jobs() workers, and without a common
    pool they would start that many ngspice (or Yosys, OpenSTA) runs each. A slot is a lock on
    work/slots/<k> (flock: the kernel frees it when its holder dies, so a crash leaves none held);
    a worker that finds them all held waits and tries again. $RECAPO_SLOTS names the folder where
    processes with work folders of their own share one pool (tests/stages.sh)."""
    n = jobs()
    d = Path(os.environ.get("RECAPO_SLOTS", work_dir() / "slots"))
    d.mkdir(parents=True, exist_ok=True)
    start = threading.get_ident() % n
    while True:
        for k in range(n):
            f = open(d / str((start + k) % n), "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(0.05)


def run(deck: Deck) -> dict:
    return run_all([deck])[0]


def run_all(decks: list[Deck], workers: int | None = None, quiet: bool = False) -> list[dict]:
    """Results in deck order. Cached decks are not run. Errors are gathered and raised together."""
    workers = workers or jobs()
    results: list[dict | None] = [None] * len(decks)
    todo = []
    for i, d in enumerate(decks):
        c = cache_load(d.hash)
        if c is None:
            todo.append(i)
        else:
            results[i] = c
    n = len(todo)
    if n and not quiet:
        print(f"[runner] {len(decks) - n} cached, {n} to run on {min(workers, n)} workers", file=sys.stderr)
    errors: list[SimError] = []
    done = 0
    lock = threading.Lock()

    def work(i):
        nonlocal done
        t0 = time.monotonic()
        try:
            results[i], status = _run_once(decks[i])
        except SimError as e:
            with lock:
                errors.append(e)
            status = f"FAILED: {e.why}"
        with lock:
            done += 1
            if not quiet:
                print(f"[runner] {done}/{n} {decks[i].name} [{decks[i].hash[:12]}] "
                      f"{time.monotonic() - t0:.1f}s {status}", file=sys.stderr)

    if n:
        with ThreadPoolExecutor(max_workers=min(workers, n)) as ex:
            list(ex.map(work, todo))
    if errors:
        if len(errors) == 1:
            raise errors[0]
        raise SimError(errors[0].deck, f"{errors[0].why} (and {len(errors) - 1} more failed decks: "
                       + ", ".join(e.deck.name for e in errors[1:]) + ")")
    return results  # type: ignore[return-value]
