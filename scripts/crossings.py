#!/usr/bin/env python3
"""Block bench figures at the crossings, written into doc/crossings.md."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)$")
CORNER = re.compile(r"^\s*(\w+)\)\s+section=mos_(\w+); vdd=([0-9.]+); temp=(-?[0-9]+)(?:; passives=(\w+))?\s*;;")

# Limits at the crossings, taken from the architecture's block and access budgets. A delay is
# held to its slow-corner budget, because every crossing lies between the slow and fast corners.
BUDGETS = {
    "array_read": {
        "read_bl_ua": (5, 40, "array read current, at least 5 uA at ss and at most 40 uA at ff"),
        "read_blb_ua": (5, 40, "array read current, at least 5 uA at ss and at most 40 uA at ff"),
    },
    "decoder_delay": {
        "ckr_to_wl0_ns": (None, 0.60, "CKI to wordline, 0.60 ns at ss"),
        "ckr_to_wl15_ns": (None, 0.60, "CKI to wordline, 0.60 ns at ss"),
        "idle_wl1_mv": (None, 100, "an idle wordline stays below 0.1 VDD"),
        "idle_wl4_mv": (None, 100, "an idle wordline stays below 0.1 VDD"),
        "idle_wl14_mv": (None, 100, "an idle wordline stays below 0.1 VDD"),
    },
    "colmux_path": {
        "write_ns": (None, 1.0, "a write flips a cell within 1 ns at ss"),
        "wrong_reads": (None, 0, "every read through the mux right"),
        "wrong_writes": (None, 0, "every write through the drivers right"),
    },
    "timing_replica": {
        "wordline_to_sae_ns": (None, 0.55, "wordline to SAE, 0.55 ns at ss"),
        "sae_write_peak_mv": (None, 100, "SAE suppressed in a write"),
        "wloff_write_peak_mv": (None, 100, "WLOFF held off in a write"),
    },
    "sense_strobe": {
        "wrong_decisions": (None, 0, "every decision right at codes 0, +31 and -31"),
        "decide_ns": (None, 0.35, "SAE to sense amplifier decision, 0.35 ns at ss"),
    },
    "control_clock": {
        "clk_to_ckr_ns": (None, 0.20, "CLK to CKI, 0.20 ns at ss"),
        "so_to_q_rise_ns": (None, 0.35, "SR latch and Q driver together, 0.35 ns at ss"),
        "so_to_q_fall_ns": (None, 0.35, "SR latch and Q driver together, 0.35 ns at ss"),
        "wrong_latches": (None, 0, "every input latch holds and captures"),
        "trim_ckr_peak_mv": (None, 100, "CKR stays low in a trim strobe"),
        "trim_pch_peak_mv": (None, 100, "PCH_N stays low in a trim strobe"),
    },
}

NOTES = {
    "control_clock": "clk_to_ckr_ns runs from CLK at the pin to CKR, the row path's copy of CKI.",
    "sense_strobe": "The strobes carry only 1 to 3 mV at the slice inputs, where a read brings about 100 mV, "
                    "so decide_ns and output_ns are the slow end of the decision time.",
    "timing_replica": "wordline_to_sae_ns runs from the dummy wordline, the timing block's copy of the row path, "
                      "to SAE.",
}


class CrossingError(Exception):
    pass


def corner_table(script):
    """{corner: (process, vdd, temp, passives)} from the block runner's corner list."""
    corners = {}
    for line in Path(script).read_text().splitlines():
        match = CORNER.match(line)
        if match:
            name, process, vdd, temp, passives = match.groups()
            corners[name] = (process, float(vdd), int(temp), passives or "typical")
    if not corners:
        raise CrossingError(f"no corners found in {script}")
    return corners


def read_run(path):
    """(figures, failure) of one run_block output; failure is '' for a run that passed."""
    if not path.is_file():
        raise CrossingError(f"no output {path}; run make crossings first")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"exit \d+", lines[-1]):
        raise CrossingError(f"{path} has no exit status on its last line")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if lines[-1] != "exit 0":
        reasons = [line for line in lines[:-1] if not FIGURE.match(line) and not line.startswith("run_block: ")]
        return figures, (reasons[0].strip() if reasons else lines[-2].strip())[:120]
    if not figures:
        raise CrossingError(f"{path} passed with no figures")
    return figures, ""


