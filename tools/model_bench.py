#!/usr/bin/env python3
"""Charge per spike from the model against the transistors, at the code the model's search finds."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spf_model  # noqa: E402
from drift import HELD_DECK, figures, neuron_deck, set_load_code  # noqa: E402
from model_blocks import PARAMETER_FILE, block_runs, print_times, run_timed  # noqa: E402

RESET_RELEASE = "pwl(0 0 50.25u 0 50.252u {vdd})"
EVENTS = ("vev0 ev0_src 0 pwl(0 0 66u 0 66.002u {vdd})",
          "vev1 ev1_src 0 pwl(0 0 66.5u 0 66.502u {vdd} 69.5u {vdd} 69.502u 0)")


def held_deck(header, netlist, code):
    text = HELD_DECK.read_text()
    if RESET_RELEASE not in text or not all(line in text for line in EVENTS):
        raise ValueError(f"{HELD_DECK} no longer has the reset and events that the model's held run copies")
    return neuron_deck(HELD_DECK, header, netlist, lambda body: set_load_code(body, code))


def error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise ValueError("both charges must be positive")
    return abs(model / transistors - 1) * 100


def print_parameters(values):
    for name, value in values.items():
        if name == "offset_samples_mv" or isinstance(value, str):
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    values, _, times = block_runs()
    parameters = spf_model.read_parameters(folder / PARAMETER_FILE)
    code, decisions = spf_model.trim_search(parameters)
    print("model search: " + ", ".join(f"code {trial} {'fired' if fired else 'quiet'}"
                                       for trial, fired in decisions))

    log, cpu, wall = run_timed(folder, "held", held_deck(header, netlist, code))
    times["held"] = (cpu, wall)
    held = figures(log, ["held_code", "qspike_held_pc"])
    if int(held["held_code"]) != code:
        raise ValueError(f"the held run ran code {int(held['held_code'])}, not {code}")
    transistors = held["qspike_held_pc"]
    model = spf_model.held_charge(parameters, code) * 1e12

    print_times(times)
    print_parameters(values)
    print(f"trim_code = {code}")
    print(f"qspike_model_pc = {model:.6g}")
    print(f"qspike_transistors_pc = {transistors:.6g}")
    print(f"qspike_error_pct = {error_pct(model, transistors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
