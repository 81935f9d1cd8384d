#!/usr/bin/env python3
"""Charge-per-spike drift: trim at 27 C, then hold that code at 0 C and 70 C, all at 1.2 V.

The trim deck searches at 27 C. The held runs use the held deck, which loads the code
through trim_in from its first reset and does not search again.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TRIM_DECK = Path("benches/trim.sp")
HELD_DECK = Path("benches/held.sp")
FIXTURE = Path("benches/neuron_bench.inc")
SUPPLY = 1.2
TRIM_TEMP = 27
HELD_TEMPS = (0, 70)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def set_conditions(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    lines = header.splitlines()
    temp_lines = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    vdd_lines = [i for i, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temp_lines) != 1 or len(vdd_lines) != 1:
        raise ValueError("header must hold exactly one .temp and one vdd parameter")
    lines[temp_lines[0]] = f".temp {temp}"
    lines[vdd_lines[0]] = f".param vdd={vdd}"
    return "\n".join(lines) + "\n"


def set_load_code(body, code):
    """The held deck with code loaded through trim_in in place of its default."""
    pattern = re.compile(r"^\.param loadcode = \d+$", re.M)
    if len(pattern.findall(body)) != 1 or not 0 <= code <= 15:
        raise ValueError("held deck needs one loadcode parameter and a code from 0 to 15")
    return pattern.sub(f".param loadcode = {code}", body)


def inline_fixture(body, fixture, root):
    """The deck with its fixture include written out and $ROOT resolved, as signoff does for decks."""
    include = f".include {FIXTURE}"
    if body.count(include) != 1:
        raise ValueError(f"deck must include {FIXTURE} once")
    return body.replace(include, fixture.replace("$ROOT", str(root)))


def neuron_deck(path, header, netlist, body_edit=None):
    """A whole-neuron deck as signoff builds one: title, the corner's header, the netlist, then the body with its
    fixture written out and any edit applied."""
    title, body = Path(path).read_text().split("\n", 1)
    body = inline_fixture(body, FIXTURE.read_text(), Path.cwd())
    if body_edit:
        body = body_edit(body)
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{body}"


def figures(log, names):
    """The named figures that a run printed as 'name = number'."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"run printed no value for {', '.join(missing)}")
    return found


def drift_pct(reference, charges):
    """Span of the charges over temperature, as a share of the trimmed charge."""
    if reference <= 0 or any(charge <= 0 for charge in charges):
        raise ValueError("charges must be positive")
    values = [reference, *charges]
    return (max(values) - min(values)) / reference * 100


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed in {name}, see {folder / name}.log")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    def deck(path, temp, body_edit=None):
        return neuron_deck(path, set_conditions(header, temp, SUPPLY), netlist, body_edit)

    trimmed = figures(run(folder, "trim_27c", deck(TRIM_DECK, TRIM_TEMP)),
                      ["trim_code", "qspike_pc"])
    code = int(trimmed["trim_code"])
    held_deck = lambda temp: deck(HELD_DECK, temp, lambda body: set_load_code(body, code))
    with ThreadPoolExecutor(len(HELD_TEMPS)) as pool:
        logs = list(pool.map(lambda temp: run(folder, f"held_{temp}c", held_deck(temp)),
                             HELD_TEMPS))
    held = []
    for temp, log in zip(HELD_TEMPS, logs):
        found = figures(log, ["held_code", "qspike_held_pc"])
        if int(found["held_code"]) != code:
            raise ValueError(f"held run at {temp} C ran code {int(found['held_code'])}, not {code}")
        held.append(found["qspike_held_pc"])

    print(f"trim_code = {code}")
    for temp, charge in zip(HELD_TEMPS, held):
        print(f"qspike_{temp}c_pc = {charge}")
    print(f"qspike_27c_pc = {trimmed['qspike_pc']}")
    print(f"qspike_drift_pct = {drift_pct(trimmed['qspike_pc'], held)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
