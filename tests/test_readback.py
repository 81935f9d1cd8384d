import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import readback  # noqa: E402
import stack_known_answer  # noqa: E402
import unit_montecarlo  # noqa: E402

# tt, 0 C, 20 nA: two 0.15 by 10 um segments from the source end, and one 0.15 by 20 um device
SOURCE_SEGMENT = {"ids": 1.999869e-08, "gm": 1.212361e-07, "gmb": 2.111251e-08, "gds": 2.901797e-07}
DRAIN_SEGMENT = {"ids": 1.999698e-08, "gm": 2.478933e-07, "gmb": 3.859856e-08, "gds": 2.089214e-10}
SINGLE_GMID = 1.843983e-07 / 1.999832e-08
TOP_NETS = {"vdd", "0", "ibias", "vcp", "sel", "out"}


def toy_devices(name):
    subcircuits = readback.read_netlist((CASES / name).read_text())
    return readback.flatten(subcircuits, [("xn", ["vdd", "0", "ibias", "vcp", "sel", "out"], "toy_core")])


def segment_names(stack):
    return [segment.path for segment in stack.segments]


# stack algebra

def test_lone_segment_returns_its_own_gmid():
    assert readback.stack_gmid([SOURCE_SEGMENT]) == pytest.approx(1.212361e-07 / 1.999869e-08)
    assert readback.stack_gmid([DRAIN_SEGMENT], body=False) == pytest.approx(2.478933e-07 / 1.999698e-08)


def test_stack_matches_one_device_of_its_length():
    stack = readback.stack_gmid([SOURCE_SEGMENT, DRAIN_SEGMENT])
    assert stack == pytest.approx(9.248, abs=0.01)
    assert abs(stack / SINGLE_GMID - 1) < 0.005


def test_swapped_order_is_caught():
    swapped = readback.stack_gmid([DRAIN_SEGMENT, SOURCE_SEGMENT])
    assert swapped == pytest.approx(12.39, abs=0.02)
    assert swapped / SINGLE_GMID - 1 > 0.3


def test_dropped_body_effect_is_caught():
    without = readback.stack_gmid([SOURCE_SEGMENT, DRAIN_SEGMENT], body=False)
    assert without == pytest.approx(9.477, abs=0.01)
    assert without / SINGLE_GMID - 1 > 0.02


def test_three_unequal_segments_solve_the_series_network():
    # gm 3, 2 and 1 uS from the source end, gds 0.1 uS, no body effect, 1 uA: by hand, i = 65.0909/22.0909 uS.
    # In the other order i = 23.0968/22.0323 uS.
    segments = [{"ids": 1e-6, "gm": gm * 1e-6, "gmb": 0.0, "gds": 1e-7} for gm in (3, 2, 1)]
    assert readback.stack_gmid(segments) == pytest.approx(65.0909 / 22.0909, rel=1e-4)
    assert readback.stack_gmid(segments[::-1]) == pytest.approx(23.0968 / 22.0323, rel=1e-4)


def test_segments_with_different_currents_fail():
    with pytest.raises(ValueError):
        readback.stack_gmid([SOURCE_SEGMENT, dict(DRAIN_SEGMENT, ids=2.5e-8)])
    with pytest.raises(ValueError):
        readback.stack_gmid([])


# stack finding

@pytest.mark.parametrize("case", ["readback_schematic.spice", "readback_extracted.spice"])
def test_stacks_are_found_and_ordered_from_the_source_end(case):
    weights = readback.weight_devices(toy_devices(case), TOP_NETS)
    assert weights.cascode_gate == "vcp"
    counts = {role: len(stacks) for role, stacks in weights.roles.items()}
    assert counts == {"master": 4, "dac": 2, "reference": 2, "copy": 2, "cascode bias": 1}
    for stack in weights.roles["master"] + weights.roles["dac"]:
        if stack.gate == "ibias":
            assert stack.source == "vdd" and len(stack.segments) == 2
        else:
            assert stack.source.endswith("n2") and len(stack.segments) == 2
    assert sorted(stack.drain for stack in weights.roles["dac"]) == ["xn.d0", "xn.xu0.n2" if "schematic" in case
                                                                   else "xn.xu0_n2"]
    assert len(weights.switches) == 2


def test_schematic_stack_order_and_probes():
    weights = readback.weight_devices(toy_devices("readback_schematic.spice"), TOP_NETS)
    master = next(stack for stack in weights.roles["master"] if stack.gate == "ibias")
    assert segment_names(master) == ["xn.xm0.xs1", "xn.xm0.xs2"]
    bias = weights.roles["cascode bias"][0]
    assert segment_names(bias) == ["xn.xb1", "xn.xb2"] and bias.drain == "vcp"
    assert master.segments[0].probe("gmb") == "@n.xn.xm0.xs1.nsg13_lv_pmos[gmb]"
    assert sorted(stack.name() for stack in weights.switches) == ["xn.xsd", "xn.xso"]


