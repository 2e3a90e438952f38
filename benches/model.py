#!/usr/bin/env python3
"""Block runs for the model's parameters, and conversions of the model behind the controller RTL."""

import os
import re
import resource
import subprocess

from measures import MeasureError, number, read_measures

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BENCHES = os.path.join(ROOT, "benches")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"
SHARE = {1: 1.0, 0: 0.25}
BITS = 8
MODEL_SOURCES = ["model/tonsi_model.sv", "model/tonsi_model_bench.sv"]


class SimulationError(Exception):
    pass


# CPU seconds of each simulation this process started, by name
cpu_seconds = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RUN SETTING

def environment_value(name, environment=None):
    environment = os.environ if environment is None else environment
    if name not in environment or environment[name] == "":
        raise MeasureError(f"{name} is unset")
    return environment[name]


def run_mode(environment=None):
    value = float(environment_value("SIGNOFF_MODE", environment))
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_MODE is {value}, neither 0 nor 1")
    return int(value)


def signoff_code(environment=None):
    """The code that signoff asks a command bench to convert."""
    code = float(environment_value("SIGNOFF_CODE", environment))
    if code != int(code) or not 0 <= code < 2**BITS:
        raise MeasureError(f"SIGNOFF_CODE is {code}, not a code")
    return int(code)


def signoff_run(environment=None):
    """Run folder, header, netlist and mode that signoff gives a command."""
    return (environment_value("SIGNOFF_DIR", environment), environment_value("SIGNOFF_HEADER", environment),
            environment_value("SIGNOFF_NETLIST", environment), run_mode(environment))


def mismatch_run(header):
    """Whether the run's header switches the kit's device mismatch on."""
    with open(header) as source:
        values = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", source.read(), re.MULTILINE | re.IGNORECASE)
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise MeasureError(f"{header} does not set MC_MM_SWITCH to 0 or 1")
    return values[0] == "1"


# DECKS

def deck_text(body, header, netlist, parameters):
    """A deck of the run: the body's title, the header and netlist, then the body with its own
    copies of the run's parameters dropped and this run's values put back."""
    lines = body.splitlines()
    if not lines:
        raise MeasureError("empty deck body")
    kept = []
    for line in lines[1:]:
        match = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match[1].lower() in parameters:
            continue
        kept.append(line)
    values = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *values, *kept]) + "\n"


def prepare_folder(folder):
    """The run folder's .spiceinit and the includes of the converter decks, with the project root put in."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    with open(os.path.join(BENCHES, "controller.inc")) as source:
        text = source.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "controller.inc"), "w") as target:
        target.write(text)
    with open(os.path.join(BENCHES, "macro.inc")) as source:
        text = source.read().replace("../cells/", ROOT + "/cells/")
    with open(os.path.join(folder, "macro.inc"), "w") as target:
        target.write(text)
    for name in ("stimulus.inc", "pins.inc", "converter.inc", "loop.inc"):
        with open(os.path.join(BENCHES, name)) as source, open(os.path.join(folder, name), "w") as target:
            target.write(source.read())


def simulation_faults(log):
    """Lines of an ngspice log that void its run: errors, failed measures or models, aborted runs."""
    faults = []
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(r"\bfailed\b|\baborted\b|no simulations run", line, re.IGNORECASE):
            faults.append(line.strip())
    return faults


def kit_cells(text, netlist):
    """Subcircuits of the kit's standard cells that a deck and its includes use and the netlist lacks."""
    with open(netlist) as source:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", source.read(), re.MULTILINE | re.IGNORECASE))
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) - defined
    if not used:
        return ""
    library = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(library) as source:
        kit = source.read()
    cells = []
    for name in sorted(used):
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends", kit, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"the kit has no cell {name}")
        cells.append(match[0])
    return "\n".join(cells) + "\n"


def simulate(folder, name, body_path, header, netlist, parameters):
    """Runs one deck in the run folder; its measures, or SimulationError."""
    with open(body_path) as source:
        body = source.read()
    used = body
    for include in ("converter.inc", "stimulus.inc", "pins.inc", "macro.inc", "loop.inc"):
        # each include names the next
        if include in used:
            with open(os.path.join(folder, include)) as source:
                used += source.read()
    cells = kit_cells(used, netlist)
    if cells:
        # the deck's own standard cells go in after the netlist, which holds only the blocks' cells
        with open(os.path.join(folder, f"{name}_kit_cells.spice"), "w") as target:
            target.write(cells)
        body = body.replace("\n", f"\n.include {name}_kit_cells.spice\n", 1)
    text = deck_text(body, header, netlist, parameters)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as target:
        target.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    start = children_cpu()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu_seconds[name] = children_cpu() - start
    with open(log_path, errors="replace") as log:
        log_text = log.read()
    faults = simulation_faults(log_text)
    if result.returncode != 0 or faults:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(faults[:3]))
    return read_measures(log_text)


# PARAMETERS

