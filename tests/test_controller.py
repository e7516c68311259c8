"""Trim controller bench and reset test"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "controller"))

import controller_reset  # noqa: E402
import trim_codes  # noqa: E402
from controller_reset import ResetLogError  # noqa: E402
from trim_codes import CodeError  # noqa: E402

BENCH_CASES = ("fuse_after_reset", "positive_offsets", "negative_offsets", "zero_offsets", "near_range_ends",
               "beyond_range", "noise_near_step", "split_votes", "idle_strobe", "reset_during_search",
               "start_while_busy", "codes_on_falling_edges")
NEGATIVE = trim_codes.SIGN_BIT


# Code fields

def test_signed_value_and_text():
    assert trim_codes.signed_value(0b100101) == -5
    assert trim_codes.signed_value(0b000101) == 5
    assert trim_codes.field_text(NEGATIVE) == "-0"
    assert trim_codes.field_text(31) == "+31"
    with pytest.raises(CodeError):
        trim_codes.signed_value(64)


def test_slice_fields_put_slice_zero_low():
    word = 0b000011 | 0b100001 << 6 | 0b011111 << 18
    assert trim_codes.slice_fields(word) == [3, 0b100001, 0, 31]
    with pytest.raises(CodeError):
        trim_codes.slice_fields(1 << 24)


def test_offset_at_takes_each_side_of_zero():
    line = (-20.0, 10.0, 100.0)
    assert trim_codes.offset_at(line, 0) == pytest.approx(10.0)
    assert trim_codes.offset_at(line, -31) == pytest.approx(-20.0)
    assert trim_codes.offset_at(line, 31) == pytest.approx(100.0)
    assert trim_codes.offset_at(line, -1) == pytest.approx(10.0 - 30.0 / 31)
    assert trim_codes.offset_at(line, 1) == pytest.approx(10.0 + 90.0 / 31)


def test_offset_line():
    assert trim_codes.offset_line(5.0) == (-55.0, 5.0, 65.0)
    assert trim_codes.offset_line(5.0, 30.0, 90.0) == (-25.0, 5.0, 95.0)


# Expected codes

def test_positive_offset_takes_a_negative_code():
    print("10 mV on a 60 mV range: 1.94 mV a step, so five steps leave 0.32 mV")
    assert trim_codes.expected_code(trim_codes.offset_line(10.0)) == NEGATIVE | 5
    assert trim_codes.expected_code(trim_codes.offset_line(-10.0)) == 5


def test_expected_code_uses_the_side_it_trims():
    print("a positive offset is trimmed on the negative side, 30 mV a side there")
    assert trim_codes.expected_code((-20.0, 10.0, 100.0)) == NEGATIVE | 10
    assert trim_codes.expected_code((-80.0, -10.0, 20.0)) == 10


def test_expected_code_at_zero_and_beyond_the_range():
    assert trim_codes.expected_code(trim_codes.offset_line(0.0)) == 0
    assert trim_codes.expected_code(trim_codes.offset_line(75.0)) == NEGATIVE | 31
    assert trim_codes.expected_code(trim_codes.offset_line(-75.0)) == 31


def test_noise_allows_neighbouring_codes():
    print("10.5 mV: code -5 leaves 0.82 mV and code -6 leaves -1.11 mV, so with 0.3 mV of noise the")
    print("decision at -5 may go either way and the one at -6 may not")
    line = trim_codes.offset_line(10.5)
    assert trim_codes.reachable_codes(line) == {NEGATIVE | 5}
    assert trim_codes.reachable_codes(line, 0.3) == {NEGATIVE | 4, NEGATIVE | 5}
    assert trim_codes.reachable_codes(line, 0.4) == {NEGATIVE | 4, NEGATIVE | 5, NEGATIVE | 6}
    assert trim_codes.reachable_codes(line, 0.2) == {NEGATIVE | 5}
    assert trim_codes.reachable_codes(trim_codes.offset_line(0.0), 0.2) == {0, NEGATIVE}


def test_bad_noise_or_line_fails():
    with pytest.raises(CodeError):
        trim_codes.reachable_codes(trim_codes.offset_line(1.0), -0.1)
    with pytest.raises(CodeError):
        trim_codes.reachable_codes((0.0, float("nan"), 1.0))
    with pytest.raises(CodeError):
        trim_codes.reachable_codes((0.0, 1.0))


# Votes

def test_code_from_votes():
    assert trim_codes.code_from_votes((3, 4, 3, 4, 3, 4)) == 0b01010
    assert trim_codes.code_from_votes((4, 3, 4, 3, 4, 3)) == NEGATIVE | 0b01010
    assert trim_codes.code_from_votes((3, 3, 3, 3, 3, 3)) == 31
    assert trim_codes.code_from_votes((7, 0, 0, 0, 0, 0)) == NEGATIVE


def test_bad_votes_fail():
    with pytest.raises(CodeError):
        trim_codes.code_from_votes((3, 4, 3, 4, 3))
    with pytest.raises(CodeError):
        trim_codes.code_from_votes((8, 4, 3, 4, 3, 4))


def test_strobe_readings_put_ones_first():
    readings = trim_codes.strobe_readings((3, 7, 0, 7, 0, 7), True)
    assert len(readings) == 43
    assert readings[0] is True
    assert readings[1:8] == [True] * 3 + [False] * 4
    assert sum(readings[8:15]) == 7 and sum(readings[15:22]) == 0
    with pytest.raises(CodeError):
        trim_codes.strobe_readings((3, 4), False)


# cocotb results

def test_case_outcomes_good():
    outcomes = trim_codes.case_outcomes((CASES / "controller_results_good.xml").read_text(), BENCH_CASES)
    assert set(outcomes.values()) == {"passed"}


def test_case_outcomes_lists_failed_cases():
    outcomes = trim_codes.case_outcomes((CASES / "controller_results_fault.xml").read_text(), BENCH_CASES)
    assert [name for name in BENCH_CASES if outcomes[name] != "passed"] == ["split_votes", "idle_strobe"]
    assert outcomes["split_votes"] == "failed"


def test_cases_that_never_ran_count():
    outcomes = trim_codes.case_outcomes((CASES / "controller_results_short.xml").read_text(), BENCH_CASES)
    assert [name for name in BENCH_CASES if outcomes[name] == "did not run"] == list(BENCH_CASES[7:])


def test_garbled_or_foreign_results_fail():
    with pytest.raises(CodeError):
        trim_codes.case_outcomes((CASES / "controller_results_cut.xml").read_text(), BENCH_CASES)
    with pytest.raises(CodeError):
        trim_codes.case_outcomes((CASES / "controller_results_good.xml").read_text(), BENCH_CASES[1:])
    twice = '<testsuites><testsuite><testcase name="split_votes"/><testcase name="split_votes"/></testsuite></testsuites>'
    with pytest.raises(CodeError):
        trim_codes.case_outcomes(twice, BENCH_CASES)


# Reset log

def test_reset_log_good():
    assert controller_reset.unknown_outputs((CASES / "reset_tb_good.log").read_text()) == []


def test_reset_log_with_an_unknown_output():
    assert controller_reset.unknown_outputs((CASES / "reset_tb_unknown_done.log").read_text()) == ["done"]


def test_reset_log_missing_or_disagreeing_fails():
    good = (CASES / "reset_tb_good.log").read_text()
    with pytest.raises(ResetLogError):
        controller_reset.unknown_outputs(good.replace("reset_tb: done,", "reset_tb: stopped,"))
    with pytest.raises(ResetLogError):
        controller_reset.unknown_outputs(good.replace("0 unknown output bits", "2 unknown output bits"))
    with pytest.raises(ResetLogError):
        controller_reset.unknown_outputs(good.replace("1293 checks", "12 checks"))
    with pytest.raises(ResetLogError):
        controller_reset.unknown_outputs(good + good)


# Reset test in Icarus

def run_reset_bench(root, folder):
    run = subprocess.run([sys.executable, str(root / "benches" / "controller_reset.py")], cwd=root,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_reset_bench_on_the_controller(tmp_path):
    print("reset test on rtl/trim_ctrl.sv")
    assert run_reset_bench(ROOT, tmp_path) == "unknown_outputs = 0\n"


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_reset_bench_sees_an_output_left_unreset(tmp_path):
    print("reset test on a copy of the controller whose reset leaves done alone")
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches" / "controller", copy / "benches" / "controller")
    shutil.copy(ROOT / "benches" / "controller_reset.py", copy / "benches")
    source = copy / "rtl" / "trim_ctrl.sv"
    lines = source.read_text().split("\n")
    reset_lines = [index for index, line in enumerate(lines) if line == "      done <= 1'b0;"]
    assert len(reset_lines) == 1
    del lines[reset_lines[0]]
    source.write_text("\n".join(lines))
    assert run_reset_bench(copy, tmp_path / "run") == "unknown_outputs = 1\n"
