"""Trim codes expected from a slice's offsets"""

import math
import xml.etree.ElementTree as ElementTree

SLICES = 4
CODE_LIMIT = 31
MAGNITUDE_BITS = 5
SIGN_BIT = 1 << MAGNITUDE_BITS
STROBES = 7
MAJORITY = 4
# A majority of seven strobes goes the wrong way about once in 1e10 decisions 3 sigma from its threshold
NOISE_SIGMAS = 3.0


class CodeError(Exception):
    pass


# Codes

def signed_value(field):
    """The signed code of a 6-bit field {sign, magnitude}; sign 1 is a negative code."""
    if not 0 <= field < 2 * SIGN_BIT:
        raise CodeError(f"code field {field} is not 6 bits")
    magnitude = field & (SIGN_BIT - 1)
    return -magnitude if field & SIGN_BIT else magnitude


def field_text(field):
    """A field as the model reads it, with the sign kept on a zero magnitude (-0)."""
    magnitude = field & (SIGN_BIT - 1)
    return f"{'-' if field & SIGN_BIT else '+'}{magnitude}"


def slice_fields(word):
    """The four 6-bit fields of the 24-bit code, slice 0 in the low bits."""
    if not 0 <= word < 1 << (6 * SLICES):
        raise CodeError(f"code word {word} is not 24 bits")
    return [word >> (6 * index) & (2 * SIGN_BIT - 1) for index in range(SLICES)]


def offset_line(offset_mv, range_mv=60.0, high_range_mv=None):
    """Offsets at codes -31, 0 and +31 of a slice whose trim moves it by range_mv a side."""
    high = range_mv if high_range_mv is None else high_range_mv
    return (offset_mv - range_mv, offset_mv, offset_mv + high)


def offset_at(line, code):
    """Offset at a signed code on the straight line through codes -31, 0 and +31, as the model takes it."""
    low, zero, high = line
    if code < 0:
        return zero + (zero - low) * code / CODE_LIMIT
    return zero + (high - zero) * code / CODE_LIMIT


# Searches

def reachable_codes(line, noise_mv=0.0, sigmas=NOISE_SIGMAS):
    """Fields that the search can end on when each decision whose offset lies within sigmas x noise_mv
    of zero may go either way; without noise, the single noise-free code.

    A slice reads 1 where its offset is above zero. The sign is the reading at code 0, and a reading of
    1 gives a negative code. Each magnitude bit, MSB first, is kept while the slice reads as it did at
    code 0."""
    if noise_mv < 0 or sigmas < 0:
        raise CodeError("noise and its multiple must not be negative")
    if len(line) != 3 or not all(math.isfinite(value) for value in line):
        raise CodeError(f"offset line {line!r} needs three finite offsets")
    band = sigmas * noise_mv

    def readings(code):
        offset = offset_at(line, code)
        return (False, True) if abs(offset) < band else (offset > 0,)

    found = set()

    def search(sign, magnitude, bit):
        if bit < 0:
            found.add((SIGN_BIT if sign else 0) | magnitude)
            return
        trial = magnitude | 1 << bit
        for reading in readings(-trial if sign else trial):
            search(sign, trial if reading == sign else magnitude, bit - 1)

    for sign in readings(0):
        search(sign, 0, MAGNITUDE_BITS - 1)
    return found


def expected_code(line):
    """The noise-free field of a slice."""
    (field,) = reachable_codes(line)
    return field


def code_from_votes(ones):
    """The field that six decisions give, from the number of strobes of seven that read 1 in each:
    the sign first, then the magnitude bits MSB first."""
    if len(ones) != 1 + MAGNITUDE_BITS:
        raise CodeError(f"{len(ones)} vote counts, not {1 + MAGNITUDE_BITS}")
    if not all(isinstance(count, int) and 0 <= count <= STROBES for count in ones):
        raise CodeError(f"vote counts {ones!r} are not each 0 to {STROBES}")
    sign = ones[0] >= MAJORITY
    magnitude = 0
    for bit, count in zip(range(MAGNITUDE_BITS - 1, -1, -1), ones[1:]):
        if (count >= MAJORITY) == sign:
            magnitude |= 1 << bit
    return (SIGN_BIT if sign else 0) | magnitude


def strobe_readings(ones, first):
    """Readings of every strobe of a search whose six decisions see the given numbers of ones, the
    first strobes of each decision reading 1, with the dropped strobe after trim_en rises first."""
    if len(ones) != 1 + MAGNITUDE_BITS or not all(isinstance(count, int) and 0 <= count <= STROBES for count in ones):
        raise CodeError(f"vote counts {ones!r} are not six counts of 0 to {STROBES}")
    readings = [bool(first)]
    for count in ones:
        readings += [index < count for index in range(STROBES)]
    return readings


# cocotb results

def case_outcomes(xml_text, cases):
    """Each case's outcome (passed, failed or did not run) from cocotb's JUnit results file."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise CodeError(f"results file is not XML: {error}") from error
    outcomes = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise CodeError("a testcase in the results file has no name")
        if name not in cases:
            raise CodeError(f"results file has a case that the bench does not define: {name}")
        if name in outcomes:
            raise CodeError(f"case {name} appears twice in the results file")
        flagged = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcomes[name] = "failed" if flagged else "passed"
    return {name: outcomes.get(name, "did not run") for name in cases}
