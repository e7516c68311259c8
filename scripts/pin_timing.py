#!/usr/bin/env python3
"""Input pin setup and hold"""

import argparse
import math
import os
import re
import resource
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sense_offset import SearchError, run_batch  # noqa: E402

LIMITS = ROOT / "signoff" / "arksense.limits.toml"
CONTROL = ROOT / "spice" / "control.spice"
LOAD_BLOCKS = [ROOT / "spice" / f"{name}.spice" for name in ("timing", "decoder", "colmux")]

# Each input kind: its pin, the latch output that captures it, and the value of that output
# that blocks the row clock CKR (A0 feeds the column mux, A2 the row predecoders).
INPUTS = {
    "A0": ("A0", "al0", None),
    "A2": ("A2", "al2", None),
    "D0": ("D0", "dl0", None),
    "WE": ("WE", "wel", None),
    "CE": ("CE", "xcontrol.cel", 0),
    "TRIM_EN": ("TRIM_EN", "triml", 1),
}
LATCH_OUTPUTS = ["AL0", "AL1", "AL2", "AL3", "AL4", "AL5", "DL0", "DL1", "DL2", "DL3", "WEL", "TRIML"]

# Clock of the runs, in ns at the stimulus: the first rising edge, then the plan's shortest
# high (4 ns) and low (3 ns) times, so every run also exercises both.
FIRST_EDGE_NS = 2.0
HIGH_NS = 4.0
LOW_NS = 3.0
EDGE_NS = 0.1
# The capture is judged 3.5 ns after CLK crosses VDD/2, late in the high phase.
JUDGE_NS = 3.5
# A level within 0.1 VDD of a rail counts as that value. A hold must also keep the latch output
# within 0.1 VDD of its rail over the whole high phase, the limit that an idle wordline is held to.
RAIL_FRACTION = 0.1
# A setup must bring the latch output within 0.1 VDD of its new rail before the row clock CKR
# crosses VDD/2 in the same run. CKR carries only its own wire estimate here, without the
# predecoders, so it rises early and the setup found is conservative. CE and TRIM_EN gate CKR
# themselves, so their runs take the edge from a reference control block with both held enabled.

# Search window of the input's change against CLK at the stimulus, and its resolution.
WINDOW_NS = 1.0
RESOLUTION_NS = 0.010

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class PinTimingError(Exception):
    pass


PRINTING = threading.Lock()


def say(text):
    """Print whole lines from both search threads."""
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


# corners

def corners(path=LIMITS):
    """{name: (process, vdd, temp, res, cap)} from the locked corners."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PinTimingError(f"cannot read corners from {path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                     corner.get("res", "typ"), corner.get("cap", "typ"))
        except KeyError as error:
            raise PinTimingError(f"corner {corner} in {path} has no {error}") from None
    if not found:
        raise PinTimingError(f"no corners in {path}")
    return found


def corner_lines(corner, gmin_stepping=False):
    process, vdd, temp, res, cap = corner
    lines = [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}",
             ".include sg13g2_stdcell.spice", f".param vdd={vdd:.2f}", f".temp {temp:g}",
             ".options method=gear reltol=1e-4"]
    # Skip gmin stepping where source stepping finds the operating point, as in the block decks, so
    # its failure notes stay out of the log. The pin decks keep it because source stepping fails on
    # them at ss once the reference block is added.
    if not gmin_stepping:
        lines.append(".options gminsteps=0")
    return lines + ["", "VDD vdd 0 {vdd}", "VSTIM vstim 0 {vdd}", ""]


# waveform files

def read_wrdata(path, names):
    """{name: values} from an ngspice wrdata file with one time column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise PinTimingError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PinTimingError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise PinTimingError(f"{path} has columns {header}, expected {wanted}")
    columns = [[] for _ in header]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header) or not all(NUMBER.match(field) for field in row):
            raise PinTimingError(f"{path} line {number} is garbled: {' '.join(row)[:80]}")
        for column, field in zip(columns, row):
            column.append(float(field))
    if len(columns[0]) < 2 or any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PinTimingError(f"{path} has no rising time axis")
    return dict(zip(wanted, columns))


