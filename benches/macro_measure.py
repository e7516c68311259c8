#!/usr/bin/env python3
"""Figures of the macro benches from their waveforms."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

NO_EDGE_NS = 99.0
NO_SAE_MV = -1000.0
BITS, ROWS = 4, 16


class MeasureError(Exception):
    pass


def load_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if "time" not in waves or np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: no rising time column")
    return waves


def wave(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"the waveform {name} was not written")
    return waves[key]


def crossings(time, value, level, rising, start, stop):
    """Times in [start, stop) at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        t = time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
        if start <= t < stop:
            found.append(float(t))
    return found


def sample(time, value, at):
    return float(np.interp(at, time, value))


def clock_edges(waves, vdd, count, start_ns, period_ns):
    """The CLK pin's rising crossings of VDD/2, one near each nominal edge."""
    time, clock = wave(waves, "time"), wave(waves, "v(clk)")
    edges = []
    for index in range(count):
        nominal = (start_ns + index * period_ns) * 1e-9
        found = crossings(time, clock, vdd / 2, True, nominal - 1e-9, nominal + 1e-9)
        if len(found) != 1:
            raise MeasureError(f"cycle {index}: {len(found)} clock edges near {nominal * 1e9:.1f} ns")
        edges.append(found[0])
    return edges


def windows(waves, vdd, plan):
    count = len(plan["cycles"])
    edges = clock_edges(waves, vdd, count, plan["start_ns"], plan["period_ns"])
    end = float(wave(waves, "time")[-1])
    return [(edges[i], edges[i + 1] if i + 1 < count else end) for i in range(count)]


def q_bits(waves, vdd, at):
    time = wave(waves, "time")
    return sum(int(sample(time, wave(waves, f"v(q{bit})"), at) > vdd / 2) << bit for bit in range(BITS))


def access_time(waves, vdd, window, before, expect):
    """Latest settling Q edge after the clock, in ns; NO_EDGE_NS where a bit ends wrong, misses its edge or glitches."""
    time = wave(waves, "time")
    start, stop = window
    worst = 0.0
    for bit in range(BITS):
        q = wave(waves, f"v(q{bit})")
        want = (expect >> bit) & 1
        edges = crossings(time, q, vdd / 2, True, start, stop) + crossings(time, q, vdd / 2, False, start, stop)
        settled = int(sample(time, q, stop - 0.2e-9) > vdd / 2)
        if settled != want:
            return NO_EDGE_NS
        if before is None or ((before >> bit) & 1) != want:
            if not edges:
                return NO_EDGE_NS
            worst = max(worst, (max(edges) - start) * 1e9)
        elif edges:
            return NO_EDGE_NS
    return worst


def split_at_sense(waves, vdd, window, expect):
    """v(SA_P) - v(SA_N) of each slice at SAE's rise, in mV, signed by the expected bit."""
    time = wave(waves, "time")
    rises = crossings(time, wave(waves, "v(xdut.sae)"), vdd / 2, True, *window)
    if not rises:
        return [NO_SAE_MV] * BITS
    at = rises[0]
    splits = []
    for bit in range(BITS):
        difference = sample(time, wave(waves, f"v(xdut.sa_p{bit})"), at) - sample(time, wave(waves, f"v(xdut.sa_n{bit})"), at)
        splits.append(difference * 1e3 * (1 if (expect >> bit) & 1 else -1))
    return splits


def wordline_peak(waves, window):
    """Highest wordline voltage within a window."""
    time = wave(waves, "time")
    inside = (time >= window[0]) & (time < window[1])
    return max(float(np.max(wave(waves, f"v(xdut.wl{row})")[inside], initial=0.0)) for row in range(ROWS))


def equalize_overlaps(waves, vdd, wins):
    """Cycles in which a wordline is above 0.1 VDD while PCH_N is below VDD/2 (precharge and equalize on)."""
    time, pch = wave(waves, "time"), wave(waves, "v(xdut.pch_n)")
    high = np.zeros_like(time, dtype=bool)
    for row in range(ROWS):
        high |= wave(waves, f"v(xdut.wl{row})") > 0.1 * vdd
    both = high & (pch < vdd / 2)
    return sum(bool(np.any(both[(time >= start) & (time < stop)])) for start, stop in wins)


