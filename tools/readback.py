#!/usr/bin/env python3
"""Operating-point readback of the weight devices of the whole neuron."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NEURON = ROOT / "cells/spf_neuron.spice"
QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vds", "vdss", "vgs")
STATES = ("dump", "delivering")
SUPPLY = "vdd"
GROUND = "0"
MASTER_GATE = "ibias"
HOLD = 0.42
# a copy that carries less than this is off (the start-up cell's sense copy once it has let go)
OFF_CURRENT = 1e-9
MOS = re.compile(r"sg13_(lv|hv)_([np])mos")
KIT_DEVICE = re.compile(r"sg13_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|cap_\w*cmim|rfcmim|[np]tap1|dp?antenna|"
                        r"nmoscl_\d|schottky_nbl1|isolbox|bondpad")
FALLBACK = re.compile(r"transient op started|source stepping failed", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small", re.I | re.M)


# netlist reading

@dataclass
class Subcircuit:
    ports: list
    elements: list


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOS.fullmatch(self.model).group(2)

    def probe(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"


def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case as ngspice reads them."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text, subcircuits=None):
    """The subcircuits of a netlist. The first definition of a name wins, as in ngspice."""
    subcircuits = {} if subcircuits is None else subcircuits
    current, control = None, False
    for line in logical_lines(text):
        words = line.split()
        first = words[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"unreadable subcircuit line: {line}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], Subcircuit(ports, []))
        elif first == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subcircuits.setdefault(*current)
            current = None
        elif current is not None and not first.startswith("."):
            current[1].elements.append(element(line))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def element(line):
    """(name, nodes, model) of an instance. Other elements have no model, and their nodes are not needed."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if not words[0].startswith("x"):
        return words[0], [], None
    if len(words) < 3:
        raise ValueError(f"unreadable instance: {line}")
    return words[0], words[1:-1], words[-1]


def net_name(net):
    """Pieces of an extracted net with resistance are NET__1, NET__2 and so on."""
    net = net.split("__")[0]
    return GROUND if net in ("0", "gnd") else net


def neuron_devices(netlist_text, connect):
    """The subcircuits of a netlist with the neuron's own, its ports, and every MOS device of the neuron
    placed as xn, each port tied to the net that connect gives it."""
    subcircuits = read_netlist(netlist_text)
    read_netlist(NEURON.read_text(), subcircuits)
    if "spf_neuron" not in subcircuits:
        raise ValueError(f"{NEURON} defines no spf_neuron")
    ports = subcircuits["spf_neuron"].ports
    top = [("xn", [connect(port) for port in ports], "spf_neuron")]
    return ports, flatten(subcircuits, top)


def flatten(subcircuits, elements, prefix="", nets=None, depth=0):
    """Every MOS device below the given elements, with nets named as ngspice names them."""
    if depth > 20:
        raise ValueError("subcircuits nest too deeply")
    nets = {} if nets is None else nets

    def outer(net):
        net = net_name(net)
        return nets.get(net, net if net == GROUND or not prefix else f"{prefix}{net}")

    devices = []
    for name, nodes, model in elements:
        if model is None:
            continue
        path = f"{prefix}{name}"
        if model in subcircuits:
            child = subcircuits[model]
            if len(child.ports) != len(nodes):
                raise ValueError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
            mapped = {net_name(port): outer(node) for port, node in zip(child.ports, nodes)}
            devices += flatten(subcircuits, child.elements, f"{path}.", mapped, depth + 1)
        elif MOS.fullmatch(model):
            if len(nodes) != 4:
                raise ValueError(f"{path} is a {model} with {len(nodes)} nodes")
            devices.append(Device(path, model, *map(outer, nodes)))
        elif not KIT_DEVICE.fullmatch(model):
            raise ValueError(f"{path} instantiates {model}, which the netlist does not define")
    return devices


# stacks

@dataclass(frozen=True)
class Stack:
    segments: tuple
    source: str = None
    drain: str = None

    @property
    def gate(self):
        return self.segments[0].gate

    @property
    def polarity(self):
        return self.segments[0].polarity

    @property
    def ends(self):
        return self.source, self.drain

    def name(self):
        first, *rest = [segment.path for segment in self.segments]
        return " ".join([first, *(path.rsplit(".", 1)[-1] for path in rest)])


