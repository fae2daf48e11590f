"""The sweep runner: convergence errors name their deck, nothing bad is cached, reruns hit the cache."""
from pathlib import Path

import pytest

from recapo.sim import runner
from recapo.kit import Kit, KitError, corner

CASES = Path(__file__).parent / "cases"

DIVIDER = """* resistor divider: no model load, so this test costs milliseconds
*@meas vmid
V1 a 0 ${v}
R1 a m 1k
R2 m 0 1k
.control
op
let vmid = v(m)
print vmid
.endc
.end
"""


@pytest.fixture
def tmpwork(tmp_path, monkeypatch):
    monkeypatch.setenv("RECAPO_WORK", str(tmp_path))
    monkeypatch.delenv("RECAPO_RUNS_LOG", raising=False)     # count this folder's runs only
    return tmp_path


def test_nonconverging_deck_raises_naming_deck_and_caches_nothing(tmpwork):
    deck = runner.Deck("cases/nonconverge", (CASES / "nonconverge.sp").read_text())
    with pytest.raises(runner.SimError) as e:
        runner.run(deck)
    assert "cases/nonconverge" in str(e.value)
    assert deck.hash[:12] in str(e.value)
    assert runner.cache_load(deck.hash) is None
    assert runner.runs_count() == 1


def test_missing_meas_is_an_error(tmpwork):
    text = DIVIDER.replace("${v}", "1.8").replace("*@meas vmid", "*@meas vmid vnever")
    with pytest.raises(runner.SimError, match="vnever"):
        runner.run(runner.Deck("divider/missing", text))


def test_nan_in_data_is_an_error(tmpwork):
    d = runner.Deck("fake/nan", "*@data x.dat\n")
    (tmpwork / "x.dat").write_text("0 1\n1 nan\n")
    with pytest.raises(runner.SimError, match="NaN"):
        runner.check_result(d, "", tmpwork)


def test_rerun_uses_cache(tmpwork):
    text = DIVIDER.replace("${v}", "1.8")
    first = runner.run(runner.Deck("divider", text))
    assert first["meas"]["vmid"] == [pytest.approx(0.9, rel=1e-9)]
    assert runner.runs_count() == 1
    again = runner.run(runner.Deck("divider", text))
    assert runner.runs_count() == 1
    assert again["meas"] == first["meas"]


def test_parallel_decks_each_own_run_folder(tmpwork):
    decks = [runner.Deck(f"divider/{v}", DIVIDER.replace("${v}", str(v))) for v in (0.2, 1.0, 1.8)]
    res = runner.run_all(decks, workers=3)
    assert [r["meas"]["vmid"][0] for r in res] == pytest.approx([0.1, 0.5, 0.9])
    assert len(list((tmpwork / "run").iterdir())) == 3


def test_unknown_kit_is_an_error():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit").check()


def test_malformed_corner_is_an_error():
    with pytest.raises(KitError):
        corner("typical")
    c = corner("ff_n40C_1v95")
    assert (c.process, c.temp, c.vdd) == ("ff", -40.0, 1.95)
