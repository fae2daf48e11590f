"""Paths, SPEF and SDF (issue 6): OpenSTA with a sample library and SPEF wires against ngspice.

The chains are tests/cases/chain_*.v; recapo.liberty.path_timing times, at each corner, the first
whose cells all work there (>= 6 stages, a wire RC on every stage-to-stage net, R and C from
sta/spec.json "corner_rc"). ngspice runs at the CI sample corner with a written chain (tt_025C_1v80): one chain deck plus the
side-state survey of the multi-state stages. At ss_100C_1v60 and ff_n40C_1v95 OpenSTA, SPEF and
SDF run here and the SPICE delays come from the committed reports/path.json (`make path`), whose
deck hash must be today's deck. tt_025C_0v20's written library holds no usable cell: its path
cannot be timed, and the figure stands on UNMET.md. Every timed edge is an accuracy gate: a miss
fails.
Every OpenSTA session must print no line starting Warning or Error (it exits 0 on warnings).
"""
import json
import re
from pathlib import Path

import pytest

from recapo import unmet
from recapo.kit import SPINE_CORNERS
from recapo.liberty import header as lh, path_timing as pt

REPO = Path(__file__).resolve().parents[1]
TT, LOW = "tt_025C_1v80", "tt_025C_0v20"
# The corners whose written library holds a chain: tt_025C_0v20 holds no usable cell (inv_1, the
# only one that works there, is left out: docs/GATES.md), so its path cannot be timed and stands
# on UNMET.md (signoff.timed_path.tt_025C_0v20).
PATH_CORNERS = tuple(k for k in SPINE_CORNERS if k != LOW)
CI_CORNERS = (TT,)
REPORT_CORNERS = tuple(k for k in PATH_CORNERS if k not in CI_CORNERS)


@pytest.fixture(scope="module")
def timed():
    """The CI corner timed afresh, with the side-state survey."""
    rs = pt.time_corners(CI_CORNERS, with_survey=True)
    return {r["corner"]: r for r in rs}


# --- the chains -------------------------------------------------------------------------------

def test_no_chain_where_the_written_library_has_no_usable_cell():
    """A path that cannot be timed is a check that cannot run: chain_for says why, and the
    figure stands on UNMET.md with that cause."""
    assert not pt.usable_cells(LOW)
    with pytest.raises(ValueError, match="no chain"):
        pt.chain_for(LOW)
    unmet.check(f"signoff.timed_path.{LOW}", False, "no chain of tests/cases/chain_*.v has all its cells usable")


@pytest.mark.parametrize("corner", PATH_CORNERS)
def test_chain_has_six_stages_of_usable_sample_cells(corner):
    ch = pt.chain_for(corner)
    assert len(ch.stages) >= pt.MIN_STAGES
    usable = pt.usable_cells(corner)
    lib = pt.sample_lib(corner).read_text()
    for s in ch.stages:
        assert s.cell in usable, (corner, s.inst, s.cell)
        assert f'cell ("{s.cell}")' in lib
    # the first chain whose cells are all written and usable: fa_1 is left out at the nominal
    # corners (docs/GATES.md), so chain_mixed6
    want = "chain_mixed6"
    assert ch.name == want, (corner, ch.name)
    assert len(ch.wires) == len(ch.stages) - 1


@pytest.mark.parametrize("chain", pt.CHAINS[:2], ids=lambda p: p.stem)
def test_mixed_chain_runs_through_many_kinds_and_only_unate_arcs(chain):
    ch = pt.read_chain(chain)
    assert len(ch.cells) >= 6 and len(ch.stages) >= pt.MIN_STAGES, ch.cells
    for e in pt.EDGES:
        assert len(pt._edges_along(ch, e)) == len(ch.stages)


def test_a_broken_chain_is_refused(tmp_path):
    src = pt.CHAINS[-1].read_text().replace(".A(n2), .Y(n3)", ".A(a), .Y(n3)")
    p = tmp_path / "broken.v"
    p.write_text(src)
    with pytest.raises(ValueError, match="u3"):
        pt.read_chain(p)


def test_a_side_state_that_blocks_the_path_is_refused(tmp_path):
    """nand2_1 with B tied to 0 holds Y high: no arc from A, so the chain has no path there."""
    src = pt.CHAINS[0].read_text().replace(".A(n1), .B(1'b1)", ".A(n1), .B(1'b0)")
    p = tmp_path / "blocked.v"
    p.write_text(src)
    with pytest.raises(ValueError, match="u2"):
        pt.chain_deck(pt.read_chain(p), TT)


# --- SPEF -------------------------------------------------------------------------------------

def _header_keywords(text: str) -> list[str]:
    return [ln.split()[0] for ln in text.split("*D_NET", 1)[0].splitlines() if ln.startswith("*")]


