"""cocotb bench of march_c with passram.memory as the macro."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from march import BY_NAME, CASES, LISTED_MISSES, operations, reference

PERIOD_NS = 8
Q_DELAY_NS = 2
RUN_LIMIT = 2100
OUTPUTS = ("ce", "we", "a", "d", "busy", "done", "fail", "fail_addr", "fail_bits")


def record(entry):
    with open(os.environ["SELFTEST_RECORDS"], "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        count += sum(1 for bit in value if bit not in "01")
    return count


class Macro:
    """Drives Q from the model on each rising edge, with CE, WE, A and D sampled mid-cycle."""

    def __init__(self, dut, memory):
        self.dut = dut
        self.memory = memory
        self.log = []
        self.errors = []

    def swap(self, memory):
        self.memory = memory
        self.log = []

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            ce, we = dut.ce.value, dut.we.value
            address, data = dut.a.value, dut.d.value
            await RisingEdge(dut.clk)
            if str(ce) == "0":
                continue
            if str(ce) != "1" or str(we) not in ("0", "1") or not (address.is_resolvable
                                                                  and data.is_resolvable):
                self.errors.append(f"unknown access inputs ce={ce} we={we} a={address} d={data}")
                continue
            write = str(we) == "1"
            self.memory.clock(True, write, address.to_unsigned(), data.to_unsigned())
            self.log.append((write, address.to_unsigned(), data.to_unsigned() if write else None))
            if not write:
                await Timer(Q_DELAY_NS, unit="ns")
                dut.q.value = self.memory.q


async def reset(dut, cycles=2):
    dut.rst.value = 1
    dut.start.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0


async def march(dut, problems):
    """Pulse start and wait for done, bounded by a cycle count; returns the cycles taken or None."""
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycle in range(1, RUN_LIMIT + 1):
        await FallingEdge(dut.clk)
        busy, done = str(dut.busy.value), str(dut.done.value)
        if done == "1":
            if busy != "0":
                problems.append(f"busy is {busy} at done")
            return cycle
        if busy != "1" or done != "0":
            problems.append(f"busy {busy} and done {done} in cycle {cycle} of the run")
            return None
    problems.append(f"no done within {RUN_LIMIT} cycles")
    return None


def expected_log():
    return [(write, address, data if write else None) for write, address, data in operations()]


async def setup(dut, memory):
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    macro = Macro(dut, memory)
    dut.q.value = LogicArray("XXXX")
    dut.rst.value = 1
    dut.start.value = 0
    await reset(dut)
    cocotb.start_soon(macro.run())
    return macro


def outcome(dut):
    fail = str(dut.fail.value)
    if fail not in "01":
        return None
    if fail == "0":
        return False, None, None
    if not (dut.fail_addr.value.is_resolvable and dut.fail_bits.value.is_resolvable):
        return None
    return True, dut.fail_addr.value.to_unsigned(), dut.fail_bits.value.to_unsigned()


@cocotb.test()
@cocotb.parametrize(name=[cocotb.Param(case.name, case.name) for case in CASES])
async def fault(dut, name):
    case = BY_NAME[name]
    expected = reference(case.memory())
    macro = await setup(dut, case.memory())
    problems = []
    cycles = await march(dut, problems)
    result = outcome(dut)

    problems += macro.errors
    if result is None:
        problems.append("fail, fail_addr or fail_bits unknown at done")
        result = (None, None, None)
    detected, address, bits = result
    if macro.log != expected_log():
        problems.append(f"access sequence differs from March C- ({len(macro.log)} accesses, "
                        f"{sum(1 for op in macro.log if not op[0])} reads)")

    listed = name in LISTED_MISSES
    if case.expect is True and detected is False and not listed:
        problems.append("missed a fault that March C- detects")
    if case.expect is False and detected:
        problems.append("reported a fail where none can be seen")
    if not listed and detected is not None and (expected is not None) != detected:
        problems.append(f"the reference March C- gives {expected}")
    if not listed and detected and expected is not None and (address, bits) != expected:
        problems.append(f"first fail at address {address} bits {bits:04b}, reference {expected[0]} "
                        f"bits {expected[1]:04b}")

    record({
        "test": "fault", "name": name, "expect": case.expect, "reason": case.reason,
        "listed_miss": listed, "detected": detected, "address": address, "bits": bits,
        "reference": list(expected) if expected else None, "cycles": cycles,
        "rate": case.read_failure_rate, "seed": case.seed, "problems": problems,
    })
    assert not problems, "; ".join(problems)


@cocotb.test()
async def restart(dut):
    """A second start after a failing run clears fail and runs again."""
    macro = await setup(dut, BY_NAME["saf0_w0_b0"].memory())
    problems = []
    first_cycles = await march(dut, problems)
    first = outcome(dut)
    macro.swap(BY_NAME["good"].memory())
    second_cycles = await march(dut, problems)
    second = outcome(dut)

    problems += macro.errors
    if first is None or not first[0]:
        problems.append(f"the first run, with a stuck-at fault, gave {first}")
    if second != (False, None, None):
        problems.append(f"the second run, on a good memory, gave {second}")
    if macro.log != expected_log():
        problems.append("the second run's access sequence differs from March C-")
    record({"test": "restart", "name": "restart", "problems": problems,
            "cycles": [first_cycles, second_cycles]})
    assert not problems, "; ".join(problems)


@cocotb.test()
async def reset_outputs(dut):
    """Every output is known from the first reset on, through part of a run and a second reset."""
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.q.value = 0
    dut.rst.value = 1
    dut.start.value = 0
    problems = []
    unknown = 0

    # from power-up
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    unknown += unknown_bits(dut)
    idle = (str(dut.ce.value), str(dut.we.value), str(dut.busy.value), str(dut.done.value),
            str(dut.fail.value))
    if idle != ("0",) * 5:
        problems.append(f"after reset ce, we, busy, done, fail = {idle}")
    dut.rst.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
        unknown += unknown_bits(dut)

    # in the middle of a run
    macro = Macro(dut, BY_NAME["saf1_w63_b3"].memory())
    cocotb.start_soon(macro.run())
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(300):
        await FallingEdge(dut.clk)
        unknown += unknown_bits(dut)
    if str(dut.fail.value) != "1":
        problems.append("the run was to have failed before the reset")
    dut.rst.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    unknown += unknown_bits(dut)
    idle = (str(dut.ce.value), str(dut.we.value), str(dut.busy.value), str(dut.done.value),
            str(dut.fail.value))
    if idle != ("0",) * 5:
        problems.append(f"after reset in a run ce, we, busy, done, fail = {idle}")

    if unknown:
        problems.append(f"{unknown} unknown output bits after reset")
    record({"test": "reset", "name": "reset_outputs", "unknown_outputs": unknown,
            "problems": problems})
    assert not problems, "; ".join(problems)
