"""Function and state of tri-state, latch and flop cells from their own netlists (docs/SEQUENTIAL.md).

Tri-state (decks/truth_tristate.sp): every input code at DC twice, each output pulled through
R_PULL to 0 and then to the supply. Driven: the same logic level under both pulls; high-Z: the
output follows the pull (a logic level each way). The level recorded for a driven code is the
mean of the two; a high-Z code records None (the code sets no level).

Latch and flop (decks/truth_seq.sp): one clocked sequence per (data code, stored value), each its
own tran from the DC point of a code that determines the state (latch: transparent; flop: CLK = 0
sets the master, and the first pulse stores the value): store, hold while the data toggles with
the clock inactive, pass or capture, hold again. Q is sampled at SAMPLE_AT of every phase and
must equal the kit's Verilog simulated over the same steps (recapo.cell.verilog.Module.simulate)
and be settled (within SETTLED x Vdd of its value at SETTLE_AT of the phase). The phase is
PHASE_K x t_p(inv_1) at the corner (recapo.cell.speed.slowdown).

Classification: a sample between the 20 / 80 % thresholds, a wrong level or an output still moving
is a finding (the cell does not work there: dont_use downstream), except at the logic corner
(tt_025C_1v80), where it is an error naming the deck: there it means a bench or model fault.

Records have the keys of recapo.cell.truth's, so every stage reads them alike: functional,
finding, deck, y_V / level_pct (per output and input code; None where the code sets no level),
bits (None likewise), function, timing_sense; plus `kind`, `three_state` or `next_state`.
Vmin: the same decks at every supply of recapo.cell.truth's grid, each supply a corner of its own
(e.g. tt_025C_0v425) with its own time scale and pull: one deck of the 0.2 V time scale for the
whole grid was measured first, and at 0.35 .. 0.6 V its 4 ms clock ramps raced master and slave
(wrong captures at 7 of 13 supplies, tt 25 C), a property of the stimulus, not of the flop.
"""
from __future__ import annotations

from ..kit import corner as _corner
from ..sim.runner import Deck, SimError, cards, compose_values, make_deck, run_all
from . import logic, netlist as _netlist, sequence, sequential, speed
from .truth import VMIN_START, VMIN_STEP, VMIN_STOP, levels

R_PULL = 100e3          # Ohm at tt_025C_1v80, times the corner's slowdown (docs/SEQUENTIAL.md)
PHASE_K = 200.0         # phase = PHASE_K x t_p(inv_1 at the corner)
RAMP_K = 2.0            # edges of the truth sequences: RAMP_K x t_p(inv_1), near steps
STEPS_PER_PHASE = 100
SAMPLE_AT, SETTLE_AT = 0.95, 0.8
SETTLED = 0.05
LOAD_F = speed.LOAD_F
LOGIC_CORNER = "tt_025C_1v80"


def _label(o: str) -> str:
    return "v_" + o.lower()


def r_pull(corner_name: str) -> dict:
    s = speed.slowdown(corner_name)
    return {"ohm": float(f"{R_PULL * s['value']:.2g}"), "slowdown": s["value"], "decks": s["decks"]}


def _vec(xs) -> str:
    return compose_values(xs)


def grid_corners(condition: str) -> list[str]:
    """The Vmin grid of a process/temperature as corner names (tt_025C_0v20 .. tt_025C_0v60)."""
    n = int(round((VMIN_STOP - VMIN_START) / VMIN_STEP))
    out = []
    for k in range(n + 1):
        i, f = f"{VMIN_START + k * VMIN_STEP:.3f}".split(".")
        out.append(f"{condition}_{i}v{f.rstrip('0').ljust(2, '0')}")
    return out


# --- tri-state ----------------------------------------------------------------------------------

