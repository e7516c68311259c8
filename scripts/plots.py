#!/usr/bin/env python3
"""Datasheet plots from the run folders of a whole sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro_measure  # noqa: E402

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/arksense")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    plot_read(runs, out / "read_tt.png")
    plot_trim(runs, out / "trim_curve.png")
    print(f"plots: wrote {out}/read_tt.png and {out}/trim_curve.png from {runs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, macro_measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