def judge(value, budget):
    low, high, _ = budget
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(budget):
    low, high, _ = budget
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else ""


def report(decks, corners, table, logs, today, commit, dirty):
    lines = ["# Block benches at the crossings", "",
             f"This file is generated by `scripts/crossings.py` from the logs of `make crossings`, run on {today} "
             f"at commit {commit or 'unknown'}"
             + (f" with uncommitted changes in {', '.join(f'`{name}`' for name in dirty)}" if dirty else "")
             + ". Edit the script or the decks, never this file.", "",
             "Each block's shortest deck in `benches/blocks` runs once at the corners below, which cross the "
             "specification's supply and temperature ranges and set the kit's resistors and MIM capacitors against "
             "the transistors. Every figure comes from ngspice on the schematic netlists in `spice/` with their "
             "estimated wire loads. None comes from an extracted layout or the model. The design's only kit resistor "
             "is the rppd of the sense core's tail bias, so tt_wcs and tt_bcs move the tail current and nothing else.", "",
             "| Corner | Transistors | VDD (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        process, vdd, temp, passives = table[corner]
        lines.append(f"| {corner} | {process} | {vdd:.2f} | {temp} | {passives} |")
    lines += ["", "A delay is held to its slow-corner budget at every crossing. A figure outside its limit is marked "
              "**over**, and a run that stopped is marked failed with its first error.", ""]

    misses = []
    for deck in decks:
        budgets = BUDGETS.get(deck, {})
        runs = {corner: read_run(logs / f"{deck}_{corner}.out") for corner in corners}
        names = []
        for figures, _ in runs.values():
            names += [name for name in figures if name not in names]
        lines += [f"## {deck}", ""]
        if deck in NOTES:
            lines += [NOTES[deck], ""]
        lines += ["| Figure | Limit | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for name in names:
            budget = budgets.get(name)
            cells = []
            for corner in corners:
                figures, failure = runs[corner]
                if name not in figures:
                    cells.append("failed" if failure else "none")
                    continue
                value = figures[name]
                text = f"{value:.4g}"
                if budget and not judge(value, budget):
                    text = f"**{text} over**"
                    misses.append(f"{deck} at {corner}: {name} = {value:.4g}, limit {limit_text(budget)} ({budget[2]})")
                cells.append(text)
            lines.append(f"| {name} | {limit_text(budget) if budget else ''} | " + " | ".join(cells) + " |")
        for name, budget in budgets.items():
            if name not in names:
                raise CrossingError(f"{deck} never printed {name}, which has a budget")
        for corner, (figures, failure) in runs.items():
            if failure:
                misses.append(f"{deck} at {corner}: the run failed ({failure})")
            for name in budgets:
                if not failure and name not in figures:
                    raise CrossingError(f"{deck} at {corner} passed without printing {name}")
        lines.append("")

    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every block works and meets its budget at every crossing."]
    lines.append("")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss_hot ff_low sf fs tt_wcs tt_bcs")
    parser.add_argument("--decks", default=str(ROOT / "benches" / "blocks"))
    parser.add_argument("--logs", default=str(ROOT / "build" / "blocks"))
    parser.add_argument("--runner", default=str(ROOT / "scripts" / "run_block.sh"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args(argv)

    table = corner_table(args.runner)
    corners = args.corners.split()
    unknown = [corner for corner in corners if corner not in table]
    if unknown:
        raise CrossingError(f"corners {unknown} are not in {args.runner}")
    decks = sorted(path.stem for path in Path(args.decks).glob("*.sp"))
    if not decks:
        raise CrossingError(f"no decks in {args.decks}")

    print(f"crossings: {len(decks)} decks at {', '.join(corners)}")
    today = datetime.date.today().isoformat()
    status = git("status", "--porcelain", "--", "benches/blocks", "spice", "scripts/run_block.sh")
    dirty = sorted(line[3:] for line in status.splitlines() if len(line) > 3)
    text, misses = report(decks, corners, table, Path(args.logs), today, git("rev-parse", "--short", "HEAD").strip(), dirty)
    Path(args.out).write_text(text)
    print(f"crossings: wrote {args.out} with {len(misses)} misses")
    for miss in misses:
        print(f"crossings: {miss}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
