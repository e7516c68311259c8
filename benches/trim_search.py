#!/usr/bin/env python3
"""Trim search in co-simulation"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sense_offset import SearchError, Strobes, WindowError, measure_offsets, strobe_deck  # noqa: E402

SLICES = 4
CODE_BITS = 6 * SLICES
PERIOD_NS = 10.0
EDGE_NS = 0.1
START_CYCLE = 1
# One start edge, one dropped strobe, seven sign votes and 5 x 7 magnitude votes
SEARCH_CYCLES = 1 + 1 + 7 + 5 * 7
CYCLES = START_CYCLE + SEARCH_CYCLES
# Seven halvings of a +-10 mV window about zero resolve 0.16 mV, a twentieth of the 3 mV limit;
# a residual outside that window is searched again in a +-80 mV one
OFFSET_WINDOW_MV = (-10.3, 9.7)
OFFSET_STEPS = 7
WIDE_WINDOW_MV = (-80.3, 79.7)
WIDE_STEPS = 10
VVP = "trim_ctrl.vvp"


class BenchError(Exception):
    pass


def log(message):
    print(f"trim_search: {message}", file=sys.stderr, flush=True)


# Stimulus

def clock_pwl(cycles, period_ns=PERIOD_NS, edge_ns=EDGE_NS):
    """Low for the first period, then high for the first half of each period."""
    points = ["0 0"]
    for cycle in range(1, cycles + 1):
        rise = cycle * period_ns
        fall = rise + period_ns / 2
        points += [f"{rise:g}n 0", f"{rise + edge_ns:g}n {{vdd}}", f"{fall:g}n {{vdd}}", f"{fall + edge_ns:g}n 0"]
    return " ".join(points)


def precharge_pwl(cycles, period_ns=PERIOD_NS, edge_ns=EDGE_NS, lead_ns=0.5, lag_ns=0.3):
    """Slice-input precharge released lead_ns before each strobe and back lag_ns after it, as the macro's
    timing clock and dummy wordline give it; the bitlines stay held, as the array precharge holds them."""
    points = ["0 0"]
    for cycle in range(1, cycles + 1):
        release = cycle * period_ns - lead_ns
        back = cycle * period_ns + period_ns / 2 + lag_ns
        points += [f"{release:g}n 0", f"{release + edge_ns:g}n {{vdd}}", f"{back:g}n {{vdd}}", f"{back + edge_ns:g}n 0"]
    return " ".join(points)


def pulse_pwl(start_ns, stop_ns, edge_ns=EDGE_NS):
    return f"0 0 {start_ns:g}n 0 {start_ns + edge_ns:g}n {{vdd}} {stop_ns:g}n {{vdd}} {stop_ns + edge_ns:g}n 0"


# The offset search draws its mismatch sample in a run of its own, and the kit draws a device's
# mismatch in the order in which ngspice expands the netlist. So the search deck is the offset
# search's strobe deck with every device line left in place. Only its fixed TRIM, precharge and
# SAE sources are replaced, and the controller is added after the last device.
REPLACED = {
    "trim": (re.compile(r"^Vtrim(\d+) trim\1_in 0 .*$", re.M | re.I), CODE_BITS),
    "precharge": (re.compile(r"^Vpch_n pch_n_in 0 .*$", re.M | re.I), 1),
    "strobe": (re.compile(r"^Vsae sae_in 0 .*$", re.M | re.I), 1),
    "end": (re.compile(r"^\.end\s*$", re.M | re.I), 1),
}


def search_deck(strobe_deck, cycles=CYCLES, vvp=VVP):
    """The co-simulation deck built on the offset search's strobe deck."""
    for name, (pattern, count) in REPLACED.items():
        found = len(pattern.findall(strobe_deck))
        if found != count:
            raise BenchError(f"the strobe deck has {found} {name} lines where the search expects {count}")
    text = REPLACED["trim"][0].sub("", strobe_deck)
    text = REPLACED["precharge"][0].sub(f"Vpch_n pch_n_in 0 PWL({precharge_pwl(cycles)})", text)
    text = REPLACED["strobe"][0].sub(f"Vsae sae_in 0 PWL({clock_pwl(cycles)})", text)
    text = REPLACED["end"][0].sub("", text)

    stop_ns = (cycles - 0.1) * PERIOD_NS
    code_nodes = " ".join(f"code{bit}" for bit in reversed(range(CODE_BITS)))
    level_nodes = " ".join(f"trim{bit}_in" for bit in reversed(range(CODE_BITS)))
    lines = [
        "",
        "* trim mode: slice precharge released before each strobe, SAE from the clock, TRIM from the controller",
        "",
        "* controller clock, reset and start",
        "XCLK clk sae_in vstim 0 sg13g2_buf_1",
        f"VRST rst_src 0 PWL({pulse_pwl(0.3 * PERIOD_NS, stop_ns + PERIOD_NS)})",
        f"VSTART start_src 0 PWL({pulse_pwl((START_CYCLE + 0.2) * PERIOD_NS, (START_CYCLE + 0.8) * PERIOD_NS)})",
        "XRST rst_n rst_src vstim 0 sg13g2_buf_1",
        "XSTART start start_src vstim 0 sg13g2_buf_1",
        "",
        "* controller and bridges",
        "AIN [clk rst_n start so3 so2 so1 so0] [clk_d rst_d start_d sense3 sense2 sense1 sense0] trim_search_adc",
        f"ACTRL [clk_d rst_d start_d sense3 sense2 sense1 sense0] [trim_en busy done {code_nodes}] trim_search_ctrl",
        f"AOUT [{code_nodes}] [{level_nodes}] trim_search_dac",
        ".model trim_search_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p",
        f'.model trim_search_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
        ".model trim_search_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p",
        "",
        ".save " + " ".join(f"v(trim{bit})" for bit in range(CODE_BITS)),
        *(f".meas tran trim_level_{bit} find v(trim{bit}) at={stop_ns:g}n" for bit in range(CODE_BITS)),
        "",
        f".tran {PERIOD_NS:g}n {stop_ns:g}n",
        ".options klu",
        "",
        "* XSPICE lowers trtol to 1 whenever an A device is present, which doubles the time points",
        "* of the analog part. Keep the default of 7 that the plain analog decks use.",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        ".endc",
        ".end",
    ]
    return text.rstrip("\n") + "\n" + "\n".join(lines) + "\n"


