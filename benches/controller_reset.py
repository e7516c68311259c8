#!/usr/bin/env python3
"""Trim controller reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "benches" / "controller" / "trim_ctrl_reset_tb.sv"]
TOP = "trim_ctrl_reset_tb"
OUTPUT_BITS = 27
# Eight rounds of reset, each checked at about 100 clock edges at least
LEAST_CHECKS = 100


class ResetLogError(Exception):
    pass


def log(message):
    print(f"controller_reset: {message}", file=sys.stderr, flush=True)


def unknown_outputs(text):
    """Output bits seen unknown after reset, from the testbench's log: the names of its 'unknown'
    lines, which must agree with the count on its closing line."""
    names = re.findall(r"(?m)^reset_tb: unknown (\S+) = [xzXZ] at ", text)
    closing = re.findall(r"(?m)^reset_tb: done, (\d+) checks, (\d+) unknown output bits$", text)
    if len(closing) != 1:
        raise ResetLogError(f"the log has {len(closing)} closing lines, not one")
    checks, count = (int(value) for value in closing[0])
    if checks < LEAST_CHECKS:
        raise ResetLogError(f"only {checks} checks of the outputs, fewer than {LEAST_CHECKS}")
    if len(names) != count or len(set(names)) != count or count > OUTPUT_BITS:
        raise ResetLogError(f"{len(names)} unknown lines against {count} unknown output bits on the closing line")
    return names


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("controller_reset: SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "trim_ctrl_reset.vvp"

    # Build and run
    log(f"building {TOP}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program), *map(str, SOURCES)],
                   check=True, cwd=folder)
    log("running")
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        log(line)
    if run.returncode != 0:
        raise SystemExit(f"controller_reset: vvp exited with {run.returncode}: {run.stderr.strip()}")

    # Count the unknown output bits
    try:
        names = unknown_outputs(run.stdout)
    except ResetLogError as error:
        raise SystemExit(f"controller_reset: {error}") from error
    log(f"output bits unknown after reset: {', '.join(names) if names else 'none'}")
    print(f"unknown_outputs = {len(names)}", flush=True)


if __name__ == "__main__":
    main()
