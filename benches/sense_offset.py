"""Sense amplifier offset search"""

import os
import re
import shutil
import subprocess
from pathlib import Path

SLICES = 4
CODE_LIMIT = 31

# Strobe timing at 100 MHz, in ns from the start of each cycle. The slice-input precharge is
# released half a nanosecond before SAE, as the macro's clock and dummy wordline release it.
PERIOD_NS = 10.0
RELEASE_NS = -0.5
SAE_NS = 0.15
SAE_HIGH_NS = 4.9
PRECHARGE_NS = 5.3
# The decision is read late in SAE's high phase, since a strobe near the flip resolves slowly;
# the speed of a decision is the read bench's to judge.
READ_NS = 4.5
PAUSE_NS = 6.0
# The transient runs on from strobe to strobe; its stop time bounds the strobes of one session.
STROBE_LIMIT = 4000
# A session's first search maps its window with this gain, below the 0.73 to 0.75 of the schematic and the
# 0.56 to 0.58 of the drawn core at tt, ss and ff, so the window errs wide; a window that still misses is
# searched again after a calibration.
GAIN_GUESS = 0.48
# The decision resolves a fraction of a millivolt on nodes near the supply, where Newton's default
# relative tolerance of 1e-3 leaves about a millivolt: at 1e-3 the offsets moved by up to 2 mV,
# at 1e-4 they agree with 3e-5 and with a 0.1 ns step to 0.12 mV.
MAX_STEP = "0.25n"
RELTOL = 1e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SearchError(RuntimeError):
    pass


class WindowError(SearchError):
    """An output does not flip inside the search window."""


def bisect(decide, count, low_mv, high_mv, steps):
    """Input difference in mV at which each of count outputs flips from 0 to 1.

    low_mv and high_mv are one bound for every output, or a list with one bound for each.
    """
    lows = list(low_mv) if isinstance(low_mv, (list, tuple)) else [low_mv] * count
    highs = list(high_mv) if isinstance(high_mv, (list, tuple)) else [high_mv] * count
    if count < 1 or steps < 0 or len(lows) != count or len(highs) != count or not all(low < high for low, high in zip(lows, highs)):
        raise SearchError(f"bad search window: count {count}, {low_mv} to {high_mv} mV, {steps} steps")

    def ask(differences):
        answer = decide(list(differences))
        if not isinstance(answer, (list, tuple)) or len(answer) != count or not all(isinstance(bit, bool) for bit in answer):
            raise SearchError(f"decide gave {answer!r} for {count} differences")
        return answer

    # check both ends of the window
    if any(ask(lows)):
        raise WindowError(f"an output is already 1 at {lows} mV")
    if not all(ask(highs)):
        raise WindowError(f"an output is still 0 at {highs} mV")

    # halve every window at once
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, bit in enumerate(ask(middles)):
            if bit:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [(low + high) / 2 for low, high in zip(lows, highs)]


def line_fit(points):
    """Gain and intercept of y = gain x + intercept through (x, y) points, by least squares."""
    if len(points) < 3:
        raise SearchError(f"{len(points)} points are too few for a line")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise SearchError("the points share one x, so no line fits")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return gain, mean_y - gain * mean_x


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
    statics |= {"low": 0}
    for name, level in statics.items():
        lines.append(f"XB{name} {name} {name}_in vstim 0 sg13g2_buf_1")
        lines.append(f"V{name} {name}_in 0 {'{vdd}' if level else '0'}")

    # precharge and SAE of every cycle, 100 ps edges, first strobe in the second cycle
    release = PERIOD_NS + RELEASE_NS
    lines.append("XBpch_n pch_n pch_n_in vstim 0 sg13g2_buf_1")
    lines.append(f"Vpch_n pch_n_in 0 pulse(0 {{vdd}} {release:g}n 0.1n 0.1n {PRECHARGE_NS - RELEASE_NS - 0.1:g}n {PERIOD_NS:g}n)")
    lines += ["XBsae sae sae_in vstim 0 sg13g2_buf_4",
              f"Vsae sae_in 0 pulse(0 {{vdd}} {PERIOD_NS + SAE_NS:g}n 0.1n 0.1n {SAE_HIGH_NS:g}n {PERIOD_NS:g}n)", ""]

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
    text = Path(netlist).read_text()
    lines.append(".ic " + " ".join(f"v({inner(text, slice_, 'qb')})={supply_of(header)} v({inner(text, slice_, 'q')})=0"
                                   for slice_ in range(SLICES)))

    lines += [".end", ""]
    return "\n".join(lines)