def crossings(times, values, level):
    """[(time, +1 rising or -1 falling)] where values cross level, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise PinTimingError(f"{moment:.4g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= moment:
            fraction = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


# capture

@dataclass
class Cycle:
    """One clock cycle of a run, times in ns from CLK's rising edge at VDD/2."""
    new: int
    offset_ns: float
    final: float
    excursion: float
    arrival_ns: float | None
    clock_ns: float
    blocked_peak: float | None = None


def row_clock_edge(times, clock, vdd, edge, judge):
    """First rise of a row clock through VDD/2 after CLK's edge and before the judgement."""
    if value_at(times, clock, edge) >= vdd / 2:
        raise PinTimingError(f"CKR is already high at CLK's edge {edge * 1e9:.3f} ns")
    rises = [moment for moment, sense in crossings(times, clock, vdd / 2) if sense > 0 and edge < moment <= judge]
    if not rises:
        raise PinTimingError(f"CKR does not rise after CLK's edge {edge * 1e9:.3f} ns")
    return rises[0]


def cycles(wave, vdd, pin, latch, reference="ckr", blocking=None):
    """The two cycles of a run: the input rises in the first and falls in the second.

    reference names the clock whose rise the latch output must beat. blocking is the latch output
    value that keeps CKR low, for an input that gates it.
    """
    times, clock, data, output = wave["time"], wave["v(clk)"], wave[f"v({pin.lower()})"], wave[f"v({latch.lower()})"]
    row_clock, gated = wave[f"v({reference})"], wave["v(ckr)"]
    half = vdd / 2
    clock_edges = crossings(times, clock, half)
    rises = [moment for moment, sense in clock_edges if sense > 0]
    if len(rises) != 2:
        raise PinTimingError(f"CLK rises {len(rises)} times, expected 2")
    changes = crossings(times, data, half)
    if [sense for _, sense in changes] != [1, -1]:
        raise PinTimingError(f"{pin} crosses VDD/2 as {[sense for _, sense in changes]}, expected one rise then one fall")
    found = []
    for edge, (change, sense) in zip(rises, changes):
        judge = edge + JUDGE_NS * 1e-9
        falls = [moment for moment, direction in clock_edges if direction < 0 and moment > edge]
        if falls and falls[0] < judge:
            raise PinTimingError("CLK falls before the capture is judged")
        new = 1 if sense > 0 else 0
        window = [value for moment, value in zip(times, output) if edge <= moment <= judge]
        window.append(value_at(times, output, edge))
        window.append(value_at(times, output, judge))
        excursion = max(window) if new else vdd - min(window)

        # arrival within 0.1 VDD of the new rail
        band = (1 - RAIL_FRACTION) * vdd if new else RAIL_FRACTION * vdd
        arrivals = [moment for moment, direction in crossings(times, output, band)
                    if direction == (1 if new else -1) and change - EDGE_NS * 1e-9 < moment <= judge]
        arrival = (arrivals[-1] - edge) * 1e9 if arrivals else None

        # row clock edge, and CKR's peak where the new value blocks it
        rise = row_clock_edge(times, row_clock, vdd, edge, judge)
        peak = None
        if blocking is not None and new == blocking:
            peak = max([value for moment, value in zip(times, gated) if edge <= moment <= judge]
                       + [value_at(times, gated, judge)])
        found.append(Cycle(new, (change - edge) * 1e9, value_at(times, output, judge), excursion,
                           arrival, (rise - edge) * 1e9, peak))
    return found


def level(value, vdd):
    """1 or 0 for a value within RAIL_FRACTION of a rail, None in between."""
    if not math.isfinite(value):
        raise PinTimingError(f"latch output {value}")
    if value >= (1 - RAIL_FRACTION) * vdd:
        return 1
    if value <= RAIL_FRACTION * vdd:
        return 0
    return None


