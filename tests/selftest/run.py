"""Run the March C- cocotb bench in Icarus and print the self-test figures."""
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (str(ROOT), str(HERE)):
    if path not in sys.path:
        sys.path.insert(0, path)

from march import CASES, LISTED_MISSES  # noqa: E402

EXTRA_TESTS = ("restart", "reset_outputs")


class BenchError(RuntimeError):
    pass


def simulate(out):
    from cocotb_tools.runner import get_runner

    records = out / "records.jsonl"
    results = out / "results.xml"
    for stale in (records, results):
        if stale.exists():
            stale.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "march_c.sv"], hdl_toplevel="march_c",
                     build_dir=out, always=True, timescale=("1ns", "1ps"),
                     log_file=out / "build.log")
        runner.test(test_module="march_bench", hdl_toplevel="march_c", build_dir=out,
                    test_dir=out, results_xml=str(results), log_file=out / "sim.log",
                    extra_env={"SELFTEST_RECORDS": str(records)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus or cocotb failed ({error}); see {out}/build.log and {out}/sim.log")
    return records, results


def read_results(path):
    """Test name to passed, from cocotb's xUnit file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[name] = not failed
    return outcome


def read_records(path):
    records = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                try:
                    entry = json.loads(line)
                    records[entry["name"]] = entry
                except (ValueError, KeyError, TypeError) as error:
                    raise BenchError(f"{path}:{number}: garbled record ({error})")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    return records


def summarize(outcome, records):
    wanted = {f"fault/name={case.name}": case.name for case in CASES}
    wanted.update({name: name for name in EXTRA_TESTS})
    missing = sorted(set(wanted) - set(outcome))
    if missing:
        raise BenchError(f"results lack {len(missing)} tests, first {missing[0]}")
    for test, name in wanted.items():
        if outcome[test] and name not in records:
            raise BenchError(f"test {test} passed without a record")
        entry = records.get(name)
        if entry is not None and outcome[test] == bool(entry.get("problems")):
            raise BenchError(f"test {test} and its record disagree")

    reset = records.get("reset_outputs")
    if reset is None or not isinstance(reset.get("unknown_outputs"), int):
        raise BenchError("the reset test left no count of unknown outputs")

    failed = [test for test, passed in outcome.items() if not passed]
    return {
        "failures": len(failed),
        "tests": len(outcome),
        "unknown_outputs": reset["unknown_outputs"],
        "failed": failed,
    }


def table(records):
    lines = [f"{'fault':32s} {'expect':>8s} {'detected':>8s} {'address':>7s} {'bits':>4s}  "
             f"{'reference':>9s}  note"]
    for case in CASES:
        entry = records.get(case.name)
        if entry is None:
            lines.append(f"{case.name:32s} {'':>8s} {'no record':>8s}")
            continue
        expect = {True: "yes", False: "no", None: "random"}[case.expect]
        detected = {True: "yes", False: "no", None: "unknown"}[entry["detected"]]
        address = "" if entry["address"] is None else str(entry["address"])
        bits = "" if entry["bits"] is None else f"{entry['bits']:04b}"
        reference = entry["reference"]
        reference = f"{reference[0]}/{reference[1]:04b}" if reference else "none"
        note = case.reason
        if entry["listed_miss"]:
            note = f"listed miss: {LISTED_MISSES[case.name]}"
        if entry["problems"]:
            note = "FAILED: " + "; ".join(entry["problems"])
        lines.append(f"{case.name:32s} {expect:>8s} {detected:>8s} {address:>7s} {bits:>4s}  "
                     f"{reference:>9s}  {note}")
    return lines


def main():
    base = os.environ.get("SIGNOFF_DIR")
    out = Path(base) / "selftest_sim" if base else ROOT / "build" / "selftest"
    out.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        records_path, results_path = simulate(out)
        outcome = read_results(results_path)
        records = read_records(records_path)
        figures = summarize(outcome, records)
    except BenchError as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 2
    elapsed = time.monotonic() - began

    for line in table(records):
        print(line)
    random_cases = [case for case in CASES if case.expect is None]
    for rate in sorted({case.read_failure_rate for case in random_cases}, reverse=True):
        runs = [records[case.name] for case in random_cases if case.read_failure_rate == rate]
        flagged = sum(1 for entry in runs if entry["detected"])
        print(f"read failures at {rate:g} a bit: {flagged} of {len(runs)} runs flagged fail")
    flagged_runs = sum(1 for case in random_cases if records[case.name]["detected"])
    misses = [case.name for case in CASES
              if records[case.name]["listed_miss"] and records[case.name]["detected"] is False]
    print(f"listed misses: {len(misses)} of {len(LISTED_MISSES)} listed ({', '.join(misses) or 'none'})")
    for test in figures["failed"]:
        print(f"failed test: {test}")
    print(f"bench time: {elapsed:.1f} s")

    print(f"failures = {figures['failures']}")
    print(f"tests = {figures['tests']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"listed_misses = {len(misses)}")
    print(f"read_failure_runs = {len(random_cases)}")
    print(f"read_failure_runs_flagged = {flagged_runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
