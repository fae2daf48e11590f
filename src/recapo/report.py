"""reports/spine.md and its error histograms, from the stage summaries in reports/*.json.

Every figure is quoted with its corner, units and deck hash (12 hex). The report only gathers:
each number was measured by its own stage, which also owns the pass/fail decision.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import atomic
from . import unmet
from .kit import REPO, SPINE_CORNERS
from .runner import runs_count

REPORTS = REPO / "reports"
CELL = "sky130_fd_sc_hd__a221oi_1"


def _load(name: str) -> dict:
    p = REPORTS / f"{name}.json"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run its stage first (make {name})")
    return json.loads(p.read_text())


def _section_device(out: list[str]) -> None:
    cc, fit = _load("charge_check"), _load("cv_fit")
    out += ["## 2. Device LUT, charge cross-check, fit (tt, 25 C)", "",
            "Sign convention: totals Cgg = cgg + cgso + cgdo + cgbo; transcapacitances Cgx = -dQg/dVx "
            "(positive). Grid |Vgs| x |Vds| 0..1.8 V, step "
            f"{cc['grid']['step_V']} V, Vbs = 0.", "",
            "| device | cv deck | qg deck | op cgg - dQg/dVg worst | of total | ramp vs op total | ramp vs charge total |",
            "|---|---|---|---|---|---|---|"]
    for name, d in cc["devices"].items():
        s, r = d["sweep"], d["ramp"]
        out.append(f"| {name} | {d['deck']['cv_sweep']} | {d['deck']['qg_sweep']} | "
                   f"{s['worst_abs_fF']:.4f} fF ({s['worst_rel_pct']:.2f} % intrinsic) | "
                   f"{s['worst_rel_of_total_pct']:.2f} % | {r['worst_vs_lut_total']['rel_pct']:+.2f} % "
                   f"[{d['deck']['qg_ramp']}] | {r['worst_vs_charge_total']['rel_pct']:+.2f} % |")
    out += ["", f"Bound (sweep): {cc['bound_sweep']}; bound (ramp): "
            f"{next(iter(cc['devices'].values()))['ramp']['bound']}. The op-point cgg exceeds the charge "
            "slope where drain current flows (UNMET.md); the LUT's charge-based totals (cgg_q) agree with "
            "the transient gate current and are what the fit uses.", "",
            f"Fit: {fit['method']}; seed {fit['seed']}; bound {fit['bound']}.", "",
            "| device | train / held-out points | sample sha256/16 | Cgg held-out worst | Cgg held-out median | Cgd held-out worst |",
            "|---|---|---|---|---|---|"]
    for name, d in fit["devices"].items():
        g, c = d["charge"]["cgg"], d["charge"]["cgd"]
        out.append(f"| {name} | {d['train_size']} / {d['heldout_size']} | {d['sample_sha256_16']} | "
                   f"{g['heldout_worst_rel_pct']:.3f} % ({g['heldout_worst_abs_fF']:.4f} fF) | "
                   f"{g['heldout_median_rel_pct']:.4f} % | {c['heldout_worst_rel_pct']:.2f} % "
                   f"({c['heldout_worst_abs_fF']:.4f} fF) |")
    out.append("")


def _section_ratio(out: list[str]) -> None:
    r = _load("ratio")
    out += ["## 3. Equal rise/fall ratio Wp/Wn (nfet_01v8 / pfet_01v8, tt, 25 C, FO4, 20-80 %)", "",
            f"Rule: {r['rule']}.", "",
            "| corner | result | trise (s) | tfall (s) | iterations | deck |", "|---|---|---|---|---|---|"]
    for c, d in r["corners"].items():
        if d.get("R") is not None:
            out.append(f"| {c} | Wp/Wn = {d['R']:.4f} (Wn {d['Wn_um']} um, Wp {d['Wp_um']} um) | "
                       f"{d['trise_s']:.4e} | {d['tfall_s']:.4e} | {d['iterations']} | {d['deck']} |")
        else:
            out.append(f"| {c} | finding (see below) | - | - | {d.get('iterations', 0)} | "
                       f"{', '.join(d.get('decks', []))} |")
    out.append("")
    out += [f"- {d['text']}" for d in r["corners"].values() if d.get("R") is None]
    out.append("")


def _section_pincap(out: list[str]) -> None:
    pc, pr = _load("pincap"), _load("predict")
    out += ["## 4. Pin charge (gate = held output, Miller = free - held)", "",
            f"Load on Y (free): {pc['load_fF']} fF. Window: {pc['window']}. Liberty `capacitance`: "
            f"{pc['capacitance']}.", "",
            "| corner | netlist | pin | rise free / gate / Miller (fF) | fall free / gate / Miller (fF) | "
            "window rise (s) | decks free/held |", "|---|---|---|---|---|---|---|"]
    for res in pc["results"]:
        for pin, d in res["pins"].items():
            r, f = d["rise"], d["fall"]
            w = r["window_s"][1] - r["window_s"][0]
            out.append(f"| {res['corner']} | {res['netlist']} | {pin} | {r['free_fF']:.3f} / {r['held_fF']:.3f} / "
                       f"{r['miller_fF']:.3f} | {f['free_fF']:.3f} / {f['held_fF']:.3f} / {f['miller_fF']:.3f} | "
                       f"{w:.3e} | {r['deck']['free']}/{r['deck']['held']} |")
    out += ["", f"Prediction from the device fit ({pr['method']}); {pr['bound']}.", "",
            "| corner | pin | edge | held (fF) | predicted gate (fF) | error | free (fF) | predicted total | error |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, pins in pr["corners"].items():
        for pin, edges in pins.items():
            for e, d in edges.items():
                out.append(f"| {c} | {pin} | {e} | {d['held_fF']:.4f} | {d['pred_gate_fF']:.4f} | "
                           f"{d['err_pct']:+.2f} % ({d['err_fF']:+.4f} fF) | {d['free_fF']:.4f} | "
                           f"{d['pred_total_fF']:.4f} | {d['total_err_pct']:+.2f} % |")
    for c, w in pr["worst"].items():
        out.append(f"\nWorst at {c}: gate {w['gate_err_pct']:.2f} % ({w['gate_err_fF']:.4f} fF), "
                   f"total {w['total_err_pct']:.2f} % ({w['total_err_fF']:.4f} fF).")
    q = pr["qa_rule_d"]
    out += ["", f"QA rule (d), {q['netlist']} at {q['corner']}: flagged {q['flagged']}.", ""]


def _section_liberty(out: list[str]) -> None:
    sh, tr = _load("shipped"), _load("truth")
    out += ["## 5. Liberty, sign-off, QA", ""]
    tsch = tr["netlists"]["schematic"]
    for c in SPINE_CORNERS:
        d = tsch.get(c)
        if d is None:
            continue
        if d.get("function"):
            out.append(f"- {c}: function `{d['function']}` from truth deck {d['deck']}; all arcs "
                       f"{sorted(set(d['timing_sense'].values()))}.")
        else:
            out.append(f"- {c}: not functional (truth deck {d['deck']}): {d.get('finding', '')}")
    if "vmin_V" in tr:
        out.append(f"- Vmin scan: {json.dumps(tr['vmin_V'])}")
    out += ["", "Shipped comparison (pF; median |error| over capacitance, rise_capacitance, fall_capacitance "
            f"of the five pins; bound {sh['bound_median_abs_error_pct']} %):", "",
            "| corner | netlist | median abs error | max abs error |", "|---|---|---|---|"]
    for c, d in list(sh["corners"].items()) + [("extracted", sh["extracted"])]:
        out.append(f"| {d['corner']} | {d['netlist']} | {d['median_abs_error_pct']:.2f} % | {d['max_abs_error_pct']:.2f} % |")
    out.append("")


def _finish(plt, fig, ax, xlabel: str, ylabel: str, name: str) -> Path:
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=6)
    fig.tight_layout()
    p = REPORTS / name
    fig.savefig(p)
    plt.close(fig)
    return p


def histograms() -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pr, sh = _load("predict"), _load("shipped")
    paths = []
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    for c, pins in pr["corners"].items():
        gate = [d["err_pct"] for edges in pins.values() for d in edges.values()]
        tot = [d["total_err_pct"] for edges in pins.values() for d in edges.values()]
        ax.hist(gate, bins=15, alpha=0.6, label=f"gate {c}")
        ax.hist(tot, bins=15, alpha=0.6, histtype="step", label=f"total {c}")
    ax.axvline(-5, color="k", ls=":")
    ax.axvline(5, color="k", ls=":")
    paths.append(_finish(plt, fig, ax, "prediction error vs SPICE (%)", "pin x edge", "hist_predict.png"))

    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    for c, d in list(sh["corners"].items()) + [("tt_025C_1v80 extracted", sh["extracted"])]:
        errs = [v["error_pct"] for pin in d["pins"].values() for v in pin.values()]
        ax.hist(errs, bins=12, alpha=0.6, label=c)
    paths.append(_finish(plt, fig, ax, "ours - shipped (% of shipped)", "pin attributes", "hist_shipped.png"))
    return paths


def build() -> str:
    out = ["# Recapo spine report: sky130_fd_sc_hd__a221oi_1", "",
           "Generated by `python -m recapo.report` from reports/*.json. Capacitances in fF unless "
           "stated; Liberty values in pF; deck hashes are the first 12 hex of the deck's sha256.", ""]
    _section_device(out)
    _section_ratio(out)
    _section_pincap(out)
    _section_liberty(out)
    hist = histograms()
    out += ["## Histograms", ""] + [f"![{p.stem}]({p.name})" for p in hist] + [""]
    rows = unmet.rows()
    out += ["## Not yet met (UNMET.md)", ""]
    out += [f"- {k}: goal {v[1]}; measured {v[2]}" for k, v in rows.items()] or ["- none"]
    out += ["", "A cached rerun of `make` starts no ngspice run (tests/test_make_cached.py).", ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    text = build()
    atomic.write_text(REPORTS / "spine.md", text)
    print(f"wrote {REPORTS / 'spine.md'}; ngspice runs recorded on this machine: {runs_count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