def setup_met(cycle, vdd):
    """The latch output reached its new value before the row clock rose, and held it."""
    if level(cycle.final, vdd) != cycle.new or cycle.arrival_ns is None or cycle.arrival_ns >= cycle.clock_ns:
        return False
    return cycle.blocked_peak is None or cycle.blocked_peak <= RAIL_FRACTION * vdd


def hold_met(cycle, vdd):
    """The latch kept the old value and never moved more than RAIL_FRACTION toward the new one."""
    return level(cycle.final, vdd) == 1 - cycle.new and cycle.excursion <= RAIL_FRACTION * vdd


# search

@dataclass
class Bracket:
    passed: float
    failed: float
    pass_record: object
    fail_record: object


def steps_for(window, resolution):
    if window <= 0 or resolution <= 0:
        raise PinTimingError(f"bad window {window} or resolution {resolution}")
    return max(0, math.ceil(math.log2(window / resolution)))


def bisect(trial, pass_at, fail_at, steps):
    """Boundary of each element between a passing and a failing offset, found together.

    trial takes a list of offsets and gives one (passed, record) for each. Both ends are tried
    first, and a pass at the failing end or a failure at the passing end stops the search.
    """
    count = len(pass_at)
    if count < 1 or len(fail_at) != count or steps < 0 or any(good == bad for good, bad in zip(pass_at, fail_at)):
        raise PinTimingError(f"bad search: {pass_at} to {fail_at}, {steps} steps")

    def ask(offsets):
        answer = trial(list(offsets))
        if (not isinstance(answer, (list, tuple)) or len(answer) != count
                or not all(isinstance(item, tuple) and len(item) == 2 and isinstance(item[0], bool) for item in answer)):
            raise PinTimingError(f"trial gave {answer!r} for {count} offsets")
        return answer

    # check both ends
    goods = ask(pass_at)
    bads = ask(fail_at)
    for index in range(count):
        if not goods[index][0]:
            raise PinTimingError(f"element {index} fails at the passing end {pass_at[index]}")
        if bads[index][0]:
            raise PinTimingError(f"element {index} passes at the failing end {fail_at[index]}")
    brackets = [Bracket(pass_at[index], fail_at[index], goods[index][1], bads[index][1]) for index in range(count)]

    # halve every bracket
    for _ in range(steps):
        middles = [(bracket.passed + bracket.failed) / 2 for bracket in brackets]
        for bracket, middle, (passed, record) in zip(brackets, middles, ask(middles)):
            if passed:
                bracket.passed, bracket.pass_record = middle, record
            else:
                bracket.failed, bracket.fail_record = middle, record
    return brackets


# decks

def stimulus(times_ns, start_high=False):
    """PWL text of a 0/VDD wave that toggles with 100 ps edges centred on each time."""
    points = ["0", "{vdd}" if start_high else "0"]
    high = start_high
    for moment in sorted(times_ns):
        points += [f"{moment - EDGE_NS / 2:.6f}n", "{vdd}" if high else "0"]
        high = not high
        points += [f"{moment + EDGE_NS / 2:.6f}n", "{vdd}" if high else "0"]
    return "pwl(" + " ".join(points) + ")"


def clock_edges_ns():
    first = FIRST_EDGE_NS
    second = first + HIGH_NS + LOW_NS
    return [first, first + HIGH_NS, second, second + HIGH_NS]


