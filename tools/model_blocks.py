#!/usr/bin/env python3
"""Block runs that give the neuron model its parameters at one corner."""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drift import figures  # noqa: E402
from readback import check_log, osdi_path, read_raw  # noqa: E402
from unit_montecarlo import deck as unit_deck  # noqa: E402
from unit_montecarlo import mismatch_header, spread, unit_currents  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NEURON = ROOT / "cells/spf_neuron.spice"
CMPNOISE = ROOT / "benches/cmpnoise.sp"
DAC_FIXTURE = ROOT / "benches/dac_fixture.inc"
PARAMETER_FILE = "model_params.json"
THREADS = 3

CODES = range(16)
LEAK_CODES = range(8)
WEIGHTS = range(16)
AC_HZ = 1e5
HOLD_MEMBRANE = 0.25
HOLD_CURRENT = 300e-9
EVENT_CODES = (1, 2, 4, 8, 15)
LOOP_CURRENTS = (1.2e-6, 300e-9, 40e-9)
COMPARATORS = 64
COMPARATOR_SEED = 11
# the whole-neuron fixture's shunt and tolerances (benches/neuron_bench.inc)
FIXTURE_OPTIONS = (".option rshunt=1e12", ".option vntol=1e-7 chgtol=1e-15")


# the whole analog neuron with its logic pins driven by the bench

