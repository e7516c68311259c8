"""Reading the trim curve that the plots draw."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plots  # noqa: E402


def sweep_log(skip=None, first=None):
    lines = []
    for start in range(-31, 32, 4):
        codes = [code for code in range(start, start + 4) if code <= 31] + [0] * max(0, start + 4 - 32)
        offsets = [2.0 * code for code in codes]
        if first is not None and start == -31:
            offsets[0] = first
        if skip in codes:
            continue
        lines.append(f"codes [{', '.join(map(str, codes))}]: 11 strobes, input gains 0.497 0.495 0.493 0.491, "
                     f"offsets {' '.join(f'{value:.3f}' for value in offsets)} mV")
    return "\n".join(lines) + "\n"


def test_curve_has_every_code_with_its_offset():
    curve = plots.trim_curve(sweep_log())
    assert len(curve) == 63
    assert curve[-31] == pytest.approx(-62.0)
    assert curve[17] == pytest.approx(34.0)


def test_missing_codes_fail():
    with pytest.raises(plots.PlotError):
        plots.trim_curve(sweep_log(skip=5))
    with pytest.raises(plots.PlotError):
        plots.trim_curve("codes [1, 2]: garbled\n")


def test_memory_strobes_are_not_the_sweep():
    memory = "codes [0, 0, 0, 0] after a 1: 18 strobes, input gains 0.470 0.471 0.470 0.470, offsets 9.000 9.000 9.000 9.000 mV\n"
    curve = plots.trim_curve(memory + sweep_log())
    assert curve[0] == pytest.approx(0.0)
    assert curve[-1] == pytest.approx(-2.0)


def test_the_first_offset_of_a_code_stands():
    curve = plots.trim_curve(sweep_log(first=-70.0))
    assert curve[-31] == pytest.approx(-70.0)
    assert curve[31] == pytest.approx(62.0)


def test_figure_values_reads_every_line_and_fails_on_garbled():
    text = "offset_mv = 1.5\nnoise\noffset_mv = -2.25\noffset1_mv = 9\n"
    assert plots.figure_values(text, "offset_mv") == [1.5, -2.25]
    with pytest.raises(plots.PlotError):
        plots.figure_values(text, "offset2_mv")
    with pytest.raises(plots.PlotError):
        plots.figure_values("offset_mv = 1.2.3\n", "offset_mv")


def test_untrimmed_offsets_take_every_slice():
    log = "offset_mv = 4.0\noffset_mv = -3.0\noffset_mv = 2.0\noffset_mv = -1.0\n"
    assert plots.untrimmed_offsets([log, log.replace("4.0", "5.0")]) == [4.0, -3.0, 2.0, -1.0, 5.0, -3.0, 2.0, -1.0]
    with pytest.raises(plots.PlotError):
        plots.untrimmed_offsets(["offset_mv = 4.0\n"])
    with pytest.raises(plots.PlotError):
        plots.untrimmed_offsets([log + "offset_mv = 6.0\n"])


def test_trimmed_offsets_keep_the_worse_with_its_sign_in_both_orders():
    log = ("offset_after_one_mv = 1.0\noffset_after_zero_mv = -2.0\n"
           "offset_after_one_mv = -3.0\noffset_after_zero_mv = 0.5\n")
    assert plots.trimmed_offsets([log]) == [-2.0, -3.0]
    with pytest.raises(plots.PlotError):
        plots.trimmed_offsets(["offset_after_one_mv = 1.0\noffset_after_one_mv = 2.0\noffset_after_zero_mv = 1.0\n"])


def test_splits_group_four_a_read_by_code():
    codes = [0, 31, -31]
    figures = [("access_ns", 1.7)] + [("split_mv", float(value)) for value in range(12)] + [("trim_errors", 0)]
    grouped = plots.splits_by_code(figures, codes)
    assert grouped[0] == [0.0, 1.0, 2.0, 3.0]
    assert grouped[31] == [4.0, 5.0, 6.0, 7.0]
    assert grouped[-31] == [8.0, 9.0, 10.0, 11.0]
    with pytest.raises(plots.PlotError):
        plots.splits_by_code(figures[:-2], codes)


def test_read_codes_follow_the_read_bench():
    codes = plots.read_codes()
    assert codes[-4:] == [31, 31, -31, -31]
    assert set(codes[:-4]) == {0}


def test_supply_is_the_header_value():
    assert plots.supply("* ss\n.param vdd=1.08\n.param vdd=1.20\n") == pytest.approx(1.08)
    with pytest.raises(plots.PlotError):
        plots.supply(".param vd=1.2\n")
    with pytest.raises(plots.PlotError):
        plots.supply(".param vdd=one\n")
