"""Tests of the ngspice process sampler on a made-up /proc."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from passram import processes

TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(pid, name, user_ticks, system_ticks, state="S"):
    # comm may hold spaces and parentheses, so the fields are counted from the last ')'
    fields = [state, "1", "1", "1", "0", "-1", "4194304", "10", "0", "0", "0", str(user_ticks), str(system_ticks)]
    return f"{pid} ({name}) " + " ".join(fields + ["0"] * 30)


def make_process(proc, pid, comm, user_ticks, system_ticks, folder, deck):
    entry = proc / str(pid)
    entry.mkdir(parents=True, exist_ok=True)
    (entry / "comm").write_text(comm + "\n")
    (entry / "stat").write_text(stat_line(pid, comm, user_ticks, system_ticks))
    (entry / "cmdline").write_bytes(b"\0".join([b"ngspice", b"-b", deck.encode()]) + b"\0")
    folder.mkdir(parents=True, exist_ok=True)
    if (entry / "cwd").is_symlink():
        (entry / "cwd").unlink()
    (entry / "cwd").symlink_to(folder)


def test_stat_gives_user_plus_system_seconds():
    assert processes.stat_cpu_s(stat_line(7, "ngs) x", 3 * TICKS, TICKS)) == pytest.approx(4.0)


def test_a_garbled_stat_line_fails():
    with pytest.raises(processes.SampleError):
        processes.stat_cpu_s("7 ngspice S 1 2")
    with pytest.raises(processes.SampleError):
        processes.stat_cpu_s("7 (ngspice) S 1 2")


def test_only_ngspice_is_counted(tmp_path):
    proc = tmp_path / "proc"
    make_process(proc, 11, "ngspice", 2 * TICKS, 0, tmp_path / "run" / "spec" / "access" / "tt", "/r/run.sp")
    make_process(proc, 12, "python3", 50 * TICKS, 0, tmp_path / "other", "/r/x.sp")
    (proc / "self").mkdir()
    found = processes.ngspice_processes(proc)
    assert list(found) == [11]
    cpu, folder, deck = found[11]
    assert cpu == pytest.approx(2.0) and deck == "/r/run.sp" and folder.endswith("access/tt")


def test_an_exited_process_is_not_a_new_run(tmp_path):
    proc = tmp_path / "proc"
    folder = tmp_path / "b" / "spec" / "macro" / "ss" / "inverse_upper"
    sampler = processes.Sampler(proc)
    make_process(proc, 31, "ngspice", 9 * TICKS, TICKS, folder, "/d/inverse_upper.sp")
    sampler.sample(0.0)
    # exited: the command line is gone and the state is Z, the CPU still readable
    (proc / "31" / "cmdline").write_bytes(b"")
    (proc / "31" / "stat").write_text(stat_line(31, "ngspice", 9 * TICKS, TICKS, state="Z"))
    sampler.sample(1.0)
    assert [(r.pid, r.cpu_s, r.deck) for r in sampler.runs] == [(31, 10.0, "/d/inverse_upper.sp")]
    assert [count for _, count in sampler.samples] == [1, 0]


def test_runs_keep_their_last_cpu_and_a_reused_pid_is_a_new_run(tmp_path):
    proc = tmp_path / "proc"
    first = tmp_path / "b" / "spec" / "macro" / "ss" / "inverse_upper"
    second = tmp_path / "b" / "spec" / "power" / "ff"
    sampler = processes.Sampler(proc)
    make_process(proc, 21, "ngspice", TICKS, 0, first, "/d/inverse_upper.sp")
    sampler.sample(0.0)
    make_process(proc, 21, "ngspice", 5 * TICKS, TICKS, first, "/d/inverse_upper.sp")
    make_process(proc, 22, "ngspice", 0, 0, second, "/d/run.sp")
    sampler.sample(1.0)
    make_process(proc, 21, "ngspice", TICKS, 0, second, "/d/run.sp")
    sampler.sample(2.0)
    assert [count for _, count in sampler.samples] == [1, 2, 2]
    assert [(r.pid, r.cpu_s) for r in sampler.runs] == [(21, 6.0), (22, 0.0), (21, 1.0)]
    table = processes.cost_table(sampler.runs)
    assert table[("macro", "ss")] == (1, 6.0)
    assert table[("power", "ff")] == (2, 1.0)


def test_peak_and_time_above_eight_both_ways():
    rising = [(0.0, 3), (1.0, 9), (2.0, 10), (3.0, 8), (4.0, 2)]
    assert processes.peak(rising) == (10, 2.0)
    assert processes.time_above(rising) == pytest.approx(2.0)
    falling = [(0.0, 10), (1.0, 9), (2.0, 3)]
    assert processes.peak(falling) == (10, 0.0)
    assert processes.time_above(falling) == pytest.approx(2.0)
    with pytest.raises(processes.SampleError):
        processes.peak([])


def test_bench_of_a_fault_folder():
    assert processes.bench_of("/b/signoff/passram/faults/sense_pair/spec/model/tt") == ("model (sense_pair)", "tt")
    assert processes.bench_of("/tmp/elsewhere") == ("elsewhere", "")


def test_the_command_samples_a_real_ngspice_and_stops_on_sigterm(tmp_path):
    deck = tmp_path / "busy.sp"
    deck.write_text("busy\nR1 1 0 1k\nV1 1 0 sin(0 1 1meg)\n.control\nset num_threads=1\n"
                    "tran 1n 20m\n.endc\n.end\n")
    out = tmp_path / "out"
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
    monitor = subprocess.Popen([sys.executable, "-m", "passram.processes", str(out)], env=env,
                               stdout=subprocess.PIPE, text=True)
    spice = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=tmp_path, stdout=subprocess.DEVNULL,
                             stderr=subprocess.DEVNULL)
    time.sleep(2.0)
    monitor.send_signal(signal.SIGTERM)
    stdout, _ = monitor.communicate(timeout=20)
    spice.kill()
    spice.wait()
    assert monitor.returncode == 0
    assert stdout.startswith("ngspice processes: peak ")
    # other ngspice processes may share the machine, so only this run's own row is checked
    rows = [row.split(",") for row in (out / "runs.csv").read_text().splitlines()[1:]]
    ours = [row for row in rows if row[5] == str(deck)]
    assert len(ours) == 1
    assert 0.5 < float(ours[0][3]) < 3.0
