#!/usr/bin/env python3
"""Measures printed by a deck as `name = number`, read for the benches' scripts."""

import math
import os
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_measures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            values[match[1].lower()] = match[2]
    return values


def number(values, name):
    if name not in values:
        raise MeasureError(f"no measure {name} in the log")
    if not re.fullmatch(NUMBER, values[name]):
        raise MeasureError(f"measure {name} is not a number: {values[name]!r}")
    value = float(values[name])
    if not math.isfinite(value):
        raise MeasureError(f"measure {name} is not finite")
    return value


def run_log(folder):
    """The measures in a run folder's log; the folder is signoff's when none is given."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is unset")
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        return read_measures(log.read())
