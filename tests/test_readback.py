"""Tests of the macro readback check on waveforms whose answer is known.

The inputs are written by tests/cases/readback_make_cases.py from the short sequence
(eight writes, then eight reads of words 0 to 7), with Q settling 1.5 ns after each read edge.
"""
from pathlib import Path

import numpy as np
import pytest

from passram import readback
from passram.pattern import Timing, short

CASES = Path(__file__).resolve().parent / "cases"


def run(name):
    time, q = readback.read_waves(CASES / name)
    return readback.check(time, q, short(), Timing(), 1.2)


def test_correct_reads_give_no_error():
    assert run("readback_good.txt") == (0, 32)


def test_one_wrong_bit_is_counted_once():
    # read cycle 10 (word 2) with bit 2 flipped
    assert run("readback_flip.txt") == (1, 32)


def test_q_settling_after_the_sample_is_caught():
    # Q settles 7.5 ns after each edge, after the 7.0 ns sample point, so each read is
    # sampled while Q still holds the previous read (0 before the first one)
    words = [cycle.data for cycle in short() if not cycle.write]
    previous = [0] + words[:-1]
    expected = sum(bin(word ^ before).count("1") for word, before in zip(words, previous))
    assert expected > 0
    assert run("readback_late.txt") == (expected, 32)


def test_inverted_q_fails_every_bit():
    time, q = readback.read_waves(CASES / "readback_good.txt")
    assert readback.check(time, 1.2 - q, short(), Timing(), 1.2) == (32, 32)


def test_mid_rail_counts_as_wrong():
    time, q = readback.read_waves(CASES / "readback_good.txt")
    assert readback.check(time, np.full_like(q, 0.6), short(), Timing(), 1.2) == (32, 32)


def test_vdd_sets_the_threshold():
    # at vdd = 3.0 V every 1.2 V level reads as 0
    time, q = readback.read_waves(CASES / "readback_good.txt")
    errors, _ = readback.check(time, q, short(), Timing(), 3.0)
    ones = sum(bin(cycle.data).count("1") for cycle in short() if not cycle.write)
    assert errors == ones


@pytest.mark.parametrize("name", ["readback_truncated.txt", "readback_garbled.txt", "readback_no_q3.txt",
                                  "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises(readback.ReadbackError):
        run(name)


def test_command_line(capsys):
    assert readback.main([str(CASES / "readback_good.txt"), "--sequence", "short", "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "bits_checked = 32" in out
    assert readback.main([str(CASES / "readback_truncated.txt"), "--sequence", "short", "--vdd", "1.2"]) == 1
    assert "bit_errors" not in capsys.readouterr().out


def clocked(name):
    time, table = readback.read_waves(CASES / name, extra=("clk",))
    return readback.clock_to_q(time, table[:, :4], table[:, 4], short(), Timing(), 1.2)


def test_clock_to_q_of_each_moving_bit():
    # bit b starts to move 1.0 + 0.1 b ns after the clock edge starts and crosses half the supply
    # 50 ps later; the clock crosses it 25 ps after its edge starts
    delays = clocked("readback_clock.txt")
    assert len(delays) == 26
    for (cycle, bit), delay in delays.items():
        assert delay == pytest.approx((1.025 + 0.1 * bit) * 1e-9, abs=1e-13)
    # read 8 moves bits 1 and 3 from 0, read 12 rereads the word of read 11 and moves nothing
    assert sorted(b for k, b in delays if k == 8) == [1, 3]
    assert not [b for k, b in delays if k == 12]


def test_clock_to_q_fails_when_a_bit_stays():
    with pytest.raises(readback.ReadbackError, match="Q2"):
        clocked("readback_clock_stuck.txt")


def test_clock_to_q_fails_without_a_clock():
    time, table = readback.read_waves(CASES / "readback_clock.txt", extra=("clk",))
    with pytest.raises(readback.ReadbackError, match="clock"):
        readback.clock_to_q(time, table[:, :4], np.zeros_like(time), short(), Timing(), 1.2)


def test_clock_to_q_needs_the_clock_column():
    with pytest.raises(readback.ReadbackError):
        readback.read_waves(CASES / "readback_good.txt", extra=("clk",))


def test_command_line_prints_clock_to_q(capsys):
    assert readback.main([str(CASES / "readback_clock.txt"), "--sequence", "short", "--vdd", "1.2",
                          "--clock-to-q"]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "clock_to_q_cycle8_bit3_ns = 1.32500" in out
    assert "clock_to_q_cycle12_bit0_ns" not in out
