"""Reading the codes that trim_search found."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import trim_drift  # noqa: E402

LOG = """trim_search: measuring offsets at code 0
offset_untrimmed_mv = 5.6906
trim_code = -4
offset_trimmed_mv = 4.1531
offset_untrimmed_mv = 30.6906
trim_code = -20
offset_trimmed_mv = 13.9969
offset_untrimmed_mv = -7.4344
trim_code = 2
offset_trimmed_mv = 2.9
offset_untrimmed_mv = -20.5
trim_code = 9
offset_trimmed_mv = 0.69
"""


def test_codes_in_slice_order():
    assert trim_drift.found_codes(LOG) == [-4, -20, 2, 9]


def test_missing_or_garbled_codes_fail():
    with pytest.raises(trim_drift.DriftError):
        trim_drift.found_codes(LOG.replace("trim_code = 9\n", ""))
    with pytest.raises(trim_drift.DriftError):
        trim_drift.found_codes(LOG.replace("trim_code = 9", "trim_code = nine"))
    with pytest.raises(trim_drift.DriftError):
        trim_drift.found_codes(LOG.replace("trim_code = 9", "trim_code = 40"))
    with pytest.raises(trim_drift.DriftError):
        trim_drift.found_codes(LOG.replace("trim_code = 9", "trim_code = 2.5"))


def test_samples_are_found_by_corner(tmp_path):
    runs = tmp_path / "spec" / "trim_search"
    for name in ("tt_sample_2", "tt_sample_10", "ss_sample_2", "ff"):
        (runs / name).mkdir(parents=True)
    assert sorted(trim_drift.samples(tmp_path, "tt")) == [2, 10]
    assert list(trim_drift.samples(tmp_path, "ss")) == [2]
    with pytest.raises(trim_drift.DriftError):
        trim_drift.samples(tmp_path, "ff")
