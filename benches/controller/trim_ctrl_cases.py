"""Trim controller cases around the read path model"""

import random
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from trim_codes import (NOISE_SIGMAS, SLICES, STROBES, code_from_votes, expected_code, field_text, offset_line,
                        reachable_codes, slice_fields, strobe_readings)

PERIOD_NS = 10
# One dropped strobe, seven sign votes and seven votes for each of five magnitude bits
SEARCH_STROBES = 1 + STROBES + 5 * STROBES
DONE_LIMIT_CYCLES = 3 * SEARCH_STROBES
MODEL_NOISE_MV = 0.2
# Offset of a slice whose reading is set strobe by strobe, far above the noise
READING_MV = 10.0

CASES = (
    "fuse_after_reset",
    "positive_offsets",
    "negative_offsets",
    "zero_offsets",
    "near_range_ends",
    "beyond_range",
    "noise_near_step",
    "split_votes",
    "idle_strobe",
    "reset_during_search",
    "start_while_busy",
    "codes_on_falling_edges",
)


def report(case, message):
    print(f"controller_bench: {case}: {message}", file=sys.stderr, flush=True)


class Checks:
    """Failed checks of one case, each reported as it is found."""

    def __init__(self, case):
        self.case = case
        self.failed = []

    def expect(self, passed, message):
        report(self.case, ("ok: " if passed else "FAILED: ") + message)
        if not passed:
            self.failed.append(message)

    def finish(self):
        assert not self.failed, f"{self.case}: {len(self.failed)} failed checks: {'; '.join(self.failed)}"


# Stimulus

def known(handle):
    return handle.value.is_resolvable


def word_of(handle):
    return handle.value.to_unsigned() if known(handle) else None


async def begin(dut, fuse=0):
    """Clock, idle inputs and a reset of two cycles; every case starts from here."""
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    dut.start.value = 0
    dut.fuse.value = fuse
    dut.load_offsets.value = 0
    dut.rst_n.value = 0
    dut.model.noise_mv.value = MODEL_NOISE_MV
    for _ in range(2):
        await RisingEdge(dut.clk)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


async def load_offsets(dut, lines):
    """Write each slice's offsets at codes -31, 0 and +31 and hand them to the model."""
    for index, line in enumerate(lines):
        handles = dut.slice[index]
        handles.low_mv.value, handles.zero_mv.value, handles.high_mv.value = (float(value) for value in line)
    await Timer(1, "ps")
    dut.load_offsets.value = 1
    await Timer(1, "ps")
    dut.load_offsets.value = 0


