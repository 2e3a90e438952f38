#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of a whole signoff run.

Usage: python3 doc/plots.py CONVERTER_SPEC CORE_SPEC
  CONVERTER_SPEC  build/signoff/tonsi/spec of a run of signoff/tonsi.toml
  CORE_SPEC       build/signoff/tonsi_core/spec of a run of signoff/tonsi_core.toml
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measures import number, read_measures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
MODES = {"1": "fast", "0": "slow"}


def measures(path):
    with open(path, errors="replace") as log:
        return read_measures(log.read())


def doubling_points(folder):
    values = measures(os.path.join(folder, "run.log"))
    points = []
    for index in range(1, 6):
        points.append((number(values, f"point{index}_iin_ua"), number(values, f"point{index}_error_na")))
    return points


def plot_doubling(core, target):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        matches = [name for name in os.listdir(os.path.join(core, "doubling"))
                   if re.fullmatch(rf"{corner}_mode_1(\.0)?", name)]
        if len(matches) != 1:
            raise FileNotFoundError(f"no single doubling run at {corner} under {core}")
        points = doubling_points(os.path.join(core, "doubling", matches[0]))
        axis.plot([x for x, _ in points], [y for _, y in points], "-o", color=colour,
                  label=f"{corner}, extracted core")
    axis.axhline(80, color="grey", linewidth=0.8)
    axis.axhline(-80, color="grey", linewidth=0.8)
    axis.set_xlabel("Iin (uA)")
    axis.set_ylabel("I_A + I_B - I_P (nA)")
    axis.set_title("Doubling error, fast mode")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def ramp_record(folder):
    """Inputs and codes of the first noise seed's ramp in a ramp run folder."""
    with open(os.path.join(folder, "ramp_1_inputs.txt")) as source:
        inputs = [float(line) for line in source if line.strip()]
    codes = {}
    with open(os.path.join(folder, "ramp_1.log")) as source:
        for line in source:
            match = re.fullmatch(r"code (\d+) (\d+)", line.strip())
            if match:
                codes[int(match[1])] = int(match[2])
    if sorted(codes) != list(range(len(inputs))):
        raise ValueError(f"{folder}: {len(codes)} codes for {len(inputs)} inputs")
    return inputs, [codes[index] for index in range(len(inputs))]


def plot_ramp(converter, target):
    figure, axes = plt.subplots(3, 2, figsize=(8, 6.4), dpi=100)
    for column, (key, mode) in enumerate(MODES.items()):
        folder = os.path.join(converter, "ramp", f"tt_mode_{key}")
        inputs, codes = ramp_record(folder)
        levels = model.transition_levels(inputs, codes)
        inl, dnl, _ = model.linearity(levels)
        axes[0][column].step([1e6 * value for value in inputs], codes, where="mid", linewidth=0.8)
        axes[0][column].set_title(f"{mode} mode, tt, model")
        axes[0][column].set_ylabel("code")
        axes[1][column].plot(range(1, len(inl) + 1), inl, linewidth=0.8)
        axes[1][column].set_ylabel("INL (LSB)")
        axes[2][column].plot(range(1, len(dnl) + 1), dnl, linewidth=0.8)
        axes[2][column].set_ylabel("DNL (LSB)")
        axes[2][column].set_xlabel("code")
        for row in (1, 2):
            axes[row][column].grid(alpha=0.3)
    for column in range(2):
        axes[0][column].set_xlabel("Iin (uA)")
        axes[0][column].grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    converter, core = arguments[1:]
    here = os.path.dirname(os.path.abspath(__file__))
    plot_doubling(core, os.path.join(here, "doubling_error.png"))
    plot_ramp(converter, os.path.join(here, "model_transfer.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
