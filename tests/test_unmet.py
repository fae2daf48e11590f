"""The one list (issue 14): UNMET.md in three parts, the not-built part checked against the
mission's scope (scope.json) and against what the committed reports/, samples/ and Makefile build,
and unmet.check refusing accuracy gates. Broken copies of the file go through the same audit
(recapo.unmet.audit) in tmp_path and must fail; the real file must pass."""
from __future__ import annotations

import copy
import json
import re

import pytest

from recapo import unmet
from recapo.kit import REPO

# The charter, word for word where it names things (the brief of issues 8, 9, 16): scope.json
# must hold at least these, so that no part is dropped from the scope to shorten the list.
CHARTER_CELLS = {"a221oi_1", "mux2i_2", "fa_1", "ebufn_4", "sdfxtp_1", "dlxtp_1", "nor3_4", "clkbuf_8",
                 "inv_1", "nand2_1", "dfxtp_1"}
CHARTER_DEVICES = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt",
                   "nfet_g5v0d10v5", "pfet_g5v0d10v5"}
ISSUE9_PAIRINGS = {(n, p) for n in ("nfet_01v8", "nfet_01v8_lvt")
                   for p in ("pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")} | {("nfet_g5v0d10v5", "pfet_g5v0d10v5")}
ISSUE9_SUPPLIES = [0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
ISSUE16_LADDER = [0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]
HEADINGS = ["## Figures not yet met", "## Left out of the written library", "## Not built yet"]
HEADERS = ["| figure | goal | measured | issue |", "| item | gate | measured | issue |",
           "| part | mission asks | built today | issue |"]


@pytest.fixture(scope="module")
def scope() -> dict:
    return unmet.load_scope()


@pytest.fixture(scope="module")
def built(scope) -> dict:
    return unmet.built_today(REPO, scope)


@pytest.fixture(scope="module")
def text() -> str:
    return unmet.UNMET.read_text()


def audit_copy(tmp_path, text: str, scope: dict, built: dict) -> list[str]:
    p = tmp_path / "UNMET.md"
    p.write_text(text)
    return unmet.audit(p.read_text(), scope, built)


def _lines_of(text: str, key: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith(f"| {key} |")]


# ---------------------------------------------------------------- (a) three parts

def test_real_file_passes(text, scope, built):
    assert unmet.audit(text, scope, built) == []


def test_three_parts_in_order_with_their_headers(text):
    lines = text.splitlines()
    heads = [ln for ln in lines if ln.startswith("## ")]
    assert heads == HEADINGS
    for h, hdr in zip(HEADINGS, HEADERS):
        i = lines.index(h)
        first_table = next(ln for ln in lines[i:] if ln.startswith("|"))
        assert first_table == hdr, h
    tables, problems = unmet.parse(text)
    assert problems == []
    assert list(tables) == ["figures", "left_out", "not_built"]
    for part, rs in tables.items():
        for r in rs:
            assert len(r) == 4 and all(r), (part, r)
            assert re.fullmatch(r"\d+(, ?\d+)*", r[3]), (part, r[0], r[3])


def test_no_row_in_the_wrong_part(text):
    tables, _ = unmet.parse(text)
    for key, *_ in tables["figures"]:
        assert not unmet.is_gate(key), f"accuracy gate {key} in part 1"
        assert not key.startswith(("left_out.", *unmet.NOT_BUILT_PREFIXES)), key
    for key, *_ in tables["left_out"]:
        assert key.startswith("left_out."), key
    for key, *_ in tables["not_built"]:
        assert key.startswith(unmet.NOT_BUILT_PREFIXES) and not unmet.is_gate(key), key
    assert not any(unmet.is_gate(ln.split("|")[1].strip().strip("`"))
                   for ln in text.splitlines() if ln.startswith("| ") and ln.count("|") > 2)


def test_left_out_table_sits_between_the_markers(text):
    lines = [ln.strip() for ln in text.splitlines()]
    b, e = lines.index(unmet.LEFT_OUT_BEGIN), lines.index(unmet.LEFT_OUT_END)
    assert lines.index(HEADINGS[1]) < b < e < lines.index(HEADINGS[2])
    assert lines[b + 1] == HEADERS[1] and lines[b + 2] == "|---|---|---|---|"
    assert all(ln.startswith("| left_out.") for ln in lines[b + 3:e])


def test_the_intro_says_ci_prints_it_and_no_release(text):
    intro = text.split("## ")[0]
    assert "CI prints this file" in intro and "No release is cut while it has a row" in intro


# ---------------------------------------------------------------- (b) scope and what is built

def test_scope_holds_the_charter(scope):
    assert set(scope["cells"]["names"]) == CHARTER_CELLS
    assert set(scope["devices"]["names"]) == CHARTER_DEVICES
    assert {tuple(p) for p in scope["ratio"]["pairings"]} == ISSUE9_PAIRINGS
    for part in (scope["corners"], scope["devices"], scope["ratio"]):
        assert part["processes"] == ["tt", "ss", "ff"] and part["temperatures_C"] == [-40, 25, 125]
    assert scope["corners"]["supplies_V"] == ISSUE9_SUPPLIES == scope["ratio"]["supplies_V"]
    assert set(ISSUE16_LADDER) <= set(scope["corners"]["supplies_V"])
    assert scope["ratio"]["drivers"] == ["fixed buffer", "self-similar FO4"]
    for k in ("fd_io_miller", "tid_delta_vt"):
        assert k in scope["next"]
    for section in ("cells", "corners", "devices", "ratio", "extraction", "next", "faults"):
        assert scope[section]["from"], f"scope.json {section}: no 'from'"
    assert scope["comment"]


def test_built_today_reads_the_repo_not_the_list(monkeypatch, scope, built):
    """Rederive the coarse facts here from the committed files, and show the list is not read."""
    monkeypatch.setattr(unmet, "UNMET", REPO / "no-such-UNMET.md")
    assert unmet.built_today(REPO, scope) == built
    mk = (REPO / "Makefile").read_text()
    corners = re.search(r"^CORNERS\s*:=(.*)$", mk, re.M).group(1).split()
    assert built["corners"] == [c for c in corners if (REPO / f"samples/recapo_hd__{c}.lib").is_file()]
    assert built["cells"] == re.search(r"^CELLS\s*:=(.*)$", mk, re.M).group(1).split()
    fit = json.loads((REPO / "reports/cv_fit.json").read_text())
    assert {p["device"] for p in built["devices"]} == {k.split("_w")[0] for k in fit["devices"]}
    ratio = json.loads((REPO / "reports/ratio.json").read_text())["corners"]
    assert sorted(p["supply_V"] for p in built["ratio"]) == sorted(e["vdd_V"] for e in ratio.values())
    ext = json.loads((REPO / "reports/extract.json").read_text())
    assert built["extracted"] == sorted(c.split("__")[1] for c in ext)


def test_every_part_missing_has_its_row(text, scope, built):
    """Coarse and independent of recapo.unmet's row builder: every scope entity without any build
    has a row, and every row names a scope entity."""
    have = set(unmet.rows("not_built"))
    devs = {p["device"] for p in built["devices"]}
    for d in scope["devices"]["names"]:
        if d not in devs:
            assert f"devices.{d}" in have
    pairs = {p["pairing"] for p in built["ratio"]}
    for n, p in scope["ratio"]["pairings"]:
        if f"{n}/{p}" not in pairs:
            assert f"ratio.{n}/{p}" in have
    for c in scope["cells"]["names"]:
        if c not in built["extracted"]:
            assert f"extraction.{c}" in have
        if c not in built["cells"]:
            assert f"cells.{c}" in have
    supplies: dict[tuple, set] = {}
    for k in built["corners"]:
        m = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d+)v(\d+)", k)
        supplies.setdefault((m[1], -int(m[3]) if m[2] else int(m[3])), set()).add(float(f"{m[4]}.{m[5]}"))
    for p in scope["corners"]["processes"]:
        for t in scope["corners"]["temperatures_C"]:
            if not set(scope["corners"]["supplies_V"]) <= supplies.get((p, t), set()):
                assert f"corners.{unmet.corner_tag(p, t)}" in have, (p, t)
    assert {"devices.playback", "extraction.library", "fd_io.miller", "tid.delta_vt"} <= have
    assert have == set(unmet.not_built_rows(scope, built))


