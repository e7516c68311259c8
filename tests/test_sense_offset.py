"""Offset search and trim figures"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sense_offset
import trim
from sense_offset import SearchError, WindowError, bisect, measure_offsets, parse_decisions, trim_bits


def comparator(flips):
    """A decide function whose outputs flip at known input differences."""
    def decide(differences):
        return [difference > flip for difference, flip in zip(differences, flips)]
    return decide


# bisect on synthetic comparators

def test_bisect_finds_unequal_flips():
    flips = [-12.5, 3.0, 0.7, 25.0]
    print("bisecting four known flips")
    found = bisect(comparator(flips), 4, -40.0, 40.0, 14)
    assert found == pytest.approx(flips, abs=0.01)


def test_bisect_keeps_slice_order_both_ways():
    flips = [9.0, -4.0]
    print("bisecting unequal flips in both orders")
    assert bisect(comparator(flips), 2, -20.0, 20.0, 12) == pytest.approx(flips, abs=0.01)
    assert bisect(comparator(flips[::-1]), 2, -20.0, 20.0, 12) == pytest.approx(flips[::-1], abs=0.01)


def test_bisect_rejects_swapped_sign():
    def inverted(differences):
        return [difference < 5.0 for difference in differences]
    print("an inverted comparator must fail the window check")
    with pytest.raises(WindowError):
        bisect(inverted, 1, -20.0, 20.0, 8)


def test_bisect_fails_outside_window():
    print("a flip outside the window must fail")
    with pytest.raises(WindowError):
        bisect(comparator([30.0]), 1, -20.0, 20.0, 8)
    with pytest.raises(WindowError):
        bisect(comparator([-30.0]), 1, -20.0, 20.0, 8)


@pytest.mark.parametrize("answer", [None, [True], [True, False, True], [1, 0], ["1", "0"]])
def test_bisect_rejects_garbled_decisions(answer):
    print(f"garbled decide result {answer!r}")
    with pytest.raises(SearchError):
        bisect(lambda differences: answer, 2, -20.0, 20.0, 4)


def test_bisect_rejects_bad_window():
    with pytest.raises(SearchError):
        bisect(comparator([0.0]), 1, 10.0, -10.0, 4)


# trim code and log parsing

def test_trim_bits_sign_magnitude():
    assert trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert trim_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert trim_bits(0) == [0] * 6
    for code in (32, -32, 1.5):
        with pytest.raises(SearchError):
            trim_bits(code)


def test_parse_decisions_known_log():
    text = (CASES / "sense_strobe_good.log").read_text()
    assert parse_decisions(text, 1.2) == [True, False, True, False]


@pytest.mark.parametrize("case", ["undecided", "disagree", "missing"])
def test_parse_decisions_rejects_bad_log(case):
    print(f"strobe log with a {case} output")
    with pytest.raises(SearchError):
        parse_decisions((CASES / f"sense_strobe_{case}.log").read_text(), 1.2)


def test_parse_decisions_rejects_empty_log():
    with pytest.raises(SearchError):
        parse_decisions("", 1.2)


# trim figures

def test_trim_figures_known_curve():
    offsets = {code: 1.8 * code + 0.4 for code in range(-31, 32)}
    offsets[31] = offsets[30] + 2.4
    ranges, steps = trim.figures(offsets)
    assert ranges == pytest.approx([55.8, 56.4])
    assert len(steps) == 62
    assert steps[0] == pytest.approx(1.8)
    assert steps[-1] == pytest.approx(2.4)


def test_trim_figures_reversed_curve_gives_negative_steps():
    offsets = {code: -1.8 * code for code in range(-31, 32)}
    ranges, steps = trim.figures(offsets)
    assert ranges == pytest.approx([55.8, 55.8])
    assert all(step == pytest.approx(-1.8) for step in steps)


def test_trim_figures_missing_code_fails():
    offsets = {code: 1.8 * code for code in range(-31, 32) if code != 7}
    with pytest.raises(SearchError):
        trim.figures(offsets)


def test_end_ranges_known_answer():
    offsets = {-31: [-50.0, -40.0], 0: [2.0, -1.0], 31: [60.0, 45.0]}
    assert trim.end_ranges(offsets) == pytest.approx([52.0, 58.0, 39.0, 46.0])


def test_end_ranges_reversed_trim_is_negative():
    offsets = {-31: [50.0], 0: [0.0], 31: [-45.0]}
    assert trim.end_ranges(offsets) == pytest.approx([-50.0, -45.0])


@pytest.mark.parametrize("offsets", [{-31: [1.0], 0: [0.0]}, {-31: [1.0], 0: [0.0, 1.0], 31: [2.0]}, {}])
def test_end_ranges_missing_or_uneven_fails(offsets):
    with pytest.raises(SearchError):
        trim.end_ranges(offsets)


def test_memory_steps_known_answer():
    steps = [1.8] * 62
    assert trim.memory_steps([1.0, 2.0], [1.36, 1.1], steps) == pytest.approx([0.2, 0.5])
    assert trim.memory_steps([1.36, 1.1], [1.0, 2.0], steps) == pytest.approx([0.2, 0.5])


@pytest.mark.parametrize("after_one, after_zero, steps", [([1.0], [1.0], []), ([1.0], [1.0], [-1.8] * 62),
                                                          ([1.0, 2.0], [1.0], [1.8] * 62), ([], [], [1.8])])
def test_memory_steps_bad_input_fails(after_one, after_zero, steps):
    with pytest.raises(SearchError):
        trim.memory_steps(after_one, after_zero, steps)


def test_line_fit_known_answer():
    assert sense_offset.line_fit([(-20.0, -9.0), (20.0, 9.4), (0.3, 0.335)]) == pytest.approx((0.46, 0.2), abs=1e-3)


@pytest.mark.parametrize("points", [[(1.0, 2.0), (2.0, 3.0)], [(1.0, 2.0), (1.0, 3.0), (1.0, 4.0)]])
def test_line_fit_degenerate_fails(points):
    with pytest.raises(SearchError):
        sense_offset.line_fit(points)


def test_trim_groups_cover_every_code():
    codes = [code for group in trim.groups() for code in group]
    assert all(len(group) == 4 for group in trim.groups())
    assert set(codes) == set(range(-31, 32))


# the whole search through ngspice, on a behavioural comparator

def test_measure_offsets_behavioural_comparator(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    print("searching a behavioural comparator in ngspice")
    offsets = measure_offsets([0, 3, -7, 31], CASES / "sense_header.spice", CASES / "sense_comparator.spice",
                              tmp_path, -40.3, 39.7, 12)
    assert offsets == pytest.approx([-7.3, 3.1, -0.6, 21.7], abs=0.03)


def test_measure_offsets_after_one_and_zero_on_a_memoryless_comparator(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    print("searching a behavioural comparator after a 1 and after a 0")
    with sense_offset.Strobes(CASES / "sense_header.spice", CASES / "sense_comparator.spice", tmp_path) as strobes:
        after = [measure_offsets([0] * 4, None, None, None, -40.3, 39.7, 11, strobes=strobes, history=previous)
                 for previous in (True, False)]
        assert strobes.history[-2] == [False] * 4
    for offsets in after:
        assert offsets == pytest.approx([-7.3, 3.1, -0.6, 21.7], abs=0.05)


def test_measure_offsets_missing_header_fails(tmp_path):
    with pytest.raises(SearchError):
        measure_offsets([0] * 4, tmp_path / "none.spice", CASES / "sense_comparator.spice", tmp_path)


def test_measure_offsets_missing_netlist_fails(tmp_path):
    with pytest.raises((SearchError, FileNotFoundError)):
        measure_offsets([0] * 4, CASES / "sense_header.spice", tmp_path / "none.spice", tmp_path)


def test_environment_paths_need_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SearchError):
        sense_offset.environment_paths()


def test_log_trouble_passes_resolved_operating_points_only():
    print("judging ngspice logs")
    good = "wordline_to_sae_ns = 5.1e-01\nWarning: singular matrix:  check node xdecoder.pdh0\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert sense_offset.log_trouble(good) is None
    assert sense_offset.log_trouble("Warning: gmin stepping failed\nNote: Transient op finished successfully\n") is None
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
               "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert sense_offset.log_trouble(stepped) is None
    given_up = stepped.replace("Note: Source stepping completed", "Warning: source stepping failed\ndoAnalyses: iteration limit reached")
    assert sense_offset.log_trouble(given_up) == "doAnalyses: iteration limit reached"
    assert sense_offset.log_trouble("Warning: singular matrix:  check node a\n") == "Warning: singular matrix:  check node a"
    assert "failed" in sense_offset.log_trouble("meas tran rwl trig v(ckt) val=0.6 rise=1 failed!\n")
    assert "Timestep too small" in sense_offset.log_trouble("doAnalyses: TRAN:  Timestep too small; time = 3e-9\n")
    assert "Error" in sense_offset.log_trouble("Error on line 12: unknown model\n")
