"""The CI schedule of the rows from each run's measured CPU: signoff's slots and the macro's extra slots.

signoff starts its jobs in the configuration's order, bench by bench, one slot a job. A macro
command runs its first part in its own slot and takes one of the shared extra slots, where one is
free, for each further part it runs beside it, so that at most slots + extra processes run at
once. Every other job is one process. The simulation assumes that each run takes its CPU time in
wall time, which holds while no more processes run than there are cores.
"""
import argparse
import csv
import heapq
import sys
from dataclasses import dataclass, field

from passram.processes import bench_of


@dataclass
class Job:
    name: str
    minutes: list = field(default_factory=list)

    @property
    def parts(self):
        return len(self.minutes)


def simulate(jobs, slots, extra, parallel=2, priority=()):
    """(makespan, peak processes, {job: end}) of the jobs in this order.

    A job with more than one entry in minutes is a macro command: it runs up to `parallel` parts
    at once, each one beyond the first only with an extra slot. Extra slots go to the jobs named
    in `priority` first, then to the others in the order they started.
    """
    if slots < 1 or extra < 0 or parallel < 1:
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
            while state["extra"] and remaining[job.name] and 1 <= parts_running[job.name] < parallel:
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
    """Jobs from the sampler's runs.csv in the order they started: one job a bench and condition,
    whose runs are its parts (a macro command's parts, or one run). Faults' reruns are left out
    unless rows_only is false."""
    jobs = {}
    with open(path, newline="") as handle:
        rows = sorted(csv.DictReader(handle), key=lambda row: float(row["start_s"]))
    for row in rows:
        bench, condition = bench_of(row["folder"])
        if rows_only and "(" in bench:
            continue
        minutes = float(row["cpu_s"]) / 60
        name = f"{bench} {condition}".strip()
        jobs.setdefault(name, Job(name)).minutes.append(minutes)
    if not jobs:
        raise ValueError(f"{path}: no runs")
    return list(jobs.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m passram.schedule",
                                     description="replay a CI run's measured CPU times for several splits of slots")
    parser.add_argument("runs", help="runs.csv written by python3 -m passram.processes")
    jobs = read_jobs(parser.parse_args(argv).runs)
    macro = [j.name for j in jobs if j.parts > 1]
    slowest = sorted(macro, key=lambda name: -sum(next(j for j in jobs if j.name == name).minutes))
    print("slots  extra  parallel  priority        minutes  peak processes")
    for slots, extra, parallel in ((8, 0, 1), (7, 1, 2), (6, 2, 2), (5, 3, 2), (8, 2, 2), (8, 5, 2)):
        for priority in ((), tuple(slowest[:extra])):
            makespan, peak, _ = simulate(jobs, slots, extra, parallel, priority)
            label = ",".join(priority) or "start order"
            print(f"{slots:5d}  {extra:5d}  {parallel:8d}  {label:14s}  {makespan:7.1f}  {peak:14d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