def tristate_deck(c, corner_name: str, source="schematic") -> Deck:
    n = len(c.inputs)
    vs = [_corner(corner_name).vdd]
    rp = r_pull(corner_name)["ohm"]
    outs = [{"name": o.lower(), "node": f"out_{o.lower()}", "rpull": f"{rp:g}"} for o in c.outputs]
    return make_deck(
        f"truth_tristate/{c.name}/{corner_name}/{_netlist.source_name(source)}",
        "truth_tristate", corner_name, netlist=c.netlist(source).deck_text, cell=c.name,
        netlist_name=_netlist.source_name(source), ports=c.instance_nodes(), ncodes=2 ** n,
        rpull=f"{rp:g}", supplies=_vec(vs), nsupplies=len(vs),
        out_labels=" ".join(_label(o) for o in c.outputs),
        input_sources=cards("vdc", [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}", "value": 0}
                                    for p in c.inputs]),
        set_inputs=cards("code_bit", [{"name": f"in_{p.lower()}", "weight": 2 ** (n - 1 - k)}
                                      for k, p in enumerate(c.inputs)]),
        pulls=cards("pull", outs), set_pulls=cards("set_pull", outs),
        print_outputs=cards("echo_v", [{"label": _label(o), "node": f"out_{o.lower()}"} for o in c.outputs]))