def doubling_points(values):
    """(A + B, A + B - P) in A for each point of the lean doubling deck, in rising current."""
    points = []
    index = 1
    while f"point{index}_sum_ua" in values:
        points.append((number(values, f"point{index}_sum_ua") * 1e-6, number(values, f"point{index}_error_na") * 1e-9))
        index += 1
    if len(points) < 2:
        raise MeasureError("fewer than two doubling points")
    points.sort()
    for (low, _), (high, _) in zip(points, points[1:]):
        if high - low < 1e-9:
            raise MeasureError("two doubling points at the same current")
    return points


def mirror_parameters(values, mode):
    """Input mirror as a line through its two points, and the reference ratio error."""
    pin_tenth, out_tenth = number(values, "pin_tenth"), number(values, "out_tenth")
    pin_full, out_full = number(values, "pin_full"), number(values, "out_full")
    reference_pin, reference_out = number(values, "reference_pin"), number(values, "reference_out")
    if min(pin_tenth, out_tenth, pin_full, out_full, reference_pin, reference_out) <= 0:
        raise MeasureError("mirror currents must flow in their own direction")
    if pin_full - pin_tenth <= 0:
        raise MeasureError("the input sweep does not rise")
    gain = (out_full - out_tenth) / (pin_full - pin_tenth)
    return {
        "input_ratio_error": gain - 1,
        "input_offset": out_full - gain * pin_full,
        "reference_ratio_error": reference_out / (SHARE[mode] * reference_pin) - 1,
    }


def line_input(pin, parameters):
    """The model's mirrored input for a pin current, from its line."""
    return pin * (1 + parameters["input_ratio_error"]) + parameters["input_offset"]


def start_parameters(values, parameters):
    """The input mirror's output above its line in A's and B's windows of the first period after
    release, at each point of the lean wake deck, in rising pin current."""
    points = []
    index = 1
    while f"point{index}_pin_a" in values:
        pin_a, pin_b = number(values, f"point{index}_pin_a"), number(values, f"point{index}_pin_b")
        out_a, out_b = number(values, f"point{index}_out_a"), number(values, f"point{index}_out_b")
        if min(pin_a, pin_b, out_a, out_b) <= 0:
            raise MeasureError(f"wake point {index}: the input must flow out of the pin and into S")
        points.append((pin_a, out_a - line_input(pin_a, parameters), out_b - line_input(pin_b, parameters)))
        index += 1
    if len(points) < 2:
        raise MeasureError("fewer than two wake points")
    points.sort()
    for (low, _, _), (high, _, _) in zip(points, points[1:]):
        if high - low < 1e-9:
            raise MeasureError("two wake points at the same pin current")
    table = {}
    for index, (pin, excess_a, excess_b) in enumerate(points, 1):
        table |= {f"start_current_{index}": pin, f"start_excess_a_{index}": excess_a, f"start_excess_b_{index}": excess_b}
    return table


def start_points(parameters, window):
    """The start table's (pin current, excess) points of the window ("a" or "b"), as written."""
    points = []
    index = 1
    while f"start_current_{index}" in parameters:
        points.append((parameters[f"start_current_{index}"], parameters[f"start_excess_{window}_{index}"]))
        index += 1
    return points


def start_excess(parameters, current, window):
    """The model's excess for the window ("a" or "b") at a pin current: linear between the points,
    flat beyond the ends, as tonsi_model.sv takes it."""
    points = start_points(parameters, window)
    if not points:
        return 0.0
    if current <= points[0][0]:
        return points[0][1]
    for (low, low_excess), (high, high_excess) in zip(points, points[1:]):
        if current <= high:
            return low_excess + (high_excess - low_excess) * (current - low) / (high - low)
    return points[-1][1]


def noise_parameters(values):
    return {f"noise_{cell}": number(values, f"sampled_noise_na_{cell}") * 1e-9 for cell in "abp"}


def threshold_parameter(values):
    if number(values, "bracketed") != 1:
        raise MeasureError("the comparator's threshold lies outside its search")
    return {"threshold": number(values, "threshold_na") * 1e-9}


