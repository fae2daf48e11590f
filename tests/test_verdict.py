"""Verdicts and the written library (issue 14, docs/GATES.md): recapo.liberty.verdict and the merge.

(a) the gates on synthetic figures: just inside and just past each bound, each side; one cell of
    several that misses while the rest pass, for each gate kind; a gate that cannot run;
(b) the class bound at ss/ff: the corner term on unequal inputs in both orders, the cap, inv_1
    judged by nand2_1's term;
(c) the merge: only cells whose verdict passes, a fragment without a verdict refused;
(d) the committed state: each sample holds exactly the cells its committed verdict passes, the
    verdicts are what the committed reports give, UNMET.md's left-out part is what they give;
(e) CI recomputes the verdicts of its fixed sample from the fragments it regenerates;
(f) patched copies (tests/cases/verdict_*.patch): a writer that writes a left-out cell anyway
    makes the kit gate fail on its library; a verdict that drops a cell makes the merge fail.
"""
import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import CI_CELLS, CI_CORNERS, REPO

from recapo.kit import SHIPPED_CORNERS, SPINE_CORNERS
from recapo.liberty import shipped, shipped_tables as st, verdict as V, writer

INV, NAND, A221, MUX = (f"sky130_fd_sc_hd__{c}" for c in ("inv_1", "nand2_1", "a221oi_1", "mux2i_2"))
TT, SS, FF, LOW = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_025C_0v20"
REPORTS = REPO / "reports"


# --- synthetic figures --------------------------------------------------------------------------

def _tables(signed: dict[str, float], n=10) -> dict:
    return {"tables": {k: {"median_abs_error_pct": abs(v), "median_error_pct": v, "n": n} for k, v in signed.items()}}


def _pincap(med: float) -> dict:
    return {"median_abs_error_pct": med, "n": 9, "max_abs_error_pct": med + 1, "pincap_deck": "0" * 12}


def _verify(over: int = 0, n: int = 10) -> dict:
    return {k: {"n_points": n, "n_over": over, "worst_scaled_pct": 1.0, "deck": "1" * 12} for k in V.DELAY_KINDS}


def _flat(v: float) -> dict:
    return {k: v for k in V.DELAY_KINDS}


def _inputs(corner: str, cells: list[str], pin=10.0, tab=None, ver=None) -> tuple:
    """compute()'s inputs: every cell functional, the reference cells' tables at tt and `corner`."""
    pincap = {c: {corner: _pincap(pin)} for c in cells}
    tables = {c: {corner: _tables(tab or _flat(10.0))} for c in cells}
    for ref in (INV, NAND):
        tables.setdefault(ref, {}).setdefault(TT, _tables(_flat(10.0)))
        tables[ref].setdefault(corner, _tables(_flat(10.0)))
    verify = {"corners": {corner: {"cells": {c: ver if ver is not None else _verify() for c in cells}}}}
    return {c: True for c in cells}, pincap, tables, verify, {"corners": {}}


def _compute(corner, cells, *a, **kw):
    functional, pincap, tables, verify, vseq = _inputs(corner, cells, *a, **kw)
    return V.compute(corner, cells, functional, pincap, tables, verify, vseq)


@pytest.mark.parametrize("med, ok", [(24.99, True), (25.0, True), (25.01, False)])
def test_kit_pincap_bound_edges(med, ok):
    v = _compute(TT, [A221], pin=med)
    assert (v["cells"][A221]["verdict"] == "written") is ok
    g = v["cells"][A221]["gates"][0]
    assert g["gate"] == "kit_pincap" and g["pass"] is ok and g["bound"] == 25.0


@pytest.mark.parametrize("kind", V.DELAY_KINDS + ("rise_constraint", "fall_constraint"))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("med, ok", [(24.99, True), (25.01, False)])
def test_kit_table_bound_edges_at_tt(kind, sign, med, ok):
    tab = {**_flat(10.0), kind: sign * med}
    v = _compute(TT, [A221], tab=tab)["cells"][A221]
    assert (v["verdict"] == "written") is ok
    assert [g["figure"] for g in v["gates"] if not g["pass"]] == ([] if ok else [f"shipped_tables.median.a221oi_1.{kind}.{TT}"])