def _full_device(dev: str, scope: dict) -> list[dict]:
    d = scope["devices"]
    lmin = d["L"]["Lmin_um"][dev]
    return [{"device": dev, "W_um": w, "L_um": round(lmin * k, 6), "process": p, "temp_C": float(t), "vbs_V": v}
            for w in (0.42, 0.65, 1.0, 2.0, 5.0) for k in d["L"]["multiples_of_Lmin"]
            for p in d["processes"] for t in d["temperatures_C"] for v in (-0.2, 0.0, 0.2)]


def _full_pairing(pairing: str, scope: dict) -> list[dict]:
    r = scope["ratio"]
    return [{"pairing": pairing, "supply_V": s, "temp_C": float(t), "process": p, "driver": dr}
            for s in r["supplies_V"] for t in r["temperatures_C"] for p in r["processes"] for dr in r["drivers"]]


def _build(built: dict, what: str, scope: dict) -> tuple[dict, str]:
    b = copy.deepcopy(built)
    if what == "device":
        b["devices"] += _full_device("nfet_01v8_lvt", scope)
        return b, "devices.nfet_01v8_lvt"
    if what == "device_axes":
        b["devices"] = [p for p in b["devices"] if p["device"] != "nfet_01v8"] + _full_device("nfet_01v8", scope)
        return b, "devices.nfet_01v8"
    if what == "pairing":
        b["ratio"] += _full_pairing("nfet_01v8_lvt/pfet_01v8_lvt", scope)
        return b, "ratio.nfet_01v8_lvt/pfet_01v8_lvt"
    if what == "corners":
        b["corners"] += [f"ss_125C_{s:.2f}".replace(".", "v") for s in scope["corners"]["supplies_V"]]
        return b, "corners.ss_125C"
    if what == "extraction":
        b["extracted"] = sorted(b["extracted"] + ["inv_1"])
        return b, "extraction.inv_1"
    if what == "fd_io":
        b["fd_io"] = ["sky130_fd_io__top_gpio_ovtv2"]
        return b, "fd_io.miller"
    if what == "tid":
        b["tid"] = True
        return b, "tid.delta_vt"
    if what == "playback":
        b["playback"] = sorted(scope["devices"]["names"])
        return b, "devices.playback"
    raise AssertionError(what)


