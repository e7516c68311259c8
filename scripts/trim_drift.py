#!/usr/bin/env python3
"""Offset of a trim code found at typical, applied at the other corners with the same mismatch draw."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sense_offset import SLICES, SearchError, measure_offsets  # noqa: E402

WINDOW_MV = (-60.3, 59.7)
STEPS = 11


class DriftError(Exception):
    pass


def found_codes(log_text):
    """The four codes that trim_search printed, in slice order."""
    codes = re.findall(r"(?m)^trim_code = (\S+)\s*$", log_text)
    if len(codes) != SLICES:
        raise DriftError(f"{len(codes)} trim codes in the log, not {SLICES}")
    try:
        values = [int(float(code)) for code in codes]
    except ValueError:
        raise DriftError(f"unreadable trim codes {codes}") from None
    if any(abs(value) > 31 or float(code) != value for code, value in zip(codes, values)):
        raise DriftError(f"trim codes {codes} are not whole numbers from -31 to 31")
    return values


def samples(folder, corner):
    """{sample number: run folder} of trim_search at one corner."""
    found = {}
    for path in sorted((folder / "spec" / "trim_search").glob(f"{corner}_sample_*")):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match:
            found[int(match[1])] = path
    if not found:
        raise DriftError(f"no trim_search runs at {corner} in {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/arksense", help="signoff's output folder of a whole run")
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--out", default="build/drift")
    args = parser.parse_args(argv)
    folder, out = Path(args.runs), Path(args.out)
    typical = samples(folder, "tt")
    rows = ["sample,corner,slice,code_at_tt,offset_mv"]
    worst, missing = 0.0, []
    for corner in args.corners.split(","):
        others = samples(folder, corner)
        for sample, run in sorted(typical.items()):
            if sample not in others:
                raise DriftError(f"sample {sample} has no trim_search run at {corner}")
            try:
                codes = found_codes((run / "command.log").read_text())
            except DriftError as error:
                missing.append(f"sample {sample} at {corner}: {error}")
                continue
            place = out / f"{corner}_sample_{sample}"
            place.mkdir(parents=True, exist_ok=True)
            print(f"trim_drift: sample {sample} at {corner} with the codes {codes} found at tt", flush=True)
            offsets = measure_offsets(codes, others[sample] / "header.spice", others[sample] / "cells.spice", place,
                                      *WINDOW_MV, STEPS, log=lambda text: print(text, file=sys.stderr))
            for slice_, (code, offset) in enumerate(zip(codes, offsets)):
                rows.append(f"{sample},{corner},{slice_},{code},{offset:.3f}")
                worst = max(worst, abs(offset))
    out.mkdir(parents=True, exist_ok=True)
    (out / "drift.csv").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    print(f"drift_offset_max_mv = {worst:.3f}")
    for line in missing:
        print(f"trim_drift: not measured, {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriftError, SearchError, OSError) as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        sys.exit(1)
