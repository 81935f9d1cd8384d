#!/usr/bin/env python3
"""Spike count on the 100-event pattern: transistors against the model at the transistors' trim code."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spf_model  # noqa: E402
from drift import figures, neuron_deck  # noqa: E402
from make_pattern import LEAK, START_US, SYNAPSES  # noqa: E402
from model_blocks import PARAMETER_FILE, block_runs, print_times  # noqa: E402

PATTERN_DECK = Path("benches/pattern.sp")
EVENTS = Path("tests/cases/pattern.txt")
RESET_RELEASE = "pwl(0 0 50.25u 0 50.252u {vdd})"
FIRST_EDGE_US = 51.0
STOP = re.compile(r"^\.tran\s+\S+\s+(\d+(?:\.\d+)?)u\b", re.M)


def read_events(path):
    """(cycle, synapse) pairs and each synapse's weight from the pattern's table."""
    events, weights = [], {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            cycle, synapse, weight = map(int, words)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'cycle synapse weight', read '{line}'") from None
        if not (0 <= synapse < SYNAPSES and 0 <= weight <= 15 and cycle >= 0):
            raise ValueError(f"{path}:{number}: synapse, weight or cycle out of range")
        if weights.setdefault(synapse, weight) != weight:
            raise ValueError(f"{path}:{number}: synapse {synapse} changes its weight")
        events.append((cycle, synapse))
    if not events:
        raise ValueError(f"{path} lists no events")
    return events, tuple(weights.get(synapse, 0) for synapse in range(SYNAPSES))


def pattern_deck(header, netlist):
    if RESET_RELEASE not in PATTERN_DECK.read_text():
        raise ValueError(f"{PATTERN_DECK} no longer releases rst_n at 50.25 us, where the model starts")
    return neuron_deck(PATTERN_DECK, header, netlist)


def stop_us(deck):
    match = STOP.search(deck)
    if not match:
        raise ValueError(f"{PATTERN_DECK} has no .tran line in microseconds")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    events, weights = read_events(EVENTS)
    deck = pattern_deck(header, os.environ["SIGNOFF_NETLIST"])

    _, logs, times = block_runs(extra={"pattern": deck})
    found = figures(logs["pattern"], ["trim_code", "spike_count"])
    code, transistors = int(found["trim_code"]), int(found["spike_count"])
    parameters = spf_model.read_parameters(folder / PARAMETER_FILE)
    model = spf_model.pattern_count(parameters, events, code, weights, LEAK, first_edge=FIRST_EDGE_US * 1e-6,
                                    start_edge=START_US * 1e-6, end=stop_us(deck) * 1e-6)

    print_times(times)
    print(f"trim_code = {code}")
    print(f"spike_count_transistors = {transistors}")
    print(f"spike_count_model = {model}")
    print(f"count_error = {abs(model - transistors)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"pattern_bench: {error}", file=sys.stderr)
        sys.exit(1)