def _with_ref(corner, ref_tt: float, ref_k: float, ref=INV):
    """compute() inputs whose reference cell's signed median of every delay kind is ref_tt at tt
    and ref_k at `corner` (the other reference cell stays flat)."""
    functional, pincap, tables, verify, vseq = _inputs(corner, [A221])
    tables[ref] = {TT: _tables(_flat(ref_tt)), corner: _tables(_flat(ref_k))}
    return functional, pincap, tables, verify, vseq


@pytest.mark.parametrize("corner", [SS, FF])
@pytest.mark.parametrize("ref_tt, ref_k", [(10.0, -10.0), (-10.0, 10.0), (20.0, 0.0), (0.0, 20.0)])
def test_corner_term_on_unequal_inputs_both_orders(corner, ref_tt, ref_k):
    b = V.class_bounds(_with_ref(corner, ref_tt, ref_k)[2], corner)
    want = 100 * abs(1 - (1 + ref_k / 100) / (1 + ref_tt / 100))
    for kind in V.DELAY_KINDS:
        assert b[INV][kind]["term_pct"] == pytest.approx(want, abs=1e-3)
        assert b[INV][kind]["bound_pct"] == pytest.approx(min(25 + want, 50), abs=1e-3)
        assert b[NAND][kind]["term_pct"] == 0.0


@pytest.mark.parametrize("corner", [SS, FF])
def test_class_bound_edges_and_cap(corner):
    # inv_1 1.10 at tt, 0.88 at the corner: term 20 %, bound 45 %
    inputs = _with_ref(corner, 10.0, -12.0)
    assert V.class_bounds(inputs[2], corner)[INV]["cell_rise"]["bound_pct"] == pytest.approx(45.0)
    for med, ok in ((44.99, True), (45.01, False), (-44.99, True), (-45.01, False)):
        functional, pincap, tables, verify, vseq = copy.deepcopy(inputs)
        tables[A221][corner] = _tables({**_flat(10.0), "cell_rise": med})
        v = V.compute(corner, [A221], functional, pincap, tables, verify, vseq)
        assert (v["cells"][A221]["verdict"] == "written") is ok, med
    # a term of 40 % caps the bound at 50 %
    b = V.class_bounds(_with_ref(corner, 0.0, 40.0)[2], corner)
    assert b[INV]["cell_fall"]["bound_pct"] == 50.0
    # constraint kinds and pin caps keep 25 % at the corner
    functional, pincap, tables, verify, vseq = copy.deepcopy(inputs)
    tables[A221][corner] = _tables({**_flat(10.0), "rise_constraint": 25.01})
    assert V.compute(corner, [A221], functional, pincap, tables, verify, vseq)["cells"][A221]["verdict"] == "left_out"
    pincap[A221][corner] = _pincap(25.01)
    tables[A221][corner] = _tables(_flat(10.0))
    assert V.compute(corner, [A221], functional, pincap, tables, verify, vseq)["cells"][A221]["verdict"] == "left_out"


def test_inv_1_is_judged_by_nand2_1s_term():
    functional, pincap, tables, verify, vseq = _inputs(SS, [INV, A221])
    tables[INV] = {TT: _tables(_flat(10.0)), SS: _tables(_flat(-12.0))}        # inv_1's term 20 %: bound 45
    tables[NAND] = {TT: _tables(_flat(0.0)), SS: _tables(_flat(5.0))}          # nand2_1's term 5 %: bound 30
    tables[A221][SS] = _tables({**_flat(0.0), "cell_rise": 40.0})
    tables[INV][SS] = _tables({**_flat(-12.0), "cell_rise": 35.0})              # its own figure
    v = V.compute(SS, [INV, A221], functional, pincap, tables, verify, vseq)
    assert v["cells"][A221]["verdict"] == "written"                               # 40 <= 45 (inv_1's term)
    assert v["cells"][INV]["verdict"] == "left_out"                               # 35 > 30 (nand2_1's term)
    g = next(g for g in v["cells"][INV]["gates"] if g["gate"] == "kit_table.cell_rise")
    assert g["bound"] == pytest.approx(30.0) and "nand2_1" in g["basis"]


