"""Whole-macro checkerboard as a command bench: four parts a corner, two at a time.

Each part writes one pattern (the checkerboard or its inverse) over the other in half of the
words and reads it back: rows 0 to 7 or rows 8 to 15, so that the half-selected cells of every
write are read in the same part. A part starts idle with every cell holding the other pattern,
from the .ic states of benches/stimulus/, and runs as its own ngspice process on one thread in
its own folder of $SIGNOFF_DIR. The figures are summed over the parts, and a part's CPU time is
that of its ngspice process, taken from the system.

Run as a signoff command bench (python3 -m passram.macro): it reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD, and exits non-zero when a part crashes, times
out, misses an initial condition or leaves no readback.
"""
import os
import signal
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from passram.pattern import MACRO_PARTS, SEQUENCES, falling_inputs
from passram.readback import ReadbackError, check, read_waves
from passram import spice
from passram.slots import EXTRA_SLOTS, ExtraSlots, pool_folder
from passram import runlog

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "macro.sp"

# A second part runs beside the first only while the command holds one of the extra slots that the
# macro and model commands of one signoff run share (passram/slots.py). A command that finds no
# free extra slot runs its parts one after another and asks again every EXTRA_POLL_S.
EXTRA_POLL_S = 10

# With the step at 0.1 ns a part took 14 to 19 CPU minutes at every corner, on a machine loaded to
# 6 to 8 of its 8 cores (doc/solver_settings.rst). Past 50 minutes it has stalled.
PART_TIMEOUT_S = 50 * 60

NGSPICE = ("ngspice", "-b")
STOPPED = ("Timestep too small", "timestep too small", "aborted", "could not be simulated")

# A part that still stops on a time step is run again at the next setting of this list. ngspice on
# one thread repeats a run exactly, so every setting differs from the deck's own in its solver and
# in its operating-point stepping, which moves the time points from the start on; a part that stops
# at every one fails (doc/failures/macro_part_time_step.rst).
TIME_STEP = ("Timestep too small", "timestep too small")
RETRY_OPTIONS = (
    ("gear reltol 1e-3 with KLU, gmin stepping", ".options method=gear reltol=1e-3 klu rshunt=1e9 itl1=500 itl4=100"),
    ("gear reltol 1e-3, gmin stepping", ".options method=gear reltol=1e-3 rshunt=1e9 itl1=500 itl4=100 noopiter"),
)


class MacroError(RuntimeError):
    pass


@dataclass
class PartResult:
    name: str
    errors: int
    checked: int
    cpu_s: float
    clock_mhz: float
    rerun: bool = False


def start_state(part):
    """The state file that holds every cell at the pattern the part does not write."""
    inverse, _ = MACRO_PARTS[part]
    return "macro_state_checkerboard" if inverse else "macro_state"


def part_deck(part, header, netlist, template=None):
    text = DECK.read_text() if template is None else template
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", str(ROOT)),
                        ("$PART", part), ("$STATE", start_state(part))):
        text = text.replace(name, value)
    return text


def options_line(text):
    lines = [line for line in text.splitlines() if line.lower().startswith((".options ", ".option "))]
    if len(lines) != 1:
        raise MacroError(f"a part deck needs exactly one .options line, and this one has {len(lines)}")
    return lines[0]


def solver(options):
    """Integration method, reltol and matrix solver of an .options line."""
    words = dict(word.split("=", 1) if "=" in word else (word, True) for word in options.lower().split()[1:])
    return words.get("method", "trap"), float(words.get("reltol", 1e-3)), bool(words.get("klu", False))


def operating_point(options):
    """The operating point's stepping (gmin or source) and whether a direct Newton attempt comes first."""
    words = options.lower().split()[1:]
    return "source" if "gminsteps=0" in words else "gmin", "noopiter" not in words


def retry_deck(text, options):
    """The same part deck with its .options line replaced."""
    old = options_line(text)
    return "\n".join(options if line == old else line for line in text.splitlines()) + "\n"


def judge(part, folder, returncode, cpu_s, vdd):
    """The result of a finished part, from its exit code and CPU time, its log and its Q waveforms."""
    log = folder / f"{part}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if returncode != 0 or any(mark in text for mark in STOPPED):
        raise MacroError(f"part {part}: ngspice stopped (exit {returncode}); see {log}")
    reason = runlog.problem(returncode, text, STOPPED)
    if reason:
        raise MacroError(f"part {part}: {reason}, so the start is not idle")
    try:
        time, q = read_waves(folder / "q.txt")
        errors, checked = check(time, q, SEQUENCES[part](), falling_inputs(), vdd)
    except ReadbackError as error:
        raise MacroError(f"part {part}: no readback ({error})") from error
    clock = spice.figures(text).get("clock_mhz")
    if clock is None:
        raise MacroError(f"part {part}: the clock was not measured")
    return PartResult(part, errors, checked, cpu_s, clock)


