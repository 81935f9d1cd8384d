#!/usr/bin/env python3
"""Known answer for the readback's stack gm/ID: two 0.15 by 10 um segments against one 0.15 by 20 um device."""

import os
import re
import sys
from pathlib import Path

from readback import (QUANTITIES, Device, find_stacks, order_stacks, osdi_path, read_raw, run_ngspice,
                      segment_gmid, segment_values, stack_gmid)

TEMP = 0
CURRENT = 20e-9
MODEL = "sg13_lv_pmos"
SEGMENTS = (Device("xa", MODEL, "n1", "g", "vdd", "vdd"), Device("xb", MODEL, "g", "g", "n1", "vdd"))
SINGLE = Device("xw", MODEL, "h", "h", "vdd", "vdd")
SIZES = {"xa": "w=0.15u l=10u", "xb": "w=0.15u l=10u", "xw": "w=0.15u l=20u"}


def at_temperature(header, temp=TEMP):
    lines = header.splitlines()
    found = [k for k, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise ValueError("the header must hold exactly one .temp line")
    lines[found[0]] = f".temp {temp}"
    return "\n".join(lines) + "\n"


def deck(header, osdi=None):
    devices = (*SEGMENTS, SINGLE)
    lines = [
        "* stack gm/ID against one device of the stack's length",
        header.rstrip("\n"),
        "vvdd vdd 0 {vdd}",
        "",
        "* both diode connected at the unit current",
        f"istack g 0 {CURRENT}",
        f"isingle h 0 {CURRENT}",
        *(f"{d.path} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} {SIZES[d.path]}" for d in devices),
        "",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "set filetype=ascii",
        *("save " + " ".join(d.probe(quantity) for quantity in QUANTITIES) for d in devices),
        "op",
        "write stack_known_answer.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compare(vectors):
    """The ordered stack, and its gm/ID with and without body effect against the single device's."""
    stacks = find_stacks([*SEGMENTS, SINGLE], {"vdd", "g", "h"})
    stack = next(s for s in order_stacks(stacks, "vdd") if len(s.segments) == len(SEGMENTS))
    segments = [segment_values(vectors, device) for device in stack.segments]
    single = segment_gmid(segment_values(vectors, SINGLE))
    with_body, without_body = stack_gmid(segments), stack_gmid(segments, body=False)
    return stack, {
        "stack_gmid": with_body,
        "single_gmid": single,
        "stack_error_pct": (with_body / single - 1) * 100,
        "stack_gmid_without_gmb": without_body,
        "without_gmb_error_pct": (without_body / single - 1) * 100,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = at_temperature(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    run_ngspice(folder, "stack_known_answer", deck(header, osdi_path()))
    stack, figures = compare(read_raw(folder / "stack_known_answer.raw"))
    print(f"stack {stack.name()} from its source end, against {SINGLE.path}, at {TEMP} C and {CURRENT * 1e9:g} nA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, StopIteration) as error:
        print(f"stack_known_answer: {error}", file=sys.stderr)
        sys.exit(1)
