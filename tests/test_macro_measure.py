"""Known-answer tests of the macro bench measurements."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_measure as mm  # noqa: E402

VDD = 1.2
STEP = 5e-12


def ramp(time, at, low, high, edge=50e-12):
    """A level that moves from low to high with a linear edge starting at 'at'."""
    return low + (high - low) * np.clip((time - at) / edge, 0.0, 1.0)


def cycle_plan(expects, kinds=None):
    kinds = kinds or ["read"] * len(expects)
    return {"period_ns": 10.0, "start_ns": 2.0, "high_ns": 5.0,
            "cycles": [{"kind": kind, "row": 0, "word": 0, "expect": value, "measured": True} for kind, value in zip(kinds, expects)],
            "final": {}}


def base_waves(cycles):
    time = np.arange(0.0, (2.0 + 10.0 * cycles + 0.5) * 1e-9, STEP)
    clock = np.zeros_like(time)
    for index in range(cycles):
        start = (2.0 + 10.0 * index) * 1e-9
        clock = np.maximum(clock, ramp(time, start, 0, VDD) - ramp(time, start + 5e-9, 0, VDD))
    waves = {"time": time, "v(clk)": clock, "v(xdut.sae)": np.zeros_like(time), "v(xdut.pch_n)": np.full_like(time, VDD)}
    for bit in range(4):
        waves[f"v(q{bit})"] = np.zeros_like(time)
        waves[f"v(xdut.sa_p{bit})"] = np.full_like(time, VDD)
        waves[f"v(xdut.sa_n{bit})"] = np.full_like(time, VDD)
    for row in range(16):
        waves[f"v(xdut.wl{row})"] = np.zeros_like(time)
    return waves


def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_access_is_the_latest_edge_of_the_changing_bits():
    waves = base_waves(2)
    # Cycle 1 reads 0b0101 after 0b0000: bit 0 settles 1.176 ns after the clock's mid-swing, bit 2 at 0.776 ns.
    waves["v(q0)"] = ramp(waves["time"], 13.2e-9, 0, VDD, edge=2e-12) - 0 * waves["time"]
    waves["v(q2)"] = ramp(waves["time"], 12.8e-9, 0, VDD, edge=2e-12)
    plan = cycle_plan([0b0000, 0b0101])
    windows = mm.windows(waves, VDD, plan)
    assert mm.access_time(waves, VDD, windows[1], 0b0000, 0b0101) == pytest.approx(1.176, abs=0.005)
    # The same edges in the other order pick the other bit.
    waves["v(q0)"], waves["v(q2)"] = waves["v(q2)"].copy(), waves["v(q0)"].copy()
    assert mm.access_time(waves, VDD, windows[1], 0b0000, 0b0101) == pytest.approx(1.176, abs=0.005)


def test_access_fails_on_a_missing_edge_a_wrong_value_or_a_glitch():
    waves = base_waves(2)
    plan = cycle_plan([0b0000, 0b0001])
    windows = mm.windows(waves, VDD, plan)
    assert mm.access_time(waves, VDD, windows[1], 0b0000, 0b0001) == mm.NO_EDGE_NS
    waves["v(q1)"] = ramp(waves["time"], 13e-9, 0, VDD) - ramp(waves["time"], 14e-9, 0, VDD)
    waves["v(q0)"] = ramp(waves["time"], 13e-9, 0, VDD)
    assert mm.access_time(waves, VDD, windows[1], 0b0000, 0b0001) == mm.NO_EDGE_NS
    waves["v(q1)"] = np.zeros_like(waves["time"])
    assert mm.access_time(waves, VDD, windows[1], 0b0000, 0b0001) == pytest.approx(1.0, abs=0.03)
    # A falling edge where a rise was expected ends at the wrong value.
    assert mm.access_time(waves, VDD, windows[1], 0b0001, 0b0000) == mm.NO_EDGE_NS


def test_split_is_signed_by_the_expected_bit():
    waves = base_waves(2)
    time = waves["time"]
    waves["v(xdut.sae)"] = ramp(time, 13.0e-9, 0, VDD, edge=10e-12)
    # Slice 0 reads a 1 (P above N by 100 mV), slice 1 a 0 (N above P by 80 mV).
    waves["v(xdut.sa_n0)"] = ramp(time, 12.0e-9, VDD, VDD - 0.1, edge=0.5e-9)
    waves["v(xdut.sa_p1)"] = ramp(time, 12.0e-9, VDD, VDD - 0.08, edge=0.5e-9)
    splits = mm.split_at_sense(waves, VDD, mm.windows(waves, VDD, cycle_plan([0, 1]))[1], 0b0001)
    assert splits[0] == pytest.approx(100.0, abs=1.0)
    assert splits[1] == pytest.approx(80.0, abs=1.0)
    # Expecting the opposite bits turns both negative, so a reversed split fails the row.
    splits = mm.split_at_sense(waves, VDD, mm.windows(waves, VDD, cycle_plan([0, 1]))[1], 0b0010)
    assert splits[0] == pytest.approx(-100.0, abs=1.0)
    assert splits[1] == pytest.approx(-80.0, abs=1.0)


def test_split_without_sense_enable_fails():
    waves = base_waves(2)
    splits = mm.split_at_sense(waves, VDD, mm.windows(waves, VDD, cycle_plan([0, 1]))[1], 0b1111)
    assert splits == [mm.NO_SAE_MV] * 4


def test_split_is_taken_at_the_rise_of_sense_enable():
    waves = base_waves(2)
    time = waves["time"]
    waves["v(xdut.sa_n0)"] = ramp(time, 12.0e-9, VDD, VDD - 0.4, edge=2e-9)
    windows = mm.windows(waves, VDD, cycle_plan([0, 1]))
    waves["v(xdut.sae)"] = ramp(time, 12.5e-9, 0, VDD, edge=10e-12)
    early = mm.split_at_sense(waves, VDD, windows[1], 1)[0]
    waves["v(xdut.sae)"] = ramp(time, 13.0e-9, 0, VDD, edge=10e-12)
    late = mm.split_at_sense(waves, VDD, windows[1], 1)[0]
    assert early == pytest.approx(100.0, abs=2.0)
    assert late == pytest.approx(200.0, abs=2.0)


def test_overlap_of_wordline_and_equalize_is_counted():
    waves = base_waves(3)
    time = waves["time"]
    waves["v(xdut.wl7)"] = ramp(time, 13e-9, 0, VDD) - ramp(time, 17e-9, 0, VDD)
    waves["v(xdut.pch_n)"] = np.full_like(time, VDD) - ramp(time, 16.5e-9, 0, VDD)
    windows = mm.windows(waves, VDD, cycle_plan([0, 0, 0]))
    assert mm.equalize_overlaps(waves, VDD, windows) == 1
    waves["v(xdut.pch_n)"] = np.full_like(time, VDD) - ramp(time, 17.2e-9, 0, VDD)
    assert mm.equalize_overlaps(waves, VDD, windows) == 0


def test_pattern_counts_read_hold_and_retention_errors():
    waves = base_waves(3)
    time = waves["time"]
    # Cycle 0 reads 0b0011, cycle 1 is a write that must hold it, cycle 2 reads 0b0000.
    waves["v(q0)"] = ramp(time, 3e-9, 0, VDD) - ramp(time, 23e-9, 0, VDD)
    waves["v(q1)"] = ramp(time, 3e-9, 0, VDD) - ramp(time, 14e-9, 0, VDD)
    plan = cycle_plan([0b0011, 0b0011, 0b0000], ["read", "write", "read"])
    plan["final"] = {"0_0": 1, "0_1": 0}
    figures = dict(mm.pattern_figures(waves, VDD, plan, {(0, 0): VDD, (0, 1): VDD}))
    assert figures["read_errors"] == 0
    assert figures["hold_errors"] == 1
    assert figures["retention_errors"] == 1
    assert figures["bit_errors"] == 2


def test_missing_cell_voltage_fails():
    waves = base_waves(1)
    plan = cycle_plan([0])
    plan["final"] = {"3_4": 1}
    with pytest.raises(mm.MeasureError):
        mm.pattern_figures(waves, VDD, plan, {})


def test_cell_voltages_are_read_from_the_log():
    text = "v(xdut.xarray.xc_3_12.q)[last] = 1.199e+00\nv(xdut.xarray.xc_0_0.q)[last] = 2.0e-03\n"
    assert mm.final_cells(text) == {(3, 12): pytest.approx(1.199), (0, 0): pytest.approx(0.002)}
    with pytest.raises(mm.MeasureError):
        mm.final_cells("v(xdut.xarray.xc_3_12.q)[last] = 1.1.9\n")


def test_garbled_or_missing_waveforms_fail(tmp_path):
    with pytest.raises(mm.MeasureError):
        mm.load_waves(tmp_path / "absent.dat")
    (tmp_path / "short.dat").write_text("time v(clk)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(mm.MeasureError):
        mm.load_waves(tmp_path / "short.dat")
    (tmp_path / "narrow.dat").write_text("time v(clk) v(q0)\n0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(mm.MeasureError):
        mm.load_waves(tmp_path / "narrow.dat")
    waves = base_waves(1)
    del waves["v(q2)"]
    with pytest.raises(mm.MeasureError):
        mm.q_bits(waves, VDD, 1e-9)


def test_missing_clock_edge_fails():
    waves = base_waves(2)
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(mm.MeasureError):
        mm.windows(waves, VDD, cycle_plan([0, 0]))


def test_command_line_read_mode(tmp_path):
    waves = base_waves(2)
    time = waves["time"]
    for bit in range(4):
        waves[f"v(q{bit})"] = ramp(time, 13.5e-9, 0, VDD)
    waves["v(xdut.sae)"] = ramp(time, 12.6e-9, 0, VDD)
    write_waves(tmp_path / "read.dat", waves)
    plan = tmp_path / "plan.json"
    plan.write_text('{"period_ns": 10.0, "start_ns": 2.0, "high_ns": 5.0, "final": {}, "cycles": ['
                    '{"kind": "read", "row": 0, "word": 0, "expect": 0, "measured": false},'
                    '{"kind": "read", "row": 0, "word": 0, "expect": 15, "measured": true}]}')
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    command = [sys.executable, str(ROOT / "benches" / "macro_measure.py"), "read", str(plan)]
    done = subprocess.run(command, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ", 1) for line in done.stdout.strip().splitlines())
    assert float(values["access_ns"]) == pytest.approx(1.5, abs=0.05)
    assert float(values["trim_errors"]) == 0
    done = subprocess.run(command, env=env | {"SIGNOFF_VDD": ""}, capture_output=True, text=True)
    assert done.returncode != 0


def test_column_address_from_the_row_parameter():
    assert mm.column_address("2.0") == 2
    assert mm.column_address("3") == 3
    for text in ("", "1.5", "4", "-1", "x"):
        with pytest.raises(mm.MeasureError):
            mm.column_address(text)
