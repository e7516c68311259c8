#!/usr/bin/env python3
"""Untrimmed offset sigma of a candidate sense core over fixed-seed mismatch samples."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sense_offset import SLICES, SearchError, measure_offsets  # noqa: E402

WINDOW_MV = (-60.3, 59.7)
STEPS = 10
CORNERS = {"tt": ("mos_tt_mismatch", 1.20, 27)}


class SigmaError(Exception):
    pass


def inline(path, seen=()):
    """A netlist's text with every .include of it written out in place, relative to its own folder."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SigmaError(f"{path} does not exist")
    if path in seen:
        raise SigmaError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if found:
            lines.append(inline(path.parent / found[1], (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def header(seed, corner="tt"):
    """Models with mismatch, seed, temperature and supply of one sample."""
    if corner not in CORNERS:
        raise SigmaError(f"no mismatch corner {corner}")
    if not isinstance(seed, int) or seed < 1:
        raise SigmaError(f"seed {seed!r} is not a positive whole number")
    section, supply, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
    if not (models / "cornerMOSlv.lib").is_file():
        raise SigmaError(f"no cornerMOSlv.lib under {models}")
    return "\n".join([f"* {corner} sample {seed}", f".lib {models}/cornerMOSlv.lib {section}",
                      f".option seed={seed} method=gear", f".temp {temp}", f".param vdd={supply:.2f}", ""])


def sigma(values):
    """Standard deviation about the mean, with n - 1 in the divisor."""
    numbers = [float(value) for value in values]
    if len(numbers) < 2 or not all(math.isfinite(value) for value in numbers):
        raise SigmaError(f"{len(numbers)} values, or one that is not finite, give no sigma")
    mean = sum(numbers) / len(numbers)
    return math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))


def sample(seed, netlist, out):
    """The four slices' offsets in mV at code 0 for one seed."""
    folder = out / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed))
    offsets = measure_offsets([0] * SLICES, folder / "header.spice", netlist, folder, *WINDOW_MV, STEPS, log=lambda text: None)
    print(f"sample {seed}: " + " ".join(f"{offset:.3f}" for offset in offsets) + " mV", flush=True)
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate", help="file with the candidate's sense_core, such as benches/blocks/slices/first.spice")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/slice_sigma")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve() / Path(args.candidate).stem
    out.mkdir(parents=True, exist_ok=True)
    text = inline(ROOT / "spice/colmux.spice") + "\n" + inline(args.candidate) + "\n"
    if not re.search(r"(?im)^\.subckt\s+sense_core\s", text):
        raise SigmaError(f"{args.candidate} defines no sense_core")
    netlist = out / "netlist.spice"
    netlist.write_text(text)
    print(f"slice_sigma: {args.samples} samples of {args.candidate} at tt in {out}", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: sample(seed, netlist, out), range(1, args.samples + 1)))
    values = [value for offsets in results for value in offsets]
    for value in values:
        print(f"offset_mv = {value:.4f}")
    print(f"offset_sigma_mv = {sigma(values):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SigmaError, SearchError) as error:
        print(f"slice_sigma failed: {error}", file=sys.stderr)
        sys.exit(1)
