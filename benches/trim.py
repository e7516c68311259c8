"""Trim range and step of the sense amplifiers"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_offset import CODE_LIMIT, SLICES, SearchError, Strobes, WindowError, environment_paths, measure_offsets

WIDE_MV = (-120.3, 119.7)
MARGIN_MV = 8.0
RESOLUTION_MV = 0.05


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


def figures(offsets):
    """(ranges, steps) in mV: the shift at -31 and +31 from code 0, and each step from -31 up."""
    missing = [code for code in range(-CODE_LIMIT, CODE_LIMIT + 1) if code not in offsets]
    if missing:
        raise SearchError(f"no offset at codes {missing}")
    ranges = [abs(offsets[-CODE_LIMIT] - offsets[0]), abs(offsets[CODE_LIMIT] - offsets[0])]
    steps = [offsets[code + 1] - offsets[code] for code in range(-CODE_LIMIT, CODE_LIMIT)]
    return ranges, steps


def main():
    header, netlist, folder = environment_paths()
    print(f"trim sweep in {folder}", flush=True)
    with Strobes(header, netlist, folder) as strobes:
        offsets = sweep(strobes, log=lambda text: print(text, flush=True))
    ranges, steps = figures(offsets)
    for value in ranges:
        print(f"range_mv = {value:.4f}")
    for value in steps:
        print(f"step_mv = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SearchError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
