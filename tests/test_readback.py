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