def inner(netlist_text, slice_, node):
    """Probe name of a slice's inner node: hierarchical on the schematic, flat on an extracted core."""
    body = re.search(r"(?ims)^\.subckt\s+sense_core\b(.*?)^\.ends", netlist_text)
    if not body:
        raise SearchError("the netlist has no sense_core subcircuit")
    flat = f"x{slice_}_{node}"
    if re.search(rf"(?i)(?<![\w.]){flat}(?![\w.])", body[1]):
        return f"xcore.{flat}"
    return f"xcore.x{slice_}.{node}"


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


def run_batch(deck, folder, name):
    """Run one deck in batch mode and return its log; an error, a failed measure or a crash raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=spice_environment(folder),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SearchError(f"{name}: ngspice exited with {done.returncode}; see {name}.log")
    trouble = log_trouble(log)
    if trouble:
        raise SearchError(f"{name}: {trouble}; see {name}.log")
    return log


def log_trouble(log):
    """The first line of an ngspice log that voids the run, or None."""
    # A failed stepping method is followed by the next one; only a failure that ends the run counts.
    kept = re.sub(r"(?im)^warning: (source|gmin|dynamic gmin|true gmin) stepping failed\s*$", "", log)
    # A singular matrix at the first operating point that gmin stepping then resolves is not a failure.
    kept = re.sub(r"(?im)^warning: singular matrix:.*\n\s*note: starting dynamic gmin stepping\s*\n"
                  r"note: dynamic gmin stepping completed\s*$", "", kept)
    trouble = re.search(r"(?im)^.*(\berror\b|failed|aborted|iteration limit|timestep too small|no such vector|not found|singular).*$", kept)
    return trouble[0].strip() if trouble else None


class Strobes:
    """One ngspice process in pipe mode that strobes the circuit at 100 MHz in one transient.

    Each strobe resumes the transient for one cycle, so every decision follows the last one as
    in a read, and the models and the mismatch draw are loaded once.
    """

    TROUBLE = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|no such vector|cannot|not found|unknown).*$")

    def __init__(self, header, netlist, folder, codes=(0, 0, 0, 0), name="strobe"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.supply = supply_of(header)
        self.codes = list(codes)
        self.count = 0
        self.strobes = 0
        self.history = []
        self.records = []
        self.fits = None
        self.sae_ns = None
        text = Path(netlist).read_text()
        self.probes = {(node, slice_): inner(text, slice_, node) for node in ("outp", "outn") for slice_ in range(SLICES)}
        deck = self.folder / f"{name}.sp"
        deck.write_text(strobe_deck([0.0] * SLICES, self.codes, Path(header).resolve(), Path(netlist).resolve()))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=spice_environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        saved = " ".join(f"v(so{slice_}) v(sa_p{slice_}) v(sa_n{slice_})" for slice_ in range(SLICES)) + " v(sae) "
        saved += " ".join(f"v({probe})" for probe in self.probes.values())
        self.command(["set num_threads=1", f"source {deck.name}", f"save {saved}"])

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
        """Decisions of the next strobe; the differences are set while the slices are in reset."""
        if len(differences_mv) != SLICES:
            raise SearchError("a strobe takes four differences")
        if self.strobes >= STROBE_LIMIT:
            raise SearchError(f"more than {STROBE_LIMIT} strobes in one session")
        lines = []
        for slice_, difference in enumerate(differences_mv):
            lines.append(f"alter vp{slice_} dc={self.supply + difference / 2000:.9f}")
            lines.append(f"alter vn{slice_} dc={self.supply - difference / 2000:.9f}")

        # run to the reset phase after this strobe
        self.strobes += 1
        cycle = self.strobes * PERIOD_NS
        lines += ["delete all", f"stop when time > {cycle + PAUSE_NS:g}n"]
        if self.strobes == 1:
            lines += [f"option reltol={RELTOL:g}", f"tran 20p {(STROBE_LIMIT + 2) * PERIOD_NS:g}n 0 {MAX_STEP}"]
        else:
            lines.append("resume")
        for slice_ in range(SLICES):
            at = f"{cycle + READ_NS:g}n"
            lines.append(f"meas tran so{slice_}_v find v(so{slice_}) at={at}")
            lines.append(f"meas tran outp{slice_}_v find v({self.probes['outp', slice_]}) at={at}")
            lines.append(f"meas tran outn{slice_}_v find v({self.probes['outn', slice_]}) at={at}")
        decisions = parse_decisions(self.command(lines), self.supply)

        # input difference where SAE crosses half the supply, the split that a read reports
        if self.sae_ns is None:
            found = re.search(rf"(?m)^\s*sae_at\s*=\s*({NUMBER})", self.command([f"meas tran sae_at when v(sae)={self.supply / 2:g} cross=1"]))
            if not found:
                raise SearchError(f"SAE did not cross half the supply in the first strobe; see {self.log.name}")
            self.sae_ns = float(found[1]) * 1e9 - PERIOD_NS
        at = f"{cycle + self.sae_ns:.6f}n"
        lines = [f"meas tran {side}{slice_}_v find v(sa_{side}{slice_}) at={at}" for slice_ in range(SLICES) for side in "pn"]
        text = self.command(lines)
        inputs = []
        for slice_ in range(SLICES):
            found = [re.search(rf"(?mi)^\s*{side}{slice_}_v\s*=\s*({NUMBER})", text) for side in "pn"]
            if not all(found):
                raise SearchError(f"slice {slice_}: no input difference at SAE; see {self.log.name}")
            inputs.append((float(found[0][1]) - float(found[1][1])) * 1000)
        self.history.append(decisions)
        self.records.append((list(differences_mv), inputs))
        return decisions

    def calibrate(self):
        """Gain and intercept from the applied difference to the input difference at SAE, for each slice."""
        start = len(self.records)
        for applied in (-20.0, 20.0, 0.3):
            self.decide([applied] * SLICES)
        self.fits = self.fit(start)

    def fit(self, start):
        fits = []
        for slice_ in range(SLICES):
            points = [(applied[slice_], inputs[slice_]) for applied, inputs in self.records[start:]]
            gain, intercept = line_fit(points)
            if not 0.05 < gain < 2.0:
                raise SearchError(f"slice {slice_}: input gain {gain:.3f} from the applied difference is implausible")
            fits.append((gain, intercept))
        return fits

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


def measure_offsets(codes, header, netlist, folder, low_mv=-80.3, high_mv=79.7, steps=12, strobes=None, log=print, history=None):
    """Offsets in mV of the four slices at four signed codes (negative sets the sign bit).

    The offset is minus the input difference at SAE at which the output flips, so a slice
    that reads 1 at zero input has a positive offset, and a positive code raises it.
    low_mv and high_mv bound that input difference. The applied difference reaches the
    inputs with a gain below one, since the inputs settle through the bitlines only after
    the precharge is released, so the search runs on the applied difference and each
    strobe records the input difference at SAE; a line fitted through those points gives
    the flip in input terms. The window is off centre on purpose, since a strobe at exactly
    zero difference on a matched circuit stays metastable. An open Strobes session may be
    passed in to keep one circuit over many calls. With history True or False, every
    strobe of the search follows a strobe at the window's top or bottom, which every
    slice decides as 1 or 0, so the offset after a decided 1 or 0 is found.
    """
    own = strobes is None
    if own:
        strobes = Strobes(header, netlist, folder, codes)
    try:
        if strobes.codes != list(codes):
            strobes.set_codes(codes)
        guessed = strobes.fits is None
        fits = [(GAIN_GUESS, 0.0)] * SLICES if guessed else strobes.fits
        try:
            start, flips = search(strobes, fits, low_mv, high_mv, steps, history)
        except WindowError:
            if not guessed:
                raise
            strobes.calibrate()
            start, flips = search(strobes, strobes.fits, low_mv, high_mv, steps, history)
        strobes.fits = strobes.fit(start)
    finally:
        if own:
            strobes.close()
    offsets = [-(gain * flip + intercept) for flip, (gain, intercept) in zip(flips, strobes.fits)]
    gains = " ".join(f"{gain:.3f}" for gain, _ in strobes.fits)
    after = "" if history is None else f" after a {int(history)}"
    log(f"codes {list(codes)}{after}: {len(strobes.records) - start} strobes, input gains {gains}, offsets "
        + " ".join(f"{offset:.3f}" for offset in offsets) + " mV")
    return offsets


def search(strobes, fits, low_mv, high_mv, steps, history):
    """First record of the search and the applied differences at the flips, in a window mapped by fits."""
    start = len(strobes.records)
    lows = [(low_mv - intercept) / gain for gain, intercept in fits]
    highs = [(high_mv - intercept) / gain for gain, intercept in fits]
    decide = strobes.decide
    if history is not None:
        def decide(differences):
            previous = strobes.decide(highs if history else lows)
            if previous != [history] * SLICES:
                raise SearchError(f"the strobe before the search strobe decided {previous}, not all {history}")
            return strobes.decide(differences)
    return start, bisect(decide, SLICES, lows, highs, steps)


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
