"""Tests of the behavioural macro model used by the self-test bench."""
import pytest

from passram.memory import (AddressFault, Coupling, Memory, ReadDisturb, StuckAt, Transition)


def test_write_then_read_returns_the_word():
    memory = Memory()
    memory.clock(True, True, 17, 0b1010)
    memory.clock(True, False, 17, 0)
    assert memory.q == 0b1010
    assert (memory.reads, memory.writes) == (1, 1)


def test_q_is_unknown_until_the_first_read_and_then_holds():
    memory = Memory()
    assert memory.q is None
    memory.clock(True, True, 3, 0b0110)
    assert memory.q is None
    memory.clock(True, False, 3, 0)
    memory.clock(True, True, 3, 0b1001)
    memory.clock(False, False, 5, 0)
    memory.clock(False, True, 3, 0b1111)
    assert memory.q == 0b0110
    memory.clock(True, False, 3, 0)
    assert memory.q == 0b1001


def test_stuck_at_holds_its_value():
    memory = Memory([StuckAt(4, 2, 1)])
    assert memory.read(4) == 0b0100
    memory.write(4, 0b0000)
    assert memory.read(4) == 0b0100
    memory = Memory([StuckAt(4, 2, 0)])
    memory.write(4, 0b1111)
    assert memory.read(4) == 0b1011


def test_transition_fault_blocks_one_direction_only():
    rising = Memory([Transition(9, 0, True)])
    rising.write(9, 0b1111)
    assert rising.read(9) == 0b1110
    falling = Memory([Transition(9, 0, False)])
    falling.write(9, 0b1111)
    falling.write(9, 0b0000)
    assert falling.read(9) == 0b0001


def test_idempotent_coupling_acts_on_the_aggressor_edge_only():
    memory = Memory([Coupling((10, 0), (50, 3), True, 1)])
    memory.write(10, 0b0000)
    assert memory.read(50) == 0
    memory.write(10, 0b0001)
    assert memory.read(50) == 0b1000
    memory.write(50, 0)
    memory.write(10, 0b0001)
    assert memory.read(50) == 0
    memory.write(10, 0b0000)
    assert memory.read(50) == 0


def test_inversion_coupling_inverts_on_each_edge():
    memory = Memory([Coupling((50, 1), (10, 1), False, "invert")])
    memory.write(50, 0b0010)
    assert memory.read(10) == 0
    memory.write(50, 0)
    assert memory.read(10) == 0b0010
    memory.write(50, 0b0010)
    memory.write(50, 0)
    assert memory.read(10) == 0


def test_coupling_inside_a_word_overrides_the_written_victim():
    memory = Memory([Coupling((7, 0), (7, 1), True, 0)])
    memory.write(7, 0b0011)
    assert memory.read(7) == 0b0001
    memory = Memory([Coupling((7, 3), (7, 2), True, "invert")])
    memory.write(7, 0b1100)
    assert memory.read(7) == 0b1000


def test_address_reaching_no_cell():
    memory = Memory([AddressFault(12, (), open_value=0b0101)])
    memory.write(12, 0b1111)
    assert memory.read(12) == 0b0101
    assert memory.cells[12] == 0


def test_address_reaching_another_cell():
    memory = Memory([AddressFault(20, (30,))])
    memory.write(20, 0b1001)
    assert memory.read(30) == 0b1001
    assert memory.cells[20] == 0
    memory.write(30, 0b0110)
    assert memory.read(20) == 0b0110


def test_address_reaching_two_cells_reads_their_and():
    memory = Memory([AddressFault(45, (45, 3))])
    memory.write(45, 0b1110)
    assert memory.cells[3] == memory.cells[45] == 0b1110
    memory.write(3, 0b0111)
    assert memory.read(45) == 0b0110
    assert memory.read(3) == 0b0111


def test_deceptive_read_disturb_returns_the_stored_bit_then_flips_it():
    memory = Memory([ReadDisturb(9, 1)])
    memory.write(9, 0b0010)
    assert memory.read(9) == 0b0010
    assert memory.read(9) == 0b0000


def test_read_failure_rate_zero_and_one():
    never = Memory(read_failure_rate=0.0)
    always = Memory(read_failure_rate=1.0)
    for memory in (never, always):
        memory.write(1, 0b0101)
    assert all(never.read(1) == 0b0101 for _ in range(100))
    assert all(always.read(1) == 0b1010 for _ in range(100))
    assert always.cells[1] == 0b0101


def test_read_failures_are_seeded():
    def flips(rate, seed):
        memory = Memory(read_failure_rate=rate, seed=seed)
        return [memory.read(k % 64) for k in range(2000)]

    assert flips(0.01, 3) == flips(0.01, 3)
    assert flips(0.01, 3) != flips(0.01, 4)


def test_read_failures_at_a_lower_rate_are_a_subset():
    # every read draws one number a bit, so a lower rate flips a subset of the same bits
    high = Memory(read_failure_rate=0.05, seed=7)
    low = Memory(read_failure_rate=0.01, seed=7)
    for k in range(2000):
        high_value, low_value = high.read(k % 64), low.read(k % 64)
        assert low_value & ~high_value == 0


def test_read_failure_count_follows_the_rate():
    memory = Memory(read_failure_rate=0.02, seed=11)
    flipped = sum(bin(memory.read(0)).count("1") for _ in range(10000))
    # 40000 bit reads at 2%: mean 800, sigma about 28
    assert 650 < flipped < 950


@pytest.mark.parametrize("fault", [
    StuckAt(64, 0, 1), StuckAt(0, 4, 1), StuckAt(0, 0, 2), Transition(-1, 0, True),
    Coupling((1, 0), (1, 0), True, 1), Coupling((1, 0), (2, 0), True, 2),
    AddressFault(3, (1, 2, 4)), AddressFault(3, (70,)), AddressFault(3, (), 16), "stuck",
])
def test_faults_that_do_not_fit_are_refused(fault):
    with pytest.raises(ValueError):
        Memory([fault])


def test_out_of_range_access_is_refused():
    memory = Memory()
    with pytest.raises(ValueError):
        memory.write(64, 0)
    with pytest.raises(ValueError):
        memory.write(0, 16)
    with pytest.raises(ValueError):
        memory.read(-1)
    with pytest.raises(ValueError):
        Memory(read_failure_rate=1.5)
