#!/usr/bin/env python3
"""The input mirror's output into S in the first period of a conversion after release, against the
input current that the model takes for the same pin current from this corner's block runs."""

import os
import sys

import model
from measures import MeasureError, number

WINDOWS = ("a", "b")
RUNS = ("wake", "settled")


def evaluate(values, parameters, mode):
    """Figures of one run. What A and B hold at the end of the first period, less the line's input
    at their pin currents, in the conversion after release, less the same in the conversion of the
    settled blocks, against the model's excess in A's and B's windows at those pin currents; half
    the difference is the error at the input, given in LSB of this run's reference."""
    share = number(values, "reference_share")
    if share != model.SHARE[mode]:
        raise MeasureError(f"reference share {share} does not belong to mode {mode}")
    reference = number(values, "iref_pin")
    if reference <= 0:
        raise MeasureError("no current into IREF")
    lsb = reference * share / 2**model.BITS
    figures = {"lsb_na": 1e9 * lsb}
    above = {}
    for run in RUNS:
        held = number(values, f"{run}_held")
        if held <= 0:
            raise MeasureError(f"{run} run: P must give out what A and B hold")
        line = 0.0
        for window in WINDOWS:
            pin = number(values, f"{run}_pin_{window}")
            if pin <= 0:
                raise MeasureError(f"{run} run, window {window}: the input must flow out of the pin")
            line += model.line_input(pin, parameters)
            figures[f"{run}_pin_{window}_na"] = 1e9 * pin
        above[run] = held - line
        figures[f"{run}_held_na"] = 1e9 * held
    expected = 0.0
    for window in WINDOWS:
        excess = model.start_excess(parameters, number(values, f"wake_pin_{window}"), window)
        figures[f"model_excess_{window}_na"] = 1e9 * excess
        expected += excess
    measured = above["wake"] - above["settled"]
    error = (measured - expected) / 2
    figures |= {
        "held_excess_na": 1e9 * measured,
        "model_held_excess_na": 1e9 * expected,
        "input_error_na": 1e9 * error,
        "pin_lsb": number(values, "wake_pin_a") / lsb,
        "input_error_lsb": abs(error) / lsb,
    }
    return figures


def main():
    try:
        folder, header, netlist, mode = model.signoff_run()
        code = model.signoff_code()
        model.prepare_folder(folder)
        parameters, _ = model.input_runs(folder, header, netlist, mode)
        run = model.simulate(folder, "start", os.path.join(model.BENCHES, "input_start.sp"), header, netlist,
                             {"mode": mode, "code": code})
        figures = evaluate(run, parameters, mode)
    except (OSError, MeasureError, model.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    model.print_cpu(["start"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