def find_stacks(devices, ports):
    """Chains of devices with one gate net and one well, joined through series nodes.

    A series node is no port, touches exactly two drain or source pins and no gate. The ends of a returned
    stack are its outer nets, in no particular order yet.
    """
    gates = {device.gate for device in devices}
    pins = defaultdict(list)
    for device in devices:
        pins[device.drain].append(device)
        pins[device.source].append(device)

    links = defaultdict(list)
    for net, touching in pins.items():
        if net in ports or net in gates or len(touching) != 2 or touching[0] == touching[1]:
            continue
        first, second = touching
        if (first.gate, first.bulk, first.polarity) == (second.gate, second.bulk, second.polarity):
            links[first].append(net)
            links[second].append(net)

    stacks, seen = [], set()
    for device in devices:
        if device in seen or len(links[device]) == 2:
            continue
        start = device.drain if device.source in links[device] else device.source
        chain, net = [device], other_end(device, start)
        while net in links[chain[-1]]:
            following = next(other for other in pins[net] if other != chain[-1])
            chain.append(following)
            net = other_end(following, net)
        seen.update(chain)
        stacks.append(Stack(tuple(chain), start, net))
    if len(seen) != len(set(devices)):
        raise ValueError("a ring of series devices has no end")
    return stacks


def other_end(device, net):
    return device.source if net == device.drain else device.drain


def oriented(stack, source):
    """The stack with its segments listed from the given end."""
    if source == stack.source:
        return stack
    if source != stack.drain:
        raise ValueError(f"{source} is no end of the stack {stack.name()}")
    return Stack(stack.segments[::-1], stack.drain, stack.source)


def order_stacks(stacks, supply):
    """Orient every stack from its source end: the end on the supply, or the end joined to the drain end of a
    stack oriented in an earlier round. A stack left with no end or two ends that qualify cannot be ordered."""
    done, pending = [], list(stacks)
    for _ in range(len(stacks) + 1):
        drains = {stack.drain for stack in done}
        placed, left = [], []
        for stack in pending:
            on_supply = [end for end in stack.ends if end == supply]
            joined = [end for end in stack.ends if end in drains]
            if len(on_supply) == 1:
                placed.append(oriented(stack, on_supply[0]))
            elif not on_supply and len(joined) == 1:
                placed.append(oriented(stack, joined[0]))
            else:
                left.append(stack)
        done += placed
        pending = left
        if not placed:
            break
    if pending:
        raise ValueError("cannot find the source end of " + ", ".join(stack.name() for stack in pending[:3]))
    return done


@dataclass
class WeightDevices:
    roles: dict
    switches: list
    cascode_gate: str


