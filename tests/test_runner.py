"""The sweep runner: convergence errors name their deck, nothing bad is cached, reruns hit the cache."""
import os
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


def test_corner_supply_is_checked_against_the_kit():
    """0 V and a supply above the kit's highest characterised one (1.95 V, read from its shipped
    sky130_fd_sc_hd Liberty names) are errors naming the corner; just inside passes."""
    from recapo.kit import supply_max_V
    vmax, where = supply_max_V()
    assert vmax == 1.95 and where.startswith("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__") and "1v95" in where
    for bad, why in (("tt_025C_0v00", "0 V"), ("tt_025C_1v96", "above 1.95 V"), ("tt_025C_9v99", "above 1.95 V"),
                     ("ss_n40C_2v00", "above 1.95 V")):
        with pytest.raises(KitError, match=why) as e:
            corner(bad)
        assert bad in str(e.value)
    assert corner("tt_025C_1v95").vdd == 1.95 and corner("tt_025C_0v01").vdd == 0.01


def test_corner_supply_limit_needs_the_kit_liberty(tmp_path, monkeypatch):
    """A kit without sky130_fd_sc_hd Liberty files cannot say its highest supply: an error, not a
    default."""
    from recapo import kit as K
    root = tmp_path / "sky130A"
    (root / "libs.tech" / "combined").mkdir(parents=True)
    (root / "libs.tech" / "combined" / "sky130.lib.spice").write_text("* empty\n")
    (root / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    K.supply_max_V.cache_clear()
    try:
        with pytest.raises(KitError, match="no sky130_fd_sc_hd Liberty"):
            K.supply_max_V()
    finally:
        K.supply_max_V.cache_clear()


HOLD = """
import os, sys, threading, time
from recapo.sim import runner
def hold():
    with runner.slot():
        t0 = time.monotonic(); time.sleep(0.3)
        with open(sys.argv[1], "a") as f:
            f.write(f"{t0} {time.monotonic()}\\n")
ts = [threading.Thread(target=hold) for _ in range(4)]
[t.start() for t in ts]; [t.join() for t in ts]
"""


def test_one_slot_pool_across_processes(tmp_path):
    """Two processes of four workers each, with RECAPO_JOBS=2 and one slot folder: never more than
    two hold a slot at once, and two do (the pool is used, not a queue of one)."""
    import subprocess, sys
    env = dict(os.environ, RECAPO_JOBS="2", RECAPO_SLOTS=str(tmp_path / "slots"))
    log = tmp_path / "held.txt"
    ps = [subprocess.Popen([sys.executable, "-c", HOLD, str(log)], env=env) for _ in range(2)]
    assert [p.wait() for p in ps] == [0, 0]
    spans = [tuple(map(float, ln.split())) for ln in log.read_text().splitlines()]
    assert len(spans) == 8
    events = sorted([(a, 1) for a, _ in spans] + [(b, -1) for _, b in spans])
    held = most = 0
    for _, e in events:
        held += e
        most = max(most, held)
    assert most == 2, most


def test_slot_of_a_killed_holder_is_freed(tmp_path):
    import subprocess, sys
    env = dict(os.environ, RECAPO_JOBS="1", RECAPO_SLOTS=str(tmp_path / "slots"))
    code = "import os; from recapo.sim import runner\nwith runner.slot(): os._exit(9)"
    assert subprocess.run([sys.executable, "-c", code], env=env).returncode == 9
    code2 = "from recapo.sim import runner\nwith runner.slot(): print('got it')"
    p = subprocess.run([sys.executable, "-c", code2], env=env, capture_output=True, text=True)
    assert p.stdout.strip() == "got it", p.stderr


@pytest.mark.parametrize("bad", ["0", "-2", "two", "1.5"])
def test_bad_jobs_count_is_an_error(monkeypatch, bad):
    monkeypatch.setenv("RECAPO_JOBS", bad)
    with pytest.raises(ValueError, match="RECAPO_JOBS"):
        runner.jobs()


SLOW = """* an RC ramp on a 1 ns step: about a second of ngspice, long enough for two processes to overlap
*@meas vend
V1 a 0 PULSE(0 1 0 1n 1n 1u 2u)
R1 a m 1k
C1 m 0 ${c}
.control
tran 1n 400u
meas tran vend find v(m) at=399u
.endc
.end
"""

RUN_SLOW = """
import sys
from recapo.sim import runner
r = runner.run(runner.Deck("slow_rc", sys.argv[1]))
print(r["meas"]["vend"][0])
"""


def test_same_deck_from_two_processes_runs_once(tmp_path):
    """Two processes ask for the same uncached deck at once: one runs it, the other waits on the
    deck's lock and reads the cache (one ngspice start in the shared count, the same value)."""
    import subprocess, sys
    env = dict(os.environ, RECAPO_WORK=str(tmp_path), RECAPO_SLOTS=str(tmp_path / "slots"))
    env.pop("RECAPO_RUNS_LOG", None)
    text = SLOW.replace("${c}", "1n")
    ps = [subprocess.Popen([sys.executable, "-c", RUN_SLOW, text], env=env, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True) for _ in range(2)]
    got = [p.communicate() for p in ps]
    outs = [o.strip() for o, _ in got]
    assert [p.returncode for p in ps] == [0, 0], got
    assert outs[0] == outs[1] and 0.5 < float(outs[0]) < 0.9, outs
    # both found it uncached and asked at once: the second one waited (not a late start)
    assert sum("run by another worker meanwhile" in e for _, e in got) == 1, got
    starts = (tmp_path / "ngspice_runs.txt").read_text().splitlines()
    assert len(starts) == 1, starts


RUN_TRUTH = """
import json, sys
from recapo.sim import runner
from recapo.cell import truth
from recapo.cell.model import cell
d = truth.truth_deck(cell("sky130_fd_sc_hd__nand2_1"), "tt_025C_1v80")
r = runner.run(d)
print(json.dumps({"hash": d.hash, "meas": r["meas"], "data": {k: v.tolist() for k, v in r["data"].items()}}))
"""


def test_allocator_leaves_the_results_unchanged(tmp_path):
    """nand2_1's truth deck (the kit's models loaded) run with the system malloc and with jemalloc,
    each in a fresh work folder: the same deck hash and the same values, bit for bit."""
    import json, subprocess, sys
    out = {}
    for m in ("system", "jemalloc"):
        env = dict(os.environ, RECAPO_WORK=str(tmp_path / m), RECAPO_SLOTS=str(tmp_path / "slots"),
                   RECAPO_MALLOC=m)
        env.pop("RECAPO_RUNS_LOG", None)
        p = subprocess.run([sys.executable, "-c", RUN_TRUTH], env=env, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr[-2000:]
        out[m] = json.loads(p.stdout)
        assert len((tmp_path / m / "ngspice_runs.txt").read_text().splitlines()) == 1   # really ran
    assert out["system"]["meas"] and out["system"] == out["jemalloc"]


def test_allocator_choice(monkeypatch):
    monkeypatch.setenv("RECAPO_MALLOC", "system")
    assert runner.allocator() is None and "libjemalloc" not in runner.ngspice_env().get("LD_PRELOAD", "")
    monkeypatch.setenv("RECAPO_MALLOC", "jemalloc")
    lib = runner.allocator()
    assert lib in runner.JEMALLOC and runner.ngspice_env()["LD_PRELOAD"].startswith(lib)
    monkeypatch.setenv("LD_PRELOAD", "/x/other.so")
    assert runner.ngspice_env()["LD_PRELOAD"] == f"{lib} /x/other.so"      # kept, not replaced
    monkeypatch.setenv("RECAPO_MALLOC", "tcmalloc")
    with pytest.raises(ValueError, match="RECAPO_MALLOC"):
        runner.allocator()
    monkeypatch.setenv("RECAPO_MALLOC", "jemalloc")
    monkeypatch.setattr(runner, "JEMALLOC", ("/nonexistent/libjemalloc.so.2",))
    with pytest.raises(RuntimeError, match="libjemalloc2"):
        runner.allocator()
