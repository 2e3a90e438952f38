#!/usr/bin/env python3
"""One code centre converted on transistors and in the model with this corner's parameters."""

import os
import sys

import conversion
import model
from measures import MeasureError, number


def main():
    try:
        folder, header, netlist, mode = model.signoff_run()
        code = float(model.environment_value("SIGNOFF_CODE"))
        if code != int(code) or not 0 <= code < 2**conversion.BITS:
            raise MeasureError(f"SIGNOFF_CODE is {code}, not a code")
        model.prepare_folder(folder)
        # the model is built first, so a broken build costs no conversion
        model.compile_model(folder)

        # TRANSISTORS
        values = model.simulate(folder, "run", os.path.join(model.BENCHES, "codes.sp"), header, netlist,
                                {"mode": mode, "code": int(code)})
        figures = conversion.evaluate(values)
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
        input_current = number(values, "iin_pin")
        reference = number(values, "iref_pin")

        # BLOCK RUNS
        parameters, points = model.block_runs(folder, header, netlist, mode)

        # MODEL
        # noise is absent on transistors, so the model converts without it here
        quiet = parameters | {"noise_a": 0.0, "noise_b": 0.0, "noise_p": 0.0}
        parameter_file = os.path.join(folder, "parameters.txt")
        with open(parameter_file, "w") as target:
            target.write(model.parameter_lines(quiet, points, mode))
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
