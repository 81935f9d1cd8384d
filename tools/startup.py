#!/usr/bin/env python3
"""Start-up of synapse 0's full scale, on the schematic or the extracted core.

The deck benches/startup.sp reads the current of synapse 0's dump load by its schematic name. An
extracted core renumbers its devices, so this command finds the load by its nets (an NMOS diode from
synapse 0's dump net to ground, under the core), puts its name in the deck's probe and runs the deck.
"""

import os
import re
import sys
from pathlib import Path

import drift
import readback

DECK = Path("benches/startup.sp")
SCHEMATIC_DEVICE = "xn.xcore.xdac0.xdump"
MODEL = "sg13_lv_nmos"
CORE = "xn.xcore."
DUMP_NET = re.compile(r"xdac0[._]dump")
TOP_PORTS = {"vss": readback.GROUND}


def dump_load(devices):
    """The one NMOS diode of synapse 0's dump net to ground under the core."""
    found = []
    for device in devices:
        if device.model != MODEL or not device.path.startswith(CORE):
            continue
        ends = {device.drain, device.source}
        net = device.gate[len(CORE):] if device.gate.startswith(CORE) else ""
        if (device.gate in ends and readback.GROUND in ends and device.bulk == readback.GROUND
                and DUMP_NET.fullmatch(net)):
            found.append(device)
    if len(found) != 1:
        names = ", ".join(device.path for device in found) or "none"
        raise ValueError(f"expected one dump load of synapse 0 under the core, found {names}")
    return found[0]


def neuron_devices(netlist_text):
    """Every MOS device of the neuron, placed as xn with the fixture's net names."""
    _, devices = readback.neuron_devices(netlist_text, lambda port: TOP_PORTS.get(port, port))
    return devices


def with_probe(body, device):
    """The deck with the schematic device's probe replaced by the found device's."""
    old = f"@n.{SCHEMATIC_DEVICE}.n{MODEL}[ids]"
    if body.count(old) < 2:
        raise ValueError(f"{DECK} must save and read {old}")
    return body.replace(old, device.probe("ids"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    device = dump_load(neuron_devices(netlist.read_text()))
    print(f"dump load of synapse 0: {device.path}")

    deck = drift.neuron_deck(DECK, header, netlist, lambda body: with_probe(body, device))
    log = drift.run(folder, "startup", deck)
    found = drift.figures(log, ["settle_us"])
    print(f"settle_us = {found['settle_us']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
