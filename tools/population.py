#!/usr/bin/env python3
"""Firing-rate spread of 64 modelled neurons, each with its own mismatch draw, before and after the trim."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spf_model  # noqa: E402
from drift import figures  # noqa: E402
from model_blocks import COMPARATORS, PARAMETER_FILE, block_runs, print_times  # noqa: E402
from unit_montecarlo import fixed_seed  # noqa: E402

NEURONS = COMPARATORS
SEED = 5000
CAP_SEED = 23
DAC_UNITS = {0: 1, 1: 2, 2: 4, 3: 8}
MASTER_UNITS = 10
INPUT_WEIGHT = 2
UNTRIMMED_CODE = 8
CAP_SECTION = re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+cap_[a-z]+)\s*$", re.I | re.M)
CAP_LINE = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.I)
TRIM_CAPS = ("xcb", "xct0", "xct1", "xct2", "xct3")


def integrator_caps(netlist_text):
    """{instance: (w_um, l_um)} of the integrator's base and trim capacitors."""
    inside, caps = False, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "spf_integrator"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = CAP_LINE.match(line.strip())
            if match:
                caps[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    missing = [name for name in TRIM_CAPS if name not in caps]
    if missing:
        raise ValueError(f"the netlist's spf_integrator has no capacitor {missing[0]}")
    return caps


def cap_deck(header, caps, count=NEURONS, seed=CAP_SEED):
    """Each neuron's base and trim capacitors as their own cap_cmim instances, capacitance from one AC point."""
    if len(CAP_SECTION.findall(header)) != 1:
        raise ValueError("the header loads no single section of cornerCAP.lib")
    header = fixed_seed(CAP_SECTION.sub(r"\1_mismatch", header), seed)
    lines = [f"* {count} sets of the integrator's capacitors with mismatch", header.rstrip()]
    measures = []
    for k in range(count):
        for name in TRIM_CAPS:
            w, l = caps[name]
            lines += [f"x{name}_{k} n{name}_{k} 0 cap_cmim w={w}u l={l}u", f"v{name}_{k} n{name}_{k} 0 dc 0 ac 1"]
            measures += [f"let c = imag(-i(v{name}_{k}))/(2*pi*1e5)*1e15", f"echo cap_{name}_{k}_ff = $&c"]
    lines += [".control", "set noaskquit", "ac lin 1 1e5 1e5", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def neuron_capacitance(nominal_pf, nominal_caps, drawn_caps):
    """C(code) of one neuron: the nominal membrane with its own base and bit capacitors' errors added."""
    delta = {name: (drawn_caps[name] - nominal_caps[name]) * 1e-15 for name in TRIM_CAPS}
    result = []
    for code in range(spf_model.CODES):
        value = nominal_pf[code] + delta["xcb"]
        value += sum(delta[f"xct{bit}"] for bit in range(4) if code >> bit & 1)
        result.append(value)
    return np.array(result)


def dac_currents(nominal, units, master):
    """Synapse 0's current by weight from its own unit draws, relative to the master's."""
    per_bit = [sum(units[bit]) / len(units[bit]) for bit in range(4)]
    result = []
    for weight in range(spf_model.CODES):
        share = sum(DAC_UNITS[bit] * per_bit[bit] for bit in range(4) if weight >> bit & 1)
        result.append(nominal[weight] * (share / weight if weight else 1.0) / master)
    return np.array(result)


def spread_pct(rates):
    rates = np.asarray(rates)
    if len(rates) < 2 or np.min(rates) <= 0:
        raise ValueError("the spread needs two or more positive rates")
    return float(np.std(rates, ddof=1) / np.mean(rates) * 100)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    caps = integrator_caps(netlist.read_text())

    values, logs, times = block_runs(extra={"caps": cap_deck(header, caps)})
    parameters = spf_model.read_parameters(folder / PARAMETER_FILE)
    names = [f"cap_{name}_{k}_ff" for k in range(NEURONS) for name in TRIM_CAPS]
    drawn = figures(logs["caps"], names)
    nominal_caps = {name: np.mean([drawn[f"cap_{name}_{k}_ff"] for k in range(NEURONS)]) for name in TRIM_CAPS}
    sigma = values["unit_sigma_pct"] / 100
    offsets = np.array(values["offset_samples_mv"]) * 1e-3
    nominal_offset = values["offset_mv"] * 1e-3
    if len(offsets) < NEURONS:
        raise ValueError(f"{len(offsets)} comparator samples for {NEURONS} neurons")

    trimmed, untrimmed, codes = [], [], []
    for k in range(NEURONS):
        draw = np.random.default_rng(SEED + k)
        units = {bit: 1 + sigma * draw.standard_normal(count) for bit, count in DAC_UNITS.items()}
        master = 1 + sigma / np.sqrt(MASTER_UNITS) * draw.standard_normal()
        caps_k = {name: drawn[f"cap_{name}_{k}_ff"] for name in TRIM_CAPS}
        own = dataclasses.replace(parameters,
                                  capacitance=neuron_capacitance(parameters.capacitance, nominal_caps, caps_k))
        weight = [dac_currents(parameters.weight_current, units, master)] + [parameters.weight_current] * 7

        # the nominal threshold already holds the systematic offset, so each neuron adds its draw's difference
        def neuron():
            return spf_model.Neuron(own, offset=offsets[k] - nominal_offset, noise=True, seed=SEED + k,
                                    weight_current=weight)

        rate, code = spf_model.firing_rate(own, None, neuron(), INPUT_WEIGHT)
        trimmed.append(rate)
        codes.append(code)
        untrimmed.append(spf_model.firing_rate(own, UNTRIMMED_CODE, neuron(), INPUT_WEIGHT)[0])

    table = np.column_stack([np.arange(NEURONS), codes, untrimmed, trimmed])
    np.savetxt(folder / "population_rates.txt", table, fmt=["%d", "%d", "%.6e", "%.6e"],
               header=f"neuron code rate_at_code_{UNTRIMMED_CODE}_hz rate_trimmed_hz")

    print_times(times)
    print(f"rates are taken with synapse 0 held on at weight {INPUT_WEIGHT} and the leak off, "
          f"from the second spike on, with comparator noise of {parameters.noise * 1e6:.0f} uV rms "
          "(an estimate from .noise) drawn at every approach")
    print(f"{NEURONS} neurons: unit sigma {values['unit_sigma_pct']:.3g}%, comparator offset sigma "
          f"{values['offset_sigma_mv']:.3g} mV, cap_cmim with the kit's mismatch")
    print("codes found: " + " ".join(f"{code}:{codes.count(code)}" for code in sorted(set(codes))))
    print(f"rate_mean_khz = {np.mean(trimmed) / 1e3:.6g}")
    print(f"rate_untrimmed_mean_khz = {np.mean(untrimmed) / 1e3:.6g}")
    print(f"rate_sigma_untrimmed_pct = {spread_pct(untrimmed):.6g}")
    deviation, index = spf_model.worst(list((np.array(trimmed) / np.mean(trimmed) - 1) * 100))
    print(f"farthest from the mean after the trim: neuron {index}, code {codes[index]}")
    print(f"rate_worst_pct = {deviation:.6g}")
    print(f"rate_sigma_pct = {spread_pct(trimmed):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"population: {error}", file=sys.stderr)
        sys.exit(1)
