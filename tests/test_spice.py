"""Tests of the shared ngspice run helpers: the wait that gives exit code and CPU time."""
import subprocess
import sys
from pathlib import Path

import pytest

from passram import model, spice, weakcell

CASES = Path(__file__).resolve().parent / "cases"
# the log check of each command that runs ngspice through spice.run
COMMANDS = [(model.check_log, model.ModelError), (weakcell.check_log, weakcell.WeakCellError)]


def burn(seconds, code):
    script = (f"import time, sys\nend = time.process_time() + {seconds}\n"
              f"while time.process_time() < end: pass\nsys.exit({code})\n")
    return subprocess.Popen([sys.executable, "-c", script])


def test_wait_gives_the_exit_code_and_cpu_of_a_busy_child():
    process = burn(0.6, 3)
    code, cpu_s = spice.wait(process)
    assert code == 3
    assert 0.5 < cpu_s < 1.5
    assert process.wait() == 3


def test_a_crash_is_not_read_as_success():
    process = subprocess.Popen([sys.executable, "-c", "import os; os.abort()"])
    code, _ = spice.wait(process)
    assert code < 0
    assert process.returncode == code


def test_an_idle_child_has_little_cpu():
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])
    code, cpu_s = spice.wait(process)
    assert code == 0 and cpu_s < 0.3


def test_a_timeout_leaves_the_process_running():
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
    with pytest.raises(subprocess.TimeoutExpired):
        spice.wait(process, timeout_s=0.2, poll_s=0.05)
    assert process.poll() is None
    process.kill()
    code, _ = spice.wait(process)
    assert code == -9


class RunError(RuntimeError):
    pass


def refuse_fallback(name, returncode, output):
    if returncode != 0 or "Transient op started" in output:
        raise RunError(f"{name} refused")


def test_run_gives_the_figures_and_adds_its_cpu(tmp_path):
    cpu = {"s": 0.0}
    deck = "divider\nR1 1 2 1k\nR2 2 0 3k\nV1 1 0 4\n.control\nset num_threads=1\nop\nlet half = v(2)\necho \"half = $&half\"\n.endc\n.end\n"
    values = spice.run(deck, tmp_path, "divider", cpu, refuse_fallback)
    assert values["half"] == pytest.approx(3.0)
    assert 0 < cpu["s"] < 5
    assert (tmp_path / "divider.log").is_file()


def test_run_names_the_log_of_a_refused_run(tmp_path):
    cpu = {"s": 0.0}
    deck = "broken\nR1 1 0 1k\n.control\nset num_threads=1\necho \"Note: Transient op started\"\n.endc\n.end\n"
    with pytest.raises(RunError, match="broken refused; see .*broken.log"):
        spice.run(deck, tmp_path, "broken", cpu, refuse_fallback)


@pytest.mark.parametrize("check, error", COMMANDS)
def test_a_clean_log_passes(check, error):
    check("macro", 0, (CASES / "run_clean.log").read_text())


@pytest.mark.parametrize("check, error", COMMANDS)
@pytest.mark.parametrize("name, message", [("run_fallback.log", "fell back"),
                                           ("run_missed_ic.log", "initial conditions")])
def test_a_fallback_or_a_missed_ic_fails(check, error, name, message):
    with pytest.raises(error, match=message):
        check("macro", 0, (CASES / name).read_text())


@pytest.mark.parametrize("check, error", COMMANDS)
def test_an_exit_code_or_a_stop_fails(check, error):
    text = (CASES / "run_clean.log").read_text()
    with pytest.raises(error, match="exit -11"):
        check("macro", -11, text)
    with pytest.raises(error, match="Timestep too small"):
        check("macro", 0, text + "\nError: Timestep too small; time = 3.1e-08\n")
