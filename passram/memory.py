"""Behavioural model of the passram macro with injectable cell, coupling, decoder and read faults."""
import random
from dataclasses import dataclass
from typing import Optional, Tuple, Union

WORDS = 64
BITS = 4


@dataclass(frozen=True)
class StuckAt:
    word: int
    bit: int
    value: int


@dataclass(frozen=True)
class Transition:
    """The cell cannot make one transition: rising=True blocks 0 to 1, rising=False blocks 1 to 0."""
    word: int
    bit: int
    rising: bool


@dataclass(frozen=True)
class Coupling:
    """A transition of the aggressor cell acts on the victim cell.

    effect is 0 or 1 for an idempotent fault (the victim is forced to that value) or "invert".
    The effect is applied after the whole word has been written, so in a write to a word that holds
    both cells it overrides the value written into the victim.
    """
    aggressor: Tuple[int, int]
    victim: Tuple[int, int]
    rising: bool
    effect: Union[int, str]


@dataclass(frozen=True)
class AddressFault:
    """The address reaches the listed words instead of its own word.

    cells=() reaches no cell, (other,) another cell, (address, other) two cells. A read of no cell
    returns open_value, and a read of two cells returns the AND of both words, as each cell that
    stores 0 pulls its own bitline down.
    """
    address: int
    cells: Tuple[int, ...]
    open_value: int = 0


@dataclass(frozen=True)
class ReadDisturb:
    """Deceptive read-destructive fault: a read returns the stored bit and then flips it."""
    word: int
    bit: int


Fault = Union[StuckAt, Transition, Coupling, AddressFault, ReadDisturb]


class Memory:
    """64 words of 4 bits, clocked on the rising edge.

    clock() is called once for each rising edge with the values sampled there. A write needs CE and
    WE high. A read (CE high, WE low) sets q, which then holds until the next read. q is None, the
    unknown value, until the first read. Each bit of each read is inverted with probability
    read_failure_rate, drawn from a generator seeded with seed, and every read draws exactly one
    number per bit so that the sequence does not depend on the rate.
    """

    def __init__(self, faults=(), read_failure_rate=0.0, seed=1, words=WORDS, bits=BITS):
        if not 0.0 <= read_failure_rate <= 1.0:
            raise ValueError(f"read failure rate {read_failure_rate} is not a probability")
        self.words = words
        self.bits = bits
        self.mask = (1 << bits) - 1
        self.faults = tuple(faults)
        for fault in self.faults:
            self._check(fault)
        self.read_failure_rate = read_failure_rate
        self.random = random.Random(seed)
        self.cells = [0] * words
        self.q: Optional[int] = None
        self.reads = 0
        self.writes = 0
        for fault in self.faults:
            if isinstance(fault, StuckAt):
                self._set_bit(fault.word, fault.bit, fault.value)

    def _check(self, fault):
        def word_ok(word):
            return 0 <= word < self.words

        def cell_ok(cell):
            return word_ok(cell[0]) and 0 <= cell[1] < self.bits

        if isinstance(fault, (StuckAt, Transition, ReadDisturb)):
            good = cell_ok((fault.word, fault.bit))
            if isinstance(fault, StuckAt):
                good = good and fault.value in (0, 1)
        elif isinstance(fault, Coupling):
            good = (cell_ok(fault.aggressor) and cell_ok(fault.victim)
                    and fault.aggressor != fault.victim and fault.effect in (0, 1, "invert"))
        elif isinstance(fault, AddressFault):
            good = (word_ok(fault.address) and all(word_ok(c) for c in fault.cells)
                    and len(fault.cells) <= 2 and 0 <= fault.open_value <= self.mask)
        else:
            good = False
        if not good:
            raise ValueError(f"fault {fault!r} does not fit a {self.words}x{self.bits} memory")

    # cell access
    def _get_bit(self, word, bit):
        return self.cells[word] >> bit & 1

    def _set_bit(self, word, bit, value):
        self.cells[word] = self.cells[word] & ~(1 << bit) | (value << bit)

    def _settle(self, word, bit, value):
        """Store value into one cell as its faults allow; returns the value the cell ends with."""
        old = self._get_bit(word, bit)
        for fault in self.faults:
            if isinstance(fault, StuckAt) and (fault.word, fault.bit) == (word, bit):
                value = fault.value
            elif isinstance(fault, Transition) and (fault.word, fault.bit) == (word, bit):
                if fault.rising and old == 0 and value == 1:
                    value = 0
                elif not fault.rising and old == 1 and value == 0:
                    value = 1
        self._set_bit(word, bit, value)
        return value

    def _decode(self, address):
        for fault in self.faults:
            if isinstance(fault, AddressFault) and fault.address == address:
                return fault.cells
        return (address,)

    def _open_value(self, address):
        for fault in self.faults:
            if isinstance(fault, AddressFault) and fault.address == address:
                return fault.open_value
        return 0

    # operations
    def write(self, address, data):
        if not (0 <= address < self.words and 0 <= data <= self.mask):
            raise ValueError(f"write of {data} to address {address} is out of range")
        self.writes += 1
        transitions = []
        for word in self._decode(address):
            for bit in range(self.bits):
                old = self._get_bit(word, bit)
                new = self._settle(word, bit, data >> bit & 1)
                if new != old:
                    transitions.append(((word, bit), new == 1))

        # coupling after the write
        for cell, rising in transitions:
            for fault in self.faults:
                if isinstance(fault, Coupling) and fault.aggressor == cell and fault.rising == rising:
                    word, bit = fault.victim
                    value = 1 - self._get_bit(word, bit) if fault.effect == "invert" else fault.effect
                    self._settle(word, bit, value)

    def read(self, address):
        if not 0 <= address < self.words:
            raise ValueError(f"read of address {address} is out of range")
        self.reads += 1
        cells = self._decode(address)
        if not cells:
            value = self._open_value(address)
        else:
            value = self.mask
            for word in cells:
                value &= self.cells[word]
        for fault in self.faults:
            if isinstance(fault, ReadDisturb) and fault.word in cells:
                self._settle(fault.word, fault.bit, 1 - self._get_bit(fault.word, fault.bit))

        # read failures
        for bit in range(self.bits):
            if self.random.random() < self.read_failure_rate:
                value ^= 1 << bit
        self.q = value
        return value

    def clock(self, ce, we, address, data):
        """One rising edge with CE, WE, A and D as sampled there."""
        if not ce:
            return
        if we:
            self.write(address, data)
        else:
            self.read(address)
