"""Pin setup and hold: the search, the capture judge and the ngspice files"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import pin_timing  # noqa: E402
from pin_timing import PinTimingError  # noqa: E402

PROBES = ["v(clk)", "v(a0)", "v(al0)", "v(ckr)"]
VDD = 1.2
STEPS = pin_timing.steps_for(2 * pin_timing.WINDOW_NS, pin_timing.RESOLUTION_NS)


def threshold_trial(thresholds, pass_below, calls=None):
    """A stand-in simulator: element i passes on the early side of thresholds[i] (setup) or the late side (hold)."""
    def trial(offsets):
        if calls is not None:
            calls.append(list(offsets))
        return [((offset < limit) == pass_below, offset) for offset, limit in zip(offsets, thresholds)]
    return trial


# search

def test_steps_reach_the_resolution():
    assert STEPS == 8
    assert 2 * pin_timing.WINDOW_NS / 2 ** STEPS <= pin_timing.RESOLUTION_NS


@pytest.mark.parametrize("thresholds", [(0.123, -0.377), (-0.377, 0.123)])
def test_setup_search_lands_within_one_step(thresholds):
    print(f"setup thresholds {thresholds} ns")
    calls = []
    brackets = pin_timing.bisect(threshold_trial(thresholds, True, calls), [-1.0, -1.0], [1.0, 1.0], STEPS)
    assert len(calls) == STEPS + 2
    for bracket, limit in zip(brackets, thresholds):
        assert bracket.passed < limit <= bracket.failed
        assert bracket.failed - bracket.passed <= pin_timing.RESOLUTION_NS
        assert bracket.pass_record == bracket.passed and bracket.fail_record == bracket.failed


@pytest.mark.parametrize("thresholds", [(0.081, 0.402), (0.402, 0.081)])
def test_hold_search_lands_within_one_step(thresholds):
    print(f"hold thresholds {thresholds} ns")
    brackets = pin_timing.bisect(threshold_trial(thresholds, False), [1.0, 1.0], [-1.0, -1.0], STEPS)
    for bracket, limit in zip(brackets, thresholds):
        assert bracket.failed < limit <= bracket.passed
        assert bracket.passed - bracket.failed <= pin_timing.RESOLUTION_NS


def test_a_swapped_edge_stops_the_search():
    print("a hold-like answer given to a setup search")
    with pytest.raises(PinTimingError, match="passing end"):
        pin_timing.bisect(threshold_trial((0.1, 0.1), False), [-1.0, -1.0], [1.0, 1.0], STEPS)


def test_a_boundary_outside_the_window_stops_the_search():
    with pytest.raises(PinTimingError, match="failing end"):
        pin_timing.bisect(threshold_trial((0.1, 1.5), True), [-1.0, -1.0], [1.0, 1.0], STEPS)


@pytest.mark.parametrize("answer", [[(True, 0)], [(1, 0), (True, 0)], None, [True, True]])
def test_a_malformed_trial_answer_raises(answer):
    with pytest.raises(PinTimingError):
        pin_timing.bisect(lambda offsets: answer, [-1.0, -1.0], [1.0, 1.0], STEPS)


def test_setup_and_hold_take_their_sign_from_the_passing_run():
    setup = [pin_timing.Bracket(-0.2, -0.195, pin_timing.Cycle(1, -0.204, VDD, VDD, 0.1, 0.2), pin_timing.Cycle(1, -0.198, 0, 0, None, 0.2)),
             pin_timing.Bracket(0.05, 0.055, pin_timing.Cycle(0, 0.046, 0, VDD, 0.15, 0.2), pin_timing.Cycle(0, 0.052, VDD, 0, None, 0.2))]
    assert pin_timing.figures("setup", setup) == pytest.approx([0.204, -0.046])
    assert pin_timing.figures("hold", setup) == pytest.approx([-0.204, 0.046])
    wide = [pin_timing.Bracket(0, 0.1, pin_timing.Cycle(1, 0.0, VDD, VDD, 0.1, 0.2), pin_timing.Cycle(1, 0.05, 0, 0, None, 0.2))]
    with pytest.raises(PinTimingError, match="wider"):
        pin_timing.figures("setup", wide)


# capture judge

def ramp(times, moments, vdd=VDD, start=0.0, edge=0.1e-9):
    """A wave that toggles with linear edges centred on each moment."""
    values = []
    for time in times:
        level = start
        for moment in moments:
            if time >= moment + edge / 2:
                level = vdd - level
            elif time > moment - edge / 2:
                fraction = (time - moment + edge / 2) / edge
                level = level + (vdd - 2 * level) * fraction
                break
            else:
                break
        values.append(level)
    return values


def wave(data_moments, latch_moments, bump=None, row_clock=(2.2e-9, 6.2e-9, 9.2e-9)):
    """CLK rising at 2 and 9 ns, falling at 6 ns, and CKR 0.2 ns after it; a bump adds (start, stop, volts) to the latch output."""
    times = [index * 5e-12 for index in range(int(12.8e-9 / 5e-12) + 1)]
    latch = ramp(times, latch_moments)
    if bump:
        latch = [value + (bump[2] if bump[0] <= time <= bump[1] else 0) for time, value in zip(times, latch)]
    return {"time": times, "v(clk)": ramp(times, [2e-9, 6e-9, 9e-9]), "v(a0)": ramp(times, data_moments), "v(al0)": latch,
            "v(ckr)": ramp(times, row_clock)}


def test_a_clean_capture_passes_setup_only():
    print("A0 rises 0.3 ns before the first edge and falls 0.2 ns before the second; AL0 follows 0.1 ns later")
    found = pin_timing.cycles(wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9]), VDD, "A0", "al0")
    assert [cycle.new for cycle in found] == [1, 0]
    assert [cycle.offset_ns for cycle in found] == pytest.approx([-0.3, -0.2], abs=1e-6)
    assert [cycle.arrival_ns for cycle in found] == pytest.approx([-0.16, -0.06], abs=1e-6)
    assert [cycle.clock_ns for cycle in found] == pytest.approx([0.2, 0.2], abs=1e-6)
    assert [pin_timing.setup_met(cycle, VDD) for cycle in found] == [True, True]
    assert [pin_timing.hold_met(cycle, VDD) for cycle in found] == [False, False]


def test_a_late_change_passes_hold_only():
    print("A0 changes 0.4 ns after each edge; AL0 follows only once CLK falls")
    found = pin_timing.cycles(wave([2.4e-9, 9.4e-9], [6.2e-9]), VDD, "A0", "al0")
    assert [cycle.offset_ns for cycle in found] == pytest.approx([0.4, 0.4], abs=1e-6)
    assert [pin_timing.setup_met(cycle, VDD) for cycle in found] == [False, False]
    assert [pin_timing.hold_met(cycle, VDD) for cycle in found] == [True, True]


@pytest.mark.parametrize("volts, kept", [(0.25, False), (0.10, True)])
def test_a_disturbance_in_the_high_phase_fails_hold(volts, kept):
    print(f"a {volts} V bump on AL0 1 ns into the first high phase")
    found = pin_timing.cycles(wave([2.4e-9, 9.4e-9], [6.2e-9], bump=(3e-9, 3.2e-9, volts)), VDD, "A0", "al0")
    assert found[0].excursion == pytest.approx(volts, abs=1e-9)
    assert pin_timing.hold_met(found[0], VDD) is kept
    assert pin_timing.setup_met(found[0], VDD) is False


@pytest.mark.parametrize("delay_ns, captured", [(0.10, True), (0.15, True), (0.17, False), (0.25, False)])
def test_the_latch_output_must_settle_before_ckr(delay_ns, captured):
    print(f"AL0 centred {delay_ns} ns after each CLK edge, so within 0.1 VDD of its rail {delay_ns + 0.04:.2f} ns after; CKR at 0.2 ns")
    delay = delay_ns * 1e-9
    found = pin_timing.cycles(wave([1.9e-9, 8.9e-9], [2e-9 + delay, 9e-9 + delay]), VDD, "A0", "al0")
    assert [cycle.arrival_ns for cycle in found] == pytest.approx([delay_ns + 0.04] * 2, abs=1e-6)
    assert [pin_timing.level(cycle.final, VDD) for cycle in found] == [1, 0]
    assert [pin_timing.setup_met(cycle, VDD) for cycle in found] == [captured, captured]


def test_a_later_ckr_gives_the_latch_output_more_time():
    print("AL0 within 0.1 VDD of its rail 0.24 ns after CLK, against CKR at 0.2 and at 0.3 ns")
    late = wave([1.9e-9, 8.9e-9], [2.2e-9, 9.2e-9])
    later = wave([1.9e-9, 8.9e-9], [2.2e-9, 9.2e-9], row_clock=(2.3e-9, 6.3e-9, 9.3e-9))
    assert [pin_timing.setup_met(cycle, VDD) for cycle in pin_timing.cycles(late, VDD, "A0", "al0")] == [False, False]
    assert [pin_timing.setup_met(cycle, VDD) for cycle in pin_timing.cycles(later, VDD, "A0", "al0")] == [True, True]


def test_a_ckr_of_swapped_sense_raises():
    print("CKR falls at each CLK rise")
    swapped = wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9], row_clock=(1.0e-9, 2.2e-9, 6.2e-9, 9.2e-9))
    with pytest.raises(PinTimingError, match="already high"):
        pin_timing.cycles(swapped, VDD, "A0", "al0")


@pytest.mark.parametrize("row_clock", [(), (2.2e-9, 6.2e-9), (6.2e-9, 6.3e-9, 9.2e-9)])
def test_a_missing_ckr_rise_raises(row_clock):
    print(f"CKR toggles at {row_clock}")
    with pytest.raises(PinTimingError, match="does not rise"):
        pin_timing.cycles(wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9], row_clock=row_clock), VDD, "A0", "al0")


@pytest.mark.parametrize("glitch, captured", [(None, True), ((2.2e-9, 2.3e-9), False)])
def test_a_blocking_enable_must_keep_ckr_low(glitch, captured):
    print(f"CE falls 0.3 ns before the second edge; reference CKR rises each cycle, CKR of the block under test pulses at {glitch}")
    found_wave = wave([1.7e-9, 8.7e-9], [1.8e-9, 8.8e-9])
    found_wave["v(ref_ckr)"] = found_wave["v(ckr)"]
    found_wave["v(ckr)"] = ramp(found_wave["time"], [2.2e-9, 6.2e-9] + ([9e-9 + glitch[0] - 2e-9, 9e-9 + glitch[1] - 2e-9] if glitch else []))
    found = pin_timing.cycles(found_wave, VDD, "A0", "al0", reference="ref_ckr", blocking=0)
    assert found[0].blocked_peak is None
    assert found[1].blocked_peak == pytest.approx(VDD if glitch else 0.0, abs=1e-6)
    assert [pin_timing.setup_met(cycle, VDD) for cycle in found] == [True, captured]


def test_a_level_between_the_rails_is_neither_value():
    found = pin_timing.cycles(wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9], bump=(5e-9, 5.6e-9, -0.5)), VDD, "A0", "al0")
    assert pin_timing.level(found[0].final, VDD) is None
    assert not pin_timing.setup_met(found[0], VDD) and not pin_timing.hold_met(found[0], VDD)
    with pytest.raises(PinTimingError):
        pin_timing.level(float("nan"), VDD)


def test_a_missing_input_edge_raises():
    with pytest.raises(PinTimingError, match="expected one rise then one fall"):
        pin_timing.cycles(wave([1.7e-9], [1.8e-9]), VDD, "A0", "al0")


def test_a_third_clock_edge_raises():
    broken = wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9])
    broken["v(clk)"] = ramp(broken["time"], [2e-9, 6e-9, 9e-9, 10e-9, 11e-9])
    with pytest.raises(PinTimingError, match="CLK rises 3 times"):
        pin_timing.cycles(broken, VDD, "A0", "al0")


# ngspice files

def wrdata(path, data):
    """An ngspice wrdata file of a wave, one time column and vector names, every third point."""
    names = ["time", *PROBES]
    rows = [" ".join(f"{data[name][index]:.9e}" for name in names) for index in range(0, len(data["time"]), 3)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.fixture
def case(tmp_path):
    return wrdata(tmp_path / "a0.dat", wave([1.7e-9, 8.8e-9], [1.8e-9, 8.9e-9]))


def test_a_written_run_reads_as_two_setup_passes(case):
    print("A0 0.3 and 0.2 ns before the edges, read back from an ngspice file")
    found = pin_timing.cycles(pin_timing.read_wrdata(case, PROBES), VDD, "A0", "al0")
    assert [cycle.offset_ns for cycle in found] == pytest.approx([-0.3, -0.2], abs=0.005)
    assert [cycle.clock_ns for cycle in found] == pytest.approx([0.2, 0.2], abs=0.005)
    assert [cycle.arrival_ns for cycle in found] == pytest.approx([-0.16, -0.06], abs=0.01)
    assert [pin_timing.setup_met(cycle, VDD) for cycle in found] == [True, True]
    assert [pin_timing.hold_met(cycle, VDD) for cycle in found] == [False, False]


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1],
    lambda lines: [],
    lambda lines: [lines[0].replace("v(al0)", "v(dl0)")] + lines[1:],
    lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:],
    lambda lines: lines[:40] + [" ".join(lines[40].split()[:3])] + lines[41:],
    lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[3], "nan")] + lines[41:],
    lambda lines: lines[:40] + lines[42:41:-1] + lines[41:42] + lines[43:],
])
def test_a_garbled_waveform_raises(tmp_path, case, change):
    broken = tmp_path / "broken.dat"
    broken.write_text("\n".join(change(case.read_text().splitlines())) + "\n")
    with pytest.raises(PinTimingError):
        pin_timing.read_wrdata(broken, PROBES)


def test_a_missing_waveform_raises(tmp_path):
    with pytest.raises(PinTimingError, match="no waveform"):
        pin_timing.read_wrdata(tmp_path / "absent.dat", PROBES)


@pytest.mark.parametrize("status, log", [(1, "circuit done\n"), (0, "Error: measure failed\n"), (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_a_failed_ngspice_run_raises(tmp_path, monkeypatch, status, log):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, status, log, ""))
    with pytest.raises(PinTimingError):
        pin_timing.run_ngspice("* deck\n.end\n", tmp_path, "broken")


def test_a_run_without_its_waveform_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(pin_timing, "run_ngspice", lambda *args: "")
    session = pin_timing.Session("tt", pin_timing.corners()["tt"], tmp_path, log=lambda text: None)
    session.loads = {output: 5.0 for output in pin_timing.LATCH_OUTPUTS}
    with pytest.raises(PinTimingError, match="no waveform"):
        session.simulate("A0", [-1.0, -1.0])
    with pytest.raises(PinTimingError, match="no waveform"):
        session.simulate("A0", [-1.0, -1.0])


# loads and corners

def load_wave(farads):
    """Each stepped source delivers its charge as a 0.2 ns triangle centred on its own nanosecond."""
    times = [index * 10e-12 for index in range(1351)]
    wave = {"time": times}
    for index, output in enumerate(pin_timing.LATCH_OUTPUTS):
        middle = (1.0 + index) * 1e-9
        peak = -farads[index] * VDD / 0.1e-9
        wave[f"vl{output.lower()}#branch"] = [peak * max(0.0, 1 - abs(time - middle) / 0.1e-9) for time in times]
    return wave


def test_loads_follow_the_charge():
    farads = [(2 + index) * 1e-15 for index in range(len(pin_timing.LATCH_OUTPUTS))]
    loads = pin_timing.loads_from(load_wave(farads), VDD)
    assert list(loads.values()) == pytest.approx([2 + index for index in range(len(farads))], rel=1e-6)


def test_a_load_of_the_wrong_sign_raises():
    farads = [5e-15] * len(pin_timing.LATCH_OUTPUTS)
    farads[3] = -5e-15
    with pytest.raises(PinTimingError, match="AL3"):
        pin_timing.loads_from(load_wave(farads), VDD)


def test_corners_come_from_the_lock(tmp_path):
    table = pin_timing.corners()
    assert table["tt"] == ("tt", 1.20, 27.0, "typ", "typ")
    assert table["ss"] == ("ss", 1.08, -20.0, "wcs", "wcs")
    assert table["ff"] == ("ff", 1.32, 100.0, "bcs", "bcs")
    assert ".lib cornerCAP.lib cap_wcs" in pin_timing.corner_lines(table["ss"])
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "nokit"\nvdd = 1.2\n')
    with pytest.raises(PinTimingError, match="process"):
        pin_timing.corners(broken)
    broken.write_text("[[corner]\n")
    with pytest.raises(PinTimingError):
        pin_timing.corners(broken)


def test_only_the_gating_inputs_get_a_reference_block():
    corner = pin_timing.corners()["ss"]
    loads = {output: 5.0 for output in pin_timing.LATCH_OUTPUTS}
    for kind, reference in [("A0", False), ("WE", False), ("CE", True), ("TRIM_EN", True)]:
        deck = pin_timing.pin_deck(corner, kind, [-0.2, -0.1], loads, "run.dat")
        print(f"{kind}: reference block {'xreference' in deck}")
        assert ("xreference" in deck) is reference
        assert pin_timing.reference_of(kind) == ("ref_ckr" if reference else "ckr")
        assert deck.splitlines()[-3].split()[1:] == ["run.dat", *pin_timing.probes(kind)]
        assert ".options gminsteps=0" not in deck
    assert ".options gminsteps=0" in pin_timing.load_deck(corner, "loads.dat")