@pytest.mark.parametrize("what", ["device", "device_axes", "pairing", "corners", "extraction", "fd_io",
                                  "tid", "playback"])
def test_a_part_that_gets_built_must_lose_its_row(text, scope, built, what):
    b, key = _build(built, what, scope)
    assert key in unmet.rows("not_built")
    assert key not in unmet.not_built_rows(scope, b)
    problems = unmet.audit(text, scope, b)
    assert any(p.startswith(f"not_built: {key} is built today") for p in problems), problems


def test_a_partial_build_must_change_its_row(text, scope, built):
    b = copy.deepcopy(built)
    one = next(p for p in b["ratio"] if p["pairing"] == "nfet_01v8/pfet_01v8")
    b["ratio"].append({**one, "supply_V": 0.3})
    b["corners"].append("tt_025C_0v40")
    problems = unmet.audit(text, scope, b)
    assert any("ratio.nfet_01v8/pfet_01v8: 'built today'" in p for p in problems), problems
    assert any("corners.tt_025C: 'built today'" in p for p in problems), problems
    # and one that is lost: a device width no longer built
    b = copy.deepcopy(built)
    b["devices"] = [p for p in b["devices"] if not (p["device"] == "nfet_01v8" and p["W_um"] == 0.65)]
    assert any("devices.nfet_01v8: 'built today'" in p for p in unmet.audit(text, scope, b))


