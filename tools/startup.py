#!/usr/bin/env python3
"""Start-up of synapse 0's full scale, on the schematic or the extracted core.

The deck benches/startup.sp reads synapse 0's full scale as the sum of its four dump switches' currents,
by their schematic names. An extracted core renumbers its devices, so this command finds the switches by
their nets (bit k's unit drain to the dump line, gated by bit k's inverted enable), puts their names in
the deck's probes and runs the deck.
"""

import os
import re
import sys
from pathlib import Path

import drift
import readback

DECK = Path("benches/startup.sp")
MODEL = "sg13_lv_nmos"
CORE = "xn.xcore."
DUMP = "xn.dump"
BITS = range(4)
ENABLE_NET = re.compile(r"xdac0([._])enb(\d)")
TOP_PORTS = {"vss": readback.GROUND}
RAMP = re.compile(r"^\.param ramp = \S+$", re.M)
HEADER_RAMP = re.compile(r"^\.param\s+ramp\s*=", re.M | re.I)


def schematic_probe(bit):
    return f"@n.{CORE}xdac0.xsd{bit}.n{MODEL}[ids]"


def core_net(net):
    return net[len(CORE):] if net.startswith(CORE) else ""


def dump_switches(devices):
    """Synapse 0's dump switches under the core, by bit."""
    found = {bit: [] for bit in BITS}
    for device in devices:
        if device.model != MODEL or not device.path.startswith(CORE):
            continue
        enable = ENABLE_NET.fullmatch(core_net(device.gate))
        if not enable:
            continue
        separator, bit = enable.group(1), int(enable.group(2))
        drain_net = f"{CORE}xdac0{separator}d{bit}"
        if {device.drain, device.source} == {drain_net, DUMP} and device.bulk == readback.GROUND:
            found.setdefault(bit, []).append(device)
    wrong = [bit for bit in BITS if len(found.get(bit, [])) != 1] + [bit for bit in found if bit not in BITS]
    if wrong:
        listing = "; ".join(f"bit {bit}: " + (", ".join(d.path for d in found.get(bit, [])) or "none")
                            for bit in sorted(set(wrong)))
        raise ValueError(f"expected one dump switch of synapse 0 for each bit under the core, found {listing}")
    return [found[bit][0] for bit in BITS]


def neuron_devices(netlist_text):
    """Every MOS device of the neuron, placed as xn with the fixture's net names."""
    _, devices = readback.neuron_devices(netlist_text, lambda port: TOP_PORTS.get(port, port))
    return devices


def with_probes(body, switches):
    """The deck with each schematic switch's probe replaced by the found switch's."""
    for bit, device in zip(BITS, switches):
        old = schematic_probe(bit)
        if body.count(old) < 2:
            raise ValueError(f"{DECK} must save and read {old}")
        body = body.replace(old, device.probe("ids"))
    return body


def with_ramp(body, header):
    """The deck without its own ramp time where the header sets one (signoff sim --at ramp=10u)."""
    if len(RAMP.findall(body)) != 1:
        raise ValueError(f"{DECK} needs one ramp parameter")
    return RAMP.sub("", body) if HEADER_RAMP.search(header) else body


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    switches = dump_switches(neuron_devices(netlist.read_text()))
    print("dump switches of synapse 0: " + ", ".join(device.path for device in switches))

    deck = drift.neuron_deck(DECK, header, netlist, lambda body: with_ramp(with_probes(body, switches), header))
    log = drift.run(folder, "startup", deck)
    found = drift.figures(log, ["settle_us"])
    print(f"settle_us = {found['settle_us']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
