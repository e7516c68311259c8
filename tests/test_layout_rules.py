"""Tie distance and wide-line space margins on small generated layouts"""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_rules  # noqa: E402

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(path, shapes, cell_name="core"):
    """A GDS of one cell holding (layer, x1, y1, x2, y2) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, cell_name="core"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), cell_name],
                          capture_output=True, text=True, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


# tie distance

def test_far_corner_straight(tmp_path):
    print("N+ 14 um long beside a tie: far corner 15 um away")
    path = write(tmp_path / "straight.gds", tie(-2, 0, -1, 2) + [(ACTIV, 0, 0, 14, 2), (METAL1, 0, 0, 1, 1)])
    assert figures(run(path))["nplus_tie_um"] == pytest.approx(15.0, abs=0.06)


def test_far_corner_diagonal(tmp_path):
    print("tie off to one side: far corner at 10 um by 10 um")
    path = write(tmp_path / "diagonal.gds", tie(-2, 10, -1, 12) + [(ACTIV, 0, 0, 9, 2), (METAL1, 0, 0, 1, 1)])
    assert figures(run(path))["nplus_tie_um"] == pytest.approx(math.hypot(10, 10), abs=0.06)


def test_worst_area_in_both_orders(tmp_path):
    near = (ACTIV, 0, 0, 4, 1)
    far = (ACTIV, 0, 10, 24, 11)
    expected = math.hypot(25, 10)
    for order, areas in (("far first", [far, near]), ("near first", [near, far])):
        print(f"two N+ areas, {order}")
        path = write(tmp_path / f"{order[:3]}.gds", areas + tie(-2, 0, -1, 1) + [(METAL1, 0, 0, 1, 1)])
        assert figures(run(path))["nplus_tie_um"] == pytest.approx(expected, abs=0.06)


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    print("a far N+ tap inside NWell is left out")
    shapes = tie(-2, 0, -1, 2) + [(ACTIV, 0, 0, 3, 2), (METAL1, 0, 0, 1, 1)]
    shapes += [(NWELL, 40, 0, 50, 10), (ACTIV, 42, 2, 48, 8)]
    assert figures(run(write(tmp_path / "well.gds", shapes)))["nplus_tie_um"] == pytest.approx(4.0, abs=0.06)


# wide-line spaces

def lines(space, width=0.5, length=5.0):
    """Two parallel Metal1 lines with a given space, and a small device area with its tie."""
    return tie(-2, -4, -1, -3) + [(ACTIV, 0, -4, 1, -3),
                                  (METAL1, 0, 0, length, width), (METAL1, 0, width + space, length, 2 * width + space)]


@pytest.mark.parametrize("space, margin", [(0.25, 0.03), (0.20, -0.02)])
def test_wide_metal1_margin_sign(tmp_path, space, margin):
    print(f"wide Metal1 lines {space} um apart")
    found = figures(run(write(tmp_path / "wide.gds", lines(space))))
    assert found["space_margin_metal1_um"] == pytest.approx(margin, abs=0.002)
    assert found["space_margin_um"] == pytest.approx(margin, abs=0.002)


def test_narrow_line_with_short_run_is_not_judged(tmp_path):
    print("a narrow line 0.19 um beside a wide one over 0.5 um, and a wide neighbour 1 um away")
    shapes = tie(-2, -4, -1, -3) + [(ACTIV, 0, -4, 1, -3), (METAL1, 0, 0, 5, 0.5), (METAL1, 1, 0.69, 1.5, 0.85),
                                    (METAL1, 0, 1.5, 5, 2.0)]
    found = figures(run(write(tmp_path / "short.gds", shapes)))
    assert found["space_margin_metal1_um"] == pytest.approx(1.0 - 0.22, abs=0.002)

    print("the same narrow line alone beside the wide one: nothing to judge")
    done = run(write(tmp_path / "short_alone.gds", shapes[:-1]))
    assert "space_margin_metal1_um" not in figures(done)
    assert "metal1 has no space within 10 um" in done.stdout


def test_narrow_lines_only_have_nothing_to_judge(tmp_path):
    print("narrow Metal1 only: no margin printed")
    shapes = tie(-2, -4, -1, -3) + [(ACTIV, 0, -4, 1, -3), (METAL1, 0, 0, 5, 0.2), (METAL1, 0, 0.4, 5, 0.6)]
    done = run(write(tmp_path / "narrow.gds", shapes))
    assert "space_margin_metal1_um" not in figures(done)
    assert "metal1 has no line wider than 0.3 um" in done.stdout


def test_worst_layer_in_both_orders(tmp_path):
    print("Metal2 wide lines at 0.30 um and Metal1 at 0.25 um, then the other way round")
    for metal1, metal2, worst in ((0.25, 0.30, 0.03), (0.30, 0.25, 0.01)):
        shapes = lines(metal1) + [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.5 + metal2, 5, 1.0 + metal2)]
        found = figures(run(write(tmp_path / f"layers{metal1}.gds", shapes)))
        assert found["space_margin_metal1_um"] == pytest.approx(metal1 - 0.22, abs=0.002)
        assert found["space_margin_metal2_um"] == pytest.approx(metal2 - 0.24, abs=0.002)
        assert found["space_margin_um"] == pytest.approx(worst, abs=0.002)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0 and "no layout file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    assert run(path).returncode != 0


def test_missing_cell_fails(tmp_path):
    done = run(write(tmp_path / "cell.gds", lines(0.25)), "nokit_cell")
    assert done.returncode != 0 and "no cell" in done.stderr


def test_layout_without_ties_fails(tmp_path):
    shapes = [(ACTIV, 0, 0, 4, 1), (METAL1, 0, 0, 1, 1)]
    done = run(write(tmp_path / "untied.gds", shapes))
    assert done.returncode != 0 and "no substrate tie" in done.stderr
    assert "nplus_tie_um" not in done.stdout


def test_layout_without_nplus_fails(tmp_path):
    done = run(write(tmp_path / "tie_only.gds", tie(0, 0, 1, 1) + [(METAL1, 0, 0, 1, 1)]))
    assert done.returncode != 0 and "no N+" in done.stderr


# netlist of the measured cell

def test_netlist_with_the_cell_passes(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt sense_core A B\n.ends\n")
    layout_rules.check_netlist(netlist, "sense_core")


@pytest.mark.parametrize("text", [None, "* extracted\n.subckt sense_core_slice A B\n.ends\n", ""])
def test_netlist_without_the_cell_fails(tmp_path, text):
    netlist = tmp_path / "core.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(layout_rules.RuleError):
        layout_rules.check_netlist(netlist, "sense_core")