def pin_deck(corner, kind, offsets_ns, loads_ff, waveform):
    """Control block alone: CLK and one input that rises in the first cycle and falls in the second."""
    pin, latch, blocking = INPUTS[kind]
    edges = clock_edges_ns()
    lines = [f"* Arksense pin timing, {kind}", *corner_lines(corner, gmin_stepping=True), f'.include "{CONTROL}"', ""]

    # inputs through kit buffers
    statics = {"CE": 1, "WE": 0, "TRIM_EN": 0, "A0": 0, "A1": 0, "A2": 0, "A3": 0, "A4": 0, "A5": 0,
               "D0": 0, "D1": 0, "D2": 0, "D3": 0, "SO": 0, "DWL": 0}
    lines.append(f"VCLK clk_in 0 {stimulus(edges)}")
    lines.append("XCLK CLK clk_in vstim 0 sg13g2_buf_4")
    for name, high in statics.items():
        if name == pin:
            wave = stimulus([edges[0] + offsets_ns[0], edges[2] + offsets_ns[1]])
        else:
            wave = "{vdd}" if high else "0"
        lines.append(f"V{name} {name.lower()}_in 0 {wave}")
        lines.append(f"X{name} {name} {name.lower()}_in vstim 0 sg13g2_buf_1")
    lines.append("")

    # control block
    # The dummy wordline is held low, which it is at every rising edge in normal operation.
    lines += ["xcontrol Q0 Q1 Q2 Q3 CKR CKT PCH_N SPCH_N AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 WEL TRIML",
              "+ CLK CE WE TRIM_EN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SO SO SO SO DWL vdd 0 control", ""]

    # reference control block, enabled in every cycle
    # Its clock has its own buffer, so the block under test sees the same CLK load in every deck.
    if blocking is not None:
        outputs = " ".join(f"ref_{name}" for name in ["q0", "q1", "q2", "q3", "ckr", "ckt", "pch_n", "spch_n"]
                           + [output.lower() for output in LATCH_OUTPUTS])
        lines += ["XCLKREF ref_clk clk_in vstim 0 sg13g2_buf_4",
                  f"xreference {outputs}",
                  "+ ref_clk vstim 0 0 0 0 0 0 0 0 0 0 0 0 SO SO SO SO DWL vdd 0 control", ""]

    # loads of the outputs
    for output in LATCH_OUTPUTS:
        lines.append(f"C{output} {output} 0 {loads_ff[output]:.3f}f")
    lines += [f"CQ{bit} Q{bit} 0 20f" for bit in range(4)]
    lines.append("")

    stop = edges[2] + JUDGE_NS + 0.3
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 10p {stop:.3f}n",
              "wrdata " + " ".join([waveform, *probes(kind)]), ".endc", ".end", ""]
    return "\n".join(lines)


def probes(kind):
    pin, latch, blocking = INPUTS[kind]
    names = ["v(clk)", f"v({pin.lower()})", f"v({latch})", "v(ckr)"]
    return names + (["v(ref_ckr)"] if blocking is not None else [])


def reference_of(kind):
    return "ckr" if INPUTS[kind][2] is None else "ref_ckr"


