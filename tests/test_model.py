import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import spf_model  # noqa: E402


@pytest.fixture
def ideal():
    return spf_model.read_parameters(CASES / "model_ideal.json")


def with_values(**changes):
    values = json.loads((CASES / "model_ideal.json").read_text())
    values.update(changes)
    return spf_model.parameters_from(values)


def test_constant_current_fires_every_q_over_i(ideal):
    neuron = spf_model.Neuron(ideal)
    neuron.trim = 8
    neuron.set_clear(0.0, False)
    spikes = neuron.advance(0.0, 400e-6, 40e-9, 0.0)
    charge = ideal.capacitance[8] * (ideal.threshold - ideal.vrst)
    periods = [b - a for a, b in zip(spikes, spikes[1:])]
    assert len(periods) >= 8
    for period in periods:
        assert period == pytest.approx(charge / 40e-9, rel=0.005)


def test_leak_stretches_the_period_and_never_pulls_below_vrst(ideal):
    neuron = spf_model.Neuron(ideal)
    neuron.trim = 8
    neuron.set_clear(0.0, False)
    spikes = neuron.advance(0.0, 400e-6, 40e-9, 10e-9)
    charge = ideal.capacitance[8] * (ideal.threshold - ideal.vrst)
    assert spikes[1] - spikes[0] == pytest.approx(charge / 30e-9, rel=0.005)
    idle = spf_model.Neuron(ideal)
    idle.set_clear(0.0, False)
    assert idle.advance(0.0, 100e-6, 0.0, 3.5e-9) == []
    assert idle.v == pytest.approx(ideal.vrst)


@pytest.mark.parametrize("threshold, code", [(0.42, 5), (0.405, 7), (0.375, 11), (0.3, 15), (0.48, 0)])
def test_search_settles_on_the_largest_code_that_fires(threshold, code):
    parameters = with_values(threshold_v=threshold)
    reference = 4 * 15 * 20e-9 * 1e-6
    fires = [c for c in range(16) if parameters.capacitance[c] * (threshold - parameters.vrst) <= reference]
    assert max(fires, default=0) == code
    found, decisions = spf_model.trim_search(parameters)
    assert found == code
    assert [trial for trial, _ in decisions][0] == 8


def test_search_takes_58_cycles_and_a_loaded_code_10(ideal):
    run = spf_model.simulate(ideal, spf_model.Stimulus(first_edge=0.0, cycles=70))
    assert run.ready_at == pytest.approx(58e-6)
    loaded = spf_model.simulate(ideal, spf_model.Stimulus(first_edge=0.0, cycles=16, trim_in=11, trim_load=True))
    assert loaded.ready_at == pytest.approx(10e-6)
    assert loaded.trim == 11


def edges_until(control, state, limit=40, **inputs):
    for edge in range(1, limit + 1):
        control.edge([False] * spf_model.SYNAPSES, **inputs)
        if control.state == state:
            return edge
    return None


@pytest.mark.parametrize("load, state", [(False, "TRIAL"), (True, "SETTLE")])
def test_a_spike_high_at_release_holds_the_start(load, state):
    assert edges_until(spf_model.Control(), state, trim_load=load) == 7
    control = spf_model.Control()
    for _ in range(10):
        control.spike()
        control.edge([False] * spf_model.SYNAPSES, trim_in=6, trim_load=load)
        assert control.state in ("START", "GUARD") and control.clr and not control.ready
    assert control.trim == (6 if load else 8)
    assert edges_until(control, state) == 7


def test_a_spike_during_the_guard_restarts_the_count():
    control = spf_model.Control()
    for _ in range(2):
        control.edge([False] * spf_model.SYNAPSES)
    control.spike()
    assert edges_until(control, "TRIAL") == 8