# Results

DONE = re.compile(r"^trim_ctrl: done code ([0-9a-fA-FxXzZ]+) at (\S+) ns\s*$", re.M)
LEVEL = re.compile(r"^trim_level_(\d+)\s*=\s*(\S+)", re.M)


def parse_done(text):
    """The code word that trim_ctrl reported with done, and the time in ns."""
    found = DONE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one done report from trim_ctrl, found {len(found)}")
    word, time_ns = found[0]
    if not re.fullmatch(r"[0-9a-fA-F]{6}", word):
        raise BenchError(f"trim_ctrl reported the code {word}, which is not six hex digits")
    return int(word, 16), float(time_ns)


def parse_levels(text, vdd):
    """The code word read from the TRIM pins of sense_core at the end of the run."""
    levels = {}
    for bit, value in LEVEL.findall(text):
        bit = int(bit)
        if bit in levels or bit >= CODE_BITS:
            raise BenchError(f"the level of TRIM{bit} is repeated or out of range")
        try:
            levels[bit] = float(value)
        except ValueError:
            raise BenchError(f"the level of TRIM{bit} is {value}, not a number") from None
    missing = sorted(set(range(CODE_BITS)) - set(levels))
    if missing:
        raise BenchError(f"no level for TRIM{missing[0]} ({len(missing)} missing)")
    word = 0
    for bit, volts in levels.items():
        if abs(volts) < 0.1 * vdd:
            continue
        if abs(volts - vdd) < 0.1 * vdd:
            word |= 1 << bit
            continue
        raise BenchError(f"TRIM{bit} sits at {volts:.3f} V, not within 10% of a rail")
    return word


def slice_codes(word):
    """Signed code of each slice, negative where the sign bit is set."""
    codes = []
    for i in range(SLICES):
        field = (word >> (6 * i)) & 0x3F
        magnitude = field & 0x1F
        codes.append(-magnitude if field & 0x20 else magnitude)
    return codes


# Runs

def compile_controller(folder):
    sources = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "benches" / "trim_ctrl_cosim.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / VVP), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    result = folder / (deck.stem + ".out")
    with open(result, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = result.read_text(errors="replace").replace("\r", "\n")
    errors = [line.strip() for line in text.split("\n")
              if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot open|failed to", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return text


def search(folder, base, vdd):
    """Run trim_ctrl on the circuit of a strobe deck; returns the found code word and the time of done."""
    compile_controller(folder)

    # The run stops after CYCLES clock cycles, so a done that never rises leaves no report
    text = run_ngspice(folder, "search.sp", search_deck(base))
    word, done_ns = parse_done(text)
    level_word = parse_levels(text, vdd)
    if level_word != word:
        raise BenchError(f"trim_ctrl reported {word:06x}, but the TRIM pins read {level_word:06x}")
    return word, done_ns


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"missing or bad environment: {error}")
        return 1

    # Search with every code at zero in the base deck
    try:
        log(f"searching in {folder}")
        base = strobe_deck([0.0] * SLICES, [0] * SLICES, Path(header).resolve(), Path(netlist).resolve())
        word, done_ns = search(folder, base, vdd)
        codes = slice_codes(word)
        log(f"done at {done_ns:.1f} ns, codes {codes}")
    except (BenchError, SearchError) as error:
        log(f"search failed: {error}")
        return 1

    # Measure after trim, after a decided 1 and after a decided 0, in one ngspice session
    try:
        with Strobes(header, netlist, folder) as strobes:
            after = {}
            for previous in (True, False):
                log(f"measuring offsets at codes {codes} after a {int(previous)}")
                after[previous] = residuals(strobes, codes, previous)
    except SearchError as error:
        log(f"offset measurement failed: {error}")
        return 1

    for i in range(SLICES):
        print(f"trim_code = {codes[i]}")
        print(f"offset_after_one_mv = {after[True][i]:.4f}")
        print(f"offset_after_zero_mv = {after[False][i]:.4f}")
        print(f"offset_trimmed_mv = {worse(after[True][i], after[False][i]):.4f}")
    return 0


def residuals(strobes, codes, previous):
    """Offsets at the found codes after a decided 1 or 0, in the narrow window or else the wide one."""
    try:
        return measure_offsets(codes, None, None, None, *OFFSET_WINDOW_MV, OFFSET_STEPS, strobes=strobes, log=log, history=previous)
    except WindowError as error:
        log(f"{error}; searching the wide window")
        return measure_offsets(codes, None, None, None, *WIDE_WINDOW_MV, WIDE_STEPS, strobes=strobes, log=log, history=previous)


def worse(first, second):
    """The larger magnitude of two offsets."""
    return max(abs(first), abs(second))


if __name__ == "__main__":
    sys.exit(main())
