"""Tests of the March C- reference and of the self-test runner's result parsing."""
import json
from pathlib import Path

import pytest

import run
from march import BACKGROUNDS, CASES, operations, reference
from passram.memory import Memory

CASE_DIR = Path(__file__).resolve().parents[1] / "cases"


def test_one_run_has_ten_operations_a_word_for_each_background():
    sequence = list(operations())
    assert len(sequence) == 10 * 64 * len(BACKGROUNDS)
    assert sum(1 for write, _, _ in sequence if not write) == 5 * 64 * len(BACKGROUNDS)
    assert sequence[:2] == [(True, 0, 0b0000), (True, 1, 0b0000)]
    assert sequence[64:66] == [(False, 0, 0b0000), (True, 0, 0b1111)]
    # first access of the down (r0, w1) element of background 0101
    assert sequence[640 + 64 + 256] == (False, 63, 0b0101)
    assert sequence[-1] == (False, 63, 0b0011)


def test_reference_agrees_with_the_expected_detection_of_every_case():
    for case in CASES:
        if case.expect is not None:
            assert (reference(case.memory()) is not None) == case.expect, case.name


def test_reference_on_a_good_memory_finds_nothing():
    assert reference(Memory()) is None


def test_truncated_results_are_refused():
    with pytest.raises(run.BenchError):
        run.read_results(CASE_DIR / "selftest_truncated_results.xml")


def test_truncated_records_are_refused():
    with pytest.raises(run.BenchError):
        run.read_records(CASE_DIR / "selftest_truncated_records.jsonl")


def test_missing_files_are_refused(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "results.xml")
    with pytest.raises(run.BenchError):
        run.read_records(tmp_path / "records.jsonl")


def passing_run():
    outcome = {f"fault/name={case.name}": True for case in CASES}
    outcome.update({name: True for name in run.EXTRA_TESTS})
    records = {case.name: {"name": case.name, "problems": []} for case in CASES}
    records["restart"] = {"name": "restart", "problems": []}
    records["reset_outputs"] = {"name": "reset_outputs", "unknown_outputs": 0, "problems": []}
    return outcome, records


def test_summary_of_a_passing_run():
    outcome, records = passing_run()
    figures = run.summarize(outcome, records)
    assert (figures["failures"], figures["tests"], figures["unknown_outputs"]) == (0, len(CASES) + 2, 0)


def test_a_failed_test_is_counted():
    outcome, records = passing_run()
    outcome["fault/name=saf0_w0_b0"] = False
    records["saf0_w0_b0"]["problems"] = ["missed a fault that March C- detects"]
    assert run.summarize(outcome, records)["failures"] == 1


def test_a_failed_test_without_a_record_is_counted():
    outcome, records = passing_run()
    outcome["restart"] = False
    del records["restart"]
    assert run.summarize(outcome, records)["failures"] == 1


@pytest.mark.parametrize("damage", ["lost test", "lost record", "disagree", "no reset count"])
def test_incomplete_runs_are_refused(damage):
    outcome, records = passing_run()
    if damage == "lost test":
        del outcome["fault/name=good"]
    elif damage == "lost record":
        del records["good"]
    elif damage == "disagree":
        records["good"]["problems"] = ["reported a fail where none can be seen"]
    else:
        del records["reset_outputs"]["unknown_outputs"]
    with pytest.raises(run.BenchError):
        run.summarize(outcome, records)


def test_records_round_trip(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text("".join(json.dumps({"name": n, "problems": []}) + "\n" for n in ("a", "b")))
    assert sorted(run.read_records(path)) == ["a", "b"]