@pytest.mark.parametrize("corner", PATH_CORNERS)
def test_spef_header_rc_and_opensta_reads_it(corner, tmp_path):
    """14 keywords in order; R and every C/2 equal sta/spec.json corner_rc; OpenSTA reads the SPEF
    with the sample, the Verilog and the SDC, reports both edges and writes SDF, no Warning/Error."""
    ch = pt.chain_for(corner)
    spef = pt.write_spef(ch, corner, tmp_path / "chain.spef")
    text = spef.read_text()
    assert _header_keywords(text) == list(pt.SPEF_KEYWORDS)
    assert text.startswith('*SPEF "IEEE 1481-1998"\n')
    for line, want in (("*DIVIDER", "/"), ("*DELIMITER", ":"), ("*BUS_DELIMITER", "[ ]"), ("*T_UNIT", "1 NS"),
                       ("*C_UNIT", "1 FF"), ("*R_UNIT", "1 OHM"), ("*L_UNIT", "1 HENRY")):
        assert re.search(rf"^{re.escape(line)} {re.escape(want)}$", text, re.M), line
    rc = json.loads((REPO / "sta" / "spec.json").read_text())["corner_rc"][corner]
    nets = pt.spef_rc(text)
    assert [n["net"] for n in nets] == [w[2] for w in ch.wires]
    for n in nets:
        assert n["total_fF"] == rc["c_fF"] and n["caps_fF"] == [rc["c_fF"] / 2] * 2 and n["res_ohm"] == [rc["r_ohm"]]
    sta = pt.sta_paths(ch, corner, spef, tmp_path / "chain.sdf")
    for e in pt.EDGES:
        assert sta[e]["arrival_ns"] > 0 and sta[e]["pins"][-1]["pin"] == ch.out
    # reproducible: a fixed *DATE, so a second write is byte for byte the same
    assert pt.write_spef(ch, corner, tmp_path / "again.spef").read_bytes() == spef.read_bytes()


@pytest.mark.parametrize("drop", range(len(pt.SPEF_KEYWORDS)))
def test_spef_missing_keyword_fails_the_check_and_opensta(drop, tmp_path):
    ch = pt.chain_for(TT)
    kw = [k for i, k in enumerate(pt.SPEF_KEYWORDS) if i != drop]
    text = pt.spef_text(ch, pt.corner_rc(TT), kw)
    with pytest.raises(ValueError, match=re.escape(pt.SPEF_KEYWORDS[drop])):
        pt.check_spef_header(text)
    p = tmp_path / "drop.spef"
    p.write_text(text)
    with pytest.raises(pt.StaError, match=r"Error"):
        pt.sta_paths(ch, TT, p, tmp_path / "drop.sdf")


def test_spef_keywords_out_of_order_fail_the_check(tmp_path):
    ch = pt.chain_for(TT)
    kw = list(pt.SPEF_KEYWORDS)
    kw[7], kw[8] = kw[8], kw[7]
    with pytest.raises(ValueError, match="in order"):
        pt.check_spef_header(pt.spef_text(ch, pt.corner_rc(TT), kw))
    pt.check_spef_header(pt.spef_text(ch, pt.corner_rc(TT)))


# --- the deck -----------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", PATH_CORNERS)
def test_deck_carries_the_spef_rc_ramp_and_load(corner):
    """The deck's wire R and C/2 + C/2 equal the SPEF's (sta/spec.json corner_rc), its input ramp is
    the SDC's transition x derate / slew span, its output load the SDC's (sta/spec.json)."""
    ch = pt.chain_for(corner)
    d, _ = pt.chain_deck(ch, corner)
    spec = json.loads((REPO / "sta" / "spec.json").read_text())
    rc, sdc = spec["corner_rc"][corner], spec["corners"][corner]
    for _, _, net in ch.wires:
        r = re.search(rf"^R{net} net_{net}_d net_{net}_l (\S+)$", d.text, re.M)
        cs = [re.search(rf"^C{net}_{end} net_{net}_{end} 0 (\S+)$", d.text, re.M) for end in "dl"]
        assert r and all(cs), net
        assert float(r.group(1)) == pytest.approx(rc["r_ohm"], rel=1e-12)
        for c in cs:
            assert float(c.group(1)) == pytest.approx(rc["c_fF"] / 2 * 1e-15, rel=1e-9)
    assert len(re.findall(r"^R\S+ ", d.text, re.M)) == len(ch.wires)
    t = lh.header().thresholds
    ramp = sdc["input_transition"] * 1e-9 * t["slew_derate_from_library"] / \
        ((t["slew_upper_threshold_pct_rise"] - t["slew_lower_threshold_pct_rise"]) / 100)
    assert float(re.search(r"^let tr = (\S+)$", d.text, re.M).group(1)) == pytest.approx(ramp, rel=1e-8)
    assert float(re.search(r"^Cload net_\w+ 0 (\S+)$", d.text, re.M).group(1)) == \
        pytest.approx(sdc["output_load"] * 1e-12, rel=1e-9)
    # one deck, both edges, each tran from its own op at the pre-edge level
    assert len(re.findall(r"^\s*tran ", d.text, re.M)) == 1 and "while k < 2" in d.text
    assert len(re.findall(r"^\s*op$", d.text, re.M)) == 2


