#!/usr/bin/env python3
"""Datasheet plots from the run folders of a whole sign-off run."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_measure  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402

CORNERS = ("ss", "tt", "ff")
SLICES = 4
FIGURE = r"(?m)^\s*{name}\s*=\s*(\S+)\s*$"

# the sweep lines of benches/sense_offset.py; lines of a code "after a 1" or "after a 0" are memory strobes, not the sweep
OFFSETS = re.compile(r"(?m)^codes \[([-\d, ]+)\]: \d+ strobes, input gains [\d. ]+, offsets ([-\d. ]+) mV$")


class PlotError(Exception):
    pass


def trim_curve(log_text):
    """{code: offset in mV} of slice 0 to 3 from a trim sweep's log; the first value found for a code stands."""
    curve = {}
    for codes, offsets in OFFSETS.findall(log_text):
        for code, offset in zip(codes.split(","), offsets.split()):
            curve.setdefault(int(code), float(offset))
    if len(curve) != 63:
        raise PlotError(f"the trim log holds {len(curve)} of the 63 codes")
    return curve


def plot_trim(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in ("ss", "tt", "ff"):
        log = runs / "spec" / "trim" / corner / "command.log"
        if not log.is_file():
            raise PlotError(f"no trim run at {corner} in {runs}")
        curve = trim_curve(log.read_text())
        codes = sorted(curve)
        axes.plot(codes, [curve[code] for code in codes], marker=".", markersize=3, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Sense offset against trim code, schematic")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_read(runs, out):
    folder = runs / "spec" / "read" / "tt"
    waves = macro_measure.load_waves(folder / "read.dat")
    time = waves["time"] * 1e9
    keep = (time > 11.5) & (time < 16.0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    wordline = max((waves[f"v(xdut.wl{row})"] for row in range(16)), key=lambda wave: wave[keep].max())
    for name, label in (("v(clk)", "CLK"), ("v(xdut.sae)", "SAE"), ("v(q0)", "Q0")):
        top.plot(time[keep], waves[name][keep], label=label)
    top.plot(time[keep], wordline[keep], label="WL15")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title("Read of row 15 at tt, schematic")
    bottom.plot(time[keep], waves["v(xdut.sa_p0)"][keep], label="SA_P0")
    bottom.plot(time[keep], waves["v(xdut.sa_n0)"][keep], label="SA_N0")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="lower left", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def figure_values(text, name):
    """Every value of a 'name = number' line in a bench's log; none, or one that is not a number, raises."""
    values = []
    for word in re.findall(FIGURE.format(name=re.escape(name)), text):
        try:
            values.append(float(word))
        except ValueError:
            raise PlotError(f"{name} = {word} is not a number") from None
    if not values:
        raise PlotError(f"no {name} in the log")
    return values


def sample_logs(runs, bench, corner):
    """The command logs of a bench's samples at one corner, in sample order; none raises."""
    folders = sorted((runs / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no {bench} samples at {corner} in {runs}")
    return [(folder / "command.log").read_text() for folder in folders]


def untrimmed_offsets(logs):
    """Every slice's offset at code 0 from the offset bench's sample logs, four a sample."""
    offsets = []
    for text in logs:
        values = figure_values(text, "offset_mv")
        if len(values) != SLICES:
            raise PlotError(f"{len(values)} offsets in a sample, not {SLICES}")
        offsets += values
    return offsets


def trimmed_offsets(logs):
    """Each slice's offset at its found code from trim_search's logs, the worse of after a 1 and after a 0, signed."""
    offsets = []
    for text in logs:
        ones, zeros = figure_values(text, "offset_after_one_mv"), figure_values(text, "offset_after_zero_mv")
        if len(ones) != len(zeros):
            raise PlotError(f"{len(ones)} offsets after a 1 but {len(zeros)} after a 0")
        offsets += [one if abs(one) >= abs(zero) else zero for one, zero in zip(ones, zeros)]
    return offsets


def plot_offsets(runs, out):
    before = untrimmed_offsets(sample_logs(runs, "offset", "tt"))
    after = {corner: trimmed_offsets(sample_logs(runs, "trim_search", corner)) for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=110)
    left.hist(before, bins=16, color="tab:gray")
    left.set_title(f"Before trim, tt, {len(before)} slices", fontsize=9)
    left.set_xlabel("offset (mV)")
    left.set_ylabel("slices")
    right.hist([after[corner] for corner in CORNERS], bins=12, label=list(CORNERS))
    right.set_title("After trim, code found at the corner", fontsize=9)
    right.set_xlabel("offset (mV)")
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_codes():
    """The trim code of each measured read of the read bench, in order."""
    return [cycle["code"] for cycle in gen_benches.read_schedule().cycles if cycle["kind"] == "read" and cycle["measured"]]


def splits_by_code(figures, codes):
    """{code: [split in mV]} from the read bench's figures, four splits a measured read in read order."""
    splits = [value for name, value in figures if name == "split_mv"]
    if len(splits) != 4 * len(codes):
        raise PlotError(f"{len(splits)} splits for {len(codes)} measured reads")
    grouped = {}
    for index, code in enumerate(codes):
        grouped.setdefault(code, []).extend(splits[4 * index:4 * index + 4])
    return grouped


def supply(deck_text):
    """The supply of a run's deck, from the first '.param vdd=' line, which is signoff's corner header."""
    match = re.search(r"(?m)^\.param vdd=(\S+)$", deck_text)
    if not match:
        raise PlotError("the run's deck sets no vdd")
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"vdd={match.group(1)} is not a number") from None


def plot_splits(runs, out):
    plan = json.loads((ROOT / "benches" / "read.json").read_text())
    codes = read_codes()
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for position, corner in enumerate(CORNERS):
        folder = runs / "spec" / "read" / corner
        vdd = supply((folder / "run.sp").read_text())
        grouped = splits_by_code(macro_measure.read_figures(macro_measure.load_waves(folder / "read.dat"), vdd, plan), codes)
        for offset, code in zip((-0.2, 0.0, 0.2), (-31, 0, 31)):
            values = grouped.get(code, [])
            axes.plot([position + offset] * len(values), values, "o", markersize=4, color={-31: "tab:blue", 0: "tab:gray", 31: "tab:red"}[code],
                      label=f"code {code:+d}" if position == 0 else None)
    axes.axhspan(60, 180, color="tab:green", alpha=0.08, label="row, 60 to 180 mV")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("split at SAE (mV)")
    axes.set_title("Bitline split of every read and slice, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/arksense")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    plot_read(runs, out / "read_tt.png")
    plot_trim(runs, out / "trim_curve.png")
    plot_offsets(runs, out / "offset_histogram.png")
    plot_splits(runs, out / "split_corners.png")
    print(f"plots: wrote read_tt.png, trim_curve.png, offset_histogram.png and split_corners.png in {out} from {runs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, macro_measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
