import os
import re
import subprocess
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# CELLS
# memory gate, bias current of the memory, and the nets that follow S into every cell
GATES = {"a": ("gatea", 35e-6), "b": ("gateb", 35e-6), "p": ("gatep", 40e-6)}
S_SIDE = ("inputa", "inputb", "inputp")

# S moves by up to 1.0 V between sample and hold at ff, 1.9 V; the same swing is taken at every corner.
SWING_V = 1.0
# The regulation amplifiers hold each memory's drain about this far from its rail.
DRAIN_HEADROOM_V = 0.44


class CouplingError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|v|a|s|hz)?", text.strip().lower())
    if not match:
        raise CouplingError(f"not a number: {text!r}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def cards(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The cards inside .subckt NAME, and its ports."""
    inside, ports, body = False, None, []
    for line in cards(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0] == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise CouplingError(f"the netlist holds no complete .subckt {name}")


def capacitors(text):
    """Capacitance between each pair of nets of the extracted tonsi_core, in F, whatever the order of the nodes."""
    _, body = subcircuit(text, "tonsi_core")
    found = {}
    for words in body:
        if words[0][0] != "c":
            continue
        if len(words) < 4:
            raise CouplingError(f"cannot read the capacitor {' '.join(words)}")
        pair = tuple(sorted(words[1:3]))
        found[pair] = found.get(pair, 0.0) + number(words[3])
    if not found:
        raise CouplingError("the extracted tonsi_core holds no capacitors: was it extracted with capacitance?")
    return found


def gate_to_s_side(found, gate, nets):
    """The capacitance from one memory gate to every S-side net. The gate must be in the extraction."""
    if not any(gate in pair for pair in found):
        raise CouplingError(f"the extraction has no capacitor on {gate}")
    return sum(found.get(tuple(sorted((gate, net))), 0.0) for net in nets)


def coupling_na(capacitance, gm, gate_capacitance, swing=SWING_V):
    """Held-current error from a charge C*swing on a gate of capacitance Cg and transconductance gm."""
    if gm <= 0 or gate_capacitance <= 0:
        raise CouplingError(f"gm {gm} and Cg {gate_capacitance} must be positive")
    return capacitance * swing * gm / gate_capacitance * 1e9


def memories(schematic):
    """Each cell's memory transistor from the schematic: the device whose gate is the cell's memory gate."""
    _, body = subcircuit(schematic, "tonsi_core")
    found = {}
    for cell, (gate, _) in GATES.items():
        devices = [words for words in body if words[0][0] == "x" and len(words) > 5 and words[2] == gate]
        if len(devices) != 1:
            raise CouplingError(f"the schematic has {len(devices)} devices with their gate on {gate}, not one")
        found[cell] = devices[0]
    return found


def operating_deck(device, current, vdd):
    """A deck that sweeps the memory's gate with its drain held by the regulation and prints gm and Cg at the bias current."""
    name, drain, gate, source, body, model, *sizes = device
    pmos = "pfet" in model
    rail = vdd if pmos else 0.0
    drain_volts = vdd - DRAIN_HEADROOM_V if pmos else DRAIN_HEADROOM_V
    sign = -1 if pmos else 1
    return "\n".join([
        "Memory operating point",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f"vrail rail 0 {rail}",
        f"vdrain d 0 {drain_volts}",
        f"vgate g 0 dc {rail} ac 1",
        f"xmemory d g rail rail {model} {' '.join(sizes)}",
        ".control",
        "set num_threads=1",
        f"dc vgate {0.0 if not pmos else vdd} {vdd if not pmos else 0.0} {sign * 0.001}",
        f"let drain_current = {-sign} * i(vdrain)",
        "let transconductance = abs(deriv(drain_current))",
        f"meas dc gate_volts find v(g) when drain_current={current}",
        f"meas dc gm find transconductance when drain_current={current}",
        "set transconductance_value = \"$&gm\"",
        "alter vgate dc = $&gate_volts",
        "ac lin 1 1e6 1e6",
        "let gate_capacitance = abs(imag(i(vgate))) / (2 * pi * 1e6)",
        "echo OPERATING gm = $transconductance_value",
        "echo OPERATING cg = $&gate_capacitance",
        ".endc",
        ".end",
    ]) + "\n"


def operating_values(log):
    """gm and Cg from the deck's printout; both must be there."""
    values = dict(re.findall(r"(?m)^OPERATING (gm|cg) = (\S+)\s*$", log))
    if set(values) != {"gm", "cg"}:
        raise CouplingError("the operating point printed no gm or no Cg")
    return number(values["gm"]), number(values["cg"])


def operating_point(device, current, vdd, folder, cell):
    path = Path(folder) / f"memory_{cell}.sp"
    path.write_text(operating_deck(device, current, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / f"memory_{cell}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CouplingError(f"ngspice failed on {path}")
    return operating_values(done.stdout)


def main():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise CouplingError(f"{key} is unset: run this as a signoff command bench")
    found = capacitors(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    devices = memories(Path("cells/tonsi_core.spice").read_text())
    vdd = number(os.environ["SIGNOFF_VDD"])
    total = 0.0
    for cell, (gate, current) in GATES.items():
        capacitance = gate_to_s_side(found, gate, S_SIDE)
        gm, gate_capacitance = operating_point(devices[cell], current, vdd, os.environ["SIGNOFF_DIR"], cell)
        error = coupling_na(capacitance, gm, gate_capacitance)
        total += error
        print(f"capacitance_{cell}_af = {capacitance * 1e18:.3f}")
        print(f"gm_{cell}_ms = {gm * 1e3:.4f}")
        print(f"cg_{cell}_pf = {gate_capacitance * 1e12:.4f}")
        print(f"coupling_{cell}_na = {error:.3f}")
    print(f"coupling_na = {total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