def test_extracted_stack_order_and_probes():
    weights = readback.weight_devices(toy_devices("readback_extracted.spice"), TOP_NETS)
    names = sorted(segment_names(stack) for stack in weights.roles["master"])
    assert names == [["xn.x0", "xn.x1"], ["xn.x2", "xn.x3"], ["xn.x4", "xn.x5"], ["xn.x6", "xn.x7"]]
    assert weights.roles["dac"][0].segments[0].probe("gm") == "@n.xn.x13.nsg13_lv_pmos[gm]"
    assert sorted(stack.name() for stack in weights.switches) == ["xn.x19", "xn.x20"]


def test_a_port_splits_a_stack():
    first = readback.Device("xa", "sg13_lv_pmos", "m", "g", "vdd", "vdd")
    second = readback.Device("xb", "sg13_lv_pmos", "out", "g", "m", "vdd")
    assert len(readback.find_stacks([first, second], {"vdd"})) == 1
    assert len(readback.find_stacks([first, second], {"vdd", "m"})) == 2


def test_a_stack_with_two_candidate_source_ends_fails():
    def stack(drain, source):
        return readback.Stack((readback.Device(f"x{drain}", "sg13_lv_pmos", drain, "g", source, "vdd"),), drain, source)

    feeds = [stack("a", "vdd"), stack("b", "vdd")]
    assert [s.source for s in readback.order_stacks([*feeds, stack("c", "a")], "vdd")] == ["vdd", "vdd", "a"]
    with pytest.raises(ValueError, match="source end"):
        readback.order_stacks([*feeds, stack("b", "a")], "vdd")
    with pytest.raises(ValueError, match="source end"):
        readback.order_stacks([stack("vdd", "vdd")], "vdd")


def test_a_core_without_dac_units_or_switches_fails():
    devices = toy_devices("readback_schematic.spice")
    with pytest.raises(ValueError, match="no dac stacks"):
        readback.weight_devices([d for d in devices if not d.path.startswith("xn.xu0.")], TOP_NETS)
    with pytest.raises(ValueError, match="no steering switches"):
        readback.weight_devices([d for d in devices if d.path not in ("xn.xso", "xn.xsd")], TOP_NETS)


def test_a_stack_that_cannot_be_ordered_fails():
    with pytest.raises(ValueError, match="source end"):
        readback.weight_devices(toy_devices("readback_unordered.spice"), TOP_NETS)


def test_garbled_or_incomplete_netlists_fail():
    with pytest.raises(ValueError):
        readback.read_netlist(".subckt toy_core a b\nxs1 a b a a sg13_lv_pmos\n")
    with pytest.raises(ValueError):
        readback.read_netlist(".ends\n")
    with pytest.raises(ValueError):
        readback.read_netlist(".subckt toy_core a b\nx1\n.ends\n")
    with pytest.raises(ValueError, match="does not define"):
        readback.flatten({}, [("xn", ["a"], "toy_core")])
    with pytest.raises(ValueError):
        readback.flatten(readback.read_netlist(".subckt toy_core a b\n.ends\n"), [("xn", ["a"], "toy_core")])


def test_missing_netlist_makes_the_command_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    (tmp_path / "header.spice").write_text(".temp 27\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools/readback.py")], env=environment, capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode != 0 and "absent.spice" in done.stderr


# vectors and logs

RAW = """Title: * readback
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\t@n.xn.x1.nsg13_lv_pmos[gm]\tadmittance
\t2\ti(@n.xn.x1.nsg13_lv_pmos[ids])\tcurrent
Values:
 0\t1.080000000000000e+00
\t2.400000000000000e-07
\t2.000000000000000e-08
"""


def test_raw_file_is_read_with_unwrapped_names(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    vectors = readback.read_raw(path)
    assert vectors == {"v(vdd)": 1.08, "@n.xn.x1.nsg13_lv_pmos[gm]": 2.4e-7, "@n.xn.x1.nsg13_lv_pmos[ids]": 2e-8}


@pytest.mark.parametrize("text", [RAW.replace("\t2.000000000000000e-08\n", ""), RAW.replace("2.4000", "x.4000"),
                                  RAW.replace("No. Points: 1", "No. Points: 2"), RAW.split("Values:")[0], ""])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        readback.read_raw(path)


def test_missing_raw_file_or_vector_fails(tmp_path):
    with pytest.raises(OSError):
        readback.read_raw(tmp_path / "absent.raw")
    device = readback.Device("xn.x1", "sg13_lv_pmos", "d", "g", "s", "b")
    with pytest.raises(ValueError, match="no vector"):
        readback.segment_values({"@n.xn.x1.nsg13_lv_pmos[gm]": 1e-7}, device)


def test_transient_fallback_and_failures_are_caught():
    readback.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0, "x")
    for log in ("Warning: source stepping failed\nNote: Transient op started\n",
                "Note: Transient op started\nNote: Transient op finished successfully\n"):
        with pytest.raises(RuntimeError, match="fallback"):
            readback.check_log(log, 0, "x")
    with pytest.raises(RuntimeError):
        readback.check_log("Error: unknown subckt\n", 0, "x")
    with pytest.raises(RuntimeError):
        readback.check_log("", 1, "x")