def test_an_event_delivers_one_period_of_its_weight(ideal):
    events = {cycle: (3,) for cycle in range(6, 6 + 5)}
    stimulus = spf_model.Stimulus(first_edge=0.0, cycles=30, events=events, weights=(0, 0, 0, 10, 0, 0, 0, 0),
                                  trim_in=8, trim_load=True)
    neuron = spf_model.Neuron(ideal)
    spf_model.simulate(ideal, stimulus, neuron)
    delivered = (neuron.v - ideal.vrst) * ideal.capacitance[8]
    assert neuron.spikes == []
    assert delivered == pytest.approx(5 * 10 * 20e-9 * 1e-6, rel=1e-6)


def test_held_charge_is_c_times_the_swing(ideal):
    charge = spf_model.held_charge(ideal, 8)
    assert charge == pytest.approx(ideal.capacitance[8] * 0.3, rel=0.002)


def test_worst_is_found_in_either_order():
    assert spf_model.worst([0.5, -2.0, 1.5]) == (-2.0, 1)
    assert spf_model.worst([1.5, -2.0, 0.5]) == (-2.0, 1)
    assert spf_model.worst([3.0, 1.0]) == (3.0, 0)
    assert spf_model.worst([1.0, 3.0]) == (3.0, 1)
    with pytest.raises(ValueError):
        spf_model.worst([])


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_capacitance.json", "model_absent.json"])
def test_a_bad_parameter_file_fails(name):
    with pytest.raises(ValueError):
        spf_model.read_parameters(CASES / name)


def test_a_parameter_out_of_range_fails():
    with pytest.raises(ValueError):
        with_values(hold_us="1.9")
    with pytest.raises(ValueError):
        with_values(capacitance_pf=[4.0] * 15)


def test_model_error_is_relative_to_the_transistors():
    import model_bench
    assert model_bench.error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert model_bench.error_pct(1.0, 1.03) == pytest.approx(2.9126, rel=1e-4)
    with pytest.raises(ValueError):
        model_bench.error_pct(1.0, 0.0)


def test_pattern_table_is_read_and_a_bad_one_fails():
    import pattern_bench
    events, weights = pattern_bench.read_events(ROOT / "tests/cases/pattern.txt")
    assert len(events) == 100
    assert weights == (2, 4, 6, 8, 10, 12, 14, 15)
    for name in ("model_pattern_garbled.txt", "model_pattern_two_weights.txt"):
        with pytest.raises(ValueError):
            pattern_bench.read_events(CASES / name)


def test_population_draws_scale_the_dac_and_the_caps():
    import population
    nominal = [20e-9 * w for w in range(16)]
    even = {bit: [1.0] * count for bit, count in population.DAC_UNITS.items()}
    assert population.dac_currents(nominal, even, 1.0) == pytest.approx(nominal)
    high_lsb = {**even, 0: [1.1]}
    currents = population.dac_currents(nominal, high_lsb, 1.0)
    assert currents[1] == pytest.approx(22e-9)
    assert currents[2] == pytest.approx(40e-9)
    assert currents[3] == pytest.approx(62e-9)
    assert population.dac_currents(nominal, even, 1.25)[15] == pytest.approx(240e-9)
    caps = {name: 100.0 for name in population.TRIM_CAPS}
    drawn = dict(caps, xct2=103.0)
    capacitance = population.neuron_capacitance(np.full(16, 4e-12), caps, drawn)
    assert capacitance[4] == pytest.approx(4.003e-12)
    assert capacitance[3] == pytest.approx(4e-12)


def test_spread_is_sigma_over_mean():
    import population
    assert population.spread_pct([99.0, 101.0]) == pytest.approx(np.sqrt(2))
    with pytest.raises(ValueError):
        population.spread_pct([100.0])


