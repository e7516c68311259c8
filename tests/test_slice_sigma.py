"""Sigma and sample headers of the slice study's mismatch run."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import slice_sigma  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sigma"


def test_sigma_of_a_known_set():
    # mean 5, squares 9 + 1 + 1 + 9 over n - 1 = 3
    assert slice_sigma.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(math.sqrt(20 / 3))
    assert slice_sigma.sigma([8.0, 6.0, 4.0, 2.0]) == pytest.approx(math.sqrt(20 / 3))
    assert slice_sigma.sigma([-2.0, 2.0]) == pytest.approx(2 * math.sqrt(2))


def test_sigma_fails_on_too_few_or_bad_values():
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.sigma([1.0])
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.sigma([1.0, float("nan")])
    with pytest.raises(ValueError):
        slice_sigma.sigma([1.0, "garbled"])


def test_header_has_mismatch_seed_and_supply(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = slice_sigma.header(7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".option seed=7 " in text
    assert ".param vdd=1.20" in text and ".temp 27" in text
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.header(0)
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.header(3, corner="ss")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.header(1)


def test_includes_are_written_out_in_place():
    text = slice_sigma.inline(CASES / "outer.spice")
    assert text.splitlines() == ["* outer", "* inner", "R2 b 0 2k", "R1 a 0 1k"]
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.inline(CASES / "loop.spice")
    with pytest.raises(slice_sigma.SigmaError):
        slice_sigma.inline(CASES / "missing.spice")
