"""Trim range and step of the sense amplifiers"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_offset import CODE_LIMIT, SLICES, SearchError, Strobes, WindowError, environment_paths, measure_offsets

WIDE_MV = (-200.3, 199.7)
MARGIN_MV = 3.0
RESOLUTION_MV = 0.05
MEMORY_MARGIN_MV = 6.0


def steps_for(low_mv, high_mv):
    return math.ceil(math.log2((high_mv - low_mv) / RESOLUTION_MV))


def groups():
    """Four codes a strobe, one a slice, from -31 up; the last group is filled with code 0."""
    codes = list(range(-CODE_LIMIT, CODE_LIMIT + 1))
    for start in range(0, len(codes), SLICES):
        group = codes[start:start + SLICES]
        yield group + [0] * (SLICES - len(group))


def sweep(strobes, log=print):
    """Offset in mV at every code from -31 to 31."""
    offsets, previous = {}, None
    for group in groups():
        window = WIDE_MV
        if previous:
            # predict each code from the last group, or take it where it is known
            slope = (previous[-1][1] - previous[0][1]) / (previous[-1][0] - previous[0][0])
            guesses = [offsets.get(code, previous[-1][1] + slope * (code - previous[-1][0])) for code in group]
            # the search runs on the input difference at the flip, which is minus the offset
            window = (-max(guesses) - MARGIN_MV - 0.3, -min(guesses) + MARGIN_MV)
        try:
            found = measure_offsets(group, None, None, None, *window, steps_for(*window), strobes=strobes, log=log)
        except WindowError:
            log(f"codes {group}: no flip from {window[0]:.1f} to {window[1]:.1f} mV, searching the wide window")
            found = measure_offsets(group, None, None, None, *WIDE_MV, steps_for(*WIDE_MV), strobes=strobes, log=log)
        for code, offset in zip(group, found):
            offsets.setdefault(code, offset)
        previous = sorted(set(zip(group, found)))
    return offsets


def ends(strobes, log=print):
    """Offsets in mV of every slice at codes -31, 0 and +31, one search a code."""
    return {code: measure_offsets([code] * SLICES, None, None, None, *WIDE_MV, steps_for(*WIDE_MV), strobes=strobes, log=log)
            for code in (-CODE_LIMIT, 0, CODE_LIMIT)}


def end_ranges(offsets):
    """Shift in mV of each slice at -31 and at +31 from code 0, slice by slice."""
    missing = [code for code in (-CODE_LIMIT, 0, CODE_LIMIT) if code not in offsets]
    if missing:
        raise SearchError(f"no offsets at codes {missing}")
    if len({len(offsets[code]) for code in offsets}) != 1:
        raise SearchError("the codes have offsets for unequal numbers of slices")
    ranges = []
    for low, centre, high in zip(offsets[-CODE_LIMIT], offsets[0], offsets[CODE_LIMIT]):
        ranges += [centre - low, high - centre]
    return ranges


def memory(strobes, centre_mv, log=print):
    """Offsets in mV at code 0 after a decided 1 and after a decided 0, searched about centre_mv."""
    window = (-centre_mv - MEMORY_MARGIN_MV - 0.3, -centre_mv + MEMORY_MARGIN_MV)
    after = {}
    for previous in (True, False):
        after[previous] = measure_offsets([0] * SLICES, None, None, None, *window, steps_for(*window),
                                          strobes=strobes, log=log, history=previous)
    return after[True], after[False]


def memory_steps(after_one, after_zero, steps):
    """Difference of the offsets after a 1 and after a 0, slice by slice, in units of the mean step."""
    if not steps:
        raise SearchError("no steps to scale the memory by")
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise SearchError(f"the mean step is {mean:.4f} mV, so the trim does not raise the offset")
    if len(after_one) != len(after_zero) or not after_one:
        raise SearchError("the offsets after a 1 and after a 0 differ in count")
    return [abs(one - zero) / mean for one, zero in zip(after_one, after_zero)]


def figures(offsets):
    """(ranges, steps) in mV: the shift at -31 and +31 from code 0, and each step from -31 up."""
    missing = [code for code in range(-CODE_LIMIT, CODE_LIMIT + 1) if code not in offsets]
    if missing:
        raise SearchError(f"no offset at codes {missing}")
    ranges = [abs(offsets[-CODE_LIMIT] - offsets[0]), abs(offsets[CODE_LIMIT] - offsets[0])]
    steps = [offsets[code + 1] - offsets[code] for code in range(-CODE_LIMIT, CODE_LIMIT)]
    return ranges, steps


def main(arguments):
    header, netlist, folder = environment_paths()
    log = lambda text: print(text, flush=True)  # noqa: E731

    # range alone, from the end codes
    if arguments == ["--ends"]:
        print(f"trim ends in {folder}", flush=True)
        with Strobes(header, netlist, folder) as strobes:
            ranges = end_ranges(ends(strobes, log=log))
        for value in ranges:
            print(f"range_mv = {value:.4f}")
        return 0
    if arguments:
        raise SearchError(f"unknown arguments {arguments}; the only option is --ends")

    print(f"trim sweep in {folder}", flush=True)
    with Strobes(header, netlist, folder) as strobes:
        offsets = sweep(strobes, log=log)
        ranges, steps = figures(offsets)
        after_one, after_zero = memory(strobes, offsets[0], log=log)
    for value in ranges:
        print(f"range_mv = {value:.4f}")
    for value in steps:
        print(f"step_mv = {value:.4f}")
    for one, zero in zip(after_one, after_zero):
        print(f"offset_after_one_mv = {one:.4f}")
        print(f"offset_after_zero_mv = {zero:.4f}")
    for value in memory_steps(after_one, after_zero, steps):
        print(f"memory_steps = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SearchError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