def parameter_lines(parameters, points, mode):
    lines = [f"mode {mode}"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    for index, (current, error) in enumerate(points, 1):
        lines.append(f"doubling_current_{index} {current:.9g}")
        lines.append(f"doubling_error_{index} {error:.9g}")
    return "\n".join(lines) + "\n"


def input_runs(folder, header, netlist, mode):
    """The input mirror's line and its start table from the lean block decks; (parameters, the
    measures of the block deck, which also holds the cells' noise)."""
    blocks = simulate(folder, "blocks", os.path.join(BENCHES, "model_blocks.sp"), header, netlist, {"mode": mode})
    parameters = mirror_parameters(blocks, mode)
    wake = simulate(folder, "wake", os.path.join(BENCHES, "model_wake.sp"), header, netlist, {"mode": mode})
    parameters |= start_parameters(wake, parameters)
    return parameters, blocks


def block_runs(folder, header, netlist, mode):
    """Every parameter of this corner and mode from the lean block decks; (parameters, points)."""
    parameters, blocks = input_runs(folder, header, netlist, mode)
    parameters |= noise_parameters(blocks)
    comparator = simulate(folder, "threshold", os.path.join(BENCHES, "comparator.sp"), header, netlist, {"mode": mode, "lean": 1})
    parameters |= threshold_parameter(comparator)
    doubling = simulate(folder, "doubling", os.path.join(BENCHES, "model_doubling.sp"), header, netlist, {"mode": mode})
    points = doubling_points(doubling)
    return parameters, points


# MODEL

def compile_model(folder):
    program = os.path.join(folder, "model.vvp")
    # the controller RTL without its d_cosim wrapper
    rtl = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv") and not name.endswith("_cosim.sv"))
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES] + rtl
    result = subprocess.run(["iverilog", "-g2012", "-o", program, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog: " + (result.stderr.strip() or result.stdout.strip()))
    return program


def model_codes(folder, inputs, mode, reference, parameter_file=None, seed=1, name="model"):
    """Codes of the model behind the controller RTL, one for each input current in A."""
    program = compile_model(folder)
    input_path = os.path.join(folder, f"{name}_inputs.txt")
    with open(input_path, "w") as target:
        target.write("".join(f"{value:.12g}\n" for value in inputs))
    start = children_cpu()
    command = ["vvp", "-n", program, f"+inputs={input_path}", f"+mode={mode}", f"+iref={reference:.12g}", f"+seed={seed}"]
    if parameter_file:
        command.append(f"+params={parameter_file}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=3600)
    cpu_seconds[name] = children_cpu() - start
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimulationError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    codes = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"code (\d+) (\d+)", line.strip())
        if match:
            codes[int(match[1])] = int(match[2])
    if sorted(codes) != list(range(len(inputs))):
        raise SimulationError(f"model printed {len(codes)} codes for {len(inputs)} inputs")
    contention = re.search(r"contention = (\d+)", result.stdout)
    if not contention or int(contention[1]) != 0:
        raise SimulationError("two cells followed S at once in the model")
    return [codes[index] for index in range(len(inputs))]


# TRANSFER

def transition_levels(inputs, codes, spans=False):
    """Transition level of codes 1 to 255 from a rising ramp of equal steps (code density):
    the input below which as many samples lie as read under that code. A caller whose ramp is
    known to run past both ends (spans) gets a converter that never reaches an end code as
    missing codes, with their levels at the ramp's ends, rather than an error."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise MeasureError("a ramp needs as many codes as inputs, two at least")
    step = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    if step <= 0 or any(abs((b - a) - step) > 1e-6 * abs(step) for a, b in zip(inputs, inputs[1:])):
        raise MeasureError("the ramp does not rise in equal steps")
    if not spans and (min(codes) != 0 or max(codes) != 2**BITS - 1):
        raise MeasureError("the ramp does not reach both end codes")
    start = inputs[0] - step / 2
    levels = []
    for code in range(1, 2**BITS):
        below = sum(1 for value in codes if value < code)
        levels.append(start + below * step)
    return levels


def linearity(levels):
    """INL at each transition against the line through the end transitions, and DNL of codes 1 to 254, in LSB."""
    if len(levels) != 2**BITS - 1:
        raise MeasureError(f"{len(levels)} transition levels, not {2**BITS - 1}")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasureError("the end transitions do not rise")
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    dnl = [(high - low) / lsb - 1 for low, high in zip(levels, levels[1:])]
    return inl, dnl, lsb


def absolute_error(levels, lsb):
    """Largest distance of a transition from its ideal level k LSB, in LSB."""
    return max(abs(level / lsb - code) for code, level in enumerate(levels, 1))


def print_cpu(names):
    """CPU seconds of the block runs and of the other named runs."""
    blocks = sum(cpu_seconds.get(name, 0.0) for name in ("blocks", "threshold", "wake", "doubling"))
    print(f"cpu_block_runs_s = {blocks:.1f}")
    for name in names:
        print(f"cpu_{name}_s = {cpu_seconds.get(name, 0.0):.1f}")


def print_parameters(parameters, points):
    """The parameters a model run used, as figures in their bench units."""
    print(f"model_input_ratio_error_pct = {100 * parameters['input_ratio_error']:.6g}")
    print(f"model_input_offset_na = {1e9 * parameters['input_offset']:.6g}")
    print(f"model_reference_ratio_error_pct = {100 * parameters['reference_ratio_error']:.6g}")
    print(f"model_threshold_na = {1e9 * parameters['threshold']:.6g}")
    for cell in "abp":
        # an estimate from .noise
        print(f"model_noise_{cell}_na = {1e9 * parameters['noise_' + cell]:.6g}")
    for index, ((current, excess_a), (_, excess_b)) in enumerate(zip(start_points(parameters, "a"),
                                                                      start_points(parameters, "b")), 1):
        print(f"model_start_current_{index}_ua = {1e6 * current:.6g}")
        print(f"model_start_excess_a_{index}_na = {1e9 * excess_a:.6g}")
        print(f"model_start_excess_b_{index}_na = {1e9 * excess_b:.6g}")
    for index, (current, error) in enumerate(points, 1):
        print(f"model_doubling_current_{index}_ua = {1e6 * current:.6g}")
        print(f"model_doubling_error_{index}_na = {1e9 * error:.6g}")