def test_no_wider_bound_at_tt_or_where_the_kit_ships_none():
    inputs = _with_ref(TT, 10.0, -12.0)
    assert V.class_bounds(inputs[2], TT) == {} and V.class_bounds(inputs[2], LOW) == {}


def test_class_bound_without_its_reference_fails():
    functional, pincap, tables, verify, vseq = _inputs(SS, [A221])
    del tables[INV][TT]
    with pytest.raises(V.VerdictError, match="inv_1"):
        V.compute(SS, [A221], functional, pincap, tables, verify, vseq)
    tables[INV][TT] = {"tables": {"cell_rise": {"median_abs_error_pct": 1.0, "n": 1}}}        # garbled
    with pytest.raises(V.VerdictError, match="median"):
        V.compute(SS, [A221], functional, pincap, tables, verify, vseq)


@pytest.mark.parametrize("over, n, ok", [(0, 10, True), (1, 10, False), (0, 0, False)])
def test_verify_gate_edges(over, n, ok):
    v = _compute(TT, [A221], ver=_verify(over, n))["cells"][A221]
    assert (v["verdict"] == "written") is ok


def test_a_cell_without_a_verification_record_is_not_judged():
    functional, pincap, tables, verify, vseq = _inputs(TT, [A221, MUX])
    del verify["corners"][TT]["cells"][MUX]
    v = V.compute(TT, [A221, MUX], functional, pincap, tables, verify, vseq)
    assert v["cells"][A221]["verdict"] == "written" and v["cells"][MUX]["verdict"] == "left_out"
    assert "not judged" in v["cells"][MUX]["gates"][-1]["measured"]
    # a missing kit record is not a pass either
    functional, pincap, tables, verify, vseq = _inputs(TT, [A221, MUX])
    del pincap[MUX]
    del tables[A221]
    v = V.compute(TT, [A221, MUX], functional, pincap, tables, verify, vseq)
    assert v["cells"][A221]["verdict"] == v["cells"][MUX]["verdict"] == "left_out"


@pytest.mark.parametrize("which", ["pincap", "table", "verify"])
@pytest.mark.parametrize("bad", [0, 1, 2])
def test_one_cell_of_several_misses(which, bad):
    cells = [A221, MUX, NAND]
    functional, pincap, tables, verify, vseq = _inputs(TT, cells)
    c = cells[bad]
    if which == "pincap":
        pincap[c][TT] = _pincap(25.5)
    elif which == "table":
        tables[c][TT] = _tables({**_flat(10.0), "fall_transition": -30.0})
    else:
        verify["corners"][TT]["cells"][c] = {**_verify(), "cell_fall": {**_verify()["cell_fall"], "n_over": 1}}
    v = V.compute(TT, cells, functional, pincap, tables, verify, vseq)
    assert V.left_out(v) == [c] and V.written(v) == [x for x in cells if x != c]


def test_not_functional_is_dont_use_without_gates():
    functional, pincap, tables, verify, vseq = _inputs(LOW, [A221, INV])
    functional[A221] = False
    verify["corners"][LOW]["cells"][INV] = _verify(over=3)
    v = V.compute(LOW, [A221, INV], functional, {}, {}, verify, vseq)
    assert v["cells"][A221]["verdict"] == "dont_use" and v["cells"][A221]["gates"] == []
    assert v["cells"][INV]["verdict"] == "left_out"
    assert all(not g["gate"].startswith("kit") for g in v["cells"][INV]["gates"])
    assert V.written(v) == [A221]


def test_unmet_rows_name_the_cell_gate_and_figure():
    v = _compute(TT, [A221], pin=39.5)
    rows = V.unmet_rows(v)
    assert len(rows) == 1 and rows[0].startswith(f"| left_out.a221oi_1.{TT} | kit pin-capacitance median <= 25 %")
    assert "39.5 %" in rows[0] and rows[0].rstrip().endswith("| 14 |")
    assert V.unmet_rows(_compute(TT, [A221])) == []


