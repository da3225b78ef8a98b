"""March C- reference sequence and the fault cases of the self-test bench."""
from dataclasses import dataclass, field
from typing import Optional, Tuple

from passram.memory import (WORDS, AddressFault, Coupling, Memory, ReadDisturb, StuckAt,
                            Transition)

BACKGROUNDS = (0b0000, 0b0101, 0b0011)

# (descending, operations), an operation being (write, inverse)
ELEMENTS = (
    (False, ((True, False),)),
    (False, ((False, False), (True, True))),
    (False, ((False, True), (True, False))),
    (True, ((False, False), (True, True))),
    (True, ((False, True), (True, False))),
    (False, ((False, False),)),
)


def operations(words=WORDS, bits=4):
    """Every access of one run in order, as (write, address, data); data is the expected word of a read."""
    mask = (1 << bits) - 1
    for background in BACKGROUNDS:
        for descending, steps in ELEMENTS:
            addresses = range(words - 1, -1, -1) if descending else range(words)
            for address in addresses:
                for write, inverse in steps:
                    yield write, address, background ^ (mask if inverse else 0)


def reference(memory):
    """Run March C- on a model; returns (address, differing bits) of the first failing read, or None."""
    first = None
    for write, address, data in operations(memory.words, memory.bits):
        if write:
            memory.write(address, data)
            continue
        value = memory.read(address)
        if first is None and value != data:
            first = (address, value ^ data)
    return first


@dataclass(frozen=True)
class Case:
    name: str
    faults: Tuple = ()
    read_failure_rate: float = 0.0
    seed: int = 1
    expect: Optional[bool] = True
    reason: str = ""
    tags: Tuple[str, ...] = field(default=())

    def memory(self):
        return Memory(self.faults, self.read_failure_rate, self.seed)


def _coupling_cases():
    cases = []
    # every ordering, edge and effect across words, with different bits in the two cells
    for aggressor, victim in (((10, 0), (50, 2)), ((50, 1), (10, 3))):
        order = "low" if aggressor[0] < victim[0] else "high"
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            for effect in (0, 1, "invert"):
                label = "inv" if effect == "invert" else f"to{effect}"
                cases.append(Case(f"cf_{order}_{edge}_{label}",
                                  (Coupling(aggressor, victim, rising, effect),)))
    # inside one word, on pairs that the backgrounds set equal and opposite
    for aggressor, victim in (((7, 0), (7, 1)), ((7, 3), (7, 2)), ((30, 1), (30, 3))):
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            for effect in (0, 1, "invert"):
                label = "inv" if effect == "invert" else f"to{effect}"
                name = f"cf_word{aggressor[0]}_b{aggressor[1]}b{victim[1]}_{edge}_{label}"
                cases.append(Case(name, (Coupling(aggressor, victim, rising, effect),)))
    return cases


CASES = (
    [
        Case("good", expect=False, reason="no fault"),
        Case("saf0_w0_b0", (StuckAt(0, 0, 0),)),
        Case("saf1_w63_b3", (StuckAt(63, 3, 1),)),
        Case("saf1_w21_b2", (StuckAt(21, 2, 1),)),
        Case("saf0_w42_b1", (StuckAt(42, 1, 0),)),
        Case("tf_up_w5_b1", (Transition(5, 1, True),)),
        Case("tf_down_w40_b2", (Transition(40, 2, False),)),
        Case("tf_up_w63_b0", (Transition(63, 0, True),)),
        Case("tf_down_w0_b3", (Transition(0, 3, False),)),
    ]
    + _coupling_cases()
    + [
        Case("af_none_a12", (AddressFault(12, ()),)),
        Case("af_none_a12_open1", (AddressFault(12, (), 0b1111),)),
        Case("af_other_a20_c30", (AddressFault(20, (30,)),)),
        Case("af_other_a30_c20", (AddressFault(30, (20,)),)),
        Case("af_two_a45_c3", (AddressFault(45, (45, 3)),)),
        Case("af_two_a3_c45", (AddressFault(3, (3, 45)),)),
        Case("rf_rate0", read_failure_rate=0.0, seed=1, expect=False,
             reason="a rate of 0 injects no failure"),
        Case("drdf_w9_b1", (ReadDisturb(9, 1),), expect=False,
             reason="deceptive read-destructive fault: March C- never reads a cell twice without a "
                    "write between, so the flipped bit is overwritten or never read"),
    ]
    + [Case(f"rf_1e-3_s{seed}", read_failure_rate=1e-3, seed=seed, expect=None,
            reason="random, about 3.8 bit failures a run") for seed in range(1, 6)]
    + [Case(f"rf_1e-4_s{seed}", read_failure_rate=1e-4, seed=seed, expect=None,
            reason="random, about 0.38 bit failures a run") for seed in range(1, 6)]
)

BY_NAME = {case.name: case for case in CASES}

# Cases that March C- should detect and this controller is known to miss, with the reason.
LISTED_MISSES = {}
