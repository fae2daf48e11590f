"""Layout-extracted netlist of a standard cell: Magic extraction with parasitic capacitances,
checked against the kit's schematic netlist (device types, W/L, Netgen LVS) and by its own truth
table (recapo.cell.truth on the extracted netlist: functional and equal to the cell model's table).

Output: work/results/extract/<cell>.spice, a `.subckt <cell>` with the SAME port order as the
kit's schematic subckt (so any bench can swap one netlist for the other), devices as
sky130_fd_pr__* X-instances with w/l in um (the combined sky130 lib sets `.option scale=1.0u`),
and every parasitic capacitor Magic reports (values in fF). Alongside it
work/results/extract/<cell>.json: devices, LVS verdict, per-pin parasitic capacitance (fF), the
truth deck hash; and reports/extract.json, its small committed summary.

Magic and Netgen run only in work/run/extract/<cell>/ on a copy of the .mag (never in the kit).
The extraction is keyed by a hash of the .mag, the magicrc, our Tcl scripts, this module and the
tool versions:
a rerun with the same key skips Magic and Netgen but still re-checks the netlist it reads back.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from .. import atomic
from ..cell import truth
from ..cell.model import cell as cell_model
from ..cell.netlist import Netlist, parse, subckt_text
from ..kit import Kit, KitError, check_wl, kit, reports_dir
from ..sim import runner

HERE = Path(__file__).resolve().parent
MAGIC_TCL = HERE / "magic" / "extract.tcl"
NETGEN_TCL = HERE / "magic" / "netgen_setup.tcl"
DEFAULT_CELL = "sky130_fd_sc_hd__a221oi_1"
# Extracted and characterised at TRUTH_CORNER beside the schematic: a221oi_1 (the spine cell) and
# fa_1, whose schematic pin caps sit ~40 % under shipped (its inputs are routed across the cell).
CELLS = (DEFAULT_CELL, "sky130_fd_sc_hd__fa_1")
TRUTH_CORNER = "tt_025C_1v80"

# Bounds the result must sit in, else it is an error: a per-input-net parasitic total outside
# this range means the extraction lost the wiring (too low) or merged nets (too high). The top is
# 5 fF, not the spine's 2 fF: fa_1 routes its inputs to 8 gates each across a 20 um wide cell,
# measured 3.07 (A), 2.66 (B), 2.17 (CIN) fF; a merged net would carry a rail's tens of fF.
PIN_CAP_BOUNDS_FF = (0.05, 5.0)

# Ports Magic may add, mapped to the schematic port they are electrically (Magic names the
# substrate VSUBS when a cell does not label it). Anything else unknown is an error.
PORT_ALIASES = {"VSUBS": "VNB"}


class ExtractError(RuntimeError):
    pass


def parse_subckt(text: str, cell: str, where: str = "netlist") -> Netlist:
    """The cell model's one reader (recapo.cell.netlist.parse); W/L in um."""
    return parse(text, cell, where, "extracted")


def device_signature(n: Netlist) -> Counter:
    return Counter((d.model, round(d.w, 4), round(d.l, 4)) for d in n.devices)


# --- cache key ----------------------------------------------------------------------------------

def _tool_version(cmd: list[str], pattern: str) -> str:
    out = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(pattern, out.stdout + out.stderr)
    if not m:
        raise ExtractError(f"cannot read the version of {cmd[0]}")
    return m.group(0)


def source_hash(cell: str, k: Kit) -> str:
    h = hashlib.sha256()
    for p in (mag_path(cell, k), k.magicrc, MAGIC_TCL, NETGEN_TCL, netgen_setup(k), Path(__file__)):
        h.update(p.read_bytes())
        h.update(b"\0")
    h.update(subckt_text(k.cell_spice.read_text(), cell).encode())
    h.update(_tool_version(["magic", "--version"], r"\d+\.\d+\.\d+").encode())
    h.update(_tool_version(["netgen", "-batch", "quit"], r"Netgen \S+").encode())
    return h.hexdigest()


