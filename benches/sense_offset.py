"""Sense amplifier offset search"""

import os
import re
import shutil
import subprocess
from pathlib import Path

SLICES = 4
CODE_LIMIT = 31
STROBE_END = "2.5n"
READ_AT = "2.4n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SearchError(RuntimeError):
    pass


class WindowError(SearchError):
    """An output does not flip inside the search window."""


def bisect(decide, count, low_mv, high_mv, steps):
    """Input difference v(SA_P) - v(SA_N) in mV at which each of count outputs flips from 0 to 1."""
    if count < 1 or steps < 0 or not low_mv < high_mv:
        raise SearchError(f"bad search window: count {count}, {low_mv} to {high_mv} mV, {steps} steps")

    def ask(differences):
        answer = decide(list(differences))
        if not isinstance(answer, (list, tuple)) or len(answer) != count or not all(isinstance(bit, bool) for bit in answer):
            raise SearchError(f"decide gave {answer!r} for {count} differences")
        return answer

    # check both ends of the window
    if any(ask([low_mv] * count)):
        raise WindowError(f"an output is already 1 at {low_mv} mV")
    if not all(ask([high_mv] * count)):
        raise WindowError(f"an output is still 0 at {high_mv} mV")

    # halve every window at once
    lows, highs = [low_mv] * count, [high_mv] * count
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, bit in enumerate(ask(middles)):
            if bit:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [(low + high) / 2 for low, high in zip(lows, highs)]


def trim_bits(code):
    """TRIM levels (magnitude bits 0 to 4, then sign) of one slice for a signed code."""
    if not isinstance(code, int) or abs(code) > CODE_LIMIT:
        raise SearchError(f"trim code {code!r} is outside -31..31")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(code < 0)]


