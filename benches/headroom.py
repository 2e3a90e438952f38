#!/usr/bin/env python3
"""Table of each cascode's Vds - Vdsat and of S in phases 1 to 4, from the headroom bench's log."""

import sys

from measures import MeasureError, number, run_log

DEVICES = ("cascode_a", "cascode_b", "cascode_p", "bias_cascode_a", "bias_cascode_b", "bias_cascode_p",
           "input_cascode", "reference_cascode")
PERIODS = (1, 2)
PHASES = (1, 2, 3, 4)


def table(values):
    rows = {name: [number(values, f"{name}_p{period}_{phase}") for period in PERIODS for phase in PHASES]
            for name in DEVICES + ("s",)}
    for name, row in rows.items():
        if name == "s" and not all(0 < level < number(values, "supply") for level in row):
            raise MeasureError("S lies outside the supply")
    return rows


def margin(rows):
    # the smallest Vds - Vdsat of any cascode, in any phase read
    return min(min(rows[name]) for name in DEVICES)


def main(arguments):
    try:
        values = run_log(arguments[1] if len(arguments) > 1 else None)
        rows = table(values)
        supply = number(values, "supply")
        mode = number(values, "run_mode")
        code = number(values, "run_code")
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Vds - Vdsat and S in V, schematic, {supply:g} V, mode {mode:g}, code {code:g}")
    print(f"{'':20s}" + "".join(f"{f'p{period}.{phase}':>8s}" for period in PERIODS for phase in PHASES))
    for name, row in rows.items():
        print(f"{name:20s}" + "".join(f"{value:8.3f}" for value in row))
    print(f"headroom_min_v = {margin(rows):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