# readings and the worst of both states

def toy_vectors(weights, vgs):
    vectors = {}
    for stacks in weights.roles.values():
        for stack in stacks:
            for device, values in zip(stack.segments, (SOURCE_SEGMENT, DRAIN_SEGMENT)):
                for quantity in readback.QUANTITIES:
                    vectors[device.probe(quantity)] = values.get(quantity, 0.3)
    for stack in weights.switches:
        for device in stack.segments:
            switch = {"ids": 2e-8, "gm": 1e-7, "gmb": 0.0, "gds": 1e-6, "vth": 0.4, "vds": 0.01, "vdss": 0.1,
                      "vgs": vgs[stack.name()]}
            vectors.update({device.probe(quantity): switch[quantity] for quantity in readback.QUANTITIES})
    return vectors


def test_a_segmented_switch_is_one_stack_from_its_far_end():
    text = (ROOT / "tests/cases/readback_schematic.spice").read_text()
    text = text.replace("xso d0 sel out vss sg13_lv_nmos w=0.15u l=0.5u",
                        "xso d0 sel so vss sg13_lv_nmos w=0.15u l=0.5u\nxsm so sel out vss sg13_lv_nmos w=0.15u l=0.13u")
    subcircuits = readback.read_netlist(text)
    devices = readback.flatten(subcircuits, [("xn", ["vdd", "0", "ibias", "vcp", "sel", "out"], "toy_core")])
    weights = readback.weight_devices(devices, TOP_NETS)
    stack = next(stack for stack in weights.switches if len(stack.segments) == 2)
    assert stack.name() == "xn.xsm xso" and stack.source == "out" and stack.drain == "xn.d0"


def test_off_switch_is_listed_but_not_judged():
    weights = readback.weight_devices(toy_devices("readback_schematic.spice"), TOP_NETS)
    readings = readback.read_state(weights, toy_vectors(weights, {"xn.xso": 1.0, "xn.xsd": 0.0}))
    switches = {reading.name: reading.gmid for reading in readings if reading.role == "switch"}
    assert switches == {"xn.xso": pytest.approx(5.0), "xn.xsd": None}
    pairs = [reading for reading in readings if len(reading.segment_gmids) == 2]
    assert len(pairs) == 9 and all(reading.gmid == pytest.approx(9.248, abs=0.01) for reading in pairs)
    assert "off" in readback.describe(next(r for r in readings if r.name == "xn.xsd"))


def test_an_off_copy_is_listed_but_a_dac_stack_without_current_fails():
    weights = readback.weight_devices(toy_devices("readback_schematic.spice"), TOP_NETS)
    vectors = toy_vectors(weights, {"xn.xso": 1.0, "xn.xsd": 0.0})
    copy = weights.roles["copy"][0] if weights.roles["copy"] else weights.roles["cascode bias"][0]
    for device in copy.segments:
        vectors[device.probe("ids")] = 4e-11
    readings = readback.read_state(weights, vectors)
    off = next(r for r in readings if r.name == copy.name())
    assert off.gmid is None and "off" in readback.describe(off)
    for device in weights.roles["dac"][0].segments:
        vectors[device.probe("ids")] = 4e-11
    with pytest.raises(ValueError, match="carries no current"):
        readback.read_state(weights, vectors)


def reading(role, gmid, margin=0.2, current=2e-8, cascode=True, name="x"):
    return readback.Reading(role, name, cascode, gmid, (), margin, current)


