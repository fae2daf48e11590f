"""reports/recapo.md and the prediction histogram, from the stage summaries in reports/*.json.

Every figure is quoted with its corner, units and deck hash (12 hex). The report only gathers:
each number was measured by its own stage, which also owns the pass/fail decision.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import atomic, unmet
from .kit import SHIPPED_CORNERS, SPINE_CORNERS, reports_dir
from .sim.runner import runs_count

# ngspice starts per (cell, corner) of the spine's a221oi_1 bench, counted in its make log:
# pin charge 15 (calibration per pin and window size, then free and held per pin), NLDM 6 (probe
# and one deck per arc), truth 1 at the three nominal corners; at 0.2 V pin charge needed 40.
SPINE_STARTS = {"tt_025C_1v80": 22, "ss_100C_1v60": 22, "ff_n40C_1v95": 22, "tt_025C_0v20": 41}


class ReportError(RuntimeError):
    pass


def _load(name: str) -> dict:
    p = reports_dir() / f"{name}.json"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run its stage first")
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{p}: not JSON ({e}): run its stage again") from None


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _section_cells(out: list[str]) -> None:
    tr, sp = _load("truth"), _load("speed")
    out += ["## Cells at the spine corners (cell model: truth tables, Vmin, speed probe)", "",
            f"Functional: every output of every code within {tr['thresholds_pct_of_vdd'][0]:g} % / "
            f"{tr['thresholds_pct_of_vdd'][1]:g} % of Vdd from its rail (DC truth table, checked against the "
            "kit's functional Verilog). Not functional: dont_use, measured pin caps, no arcs.", "",
            "| cell | " + " | ".join(SPINE_CORNERS) + " | Vmin tt 25 C / ss 100 C / ff -40 C (V) |",
            "|---|" + "---|" * (len(SPINE_CORNERS) + 1)]
    for cell, d in tr["cells"].items():
        row = []
        for k in SPINE_CORNERS:
            if k not in d["corners"]:
                # every cell runs at every spine corner; a hole is a missing truth run
                raise ReportError(f"truth.json: {cell} has no record at {k}")
            r = d["corners"][k]
            if r["functional"]:
                row.append(f"works [{r['deck']}]")
            else:
                row.append(f"no: {r['worst_output']} at {r['worst_level_pct']:.1f} % of Vdd, code "
                           f"{r['worst_code']} [{r['deck']}]")
        vm = d["vmin_V"]
        out.append(f"| {_short(cell)} | " + " | ".join(row) + " | " +
                   " / ".join(f"{vm[c]['vmin_V']}" + (" (grid bottom)" if vm[c]["at_grid_bottom"] else "")
                              for c in ("tt_025C", "ss_100C", "ff_n40C")) + " |")
    out += ["", f"Speed probe ({sp['rule']}; {sp['load_F'] * 1e15:g} fF on every output): slowest 50 % delay "
            "per cell and corner, s [deck].", "",
            "| cell | " + " | ".join(SPINE_CORNERS) + " |", "|---|" + "---|" * len(SPINE_CORNERS)]
    for cell, d in sp["cells"].items():
        for k in SPINE_CORNERS:
            if k not in d:
                raise ReportError(f"speed.json: {cell} has no speed probe at {k}")
        out.append(f"| {_short(cell)} | " + " | ".join(
            f"{d[k]['delay50_s']:.3g} [{d[k]['deck']}]" for k in SPINE_CORNERS) + " |")
    out += ["", "ngspice starts per cell and corner: truth table 1, speed probe 1, pin charge 1, NLDM 1 (none "
            "where the cell is not functional), i.e. 4 (3); the spine's a221oi_1 bench needed "
            + ", ".join(f"{v} at {k}" for k, v in SPINE_STARTS.items()) + ".", ""]


def _section_device(out: list[str]) -> None:
    cc, fit = _load("charge_check"), _load("cv_fit")
    out += ["## 2. Device LUT, charge cross-check, fit (tt, 25 C)", "",
            "Sign convention: totals Cgg = cgg + cgso + cgdo + cgbo; transcapacitances Cgx = -dQg/dVx "
            f"(positive). Grid |Vgs| x |Vds| 0..1.8 V, step {cc['grid']['step_V']} V, Vbs = 0.", "",
            "| device | cv deck | qg deck | op cgg - dQg/dVg worst | of total | ramp vs op total | ramp vs charge total |",
            "|---|---|---|---|---|---|---|"]
    for name, d in cc["devices"].items():
        s, r = d["sweep"], d["ramp"]
        out.append(f"| {name} | {d['deck']['cv_sweep']} | {d['deck']['qg_sweep']} | "
                   f"{s['worst_abs_fF']:.4f} fF ({s['worst_rel_pct']:.2f} % intrinsic) | "
                   f"{s['worst_rel_of_total_pct']:.2f} % | {r['worst_vs_lut_total']['rel_pct']:+.2f} % "
                   f"[{d['deck']['qg_ramp']}] | {r['worst_vs_charge_total']['rel_pct']:+.2f} % |")
    out += ["", f"Bound (sweep): {cc['bound_sweep']}. The op-point cgg exceeds the charge slope where drain "
            "current flows (UNMET.md); the LUT's charge-based totals agree with the transient gate current and "
            "are what the fit uses.", "",
            f"Fit: {fit['method']}; seed {fit['seed']}; bound {fit['bound']}.", "",
            "| device | train / held-out points | sample sha256/16 | Cgg held-out worst | Cgd held-out worst |",
            "|---|---|---|---|---|"]
    for name, d in fit["devices"].items():
        g, c = d["charge"]["cgg"], d["charge"]["cgd"]
        out.append(f"| {name} | {d['train_size']} / {d['heldout_size']} | {d['sample_sha256_16']} | "
                   f"{g['heldout_worst_rel_pct']:.3f} % ({g['heldout_worst_abs_fF']:.4f} fF) | "
                   f"{c['heldout_worst_rel_pct']:.2f} % ({c['heldout_worst_abs_fF']:.4f} fF) |")
    out.append("")


def _section_ratio(out: list[str]) -> None:
    r = _load("ratio")
    out += ["## 3. Equal rise/fall ratio Wp/Wn (nfet_01v8 / pfet_01v8, tt, 25 C, FO4, 20-80 %)", "",
            f"Rule: {r['rule']}.", "",
            "| corner | result | trise (s) | tfall (s) | iterations | deck |", "|---|---|---|---|---|---|"]
    for c, d in r["corners"].items():
        # every solve writes R (None for a finding), its iterations and decks
        if d["R"] is not None:
            out.append(f"| {c} | Wp/Wn = {d['R']:.4f} (Wn {d['Wn_um']} um, Wp {d['Wp_um']} um) | "
                       f"{d['trise_s']:.4e} | {d['tfall_s']:.4e} | {d['iterations']} | {d['deck']} |")
        else:
            out.append(f"| {c} | finding: {d['text']} | - | - | {d['iterations']} | "
                       f"{', '.join(d['decks'])} |")
    out.append("")


def _section_pincap(out: list[str]) -> None:
    pc, pr = _load("pincap"), _load("predict")
    out += ["## 4. Pin charge over every sensitising side state (fF)", "",
            f"Load {pc['load_fF']} fF on every output (free). Window: {pc['window']}. Gate part: {pc['gate']}; "
            f"Miller: {pc['miller']}. Liberty: {pc['capacitance']}.", "",
            "| cell | corner | pin | states | rise min..max | fall min..max | gate / Miller at the worst rise | deck |",
            "|---|---|---|---|---|---|---|---|"]
    for res in pc["results"]:
        for pin, d in res["pins"].items():
            (r0, r1, rg, rm), (f0, f1, _, _) = d["rise"], d["fall"]   # min, max, gate, Miller (worst state)
            out.append(f"| {_short(res['cell'])} | {res['corner']} | {pin} | {d['states']} | "
                       f"{r0:.3f}..{r1:.3f} | {f0:.3f}..{f1:.3f} | {rg:.3f} / {rm:+.3f} | {res['deck']} |")
    out += ["", f"Prediction of the gate part from the device fit ({pr['method']}); {pr['bound']}.", "",
            "| cell | corner | worst error | worst / bound | deck |", "|---|---|---|---|---|"]
    for cell, ks in pr["cells"].items():
        for k, d in ks.items():
            out.append(f"| {_short(cell)} | {k} | {d['worst_err_pct']:.2f} % | {d['worst_ratio_to_bound']:.2f} | "
                       f"{d['deck']} |")
    out += ["", "QA rule (d) is proven on a planted fault, a patch applied to a copy of the kit's netlist "
            "(tests/test_predict.py, tests/cases/a221oi_1_A1_L2x.patch).", ""]


def _section_liberty(out: list[str]) -> None:
    nl, sh = _load("nldm"), _load("shipped")
    out += ["## 5. NLDM over every side state, Liberty, shipped comparison", "",
            f"{nl['rule']}. Spread = the largest max/min over the table points of an arc's states.", "",
            "| cell | corner | arc | states | cell_rise spread | cell_fall spread | deck |", "|---|---|---|---|---|---|---|"]
    for cell, ks in nl["cells"].items():
        for k, d in ks.items():
            if "not_functional" in d:
                continue        # no arcs where the cell does not work (its truth deck is quoted there)
            for name, a in d["arcs"].items():
                if a["n_states"] < 2:
                    continue
                out.append(f"| {_short(cell)} | {k} | {name} | {a['n_states']} | "
                           f"{a['cell_rise']['spread_max_over_min']:.2f}x | {a['cell_fall']['spread_max_over_min']:.2f}x | "
                           f"{d['deck']} |")
    out += ["", "Arcs with one sensitising state (nor3_4, clkbuf_8, inv_1, nand2_1, mux2i_2 S) have no spread.", "",
            "Shipped comparison (comparison only; pF; median |error| over capacitance, rise_capacitance, "
            f"fall_capacitance of every input pin; bound {sh['bound_median_abs_error_pct']} %):", "",
            "| cell | class | " + " | ".join(SHIPPED_CORNERS) + " |", "|---|---|" + "---|" * len(SHIPPED_CORNERS)]
    for cell, ks in sh["cells"].items():
        cls = next(iter(ks.values()))["class"]
        for k in SHIPPED_CORNERS:
            if k not in ks:
                # every cell is compared at every shipped corner; a "-" would hide the missing one
                raise ReportError(f"shipped.json: {cell} has no comparison at {k}")
        out.append(f"| {_short(cell)} | {cls} | " + " | ".join(
            (f"{ks[k]['median_abs_error_pct']:.1f} % (max {ks[k]['max_abs_error_pct']:.1f} %)"
             + ("" if ks[k]["met"] else " MISS")) for k in SHIPPED_CORNERS) + " |")
    for name, ex in sh["extracted"].items():
        if "error" in ex:
            # recapo.liberty.shipped records a failed comparison and goes on; here it would vanish
            raise ReportError(f"shipped.json: no extracted comparison of {name}: {ex['error']}")
        out.append(f"\nMagic-extracted {_short(name)} at {ex['corner']}: median {ex['median_abs_error_pct']:.1f} % "
                   f"(max {ex['max_abs_error_pct']:.1f} %) [pincap {ex['pincap_deck']}].")
    out.append("")


def _section_tables(out: list[str]) -> None:
    dr, st = _load("drive"), _load("nldm_steps")
    u = dr["units"]
    first = next(iter(next(iter(dr["cells"].values())).values()))
    out += ["## 5a. NLDM axes and limits (docs/NLDM.md)", "",
            f"index_1 = {len(first['index_1'])} input transitions from the "
            "library's fastest edge to max_transition; index_2 = "
            f"{len(first['index_2'])} loads from the cell's smallest "
            f"input pin to max_capacitance ({u['time']}, {u['capacitance']}; drive ladder deck).", "",
            "| cell | corner | max_transition | fastest edge | c_min | max_capacitance | deck |", "|---|---|---|---|---|---|---|"]
    for cell, ks in dr["cells"].items():
        for k, d in ks.items():
            out.append(f"| {_short(cell)} | {k} | {d['max_transition']['value']:g} | {d['fastest_edge']['value']:g} "
                       f"({_short(d['fastest_edge']['cell'])}) | {d['c_min']['value']:g} ({d['c_min']['pin']}) | "
                       + ", ".join(f"{o} {v:g}" for o, v in d["max_capacitance"].items()) + f" | {d['deck']} |")
    out += ["", f"Step and tolerance study ({st['rule']}): largest change of any table value "
            f"{st['worst_pct']} % (bound {st['bound_pct']} %).", "",
            "| cell | corner | cell_rise | cell_fall | rise_transition | fall_transition | deck / fine |",
            "|---|---|---|---|---|---|---|"]
    for cell, ks in st["cells"].items():
        for k, d in ks.items():
            out.append(f"| {_short(cell)} | {k} | " + " | ".join(f"{d['tables'][t]['max_change_pct']:.3g} %" for t in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition")) +
                       f" | {d['deck']} / {d['fine_deck']} |")
    out.append("")


def _section_checks(out: list[str]) -> None:
    vf, pa, st = _load("verify"), _load("path"), _load("shipped_tables")
    cls = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    out += ["## 5b. Tables against an independent simulation (recapo.liberty.verify)", "",
            "Worst error per arc class and corner over index points, geometric midpoints and random points "
            "(table - simulation, worst side state; % of max(|sim|, 40 ps), so +-5 % is the bound "
            "max(5 %, 2 ps)) [deck of the worst point].", "",
            "| corner | " + " | ".join(cls) + " |", "|---|" + "---|" * len(cls)]
    for k, v in vf["corners"].items():
        out.append(f"| {k} | " + " | ".join(
            f"{v['classes'][c]['worst_scaled_pct']:+.2f} % ({v['classes'][c]['n_over']}/{v['classes'][c]['n_points']} over) "
            f"[{v['classes'][c]['worst_at']['deck']}]" for c in cls) + " |")
    out += ["", "## 5c. Timed paths: OpenSTA with SPEF against ngspice (recapo.liberty.path_timing)", "",
            "| corner | chain | input edge | STA ns | SPICE ns | error | deck | SDF annotated |", "|---|---|---|---|---|---|---|---|"]
    for k, v in pa["corners"].items():
        for e, x in v["edges"].items():
            sd = v["sdf_readback"]
            out.append(f"| {k} | {v['top']} | {e} | {x['sta_ns']:.6g} | {x['spice_ns']:.6g} | {x['error_pct']:+.2f} % | "
                       f"{v['deck']} | {sd['annotated']}/{sd['total']} |")
    out += ["", "## 5d. Tables against the kit's (median |error| per table kind, our index points; bound "
            f"{st['bound_median_abs_error_pct']} %)", "",
            "| cell | corner | " + " | ".join(cls + ("rise_constraint", "fall_constraint")) + " |",
            "|---|---|" + "---|" * (len(cls) + 2)]
    for cell, ks in st["cells"].items():
        for k, d in ks.items():
            if "error" in d:
                # a comparison that could not run (recapo.liberty.shipped_tables records it) is no row
                raise ReportError(f"shipped_tables.json: {cell} {k}: no comparison: {d['error']}")
            for c in cls:
                # every cell has the four delay tables; only the constraint kinds are per cell kind
                if c not in d["tables"]:
                    raise ReportError(f"shipped_tables.json: {cell} {k} has no {c} comparison")
            out.append(f"| {_short(cell)} | {k} | " + " | ".join(
                f"{d['tables'][c]['median_abs_error_pct']:.1f} %" + ("" if d["tables"][c]["met"] else " MISS")
                if c in d["tables"] else "-" for c in cls + ("rise_constraint", "fall_constraint")) + " |")
    out.append("")


def _section_verdicts(out: list[str]) -> None:
    """What each written library holds, by the committed verdicts (docs/GATES.md)."""
    from .liberty import verdict
    out += ["## 7. Written libraries: the verdicts (recapo.liberty.verdict, docs/GATES.md)", "",
            "| corner | written | dont_use | left out (gates missed) | timed path |", "|---|---|---|---|---|"]
    bounds = []
    for p in sorted(reports_dir().glob("verdict__*.json")):
        v = verdict.load(p.stem.split("__", 1)[1], reports_dir())
        w = [c for c in verdict.written(v) if v["cells"][c]["functional"]]
        d = [c for c in verdict.written(v) if not v["cells"][c]["functional"]]
        lo = [f"{_short(c)} ({', '.join(g['gate'] for g in v['cells'][c]['gates'] if not g['pass'])})"
              for c in verdict.left_out(v)]
        pa = v.get("path")
        out.append(f"| {v['corner']} | {', '.join(map(_short, w)) or '-'} | {', '.join(map(_short, d)) or '-'} | "
                   f"{'; '.join(lo) or '-'} | {pa['measured'] if pa else 'not timed'} |")
        for ref, kinds in v["class_bounds"].items():
            bounds += [f"| {v['corner']} | {_short(ref)} | {kind} | {b['term_pct']:.2f} % | {b['bound_pct']:.2f} % |"
                       for kind, b in kinds.items()]
    out += ["", "Class bounds of the kit-table gate at ss and ff: 25 % + the reference cell's corner term, at most "
            "50 % (inv_1's term for every cell but inv_1, nand2_1's for inv_1).", "",
            "| corner | reference | kind | term | bound |", "|---|---|---|---|---|"] + bounds + [""]


def _section_seq(out: list[str]) -> None:
    """Tri-state, latch and flop cells (docs/SEQUENTIAL.md): limits, a few table values, constraints."""
    tb, cs = _load("seq_table"), _load("constraint")
    out += ["## 6. Tri-state, latch and flop cells (docs/SEQUENTIAL.md)", "",
            "Delay tables 12 x 10 (recapo.liberty.seq_table, ns, pF): max_capacitance from the cell's own ladder, and the "
            "value at the fastest input and lightest load per arc (worst state) [deck id of the cell's table decks].", "",
            "| cell | corner | max_capacitance | c_min | arcs (cell_rise / cell_fall at index (1, 1)) | deck |",
            "|---|---|---|---|---|---|"]
    for cell, ks in tb["cells"].items():
        for k, d in ks.items():
            arcs = "; ".join(f"{a}: {v['cell_rise_11']} / {v['cell_fall_11']}" for a, v in d["first"].items())
            out.append(f"| {_short(cell)} | {k} | " + ", ".join(f"{o} {v:g}" for o, v in d["drive"]["max_capacitance"].items())
                       + f" | {d['drive']['c_min']['value']:g} ({d['drive']['c_min']['pin']}) | {arcs} | {d['deck']} |")
    out += ["", "Setup, hold, min_pulse_width (recapo.liberty.constraint; bisection, "
            f"{next(iter(next(iter(cs['cells'].values())).values()))['rule']}; ns): the value at the fastest clock and data "
            "edges, and at the slowest, per check (rise_constraint / fall_constraint).", "",
            "| cell | corner | check | fastest | slowest | deck |", "|---|---|---|---|---|---|"]
    for cell, ks in cs["cells"].items():
        for k, d in ks.items():
            for a, v in d["arcs"].items():
                def ends(t):
                    x = v[t]
                    return (x[0], x[-1]) if not isinstance(x[0], list) else (x[0][0], x[-1][-1])
                # a check may have one edge only (a latch's min_pulse_width), never none
                kinds = [t for t in ("rise_constraint", "fall_constraint") if t in v]
                if not kinds:
                    raise ReportError(f"constraint.json: {cell} {k} {a} has no constraint table")
                e = {t: ends(t) if t in v else None for t in ("rise_constraint", "fall_constraint")}
                f = " / ".join(f"{e[t][0]:.4g}" for t in e if e[t])
                sl = " / ".join(f"{e[t][1]:.4g}" for t in e if e[t])
                out.append(f"| {_short(cell)} | {k} | {a} | {f} | {sl} | {d['deck']} |")
    pc = _load("pincap_seq")
    out += ["", f"Pin charge ({pc['capacitance']}; fF): per pin the free value's range over the states, rise / fall "
            "[deck].", "", "| cell | corner | pins |", "|---|---|---|"]
    for r in pc["results"]:
        pins = "; ".join(f"{p} {v['rise'][0]:.3f}..{v['rise'][1]:.3f} / {v['fall'][0]:.3f}..{v['fall'][1]:.3f}"
                         for p, v in r["pins"].items())
        out.append(f"| {_short(r['cell'])} | {r['corner']}{'' if r['functional'] else ' (not functional)'} | "
                   f"{pins} [{r['deck']}] |")
    vs = _load("verify_seq")
    out += ["", "Independent simulation of these tables (recapo.liberty.verify_seq, its own decks and criteria): worst "
            "error per class, % of max(|sim|, 40 ps), so +-5 % is the bound max(5 %, 2 ps); points over / checked.", "",
            "| corner | class | worst | over / points |", "|---|---|---|---|"]
    for k, v in vs["corners"].items():
        for cls, x in v["classes"].items():
            if x["n_points"]:           # a class with no point at this corner has no worst
                out.append(f"| {k} | {cls} | {x['worst_scaled_pct']:+.2f} % [{x['worst_at']['deck']}] | "
                           f"{x['n_over']} / {x['n_points']} |")
    so = _load("seq_signoff")
    out += ["", f"Sign-off of {so['design']} (Yosys tribuf, dfflibmap, abc; OpenSTA checks; SDF round trip), ns:", "",
            "| corner | flop setup | flop hold | latch borrow | latch hold | min_pulse_width | SDF delays / checks |",
            "|---|---|---|---|---|---|---|"]
    for k, v in so["corners"].items():
        if not v["mapped"]:
            out.append(f"| {k} | not mapped: cells working {', '.join(_short(c) for c in v['working_cells'])} | | | | | |")
            continue
        out.append(f"| {k} | {v['flop_setup_ns']:.4g} | {v['flop_hold_ns']:.4g} | {v['latch_borrow_ns']:.4g} | "
                   f"{v['latch_hold_ns']:.4g} | " + ", ".join(f"{a} {b:.4g}" for a, b in v["mpw_ns"].items()) +
                   f" | {v['sdf_delays']} / {v['sdf_checks']} |")
    out.append("")


def histogram() -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pr = _load("predict")
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    for k in ("tt_025C_1v80", "tt_025C_0v20"):
        errs = [p["worst_err_pct"] * (1 if p["pred_gate_fF"] >= p["held_fF"] else -1)
                for ks in pr["cells"].values() if k in ks for p in ks[k]["pins"].values()]
        ax.hist(errs, bins=15, alpha=0.6, label=k)
    for x in (-5, 5):
        ax.axvline(x, color="k", ls=":")
    ax.set_xlabel("gate part: prediction - SPICE, worst state and edge per pin (%)")
    ax.set_ylabel("pins")
    ax.legend(fontsize=6)
    fig.tight_layout()
    p = reports_dir() / "hist_predict.png"
    fig.savefig(p)
    plt.close(fig)
    return p


def build() -> str:
    out = ["# Recapo report: the default cells at the spine corners", "",
           "Generated by `python -m recapo.report` from reports/*.json. Capacitances in fF unless stated; "
           "Liberty values in pF, times in ns; deck hashes are the first 12 hex of the deck's sha256.", ""]
    for section in (_section_cells, _section_device, _section_ratio, _section_pincap, _section_liberty,
                    _section_tables, _section_checks, _section_seq, _section_verdicts):
        try:
            section(out)
        except KeyError as e:
            # a field a stage always writes is gone: name it and the section, never print a gap
            raise ReportError(f"report section {section.__name__.removeprefix('_section_')}: field {e} missing "
                              f"from its stage report in {reports_dir()}") from None
    h = histogram()
    out += ["## Histograms", "", f"![{h.stem}]({h.name})", "![hist_shipped](hist_shipped.png)",
            "![hist_verify](hist_verify.png)", "![hist_shipped_tables](hist_shipped_tables.png)", ""]
    rows = unmet.rows("figures")
    out += ["## Not yet met (UNMET.md)", ""]
    out += [f"- {k}: goal {v[1]}; measured {v[2]}" for k, v in rows.items()] or ["- none"]
    out += ["", "A cached rerun of `make frags` starts no ngspice run (tests/test_ci_sample.py).", ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    text = build()
    atomic.write_text(reports_dir() / "recapo.md", text)
    print(f"wrote {reports_dir() / 'recapo.md'}; ngspice runs recorded on this machine: {runs_count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