def test_a_device_table_outside_the_scope_is_an_error(tmp_path, scope):
    """built_today reads the reports strictly: a device entry it cannot place raises."""
    for rel in ("reports", "samples"):
        (tmp_path / rel).mkdir()
    for f in ("cv_fit.json", "charge_check.json", "ratio.json", "extract.json", "pincap.json", "pincap_seq.json"):
        (tmp_path / "reports" / f).write_text((REPO / "reports" / f).read_text())
    (tmp_path / "Makefile").write_text((REPO / "Makefile").read_text())
    (tmp_path / "scope.json").write_text((REPO / "scope.json").read_text())
    assert unmet.built_today(tmp_path)["corners"] == []        # no committed sample here
    fit = json.loads((tmp_path / "reports/cv_fit.json").read_text())
    fit["devices"]["nfet_03v3_nvt_w1_l0.5"] = {}
    (tmp_path / "reports/cv_fit.json").write_text(json.dumps(fit))
    with pytest.raises(ValueError, match="nfet_03v3_nvt"):
        unmet.built_today(tmp_path)
    (tmp_path / "reports/cv_fit.json").unlink()
    with pytest.raises(ValueError, match="cv_fit.json is missing"):
        unmet.built_today(tmp_path)


# ---------------------------------------------------------------- (c) copies that must fail

@pytest.mark.parametrize("key", ["devices.nfet_01v8", "devices.pfet_01v8_lvt", "ratio.nfet_01v8/pfet_01v8",
                                 "corners.tt_025C", "extraction.dfxtp_1", "extraction.library", "fd_io.miller",
                                 "tid.delta_vt"])
def test_copy_with_a_not_built_row_deleted_fails(tmp_path, text, scope, built, key):
    (line,) = _lines_of(text, key)
    problems = audit_copy(tmp_path, text.replace(line + "\n", ""), scope, built)
    assert any(p.startswith(f"not_built: {key} has no row") for p in problems), problems


@pytest.mark.parametrize("row", [
    "| cells.inv_1 | characterised (pin charge, tables, constraints) and written at every corner that make builds | not built | 16 |",
    "| extraction.a221oi_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |",
])
def test_copy_with_a_row_for_something_built_fails(tmp_path, text, scope, built, row):
    anchor = _lines_of(text, "tid.delta_vt")[0]
    problems = audit_copy(tmp_path, text.replace(anchor, anchor + "\n" + row), scope, built)
    key = row.split("|")[1].strip()
    assert any(p.startswith(f"not_built: {key} is built today") for p in problems), problems


def test_copy_claiming_more_than_is_built_fails(tmp_path, text, scope, built):
    (line,) = _lines_of(text, "corners.tt_025C")
    assert "built: 0.2, 1.8 V;" in line
    bad = text.replace(line, line.replace("built: 0.2, 1.8 V;", "built: 0.2, 0.3, 1.8 V;"))
    problems = audit_copy(tmp_path, bad, scope, built)
    assert any("corners.tt_025C: 'built today'" in p for p in problems), problems


@pytest.mark.parametrize("figure", ["shipped.median.fa_1.tt_025C_1v80",
                                    "shipped_tables.median.a221oi_1.cell_fall.ss_100C_1v60",
                                    "verify.setup.tt_025C_1v80", "path.chain_inv6.tt_025C_0v20.rise"])
def test_copy_with_an_accuracy_gate_in_part_1_fails(tmp_path, text, scope, built, figure):
    sep = "| figure | goal | measured | issue |\n|---|---|---|---|\n"
    assert sep in text
    row = f"| {figure} | median abs error <= 25 % | 39.46 % [pincap da928edf5fe5] | 5 |\n"
    problems = audit_copy(tmp_path, text.replace(sep, sep + row), scope, built)
    assert any(p.startswith(f"figures: {figure} is an accuracy gate") for p in problems), problems


