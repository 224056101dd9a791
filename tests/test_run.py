import json

import pytest

from ixcor.run import SimulationError, run_deck, simulated_ns

RAMP = "* ramp\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 200n\n.end\n"


def test_the_simulated_time_is_the_last_one_in_the_log(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text(" Reference value :  2.89785e-08\r Reference value :  5.94815e-08\r\nDone\n")
    assert simulated_ns(log) == pytest.approx(59.4815)


def test_a_log_without_progress_gives_no_time(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: * ramp\n")
    assert simulated_ns(log) is None
    assert simulated_ns(tmp_path / "missing.log") is None


def test_a_finished_run_writes_its_progress(tmp_path):
    progress = tmp_path / "progress.json"
    run = run_deck(RAMP, tmp_path, progress=progress, interval=0.5, stop_ns=200.0)
    entry = json.loads(progress.read_text())
    assert entry["state"] == "finished" and entry["stop_ns"] == 200.0
    assert entry["core_seconds"] == pytest.approx(run.core_seconds, abs=0.1)
    assert entry["history"] and entry["history"][-1][2] == entry["core_seconds"]
    assert entry["reached_ns"] is None or entry["reached_ns"] <= 200.0 + 1e-6


def test_a_failed_run_says_so_in_its_progress(tmp_path):
    progress = tmp_path / "progress.json"
    with pytest.raises(SimulationError):
        run_deck("* broken\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n.tran 1p 1n\n.end\n", tmp_path, progress=progress)
    assert json.loads(progress.read_text())["state"] == "failed"


def test_a_run_without_progress_writes_none(tmp_path):
    run_deck(RAMP, tmp_path)
    assert not (tmp_path / "progress.json").exists()
