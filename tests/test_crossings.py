"""Crossing record from block runner outputs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["ss_hot", "fs"]


def write_runs(folder, deck, outputs):
    """One runner output per corner: {corner: (figure lines, exit status)}."""
    (folder / "decks").mkdir(exist_ok=True)
    (folder / "decks" / f"{deck}.sp").write_text("deck\n")
    for corner, (lines, status) in outputs.items():
        (folder / f"{deck}_{corner}.out").write_text("\n".join([f"run_block: {deck} at {corner}", *lines, f"exit {status}"]) + "\n")


def record(folder):
    return crossings.main(["--corners", " ".join(CORNERS), "--decks", str(folder / "decks"),
                           "--logs", str(folder), "--out", str(folder / "crossings.md")])


def test_corner_table_follows_the_runner():
    table = crossings.corner_table(ROOT / "scripts" / "run_block.sh")
    assert table["ss_hot"] == ("ss", 1.08, 100, "typical")
    assert table["fs"] == ("fs", 1.32, -20, "typical")
    assert table["tt_wcs"] == ("tt", 1.20, 27, "wcs")
    assert table["tt_bcs"] == ("tt", 1.20, 27, "bcs")


def test_over_budget_in_either_corner_is_listed(tmp_path):
    print("wordline to SAE 0.50 and 0.60 ns against 0.55 ns, in both orders")
    for slow, fast in (("ss_hot", "fs"), ("fs", "ss_hot")):
        write_runs(tmp_path, "timing_replica", {
            slow: (["wordline_to_sae_ns = 6.0e-01", "sae_write_peak_mv = 1", "wloff_write_peak_mv = 2"], 0),
            fast: (["wordline_to_sae_ns = 5.0e-01", "sae_write_peak_mv = 1", "wloff_write_peak_mv = 2"], 0)})
        assert record(tmp_path) == 0
        text = (tmp_path / "crossings.md").read_text()
        assert f"- timing_replica at {slow}: wordline_to_sae_ns = 0.6, limit at most 0.55" in text
        assert f"timing_replica at {fast}:" not in text
        assert "**0.6 over**" in text and "| 0.5 |" in text


def test_lower_limit_and_failed_run(tmp_path):
    print("read current of 4 uA under 5 uA, and a run that stopped")
    write_runs(tmp_path, "array_read", {
        "ss_hot": (["read_bl_ua = 4.0", "read_blb_ua = 12.0"], 0),
        "fs": (["Error: measure i_bl0 failed"], 1)})
    assert record(tmp_path) == 0
    text = (tmp_path / "crossings.md").read_text()
    assert "array_read at ss_hot: read_bl_ua = 4, limit 5 to 40" in text
    assert "array_read at ss_hot: read_blb_ua" not in text
    assert "array_read at fs: the run failed (Error: measure i_bl0 failed)" in text


def test_missing_or_garbled_output_fails(tmp_path):
    write_runs(tmp_path, "array_read", {"ss_hot": (["read_bl_ua = 10", "read_blb_ua = 10"], 0)})
    with pytest.raises(CrossingError):
        record(tmp_path)
    (tmp_path / "array_read_fs.out").write_text("read_bl_ua = 10\nread_blb_ua = 10\n")
    with pytest.raises(CrossingError):
        record(tmp_path)


def test_budget_figure_missing_from_a_passed_run_fails(tmp_path):
    write_runs(tmp_path, "array_read", {"ss_hot": (["read_bl_ua = 10"], 0), "fs": (["read_bl_ua = 10"], 0)})
    with pytest.raises(CrossingError):
        record(tmp_path)