# --- SDF ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", PATH_CORNERS)
def test_sdf_round_trip_is_clean_and_fully_annotated(corner, tmp_path):
    ch = pt.chain_for(corner)
    spef = pt.write_spef(ch, corner, tmp_path / "chain.spef")
    sdf = tmp_path / "chain.sdf"
    pt.sta_paths(ch, corner, spef, sdf)
    assert sdf.read_text().startswith("(DELAYFILE")
    ann = pt.sdf_readback(ch, corner, sdf)          # a fresh session; raises on Warning/Error
    assert ann["total"] > 0 and ann["annotated"] == ann["total"] and ann["not_annotated"] == 0
    assert ann["unannotated_listed"] == []
    pt.check_annotation(ann, "round trip")


def test_sdf_missing_a_cell_is_caught(tmp_path):
    """The annotation check bites: an SDF without u2's CELL leaves u2's arcs unannotated."""
    ch = pt.chain_for(TT)
    spef = pt.write_spef(ch, TT, tmp_path / "chain.spef")
    sdf = tmp_path / "chain.sdf"
    pt.sta_paths(ch, TT, spef, sdf)
    text = sdf.read_text()
    cut = re.sub(r'\n \(CELL\n  \(CELLTYPE "[^"]+"\)\n  \(INSTANCE u2\).*?\n \)(?=\n)', "", text, count=1, flags=re.S)
    assert cut != text
    p = tmp_path / "cut.sdf"
    p.write_text(cut)
    ann = pt.sdf_readback(ch, TT, p)
    assert ann["not_annotated"] > 0 and any("u2/" in x for x in ann["unannotated_listed"])
    with pytest.raises(pt.StaError, match="unannotated"):
        pt.check_annotation(ann, "cut")


# --- STA against SPICE ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CI_CORNERS)
def test_path_error_per_edge(timed, corner):
    r = timed[corner]
    for e in pt.EDGES:
        x = r["edges"][e]
        assert x["sta_ns"] > 0 and x["spice_ns"] > 0
        assert x["met"] is (abs(x["error_pct"]) <= pt.ERR_BOUND_PCT)
        # an accuracy gate: a miss fails CI (and leaves the corner out, recapo.liberty.verdict --path)
        assert x["met"], (f"{x['figure']}: STA {x['sta_ns']} ns, SPICE {x['spice_ns']} ns, "
                          f"{x['error_pct']:+.2f} % [{r['deck']}] at {corner}, input {e}")
    assert r["sdf_readback"]["not_annotated"] == 0


@pytest.mark.parametrize("corner", REPORT_CORNERS)
def test_path_error_per_edge_from_committed_spice(corner):
    """OpenSTA afresh against the SPICE delays of reports/path.json, which must come from today's
    deck (a changed deck, SPEF R/C or SDC needs `make path`)."""
    rep = json.loads((REPO / "reports" / "path.json").read_text())["corners"][corner]
    p = pt.prepare(corner)
    assert rep["deck"] == p.deck.hash[:12], f"reports/path.json at {corner} is stale: run make path"
    cmp = pt.compare({e: p.sta[e]["arrival_ns"] for e in pt.EDGES}, {e: rep["edges"][e]["spice_ns"] for e in pt.EDGES})
    for e, c in cmp.items():
        assert c["met"], (f"{pt.figure(p.chain, corner, e)}: STA {c['sta_ns']} ns, SPICE {c['spice_ns']} ns, "
                          f"{c['error_pct']:+.2f} % [{rep['deck']}] at {corner}, input {e}")


@pytest.mark.parametrize("edge", pt.EDGES)
@pytest.mark.parametrize("sta,ok", [(1.1001, False), (1.0999, True), (0.9001, True), (0.8999, False), (1.0, True)])
def test_path_error_gate_edges(edge, sta, ok):
    """Just past 10 % over or under fails, just inside passes, on each edge alone."""
    other = next(e for e in pt.EDGES if e != edge)
    c = pt.compare({edge: sta, other: 1.0}, {edge: 1.0, other: 1.0})
    assert c[edge]["met"] is ok and c[other]["met"] is True


def test_side_states_are_the_slowest(timed):
    """The case file's side states are the survey's slowest state of each multi-state stage."""
    sv = timed[TT]["side_state_survey"]
    assert {s["stage"] for s in sv} == {"u3", "u5"}
    for s in sv:
        assert len(s["states"]) >= 2
        assert s["chosen_is_slowest"], s
