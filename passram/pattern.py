"""Cycle sequences that the macro and access benches drive."""
from dataclasses import dataclass, replace

WORDS = 64
BITS = 4


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int = 0     # written word, or the word a read must return


def checkerboard_word(address, inverse=False):
    """Bit b of word (row r, column c) is (r + c + b) mod 2, so neighbours differ in each bit's block."""
    row, column = address >> 2, address & 3
    word = 0
    for b in range(BITS):
        if (row + column + b + int(inverse)) % 2:
            word |= 1 << b
    return word


def checkerboard():
    """Write the checkerboard to all words, read all back, then the same with its inverse."""
    cycles = []
    for inverse in (False, True):
        for address in range(WORDS):
            cycles.append(Cycle(True, address, checkerboard_word(address, inverse)))
        for address in range(WORDS):
            cycles.append(Cycle(False, address, checkerboard_word(address, inverse)))
    return cycles


def macro_part(inverse, upper):
    """One part of the macro run: a pattern written over its inverse in half of the words, then read back.

    The lower half is rows 0 to 7 (addresses 0 to 31) and the upper half rows 8 to 15, so that
    every column of a written row, and with it each half-selected cell, is read in the same part.
    """
    addresses = range(WORDS // 2, WORDS) if upper else range(WORDS // 2)
    words = [(address, checkerboard_word(address, inverse)) for address in addresses]
    return [Cycle(True, a, w) for a, w in words] + [Cycle(False, a, w) for a, w in words]


MACRO_PARTS = {f"{pattern}_{half}": (pattern == "inverse", half == "upper")
               for pattern in ("checkerboard", "inverse") for half in ("lower", "upper")}


def access():
    """Row 15, column 0: each read moves Q to the other rail."""
    address = 15 << 2
    cycles = []
    for word in (0xF, 0x0, 0xF):
        cycles.append(Cycle(True, address, word))
        cycles.append(Cycle(False, address, word))
    return cycles


def short_clock():
    """Row 15, column 0 after the access sequence: write and read 0, then 1, each read moving Q."""
    address = 15 << 2
    return [Cycle(True, address, 0x0), Cycle(False, address, 0x0),
            Cycle(True, address, 0xF), Cycle(False, address, 0xF)]


def access_first():
    """The first write and read of the access sequence, for the error model's run of the macro."""
    return first(2, access())


def first(count, cycles):
    """The first count cycles, for a short timing run."""
    return cycles[:count]


def short():
    """Eight writes and eight reads, for timing the macro run."""
    words = [checkerboard_word(address) for address in range(8)]
    return [Cycle(True, a, w) for a, w in enumerate(words)] + [Cycle(False, a, w) for a, w in enumerate(words)]


def alternating():
    """Sixteen cycles, each write followed by a read of the same word, over eight spread words."""
    cycles = []
    for k in range(8):
        address = (9 * k + 5) % WORDS
        word = checkerboard_word(address, inverse=bool(k % 2))
        cycles += [Cycle(True, address, word), Cycle(False, address, word)]
    return cycles


@dataclass(frozen=True)
class Timing:
    start_ns: float = 5.0      # first rising edge, after the power-up recovery
    period_ns: float = 8.0     # 125 MHz
    high_ns: float = 4.0
    setup_ns: float = 2.0      # inputs move this long before the rising edge
    sample_ns: float = 7.0     # Q is read this long after a read's rising edge
    edge_ns: float = 0.05

    def edge(self, k):
        return self.start_ns + k * self.period_ns


def falling_inputs(timing=None, after_ns=0.5):
    """The same clock with the inputs moving after its falling edge, away from the rising one.

    The inputs move after_ns past the falling edge, not on it: with both edges at the same
    instant, gear at reltol 2e-3 stopped on "timestep too small" at node clk in a macro part at tt.
    """
    timing = timing or Timing()
    return replace(timing, setup_ns=timing.period_ns - timing.high_ns - after_ns)


SEQUENCES = {"checkerboard": checkerboard, "access": access, "short": short, "alternating": alternating,
             "short_clock": short_clock, "access_first": access_first}
SEQUENCES.update({name: (lambda inverse=inverse, upper=upper: macro_part(inverse, upper))
                  for name, (inverse, upper) in MACRO_PARTS.items()})