# --- the path gate ------------------------------------------------------------------------------

def _path(errs: dict) -> dict:
    return {"corners": {TT: {"chain": "tests/cases/chain_mixed6.v", "deck": "2" * 12, "sample_sha256": "3" * 12,
                             "edges": {e: {"error_pct": x, "met": abs(x) <= 10.0} for e, x in errs.items()}}}}


@pytest.mark.parametrize("rise, fall, ok", [(9.9, -9.9, True), (10.1, 0.0, False), (0.0, -10.1, False),
                                            (-10.1, 0.0, False), (0.0, 10.1, False)])
def test_path_gate_each_edge_each_side(rise, fall, ok):
    g = V.path_gate(_path({"rise": rise, "fall": fall}), TT)
    assert g["pass"] is ok
    assert V.path_gate(_path({"rise": rise}), SS) is None
    v = {"corner": TT, "cells": {}, "path": g}
    assert (V.unmet_rows(v) == []) is ok


def test_path_gate_without_edges_fails():
    with pytest.raises(V.VerdictError, match="no edge"):
        V.path_gate(_path({}), TT)


# --- the merge ----------------------------------------------------------------------------------

def _frag(tmp_path, cell, corner):
    """A stand-in fragment and sidecar (the merge reads only the cell name and the sidecar)."""
    f = tmp_path / f"{cell}.lib"
    f.write_text(f'    cell ("{cell}") {{\n    }}\n')
    f.with_suffix(".json").write_text(json.dumps({"cell": cell, "corner": corner}))
    return f


def test_merge_writes_only_what_the_verdict_passes(tmp_path):
    frags = [_frag(tmp_path, c, TT) for c in (A221, MUX, INV)]
    v = {"corner": TT, "cells": {A221: {"verdict": "written"}, MUX: {"verdict": "left_out"},
                                 INV: {"verdict": "dont_use"}}}
    text = writer.merge(TT, frags, tmp_path / "out.lib", v).read_text()
    assert f'cell ("{A221}")' in text and f'cell ("{INV}")' in text and f'cell ("{MUX}")' not in text
    # the same in the other order: the same bytes
    assert writer.merge(TT, frags[::-1], tmp_path / "out2.lib", v).read_bytes() == text.encode()


def test_merge_refuses_a_fragment_without_verdict_and_another_corners_verdict(tmp_path):
    frags = [_frag(tmp_path, c, TT) for c in (A221, MUX)]
    with pytest.raises(writer.LibertyError, match="mux2i_2 has no verdict"):
        writer.merge(TT, frags, tmp_path / "o.lib", {"corner": TT, "cells": {A221: {"verdict": "written"}}})
    with pytest.raises(writer.LibertyError, match="the verdict is of"):
        writer.merge(TT, frags, tmp_path / "o.lib", {"corner": SS, "cells": {}})
    with pytest.raises(writer.LibertyError, match="no cell passes"):
        writer.merge(TT, frags, tmp_path / "o.lib", {"corner": TT, "cells": {A221: {"verdict": "left_out"},
                                                                               MUX: {"verdict": "left_out"}}})
    assert not (tmp_path / "o.lib").exists()


def test_a_garbled_verdict_file_is_refused(tmp_path):
    p = V.verdict_path(TT, tmp_path)
    with pytest.raises(V.VerdictError, match="no verdict"):
        V.load(TT, tmp_path)
    p.write_text(json.dumps({"stage": "verdict", "corner": SS, "cells": {}}))
    with pytest.raises(V.VerdictError, match="not a verdict of"):
        V.load(TT, tmp_path)
    p.write_text(json.dumps({"stage": "verdict", "corner": TT, "cells": {A221: {"gates": []}}}))
    with pytest.raises(V.VerdictError, match="has no verdict"):
        V.load(TT, tmp_path)


# --- the committed state ------------------------------------------------------------------------

