"""The block deck runner on decks with known outcomes."""

import fcntl
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_block(deck, corner, **env):
    command = ["bash", str(ROOT / "scripts" / "run_block.sh"), str(deck), corner]
    return subprocess.run(command, cwd=ROOT, env=os.environ | env, capture_output=True, text=True)


def test_known_time_constant_at_the_named_corner():
    done = run_block(CASES / "block_rc.sp", "ss")
    assert done.returncode == 0, done.stderr
    value = float(re.search(r"(?m)^tau_ns = (\S+)$", done.stdout)[1])
    assert value == pytest.approx(1.0, rel=0.02)
    copy = (ROOT / "build" / "blocks" / "block_rc_ss.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_ss" in copy and ".param vdd=1.08" in copy and ".temp -20" in copy
    log = (ROOT / "build" / "blocks" / "block_rc_ss.log").read_text()
    assert "TEMP = -20" in log


def test_failed_measure_fails():
    assert run_block(CASES / "block_rc_failed.sp", "tt").returncode != 0


def test_deck_without_figures_fails():
    assert run_block(CASES / "block_rc_silent.sp", "ff").returncode != 0


def test_unknown_corner_and_missing_deck_fail():
    assert run_block(CASES / "block_rc.sp", "nokit").returncode != 0
    assert run_block(CASES / "absent.sp", "tt").returncode != 0


def test_missing_kit_fails(tmp_path):
    assert run_block(CASES / "block_rc.sp", "tt", PDK_ROOT=str(tmp_path / "nokit")).returncode != 0


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_passive_corners_move_the_kit_passives():
    print("rppd and cap_cmim at tt, tt_wcs and tt_bcs")
    typical = figures(run_block(CASES / "block_passives.sp", "tt"))
    worst = figures(run_block(CASES / "block_passives.sp", "tt_wcs"))
    best = figures(run_block(CASES / "block_passives.sp", "tt_bcs"))
    assert worst["r_kohm"] / typical["r_kohm"] == pytest.approx(286.0 / 260.0, rel=0.01)
    assert best["r_kohm"] / typical["r_kohm"] == pytest.approx(234.0 / 260.0, rel=0.01)
    assert worst["c_ff"] / typical["c_ff"] == pytest.approx(1.1, rel=0.01)
    assert best["c_ff"] / typical["c_ff"] == pytest.approx(0.9, rel=0.01)
    copy = (ROOT / "build" / "blocks" / "block_passives_tt_bcs.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in copy and ".param vdd=1.20" in copy and ".temp 27" in copy


def test_passive_corners_added_to_a_deck_without_them():
    print("RC deck at tt_wcs: sections added, transistor corner typical")
    done = run_block(CASES / "block_rc.sp", "tt_wcs")
    assert figures(done)["tau_ns"] == pytest.approx(1.0, rel=0.02)
    lines = (ROOT / "build" / "blocks" / "block_rc_tt_wcs.sp").read_text().splitlines()
    assert lines[1] == ".lib cornerMOSlv.lib mos_tt"
    assert sorted(lines[2:4]) == [".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs"]


@pytest.mark.parametrize("corner, passives", [("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("ss_hot", "typ")])
def test_lock_corners_take_the_lock_passives(corner, passives):
    print(f"RC deck at {corner}: passive sections {passives}")
    done = run_block(CASES / "block_rc.sp", corner)
    assert done.returncode == 0
    lines = (ROOT / "build" / "blocks" / f"block_rc_{corner}.sp").read_text().splitlines()
    assert sorted(lines[2:4]) == [f".lib cornerCAP.lib cap_{passives}", f".lib cornerRES.lib res_{passives}"]


def test_two_passive_corner_lines_fail():
    assert run_block(CASES / "block_passives_twice.sp", "tt_bcs").returncode != 0


def test_a_deck_without_a_temperature_gets_the_corners():
    done = run_block(CASES / "block_rc_notemp.sp", "ss")
    assert figures(done)["tau_ns"] == pytest.approx(1.0, rel=0.02)
    copy = (ROOT / "build" / "blocks" / "block_rc_notemp_ss.sp").read_text()
    assert copy.count(".temp ") == 1 and ".temp -20" in copy
    assert "TEMP = -20" in (ROOT / "build" / "blocks" / "block_rc_notemp_ss.log").read_text()


def test_a_deck_with_two_temperatures_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text((CASES / "block_rc.sp").read_text().replace(".temp 27", ".temp 27\n.temp 50"))
    assert ".temp 50" in deck.read_text()
    assert run_block(deck, "tt").returncode != 0



def test_second_run_of_the_same_deck_and_corner_is_refused():
    out = ROOT / "build" / "blocks"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "block_rc_tt.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = run_block(CASES / "block_rc.sp", "tt")
        fcntl.flock(lock, fcntl.LOCK_UN)
    assert done.returncode != 0
    assert "already running" in done.stderr
    assert run_block(CASES / "block_rc.sp", "tt").returncode == 0
