"""Offset sigma over every slice of a sign-off run's mismatch samples."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import offset_sigma  # noqa: E402
from slice_sigma import SigmaError  # noqa: E402

LIMITS = """
[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 6
samples = 3
statistic = "sigma"
stretch = true
"""


def run(tmp_path, samples, limits=LIMITS):
    """A run folder whose samples print the given lists of lines, and its limits file."""
    for number, lines in enumerate(samples, 1):
        folder = tmp_path / "run" / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("ngspice output\n" + "\n".join(lines) + "\nSENSE_DONE\n")
    (tmp_path / "limits.toml").write_text(limits)
    return [str(tmp_path / "run"), "--limits", str(tmp_path / "limits.toml")]


def lines(*numbers):
    return [f"offset_mv = {number}" for number in numbers]


def test_known_sigma_over_every_slice(tmp_path, capsys):
    # twelve values +-a about a zero mean: sigma = a * sqrt(12 / 11); slice 0 alone would give 0
    a = 4.0
    args = run(tmp_path, [lines(a, -a, a, -a), lines(a, a, -a, -a), lines(a, -a, -a, a)])
    assert offset_sigma.main(args) == 0
    out = capsys.readouterr().out
    figure = float(out.split("offset_sigma_mv = ")[1].split()[0])
    assert figure == pytest.approx(a * math.sqrt(12 / 11), rel=1e-3)
    assert "over 12 values" in out and ": met" in out


def test_over_the_limit_is_unmet(tmp_path, capsys):
    a = 8.0
    args = run(tmp_path, [lines(a, -a, a, -a), lines(-a, a, -a, a), lines(a, -a, a, -a)])
    assert offset_sigma.main(args) == 0
    assert ": unmet" in capsys.readouterr().out


def test_a_missing_sample_fails(tmp_path):
    args = run(tmp_path, [lines(1, 2, 3, 4), lines(1, 2, 3, 4)])
    with pytest.raises(SigmaError, match="does not exist"):
        offset_sigma.main(args)


def test_a_sample_with_three_values_fails(tmp_path):
    args = run(tmp_path, [lines(1, 2, 3, 4), lines(1, 2, 3), lines(1, 2, 3, 4)])
    with pytest.raises(SigmaError, match="3 times, needs 4"):
        offset_sigma.main(args)


def test_a_garbled_value_fails(tmp_path):
    args = run(tmp_path, [lines(1, 2, 3, 4), lines(1, 2, 3, "nan"), lines(1, 2, 3, 4)])
    with pytest.raises(SigmaError, match="can't read"):
        offset_sigma.main(args)


def test_an_extra_sample_fails(tmp_path):
    args = run(tmp_path, [lines(1, 2, 3, 4)] * 4)
    with pytest.raises(SigmaError, match="other than"):
        offset_sigma.main(args)


def test_no_run_or_no_row_fails(tmp_path):
    with pytest.raises(SigmaError, match="no offset run"):
        offset_sigma.main([str(tmp_path / "none"), "--limits", str(Path(__file__).resolve().parent.parent / "signoff/arksense.limits.toml")])
    args = run(tmp_path, [lines(1, 2, 3, 4)] * 3, limits=LIMITS.replace("offset_sigma", "other"))
    with pytest.raises(SigmaError, match="0 rows named offset_sigma"):
        offset_sigma.main(args)