def block_logs(offset_mv=2.0):
    import model_blocks
    lines = {
        "membrane": ["membrane_c8_pf = 4.1", "release_mv = -0.5", "ramp_mv_per_us = 9.8"],
        "integrator": [f"integrator_c{code}_pf = {3.2 + 0.1 * code}" for code in range(16)]
        + [f"leak{code}_na = {0.001 + 0.5 * code}" for code in range(8)] + ["hold_kohm = 3.0"],
        "dac": [f"dac_w{w}_na = {20.0 * w}" for w in range(16)]
        + [f"event_w{w}_fc = {20.0 * w + 0.5}" for w in model_blocks.EVENT_CODES],
        "loop": [f"loop{k}_{name} = {value}" for k, slope in ((1, 300.0), (2, 75.0), (3, 10.0))
                 for name, value in (("slope_mv_per_us", slope), ("delay_ns", 60.0 + 2000 / slope),
                                     ("hold_us", 1.9), ("spike_us", 0.5))],
        "noise": ["vn_uv = 234", f"trip_up_mv = {400 + offset_mv}", f"trip_down_mv = {397 + offset_mv}"],
        "comparators": [f"cmp{k}_trip_v = {0.4 + (k % 2 - 0.5) * 0.004}" for k in range(model_blocks.COMPARATORS)]
        + ["cmp_vref_v = 0.4"],
    }
    return {name: "\n".join(text) + "\n" for name, text in lines.items()}


def write_units(folder, count=100):
    names = [f"i(vd{k})" for k in range(count)]
    values = [20e-9 * (1 + 0.01 * (1 if k % 2 else -1)) for k in range(count)]
    text = ["Title: test", "No. Variables: %d" % count, "No. Points: 1", "Variables:"]
    text += [f"\t{k}\t{name}\tcurrent" for k, name in enumerate(names)]
    text += ["Values:", "0\t" + "\n\t".join(repr(value) for value in values)]
    (folder / "unit_montecarlo.raw").write_text("\n".join(text) + "\n")


CORNER = {"name": "tt", "vdd": 1.2, "temp": 27.0, "vref": 0.4, "vrst": 0.1}


def test_block_figures_become_model_parameters(tmp_path):
    import model_blocks
    write_units(tmp_path)
    values = model_blocks.parameters(block_logs(), tmp_path, CORNER)
    assert values["parasitic_pf"] == pytest.approx(4.1 - 4.0)
    assert values["capacitance_pf"][0] == pytest.approx(3.3)
    assert values["capacitance_pf"][15] == pytest.approx(4.8)
    assert values["threshold_v"] == pytest.approx(0.402)
    assert values["hysteresis_mv"] == pytest.approx(3.0)
    # 2 mV of offset at 10 mV/us is 200 ns of the delay counted from vref
    assert values["delay_ns"][2] == pytest.approx(60.0 + 200 - 200)
    assert values["delay_slopes_v_per_s"][2] == pytest.approx(1e4)
    assert values["event_error_fc"] == pytest.approx([0.5] * 5)
    assert values["leak_na"][7] == pytest.approx(3.5)
    assert values["hold_kohm"] == pytest.approx(3.0)
    assert values["unit_sigma_pct"] == pytest.approx(1.0, rel=0.01)
    assert values["offset_sigma_mv"] == pytest.approx(2.0, rel=0.02)
    assert spf_model.parameters_from(values).capacitance[8] == pytest.approx(4.1e-12)


def test_block_figures_missing_or_unphysical_fail(tmp_path):
    import model_blocks
    write_units(tmp_path)
    logs = block_logs()
    logs["membrane"] = logs["membrane"].replace("membrane_c8_pf = 4.1", "")
    with pytest.raises(ValueError):
        model_blocks.parameters(logs, tmp_path, CORNER)
    logs = block_logs()
    logs["membrane"] = logs["membrane"].replace("membrane_c8_pf = 4.1", "membrane_c8_pf = 3.5")
    with pytest.raises(ValueError):
        model_blocks.parameters(logs, tmp_path, CORNER)


def test_release_carries_the_drop_of_the_input_current():
    parameters = with_values(hold_kohm=3.0, release_mv=-0.5)
    neuron = spf_model.Neuron(parameters)
    neuron.current = 300e-9
    neuron.set_clear(0.0, False)
    assert neuron.v == pytest.approx(0.1 - 0.5e-3 + 0.9e-3)