def load_deck(corner, waveform):
    """Blocks that the latch outputs drive, with each output stepped from 0 to VDD in turn."""
    lines = ["* Arksense latch output loads", *corner_lines(corner)]
    lines += [f'.include "{path}"' for path in LOAD_BLOCKS]
    lines.append("")

    # latch outputs, one step a nanosecond, clocks idle as in the low phase
    for index, output in enumerate(LATCH_OUTPUTS):
        lines.append(f"VL{output} {output} 0 {stimulus([1.0 + index])}")
    lines += ["VCKR CKR 0 0", "VCKT CKT 0 0", "VSPCH SPCH_N 0 0", ""]

    # blocks, as the control block deck connects them
    bitlines = " ".join(["vdd"] * 32)
    lines += ["xtiming SAE WLOFF DWL CKT WEL TRIML vdd 0 timing",
              "xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15",
              "+ CKR AL2 AL3 AL4 AL5 WLOFF vdd 0 decoder",
              "xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3",
              f"+ {bitlines}",
              "+ AL0 AL1 DL0 DL1 DL2 DL3 WEL CKR SAE SPCH_N vdd 0 colmux", ""]

    stop = len(LATCH_OUTPUTS) + 1.0
    currents = " ".join(f"vl{output.lower()}#branch" for output in LATCH_OUTPUTS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran 10p {stop:.1f}n", f"wrdata {waveform} {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def loads_from(wave, vdd):
    """{output: fF} from the charge each stepped source delivers in its own nanosecond."""
    times = wave["time"]
    loads = {}
    for index, output in enumerate(LATCH_OUTPUTS):
        current = wave[f"vl{output.lower()}#branch"]
        start, end = (1.0 + index - 0.5) * 1e-9, (1.0 + index + 0.5) * 1e-9
        points = [(moment, value) for moment, value in zip(times, current) if start <= moment <= end]
        if len(points) < 2:
            raise PinTimingError(f"too few points to integrate the charge of {output}")
        charge = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
        # A source that charges its node carries a negative branch current.
        farads = -charge / vdd
        if not 0 < farads < 1e-12:
            raise PinTimingError(f"{output} load {farads * 1e15:.3f} fF is not a gate and wire load")
        loads[output] = farads * 1e15
    return loads


# runs

def run_ngspice(deck_text, folder, name):
    """Run one deck in folder and return its log; any failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return run_batch(deck_text, folder, name)
    except SearchError as error:
        raise PinTimingError(f"{folder}: {error}") from None


class Session:
    """Runs of one corner, each offset pair simulated once even when two searches ask for it."""

    def __init__(self, name, corner, folder, log=say):
        self.name, self.corner, self.folder, self.log = name, corner, folder, log
        self.vdd = corner[1]
        self.loads = None
        self.runs = 0
        self.lock = threading.Lock()
        self.done = {}

    def measure_loads(self):
        waveform = self.folder / "loads.dat"
        run_ngspice(load_deck(self.corner, waveform.name), self.folder, "loads")
        self.loads = loads_from(read_wrdata(waveform, [f"vl{output}#branch" for output in LATCH_OUTPUTS]), self.vdd)
        self.log(f"{self.name}: latch output loads " + ", ".join(f"{key} {value:.1f} fF" for key, value in self.loads.items()))

    def simulate(self, kind, offsets_ns):
        key = (kind, tuple(round(offset, 6) for offset in offsets_ns))
        with self.lock:
            future = self.done.get(key)
            owner = future is None
            if owner:
                future = self.done[key] = Future()
                self.runs += 1
                number = self.runs
        if not owner:
            return future.result()
        try:
            pin, latch, blocking = INPUTS[kind]
            name = f"{kind.lower()}_{number:03d}"
            waveform = f"{name}.dat"
            run_ngspice(pin_deck(self.corner, kind, offsets_ns, self.loads, waveform), self.folder, name)
            found = cycles(read_wrdata(self.folder / waveform, probes(kind)), self.vdd, pin, latch,
                           reference_of(kind), blocking)
        except BaseException as error:
            future.set_exception(error)
            raise
        future.set_result(found)
        return found

    def search(self, kind, measure):
        """Brackets of the rising and the falling input for one measure."""
        judge = setup_met if measure == "setup" else hold_met
        early, late = [-WINDOW_NS] * 2, [WINDOW_NS] * 2
        pass_at, fail_at = (early, late) if measure == "setup" else (late, early)

        def trial(offsets):
            found = self.simulate(kind, offsets)
            answer = [(judge(cycle, self.vdd), cycle) for cycle in found]
            self.log(f"{self.name} {kind} {measure}: rise {found[0].offset_ns:+.3f} ns {'pass' if answer[0][0] else 'fail'}, "
                     f"fall {found[1].offset_ns:+.3f} ns {'pass' if answer[1][0] else 'fail'}")
            return answer

        return bisect(trial, pass_at, fail_at, steps_for(2 * WINDOW_NS, RESOLUTION_NS))


def figures(measure, brackets):
    """Setup or hold in ns at the pin for the rising and the falling input, from the last passing runs."""
    values = []
    for bracket in brackets:
        passed, failed = bracket.pass_record.offset_ns, bracket.fail_record.offset_ns
        if abs(passed - failed) > RESOLUTION_NS + 1e-6:
            raise PinTimingError(f"{measure} bracket {passed:+.4f} to {failed:+.4f} ns is wider than the resolution")
        values.append(-passed if measure == "setup" else passed)
    return values


def run_corner(name, corner, folder, jobs, log=say):
    session = Session(name, corner, folder, log)
    log(f"{name}: mos_{corner[0]}, {corner[1]:.2f} V, {corner[2]:g} C, res {corner[3]}, cap {corner[4]}")
    session.measure_loads()
    tasks = [(kind, measure) for kind in INPUTS for measure in ("setup", "hold")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(session.search, *task) for task in tasks}
        brackets = {task: future.result() for task, future in futures.items()}
    results = {}
    for kind in INPUTS:
        setup = figures("setup", brackets[(kind, "setup")])
        hold = figures("hold", brackets[(kind, "hold")])
        # arrival and row clock of the worse edge at the setup point
        worst = brackets[(kind, "setup")][setup.index(max(setup))].pass_record
        results[kind] = {"setup": setup, "hold": hold, "arrival": worst.arrival_ns, "clock": worst.clock_ns}
    return results, session.runs


def table(results_by_corner, cpu_by_corner):
    lines = ["| Corner | Input | Setup rise | Setup fall | Setup | Hold rise | Hold fall | Hold | Latch output | CKR |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, results in results_by_corner.items():
        for kind, result in results.items():
            setup, hold = result["setup"], result["hold"]
            lines.append(f"| {name} | {kind} | {setup[0]:+.3f} | {setup[1]:+.3f} | **{max(setup):+.3f}** | "
                         f"{hold[0]:+.3f} | {hold[1]:+.3f} | **{max(hold):+.3f}** | "
                         f"{result['arrival']:+.3f} | {result['clock']:+.3f} |")
    lines += ["", "Times in ns at the pins (VDD/2), setup before and hold after CLK's rising edge. "
              "The last two columns are taken after CLK's edge at the setup point of the worse input edge: "
              "the latch output within 0.1 VDD of its new rail, and CKR at VDD/2 "
              "(for CE and TRIM_EN, CKR of a reference block held enabled).", "",
              "| Corner | Runs | CPU seconds |", "|---|---|---|"]
    lines += [f"| {name} | {runs} | {seconds:.0f} |" for name, (runs, seconds) in cpu_by_corner.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup and hold of the macro's input pins on the control block")
    parser.add_argument("--corners", default="tt ss ff", help="names from the locked corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "pins"), help="folder for decks, logs and the table")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at a time")
    args = parser.parse_args(argv)

    # check the tools
    if shutil.which("ngspice") is None:
        raise PinTimingError("ngspice not found")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PinTimingError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not spiceinit.is_file():
        raise PinTimingError(f"no {spiceinit}")
    known = corners()
    names = args.corners.split()
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise PinTimingError(f"unknown corners {unknown}, known: {' '.join(known)}")

    # run each corner
    out = Path(args.out)
    results, cpu = {}, {}
    for name in names:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        results[name], runs = run_corner(name, known[name], folder, args.jobs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        cpu[name] = (runs + 1, seconds)
        say(f"{name}: {runs + 1} runs, {seconds:.0f} CPU seconds, {time.monotonic() - started:.0f} s elapsed")

    # report
    text = table(results, cpu)
    print(text)
    (out / "pin_timing.md").write_text(text + "\n")
    for name, by_kind in results.items():
        for kind, result in by_kind.items():
            print(f"setup_ns_{kind.lower()}_{name} = {max(result['setup']):.4f}")
            print(f"hold_ns_{kind.lower()}_{name} = {max(result['hold']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PinTimingError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        sys.exit(1)
