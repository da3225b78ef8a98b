"""Tests of the macro command: its parts, its decks, the sums and the ways a part fails.

The parts run tests/cases/macro_fake_ngspice.py in place of ngspice, which writes each part's
log and Q waveforms and breaks the part that MACRO_FAKE names.
"""
import re
import sys
from pathlib import Path

import pytest

from passram import macro, slots
from passram.pattern import MACRO_PARTS, SEQUENCES, checkerboard_word

ROOT = Path(__file__).resolve().parents[1]
FAKE = (sys.executable, str(ROOT / "tests" / "cases" / "macro_fake_ngspice.py"))


def test_parts_cover_every_word_once_a_pattern():
    for inverse in (False, True):
        parts = [p for p, (inv, _) in MACRO_PARTS.items() if inv == inverse]
        writes = sorted(c.address for p in parts for c in SEQUENCES[p]() if c.write)
        reads = sorted(c.address for p in parts for c in SEQUENCES[p]() if not c.write)
        assert writes == reads == list(range(64))
        words = {c.address: c.data for p in parts for c in SEQUENCES[p]()}
        assert words == {a: checkerboard_word(a, inverse) for a in range(64)}


def test_a_part_holds_whole_rows_and_reads_after_writing():
    for part, (_, upper) in MACRO_PARTS.items():
        cycles = SEQUENCES[part]()
        assert len(cycles) == 64
        assert all(c.write for c in cycles[:32]) and not any(c.write for c in cycles[32:])
        rows = {c.address >> 2 for c in cycles}
        assert rows == (set(range(8, 16)) if upper else set(range(8)))


def test_each_part_starts_from_the_other_pattern():
    assert macro.start_state("checkerboard_lower") == "macro_state"
    assert macro.start_state("inverse_upper") == "macro_state_checkerboard"
    inverse = (ROOT / "benches" / "stimulus" / "macro_state.sp").read_text().splitlines()[1:]
    plain = (ROOT / "benches" / "stimulus" / "macro_state_checkerboard.sp").read_text().splitlines()[1:]
    assert len(plain) == len(inverse) == 256
    # same nets, every level the other way round
    for a, b in zip(plain, inverse):
        nets = lambda line: re.findall(r"v\(([^)]+)\)", line)
        levels = lambda line: re.findall(r"=(\S+)", line)
        assert nets(a) == nets(b)
        assert levels(a) == levels(b)[::-1]