class Search:
    """One search from a start pulse to done, with its strobes and the times its outputs moved."""

    def __init__(self, dut):
        self.dut = dut
        self.strobes = 0
        self.falls = set()
        self.changes = []
        self.code_changes = 0
        self.readings = []
        self.found = None

    async def count_strobes(self):
        while True:
            await RisingEdge(self.dut.clk)
            if self.dut.trim_en.value == 1:
                self.strobes += 1

    async def record_falls(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.falls.add(get_sim_time("ps"))
            if self.dut.trim_en.value == 1:
                self.readings.append(self.dut.q.value.to_unsigned() if known(self.dut.q) else None)

    def split_votes(self):
        """Decisions, of every slice, whose seven strobes did not all read alike."""
        votes = self.readings[1:]
        count = 0
        for first in range(0, len(votes) - STROBES + 1, STROBES):
            window = votes[first:first + STROBES]
            if None in window:
                continue
            count += sum(len({reading >> index & 1 for reading in window}) > 1 for index in range(SLICES))
        return count

    async def record_code(self):
        while True:
            await self.dut.code.value_change
            self.code_changes += 1
            self.changes.append(get_sim_time("ps"))

    async def record_trim_en(self):
        while True:
            await self.dut.trim_en.value_change
            self.changes.append(get_sim_time("ps"))

    async def run(self, start_cycles=1, busy_start_cycles=0):
        """Pulse start at a rising edge, optionally raise it again while busy, and wait for done."""
        dut = self.dut
        tasks = [cocotb.start_soon(watch()) for watch in (self.count_strobes, self.record_falls, self.record_code, self.record_trim_en)]
        await RisingEdge(dut.clk)
        dut.start.value = 1
        for _ in range(start_cycles):
            await RisingEdge(dut.clk)
        dut.start.value = 0
        if busy_start_cycles:
            for _ in range(SEARCH_STROBES // 2):
                await RisingEdge(dut.clk)
            dut.start.value = 1
            for _ in range(busy_start_cycles):
                await RisingEdge(dut.clk)
            dut.start.value = 0
        for _ in range(DONE_LIMIT_CYCLES):
            await FallingEdge(dut.clk)
            await Timer(1, "ns")
            if dut.done.value == 1:
                self.found = word_of(dut.code)
                break
        for task in tasks:
            task.cancel()
        return self.found

    def check(self, checks):
        checks.expect(self.found is not None, f"done rose within {DONE_LIMIT_CYCLES} cycles with a known code")
        checks.expect(self.strobes == SEARCH_STROBES,
                      f"{self.strobes} strobes from trim_en rising to done, {SEARCH_STROBES} expected")
        late = [time for time in self.changes if time not in self.falls]
        checks.expect(not late, f"{len(self.changes)} changes of code and trim_en, "
                                f"{len(late)} away from a falling edge{f' (first at {late[0]} ps)' if late else ''}")


def check_codes(checks, found, allowed, offsets):
    """Compare each slice's found field with the fields its offsets allow."""
    fields = slice_fields(found) if found is not None else [None] * SLICES
    for index in range(SLICES):
        expected = ", ".join(field_text(field) for field in sorted(allowed[index], key=lambda f: (f >> 5, f)))
        got = field_text(fields[index]) if fields[index] is not None else "none"
        checks.expect(fields[index] in allowed[index],
                      f"slice {index} at {offsets[index]}: code {got}, expected {expected}")


async def trim_offsets(dut, case, lines, noise_mv=MODEL_NOISE_MV):
    """A search of slices with the given offset lines; the found codes must be among those that
    the noise allows, each decision within 3 sigma of its threshold counted as either way."""
    checks = Checks(case)
    await begin(dut)
    dut.model.noise_mv.value = noise_mv
    await load_offsets(dut, lines)
    report(case, f"offsets at codes -31, 0 and +31: {', '.join(f'({low:g}, {zero:g}, {high:g})' for low, zero, high in lines)} mV")
    report(case, f"noise {noise_mv:g} mV rms, so a decision within {NOISE_SIGMAS * noise_mv:g} mV of its threshold "
                 f"may go either way")
    search = Search(dut)
    await search.run()
    search.check(checks)
    report(case, f"{search.split_votes()} of {6 * SLICES} decisions had split votes")
    allowed = [reachable_codes(line, noise_mv) for line in lines]
    check_codes(checks, search.found, allowed, [f"{line[1]} mV" for line in lines])
    return checks, search


# Cases with the model's offsets

@cocotb.test()
async def positive_offsets(dut):
    lines = [offset_line(3.1), offset_line(17.6, 55.0), offset_line(33.3, 64.0, 58.0), offset_line(48.2, 70.0)]
    checks, _ = await trim_offsets(dut, "positive_offsets", lines)
    checks.finish()


@cocotb.test()
async def negative_offsets(dut):
    lines = [offset_line(-2.6), offset_line(-14.2, 52.0), offset_line(-29.9, 58.0, 66.0), offset_line(-47.5, 68.0)]
    checks, _ = await trim_offsets(dut, "negative_offsets", lines)
    checks.finish()


@cocotb.test()
async def zero_offsets(dut):
    lines = [offset_line(0.0), offset_line(0.0, 45.0), offset_line(0.05), offset_line(-0.05)]
    checks, _ = await trim_offsets(dut, "zero_offsets", lines)
    checks.finish()


@cocotb.test()
async def near_range_ends(dut):
    lines = [offset_line(58.9), offset_line(-59.3), offset_line(57.0), offset_line(-58.2)]
    checks, _ = await trim_offsets(dut, "near_range_ends", lines)
    checks.finish()


@cocotb.test()
async def beyond_range(dut):
    lines = [offset_line(75.0), offset_line(-90.0), offset_line(61.5), offset_line(-200.0)]
    checks, _ = await trim_offsets(dut, "beyond_range", lines)
    for index, line in enumerate(lines):
        field = expected_code(line)
        checks.expect(field & 31 == 31, f"slice {index} lies beyond the range, so its noise-free code {field_text(field)} is full")
    checks.finish()


@cocotb.test()
async def noise_near_step(dut):
    """Noise of about one trim step (60 mV / 31 codes), so most votes of the last bits split."""
    lines = [offset_line(10.3), offset_line(-21.7), offset_line(4.4), offset_line(-0.9)]
    checks, search = await trim_offsets(dut, "noise_near_step", lines, noise_mv=2.0)
    checks.expect(search.split_votes() >= 4, f"{search.split_votes()} decisions with split votes, at least 4 expected")
    checks.finish()


# Cases with readings set strobe by strobe

async def trim_readings(dut, case, ones, first):
    """A search in which every slice reads as its vote counts give, noise off; each strobe's offset is
    written on the falling edge before it. The found code must be exactly the one that the votes give."""
    checks = Checks(case)
    await begin(dut)
    dut.model.noise_mv.value = 0.0
    readings = [strobe_readings(counts, start) for counts, start in zip(ones, first)]

    async def offsets_of(strobe):
        await load_offsets(dut, [(value,) * 3 for value in
                                 (READING_MV if slice_readings[strobe] else -READING_MV for slice_readings in readings)])

    async def drive():
        await offsets_of(0)
        await RisingEdge(dut.trim_en)
        for strobe in range(1, SEARCH_STROBES):
            await FallingEdge(dut.clk)
            await Timer(1, "ns")
            await offsets_of(strobe)

    report(case, f"vote counts of ones per slice (sign, bits 4 to 0): {ones}, dropped strobe reads {first}")
    driver = cocotb.start_soon(drive())
    search = Search(dut)
    await search.run()
    driver.cancel()
    search.check(checks)
    allowed = [{code_from_votes(counts)} for counts in ones]
    check_codes(checks, search.found, allowed, [f"votes {counts}" for counts in ones])
    return checks


@cocotb.test()
async def split_votes(dut):
    """Every decision is a 3 or 4 of 7 vote, so each bit turns on the majority threshold."""
    ones = [(3, 4, 3, 4, 3, 4), (4, 3, 4, 3, 4, 3), (3, 3, 3, 3, 3, 3), (4, 4, 4, 4, 4, 4)]
    checks = await trim_readings(dut, "split_votes", ones, [False] * SLICES)
    checks.finish()


@cocotb.test()
async def idle_strobe(dut):
    """The strobe on the first rising edge after trim_en rises reads the other way from the sign
    votes' majority; a controller that took it in place of the last sign vote would flip slices 0 and 2."""
    ones = [(3, 7, 0, 7, 0, 7), (4, 0, 7, 0, 7, 0), (3, 3, 4, 3, 4, 3), (5, 4, 3, 4, 3, 4)]
    checks = await trim_readings(dut, "idle_strobe", ones, [True, False, True, False])
    checks.finish()


# Cases of control

@cocotb.test()
async def fuse_after_reset(dut):
    checks = Checks("fuse_after_reset")
    pattern = random.Random(24)
    fuses = [pattern.getrandbits(24) for _ in range(3)]
    await begin(dut, fuses[0])
    await Timer(1, "ns")
    checks.expect(word_of(dut.code) == fuses[0], f"code {word_of(dut.code)} carries fuse {fuses[0]} after reset")
    for name in ("trim_en", "busy", "done"):
        checks.expect(getattr(dut, name).value == 0, f"{name} low after reset")

    dut.fuse.value = fuses[1]
    await Timer(1, "ns")
    checks.expect(word_of(dut.code) == fuses[1], f"code follows a new fuse {fuses[1]} before any search")

    lines = [offset_line(12.0), offset_line(-12.0), offset_line(25.0), offset_line(-25.0)]
    await load_offsets(dut, lines)
    search = Search(dut)
    found = await search.run()
    search.check(checks)
    check_codes(checks, found, [reachable_codes(line, MODEL_NOISE_MV) for line in lines],
                [f"{line[1]} mV" for line in lines])
    dut.fuse.value = fuses[2]
    held = True
    for _ in range(10):
        await FallingEdge(dut.clk)
        await Timer(1, "ns")
        held = held and word_of(dut.code) == found and dut.done.value == 1
    checks.expect(held, "code holds the found codes and done stays high for 10 cycles, with the fuse changed")

    await Timer(2.3, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    checks.expect(word_of(dut.code) == fuses[2], "code carries the fuse again once reset is asserted")
    checks.expect(dut.done.value == 0, "done low in reset")
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    checks.finish()


@cocotb.test()
async def reset_during_search(dut):
    checks = Checks("reset_during_search")
    fuse = 0x5A3C96
    await begin(dut, fuse)
    first = [offset_line(-40.0), offset_line(40.0), offset_line(-6.0), offset_line(6.0)]
    await load_offsets(dut, first)
    aborted = Search(dut)
    aborted_run = cocotb.start_soon(aborted.run())
    for _ in range(20):
        await RisingEdge(dut.clk)
    await Timer(2.3, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ps")
    aborted_run.cancel()
    checks.expect(word_of(dut.code) == fuse, "code carries the fuse at once on reset in a search")
    for name in ("trim_en", "busy", "done"):
        checks.expect(getattr(dut, name).value == 0, f"{name} low at once on reset in a search")
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(3.7, "ns")
    dut.rst_n.value = 1

    second = [offset_line(21.0), offset_line(-33.0), offset_line(0.5), offset_line(-9.0)]
    await load_offsets(dut, second)
    search = Search(dut)
    await search.run()
    search.check(checks)
    check_codes(checks, search.found, [reachable_codes(line, MODEL_NOISE_MV) for line in second],
                [f"{line[1]} mV" for line in second])
    checks.finish()


@cocotb.test()
async def start_while_busy(dut):
    """start is held high for five cycles halfway through the search; the search must go on."""
    checks = Checks("start_while_busy")
    await begin(dut)
    lines = [offset_line(7.7), offset_line(-44.4), offset_line(29.0), offset_line(-1.5)]
    await load_offsets(dut, lines)
    search = Search(dut)
    await search.run(busy_start_cycles=5)
    search.check(checks)
    check_codes(checks, search.found, [reachable_codes(line, MODEL_NOISE_MV) for line in lines],
                [f"{line[1]} mV" for line in lines])
    checks.finish()


@cocotb.test()
async def codes_on_falling_edges(dut):
    """Every change of code and trim_en in a search lies on a falling edge of clk; each search also
    checks this, and here the count of code changes shows that the check had something to judge."""
    lines = [offset_line(16.5), offset_line(-16.5), offset_line(31.0), offset_line(-31.0)]
    checks, search = await trim_offsets(dut, "codes_on_falling_edges", lines)
    checks.expect(search.code_changes >= 6, f"{search.code_changes} changes of code seen, at least 6 expected")
    checks.finish()
