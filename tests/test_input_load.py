"""The input-load measure: spread over the codes, the worse input, and failures on bad logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import input_load  # noqa: E402

GOOD = (ROOT / "tests" / "cases" / "input_load_good.log").read_text()


def swapped(text):
    return text.replace("load_inp", "load_tmp").replace("load_inn", "load_inp").replace("load_tmp", "load_inn")


def test_spread_of_a_known_log():
    # INP: 104 and 98 about 100, (104 - 98) / 98; INN: (101 - 100) / 100
    assert input_load.spread_pct(input_load.loads(GOOD)) == pytest.approx(600 / 98, abs=1e-9)


def test_the_worse_input_wins_in_either_order():
    assert input_load.spread_pct(input_load.loads(swapped(GOOD))) == pytest.approx(600 / 98, abs=1e-9)
    quiet = GOOD.replace("1.0400000000e+02", "1.0000000000e+02").replace("9.8000000000e+01", "1.0000000000e+02")
    assert input_load.spread_pct(input_load.loads(quiet)) == pytest.approx(1.0, abs=1e-9)
    assert input_load.spread_pct(input_load.loads(swapped(quiet))) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("load_inn_m31_ff = 1.0100000000e+02\n", ""),
    lambda text: text.replace("1.0100000000e+02", "nan(ind)"),
    lambda text: text.replace("1.0100000000e+02", "-1.0100000000e+02"),
    lambda text: text + "load_inp_c0_ff = 1.0000000000e+02\n",
    lambda text: "",
])
def test_a_missing_garbled_or_doubled_value_fails(change):
    with pytest.raises(input_load.MeasureError):
        input_load.loads(change(GOOD))


def test_the_script_prints_the_figure_and_fails_without_a_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "input_load.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "load_spread_pct = 6.122"
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "input_load.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
