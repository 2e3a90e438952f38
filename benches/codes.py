#!/usr/bin/env python3
"""One code centre converted on transistors and in the model with this corner's parameters."""

import os
import sys

import conversion
import model
from measures import MeasureError, number


def convert(folder, header, netlist, mode, code, name="run"):
    """One transistor conversion at the centre of a code: (figures, input current, reference current)."""
    values = model.simulate(folder, name, os.path.join(model.BENCHES, "codes.sp"), header, netlist,
                            {"mode": mode, "code": code})
    return conversion.evaluate(values), number(values, "iin_pin"), number(values, "iref_pin")


def quiet_parameters(folder, parameters, points, mode):
    """The parameter file of a model without noise, since noise is absent on transistors."""
    quiet = parameters | {"noise_a": 0.0, "noise_b": 0.0, "noise_p": 0.0}
    path = os.path.join(folder, "parameters.txt")
    with open(path, "w") as target:
        target.write(model.parameter_lines(quiet, points, mode))
    return path


def main():
    try:
        folder, header, netlist, mode = model.signoff_run()
        code = model.signoff_code()
        model.prepare_folder(folder)
        # the model is built first, so a broken build costs no conversion
        model.compile_model(folder)

        # TRANSISTORS
        figures, input_current, reference = convert(folder, header, netlist, mode, int(code))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        fault = conversion.off_centre(figures)
        if fault:
            print(f"error: {fault}", file=sys.stderr)
            return 1
        if model.mismatch_run(header):
            # the mismatch rows read the transistors alone
            model.print_cpu(["run"])
            return 0

        # BLOCK RUNS AND MODEL
        parameters, points = model.block_runs(folder, header, netlist, mode)
        parameter_file = quiet_parameters(folder, parameters, points, mode)
        model_code = model.model_codes(folder, [input_current], mode, reference, parameter_file)[0]
    except (OSError, MeasureError, model.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {model_code}")
    print(f"model_error_lsb = {abs(model_code - figures['code'])}")
    model.print_parameters(parameters, points)
    model.print_cpu(["run", "model"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
