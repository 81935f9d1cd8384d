import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import readback  # noqa: E402
import startup  # noqa: E402

CELLS = ["spf_core", "spf_mirror", "spf_dac", "spf_unit", "spf_integrator", "spf_comparator", "spf_pulse",
         "spf_startup"]
CORE_CASE = ROOT / "tests/cases/startup_core.spice"


def toy(text):
    subcircuits = readback.read_netlist(text)
    return readback.flatten(subcircuits, [("xn.xcore", ["vdd", "0", "s0", "xn.dump", "xn.out0"], "toy_core")])


def test_schematic_switches_are_found_by_their_nets():
    text = "".join((ROOT / f"cells/{cell}.spice").read_text() for cell in CELLS)
    text += ".subckt spf_follower vdd vss vbp vcp mem dump\n.ends spf_follower\n"
    switches = startup.dump_switches(startup.neuron_devices(text))
    assert [device.path for device in switches] == [f"xn.xcore.xdac0.xsd{bit}" for bit in range(4)]


def test_renumbered_switches_with_swapped_ends_are_found_in_bit_order():
    switches = startup.dump_switches(toy(CORE_CASE.read_text()))
    assert [device.path for device in switches] == ["xn.xcore.x0", "xn.xcore.x1", "xn.xcore.x2", "xn.xcore.x3"]
    assert switches[2].probe("ids") == "@n.xn.xcore.x2.nsg13_lv_nmos[ids]"


@pytest.mark.parametrize("old, new", [
    ("x3 xdac0_d3 xdac0_enb3 dump", "x3 xdac0_d3 xdac0_enb3 xdac0_n3"),
    ("x6 xdac1_d0 xdac1_enb0 dump", "x6 xdac0_d0 xdac0_enb0 dump"),
    ("x1 xdac0_d1 xdac0_enb1 dump", "x1 xdac0_d2 xdac0_enb1 dump"),
])
def test_missing_doubled_or_miswired_switch_fails(old, new):
    text = CORE_CASE.read_text()
    assert old in text
    with pytest.raises(ValueError):
        startup.dump_switches(toy(text.replace(old, new)))


def test_probes_are_replaced_in_save_and_read():
    body = (ROOT / startup.DECK).read_text()
    switches = [readback.Device(f"xn.xcore.x{9 + bit}", "sg13_lv_nmos", "d", "g", "s", "0") for bit in range(4)]
    replaced = startup.with_probes(body, switches)
    assert "xdac0.xsd" not in replaced
    for bit in range(4):
        assert replaced.count(f"@n.xn.xcore.x{9 + bit}.nsg13_lv_nmos[ids]") == 2
    with pytest.raises(ValueError):
        startup.with_probes("no probe here", switches)


def test_ramp_comes_from_the_header_when_it_sets_one():
    body = (ROOT / startup.DECK).read_text()
    assert startup.with_ramp(body, ".param vdd=1.2\n") == body
    assert ".param ramp = " not in startup.with_ramp(body, ".param vdd=1.2\n.param ramp=10u\n")
    with pytest.raises(ValueError):
        startup.with_ramp("no ramp here", "")
