#!/usr/bin/env python3
"""One-unit Monte Carlo: the spread of many spf_unit instances under one bias, with the kit's mismatch on."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from readback import osdi_path, read_raw, run_ngspice

UNITS = 100
SEED = 1
DRAIN = 0.5
MOS_SECTION = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]+)\s*$", re.I | re.M)
SEED_OPTION = re.compile(r"\bseed\s*=\s*\d+", re.I)


def mismatch_header(header, seed=SEED):
    """The corner's header with its MOS sections switched to their mismatch variants and a fixed seed.

    signoff loads the mismatch sections only for rows with samples, and no row names this bench, so the
    bench switches them itself.
    """
    sections = MOS_SECTION.findall(header)
    if not any("cornermoslv" in section.lower() for section in sections):
        raise ValueError("the header loads no plain MOS section of cornerMOSlv.lib")
    return fixed_seed(MOS_SECTION.sub(r"\1_mismatch", header), seed)


def fixed_seed(header, seed):
    """The header with its random seed set to seed, added if the header sets none."""
    if len(SEED_OPTION.findall(header)) > 1:
        raise ValueError("the header sets the seed more than once")
    if SEED_OPTION.search(header):
        return SEED_OPTION.sub(f"seed={seed}", header)
    return f".option seed={seed}\n" + header


def deck(header, netlist, osdi=None):
    lines = [
        "* one-unit Monte Carlo",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        "",
        "* the mirror's master and cascode bias, fed by the bench current",
        "vvdd vdd 0 {vdd}",
        "ibias vbp 0 {ibias}",
        "xmirror vdd 0 vbp vcp icmp ipls ileak spf_mirror",
        "vcmp icmp 0 0.7",
        "vpls ipls 0 0.7",
        "vleak ileak 0 0.45",
        "",
        f"* {UNITS} units, each its own instance and its own draw, drains held at {DRAIN} V",
        *(f"xu{k} vdd vbp vcp d{k} spf_unit\nvd{k} d{k} 0 {DRAIN}" for k in range(UNITS)),
        "",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "set filetype=ascii",
        "op",
        "write unit_montecarlo.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def unit_currents(vectors, count=UNITS):
    names = [f"i(vd{k})" for k in range(count)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"no vector {missing[0]}")
    return np.array([abs(vectors[name]) for name in names])


def spread(currents):
    """Mean and one-sigma spread in percent of the mean."""
    if len(currents) < 2 or np.min(currents) <= 0:
        raise ValueError("the spread needs two or more units that conduct")
    mean = float(np.mean(currents))
    sigma_pct = float(np.std(currents, ddof=1)) / mean * 100
    if sigma_pct == 0:
        raise ValueError("every unit carries the same current, so no mismatch was drawn")
    return mean, sigma_pct


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no netlist at {netlist}")
    run_ngspice(folder, "unit_montecarlo", deck(header, netlist, osdi_path()))
    currents = unit_currents(read_raw(folder / "unit_montecarlo.raw"))
    mean, sigma_pct = spread(currents)
    print(f"{UNITS} units, seed {SEED}, from {np.min(currents) * 1e9:.3f} to {np.max(currents) * 1e9:.3f} nA")
    print(f"unit_mean_na = {mean * 1e9:.6g}")
    print(f"unit_sigma_pct = {sigma_pct:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"unit_montecarlo: {error}", file=sys.stderr)
        sys.exit(1)