def kit_cells():
    """The kit's standard-cell netlist, for the drivers and loads of a strobe."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SearchError(f"{path} does not exist")
    return path


def strobe_deck(differences_mv, codes, header, netlist):
    """One strobe of sense_core behind the colmux, each slice with its own input difference and trim code."""
    if len(differences_mv) != SLICES or len(codes) != SLICES:
        raise SearchError("a strobe takes four differences and four codes")
    levels = [level for code in codes for level in trim_bits(code)]
    lines = ["* sense_core strobe", f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", Path(netlist).read_text()):
        lines.append(f'.include "{kit_cells()}"')
    lines.append("")

    # supplies
    lines += ["VDD vdd 0 {vdd}", "VSTIM vstim 0 {vdd}", ""]

    # input differences, set on the selected bitlines through a source impedance
    for slice_ in range(SLICES):
        half = differences_mv[slice_] / 2000
        lines.append(f"VP{slice_} sp{slice_} 0 {{vdd+{half:.9f}}}")
        lines.append(f"VN{slice_} sn{slice_} 0 {{vdd-{half:.9f}}}")
    for column in range(16):
        slice_, select = divmod(column, 4)
        pos, neg = (f"sp{slice_}", f"sn{slice_}") if select == 0 else ("vstim", "vstim")
        lines.append(f"RB{column} {pos} bl{column} 10k")
        lines.append(f"RBB{column} {neg} blb{column} 10k")
        lines.append(f"CB{column} bl{column} 0 8f")
        lines.append(f"CBB{column} blb{column} 0 8f")
    lines.append("")

    # static inputs through kit buffers (the colmux address, data and write enable share one at 0)
    statics = {f"trim{index}": level for index, level in enumerate(levels)}
    statics |= {"low": 0, "pch_n": 1}
    for name, level in statics.items():
        lines.append(f"XB{name} {name} {name}_in vstim 0 sg13g2_buf_1")
        lines.append(f"V{name} {name}_in 0 {'{vdd}' if level else '0'}")

    # SAE rises at 0.15 ns with a 100 ps edge
    lines += ["XBsae sae sae_in vstim 0 sg13g2_buf_4", "Vsae sae_in 0 pwl(0 0 0.15n 0 0.25n {vdd})", ""]

    # blocks and the control inputs that SO drives
    bitlines = " ".join(f"bl{column}" for column in range(16)) + " " + " ".join(f"blb{column}" for column in range(16))
    lines.append("Xmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 " + bitlines
                 + " low low low low low low low low sae pch_n vdd 0 colmux")
    lines.append("Xcore so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 sae "
                 + " ".join(f"trim{index}" for index in range(24)) + " vdd 0 sense_core")
    for slice_ in range(SLICES):
        lines.append(f"XL{slice_} load{slice_} so{slice_} vdd 0 sg13g2_inv_1")
        lines.append(f"CW{slice_} so{slice_} 0 4f $ wire estimate, 20 um")
    lines.append("")

    # start the SR latches at 0 so that a missing decision shows
    lines.append(".ic " + " ".join(f"v(xcore.x{slice_}.qb)={supply_of(header)} v(xcore.x{slice_}.q)=0" for slice_ in range(SLICES)))

    lines += [".end", ""]
    return "\n".join(lines)


def parse_decisions(text, supply):
    """Output bits of the four slices from an ngspice log; a missing, undecided or inconsistent output raises."""
    found = dict(re.findall(rf"(?m)^\s*(\w+_v)\s*=\s*({NUMBER})", text))
    values = {name.lower(): float(value) for name, value in found.items()}
    decisions = []
    for slice_ in range(SLICES):
        output, positive, negative = (values.get(f"{node}{slice_}_v") for node in ("so", "outp", "outn"))
        if output is None or positive is None or negative is None:
            raise SearchError(f"slice {slice_}: no output in the simulation log")
        latch = positive - negative
        if abs(latch) < 0.5 * supply or min(output, supply - output) > 0.2 * supply:
            raise SearchError(f"slice {slice_}: undecided (SO {output:.3f} V, latch {latch:.3f} V)")
        if (output > supply / 2) != (latch > 0):
            raise SearchError(f"slice {slice_}: SO {output:.3f} V disagrees with the latch {latch:.3f} V")
        decisions.append(output > supply / 2)
    return decisions


def supply_of(header):
    """The value of the parameter vdd in a header file."""
    if not Path(header).is_file():
        raise SearchError(f"{header} does not exist")
    found = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})", Path(header).read_text())
    if not found:
        raise SearchError(f"{header} sets no vdd")
    return float(found[-1])


def spice_environment(folder):
    """The environment for ngspice; outside signoff the kit's start-up file is copied beside the deck."""
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    if "SPICE_USERINIT_DIR" not in environment and not (Path(folder) / ".spiceinit").is_file():
        start = Path(environment.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not start.is_file():
            raise SearchError(f"{start} does not exist")
        shutil.copy(start, Path(folder) / ".spiceinit")
    return environment


class Strobes:
    """One ngspice process in pipe mode that holds the circuit, so the models and the mismatch draw are loaded once."""

    TROUBLE = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|no such vector|cannot|not found|unknown).*$")

    def __init__(self, header, netlist, folder, codes=(0, 0, 0, 0), name="strobe"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.supply = supply_of(header)
        self.codes = list(codes)
        self.count = 0
        deck = self.folder / f"{name}.sp"
        deck.write_text(strobe_deck([0.0] * SLICES, self.codes, Path(header).resolve(), Path(netlist).resolve()))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=spice_environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set num_threads=1", f"source {deck.name}"])

    def command(self, lines):
        """Send control lines and return what ngspice wrote; any error raises."""
        self.count += 1
        marker = f"SENSE_DONE_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
        self.process.stdin.flush()
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SearchError(f"ngspice stopped; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        self.log.flush()
        text = "".join(text)
        if trouble := self.TROUBLE.search(text):
            raise SearchError(f"ngspice: {trouble[0].strip()}; see {self.log.name}")
        return text

    def set_codes(self, codes):
        levels = [level for code in codes for level in trim_bits(code)]
        self.command([f"alter vtrim{index} dc={self.supply * level:.6f}" for index, level in enumerate(levels)])
        self.codes = list(codes)

    def decide(self, differences_mv):
        if len(differences_mv) != SLICES:
            raise SearchError("a strobe takes four differences")
        lines = []
        for slice_, difference in enumerate(differences_mv):
            lines.append(f"alter vp{slice_} dc={self.supply + difference / 2000:.9f}")
            lines.append(f"alter vn{slice_} dc={self.supply - difference / 2000:.9f}")
        lines.append(f"tran 10p {STROBE_END}")
        for slice_ in range(SLICES):
            for node, path in (("so", f"so{slice_}"), ("outp", f"xcore.x{slice_}.outp"), ("outn", f"xcore.x{slice_}.outn")):
                lines.append(f"meas tran {node}{slice_}_v find v({path}) at={READ_AT}")
        lines.append("destroy all")
        return parse_decisions(self.command(lines), self.supply)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def measure_offsets(codes, header, netlist, folder, low_mv=-80.3, high_mv=79.7, steps=12, strobes=None, log=print):
    """Offsets in mV of the four slices at four signed codes (negative sets the sign bit).

    The offset is minus the input difference at which the output flips, so a slice
    that reads 1 at zero input has a positive offset, and a positive code raises it.
    low_mv and high_mv bound the input difference at the flip. The window is off
    centre on purpose, since a strobe at exactly zero difference on a matched
    circuit stays metastable. An open Strobes session may be passed in to keep one
    circuit over many calls.
    """
    own = strobes is None
    if own:
        strobes = Strobes(header, netlist, folder, codes)
    try:
        if strobes.codes != list(codes):
            strobes.set_codes(codes)
        calls = []

        def decide(differences):
            calls.append(differences)
            return strobes.decide(differences)

        flips = bisect(decide, SLICES, low_mv, high_mv, steps)
    finally:
        if own:
            strobes.close()
    log(f"codes {list(codes)}: {len(calls)} strobes, offsets " + " ".join(f"{-flip:.3f}" for flip in flips) + " mV")
    return [-flip for flip in flips]


def environment_paths():
    """Header, netlist and folder that signoff gives a command bench; a missing one raises."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SearchError(f"{', '.join(missing)} not set")
    paths = [Path(os.environ[name]) for name in names]
    for path in paths[:2]:
        if not path.is_file():
            raise SearchError(f"{path} does not exist")
    return paths