def final_cells(log_text):
    """Cell voltages printed at the end of the run: {(row, column): volts}."""
    found = {}
    for row, column, value in re.findall(r"(?im)^v\(xdut\.xarray\.xc_(\d+)_(\d+)\.q\)\[last\]\s*=\s*(\S+)", log_text):
        try:
            found[(int(row), int(column))] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable cell voltage {value!r}") from None
    return found


def read_figures(waves, vdd, plan):
    wins = windows(waves, vdd, plan)
    lines, before, trim_errors, hold_errors = [], None, 0, 0
    for cycle, window in zip(plan["cycles"], wins):
        if cycle["kind"] == "read" and cycle["measured"]:
            lines.append(("access_ns", access_time(waves, vdd, window, before, cycle["expect"])))
            lines += [("split_mv", value) for value in split_at_sense(waves, vdd, window, cycle["expect"])]
        elif cycle["kind"] == "trim":
            wrong = access_time(waves, vdd, window, before, cycle["expect"]) == NO_EDGE_NS
            trim_errors += int(wrong or wordline_peak(waves, window) > 0.1 * vdd)
        elif cycle["kind"] == "write" and before is not None:
            hold_errors += int(access_time(waves, vdd, window, before, before) != 0.0)
        before = cycle["expect"]
    lines += [("trim_errors", trim_errors), ("hold_errors", hold_errors), ("equalize_overlaps", equalize_overlaps(waves, vdd, wins))]
    return lines


def pattern_figures(waves, vdd, plan, cells):
    wins = windows(waves, vdd, plan)
    read_errors = hold_errors = 0
    before = None
    for cycle, window in zip(plan["cycles"], wins):
        got = q_bits(waves, vdd, window[1] - 0.2e-9)
        if cycle["kind"] == "read":
            read_errors += bin(got ^ cycle["expect"]).count("1")
        elif before is not None:
            hold_errors += bin(got ^ before).count("1")
        before = got if cycle["kind"] == "read" else before
    retention_errors = 0
    for key, bit in plan["final"].items():
        row, column = map(int, key.split("_"))
        if (row, column) not in cells:
            raise MeasureError(f"the run printed no voltage of cell {row} {column}")
        retention_errors += int((cells[(row, column)] > vdd / 2) != bool(bit))
    overlaps = equalize_overlaps(waves, vdd, wins)
    return [("read_errors", read_errors), ("hold_errors", hold_errors), ("retention_errors", retention_errors),
            ("equalize_overlaps", overlaps), ("bit_errors", read_errors + hold_errors + retention_errors + overlaps)]


def column_address(text):
    """The column address that a row's parameter gives, printed as 0 or 0.0."""
    try:
        value = float(text)
    except ValueError:
        value = -1.0
    if value not in (0.0, 1.0, 2.0, 3.0):
        raise MeasureError(f"SIGNOFF_COLUMN is {text!r}, not a column address")
    return int(value)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("read", "pattern"):
        raise MeasureError("usage: macro_measure.py read|pattern [PLAN.json]")
    mode, folder = argv[1], Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None
    benches = Path(__file__).resolve().parent
    if mode == "read":
        plan = json.loads(Path(argv[2] if len(argv) == 3 else benches / "read.json").read_text())
        figures = read_figures(load_waves(folder / "read.dat"), vdd, plan)
    else:
        if len(argv) == 3:
            plan = json.loads(Path(argv[2]).read_text())
        else:
            column = column_address(os.environ.get("SIGNOFF_COLUMN", ""))
            plan = json.loads((benches / f"pattern{column}.json").read_text())
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"no {log}")
        figures = pattern_figures(load_waves(folder / "pattern.dat"), vdd, plan, final_cells(log.read_text()))
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"macro_measure: {error}", file=sys.stderr)
        sys.exit(1)
