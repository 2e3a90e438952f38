#!/usr/bin/env python3
"""Code and code error of one conversion, from the measures in a deck's log."""

import math
import sys

from measures import MeasureError, number, run_log

BITS = 8
# a conversion is judged only on an input within this much of the LSB of where its deck placed it
PLACEMENT = 0.1


def output_code(values, supply, prefix=""):
    code = 0
    for bit in range(BITS):
        level = number(values, f"{prefix}d{bit}")
        # a data line caught mid-swing is an error, not a guess
        if 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"d{bit} sits at {level:.3f} V, between the logic levels")
        code |= (level > supply / 2) << bit
    return code


def ideal_code(input_current, lsb):
    return min(max(math.floor(input_current / lsb), 0), 2**BITS - 1)


def evaluate(values, prefix=""):
    supply = number(values, "supply")
    reference = number(values, "iref_pin")
    share = number(values, "reference_share")
    input_current = number(values, f"{prefix}iin_pin")
    if supply <= 0 or reference <= 0 or share <= 0:
        raise MeasureError("supply, reference current and reference share must be positive")
    # the LSB follows the current that reaches IREF, not the nominal 40 uA
    lsb = share * reference / 2**BITS
    code = output_code(values, supply, prefix)
    ideal = ideal_code(input_current, lsb)
    figures = {
        f"{prefix}code": code,
        f"{prefix}ideal_code": ideal,
        f"{prefix}code_error_lsb": abs(code - ideal),
        f"{prefix}input_lsb": input_current / lsb,
        f"{prefix}input_position_lsb": input_current / lsb - math.floor(input_current / lsb),
    }
    # every deck prints the code and the share of its LSB that it placed its input at, and
    # off_centre holds the input to them
    figures[f"{prefix}requested_code"] = number(values, f"{prefix}requested_code")
    figures[f"{prefix}requested_position_lsb"] = number(values, f"{prefix}requested_position")
    return figures


def off_centre(figures, prefix=""):
    position = figures[f"{prefix}input_position_lsb"]
    requested = figures[f"{prefix}requested_position_lsb"]
    if not 0 < requested < 1:
        return f"{prefix}requested position {requested:g} lies outside its LSB"
    low, high = requested - PLACEMENT, requested + PLACEMENT
    if not low <= position <= high:
        return f"{prefix}input sits at {position:.3f} of its LSB, outside {low:g} to {high:g}"
    requested = figures[f"{prefix}requested_code"]
    if figures[f"{prefix}ideal_code"] != requested:
        return (f"{prefix}input sits in code {figures[f'{prefix}ideal_code']}, "
                f"not in the requested code {requested:g}")
    return None


def main(arguments):
    # each --prefix names one conversion of a deck that runs several
    prefixes = [arguments[index + 1] for index, word in enumerate(arguments[:-1]) if word == "--prefix"]
    rest = [word for index, word in enumerate(arguments[1:], 1) if word != "--prefix" and arguments[index - 1] != "--prefix"]
    try:
        values = run_log(rest[0] if rest else None)
        figures = {}
        for prefix in prefixes or [""]:
            figures |= evaluate(values, prefix)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    faults = [fault for fault in (off_centre(figures, prefix) for prefix in prefixes or [""]) if fault]
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
