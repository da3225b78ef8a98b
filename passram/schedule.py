"""The CI schedule of the rows from each run's measured CPU: signoff's slots and the extra slots.

signoff starts its jobs in the order of the rows in the limits file, one slot a job. A macro or
model command runs its first part in its own slot and takes one of the shared extra slots, where
one is free, for each further part it runs beside it (passram/slots.py), so that at most slots +
extra processes run at once. Every other job runs its processes one after another. The
simulation assumes that each run takes its CPU time in wall time, which holds while no more
processes run than there are cores. The model's chain of decks (front, read, split) is one part
here and its other decks one part each, so a part of the chain waits for nothing else.
"""
import argparse
import csv
import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

from passram.processes import bench_of


# the model's decks that depend on one another and run in turn in the command's own lane
MODEL_CHAIN = ("model_front", "model_read", "model_split")


@dataclass
class Job:
    name: str
    minutes: list = field(default_factory=list)
    parallel: int = 1  # parts at once, each beyond the first only with an extra slot

    @property
    def parts(self):
        return len(self.minutes)


def simulate(jobs, slots, extra, priority=()):
    """(makespan, peak processes, {job: end}) of the jobs in this order.

    A job runs its parts in turn in its slot, and up to job.parallel of them at once, each one
    beyond the first only with an extra slot. Extra slots go to the jobs named in `priority`
    first, then to the others in the order they started.
    """
    if slots < 1 or extra < 0 or any(job.parallel < 1 for job in jobs):
        raise ValueError("a schedule needs a slot, a part at a time and no negative extra slots")
    queue = list(jobs)
    events = []
    order = {}
    remaining = {}
    parts_running = {}
    ends = {}
    state = {"now": 0.0, "running": 0, "peak": 0, "extra": extra, "slots": 0, "sequence": 0}

    def start_part(job, with_extra):
        minutes = remaining[job.name].pop(0)
        parts_running[job.name] += 1
        state["running"] += 1
        state["peak"] = max(state["peak"], state["running"])
        state["sequence"] += 1
        heapq.heappush(events, (state["now"] + minutes, state["sequence"], job, with_extra))

    def rank(job):
        return (0, priority.index(job.name)) if job.name in priority else (1, order[job.name])

    while queue or events:
        while queue and state["slots"] < slots:
            job = queue.pop(0)
            state["slots"] += 1
            order[job.name] = len(order)
            remaining[job.name] = list(job.minutes)
            parts_running[job.name] = 0
            start_part(job, False)
        for job in sorted((j for j in jobs if j.name in order), key=rank):
            while state["extra"] and remaining[job.name] and 1 <= parts_running[job.name] < job.parallel:
                state["extra"] -= 1
                start_part(job, True)
        end, _, job, with_extra = heapq.heappop(events)
        state["now"] = end
        state["running"] -= 1
        parts_running[job.name] -= 1
        if with_extra:
            state["extra"] += 1
        elif remaining[job.name]:
            start_part(job, False)
        if not remaining[job.name] and parts_running[job.name] == 0:
            state["slots"] -= 1
            ends[job.name] = end
    return state["now"], state["peak"], ends


def read_jobs(path, rows_only=True):
    """Jobs from the sampler's runs.csv in the order they started: one job a bench and condition.
    A macro command's runs are its parts, two at a time at most; the model's chain is one part and
    each of its other decks another, up to all at once; any other job's runs are one part in turn.
    Faults' reruns are left out unless rows_only is false."""
    runs = {}
    with open(path, newline="") as handle:
        rows = sorted(csv.DictReader(handle), key=lambda row: float(row["start_s"]))
    for row in rows:
        bench, condition = bench_of(row["folder"])
        if rows_only and "(" in bench:
            continue
        name = f"{bench} {condition}".strip()
        runs.setdefault(name, []).append((bench, Path(row["deck"]).stem, float(row["cpu_s"]) / 60))
    if not runs:
        raise ValueError(f"{path}: no runs")
    jobs = []
    for name, found in runs.items():
        bench = found[0][0].split(" (")[0]
        if bench == "macro":
            jobs.append(Job(name, [minutes for _, _, minutes in found], parallel=2))
        elif bench == "model":
            chain = sum(minutes for _, deck, minutes in found if deck in MODEL_CHAIN)
            others = [minutes for _, deck, minutes in found if deck not in MODEL_CHAIN]
            jobs.append(Job(name, [chain] + others, parallel=1 + len(others)))
        else:
            jobs.append(Job(name, [sum(minutes for _, _, minutes in found)]))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m passram.schedule",
                                     description="replay a CI run's measured CPU times for several splits of slots")
    parser.add_argument("runs", help="runs.csv written by python3 -m passram.processes")
    jobs = read_jobs(parser.parse_args(argv).runs)
    macro = [j.name for j in jobs if j.name.startswith("macro")]
    slowest = sorted(macro, key=lambda name: -sum(next(j for j in jobs if j.name == name).minutes))
    print("slots  extra  priority        minutes  peak processes")
    for slots, extra in ((8, 0), (7, 1), (6, 2), (5, 3)):
        for priority in ((),) + ((tuple(slowest[:extra]),) if extra else ()):
            makespan, peak, _ = simulate(jobs, slots, extra, priority)
            label = ",".join(priority) or "start order"
            print(f"{slots:5d}  {extra:5d}  {label:14s}  {makespan:7.1f}  {peak:14d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
