"""Trim controller and trim search tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim_search  # noqa: E402

VDD = 1.2
STEP_UV = 1800


def report(message):
    print(f"test_trim_search: {message}", flush=True)


def levels_text(word, vdd=VDD, low=5.9e-08):
    return "\n".join(f"trim_level_{bit:<8d}=  {vdd if word >> bit & 1 else low:.6e}" for bit in range(24)) + "\n"


# Done report

def test_done_report_known_answer():
    text = "trim_ctrl: sense 0101 at 445.171 ns\n Reference value :  4.4e-07\ntrim_ctrl: done code 3a1126 at 445.170 ns\n"
    assert trim_search.parse_done(text) == (0x3A1126, 445.17)


@pytest.mark.parametrize("text", [
    "",
    "trim_ctrl: sense 0101 at 445.171 ns\n",
    "trim_ctrl: done code 3a1126 at 45.0 ns\ntrim_ctrl: done code 3a1126 at 445.0 ns\n",
    "trim_ctrl: done code xx1126 at 445.170 ns\n",
    "trim_ctrl: done code 3a112 at 445.170 ns\n",
])
def test_done_report_missing_or_garbled_fails(text):
    with pytest.raises(trim_search.BenchError):
        trim_search.parse_done(text)


# TRIM levels

def test_levels_known_answer():
    assert trim_search.parse_levels(levels_text(0x3A1126), VDD) == 0x3A1126
    assert trim_search.parse_levels(levels_text(0x000001), VDD) == 0x000001
    assert trim_search.parse_levels(levels_text(0x800000), VDD) == 0x800000


def test_levels_missing_bit_fails():
    text = "\n".join(line for line in levels_text(0xFFFFFF).split("\n") if not line.startswith("trim_level_7 "))
    with pytest.raises(trim_search.BenchError, match="TRIM7"):
        trim_search.parse_levels(text, VDD)


def test_levels_failed_measure_fails():
    text = re.sub(r"(?m)^trim_level_3 .*$", " meas tran trim_level_3 find v(trim3) at=449n failed!", levels_text(0))
    with pytest.raises(trim_search.BenchError, match="TRIM3"):
        trim_search.parse_levels(text, VDD)


@pytest.mark.parametrize("value", ["6.000000e-01", "nan", "garbage"])
def test_levels_mid_rail_or_garbled_fails(value):
    text = re.sub(r"(?m)^trim_level_5 .*$", f"trim_level_5        =  {value}", levels_text(0))
    with pytest.raises(trim_search.BenchError, match="TRIM5"):
        trim_search.parse_levels(text, VDD)


def test_levels_repeated_bit_fails():
    with pytest.raises(trim_search.BenchError):
        trim_search.parse_levels(levels_text(0) + "trim_level_2 = 1.2\n", VDD)


# Slice codes

def pack(fields):
    return sum(field << (6 * i) for i, field in enumerate(fields))


def test_slice_codes_known_answer():
    # sign bit set gives a negative code, and slice 0 sits in the low bits
    assert trim_search.slice_codes(pack([0b100110, 0b000100, 0b100001, 0b001110])) == [-6, 4, -1, 14]


def test_slice_codes_both_orders():
    fields = [0b000011, 0b100111, 0b000000, 0b111111]
    assert trim_search.slice_codes(pack(fields)) == [3, -7, 0, -31]
    assert trim_search.slice_codes(pack(fields[::-1])) == [-31, 0, -7, 3]


def test_slice_codes_minus_zero_is_zero():
    assert trim_search.slice_codes(pack([0b100000, 0, 0, 0b100000])) == [0, 0, 0, 0]


# Search deck

def base_deck(header="header.spice", netlist="cells.spice", stdcells="stdcells.spice"):
    """A strobe deck of the same shape as the offset search's, with every code at zero."""
    lines = ["* sense_core strobe for the trim search test", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{stdcells}"', "VDD vdd 0 {vdd}", "VSTIM vstim 0 {vdd}"]
    for bit in range(24):
        lines += [f"Vtrim{bit} trim{bit}_in 0 0", f"XBtrim{bit} trim{bit} trim{bit}_in vstim 0 sg13g2_buf_1"]
    lines += ["Vlow low_in 0 0", "XBlow low low_in vstim 0 sg13g2_buf_1",
              "Vpch_n pch_n_in 0 {vdd}", "XBpch_n pch_n pch_n_in vstim 0 sg13g2_buf_1",
              "Vsae sae_in 0 0", "XBsae sae sae_in vstim 0 sg13g2_buf_4",
              "Xmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3" + " vstim" * 32
              + " low low low low low low low low sae pch_n vdd 0 colmux",
              "Xcore so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 sae "
              + " ".join(f"trim{bit}" for bit in range(24)) + " vdd 0 sense_core",
              ".end"]
    return "\n".join(lines) + "\n"


def test_search_deck_keeps_devices_in_order():
    base = base_deck()
    deck = trim_search.search_deck(base)
    devices = [line.split()[0] for line in base.split("\n") if line[:1] in ("X", "x")]
    placed = [line.split()[0] for line in deck.split("\n") if line[:1] in ("X", "x")]
    assert placed[:len(devices)] == devices
    assert not re.search(r"(?m)^Vtrim", deck)
    assert re.search(r"(?m)^Vpch_n pch_n_in 0 PWL\(", deck)
    assert re.search(r"(?m)^Vsae sae_in 0 PWL\(", deck)
    assert len(re.findall(r"(?m)^\.end\s*$", deck)) == 1
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("cut", [r"(?m)^Vsae .*\n", r"(?m)^Vtrim7 .*\n", r"(?m)^Vpch_n .*\n"])
def test_search_deck_unexpected_base_fails(cut):
    with pytest.raises(trim_search.BenchError):
        trim_search.search_deck(re.sub(cut, "", base_deck(), count=1))


def test_precharge_released_before_each_strobe():
    points = trim_search.precharge_pwl(2, 10.0, 0.1, 0.5, 0.3).split()
    times = [float(word.rstrip("n")) for word in points[0::2]]
    assert times == sorted(times)
    assert points[:10] == ["0", "0", "9.5n", "0", "9.6n", "{vdd}", "15.3n", "{vdd}", "15.4n", "0"]
    strobes = trim_search.clock_pwl(2, 10.0, 0.1).split()
    release, strobe = float(points[4].rstrip("n")), float(strobes[4].rstrip("n"))
    assert release < strobe


def test_clock_edges():
    points = trim_search.clock_pwl(2, 10.0, 0.1).split()
    times = [float(word.rstrip("n")) for word in points[0::2]]
    assert times == sorted(times)
    assert points[:10] == ["0", "0", "10n", "0", "10.1n", "{vdd}", "15n", "{vdd}", "15.1n", "0"]


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main() == 1


# Controller logic in Icarus

def expected_code(offset_uv, step_uv=STEP_UV):
    """Code that the search must find against an exact comparator, negative where the sign bit is set."""
    sign = offset_uv > 0
    magnitude = 0
    for trial in range(32):
        if (offset_uv - trial * step_uv > 0) if sign else (offset_uv + trial * step_uv <= 0):
            magnitude = trial
    return -magnitude if sign else magnitude


def icarus(tmp_path, offsets_uv, flips=0, source=ROOT / "rtl" / "trim_ctrl.sv"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "trim_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(CASES / "trim_ctrl_tb.sv")],
                   check=True, capture_output=True, text=True)
    arguments = [f"+offset{i}={offset}" for i, offset in enumerate(offsets_uv)] + [f"+step={STEP_UV}", f"+flips={flips}"]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def icarus_results(text):
    codes = {int(slice_): int(code) for slice_, code in re.findall(r"(?m)^slice (\d): code = (-?\d+) ", text)}
    failures = re.findall(r"(?m)^failures = (\d+)$", text)
    cycles = re.findall(r"(?m)^cycles = (\d+)$", text)
    assert len(codes) == 4 and len(failures) == 1 and len(cycles) == 1, text
    return [codes[i] for i in range(4)], int(failures[0]), int(cycles[0])


@pytest.mark.parametrize("offsets_uv", [
    [23500, -7900, 600, -41000],
    [-41000, 600, -7900, 23500],
    [-23500, 7900, -600, 71000],
    [0, -1000, 1000, -71000],
])
def test_controller_finds_code_within_one_step(tmp_path, offsets_uv):
    report(f"Icarus search at offsets {offsets_uv} uV")
    codes, failures, cycles = icarus_results(icarus(tmp_path, offsets_uv))
    assert failures == 0
    assert cycles == 44
    assert codes == [expected_code(offset) for offset in offsets_uv]
    for offset, code in zip(offsets_uv, codes):
        assert abs(offset + code * STEP_UV) < STEP_UV or abs(code) == 31


@pytest.mark.parametrize("flips", [0b0101, 0b1010])
def test_controller_majority_outvotes_three_of_seven(tmp_path, flips):
    offsets_uv = [12300, -7700, 3100, -25400]
    report(f"Icarus search with three of seven votes inverted on slices {flips:04b}")
    codes, failures, _ = icarus_results(icarus(tmp_path, offsets_uv, flips))
    assert failures == 0
    assert codes == [-6, 4, -1, 14]


def test_controller_with_three_of_seven_threshold_fails(tmp_path):
    # A copy with the majority threshold lowered must be caught by the bench
    source = (ROOT / "rtl" / "trim_ctrl.sv").read_text()
    weak, count = re.subn(r"MAJORITY = 3'd4;", "MAJORITY = 3'd3;", source)
    assert count == 1
    path = tmp_path / "trim_ctrl_weak.sv"
    path.write_text(weak)
    report("Icarus search with a three-of-seven threshold")
    _, failures, _ = icarus_results(icarus(tmp_path, [12300, -7700, 3100, -25400], 0b0101, path))
    assert failures > 0


# Co-simulation against the behavioural stand-in

def test_cosimulation_against_standin(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed"
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    assert kit.is_dir(), f"no IHP kit under {kit.parent}"
    models = kit / "libs.tech" / "ngspice" / "models"

    # Start ngspice from the kit's own start-up file
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd={VDD}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{CASES / "trim_sense_core_standin.spice"}"\n.include "{CASES / "trim_colmux_standin.spice"}"\n')
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    report("co-simulation of trim_ctrl against the stand-in comparator")
    environment = {"PDK": "ihp-sg13g2", "HOME": str(tmp_path)}
    old = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        word, done_ns = trim_search.search(tmp_path, base_deck(header, cells, stdcells), VDD)
    finally:
        for name, value in old.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    report(f"done at {done_ns} ns, word {word:06x}")
    assert trim_search.slice_codes(word) == [-6, 4, -1, 14]
    assert abs(done_ns - (trim_search.START_CYCLE + 0.5 + 43) * trim_search.PERIOD_NS) < 1


# Trimmed figure

def test_worse_offset_in_both_orders():
    assert trim_search.worse(1.2, -2.5) == 2.5
    assert trim_search.worse(-2.5, 1.2) == 2.5
    assert trim_search.worse(0.3, 0.1) == 0.3
