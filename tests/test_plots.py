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
