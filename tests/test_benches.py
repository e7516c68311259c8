"""The generated macro decks drive what their expectation files say."""

import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def pwl_levels(deck, source, column):
    """(time in ns, level in units of vdd) of a PWL source, its parameters set."""
    line = next(line for line in deck.split("\n") if line.startswith(source + " "))
    scope = {"vdd": 1.0, "column": float(column), "floor": math.floor, "abs": abs}
    if "PWL(" not in line:
        return [(0.0, eval(line.split("{", 1)[1].rstrip("}"), {}, scope))]
    words = re.findall(r"\{[^}]*\}|\S+", line.split("PWL(", 1)[1].rstrip(")"))
    points = []
    for time, value in zip(words[0::2], words[1::2]):
        points.append((float(time.rstrip("n")), eval(value.strip("{}"), {}, scope)))
    return points


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


@pytest.mark.parametrize("column", [0, 1, 2, 3])
def test_pattern_deck_writes_the_expected_words(column):
    deck = (BENCHES / "pattern.sp").read_text()
    plan = json.loads((BENCHES / f"pattern{column}.json").read_text())
    sources = {name: pwl_levels(deck, f"V{name}", column) for name in ["a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3", "we"]}
    memory = {}
    for index, cycle in enumerate(plan["cycles"]):
        edge = plan["start_ns"] + index * plan["period_ns"]
        level = {name: round(level_at(points, edge)) for name, points in sources.items()}
        address = sum(level[f"a{bit}"] << bit for bit in range(6))
        assert address == cycle["row"] * 4 + column
        assert level["we"] == int(cycle["kind"] == "write")
        if cycle["kind"] == "write":
            memory[cycle["row"]] = sum(level[f"d{bit}"] << bit for bit in range(4))
        else:
            assert memory[cycle["row"]] == cycle["expect"], f"cycle {index}"


def test_level_reader_sees_a_changed_deck():
    deck = (BENCHES / "pattern.sp").read_text().replace("{vdd*floor(column/2)}", "{vdd*0}")
    assert round(level_at(pwl_levels(deck, "Va1", 2), 5.0)) == 0
    assert round(level_at(pwl_levels((BENCHES / "pattern.sp").read_text(), "Va1", 2), 5.0)) == 1