def test_deck_fills_in_every_name():
    deck = macro.part_deck("inverse_lower", "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert f".include {ROOT}/benches/stimulus/macro_inverse_lower.sp" in deck
    assert f".include {ROOT}/benches/stimulus/macro_state_checkerboard.sp" in deck
    assert not re.search(r"\$(ROOT|PART|STATE|SIGNOFF)", deck)
    assert "set num_threads=1" in deck
    # the drawn slice comes from the netlist that signoff extracts, never from its schematic
    assert "netlist/slice.sp" not in deck


def test_summary_sums_bits_and_takes_the_slowest_clock():
    results = [macro.PartResult("checkerboard_lower", 0, 128, 700, 125.0),
               macro.PartResult("checkerboard_upper", 3, 128, 800, 124.9),
               macro.PartResult("inverse_lower", 1, 128, 900, 125.2),
               macro.PartResult("inverse_upper", 0, 128, 600, 125.1, rerun=True)]
    figures = macro.summary(results)
    assert figures == {"bit_errors": 4, "bits_checked": 512, "clock_mhz": 124.9, "parts_rerun": 1}
    assert macro.summary(results[::-1]) == figures


def test_summary_fails_with_a_part_missing():
    results = [macro.PartResult(p, 0, 128, 700, 125.0) for p in list(MACRO_PARTS)[:3]]
    with pytest.raises(macro.MacroError, match="inverse_upper"):
        macro.summary(results)


def run_parts(tmp_path, monkeypatch, fake=""):
    monkeypatch.setenv("MACRO_FAKE", fake)
    runner = macro.Runner(tmp_path, "/run/header.spice", "/run/cells.spice", 1.2, timeout_s=60, command=FAKE,
                          pool=tmp_path)
    return runner.run(list(MACRO_PARTS))


def test_parts_run_and_sum(tmp_path, monkeypatch, capsys):
    results = run_parts(tmp_path, monkeypatch)
    assert macro.summary(results) == {"bit_errors": 0, "bits_checked": 512, "clock_mhz": 125.0, "parts_rerun": 0}
    # CPU time from the system, never the 100 to 130 s of analysis time that the logs claim
    assert all(r.cpu_s < 5 for r in results)
    # one progress line a part, also kept in the run folder
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert any(re.fullmatch(r"macro part inverse_lower: 0 of 128 bits wrong, [0-4] CPU s", line) for line in lines)
    assert sorted((tmp_path / "progress.log").read_text().splitlines()) == sorted(lines)
    # each part in its own folder
    assert all((tmp_path / part / "q.txt").is_file() for part in MACRO_PARTS)


def test_cpu_time_is_the_processes_own(tmp_path, monkeypatch):
    results = {r.name: r.cpu_s for r in run_parts(tmp_path, monkeypatch, "checkerboard_upper:busy")}
    assert 0.25 <= results["checkerboard_upper"] < 5
    assert results["checkerboard_lower"] < 0.25


def test_a_wrong_bit_is_counted(tmp_path, monkeypatch):
    results = run_parts(tmp_path, monkeypatch, "inverse_upper:flip")
    errors = {r.name: r.errors for r in results}
    assert errors == {"checkerboard_lower": 0, "checkerboard_upper": 0, "inverse_lower": 0, "inverse_upper": 1}
    assert macro.summary(results)["bit_errors"] == 1


@pytest.mark.parametrize("fault, message", [("crash", "ngspice stopped"), ("stopped", "ngspice stopped"),
                                            ("fallback", "transient one"),
                                            ("missed_ic", "initial conditions missed"),
                                            ("no_readback", "no readback"), ("no_clock", "clock")])
def test_a_failed_part_fails_the_run(tmp_path, monkeypatch, fault, message):
    with pytest.raises(macro.MacroError, match=f"checkerboard_upper: .*{message}"):
        run_parts(tmp_path, monkeypatch, f"checkerboard_upper:{fault}")


def test_a_failure_stops_new_parts(tmp_path, monkeypatch):
    # the first two parts run together; once one fails, the last two never start
    with pytest.raises(macro.MacroError):
        run_parts(tmp_path, monkeypatch, "checkerboard_lower:crash")
    assert not (tmp_path / "inverse_upper").exists()


def spans(folder):
    return {part: tuple(map(float, (folder / part / "span").read_text().split())) for part in MACRO_PARTS}


def overlapping(spans):
    ordered = sorted(spans.values())
    return sum(later[0] < earlier[1] for earlier, later in zip(ordered, ordered[1:]))


BUSY = ",".join(f"{part}:busy" for part in MACRO_PARTS)


def test_a_free_extra_slot_runs_two_parts_side_by_side(tmp_path, monkeypatch):
    folder = tmp_path / "tt"
    monkeypatch.setenv("MACRO_FAKE", BUSY)
    runner = macro.Runner(folder, "h", "n", 1.2, timeout_s=60, command=FAKE, pool=tmp_path)
    results = runner.run(list(MACRO_PARTS), extra_slots=1, poll_s=0.05)
    assert [r.name for r in results] == list(MACRO_PARTS)
    assert overlapping(spans(folder)) >= 2


def test_a_held_extra_slot_runs_the_parts_one_after_another(tmp_path, monkeypatch):
    folder = tmp_path / "ss"
    monkeypatch.setenv("MACRO_FAKE", BUSY)
    # another corner's command holds the only extra slot for the whole run
    held = slots.ExtraSlots(tmp_path, 1).take()
    assert held is not None
    assert slots.ExtraSlots(tmp_path, 1).take() is None
    runner = macro.Runner(folder, "h", "n", 1.2, timeout_s=60, command=FAKE, pool=tmp_path)
    results = runner.run(list(MACRO_PARTS), extra_slots=1, poll_s=0.05)
    slots.ExtraSlots.give(held)
    assert macro.summary(results)["bits_checked"] == 512
    assert overlapping(spans(folder)) == 0
    assert slots.ExtraSlots(tmp_path, 1).take() is not None


def test_no_extra_slot_means_one_part_at_a_time(tmp_path, monkeypatch):
    monkeypatch.setenv("MACRO_FAKE", BUSY)
    runner = macro.Runner(tmp_path / "ff", "h", "n", 1.2, timeout_s=60, command=FAKE, pool=tmp_path)
    runner.run(list(MACRO_PARTS), extra_slots=0)
    assert overlapping(spans(tmp_path / "ff")) == 0


def test_a_part_that_never_ends_times_out(tmp_path):
    runner = macro.Runner(tmp_path, "h", "n", 1.2, timeout_s=1,
                          command=(sys.executable, "-c", "import time; time.sleep(30)"), pool=tmp_path)
    with pytest.raises(macro.MacroError, match="no result after"):
        runner.run(["checkerboard_lower"])


def test_command_line_fails_on_a_failed_part(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "spec" / "macro" / "tt"
    folder.mkdir(parents=True)
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2"), ("MACRO_FAKE", "inverse_lower:no_readback")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(macro, "NGSPICE", FAKE)
    assert macro.main([]) == 1
    assert "bit_errors" not in capsys.readouterr().out
    monkeypatch.setenv("MACRO_FAKE", "")
    assert macro.main([]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "bits_checked = 512" in out and "clock_mhz = 125" in out
    assert macro.main(["extra"]) == 2
    # the extra slots lie in the run's spec folder, where the model's commands find them too
    assert (tmp_path / "spec" / "extra_slot0.lock").exists()


def test_a_time_step_stop_runs_the_part_again_at_the_next_settings(tmp_path, monkeypatch, capsys):
    results = run_parts(tmp_path, monkeypatch, "inverse_lower:stepped")
    assert macro.summary(results) == {"bit_errors": 0, "bits_checked": 512, "clock_mhz": 125.0, "parts_rerun": 1}
    rerun = {r.name: (r.rerun, r.cpu_s) for r in results}
    # the stopped run's 0.3 s and the retry's 0.3 s, both counted
    assert rerun["inverse_lower"][0] and 0.55 <= rerun["inverse_lower"][1] < 5
    assert not rerun["checkerboard_lower"][0]
    assert "reltol=2e-3" in (tmp_path / "inverse_lower" / "inverse_lower.sp").read_text()
    assert "reltol=1e-3 klu" in (tmp_path / "inverse_lower" / "retry1" / "inverse_lower.sp").read_text()
    assert not (tmp_path / "inverse_lower" / "retry2").exists()
    out = capsys.readouterr().out
    assert re.search(r"inverse_lower: 0 of 128 bits wrong, [1-4] CPU s, run again at gear reltol 1e-3 with KLU", out)


def test_a_part_that_stops_at_every_setting_fails(tmp_path, monkeypatch):
    with pytest.raises(macro.MacroError, match="checkerboard_upper: ngspice stopped"):
        run_parts(tmp_path, monkeypatch, "checkerboard_upper:stopped")
    last = len(macro.RETRY_OPTIONS)
    assert (tmp_path / "checkerboard_upper" / f"retry{last}" / "checkerboard_upper.sp").is_file()
    assert not (tmp_path / "checkerboard_upper" / f"retry{last + 1}").exists()


def test_retry_deck_replaces_the_one_options_line():
    deck = "title\n.options method=gear reltol=2e-3 rshunt=1e9 gminsteps=0 itl1=500 itl4=100\n.tran 20p 1n\n"
    options = macro.RETRY_OPTIONS[-1][1]
    assert macro.retry_deck(deck, options).splitlines() == ["title", options, ".tran 20p 1n"]
    with pytest.raises(macro.MacroError):
        macro.retry_deck("title\n.tran 20p 1n\n", options)
    with pytest.raises(macro.MacroError):
        macro.retry_deck("title\n.options reltol=2e-3\n.options klu\n", options)