def _sample_cells(corner) -> set[str]:
    text = (REPO / "samples" / f"recapo_hd__{corner}.lib").read_text()
    return set(re.findall(r'^    cell \("([^"]+)"\)', text, re.M))


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_sample_holds_exactly_the_cells_its_verdict_passes(corner):
    v = V.load(corner, REPORTS)
    assert _sample_cells(corner) == set(V.written(v))
    assert not set(V.left_out(v)) & _sample_cells(corner)
    cand = json.loads((REPORTS / f"liberty__{corner}.json").read_text())["cells"]
    assert set(v["cells"]) == set(cand), "every candidate cell has a verdict"


@pytest.mark.parametrize("corner", SPINE_CORNERS)
def test_committed_verdict_is_what_the_committed_reports_give(corner):
    got = V.from_reports(corner, REPORTS)
    want = V.load(corner, REPORTS)
    want.pop("path", None)
    assert got == want


def test_unmet_left_out_part_is_the_verdicts():
    text = V.UNMET.read_text()
    a, b = text.index(V.LEFT_OUT_BEGIN), text.index(V.LEFT_OUT_END)
    listed = [ln for ln in text[a:b].splitlines() if ln.startswith("| left_out.")]
    want = [r for k in SPINE_CORNERS for r in V.unmet_rows(V.load(k, REPORTS))]
    assert sorted(listed) == sorted(want)


def test_written_cells_pass_the_kit_gates_on_the_written_files():
    """The gate on what users get: every cell written at a shipped corner, its pin caps and tables
    read back from the sample, against the kit (the class bounds of the committed verdict)."""
    problems = []
    for k in SHIPPED_CORNERS:
        v = V.load(k, REPORTS)
        for c in V.written(v):
            if not v["cells"][c]["functional"]:
                continue
            r = shipped.compare_library(st.sample_path(k), c, k)
            if r["median_abs_error_pct"] > V.KIT_BOUND_PCT:
                problems.append(f"{c} {k} pin caps {r['median_abs_error_pct']} %")
            t = st.compare(c, k, st.sample_path(k))
            for kind, x in t["tables"].items():
                b, _ = V.table_bound(c, kind, v["class_bounds"])
                if x["median_abs_error_pct"] > b:
                    problems.append(f"{c} {k} {kind} {x['median_abs_error_pct']} % > {b} %")
    assert not problems, problems


# --- CI recomputes its fixed sample's verdicts --------------------------------------------------

@pytest.mark.parametrize("corner", CI_CORNERS)
def test_ci_sample_verdicts_recomputed(ci_candidates, corner):
    """The kit gates from the fragments CI regenerated (pin-charge results and the candidate
    library); the verification figures from the committed full-run reports (CI runs a subset)."""
    cand = ci_candidates[corner]
    side = json.loads((REPO / "work" / "reports" / f"liberty__{corner}.json").read_text())["cells"]
    functional = {c: side[c]["functional"] for c in CI_CELLS}
    pincap, tables = {}, {}
    committed = V.load(corner, REPORTS)
    if corner in SHIPPED_CORNERS:
        for c in CI_CELLS:
            pincap[c] = {corner: shipped.compare(c, corner)}
            tables[c] = {corner: st.compare(c, corner, cand)}
    ref = json.loads((REPORTS / "shipped_tables.json").read_text())["cells"]
    for r in (V.REFERENCE_CELL, V.REFERENCE_FOR_REFERENCE):       # the class bounds' reference cells
        tables.setdefault(r, ref[r])
    got = V.compute(corner, CI_CELLS, functional, pincap, tables,
                    json.loads((REPORTS / "verify.json").read_text()),
                    json.loads((REPORTS / "verify_seq.json").read_text()))
    for c in CI_CELLS:
        g, w = got["cells"][c], committed["cells"][c]
        assert g["verdict"] == w["verdict"], (c, corner, g["verdict"], w["verdict"])
        assert [(x["figure"], x["value"], x["bound"], x["pass"]) for x in g["gates"]] == \
            [(x["figure"], x["value"], x["bound"], x["pass"]) for x in w["gates"]], (c, corner)


