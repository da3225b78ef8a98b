"""ngspice runs of the command benches and the figures they print."""
import os
import re
import subprocess
import time

from passram import runlog


def figures(text):
    """Every 'name = number' line of an ngspice output."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def start(deck, folder, name):
    """ngspice on the deck, its output going to files, so that a long run never fills a pipe."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.out", "w") as stdout, open(folder / f"{name}.err", "w") as stderr:
        return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=stdout, stderr=stderr)


def wait(process, timeout_s=None, poll_s=0.5):
    """Reap the process; its exit code and its CPU time (user plus system, s) from that one wait.

    The exit code is stored on the Popen object too, because once os.wait4 has reaped the child
    Popen.wait could no longer see it and would report 0 for a crash. Past timeout_s the process
    is left running and subprocess.TimeoutExpired is raised.
    """
    polls = None if timeout_s is None else max(1, round(timeout_s / poll_s))
    count = 0
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if polls is None else os.WNOHANG)
        if pid == process.pid:
            break
        count += 1
        if count >= polls:
            raise subprocess.TimeoutExpired(process.args, timeout_s)
        time.sleep(poll_s)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def collect(process, folder, name):
    """Wait for the run and keep its output as NAME.log; returns its standard output, the whole
    log and the run's CPU time in seconds."""
    _, cpu_s = wait(process)
    stdout = (folder / f"{name}.out").read_text(errors="replace")
    output = stdout + (folder / f"{name}.err").read_text(errors="replace")
    (folder / f"{name}.out").unlink()
    (folder / f"{name}.err").unlink()
    (folder / f"{name}.log").write_text(output)
    return stdout, output, cpu_s


def checker(stopped, error):
    """check(name, returncode, output) that raises error for a run that failed, showed one of the
    stopped marks, fell back to a transient operating point or missed an .ic."""
    def check(name, returncode, output):
        reason = runlog.problem(returncode, output, stopped)
        if reason:
            raise error(f"{name}: {reason}")
    return check


def run(deck, folder, name, cpu, check):
    """One ngspice run to its end, its CPU time added to cpu["s"]; the figures it printed.

    check(name, returncode, output) raises when the run cannot be used, and the error then names
    the run's log.
    """
    process = start(deck, folder, name)
    try:
        stdout, output, cpu_s = collect(process, folder, name)
    finally:
        if process.returncode is None:
            process.kill()
            wait(process)
    cpu["s"] += cpu_s
    try:
        check(name, process.returncode, output)
    except RuntimeError as error:
        raise type(error)(f"{error}; see {folder / (name + '.log')}") from None
    return figures(stdout)
