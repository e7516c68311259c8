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
    for offset in offsets:
        print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SearchError as error:
        print(f"offset failed: {error}", file=sys.stderr)
        sys.exit(1)