def test_worst_is_taken_over_both_states_in_either_order():
    dump = [reading("master", 10.1, margin=-0.02, current=2.0e-8, name="master in dump"),
            reading("dac", 10.3, margin=0.09, current=2.01e-8),
            reading("dac", 10.0, margin=0.07, cascode=False, name="dac source in dump"),
            reading("switch", None, margin=None, name="off switch")]
    delivering = [reading("master", 10.2, margin=0.03, current=2.0e-8),
                  reading("dac", 11.7, margin=0.12, current=1.99e-8, name="dac in delivering"),
                  reading("switch", 4.0, margin=None)]
    for states in ([dump, delivering], [delivering, dump]):
        figures, places = readback.worst(states)
        assert figures["gmid_max"] == pytest.approx(11.7)
        assert figures["margin_min_mv"] == pytest.approx(70)
        assert figures["master_cascode_margin_mv"] == pytest.approx(-20)
        assert figures["master_copy_error_pct"] == pytest.approx(0.5)
        assert places == {"gmid_max": "dac in delivering", "margin_min_mv": "dac source in dump",
                          "master_cascode_margin_mv": "master in dump"}


def test_copy_error_keeps_its_sign():
    low = [reading("master", 10, current=2e-8), reading("dac", 10, current=1.98e-8)]
    high = [reading("master", 10, current=2e-8), reading("dac", 10, current=2.002e-8)]
    for states in ([low, high], [high, low]):
        assert readback.worst(states)[0]["master_copy_error_pct"] == pytest.approx(-1.0)


def test_no_weight_stacks_fail():
    with pytest.raises(ValueError):
        readback.worst([[reading("switch", 4.0)]])


# deck

def test_deck_reads_back_both_states():
    subcircuits = readback.read_netlist(readback.NEURON.read_text())
    ports = subcircuits["spf_neuron"].ports
    device = readback.Device("xn.xcore.x7", "sg13_lv_pmos", "d", "g", "s", "b")
    text = readback.deck(Path("header.spice"), Path("cells.spice"), ports, [device])
    dump, delivering = text.split("alter rhold = 1")
    assert dump.count("\nop\n") == 1 and delivering.count("\nop\n") == 1
    assert "alter vsel7 dc = $supply" in dump and "alter" not in delivering
    assert ".option savecurrents" in text
    for quantity in ("ids", "gm", "gds", "gmb", "vth", "vds", "vdss"):
        assert f"@n.xn.xcore.x7.nsg13_lv_pmos[{quantity}]" in text
    neuron = next(line for line in text.splitlines() if line.startswith("xn "))
    assert len(neuron.split()) == len(ports) + 2 and neuron.split()[1:4] == ["vdd", "0", "ibias"]


def test_unknown_neuron_pin_fails():
    with pytest.raises(ValueError):
        readback.neuron_connection("trim_in")


# block benches

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_mismatch_header_switches_the_mos_sections_and_fixes_the_seed():
    text = unit_montecarlo.mismatch_header(HEADER, seed=7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text and "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "res_typ\n" in text and ".option seed=7 reltol=1e-4" in text
    ss = unit_montecarlo.mismatch_header(HEADER.replace("mos_tt", "mos_ss").replace(".option seed=1 ", ".option "))
    assert ss.startswith(".option seed=1\n") and "mos_ss_mismatch" in ss


def test_mismatch_header_needs_a_plain_mos_section():
    with pytest.raises(ValueError):
        unit_montecarlo.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_mismatch"))


def test_unit_spread_is_sigma_over_mean():
    mean, sigma = unit_montecarlo.spread([19e-9, 20e-9, 21e-9])
    assert mean == pytest.approx(20e-9) and sigma == pytest.approx(5.0)
    with pytest.raises(ValueError):
        unit_montecarlo.spread([20e-9] * 5)
    with pytest.raises(ValueError):
        unit_montecarlo.spread([20e-9, 0.0])


def test_unit_currents_need_every_unit():
    vectors = {f"i(vd{k})": 2e-8 for k in range(3)}
    assert list(unit_montecarlo.unit_currents(vectors, 3)) == [2e-8] * 3
    with pytest.raises(ValueError):
        unit_montecarlo.unit_currents(vectors, 4)


def test_known_answer_compares_the_ordered_stack():
    vectors = {}
    for device, values in zip((*stack_known_answer.SEGMENTS, stack_known_answer.SINGLE),
                              (SOURCE_SEGMENT, DRAIN_SEGMENT, {"ids": 1.999832e-08, "gm": 1.843983e-07})):
        for quantity in readback.QUANTITIES:
            vectors[device.probe(quantity)] = values.get(quantity, 0.0)
    stack, figures = stack_known_answer.compare(vectors)
    assert segment_names(stack) == ["xa", "xb"]
    assert figures["stack_error_pct"] == pytest.approx(0.30, abs=0.02)
    assert figures["without_gmb_error_pct"] == pytest.approx(2.78, abs=0.02)


def test_known_answer_header_is_set_to_0_c():
    assert ".temp 0\n" in stack_known_answer.at_temperature(HEADER)
    with pytest.raises(ValueError):
        stack_known_answer.at_temperature(HEADER.replace(".temp 27\n", ""))