def weight_devices(devices, ports, master_gate=MASTER_GATE, supply=SUPPLY):
    """Every PMOS stack on the master gate or the cascode gate line, by role, and the steering switches."""
    stacks = [stack for stack in find_stacks(devices, ports) if stack.polarity == "p"]
    sources = order_stacks([stack for stack in stacks if stack.gate == master_gate], supply)
    source_drains = {stack.drain for stack in sources}
    # the cascode line is the gate of the master's own cascodes, which sit on a source stack and drain into vbp
    lines = {stack.gate for stack in stacks
             if stack.gate != master_gate and master_gate in stack.ends and set(stack.ends) & source_drains}
    if len(lines) != 1:
        raise ValueError(f"expected one cascode gate line on the master's stacks, found {sorted(lines) or 'none'}")
    cascode_gate = lines.pop()
    ordered = order_stacks([stack for stack in stacks if stack.gate in (master_gate, cascode_gate)], supply)

    # a unit is a source stack under a cascode stack, named by where its drain goes
    gates = {device.gate for device in devices}
    unit_role = {}
    for stack in ordered:
        if stack.gate == cascode_gate and stack.source in source_drains:
            if stack.drain == master_gate:
                unit_role[stack.source] = "master"
            elif stack.drain in gates:
                unit_role[stack.source] = "reference"
            else:
                unit_role[stack.source] = "dac"

    roles = {role: [] for role in ("master", "dac", "reference", "copy", "cascode bias")}
    for stack in ordered:
        if stack.gate == master_gate:
            roles[unit_role.get(stack.drain, "copy")].append(stack)
        else:
            roles[unit_role.get(stack.source, "cascode bias")].append(stack)
    for role in ("master", "dac"):
        if not roles[role]:
            raise ValueError(f"found no {role} stacks")

    # steering switches: every other stack on a DAC unit drain, listed from its far end
    # An output switch with a segment in series is one stack, and its source is the end away from the unit.
    segments = {segment for stack in ordered for segment in stack.segments}
    outputs = {stack.drain for stack in roles["dac"] if stack.gate == cascode_gate}
    switches = []
    for stack in find_stacks([device for device in devices if device not in segments], ports):
        on_unit = [end for end in stack.ends if end in outputs]
        if on_unit:
            far = stack.drain if on_unit[0] == stack.source else stack.source
            switches.append(oriented(stack, far))
    if not switches:
        raise ValueError("found no steering switches on the DAC unit drains")
    return WeightDevices(roles, switches, cascode_gate)


# small-signal algebra

def stack_gmid(segments, body=True):
    """dI/dVg of a series stack over its DC current, its segments listed from the source end.

    Segment k between nodes v[k] (source side) and v[k+1] carries
    i = gm (vg - v[k]) - gmb v[k] + gds (v[k+1] - v[k]), solved with vg = 1 and the outer nodes and the bulk held.
    """
    count = len(segments)
    if not count:
        raise ValueError("a stack needs a segment")
    currents = [abs(segment["ids"]) for segment in segments]
    if min(currents) <= 0 or max(currents) > 1.01 * min(currents):
        raise ValueError(f"the segments of a stack carry {', '.join(f'{c:.4g}' for c in currents)} A")

    # unknowns: i, then v[1] .. v[count-1]
    matrix, rhs = np.zeros((count, count)), np.zeros(count)
    for k, segment in enumerate(segments):
        gm, gds = segment["gm"], segment["gds"]
        gmb = segment["gmb"] if body else 0.0
        matrix[k, 0] = 1.0
        if k > 0:
            matrix[k, k] += gm + gmb + gds
        if k + 1 < count:
            matrix[k, k + 1] -= gds
        rhs[k] = gm
    slope = np.linalg.solve(matrix, rhs)[0]
    gmid = slope / (sum(currents) / count)
    if not np.isfinite(gmid):
        raise ValueError("the stack's gm/ID is not a number")
    return float(gmid)


def segment_gmid(segment):
    if segment["ids"] == 0:
        raise ValueError("a segment carries no current")
    return segment["gm"] / abs(segment["ids"])


# vectors

