#!/usr/bin/env python3
"""Untrimmed offset sigma over every slice of a sign-off run's mismatch samples.

The offset bench prints the offset of each of the four slices as offset_mv. signoff takes a
statistic over one value a sample, so it leaves the stretch row offset_sigma unmeasured; this
script reads the same command logs and takes the sigma over all of their values, against the
row's limit in the specification's limits file.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from slice_sigma import SigmaError, sigma  # noqa: E402

SLICES = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def row(limits, name="offset_sigma"):
    """The row's figure, limit and sample count from a limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SigmaError(f"can't read {limits}: {error}") from error
    rows = [entry for entry in table.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise SigmaError(f"{limits} has {len(rows)} rows named {name}, needs one")
    entry = rows[0]
    for key in ("figure", "max", "samples"):
        if key not in entry:
            raise SigmaError(f"row {name} in {limits} has no {key}")
    bench, _, figure = entry["figure"].partition(".")
    if not figure:
        raise SigmaError(f"row {name}'s figure {entry['figure']} names no bench")
    return bench, figure, float(entry["max"]), int(entry["samples"])


def values(log, figure, count=SLICES):
    """The values printed as 'figure = number' in one command log; exactly count of them."""
    path = Path(log)
    if not path.is_file():
        raise SigmaError(f"{path} does not exist")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if not re.match(rf"\s*{re.escape(figure)}\s*=", line):
            continue
        parsed = re.fullmatch(rf"\s*{re.escape(figure)}\s*=\s*({NUMBER})\s*", line)
        if not parsed:
            raise SigmaError(f"{path}: can't read '{line.strip()}'")
        found.append(float(parsed[1]))
    if len(found) != count:
        raise SigmaError(f"{path} prints {figure} {len(found)} times, needs {count}")
    return found


def collect(run, bench, figure, samples, corner="tt"):
    """Every value of every sample of the bench, in sample order."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise SigmaError(f"{folder} does not exist: no {bench} run to read")
    numbers = []
    for sample in range(1, samples + 1):
        numbers += values(folder / f"{corner}_sample_{sample}" / "command.log", figure)
    extra = [path.name for path in folder.glob(f"{corner}_sample_*")
             if not path.name.rsplit("_", 1)[1].isdigit() or int(path.name.rsplit("_", 1)[1]) > samples]
    if extra:
        raise SigmaError(f"{folder} holds samples other than the row's 1 to {samples}: {', '.join(sorted(extra))}")
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/arksense")
    parser.add_argument("--limits", default="signoff/arksense.limits.toml")
    args = parser.parse_args(argv)
    bench, figure, limit, samples = row(args.limits)
    numbers = collect(args.run, bench, figure, samples)
    result = sigma(numbers)
    verdict = "met" if result <= limit else "unmet"
    print(f"offset_sigma_mv = {result:.4f}")
    print(f"offset_sigma: {result:.2f} mV over {len(numbers)} values ({samples} samples of {SLICES} slices) "
          f"from {Path(args.run) / 'spec' / bench}, stretch limit {limit:g} mV: {verdict}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SigmaError as error:
        print(f"offset_sigma failed: {error}", file=sys.stderr)
        sys.exit(1)
