#!/usr/bin/env python3
"""Transistor conversions at many code centres beside the model's codes, one corner and mode."""

import csv
import os
import sys

import codes
import conversion
import model
from measures import MeasureError

# Chosen once to spread over the whole range, ends and small inputs included, away from the
# eight codes of the codes rows. Each part takes every fourth, so each spans the range.
CODES = [0, 2, 3, 5, 8, 12, 20, 29, 45, 52, 77, 90, 100, 110, 140, 155, 170, 185, 200, 212, 225, 233,
         240, 246, 250, 255]
PARTS = 4
LIMIT_LSB = {1: 1.0, 0: 1.5}
FIELDS = ["corner", "mode", "code", "read", "model", "error_lsb", "model_error_lsb", "input_lsb", "iin_pin", "iref_pin"]


def part_codes(part):
    if part != int(part) or not 0 <= part < PARTS:
        raise MeasureError(f"part {part} is not one of 0 to {PARTS - 1}")
    return CODES[int(part)::PARTS]


def summary(records, mode):
    """Worst transistor and model errors in LSB, and the codes off by more than the mode's limit."""
    if not records:
        raise MeasureError("no conversion to summarise")
    misses = [record["code"] for record in records if abs(record["error_lsb"]) > LIMIT_LSB[mode]]
    return {
        "worst_error_lsb": max(abs(record["error_lsb"]) for record in records),
        "worst_model_error_lsb": max(abs(record["model_error_lsb"]) for record in records),
        "misses": len(misses),
    }, misses


def main():
    try:
        folder, header, netlist, mode = model.signoff_run()
        corner = model.environment_value("SIGNOFF_CORNER")
        chosen = part_codes(float(model.environment_value("SIGNOFF_PART")))
        model.prepare_folder(folder)
        model.compile_model(folder)
        parameters, points = model.block_runs(folder, header, netlist, mode)
        parameter_file = codes.quiet_parameters(folder, parameters, points, mode)
    except (OSError, MeasureError, model.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    records = []
    failures = []
    for code in chosen:
        try:
            figures, input_current, reference = codes.convert(folder, header, netlist, mode, code, name=f"code_{code}")
            fault = conversion.off_centre(figures)
            if fault:
                raise MeasureError(fault)
            model_code = model.model_codes(folder, [input_current], mode, reference, parameter_file,
                                           name=f"model_{code}")[0]
        except (OSError, MeasureError, model.SimulationError, ValueError) as error:
            # one failed conversion must not hide the others
            failures.append(f"code {code}: {error}")
            continue
        records.append({
            "corner": corner,
            "mode": mode,
            "code": code,
            "read": figures["code"],
            "model": model_code,
            "error_lsb": figures["code"] - figures["ideal_code"],
            "model_error_lsb": model_code - figures["code"],
            "input_lsb": figures["input_lsb"],
            "iin_pin": input_current,
            "iref_pin": reference,
        })
        print(f"code{code}_read = {figures['code']}")
        print(f"code{code}_error_lsb = {figures['code'] - figures['ideal_code']}")
        print(f"code{code}_model_error_lsb = {model_code - figures['code']}")

    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(records)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    if not records:
        return 1
    figures, misses = summary(records, mode)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    if misses:
        print("codes beyond the limit: " + " ".join(str(code) for code in misses))
    model.print_parameters(parameters, points)
    model.print_cpu([])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