def test_copy_with_rows_in_the_wrong_part_fails(tmp_path, text, scope, built):
    sep = "| figure | goal | measured | issue |\n|---|---|---|---|\n"
    left = "| left_out.fa_1.tt_025C_1v80 | kit median <= 25 % | capacitance median 39.5 % [pincap da928edf5fe5] | 14 |\n"
    problems = audit_copy(tmp_path, text.replace(sep, sep + left), scope, built)
    assert any("figures: left_out.fa_1.tt_025C_1v80 belongs in" in p for p in problems), problems
    (fig,) = _lines_of(text, "charge_check.op_cgg_vs_dQg")
    moved = text.replace(fig + "\n", "").replace(_lines_of(text, "tid.delta_vt")[0],
                                                 _lines_of(text, "tid.delta_vt")[0] + "\n" + fig)
    problems = audit_copy(tmp_path, moved, scope, built)
    assert any("not_built: charge_check.op_cgg_vs_dQg is not a part" in p for p in problems), problems
    (nb,) = _lines_of(text, "fd_io.miller")
    moved = text.replace(nb + "\n", "").replace(sep, sep + nb + "\n")
    problems = audit_copy(tmp_path, moved, scope, built)
    assert any("figures: fd_io.miller belongs in" in p for p in problems), problems
    assert any("not_built: fd_io.miller has no row" in p for p in problems), problems


def test_left_out_rows_are_checked(tmp_path, text, scope, built):
    end = unmet.LEFT_OUT_END
    # a left-out row the committed list does not hold yet (the real rows come from the verdicts)
    ok = "| left_out.nor3_4.tt_025C_1v80 | kit median <= 25 % | capacitance median 39.5 % [pincap da928edf5fe5] | 14 |\n"
    assert "left_out.nor3_4.tt_025C_1v80" not in text
    assert audit_copy(tmp_path, text.replace(end, ok + end), scope, built) == []
    whole = ("| left_out.corner.ss_100C_1v60 | timed path \\|STA - SPICE\\| / SPICE <= 10 % per edge | "
             "rise +12.3 % [path 0123456789ab] | 14 |\n")
    assert audit_copy(tmp_path, text.replace(end, whole + end), scope, built) == []
    for bad in ("| left_out.xor2_1.tt_025C_1v80 | g | m | 14 |\n", "| left_out.fa_1.tt_025C_0v77 | g | m | 14 |\n",
                "| left_out.ss_100C_1v60 | g | m | 14 |\n", "| shipped.median.fa_1.tt_025C_1v80 | g | m | 14 |\n",
                "| left_out.corner.tt_025C_1v80 | timed path |STA - SPICE| / SPICE <= 10 % | m | 14 |\n"):
        assert audit_copy(tmp_path, text.replace(end, bad + end), scope, built), bad
    outside = text.replace(end, end + "\n" + ok.rstrip("\n"))
    assert audit_copy(tmp_path, outside, scope, built)


def _garble(text: str, how: str) -> str:
    if how == "missing heading":
        return text.replace("## Left out of the written library\n", "")
    if how == "headings reordered":
        return (text.replace("## Figures not yet met", "@@").replace("## Not built yet", "## Figures not yet met")
                .replace("@@", "## Not built yet"))
    if how == "heading renamed":
        return text.replace("## Not built yet", "## Not built")
    if how == "header renamed":
        return text.replace("| part | mission asks | built today | issue |", "| part | asks | built | issue |")
    if how == "separator missing":
        i = text.index("| figure | goal | measured | issue |\n")
        return text[:i] + text[i:].replace("|---|---|---|---|\n", "", 1)
    if how == "row missing a column":
        (line,) = _lines_of(text, "devices.playback")
        return text.replace(line, line.replace(" | not built | 8 |", " | not built |"))
    if how == "row with an extra column":
        (line,) = _lines_of(text, "charge_check.op_cgg_vs_transient")
        return text.replace(line, line + " extra |")
    if how == "empty cell":
        (line,) = _lines_of(text, "tid.delta_vt")
        return text.replace(line, line.replace(" | 14 |", " |  |"))
    if how == "table split in two":
        (line,) = _lines_of(text, "corners.tt_025C")
        return text.replace(line, "\n" + line)
    if how == "markers missing":
        return text.replace(unmet.LEFT_OUT_BEGIN + "\n", "")
    if how == "prose between markers":
        return text.replace(unmet.LEFT_OUT_END, "hand-written note\n" + unmet.LEFT_OUT_END)
    if how == "duplicate row":
        (line,) = _lines_of(text, "tid.delta_vt")
        return text.replace(line, line + "\n" + line)
    if how == "table before the parts":
        return "| figure | goal | measured | issue |\n|---|---|---|---|\n\n" + text
    if how == "not a table at all":
        return text.replace("|", " ")
    raise AssertionError(how)


