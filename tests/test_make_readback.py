import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import make_readback  # noqa: E402


def test_every_weight_device_is_listed_once():
    names = [name for name, _ in make_readback.weight_devices()]
    assert len(names) == len(set(names))
    # 10 master units and 8 x 15 DAC units of three devices, and 5 cascode bias devices
    assert len(names) == 10 * 3 + 8 * 15 * 3 + 5
    assert "n.xn.xcore.xmirror.xm9.xc.nsg13_lv_pmos" in names
    assert "n.xn.xdac7.xu14.xs2.nsg13_lv_pmos" in names
    assert "n.xn.xcore.xdac0.xu0.xs1.nsg13_lv_pmos" in names


def test_both_switches_of_every_bit_are_listed():
    switches = [name for name, _ in make_readback.switches()]
    assert len(switches) == 8 * 4 * 2
    assert "n.xn.xdac3.xso2.nsg13_lv_nmos" in switches
    assert "n.xn.xcore.xdac0.xsd3.nsg13_lv_nmos" in switches


def test_deck_reads_back_both_states():
    deck = make_readback.deck(make_readback.weight_devices(), make_readback.switches())
    assert deck.count("\nop\n") == 2
    dump, delivering = deck.split("alter rhold = 1")
    assert "alter vsel7 dc = $supply" in dump
    assert "alter" not in delivering
    for quantity in ("ids", "gm", "gds", "vth"):
        assert f"@n.xn.xdac5.xu3.xc.nsg13_lv_pmos[{quantity}]" in deck
    assert deck.rstrip().endswith(".end")


def test_committed_deck_is_current():
    deck = make_readback.deck(make_readback.weight_devices(), make_readback.switches())
    assert (ROOT / "benches/readback.sp").read_text() == deck