NEURON_ORDER = (["vdd", "0", "ibias", "vref", "vrst"] + [f"sel{k}" for k in range(7, -1, -1)]
                + [f"code0_{bit}" for bit in range(3, -1, -1)] + [f"trim{bit}" for bit in range(3, -1, -1)]
                + [f"leak_en{bit}" for bit in range(2, -1, -1)] + ["clr"]
                + [f"w{k}_{bit}" for k in range(1, 8) for bit in range(3, -1, -1)] + ["spike", "mem"])


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def membrane_deck(header, netlist, osdi=None):
    """mem's whole capacitance at code 8, then the level at which mem is released and its ramp at code 2.

    The small-signal run uses each source's dc value (clr low, synapse 0 on at code 2, mem held at mid
    swing). ngspice also starts the transient from those dc values, so clr rises at its first step and mem
    is reset well before its release at 0.3 us."""
    release_us, select_us, end_us = 0.3, 1.0, 2.0
    sources = []
    for pin in NEURON_ORDER[5:-2]:
        if pin == "clr":
            wave = f"dc 0 pwl(0 {{vdd}} {release_us}u {{vdd}} {release_us + 0.002}u 0)"
        elif pin == "sel0":
            wave = f"dc {{vdd}} pwl(0 0 {select_us}u 0 {select_us + 0.002}u {{vdd}})"
        elif pin in ("code0_1", "trim3"):
            wave = "dc {vdd}"
        else:
            wave = "dc 0"
        sources += [f"v{pin} {pin}_src 0 {wave}", f"r{pin} {pin}_src {pin} 1k"]
    lines = [
        "* spenfire membrane: capacitance and release level of the whole analog neuron",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        f'.include "{NEURON}"',
        "* A 1 TOhm shunt on every node gives the floating trim plates and off gates a path, as in the neuron fixture.",
        *FIXTURE_OPTIONS,
        ".option method=gear reltol=1e-4",
        "vvdd vdd 0 {vdd}",
        "ibias ibias 0 {ibias}",
        "rbias ibias 0 1g",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 1k",
        "vvrst vrst_src 0 {vrst}",
        "rvrst vrst_src vrst 1k",
        *sources,
        "cspike spike 0 20f",
        f"vmem mem_src 0 dc {HOLD_MEMBRANE} ac 1",
        "rmem mem_src mem 1",
        "xn " + " ".join(NEURON_ORDER) + " spf_neuron",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let c8 = imag(-i(vmem))/(2*pi*{AC_HZ:g})*1e12",
        "echo membrane_c8_pf = $&c8",
        "alter rmem = 1e15",
        "save v(mem) v(vrst) v(xn.rst) v(vdd)",
        f"tran 2n {end_us}u 0 10n",
        "let half = v(vdd)[0]/2",
        "meas tran t_release when v(xn.rst)=$&half fall=1",
        f"meas tran v_rest find v(mem) at={select_us - 0.05}u",
        f"meas tran v_rst find v(vrst) at={select_us - 0.05}u",
        f"meas tran v_a find v(mem) at={select_us + 0.3}u",
        f"meas tran v_b find v(mem) at={end_us - 0.05}u",
        "let hold_mv = (v_rest - v_rst)*1e3",
        f"let ramp_mv_per_us = (v_b - v_a)/{end_us - 0.05 - select_us - 0.3:g}*1e3",
        "let release_us = t_release*1e6",
        "echo release_mv = $&hold_mv",
        "echo ramp_mv_per_us = $&ramp_mv_per_us",
        "echo release_us = $&release_us",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def level(name, value):
    return [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 1k"]


def integrator_deck(header, netlist, osdi=None):
    """The trim array's capacitance by code and the leak by code, mem held at mid swing, then the resistance
    from mem to the vrst source with the reset on and a typical event current flowing."""
    alters = []
    for code in CODES:
        alters += [f"alter vt{bit} dc = {'$supply' if on else 0}" for bit, on in enumerate(bits(code, 4))]
        alters += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                   f"let c{code} = imag(-i(vmem))/(2*pi*{AC_HZ:g})*1e12",
                   f"echo integrator_c{code}_pf = $&c{code}"]
    alters += [f"alter vt{bit} dc = {'$supply' if on else 0}" for bit, on in enumerate(bits(8, 4))]
    for code in LEAK_CODES:
        alters += [f"alter vl{bit} dc = {'$supply' if on else 0}" for bit, on in enumerate(bits(code, 3))]
        alters += ["op", f"let leak{code} = -i(vmem)*1e9", f"echo leak{code}_na = $&leak{code}"]
    alters += [*(f"alter vl{bit} dc = 0" for bit in range(3)), "alter vrst dc = $supply", "alter rmem = 1e15",
               f"alter ihold dc = {HOLD_CURRENT:g}", "op",
               f"let hold_kohm = (v(mem) - v(vrst_src))/{HOLD_CURRENT:g}/1e3", "echo hold_kohm = $&hold_kohm"]
    lines = [
        "* spf_integrator: trim capacitance and leak by code",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        ".option rshunt=1e12",
        "vvdd vdd 0 {vdd}",
        "ibias vbp 0 {ibias}",
        "rbias vbp 0 1g",
        "xbias vdd 0 vbp vcp icmp ipls ileak spf_mirror",
        "vcmp icmp 0 0.7",
        "vpls ipls 0 0.7",
        "vvrst vrst_src 0 {vrst}",
        "rvrst vrst_src vrst 1k",
        *level("rst", 0),
        *[line for bit in range(4) for line in level(f"t{bit}", 0)],
        *[line for bit in range(3) for line in level(f"l{bit}", 0)],
        f"vmem mem_src 0 dc {HOLD_MEMBRANE} ac 1",
        "rmem mem_src mem 1",
        "ihold 0 mem dc 0",
        "xint vdd 0 mem vrst rst t3 t2 t1 t0 l2 l1 l0 ileak spf_integrator",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "op",
        "let supply = v(vdd)",
        'set supply = "$&supply"',
        *alters,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, osdi=None):
    """Synapse 0's output current by weight, then the charge of one 1 us event at a few weights.

    The select comes through the neuron's own logic buffer with 2 ns edges, as the logic drives it."""
    fixture = DAC_FIXTURE.read_text()
    select, code = "vsel vsel 0 {vdd}\nrsel vsel sel0 1k\n", "vcode code 0 0\n"
    if fixture.count(select) != 1 or fixture.count(code) != 1:
        raise ValueError(f"{DAC_FIXTURE} no longer has the select and code sources the DAC run replaces")
    starts = [1.0 + 2.5 * k for k in range(len(EVENT_CODES))]
    idle_start = starts[-1] + 2.5
    end = idle_start + 2.0
    select_wave = " ".join(f"{t}u 0 {t + 0.002:.3f}u {{vdd}} {t + 1:.3f}u {{vdd}} {t + 1.002:.3f}u 0"
                           for t in starts)
    code_wave = " ".join(f"{t - 0.75}u {previous} {t - 0.748:.3f}u {value}"
                         for t, previous, value in zip(starts, (0, *EVENT_CODES), EVENT_CODES))
    fixture = fixture.replace(select, f"vsel vsel_src 0 dc {{vdd}} pwl(0 0 {select_wave})\n"
                              "rsel vsel_src sel_in 1k\n"
                              "xselbuf vdd 0 sel_in sel0 spf_neuron_buffer\n")
    fixture = fixture.replace(code, f"vcode code 0 dc 0 pwl(0 0 {code_wave})\n")
    measures = []
    for event_code, start in zip(EVENT_CODES, starts):
        measures += [f"meas tran q{event_code} integ i(vm0) from={start - 0.2:.3f}u to={start + 1.8:.3f}u",
                     f"let q{event_code}_fc = (q{event_code} - q_idle)*1e15",
                     f"echo event_w{event_code}_fc = $&q{event_code}_fc"]
    lines = [
        "* synapse 0 DAC: output current by weight and charge of one event",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        f'.include "{NEURON}"',
        fixture.replace("$ROOT", str(ROOT)).rstrip("\n"),
        f"vout vo 0 {HOLD_MEMBRANE}",
        "vm0 m0 vo 0",
        "rout0 m0 out0 1k",
        "vdump dump vo 0",
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "dc vcode 0 15 1",
        *(f"let i{w} = i(vm0)[{w}]*1e9\necho dac_w{w}_na = $&i{w}" for w in WEIGHTS),
        "save i(vm0)",
        f"tran 1n {end:g}u 0 10n",
        f"meas tran q_idle integ i(vm0) from={idle_start:g}u to={idle_start + 2:g}u",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, osdi=None):
    """Integrator, comparator and pulse generator in their loop, fed by a bench current at three levels.

    Each level fires once. The current steps during a hold or early in the next ramp, and each slope is read
    from mem just before its crossing."""
    currents = " ".join(f"{t}u {i:g}" for t, i in
                        ((0, LOOP_CURRENTS[0]), (2.0, LOOP_CURRENTS[0]), (2.002, LOOP_CURRENTS[1]),
                         (9.0, LOOP_CURRENTS[1]), (9.002, LOOP_CURRENTS[2])))
    measures = []
    for cycle in range(1, len(LOOP_CURRENTS) + 1):
        measures += [
            f"meas tran t_cross{cycle} when v(mem)=v(vref) rise={cycle}",
            f"meas tran t_spike{cycle} when v(spike)=$&half rise={cycle}",
            f"meas tran t_low{cycle} when v(spike)=$&half fall={cycle}",
            f"meas tran t_free{cycle} when v(rst)=$&half fall={cycle + 1}",
            f"let t_back{cycle} = t_cross{cycle} - 0.1u",
            f"meas tran v_back{cycle} find v(mem) at=$&t_back{cycle}",
            f"meas tran v_at{cycle} find v(mem) at=$&t_cross{cycle}",
            f"let slope{cycle} = (v_at{cycle} - v_back{cycle})/0.1*1e3",
            f"let delay{cycle} = (t_spike{cycle} - t_cross{cycle})*1e9",
            f"let hold{cycle} = (t_free{cycle} - t_spike{cycle})*1e6",
            f"let width{cycle} = (t_low{cycle} - t_spike{cycle})*1e6",
            f"echo loop{cycle}_slope_mv_per_us = $&slope{cycle}",
            f"echo loop{cycle}_delay_ns = $&delay{cycle}",
            f"echo loop{cycle}_hold_us = $&hold{cycle}",
            f"echo loop{cycle}_spike_us = $&width{cycle}",
        ]
    lines = [
        "* membrane loop: comparator delay against slope, spike width and refractory hold",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        "vvdd vdd 0 {vdd}",
        "ibias vbp 0 {ibias}",
        "rbias vbp 0 1g",
        "xbias vdd 0 vbp vcp icmp ipls ileak spf_mirror",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 1k",
        "vvrst vrst_src 0 {vrst}",
        "rvrst vrst_src vrst 1k",
        *level("t3", "{vdd}"),
        *[line for bit in range(3) for line in level(f"t{bit}", 0)],
        *[line for bit in range(3) for line in level(f"l{bit}", 0)],
        "vclr clr_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)",
        "rclr clr_src clr 1k",
        f"imem 0 mem pwl({currents})",
        "rimem mem 0 1g",
        "xint vdd 0 mem vrst rst t3 t2 t1 t0 l2 l1 l0 ileak spf_integrator",
        "xcmp vdd 0 mem vref icmp fire spf_comparator",
        "xpls vdd 0 fire clr ipls spike rst spf_pulse",
        "* the neuron's wire loads and the spike pin load",
        "cwmem mem 0 40f",
        "cwrst rst 0 10f",
        "cwfire fire 0 5f",
        "cspike spike 0 20f",
        ".option method=gear reltol=1e-4",
        "* The neuron fixture's shunt and tolerances. Without them the 40 nA crossing stopped at ff_hot with a",
        "* timestep too small once the trim switches became stacks, and the shunt alone did not help.",
        *FIXTURE_OPTIONS,
        ".control",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set noaskquit",
        "save v(mem) v(vref) v(spike) v(rst) v(vdd)",
        "tran 2n 48u 0 10n",
        "let half = v(vdd)[0]/2",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist):
    """The comparator noise bench as it stands, with the rising trip and a falling trip printed too."""
    title, body = CMPNOISE.read_text().split("\n", 1)
    anchor = "print vn_uv\n"
    if body.count(anchor) != 1 or body.count("\n.endc") != 1:
        raise ValueError(f"{CMPNOISE} no longer prints vn_uv once inside one control block")
    body = body.replace(anchor, anchor + "let trip_mv = vtrip*1e3\necho trip_up_mv = $&trip_mv\n")
    body = body.replace("\n.endc", "\n".join([
        "",
        "* falling trip, out held high",
        "let supply = supply_cs",
        'set supply = "$&supply"',
        "alter vout dc = $supply",
        "let vtrip_dn = -1",
        "dc vin 0.38 0.41 0.01m",
        "meas dc vtrip_dn when v(xdut.n2)=v(vhalf)",
        "let trip_dn_mv = vtrip_dn*1e3",
        "echo trip_down_mv = $&trip_dn_mv",
        ".endc"]))
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n.csparam supply_cs={{vdd}}\n{body}"


def comparator_mc_deck(header, netlist, count=COMPARATORS, osdi=None):
    """Rising trip points of many comparators, each its own instance and mismatch draw, from one DC sweep."""
    lines = [
        f"* {count} comparators with mismatch: rising trip points",
        header.rstrip("\n"),
        f'.include "{netlist}"',
        "vvdd vdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 1k",
        "vin inp 0 {vref}",
        "ehalf vhalf 0 vdd 0 0.5",
    ]
    for k in range(count):
        lines += [f"ib{k} ib{k} 0 100n", f"rb{k} ib{k} 0 1g",
                  f"xc{k} vdd 0 inp vref ib{k} out{k} spf_comparator", f"vo{k} out{k} 0 0"]
    lines += [".control", *([f"pre_osdi {osdi}"] if osdi else []), "set noaskquit",
              "dc vin 0.37 0.43 0.2m"]
    for k in range(count):
        lines += [f"meas dc trip{k} when v(xc{k}.n2)=v(vhalf)", f"echo cmp{k}_trip_v = $&trip{k}"]
    lines += ["let reference = v(vref)[0]", "echo cmp_vref_v = $&reference", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running

def run_timed(folder, name, text):
    """Run one deck in the folder and return its log and CPU seconds.

    The child is reaped with wait4 so that each run's own CPU time is known, even with runs in parallel."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log_path = path.with_suffix(".log")
    started = time.monotonic()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    check_log(log, process.returncode, log_path)
    return log, usage.ru_utime + usage.ru_stime, time.monotonic() - started


def decks(header, netlist):
    osdi = osdi_path()
    mismatch = mismatch_header(header)
    return {
        "membrane": membrane_deck(header, netlist, osdi),
        "loop": loop_deck(header, netlist, osdi),
        "dac": dac_deck(header, netlist, osdi),
        "integrator": integrator_deck(header, netlist, osdi),
        "comparators": comparator_mc_deck(mismatch_header(header, COMPARATOR_SEED), netlist, osdi=osdi),
        "noise": noise_deck(header, netlist),
        "units": unit_deck(mismatch, netlist, osdi),
    }


def run_all(folder, jobs, threads=THREADS):
    """Run {name: deck} in parallel threads. Returns {name: log} and {name: (cpu_s, wall_s)}."""
    with ThreadPoolExecutor(threads) as pool:
        futures = {name: pool.submit(run_timed, folder, name, text) for name, text in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    logs = {name: result[0] for name, result in results.items()}
    times = {name: (result[1], result[2]) for name, result in results.items()}
    return logs, times


# parameters

def within(value, low, high, what):
    if not (np.isfinite(value) and low <= value <= high):
        raise ValueError(f"{what} of {value:.6g} is outside {low:g} to {high:g}, so the block run is not trusted")
    return value


def parameters(logs, folder, corner):
    membrane = figures(logs["membrane"], ["membrane_c8_pf", "release_mv", "ramp_mv_per_us"])
    integrator = figures(logs["integrator"], [f"integrator_c{code}_pf" for code in CODES]
                         + [f"leak{code}_na" for code in LEAK_CODES] + ["hold_kohm"])
    dac = figures(logs["dac"], [f"dac_w{w}_na" for w in WEIGHTS] + [f"event_w{w}_fc" for w in EVENT_CODES])
    loop_names = [f"loop{k}_{quantity}" for k in range(1, len(LOOP_CURRENTS) + 1)
                  for quantity in ("slope_mv_per_us", "delay_ns", "hold_us", "spike_us")]
    loop = figures(logs["loop"], loop_names)
    noise = figures(logs["noise"], ["vn_uv", "trip_up_mv", "trip_down_mv"])
    comparators = figures(logs["comparators"], [f"cmp{k}_trip_v" for k in range(COMPARATORS)] + ["cmp_vref_v"])
    unit_mean, unit_sigma_pct = spread(unit_currents(read_raw(folder / "unit_montecarlo.raw")))

    # capacitance: the trim array by code, plus what the rest of the neuron hangs on mem
    integrator_pf = [integrator[f"integrator_c{code}_pf"] for code in CODES]
    parasitic_pf = within(membrane["membrane_c8_pf"] - integrator_pf[8], 0, 1, "mem's parasitic capacitance (pF)")
    capacitance_pf = [value + parasitic_pf for value in integrator_pf]

    weight_na = [dac[f"dac_w{w}_na"] for w in WEIGHTS]
    within(weight_na[15], 150, 600, "full-scale DAC current (nA)")
    event_error_fc = {w: dac[f"event_w{w}_fc"] - weight_na[w] * 1e-9 * 1e-6 * 1e15 for w in EVENT_CODES}

    offset_mv = noise["trip_up_mv"] - corner["vref"] * 1e3
    delays = [(loop[f"loop{k}_slope_mv_per_us"], loop[f"loop{k}_delay_ns"]) for k in range(1, 4)]
    # the loop measures delay from mem crossing vref, the model from its own trip point
    delays = [(slope, delay - offset_mv / slope * 1e3) for slope, delay in delays]
    for slope, delay in delays:
        within(delay, 0, 1000, "comparator delay (ns)")
    trips = np.array([comparators[f"cmp{k}_trip_v"] for k in range(COMPARATORS)])
    mc_offsets_mv = (trips - comparators["cmp_vref_v"]) * 1e3

    leak_na = [integrator[f"leak{code}_na"] - integrator["leak0_na"] for code in LEAK_CODES]
    return {
        "corner": corner["name"],
        "vdd_v": corner["vdd"],
        "temp_c": corner["temp"],
        "vref_v": corner["vref"],
        "vrst_v": corner["vrst"],
        "unit_na": weight_na[15] / 15,
        "unit_sigma_pct": unit_sigma_pct,
        "unit_montecarlo_mean_na": unit_mean * 1e9,
        "weight_na": weight_na,
        "event_weights": list(EVENT_CODES),
        "event_error_fc": [event_error_fc[w] for w in EVENT_CODES],
        "capacitance_pf": capacitance_pf,
        "parasitic_pf": parasitic_pf,
        "ramp_check_mv_per_us": membrane["ramp_mv_per_us"],
        "threshold_v": corner["vref"] + offset_mv / 1e3,
        "offset_mv": offset_mv,
        "hysteresis_mv": noise["trip_up_mv"] - noise["trip_down_mv"],
        "offset_samples_mv": [float(value) for value in mc_offsets_mv],
        "offset_sigma_mv": float(np.std(mc_offsets_mv, ddof=1)),
        "noise_uv": noise["vn_uv"],
        "delay_slopes_v_per_s": [slope * 1e3 for slope, _ in delays],
        "delay_ns": [delay for _, delay in delays],
        "release_mv": membrane["release_mv"],
        "hold_kohm": within(integrator["hold_kohm"], 0, 100, "reset path resistance (kOhm)"),
        "hold_us": loop["loop3_hold_us"],
        "spike_us": loop["loop3_spike_us"],
        "leak_na": leak_na,
    }


def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "vref": float(os.environ["SIGNOFF_VREF"]),
                "vrst": float(os.environ["SIGNOFF_VRST"])}
    except (KeyError, ValueError):
        raise ValueError("the corner's SIGNOFF_ variables (corner, vdd, temp, vref, vrst) are not all set") from None


def block_runs(extra=None, threads=THREADS):
    """Every block run of the corner, with any extra decks run beside them.

    Returns the parameters (also written to the parameter file), the extra runs' logs and every run's times."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise OSError(f"no netlist at {netlist}")
    corner = corner_from_environment()
    jobs = dict(extra or {})
    jobs.update(decks(header, netlist))
    logs, times = run_all(folder, jobs, threads)
    values = parameters(logs, folder, corner)
    (folder / PARAMETER_FILE).write_text(json.dumps(values, indent=1) + "\n")
    return values, {name: logs[name] for name in extra or {}}, times


def print_times(times):
    for name, (cpu, wall) in times.items():
        print(f"run {name}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    print(f"cpu_s = {sum(cpu for cpu, _ in times.values()):.1f}")


def main():
    values, _, times = block_runs()
    print_times(times)
    for name, value in values.items():
        if not isinstance(value, list):
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        sys.exit(1)
