"""Tests of benches/drv_rerun.py, which make drv uses on blocks whose gear ramp stopped on a time step.

The stand-in for ngspice is tests/cases/drv_fake_ngspice.py; its sweeps have a known worst DRV.
"""

import importlib.util
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
FAKE = f"{sys.executable} {HERE / 'cases' / 'drv_fake_ngspice.py'}"
spec = importlib.util.spec_from_file_location("drv_rerun", HERE.parent / "benches" / "drv_rerun.py")
drv_rerun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drv_rerun)

DECK = "* run at fs\n.temp 27.0\n.options method=gear\n.control\ntran 1 2\n.endc\n.end\n"
STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.9: trouble with node "pa"\n'


def folder(root, name, post=None, log=None, deck=DECK):
    # root stands for one signoff sim --out folder, as make drv passes build/drv/temp_27
    path = root / "spec" / "drv" / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text(deck)
    if post is not None:
        (path / "post.log").write_text(post)
    if log is not None:
        (path / "run.log").write_text(log)
    return path


def printed(path):
    figures = {}
    for line in (path / "post.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_trap_deck_sets_the_one_gear_line():
    deck = drv_rerun.trap_deck(DECK)
    assert ".options method=trap" in deck.splitlines()
    assert "method=gear" not in deck
    assert deck.replace(".options method=trap", ".options method=gear") == DECK


@pytest.mark.parametrize("deck", [DECK.replace(".options method=gear\n", ""),
                                  DECK.replace(".options method=gear\n", ".options method=gear\n" * 2),
                                  DECK.replace("method=gear", "method=gear klu")])
def test_deck_without_exactly_one_gear_line_fails(deck):
    with pytest.raises(drv_rerun.RerunError):
        drv_rerun.trap_deck(deck)


def test_stopped_block_is_run_again_with_known_figures(tmp_path):
    done = folder(tmp_path, "fs_temp_27.0_sample_1", post="worst_mv = 200\n", log="fine\n")
    stopped = folder(tmp_path, "fs_temp_27.0_sample_2", log="...\n" + STOPPED)
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 0
    figures = printed(stopped)
    assert figures["worst_mv"] == pytest.approx(165.0)
    assert figures["worst_cell"] == 60
    assert figures["drv1_switched"] == 256 and figures["drv0_switched"] == 256
    assert figures["drv0_mean_mv"] == pytest.approx(85.0)
    assert (stopped / "rerun.txt").is_file()
    assert "method=trap" in (stopped / "rerun_trap.sp").read_text()
    assert (done / "post.log").read_text() == "worst_mv = 200\n"
    assert not (done / "rerun.txt").exists()


def test_no_stopped_block_fails(tmp_path):
    # make drv calls the script only after signoff failed, so a tree with nothing to run again fails
    folder(tmp_path, "fs_temp_27.0_sample_1", post="worst_mv = 200\n", log="fine\n")
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 1


def test_block_that_failed_otherwise_fails(tmp_path):
    folder(tmp_path, "fs_temp_27.0_sample_1", log="Error: unknown model\n")
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 1


def test_block_without_a_log_fails(tmp_path):
    folder(tmp_path, "fs_temp_27.0_sample_1")
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 1


def test_rerun_that_stops_too_fails(tmp_path, monkeypatch):
    stopped = folder(tmp_path, "fs_temp_27.0_sample_2", log=STOPPED)
    monkeypatch.setenv("DRV_FAKE", "stop")
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 1
    assert not (stopped / "post.log").exists() and not (stopped / "rerun.txt").exists()


def test_empty_root_fails(tmp_path):
    assert drv_rerun.main([str(tmp_path), "--ngspice", FAKE]) == 1
