#!/usr/bin/env python3
"""Mirror ratios, gain error and regulation-loop overshoot, from the mirrors bench's log."""

import sys

from measures import MeasureError, number, run_log


def ratio_error_pct(output, reference):
    if reference <= 0 or output <= 0:
        raise MeasureError("mirror currents must flow in their own direction")
    return 100 * (output / reference - 1)


def overshoot_pct(start, peak, final):
    # the peak is taken over a window that ends where the final value is read, so it is never below it
    if final <= start:
        raise MeasureError("the output did not rise with the input step")
    if peak < max(start, final):
        raise MeasureError("the peak lies below the settled output")
    return 100 * (peak - final) / (final - start)


def evaluate(values):
    share = number(values, "reference_share")
    if share not in (1.0, 0.25):
        raise MeasureError(f"reference share {share} is neither 1 nor 1/4")
    mismatch = number(values, "mismatch_run")
    if mismatch not in (0.0, 1.0):
        raise MeasureError(f"mismatch_run {mismatch} is neither 0 nor 1")
    input_ratio = ratio_error_pct(number(values, "out_full"), number(values, "pin_full"))
    reference_ratio = ratio_error_pct(number(values, "reference_out"), share * number(values, "reference_pin"))
    figures = {
        "in_ratio_error_pct": input_ratio,
        "in_error_10_pct": ratio_error_pct(number(values, "out_tenth"), number(values, "pin_tenth")),
        "ref_ratio_error_pct": reference_ratio,
        # the converter reads the input against the reference, so its gain is the ratio of the two ratios
        "gain_error_pct": 100 * ((1 + input_ratio / 100) / (1 + reference_ratio / 100) - 1),
    }
    # a mismatch sample runs no step
    if mismatch == 0.0:
        high = overshoot_pct(*(number(values, f"{name}_high") for name in ("start", "peak", "final")))
        low = overshoot_pct(*(number(values, f"{name}_low") for name in ("start", "peak", "final")))
        figures |= {"overshoot_high_pct": high, "overshoot_low_pct": low, "overshoot_pct": max(high, low)}
    return figures


def main(arguments):
    try:
        figures = evaluate(run_log(arguments[1] if len(arguments) > 1 else None))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