def summary(results):
    """bit_errors and bits_checked summed over the parts, and the slowest part's clock."""
    if sorted(r.name for r in results) != sorted(MACRO_PARTS):
        raise MacroError("parts missing from the summary: "
                         + ", ".join(sorted(set(MACRO_PARTS) - {r.name for r in results})))
    return {"bit_errors": sum(r.errors for r in results),
            "bits_checked": sum(r.checked for r in results),
            "clock_mhz": min(r.clock_mhz for r in results),
            "parts_rerun": sum(r.rerun for r in results)}


class Runner:
    """Runs the parts' ngspice processes and ends the running ones when the command is stopped."""

    def __init__(self, folder, header, netlist, vdd, timeout_s=PART_TIMEOUT_S, command=None, pool=None):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.pool = pool_folder(folder) if pool is None else pool
        self.timeout_s, self.command = timeout_s, list(command or NGSPICE)
        self.lock = threading.Lock()
        self.running = []
        self.failed = False

    def part(self, part):
        with self.lock:
            if self.failed:
                return None
        folder = self.folder / part
        text = part_deck(part, self.header, self.netlist)
        stopped_cpu, setting = 0.0, None
        try:
            returncode, cpu_s = self.simulate(part, folder, text)
            for attempt, (name, options) in enumerate(RETRY_OPTIONS, start=1):
                log = (folder / f"{part}.log").read_text(errors="replace")
                if not any(mark in log for mark in TIME_STEP):
                    break
                stopped_cpu += cpu_s
                folder = self.folder / part / f"retry{attempt}"
                setting = name
                returncode, cpu_s = self.simulate(part, folder, retry_deck(text, options))
            result = judge(part, folder, returncode, cpu_s, self.vdd)
        except MacroError:
            self.fail()
            raise
        if setting:
            result.rerun = True
            result.cpu_s += stopped_cpu
        progress = (f"macro part {result.name}: {result.errors} of {result.checked} bits wrong,"
                    f" {result.cpu_s:.0f} CPU s")
        if setting:
            progress += f", run again at {setting} after a time-step stop"
        print(progress, flush=True)
        with open(self.folder / "progress.log", "a") as handle:
            handle.write(progress + "\n")
        return result

    def simulate(self, part, folder, text):
        """ngspice on one part deck in its folder; its exit code and its CPU time (user plus system, s)."""
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{part}.sp"
        deck.write_text(text)
        with open(folder / f"{part}.log", "w") as log:
            process = subprocess.Popen(self.command + [str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            with self.lock:
                self.running.append(process)
            try:
                return spice.wait(process, self.timeout_s)
            except subprocess.TimeoutExpired:
                process.kill()
                spice.wait(process)
                self.fail()
                raise MacroError(f"part {part}: no result after {self.timeout_s / 60:.0f} minutes") from None
            finally:
                with self.lock:
                    self.running.remove(process)

    def fail(self):
        with self.lock:
            self.failed = True

    def stop(self, *_):
        with self.lock:
            self.failed = True
            for process in self.running:
                process.kill()
        sys.exit(1)

    def run(self, parts, extra_slots=EXTRA_SLOTS, poll_s=EXTRA_POLL_S):
        """Every part's result; the first failure stops new parts from starting and is raised."""
        queue = list(parts)
        results, failures = [], []

        def next_part():
            with self.lock:
                return queue.pop(0) if queue and not self.failed else None

        def run_part(part):
            try:
                result = self.part(part)
            except MacroError as error:
                with self.lock:
                    failures.append(str(error))
                return
            if result is not None:
                with self.lock:
                    results.append(result)

        def own_lane():
            while (part := next_part()) is not None:
                run_part(part)

        def extra_lane():
            slots = ExtraSlots(self.pool, extra_slots)
            # bounded by the number of polls that the parts' own time-outs allow
            for _ in range(max(1, int(len(parts) * self.timeout_s / poll_s))):
                with self.lock:
                    if not queue or self.failed:
                        return
                handle = slots.take()
                if handle is None:
                    time.sleep(poll_s)
                    continue
                try:
                    part = next_part()
                    if part is not None:
                        run_part(part)
                finally:
                    slots.give(handle)

        lanes = [threading.Thread(target=own_lane)]
        if extra_slots:
            lanes.append(threading.Thread(target=extra_lane))
        for lane in lanes:
            lane.start()
        for lane in lanes:
            lane.join()
        if failures:
            raise MacroError("; ".join(failures))
        order = {part: k for k, part in enumerate(parts)}
        return sorted(results, key=lambda result: order[result.name])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m passram.macro", file=sys.stderr)
        return 2
    runner = Runner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_VDD"]))
    before = signal.signal(signal.SIGTERM, runner.stop)
    try:
        figures = summary(runner.run(list(MACRO_PARTS)))
    except MacroError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, before)
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"bits_checked = {figures['bits_checked']}")
    print(f"clock_mhz = {figures['clock_mhz']:.6g}")
    print(f"parts_rerun = {figures['parts_rerun']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