def mag_path(cell: str, k: Kit) -> Path:
    p = k.sc_hd / "mag" / f"{cell}.mag"
    if not p.is_file():
        raise KitError(f"no layout for {cell}: {p}")
    return p


def netgen_setup(k: Kit) -> Path:
    p = k.root / "libs.tech" / "netgen" / f"{k.name}_setup.tcl"
    if not p.is_file():
        raise KitError(f"no Netgen setup in the kit: {p}")
    return p


def results_dir() -> Path:
    return runner.work_dir() / "results" / "extract"


def run_dir(cell: str) -> Path:
    return runner.work_dir() / "run" / "extract" / cell


# --- steps --------------------------------------------------------------------------------------

def _run_magic(cell: str, k: Kit, rd: Path) -> Path:
    shutil.copy2(mag_path(cell, k), rd / f"{cell}.mag")
    env = dict(os.environ, RECAPO_CELL=cell)
    with runner.slot():     # one pool with the ngspice runs
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(k.magicrc), str(MAGIC_TCL)],
                              cwd=rd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + "\n" + proc.stderr
    (rd / "magic.log").write_text(log)
    out = rd / f"{cell}.magic.spice"
    if proc.returncode != 0 or not out.is_file():
        raise ExtractError(f"Magic extraction of {cell} failed (exit {proc.returncode}); see {rd / 'magic.log'}")
    if re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        raise ExtractError(f"Magic reported an error extracting {cell}; see {rd / 'magic.log'}")
    return out


def _interface(cell: str, magic: Netlist, schematic_ports: list[str], magic_text: str) -> tuple[str, str]:
    """Return (subckt text with the schematic's interface, note). If Magic's ports differ in order
    or set, Magic's subckt is renamed <cell>__magic and wrapped."""
    body = subckt_text(magic_text, cell)
    if magic.ports == schematic_ports:
        return body, "ports as extracted"
    conn = []
    for p in magic.ports:
        q = p if p in schematic_ports else PORT_ALIASES.get(p)
        if q is None or q not in schematic_ports:
            raise ExtractError(f"{cell}: Magic port {p!r} has no schematic counterpart")
        conn.append(q)
    missing = set(schematic_ports) - set(conn)
    if missing:
        # An unconnected port would silently change what a bench measures on it.
        raise ExtractError(f"{cell}: Magic netlist lacks ports {sorted(missing)}")
    inner = f"{cell}__magic"
    renamed = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{inner}", body, count=1, flags=re.I | re.M)
    # the wrapper card lives in decks/parts/ like every other piece of SPICE
    wrapper = runner.cards("subckt_wrapper", [{"cell": cell, "ports": " ".join(schematic_ports),
                                               "conn": " ".join(conn), "inner": inner}]) + "\n"
    return renamed + wrapper, f"wrapped: Magic order {' '.join(magic.ports)}"


def canonical_caps(body: str) -> str:
    """Magic writes the parasitic capacitors in a different order from run to run. Sort them by
    (nodes, value) and renumber, so the same layout always gives the same text and deck hash."""
    lines = body.splitlines()
    idx = [i for i, ln in enumerate(lines) if re.match(r"^C\S*\s", ln)]
    caps = sorted((lines[i].split()[1:] for i in idx), key=lambda w: (w[0], w[1], w[2:]))
    for n, (i, w) in enumerate(zip(idx, caps)):
        lines[i] = f"C{n} " + " ".join(w)
    return "\n".join(lines) + ("\n" if body.endswith("\n") else "")


