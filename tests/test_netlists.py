"""Structural checks of the project's own netlists."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"


def joined(text):
    """Netlist text with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return [re.sub(r"\s+\$.*$", "", line).strip() for line in text.split("\n") if line.strip() and not line.startswith("*")]


def subcircuit(text, name):
    lines, inside = [], False
    for line in joined(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(" ".join(words))
    raise AssertionError(f"no .subckt {name}")


def test_row_path_copy_matches_the_decoder():
    decoder, timing = (SPICE / "decoder.spice").read_text(), (SPICE / "timing.spice").read_text()
    for cell in ("predecode", "row"):
        assert subcircuit(timing, f"timing_{cell}") == subcircuit(decoder, f"decoder_{cell}")


def test_subcircuit_lookup_fails_on_a_missing_name():
    try:
        subcircuit((SPICE / "decoder.spice").read_text(), "decoder_absent")
    except AssertionError:
        return
    raise AssertionError("a missing subcircuit was found")


def test_no_multiplier_on_own_subcircuits():
    files = list(SPICE.glob("*.spice")) + list((ROOT / "benches").glob("*.sp"))
    own = {line.split()[1].lower() for path in SPICE.glob("*.spice") for line in joined(path.read_text())
           if line.lower().startswith(".subckt")}
    for path in files:
        for line in joined(path.read_text()):
            words = line.split()
            if words[0][0].lower() == "x":
                names = [word.lower() for word in words if "=" not in word]
                if names[-1] in own:
                    assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {line}"


def test_block_ports_match_the_top_instances():
    top = joined((SPICE / "arksense.spice").read_text())
    for line in top:
        words = line.split()
        if words[0].lower().startswith("x"):
            cell = words[-1]
            ports = next(l.split()[2:] for l in joined((SPICE / f"{cell}.spice").read_text())
                         if l.lower().startswith(".subckt") and l.split()[1] == cell)
            assert len(ports) == len(words) - 2, f"{cell}: {len(ports)} ports, {len(words) - 2} nets"


def test_instance_names_are_unique_in_every_subcircuit():
    for path in SPICE.glob("*.spice"):
        seen, name = set(), None
        for line in joined(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                seen, name = set(), words[1]
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() in "xcrmv":
                assert words[0].lower() not in seen, f"{path.name}: {words[0]} twice in {name}"
                seen.add(words[0].lower())
