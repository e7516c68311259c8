"""Spread of each sense-core input's load over the trim code, from the input_load deck's log.

The deck prints load_inp_CODE_ff and load_inn_CODE_ff for codes c0, p31 and m31 (0, +31 and -31).
For each input the spread is (largest - smallest) / smallest over the three codes; the figure is
the larger of the two inputs' spreads, in percent.
"""

import os
import re
import sys
from pathlib import Path

CODES = ("c0", "p31", "m31")
SIDES = ("inp", "inn")
LINE = re.compile(r"^\s*(load_in[pn]_(?:c0|p31|m31)_ff)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def loads(log_text):
    """{(side, code): fF} from the printed lines; every one must be there once, as a positive number."""
    found = {}
    for line in log_text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"unreadable value {text!r} for {name}") from None
        if not value > 0:
            raise MeasureError(f"{name} = {value} is not a positive load")
        side, code = name.split("_")[1], name.split("_")[2]
        if (side, code) in found:
            raise MeasureError(f"{name} printed twice")
        found[(side, code)] = value
    missing = [f"load_{side}_{code}_ff" for side in SIDES for code in CODES if (side, code) not in found]
    if missing:
        raise MeasureError("the log has no " + ", ".join(missing))
    return found


def spread_pct(found):
    """The larger over both inputs of (max - min) / min over the codes, in percent."""
    worst = 0.0
    for side in SIDES:
        values = [found[(side, code)] for code in CODES]
        worst = max(worst, (max(values) - min(values)) / min(values) * 100.0)
    return worst


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no {log}")
    print(f"load_spread_pct = {spread_pct(loads(log.read_text())):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"input_load: {error}", file=sys.stderr)
        sys.exit(1)