# --- patched copies -----------------------------------------------------------------------------

def _patched_src(tmp_path, patch: str) -> Path:
    """A copy of src/ with a deliberate test bug applied (git apply fails loudly if it does not)."""
    dst = tmp_path / "src"
    shutil.copytree(REPO / "src", dst, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    p = subprocess.run(["git", "apply", "-p1", str(REPO / "tests" / "cases" / patch)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch} does not apply: {p.stderr}"
    return dst


def _run_patched(src: Path, args: list[str], tmp_path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(src), RECAPO_REPORTS=str(tmp_path / "reports"))
    return subprocess.run([sys.executable, *args], env=env, capture_output=True, text=True, cwd=tmp_path)


def test_patch_writing_a_left_out_cell_fails_the_kit_gate(ci_candidates, tmp_path):
    v = V.load(TT, REPORTS)
    out = V.left_out(v)
    assert "sky130_fd_sc_hd__dfxtp_1" in out, "the patch's case needs a left-out CI cell at tt"
    frags = [writer.frag_path(c, TT) for c in CI_CELLS]
    src = _patched_src(tmp_path, "verdict_write_left_out.patch")
    lib = tmp_path / "written.lib"
    p = _run_patched(src, ["-m", "recapo.liberty.writer", "merge", TT, str(lib), *map(str, frags),
                           "--verdict", str(V.verdict_path(TT, REPORTS))], tmp_path)
    assert p.returncode == 0, p.stderr
    text = lib.read_text()
    assert 'cell ("sky130_fd_sc_hd__dfxtp_1")' in text
    # the gate on the written file: the left-out cell's pin caps miss the kit's
    r = shipped.compare_library(lib, "sky130_fd_sc_hd__dfxtp_1", TT)
    assert r["median_abs_error_pct"] > V.KIT_BOUND_PCT
    # the unpatched merge of the same fragments leaves it out
    clean = writer.merge(TT, frags, tmp_path / "clean.lib", v).read_text()
    assert 'cell ("sky130_fd_sc_hd__dfxtp_1")' not in clean


def test_patch_dropping_a_verdict_fails_the_merge(ci_candidates, tmp_path):
    src = _patched_src(tmp_path, "verdict_drop_cell.patch")
    (tmp_path / "reports").mkdir()
    for f in REPORTS.glob("*.json"):
        shutil.copy(f, tmp_path / "reports" / f.name)
    p = _run_patched(src, ["-m", "recapo.liberty.verdict", TT], tmp_path)
    assert p.returncode == 0, p.stderr
    dropped = V.load(TT, tmp_path / "reports")
    assert set(dropped["cells"]) < set(V.load(TT, REPORTS)["cells"])
    frags = [writer.frag_path(c, TT) for c in CI_CELLS]
    p = subprocess.run([sys.executable, "-m", "recapo.liberty.writer", "merge", TT, str(tmp_path / "o.lib"),
                        *map(str, frags), "--verdict", str(V.verdict_path(TT, tmp_path / "reports"))],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "has no verdict" in p.stderr, p.stderr
    assert not (tmp_path / "o.lib").exists()


# --- the verification gate on a written library (recapo.liberty.verify.gate_misses) --------------

def test_verification_gate_names_the_one_cell_that_misses():
    from recapo.liberty import verify
    ok = {"n_points": 10, "n_over": 0, "met": True}
    for bad in ({"n_points": 10, "n_over": 1, "met": False}, {"n_points": 0, "n_over": 0, "met": False}):
        for which in (A221, MUX):
            other = MUX if which == A221 else A221
            r = {"corner": TT, "cells": {which: {"classes": {"cell_rise": ok, "cell_fall": bad}},
                                         other: {"classes": {"cell_rise": ok, "cell_fall": ok}}}}
            lines = verify.gate_misses(r)
            assert len(lines) == 1 and lines[0].startswith(f"verify.cell_fall.{TT} {which.split('__')[1]}:"), lines
    assert verify.gate_misses({"corner": TT, "cells": {A221: {"classes": {"cell_rise": ok}}}}) == []
