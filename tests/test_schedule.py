"""Tests of the CI schedule simulation with known answers."""
import pytest

from passram.schedule import Job, read_jobs, simulate


def test_single_jobs_pack_into_slots():
    jobs = [Job("a", [10]), Job("b", [10]), Job("c", [5]), Job("d", [5])]
    makespan, peak, ends = simulate(jobs, slots=2, extra=0)
    assert makespan == 15 and peak == 2
    assert ends == {"a": 10, "b": 10, "c": 15, "d": 15}


def test_a_macro_without_extra_slots_runs_its_parts_in_turn():
    makespan, peak, _ = simulate([Job("macro", [4, 4, 4, 4], parallel=2)], slots=1, extra=0)
    assert makespan == 16 and peak == 1


def test_a_macro_with_an_extra_slot_halves():
    makespan, peak, _ = simulate([Job("macro", [4, 4, 4, 4], parallel=2)], slots=1, extra=1)
    assert makespan == 8 and peak == 2


def test_extra_slots_go_to_the_priority_job_whatever_the_order():
    short, long = Job("short", [1, 1, 1, 1], parallel=2), Job("long", [5, 5, 5, 5], parallel=2)
    for jobs in ([short, long], [long, short]):
        makespan, peak, ends = simulate(jobs, slots=2, extra=1, priority=("long",))
        assert ends["long"] == 10 and ends["short"] == 4
        assert makespan == 10 and peak == 3


def test_without_priority_the_first_started_takes_the_extra_slot():
    short, long = Job("short", [1, 1, 1, 1], parallel=2), Job("long", [5, 5, 5, 5], parallel=2)
    _, _, ends = simulate([short, long], slots=2, extra=1)
    assert ends["short"] == 2
    assert ends["long"] == 12


def test_the_peak_never_passes_slots_plus_extra():
    jobs = [Job(f"m{k}", [3, 3, 3, 3], parallel=4) for k in range(5)] + [Job(f"j{k}", [2]) for k in range(20)]
    for slots, extra in ((8, 0), (6, 2), (5, 3)):
        _, peak, _ = simulate(jobs, slots, extra)
        assert peak <= slots + extra


def test_jobs_from_the_sampled_runs_in_their_start_order(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("pid,start_s,end_s,cpu_s,folder,deck\n"
                    "5,2.0,60.0,300.0,/b/spec/access/tt,/b/spec/access/tt/run.sp\n"
                    "3,0.5,700.0,720.0,/b/spec/macro/tt/checkerboard_lower,/d/checkerboard_lower.sp\n"
                    "4,0.5,760.0,780.0,/b/spec/macro/tt/inverse_lower,/d/inverse_lower.sp\n"
                    "9,900.0,960.0,60.0,/b/faults/sense_pair/spec/model/tt,/d/model_front.sp\n")
    jobs = read_jobs(path)
    assert [(j.name, j.minutes, j.parallel) for j in jobs] == [("macro tt", [12.0, 13.0], 2), ("access tt", [5.0], 1)]
    assert len(read_jobs(path, rows_only=False)) == 3
    path.write_text("pid,start_s,end_s,cpu_s,folder,deck\n")
    with pytest.raises(ValueError):
        read_jobs(path)
    path.write_text("job,minutes\naccess tt,3\n")
    with pytest.raises(KeyError):
        read_jobs(path)


def test_a_job_of_one_part_never_takes_an_extra_slot():
    makespan, peak, _ = simulate([Job("weak", [3.0]), Job("power", [4.0])], slots=1, extra=2)
    assert makespan == 7 and peak == 1


def test_the_model_chain_is_one_part_and_its_other_decks_run_beside_it(tmp_path):
    path = tmp_path / "runs.csv"
    rows = [("model_front", 60), ("model_sense", 120), ("model_read", 30), ("model_access", 90),
            ("model_split", 90), ("model_ncurve", 12)]
    path.write_text("pid,start_s,end_s,cpu_s,folder,deck\n" + "".join(
        f"{k},{k}.0,{k + 100}.0,{cpu}.0,/b/spec/model/ss,/b/spec/model/ss/{deck}.sp\n"
        for k, (deck, cpu) in enumerate(rows))
        + "20,30.0,90.0,240.0,/b/spec/weak/ss,/b/spec/weak/ss/weak_macro.sp\n"
        + "21,0.0,30.0,60.0,/b/spec/weak/ss,/b/spec/weak/ss/weak_cell.sp\n")
    model, weak = read_jobs(path)
    assert model.name == "model ss" and model.minutes == [3.0, 2.0, 1.5, 0.2] and model.parallel == 4
    assert weak.minutes == [5.0] and weak.parallel == 1
    # with two extra slots the sense and access decks run beside the chain, the N-curve after the
    # access deck in its lane
    assert simulate([model], slots=1, extra=2)[0] == pytest.approx(3.0)
    assert simulate([model], slots=1, extra=0)[0] == pytest.approx(6.7)
