#!/usr/bin/env python3
"""Draw the datasheet's curves from the data and logs that the benches leave in a signoff run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def columns(path, count):
    """The value columns of an ngspice wrdata file, with the scale of the first."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path} holds {data.shape} values, not {count} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def membrane(runs, out):
    time, (mem, spike, ready) = columns(runs / "trim/tt/membrane.txt", 3)
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(time * 1e6, mem, lw=0.8, label="membrane")
    axis.plot(time * 1e6, 0.1 + 0.1 * spike / spike.max(), lw=0.6, label="spike (scaled)")
    axis.plot(time * 1e6, 0.05 + 0.05 * ready / ready.max(), lw=0.6, label="ready (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Trim search, then synapse 0 at code 2 (tt, extracted core)")
    axis.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "membrane_tt.png")


def dac(runs, out):
    _, (current, _) = columns(runs / "dac/tt_sample_1/dac_transfer.txt", 2)
    if current.size != 32:
        raise ValueError("dac transfer must hold 16 codes at two output voltages")
    codes = np.arange(16)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for half, volts in ((0, 0.1), (1, 0.4)):
        part = current[16 * half:16 * half + 16]
        lsb = (part[15] - part[0]) / 15
        left.plot(codes, part * 1e9, "o-", ms=3, label=f"out at {volts} V")
        right.plot(codes, (part - part[0] - lsb * codes) / lsb, "o-", ms=3, label=f"out at {volts} V")
    left.set_xlabel("code")
    left.set_ylabel("current (nA)")
    right.set_xlabel("code")
    right.set_ylabel("INL (LSB)")
    left.legend(fontsize=7)
    figure.suptitle("Synapse DAC at tt, extracted core, mismatch sample 1", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "dac_tt.png")


CORNERS = ("tt", "ss_cold", "ff_hot")
NOMINAL_PC = 1.2 * (1 - 1 / 75)


def printed(log, name):
    """The value a run printed as 'name = number'."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", Path(log).read_text(), re.M)
    if len(values) != 1:
        raise ValueError(f"{log} prints {name} {len(values)} times")
    return float(values[0])


def trimmed_charge(runs, out):
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    for place, corner in enumerate(CORNERS):
        folders = sorted((runs / "trim").glob(f"{corner}_sample_*"))
        if not folders:
            raise ValueError(f"no mismatch samples of the trim deck at {corner}")
        for key, marker, label in (("qspike_pc", "o", "trimmed"), ("qspike_untrimmed_pc", "x", "code 8")):
            samples = [printed(folder / "run.log", key) for folder in folders]
            nominal = printed(runs / "trim" / corner / "run.log", key)
            offset = -0.12 if key == "qspike_pc" else 0.12
            axis.plot(np.full(len(samples), place + offset), np.array(samples) / NOMINAL_PC * 100 - 100,
                      marker, ms=4, color="C0" if key == "qspike_pc" else "C1",
                      label=f"{label}, samples" if place == 0 else None)
            axis.plot(place + offset, nominal / NOMINAL_PC * 100 - 100, "s", ms=6, mfc="none",
                      color="k", label="nominal run" if place == 0 and key == "qspike_pc" else None)
    axis.axhspan(-3, 3, color="0.9", zorder=0, label="limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("charge per spike error (%)")
    axis.set_title("Charge per spike, trimmed and at code 8, 6 mismatch samples (extracted core)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "qspike_corners.png")


def population(runs, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = np.loadtxt(runs / "population" / corner / "population_rates.txt")
        if table.ndim != 2 or table.shape[1] != 4:
            raise ValueError(f"population rates at {corner} hold {table.shape} values, not four columns")
        untrimmed, trimmed = table[:, 2], table[:, 3]
        edges = np.linspace(-6, 6, 49)
        for rates, label in ((untrimmed, "code 8"), (trimmed, "after trim")):
            spread = np.std(rates, ddof=1) / np.mean(rates) * 100
            axis.hist((rates / np.mean(rates) - 1) * 100, bins=edges, alpha=0.6,
                      label=f"{label}, {spread:.2f}%")
        axis.set_title(f"{corner}, {len(trimmed)} neurons", fontsize=8)
        axis.set_xlabel("rate from mean (%)")
        axis.legend(fontsize=6, loc="upper left")
    axes[0].set_ylabel("neurons")
    figure.suptitle("Modelled firing rate at synapse 0 weight 2, before and after the trim", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "population.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/spenfire/spec")
    out = Path("doc/img")
    out.mkdir(parents=True, exist_ok=True)
    membrane(runs, out)
    dac(runs, out)
    trimmed_charge(runs, out)
    population(runs, out)


if __name__ == "__main__":
    main()
