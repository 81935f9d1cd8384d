import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import readback  # noqa: E402
import startup  # noqa: E402

CELLS = ["spf_core", "spf_mirror", "spf_dac", "spf_unit", "spf_integrator", "spf_comparator", "spf_pulse"]


def toy(text):
    subcircuits = readback.read_netlist(text)
    return readback.flatten(subcircuits, [("xn.xcore", ["vdd", "0", "s0"], "toy_core")])


def test_schematic_dump_load_is_found_by_its_nets():
    text = "".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS)
    device = startup.dump_load(startup.neuron_devices(text))
    assert device.path == startup.SCHEMATIC_DEVICE


def test_renumbered_load_with_swapped_ends_is_found():
    device = startup.dump_load(toy((ROOT / "tests/cases/startup_core.spice").read_text()))
    assert device.path == "xn.xcore.x1"
    assert device.probe("ids") == "@n.xn.xcore.x1.nsg13_lv_nmos[ids]"


def test_missing_or_doubled_load_fails():
    text = (ROOT / "tests/cases/startup_core.spice").read_text()
    with pytest.raises(ValueError):
        startup.dump_load(toy(text.replace("x1 vss xdac0_dump xdac0_dump vss", "x1 vss xdac0_dump xdac0_d1 vss")))
    with pytest.raises(ValueError):
        startup.dump_load(toy(text.replace("x2 xdac1_dump xdac1_dump", "x2 xdac0_dump xdac0_dump")))


def test_probe_is_replaced_in_save_and_read():
    body = (ROOT / startup.DECK).read_text()
    device = readback.Device("xn.xcore.x9", "sg13_lv_nmos", "0", "d", "d", "0")
    replaced = startup.with_probe(body, device)
    assert "xdac0.xdump" not in replaced.split(".control")[1]
    assert replaced.count("@n.xn.xcore.x9.nsg13_lv_nmos[ids]") == 2
    with pytest.raises(ValueError):
        startup.with_probe("no probe here", device)