def _tristate_rows(c, d: Deck, res: dict) -> list[dict]:
    """Per supply: per output and code the levels under the two pulls, classified."""
    n = 2 ** len(c.inputs)
    m = res["meas"]
    rows_ = len(m["vs"])
    if rows_ % (2 * n) or [int(round(x)) for x in m["pull"]] != [0, 1] * (rows_ // 2):
        raise SimError(d, f"expected whole tables of {n} codes x 2 pulls, got {rows_} rows")
    out = []
    for s in range(0, rows_, 2 * n):
        v = m["vs"][s]
        if [int(round(x)) for x in m["code"][s:s + 2 * n]] != [k // 2 for k in range(2 * n)]:
            raise SimError(d, f"codes out of order at row {s}")
        rec = {"vdd_V": round(v, 6), "y": {}, "bits": {}, "bad": []}
        for o in c.outputs:
            ys = m[_label(o)][s:s + 2 * n]
            y, bits = [], []
            for code in range(n):
                y0, y1 = ys[2 * code], ys[2 * code + 1]
                l0, l1 = levels([y0, y1], v)
                if l0 is not None and l0 == l1:
                    y.append(0.5 * (y0 + y1))
                    bits.append(l0)
                elif (l0, l1) == (0, 1):
                    y.append(None)
                    bits.append(None)
                else:
                    y.append(None)
                    bits.append(None)
                    rec["bad"].append((o, code, y0, y1))
            rec["y"][o], rec["bits"][o] = y, bits
        out.append(rec)
    return out


# --- latch and flop ---------------------------------------------------------------------------

def _codes(n: int):
    return [tuple((k >> (n - 1 - j)) & 1 for j in range(n)) for k in range(2 ** n)]


def sequences(c) -> list[tuple[dict, list[dict], dict]]:
    """(start code, phase changes, info) per job: every data code with each stored value."""
    s = sequential.storage(c)
    clk, data = s.clock, list(s.data)
    out = []
    for code in _codes(len(data)):
        d = dict(zip(data, code))
        flip = {p: 1 - v for p, v in d.items()}
        for q in (0, 1):
            c0 = next(dict(zip(data, x)) for x in _codes(len(data)) if s.next_of(dict(zip(data, x))) == q)
            if s.kind == "flop":
                # store q, hold it with the clock low while the data moves, capture, hold high, fall
                start = {clk: 0, **c0}
                phases = [{clk: 1}, {clk: 0}, d, {clk: 1}, flip, {clk: 0}]
            else:
                # transparent with q, close, hold while the data moves, open (pass), follow, close, hold
                start = {clk: 1, **c0}
                phases = [{clk: 0}, d, {clk: 1}, flip, {clk: 0}, d]
            out.append((start, phases, {"code": d, "stored": q}))
    return out


def seq_jobs(c, P: float, r: float) -> list[sequence.Job]:
    """The sequences as timed jobs: phase k's changes at k x P (one input after another, 2 r
    apart), samples at the end of every phase; expected outputs from the kit's Verilog."""
    jobs = []
    for start, phases, info in sequences(c):
        edges = []
        for k, ch in enumerate(phases):
            for i, (p, v) in enumerate(ch.items()):
                edges.append(sequence.Edge(p, (k + 1) * P + 2 * i * r, r, int(v)))
        steps = [dict(start)] + [dict(ch) for ch in phases]
        expect = c.verilog.simulate(steps)
        n = len(phases) + 1
        jobs.append(sequence.Job(start={p: start[p] for p in c.inputs}, edges=edges, tstop=n * P,
                                 info=info | {"samples": [(k + SAMPLE_AT) * P for k in range(n)],
                                              "settle": [(k + SETTLE_AT) * P for k in range(n)],
                                              "expect": expect, "steps": steps}))
    return jobs


def seq_deck(c, corner_name: str, source="schematic") -> tuple[Deck, list[sequence.Job]]:
    sd = speed.slowdown(corner_name)
    tp = sd["t_p_s"]
    P, r = PHASE_K * tp, RAMP_K * tp
    jobs = seq_jobs(c, P, r)
    ns = len(jobs[0].info["samples"])
    pins = list(c.inputs)
    vs = [_corner(corner_name).vdd]
    tabs = sequence.tables(jobs, pins)
    tabs.append({"name": "tlen", "values": _vec([j.tstop for j in jobs])})
    for m in range(ns):
        tabs.append({"name": f"ts{m}", "values": _vec([j.info["samples"][m] for j in jobs])})
        tabs.append({"name": f"tc{m}", "values": _vec([j.info["settle"][m] for j in jobs])})
    outs = [{"out": o.lower(), "node": f"out_{o.lower()}"} for o in c.outputs]
    d = make_deck(
        f"truth_seq/{c.name}/{corner_name}/{_netlist.source_name(source)}",
        "truth_seq", corner_name, cell=c.name, kind=sequential.kind(c), netlist=c.netlist(source).deck_text,
        netlist_name=_netlist.source_name(source), ports=c.instance_nodes(), njobs=len(jobs),
        cload=LOAD_F, tmax=f"{P / STEPS_PER_PHASE:.6g}", supplies=_vec(vs),
        nsupplies=len(vs),
        meas=" ".join(f"{x}{m}_{o['out']}" for m in range(ns) for o in outs for x in "qc"),
        input_sources=cards("vpwl0", [{"name": f"in_{p.lower()}", "node": f"in_{p.lower()}"} for p in pins]),
        loads=cards("cap", [{"name": o["node"], "node": o["node"], "value": LOAD_F} for o in outs]),
        job_tables=cards("compose", tabs),
        set_inputs=sequence.pwl_cards(pins, {p: f"in_{p.lower()}" for p in pins}, sequence.n_slots(jobs, pins)),
        measure=cards("seqt_sample", [dict(o, m=m) for m in range(ns) for o in outs]))
    return d, jobs


def _seq_rows(c, d: Deck, res: dict, jobs: list[sequence.Job]) -> list[dict]:
    """Per supply: every sample of every job classified against the Verilog's expectation."""
    m = res["meas"]
    nj = len(jobs)
    ns = len(jobs[0].info["samples"])
    if len(m["vs"]) % nj or [int(round(x)) for x in m["job"]] != list(range(nj)) * (len(m["vs"]) // nj):
        raise SimError(d, f"expected whole sets of {nj} jobs in order, got {len(m['job'])}")
    out = []
    for s0 in range(0, len(m["vs"]), nj):
        v = m["vs"][s0]
        rec = {"vdd_V": round(v, 6), "bad": [], "worst": None, "samples": 0}
        for k, j in enumerate(jobs):
            for o in c.outputs:
                for i in range(ns):
                    y = m[f"q{i}_{o.lower()}"][s0 + k]
                    ye = m[f"c{i}_{o.lower()}"][s0 + k]
                    want = j.info["expect"][i][o]
                    dist = min(y / v, 1 - y / v)
                    where = {"job": k, "code": j.info["code"], "stored": j.info["stored"], "sample": i, "output": o,
                             "y_V": y, "level_pct": round(100 * y / v, 3), "expect": want,
                             "steps": j.info["steps"][:i + 1]}
                    if rec["worst"] is None or dist > rec["worst"][0]:
                        rec["worst"] = (dist, where)
                    if want not in "01":
                        continue          # the model itself does not know the level yet (before a first clock)
                    rec["samples"] += 1
                    lvl = levels([y], v)[0]
                    if lvl is None:
                        rec["bad"].append(where | {"why": f"{o} = {y:.4g} V is {100 * y / v:.1f} % of Vdd, not a logic level"})
                    elif lvl != int(want):
                        rec["bad"].append(where | {"why": f"{o} is {lvl}, the kit's Verilog says {want}"})
                    elif abs(y - ye) > SETTLED * v:
                        rec["bad"].append(where | {"why": f"{o} still moves: {ye:.4g} V at {SETTLE_AT:g} of the phase, "
                                                          f"{y:.4g} V at {SAMPLE_AT:g}"})
        out.append(rec)
    return out


def _code_table(c) -> dict:
    """Levels per input code where the code alone sets the output (a latch while transparent),
    None elsewhere: the combinational view the other benches read."""
    s = sequential.storage(c)
    ins = list(c.inputs)
    bits = {o: [] for o in c.outputs}
    for k in range(2 ** len(ins)):
        vals = logic.code_values(k, ins)
        for o in c.outputs:
            if s.kind == "latch" and vals[s.clock] == 1:
                bits[o].append(s.next_of({p: vals[p] for p in s.data}))
            else:
                bits[o].append(None)
    return bits


def truth_deck(c, corner_name: str, source="schematic") -> Deck:
    """The deck whose run decides the cell's record at a corner."""
    if sequential.kind(c) == "tristate":
        return tristate_deck(c, corner_name, source)
    return seq_deck(c, corner_name, source)[0]


# --- records -----------------------------------------------------------------------------------

def _record(c, corner_name: str, d: Deck, kind: str, v: float, source) -> dict:
    return {"cell": c.name, "corner": corner_name, "netlist": _netlist.source_name(source), "deck": d.hash[:12],
            "kind": kind, "units": "V", "inputs": c.inputs, "outputs": c.outputs, "vdd_V": v}


def _finish(c, rec: dict, bits: dict, y: dict) -> dict:
    t = logic.Table(tuple(c.inputs), tuple(c.outputs), {o: tuple(b) for o, b in bits.items()})
    kind = rec["kind"]
    fn = {}
    for o in c.outputs:
        if kind in ("latch", "flop") and o == sequential.storage(c).output:
            fn[o] = sequential.STATE
        else:
            fn[o] = t.function(o)
            logic.check_function(fn[o], list(bits[o]), c.inputs)
    rec.update(functional=True, bits=bits, y_V=y,
               level_pct={o: [None if x is None else round(100 * x / rec["vdd_V"], 3) for x in v] for o, v in y.items()},
               function=fn, timing_sense={o: {p: t.timing_sense(p, o) for p in c.inputs} for o in c.outputs})
    if kind == "tristate":
        rec["three_state"] = sequential.tristate(c).three_state
    else:
        rec["next_state"] = sequential.storage(c).next_state
        rec["clock"] = sequential.storage(c).clock
    return rec


def _not_functional(rec: dict, why: str, worst: tuple | None, corner_name: str, d: Deck) -> dict:
    if corner_name == LOGIC_CORNER:
        raise SimError(d, why)
    rec.update(functional=False, finding=why)
    if worst:
        rec.update(worst_output=worst["output"], worst_code=worst["code"], worst_y_V=worst["y_V"],
                   worst_level_pct=worst["level_pct"], worst_rail_distance_pct=round(100 * worst["dist"], 3))
    return rec


def compute(c, corners, source="schematic") -> dict[str, dict]:
    """Records per corner (see the module docstring); a failed run raises SimError."""
    from .model import cell
    c = cell(c)
    kind = sequential.kind(c)
    if kind == "tristate":
        decks = [(tristate_deck(c, k, source), None) for k in corners]
    else:
        decks = [seq_deck(c, k, source) for k in corners]
    results = run_all([d for d, _ in decks])
    out = {}
    for k, (d, jobs), res in zip(corners, decks, results):
        v = _corner(k).vdd
        rec = _record(c, k, d, kind, v, source)
        if kind == "tristate":
            row = _tristate_rows(c, d, res)[0]
            rec["pull_ohm"] = r_pull(k)["ohm"]
            # the codes' levels under both pulls, % of Vdd, for the report
            rec["levels_pct"] = {o: [[round(100 * res["meas"][_label(o)][2 * i + p] / v, 3) for p in (0, 1)]
                                     for i in range(2 ** len(c.inputs))] for o in c.outputs}
            if row["bad"]:
                o, code, y0, y1 = max(row["bad"], key=lambda b: min(abs(b[2] - b[3]), 1))
                why = (f"code {code:0{len(c.inputs)}b} ({','.join(c.inputs)}): {o} = {y0:.4g} V pulled to 0 and "
                       f"{y1:.4g} V pulled to Vdd ({100 * y0 / v:.1f} / {100 * y1 / v:.1f} % of Vdd): neither driven "
                       "nor high-Z")
                worst = {"output": o, "code": f"{code:0{len(c.inputs)}b}", "y_V": y0, "level_pct": round(100 * y0 / v, 3),
                         "dist": min(y0 / v, 1 - y0 / v)}
                out[k] = _not_functional(rec, why, worst, k, d)
                continue
            ref = {o: [] for o in c.outputs}
            for code in range(2 ** len(c.inputs)):
                got = c.verilog.evaluate(logic.code_values(code, c.inputs))
                for o in c.outputs:
                    ref[o].append(None if got[o] == "z" else int(got[o]))
            if ref != row["bits"]:
                raise SimError(d, f"driven/high-Z table {row['bits']} is not the kit Verilog's {ref}")
            driven = [y / v for o in c.outputs for y in row["y"][o] if y is not None]
            rec["worst_rail_distance_pct"] = float(f"{100 * max(min(f, 1 - f) for f in driven):.3g}")
            out[k] = _finish(c, rec, row["bits"], row["y"])
            continue
        row = _seq_rows(c, d, res, jobs)[0]
        rec["phase_s"] = jobs[0].tstop / (len(jobs[0].info["samples"]))
        rec["samples_checked"] = row["samples"]
        if row["bad"]:
            b = row["bad"][0]
            why = (f"job {b['job']} (data {b['code']}, stored {b['stored']}), sample {b['sample']} after steps "
                   f"{b['steps']}: {b['why']} ({len(row['bad'])} of {row['samples']} samples wrong)")
            w = dict(row["worst"][1], dist=row["worst"][0], code="".join(str(x) for x in row["worst"][1]["code"].values()))
            out[k] = _not_functional(rec, why, w, k, d)
            continue
        # how far the worst sample sits from its rail, % of Vdd (every sample is a logic level here)
        rec["worst_rail_distance_pct"] = float(f"{100 * row['worst'][0]:.3g}")
        bits = _code_table(c)
        y = {o: [None if b is None else b * v for b in bits[o]] for o in c.outputs}
        out[k] = _finish(c, rec, bits, y)
    return out


def vmin(c, conditions, source="schematic") -> dict:
    """Vmin per process/temperature over the supply grid of recapo.cell.truth, same rule: the
    lowest grid supply from which every supply up to the top of the grid works."""
    from .model import cell
    c = cell(c)
    kind = sequential.kind(c)
    grids = {k: grid_corners(k) for k in conditions}
    every = [g for gs in grids.values() for g in gs]
    # every supply's time scale in one parallel run before the decks that use it
    speed.probe_all(list(dict.fromkeys([(speed.REFERENCE_CELL, g) for g in every]
                                       + [(speed.REFERENCE_CELL, speed.REFERENCE_CORNER)])))
    built = {g: (tristate_deck(c, g, source), None) if kind == "tristate" else seq_deck(c, g, source) for g in every}
    results = dict(zip(every, run_all([built[g][0] for g in every])))
    out = {}
    for k, gs in grids.items():
        rows = []
        for g in gs:
            d, jobs = built[g]
            row = (_tristate_rows(c, d, results[g]) if kind == "tristate" else _seq_rows(c, d, results[g], jobs))[0]
            rows.append(row | {"deck": d.hash[:12]})
        vm = None
        for row in reversed(rows):
            if row["bad"]:
                break
            vm = row
        out[k] = {"vmin_V": vm["vdd_V"] if vm else None, "deck": vm["deck"] if vm else rows[-1]["deck"],
                  "at_grid_bottom": bool(vm) and vm is rows[0], "process": k.split("_")[0],
                  "temp_C": _corner(f"{k}_1v80").temp,
                  "scan": [{"vdd_V": row["vdd_V"], "functional": not row["bad"], "deck": row["deck"]} for row in rows]}
    return {"units": "V", "grid_V": [VMIN_START, VMIN_STOP, VMIN_STEP], "netlist": _netlist.source_name(source),
            "rule": "every code driven or high-Z (tri-state) / every sample right and settled (latch, flop), at "
                    "this and every higher grid supply, each supply with its own time scale",
            "conditions": out}
