"""Untrimmed offset of the sense amplifiers"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_offset import SLICES, SearchError, environment_paths, measure_offsets

WINDOW_MV = (-60.3, 59.7)
STEPS = 10


def main():
    header, netlist, folder = environment_paths()
    print(f"offset search at code 0 in {folder}", flush=True)
    offsets = measure_offsets([0] * SLICES, header, netlist, folder, *WINDOW_MV, STEPS,
                              log=lambda text: print(text, flush=True))
    print(f"offset_mv = {offsets[0]:.4f}")
    for slice_ in range(1, SLICES):
        print(f"offset{slice_}_mv = {offsets[slice_]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SearchError as error:
        print(f"offset failed: {error}", file=sys.stderr)
        sys.exit(1)