def _run_netgen(cell: str, k: Kit, rd: Path, ext: Path, sch: Path) -> str:
    env = dict(os.environ, RECAPO_NETGEN_SETUP=str(netgen_setup(k)))
    out = rd / "lvs.out"
    with runner.slot():
        proc = subprocess.run(["netgen", "-batch", "lvs", f"{ext.name} {cell}", f"{sch.name} {cell}",
                               str(NETGEN_TCL), out.name, "-json"],
                              cwd=rd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (rd / "netgen.log").write_text(proc.stdout + "\n" + proc.stderr)
    if proc.returncode != 0 or not out.is_file():
        raise ExtractError(f"Netgen failed on {cell} (exit {proc.returncode}); see {rd / 'netgen.log'}")
    finals = re.findall(r"^Final result:\s*(.+)$", out.read_text(), re.M)
    if not finals:
        raise ExtractError(f"Netgen gave no final result for {cell}; see {out}")
    verdict = finals[-1].strip()
    if "Circuits match uniquely" not in verdict:
        raise ExtractError(f"LVS of {cell}: {verdict!r}; see {out}")
    # Netgen still says "match uniquely" when only W/L differ; those are errors for us too.
    if re.search(r"property errors", out.read_text(), re.I):
        raise ExtractError(f"LVS of {cell}: {verdict} but property (W/L) errors; see {out}")
    return verdict


def check_devices(cell: str, ext: Netlist, sch: Netlist, k: Kit) -> None:
    for d in ext.devices:
        try:
            check_wl(d.model, d.w, d.l, k=k)
        except KitError as e:
            raise ExtractError(f"{cell}: extracted {d.name}: {e}") from None
    se, ss = device_signature(ext), device_signature(sch)
    if se != ss:
        raise ExtractError(f"{cell}: extracted devices {dict(se)} differ from the schematic {dict(ss)}")


def pin_caps(n: Netlist, pins: list[str]) -> dict[str, float]:
    """Total parasitic capacitance (fF) on each pin net: every capacitor with one end on it."""
    out = {}
    for p in pins:
        on = [c for _, a, b, c in n.caps if p in (a, b) and a != b]
        if not on:
            # sum() of nothing is 0 fF: a pin net missing from the netlist (or named otherwise)
            # would read as a pin without wiring; Magic (cthresh 0) puts capacitors on every pin
            raise ExtractError(f"{n.cell}: no parasitic capacitor on pin {p} in the extracted netlist")
        out[p] = sum(on)
    return out


def truth_check(cell: str) -> dict:
    """The extracted netlist's own truth table (recapo.cell.truth, deck truth_table) at TRUTH_CORNER:
    it must be functional and equal the cell model's table (the schematic's, checked against the
    kit Verilog). A difference is an error naming the truth deck."""
    c = cell_model(cell)
    r = truth.status(c, TRUTH_CORNER, "extracted")
    where = f"truth_table [{r['deck']}] {TRUTH_CORNER} extracted"
    if not r["functional"]:
        raise ExtractError(f"{cell}: {where}: not functional: {r['finding']}")
    want = {o: list(b) for o, b in c.table().bits.items()}
    if r["bits"] != want:
        raise ExtractError(f"{cell}: {where}: truth table {r['bits']} differs from the schematic's {want}")
    return {"deck": r["deck"], "corner": TRUTH_CORNER, "units": "V", "functional": True,
            "function": r["function"], "worst_rail_distance_pct": r["worst_rail_distance_pct"],
            "equals_schematic_table": True}


# --- top level ----------------------------------------------------------------------------------

def extract_cell(cell: str = DEFAULT_CELL, k: Kit | None = None) -> Path:
    """Extract `cell`, check it, write work/results/extract/<cell>.{spice,json}; return the .spice."""
    k = (k or kit()).check()
    key = source_hash(cell, k)
    res_dir = results_dir()
    res_dir.mkdir(parents=True, exist_ok=True)
    out_spice, out_json = res_dir / f"{cell}.spice", res_dir / f"{cell}.json"
    sch_text = subckt_text(k.cell_spice.read_text(), cell)
    sch = parse_subckt(sch_text, cell)

    prev = json.loads(out_json.read_text()) if out_json.is_file() else {}
    if prev.get("source_hash") == key and out_spice.is_file():
        text = out_spice.read_text()
        lvs = prev["lvs"]
        note = prev["interface"]
    else:
        rd = run_dir(cell)
        if rd.exists():
            shutil.rmtree(rd)
        rd.mkdir(parents=True)
        magic_text = _run_magic(cell, k, rd).read_text()
        magic = parse_subckt(magic_text, cell)
        body, note = _interface(cell, magic, sch.ports, magic_text)
        body = canonical_caps(body)
        header = (f"* {cell} extracted by Magic from the kit layout libs.ref/sky130_fd_sc_hd/mag/{cell}.mag\n"
                  f"* (ext2spice lvs, cthresh 0: devices plus every parasitic capacitor, in fF).\n"
                  f"* w/l in um: the sky130 model library sets .option scale=1.0u.\n"
                  f"* Interface = the kit schematic subckt ({note}).\n")
        # No source hash in the text: the truth deck's hash must change only with the netlist.
        text = header + body
        (rd / "extracted.spice").write_text(text)
        (rd / "schematic.spice").write_text(f"* kit schematic subckt of {cell}\n" + sch_text)
        lvs = _run_netgen(cell, k, rd, rd / "extracted.spice", rd / "schematic.spice")
        atomic.write_text(out_spice, text)

    ext = parse_subckt(text, cell if note == "ports as extracted" else f"{cell}__magic")
    check_devices(cell, ext, sch, k)
    top_ports = subckt_text(text, cell).split("\n", 1)[0].split()[2:]
    if top_ports != sch.ports:
        raise ExtractError(f"{cell}: interface {top_ports} is not the schematic's {sch.ports}")
    pins = cell_model(cell).inputs
    caps = pin_caps(ext, pins)
    lo, hi = PIN_CAP_BOUNDS_FF
    for p, c in caps.items():
        if not lo <= c <= hi:
            raise ExtractError(f"{cell}: parasitic capacitance on {p} is {c:.4g} fF, outside [{lo}, {hi}] fF")
    tt = truth_check(cell)
    summary = {
        "cell": cell, "source_hash": key, "spice": str(out_spice.relative_to(runner.work_dir())),
        "ports": sch.ports, "interface": note, "lvs": lvs,
        "devices": [{"name": d.name, "model": d.model, "d": d.d, "g": d.g, "s": d.s, "b": d.b,
                     "w_um": d.w, "l_um": d.l} for d in ext.devices],
        "n_caps": len(ext.caps), "n_caps_nonzero": sum(1 for c in ext.caps if c[3] != 0),
        "units": "fF", "total_cap_fF": sum(c[3] for c in ext.caps),
        "pin_cap_fF": caps, "truth": tt,
    }
    atomic.write_json(out_json, summary)
    return out_spice


def main(argv: list[str] | None = None) -> int:
    cells = (argv if argv is not None else sys.argv[1:]) or list(CELLS)
    report = {}
    for cell in cells:
        p = extract_cell(cell)
        s = json.loads(p.with_suffix(".json").read_text())
        report[cell] = {"ports": s["ports"], "lvs": s["lvs"], "n_devices": len(s["devices"]),
                        "units": "fF", "pin_cap_fF": {k: round(v, 5) for k, v in s["pin_cap_fF"].items()},
                        "total_cap_fF": round(s["total_cap_fF"], 5), "source_hash": s["source_hash"][:12],
                        "truth": {x: s["truth"][x] for x in ("deck", "corner", "functional", "function",
                                                             "equals_schematic_table")}}
        print(f"{cell}: {p}  LVS: {s['lvs']}  pin parasitics (fF): "
              + ", ".join(f"{k}={v:.4f}" for k, v in s["pin_cap_fF"].items()))
    rep = reports_dir() / "extract.json"
    rep.parent.mkdir(exist_ok=True)
    atomic.write_json(rep, report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