@pytest.mark.parametrize("how", ["missing heading", "headings reordered", "heading renamed", "header renamed",
                                 "separator missing", "row missing a column", "row with an extra column",
                                 "empty cell", "table split in two", "markers missing", "prose between markers",
                                 "duplicate row", "table before the parts", "not a table at all"])
def test_garbled_copy_fails(tmp_path, text, scope, built, how):
    bad = _garble(text, how)
    assert bad != text
    assert audit_copy(tmp_path, bad, scope, built), how
    with pytest.raises(ValueError):
        unmet.rows("figures", path=tmp_path / "UNMET.md")


# ---------------------------------------------------------------- unmet.check and rows

@pytest.mark.parametrize("figure", ["shipped.median.fa_1.tt_025C_1v80", "shipped_tables.median.fa_1.cell_fall.ss_100C_1v60",
                                    "verify.hold.tt_025C_1v80", "path.chain_mixed7.ff_n40C_1v95.fall"])
@pytest.mark.parametrize("met", [True, False])
def test_check_refuses_an_accuracy_gate(figure, met):
    with pytest.raises(ValueError, match="accuracy gate"):
        unmet.check(figure, met, "measured")


def test_check_serves_the_figures_part():
    figs = unmet.rows("figures")
    # part 1 only: the figures whose stages check them, never a left-out or not-built key
    assert {"charge_check.op_cgg_vs_dQg", "charge_check.op_cgg_vs_transient",
            "signoff.yosys_map.tt_025C_0v20"} <= set(figs)
    assert not any(k.startswith("left_out.") or k in unmet.rows("not_built") for k in figs)
    assert all(len(v) == 4 and v[0] == k for k, v in figs.items())   # report.py reads v[1], v[2]
    unmet.check("charge_check.op_cgg_vs_dQg", False, "missed")
    assert unmet.listed("signoff.yosys_map.tt_025C_0v20")
    with pytest.raises(AssertionError, match="still listed"):
        unmet.check("charge_check.op_cgg_vs_dQg", True, "met")
    with pytest.raises(AssertionError, match="no row"):
        unmet.check("signoff.yosys_map.tt_025C_0v40", False, "missed")
    unmet.check("signoff.yosys_map.tt_025C_0v40", True, "met")
    # a not-built or left-out key is not a figure
    assert not unmet.listed("tid.delta_vt")
    with pytest.raises(AssertionError):
        unmet.check("tid.delta_vt", False, "missed")


def test_rows_per_part(scope, built):
    assert set(unmet.rows("not_built")) == set(unmet.not_built_rows(scope, built))
    assert all(k.startswith("left_out.") for k in unmet.rows("left_out"))
    with pytest.raises(ValueError, match="unknown part"):
        unmet.rows("figure")


def test_render_not_built_is_what_the_file_holds(text, scope, built):
    lines = text.splitlines()
    i = lines.index(HEADERS[2])
    j = next((k for k in range(i, len(lines)) if not lines[k].startswith("|")), len(lines))
    assert unmet.render_not_built(scope, built).splitlines() == lines[i:j]
