"""Samples the ngspice processes of a run: how many run at once, and each one's CPU time.

CI starts it beside `make test` (python3 -m passram.processes FOLDER) and stops it with SIGTERM;
on a stop it writes FOLDER/samples.csv (time and running count at each sample), FOLDER/runs.csv
(one row a process: its run folder, deck, start, end and CPU) and prints a summary. A process's
CPU is user plus system time from /proc/PID/stat at its last sample, so a run that ends between
two samples loses at most one interval of CPU.
"""
import csv
import os
import signal
import sys
import time
from dataclasses import dataclass
from pathlib import Path

INTERVAL_S = 0.5
# three hours of samples, beyond the two hours that CI may take
MAX_SAMPLES = 21600
CORES = 8
TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(RuntimeError):
    pass


@dataclass
class Run:
    pid: int
    start_s: float
    end_s: float
    cpu_s: float
    folder: str
    deck: str


def stat_cpu_s(text):
    """User plus system seconds from the text of /proc/PID/stat."""
    fields = text.rsplit(")", 1)
    if len(fields) != 2:
        raise SampleError(f"not a stat line: {text[:60]!r}")
    rest = fields[1].split()
    if len(rest) < 13:
        raise SampleError(f"stat line too short: {text[:60]!r}")
    # fields 14 and 15 of the line are utime and stime; rest starts at field 3
    return (int(rest[11]) + int(rest[12])) / TICKS


def stat_state(text):
    """The one-letter state from the text of /proc/PID/stat."""
    return text.rsplit(")", 1)[1].split()[0]


def ngspice_processes(proc=Path("/proc")):
    """{pid: (cpu_s, folder, deck)} of the running ngspice processes."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            stat = (entry / "stat").read_text()
            cpu = stat_cpu_s(stat)
            folder = os.readlink(entry / "cwd")
            words = (entry / "cmdline").read_bytes().split(b"\0")
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        # a process that has exited but is not yet reaped keeps its stat and loses its command line
        if stat_state(stat) == "Z" or not words[0]:
            continue
        deck = next((w.decode(errors="replace") for w in words if w.endswith((b".sp", b".cir"))), "")
        found[int(entry.name)] = (cpu, folder, deck)
    return found


class Sampler:
    def __init__(self, proc=Path("/proc")):
        self.proc = proc
        self.samples = []
        self.runs = []
        self.current = {}
        self.begin = time.monotonic()

    def sample(self, now=None):
        now = time.monotonic() - self.begin if now is None else now
        running = ngspice_processes(self.proc)
        self.samples.append((now, len(running)))
        for pid, (cpu, folder, deck) in running.items():
            run = self.current.get(pid)
            # a pid seen again with another deck, or with less CPU, is a new process
            if run is None or (run.folder, run.deck) != (folder, deck) or cpu < run.cpu_s:
                run = Run(pid, now, now, cpu, folder, deck)
                self.current[pid] = run
                self.runs.append(run)
            else:
                run.end_s, run.cpu_s = now, cpu
        for pid in set(self.current) - set(running):
            del self.current[pid]


def bench_of(folder):
    """(bench, condition) from a signoff run folder .../spec/BENCH/CONDITION[/...], a fault's
    runs marked by the fault's folder name; other folders are their own name."""
    parts = Path(folder).parts
    if "spec" not in parts:
        return Path(folder).name, ""
    k = len(parts) - 1 - parts[::-1].index("spec")
    bench = parts[k + 1] if len(parts) > k + 1 else "?"
    condition = parts[k + 2] if len(parts) > k + 2 else ""
    if "faults" in parts[:k]:
        bench = f"{bench} ({parts[parts.index('faults') + 1]})"
    return bench, condition


def cost_table(runs):
    """{(bench, condition): (runs, CPU s)}"""
    table = {}
    for run in runs:
        key = bench_of(run.folder)
        count, cpu = table.get(key, (0, 0.0))
        table[key] = (count + 1, cpu + run.cpu_s)
    return table


def peak(samples):
    """The largest count and the first time it was seen."""
    if not samples:
        raise SampleError("no samples")
    most = max(count for _, count in samples)
    return most, next(t for t, count in samples if count == most)


def time_above(samples, limit=CORES):
    """Seconds during which more than `limit` processes ran, each sample standing for its interval."""
    total = 0.0
    for (t0, count), (t1, _) in zip(samples, samples[1:]):
        if count > limit:
            total += t1 - t0
    return total


def write(folder, sampler):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "samples.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_s", "ngspice_running"])
        out.writerows((f"{t:.1f}", count) for t, count in sampler.samples)
    with open(folder / "runs.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["pid", "start_s", "end_s", "cpu_s", "folder", "deck"])
        for run in sorted(sampler.runs, key=lambda r: r.start_s):
            out.writerow([run.pid, f"{run.start_s:.1f}", f"{run.end_s:.1f}", f"{run.cpu_s:.1f}", run.folder, run.deck])


def summary(sampler):
    most, at = peak(sampler.samples)
    cpu = sum(run.cpu_s for run in sampler.runs)
    return [f"ngspice processes: peak {most} at {at:.0f} s, more than {CORES} running for "
            f"{time_above(sampler.samples):.0f} s of {sampler.samples[-1][0]:.0f} s",
            f"ngspice runs: {len(sampler.runs)}, {cpu / 60:.1f} CPU minutes (user plus system)"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m passram.processes FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    sampler = Sampler()
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    for _ in range(MAX_SAMPLES):
        if stopping:
            break
        sampler.sample()
        time.sleep(INTERVAL_S)
    sampler.sample()
    write(folder, sampler)
    with open(folder / "cost.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["bench", "condition", "runs", "cpu_s"])
        for (bench, condition), (count, cpu) in sorted(cost_table(sampler.runs).items()):
            out.writerow([bench, condition, count, f"{cpu:.1f}"])
    try:
        lines = summary(sampler)
    except SampleError as error:
        print(f"processes: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