def read_raw(path):
    """{name: value} of an ASCII rawfile holding one operating point."""
    lines = Path(path).read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path} has no variable list")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no readable variable and point counts") from None
    if points != 1:
        raise ValueError(f"{path} holds {points} points, not one operating point")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: unreadable variable line '{line.strip()}'")
        # ngspice wraps device quantities by their unit, as in i(@n.x1.nmos[ids])
        wrapped = re.fullmatch(r"[iv]\((@.*)\)", words[1].lower())
        names.append(wrapped.group(1) if wrapped else words[1].lower())
    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise ValueError(f"{path} has no values after its {count} variables")
    words = " ".join(rest[1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise ValueError(f"{path} holds {len(words) - 1} values for {count} variables")
    try:
        return dict(zip(names, map(float, words[1:])))
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None


def segment_values(vectors, device):
    values = {}
    for quantity in QUANTITIES:
        probe = device.probe(quantity).lower()
        if probe not in vectors:
            raise ValueError(f"no vector {probe}")
        values[quantity] = vectors[probe]
    return values


# readings

@dataclass
class Reading:
    role: str
    name: str
    cascode: bool = False
    gmid: float = None
    segment_gmids: tuple = ()
    margin: float = None
    current: float = 0.0


def read_state(weights, vectors):
    """Every weight stack and steering switch at one operating point. An off switch or an off copy has no
    gm/ID. A master, DAC or reference stack must carry current."""
    readings = []
    for role, stacks in weights.roles.items():
        for stack in sorted(stacks, key=lambda stack: natural(stack.name())):
            segments = [segment_values(vectors, device) for device in stack.segments]
            drain_end = segments[-1]
            if max(abs(segment["ids"]) for segment in segments) < OFF_CURRENT:
                if role in ("master", "dac", "reference"):
                    raise ValueError(f"the {role} stack {stack.name()} carries no current")
                readings.append(Reading(role, stack.name(), stack.gate == weights.cascode_gate,
                                        current=abs(drain_end["ids"])))
                continue
            readings.append(Reading(role, stack.name(), stack.gate == weights.cascode_gate, stack_gmid(segments),
                                    tuple(map(segment_gmid, segments)), drain_end["vds"] - drain_end["vdss"],
                                    abs(drain_end["ids"])))
    for stack in sorted(weights.switches, key=lambda stack: natural(stack.name())):
        segments = [segment_values(vectors, device) for device in stack.segments]
        on = segments[0]["vgs"] > segments[0]["vth"]
        readings.append(Reading("switch", stack.name(), gmid=stack_gmid(segments) if on else None,
                                segment_gmids=tuple(map(segment_gmid, segments)) if on else (),
                                current=abs(segments[-1]["ids"])))
    return readings


def worst(readings_by_state):
    """The figures, each the worst over the states, and the stack or switch behind each."""
    everything = [reading for readings in readings_by_state for reading in readings]
    judged = [reading for reading in everything if reading.gmid is not None]
    dac = [reading for reading in everything if reading.role == "dac"]
    master_cascodes = [reading for reading in everything if reading.role == "master" and reading.cascode]
    if not judged or not dac or not master_cascodes:
        raise ValueError("no weight stacks were read")
    highest = max(judged, key=lambda reading: reading.gmid)
    lowest = min(dac, key=lambda reading: reading.margin)
    master = min(master_cascodes, key=lambda reading: reading.margin)

    errors = []
    for readings in readings_by_state:
        units = [reading.current for reading in readings if reading.role == "dac" and reading.cascode]
        masters = [reading.current for reading in readings if reading.role == "master" and reading.cascode]
        if not units or not masters:
            raise ValueError("a state has no DAC or master units")
        errors.append((sum(units) / len(units)) / (sum(masters) / len(masters)) * 100 - 100)

    figures = {
        "gmid_max": highest.gmid,
        "margin_min_mv": lowest.margin * 1e3,
        "master_cascode_margin_mv": master.margin * 1e3,
        "master_copy_error_pct": max(errors, key=abs),
    }
    return figures, {"gmid_max": highest.name, "margin_min_mv": lowest.name, "master_cascode_margin_mv": master.name}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def describe(reading):
    if reading.role == "switch":
        return f"switch {reading.name} " + ("off" if reading.gmid is None else f"on, gm/ID {reading.gmid:.3f}")
    part = "cascode" if reading.cascode else "source"
    if reading.gmid is None:
        return f"{reading.role} {part} {reading.name}: off, {reading.current * 1e12:.1f} pA"
    segments = " ".join(f"{value:.3f}" for value in reading.segment_gmids)
    return (f"{reading.role} {part} {reading.name}: gm/ID {reading.gmid:.3f} (segments {segments}), "
            f"{reading.current * 1e9:.3f} nA, drain-end margin {reading.margin * 1e3:.1f} mV")


# deck

def neuron_connection(port):
    """What the readback deck ties each neuron pin to."""
    fixed = {"vdd": "vdd", "vss": GROUND, "ibias": MASTER_GATE, "vref": "vref", "vrst": "vrst", "clr": "clr",
             "spike": "spike", "mem": "mem", "trim3": "high"}
    if port in fixed:
        return fixed[port]
    if re.fullmatch(r"sel\d", port):
        return port
    if re.fullmatch(r"code0_\d|w\d_\d", port):
        return "high"
    if re.fullmatch(r"trim\d|leak_en\d", port):
        return "low"
    raise ValueError(f"the readback deck has no connection for the neuron pin {port}")


def deck(header, netlist, neuron_ports, devices, osdi=None):
    """Both operating points: every DAC on its dump side, then every select line on at code 15 with the
    membrane held."""
    selects = sorted(port for port in neuron_ports if re.fullmatch(r"sel\d", port))
    pins = [neuron_connection(port) for port in neuron_ports]
    lines = [
        "* spenfire operating-point readback",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{NEURON}"',
        ".option savecurrents",
        "* A 1 TOhm shunt on every node lets the operating point converge by gmin stepping.",
        ".option rshunt=1e12",
        ".option abstol=1e-13 vntol=1e-7",
        "",
        "vvdd vdd 0 {vdd}",
        "vvref vref 0 {vref}",
        "vvrst vrst 0 {vrst}",
        f"ibias {MASTER_GATE} 0 {{ibias}}",
        "vhigh high 0 {vdd}",
        "vlow low 0 0",
        "",
        "* dump state: selects low, membrane reset to vrst, hold open",
        *(f"v{select} {select} 0 0" for select in selects),
        "vclr clr 0 {vdd}",
        f"vhold hold 0 {HOLD}",
        "rhold hold mem 1e15",
        "",
        "xn " + " ".join(pins) + " spf_neuron",
        "",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "set filetype=ascii",
        "save vdd mem",
        # one save line a device: from one very long line ngspice kept no vdd
        *("save " + " ".join(device.probe(quantity) for quantity in QUANTITIES) for device in devices),
        "op",
        "write readback_dump.raw",
        "",
        f"* delivering state: every select on, membrane held at {HOLD} V",
        "let supply = v(vdd)",
        'set supply = "$&supply"',
        *(f"alter v{select} dc = $supply" for select in selects),
        "alter vclr dc = 0",
        "alter rhold = 1",
        "op",
        "write readback_delivering.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Run a deck in the folder and return its log. A failed run or an operating point that needed the
    transient fallback raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    check_log(log, result.returncode, path.with_suffix(".log"))
    return log


def check_log(log, returncode, where):
    if returncode != 0 or FAILURE.search(log):
        raise RuntimeError(f"ngspice failed, see {where}")
    if FALLBACK.search(log):
        raise RuntimeError(f"an operating point converged only by the transient fallback, see {where}")


def osdi_path():
    """signoff's start-up file loads the kit's OSDI. Outside signoff the deck loads PSP itself."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    # the deck's own top level, flattened through the neuron
    ports, devices = neuron_devices(netlist.read_text(), neuron_connection)
    top_nets = {SUPPLY, GROUND, *map(neuron_connection, ports)}
    weights = weight_devices(devices, top_nets)
    probed = [device for stacks in weights.roles.values() for stack in stacks for device in stack.segments]
    probed += [device for stack in weights.switches for device in stack.segments]
    counts = ", ".join(f"{len(stacks)} {role}" for role, stacks in weights.roles.items())
    print(f"weight stacks: {counts}; {len(weights.switches)} steering switches; cascode line {weights.cascode_gate}")

    run_ngspice(folder, "readback", deck(header, netlist, ports, probed, osdi_path()))
    readings = []
    for state in STATES:
        vectors = read_raw(folder / f"readback_{state}.raw")
        if state == "delivering" and not abs(vectors["v(mem)"] - HOLD) < 1e-3:
            raise ValueError(f"the membrane sits at {vectors['v(mem)']:.4f} V, not at the hold of {HOLD} V")
        readings.append(read_state(weights, vectors))
        print(f"state {state}")
        for reading in readings[-1]:
            print("  " + describe(reading))

    figures, places = worst(readings)
    for name, value in figures.items():
        if name in places:
            print(f"{name} comes from {places[name]}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, np.linalg.LinAlgError) as error:
        print(f"readback: {error}", file=sys.stderr)
        sys.exit(1)
