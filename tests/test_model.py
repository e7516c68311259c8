"""Model bench measurements"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model
from model import ModelError


# ngspice figures

def test_figures_reads_names_and_numbers():
    print("reading two printed figures")
    found = model.figures("read_bl_ua = 2.390800e+01\nnoise\n  read_blb_ua = -1.5e-3\n")
    assert found == {"read_bl_ua": pytest.approx(23.908), "read_blb_ua": pytest.approx(-0.0015)}


def test_figures_printed_twice_fails():
    with pytest.raises(ModelError):
        model.figures("slew_mv_ns = 1\nslew_mv_ns = 2\n")


def test_figures_of_given_names_skip_the_rest():
    text = "vinmid = 1.07\nvinmid = 1.07\nnoise_mv = 0.217\n"
    assert model.figures(text, ["noise_mv"]) == {"noise_mv": 0.217}
    with pytest.raises(model.ModelError):
        model.figures(text + "noise_mv = 0.3\n", ["noise_mv"])


def test_need_missing_figure_fails():
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(ModelError):
        model.need({"a": 1.0}, ["a", "b"], "deck")


# block decks on signoff's corner

def test_corner_deck_replaces_models_cells_and_corner(tmp_path):
    print("moving a block deck onto signoff's header")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    deck = ("Block title\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n.include ../../spice/array.spice\n"
            ".param vdd=1.2\n.temp 27\n.options gminsteps=0\n.options reltol=1e-4\nVDD vdd 0 {vdd}\n.end\n")
    lines = model.corner_deck(deck, "/run/header.spice", str(netlist)).splitlines()
    assert lines[0] == "Block title"
    assert lines[1:3] == ['.include "/run/header.spice"', f'.include "{netlist}"']
    assert not any(line.startswith((".lib", ".param vdd", ".temp")) for line in lines)
    assert "VDD vdd 0 {vdd}" in lines
    assert ".options reltol=1e-4" in lines and ".options gminsteps=0" not in lines


def test_corner_deck_without_corner_lines_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(ModelError):
        model.corner_deck("Title\nVDD vdd 0 1.2\n.end\n", "h.spice", str(netlist))


def test_read_cycle_only_keeps_the_circuit_and_times_the_read():
    print("cutting the timing deck to its read")
    deck = ("Timing\nxtiming SAE WLOFF DWL CKT WEL TRIML vdd 0 timing\n.control\nset num_threads=1\ntran 10p 23n\n"
            "meas tran sae_write max v(sae) from=8.5n to=14.5n\nprint sae_write\n.endc\n.end\n")
    cut = model.read_cycle_only(deck)
    assert "xtiming SAE WLOFF DWL CKT WEL TRIML vdd 0 timing" in cut
    assert "tran 10p 5n" in cut and "23n" not in cut and "sae_write" not in cut
    assert "meas tran dwl_sae trig v(dwl) val=$&half rise=1 targ v(sae) val=$&half rise=1" in cut
    assert cut.count(".control") == 1 and cut.rstrip().endswith(".endc\n.end")
    with pytest.raises(ModelError):
        model.read_cycle_only("Timing\nxtiming a b timing\n.end\n")
    with pytest.raises(ModelError):
        model.read_cycle_only("Timing\n.control\nop\n.endc\n.end\n")


def test_pulse_pwl_edges():
    assert model.pulse_pwl([(1.0, 6.0)]) == "0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0"


# sensed capacitance, offset line and splits

def test_sensed_capacitance_known_answer():
    print("C_S from 20 uA and known slews")
    # 20 uA into 80 fF slews 250 mV/ns, into 100 fF 200 mV/ns
    slews = {(0, 0): 250.0, (0, 1): 200.0, (0, 2): 160.0, (0, 3): 400.0,
             (1, 0): 200.0, (1, 1): 100.0, (1, 2): 250.0, (1, 3): 250.0}
    table = [[slews[cycle, slice_] for slice_ in range(4)] for cycle in range(2)]
    sides = model.sensed_capacitances(20.0, table)
    # SA_P: code 0 from read 0 slice 0 (80 fF) and read 1 slice 3 (80 fF), +31 from slice 1 (100), -31 from slice 2 (125)
    assert sides["p"] == pytest.approx([125.0, 80.0, 100.0])
    # SA_N: code 0 from read 0 slice 3 (50) and read 1 slice 0 (100), averaged to 75
    assert sides["n"] == pytest.approx([80.0, 75.0, 200.0])


def test_sensed_capacitance_negative_slew_fails():
    table = [[200.0, 200.0, -200.0, 200.0], [200.0, 200.0, 200.0, 200.0]]
    with pytest.raises(ModelError):
        model.sensed_capacitances(20.0, table)


def test_offset_line_and_its_error_at_code_16():
    print("offset line through codes -31, 0 and +31")
    line, error = model.offset_lines([1.0, 63.0, -61.0, 30.0])
    assert line == [-61.0, 1.0, 63.0]
    # the line gives 1 + 62 * 16 / 31 = 33.0 at code 16, two above the measured 30.0
    assert error == pytest.approx(3.0)
    line, error = model.offset_lines([1.0, 63.0, -61.0, 36.0])
    assert error == pytest.approx(-3.0)


def test_parse_model_reads_known_answer():
    splits = model.parse_model_reads((CASES / "model_reads_good.log").read_text())
    assert splits[0] == pytest.approx([105.88, 98.2, 120.5, 106.1])
    assert splits[1][2] == pytest.approx(92.0)


@pytest.mark.parametrize("case", ["model_reads_short.log", "model_reads_twice.log"])
def test_parse_model_reads_missing_or_repeated_fails(case):
    with pytest.raises(ModelError):
        model.parse_model_reads((CASES / case).read_text())


def test_split_errors_both_orders():
    print("model against transistors, larger error first and last")
    errors = model.split_errors([[110.0, 100.0]], [[100.0, 125.0]])
    assert errors == pytest.approx([10.0, 20.0])
    errors = model.split_errors([[100.0, 110.0]], [[125.0, 100.0]])
    assert errors == pytest.approx([20.0, 10.0])


def test_split_errors_need_a_positive_split_and_equal_shapes():
    with pytest.raises(ModelError):
        model.split_errors([[100.0]], [[-5.0]])
    with pytest.raises(ValueError):
        model.split_errors([[100.0, 100.0]], [[100.0]])


# the model itself in Icarus

def test_model_split_is_slew_times_replica_delay(tmp_path):
    print("model split at codes 0, +31 and -31 in Icarus")
    parameters = {"read_ua": "20", "replica_ns": "0.5", "noise_mv": "0",
                  "sensed_p_ff": "125,100,80", "sensed_n_ff": "50,100,200"}
    splits = model.model_splits(parameters, tmp_path)
    # stored 0 discharges SA_P: slice 0 at code 0 gives 20000 / 100 * 0.5 = 100 mV
    assert splits[0][0] == pytest.approx(100.0, abs=0.01)
    # slice 1 at +31 on SA_P: 20000 / 80 * 0.5 = 125 mV; slice 2 at -31: 80 mV
    assert splits[0][1] == pytest.approx(125.0, abs=0.01)
    assert splits[0][2] == pytest.approx(80.0, abs=0.01)
    # stored 1 discharges SA_N: slice 1 at +31 gives 20000 / 200 * 0.5 = 50 mV, slice 2 at -31 200 mV
    assert splits[1][1] == pytest.approx(50.0, abs=0.01)
    assert splits[1][2] == pytest.approx(200.0, abs=0.01)


def test_model_garbled_plusarg_fails(tmp_path):
    with pytest.raises(ModelError):
        model.model_splits({"sensed_p_ff": "85,85"}, tmp_path)
