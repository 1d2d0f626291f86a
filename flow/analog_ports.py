"""Writes the SDC include of the analog ports: the loads of the DAC bits and CLKC, and the
driving cell of the comparator outputs, from ngspice runs of the cells."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from flow.timing import BUILD, FLOW_DIR, ROOT, liberty
from model.parameters import spiceinit

DECK = FLOW_DIR / "analog_ports.sp"
CELLS = [ROOT / "cells" / "cdac.spice", ROOT / "cells" / "comparator.spice", ROOT / "cells" / "logic_loads.spice"]
BITS = 7
INPUTS = [f"d{side}{bit}" for side in "pn" for bit in reversed(range(BITS))]
OUTPUTS = {"outp": "OUTP", "outn": "OUTN"}
COMPARATOR_PORTS = ["OUTA_P", "OUTA_N", "OUTB_P", "OUTB_N"]

# The driving cell matches the comparator at the slow Liberty's conditions. STA drives the
# port through the cell from an ideal edge, so its tables are read at zero input transition.
DRIVER_CORNER = "slow"

# The DAC's settling window is shortest at the fast Liberty's conditions
WINDOW_CORNER = "fast"
DRIVER_INPUT_TRANSITION_NS = 0.0
DRIVER_FAMILY = re.compile(r"^sg13g2_buf_\d+$")


@dataclass(frozen=True)
class Corner:
    process: str
    res: str
    cap: str
    vdd: float
    temp: float


# Kit corners of the Liberty files' conditions
CORNERS = {
    "slow": Corner("ss", "wcs", "wcs", 1.08, 125),
    "fast": Corner("ff", "bcs", "bcs", 1.32, -40),
}
VREFP, VREFN = 1.0, 0.0


# Liberty

def _block(text, start):
    """Text inside the braces that open at or after start."""
    open_at = text.index("{", start)
    depth = 0
    for position in range(open_at, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:position]
    raise ValueError("unbalanced braces in the Liberty")


def _group(text, kind, name, what):
    match = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not match:
        raise ValueError(f"no {what} in the Liberty")
    return _block(text, match.start())


def _numbers(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise ValueError(f"unreadable numbers in {what}") from None


def slew_thresholds(text):
    """Lower and upper slew thresholds of the Liberty as fractions of the supply."""
    values = {}
    for edge in ("rise", "fall"):
        for end in ("lower", "upper"):
            match = re.search(rf"\bslew_{end}_threshold_pct_{edge}\s*:\s*([0-9.]+)\s*;", text)
            if not match:
                raise ValueError(f"the Liberty gives no slew_{end}_threshold_pct_{edge}")
            values[(end, edge)] = float(match.group(1)) / 100
    if values[("lower", "rise")] != values[("lower", "fall")] or values[("upper", "rise")] != values[("upper", "fall")]:
        raise ValueError("the Liberty's rise and fall slew thresholds differ")
    low, high = values[("lower", "rise")], values[("upper", "rise")]
    if not 0 < low < high < 1:
        raise ValueError(f"slew thresholds {low} and {high} out of order")
    return low, high


def transition_table(text, cell, pin, edge):
    """Index of input transition (ns), index of load (pF) and the output transition table (ns)."""
    cell_text = _group(text, "cell", cell, f"cell {cell}")
    pin_text = _group(cell_text, "pin", pin, f"pin {pin} of {cell}")
    match = re.search(rf"\b{edge}_transition\s*\([^)]*\)\s*{{", pin_text)
    if not match:
        raise ValueError(f"no {edge}_transition of {cell}/{pin}")
    table = _block(pin_text, match.start())
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = re.search(rf"\b{key}\s*\((.*?)\)\s*;", table, re.S)
        if not found:
            raise ValueError(f"no {key} in the {edge}_transition of {cell}/{pin}")
        parts[key] = _numbers(found.group(1), f"{key} of {cell}/{pin}")
    slews, loads, values = parts["index_1"], parts["index_2"], parts["values"]
    if len(values) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
        raise ValueError(f"the {edge}_transition of {cell}/{pin} is not {len(slews)} by {len(loads)}")
    rows = [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]
    return slews, loads, rows


def _bracket(index, value):
    """Neighbouring index pair for interpolation, the end pair for extrapolation, as OpenSTA does."""
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def lookup(table, slew, load):
    slews, loads, rows = table
    i, j = _bracket(slews, slew), _bracket(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def buffer_cells(text):
    cells = sorted(set(re.findall(r"\bcell\s*\(\s*\"?(sg13g2_buf_\d+)\"?\s*\)", text)),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not cells:
        raise ValueError("no buffers in the Liberty")
    return cells


def pick_driver(text, edges, loads_pf):
    """The buffer whose output transitions at each output's own load lie closest to the comparator's.

    edges: {output: (rise, fall)} in ns; loads_pf: {output: load}. The distance of a cell is its
    largest ratio, either way, over both outputs and both edges."""
    scores = {}
    for cell in buffer_cells(text):
        tables = {edge: transition_table(text, cell, "X", edge) for edge in ("rise", "fall")}
        worst = 0.0
        for output, (rise, fall) in edges.items():
            for edge, simulated in (("rise", rise), ("fall", fall)):
                library = lookup(tables[edge], DRIVER_INPUT_TRANSITION_NS, loads_pf[output])
                worst = max(worst, abs(math.log(library / simulated)))
        scores[cell] = worst
    return min(scores, key=scores.get), scores


# Routed load on the comparator outputs

def comparator_loads(text):
    """OUTP and OUTN loads of the comparator_load subcircuit, in pF."""
    match = re.search(r"^\.subckt\s+comparator_load\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError("no comparator_load subcircuit")
    loads = {}
    for line in match.group(1).splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        value = re.fullmatch(r"c=([0-9.]+)f", fields[-1])
        if len(fields) != 5 or not value or fields[1].lower() not in OUTPUTS:
            raise ValueError(f"unreadable line of comparator_load: {line.strip()}")
        loads[fields[1].lower()] = float(value.group(1)) * 1e-3
    if set(loads) != set(OUTPUTS):
        raise ValueError("comparator_load does not load both outputs")
    return loads


# ngspice runs

def deck(corner, low, high):
    setting = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    body = DECK.read_text().splitlines()
    lines = [body[0],
             f"* {corner} Liberty's conditions: {setting.process}, {setting.vdd} V, {setting.temp} C",
             f".lib {models / 'cornerMOSlv.lib'} mos_{setting.process}",
             f".lib {models / 'cornerMOShv.lib'} mos_{setting.process}",
             f".lib {models / 'cornerRES.lib'} res_{setting.res}",
             f".lib {models / 'cornerCAP.lib'} cap_{setting.cap}",
             f".lib {models / 'cornerDIO.lib'} dio_{setting.process}",
             f".temp {setting.temp}",
             f".param vdd={setting.vdd} vrefp={VREFP} vrefn={VREFN} slew_low={low} slew_high={high}",
             ".option method=gear reltol=1e-4"]
    lines += [f".include {cell}" for cell in CELLS]
    return "\n".join(lines + body[1:]) + "\n"


@dataclass
class Run:
    vdd: float
    # input -> (charge on the rising edge, charge on the falling edge), as ngspice integrates
    # the source's current, in C
    charges: dict
    # output -> (rise, fall) transition in s
    edges: dict
    # output -> (CLKC pin to core clock on the rise, CLKC pin to the output's fall), in s
    clocks: dict

    def capacitance(self, name):
        rise, fall = self.charges[name]
        # A source that drives an edge up delivers charge, which ngspice counts as negative current
        if rise >= 0 or fall <= 0:
            raise ValueError(f"{name} draws charge of the wrong sign ({rise:.3e} C, {fall:.3e} C)")
        return max(-rise, fall) / self.vdd


FAILED = re.compile(r"^\s*error\b|timestep too small|aborted", re.I)


def parse_run(text, vdd):
    charges, edges, clocks = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if FAILED.search(line):
            raise ValueError(f"ngspice: {line.strip()}")
        if fields[0] in ("charge", "edge", "clock"):
            expected = 4 if fields[0] == "charge" else 6
            if len(fields) != expected:
                raise ValueError(f"unreadable line: {line.strip()}")
            try:
                values = [float(value) for value in fields[2:]]
            except ValueError:
                raise ValueError(f"unreadable line: {line.strip()}") from None
            target = {"charge": charges, "edge": edges, "clock": clocks}[fields[0]]
            if fields[1] in target:
                raise ValueError(f"{fields[1]} printed twice")
            if fields[0] == "charge":
                charges[fields[1]] = tuple(values)
            elif fields[0] == "clock":
                pin_rise, core_rise, pin_fall, output_fall = values
                if min(values) < 0 or core_rise <= pin_rise or output_fall <= pin_fall:
                    raise ValueError(f"the clock of {fields[1]}'s cycle did not reach the core or reset it: {line.strip()}")
                clocks[fields[1]] = (core_rise - pin_rise, output_fall - pin_fall)
            else:
                rise_low, rise_high, fall_high, fall_low = values
                if min(values) < 0 or rise_high <= rise_low or fall_low <= fall_high:
                    raise ValueError(f"{fields[1]} did not make both edges through the thresholds: {line.strip()}")
                edges[fields[1]] = (rise_high - rise_low, fall_low - fall_high)
    missing = [name for name in INPUTS + ["clkc"] if name not in charges]
    missing += [name for name in OUTPUTS if name not in edges]
    missing += [f"{name} clock" for name in OUTPUTS if name not in clocks]
    if missing:
        raise ValueError(f"the run printed nothing for {', '.join(missing)}")
    return Run(vdd, charges, edges, clocks)


def run_corner(corner, folder, low, high):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck(corner, low, high))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"ngspice failed at the {corner} corner (exit {result.returncode}); see {folder / 'run.log'}")
    return parse_run(result.stdout + result.stderr, CORNERS[corner].vdd)


# SDC include

def _ports(bit_input):
    side, bit = bit_input[1].upper(), bit_input[2]
    return f"DA_{side}[{bit}] DB_{side}[{bit}]"


def include(runs, driver, scores, edges, loads_pf):
    conditions = ", ".join(f"{name} ({setting.process}, {setting.vdd} V, {setting.temp} C)"
                           for name, setting in CORNERS.items())
    lines = [
        "# Generated by flow/analog_ports.py from ngspice runs of cells/cdac.spice and cells/comparator.spice. Do not edit by hand.",
        "# Each load is the charge that the input draws on an edge over the supply, the larger of",
        f"# rise and fall and of the Liberty corners' conditions, {conditions}.",
        "",
        "# DAC bits, each the input of its pre-driver",
    ]
    for name in INPUTS:
        values = "  ".join(f"{corner} {run.capacitance(name) * 1e15:.2f} fF" for corner, run in runs.items())
        load = max(run.capacitance(name) for run in runs.values())
        lines += [f"# {name.upper()}: {values}", f"set_load {load * 1e12:.4f} [get_ports {{{_ports(name)}}}]"]

    clkc = max(run.capacitance("clkc") for run in runs.values())
    values = "  ".join(f"{corner} {run.capacitance('clkc') * 1e15:.2f} fF" for corner, run in runs.items())
    lines += ["", "# CLKC, the comparator's clock input", f"# {values}",
              f"set_load {clkc * 1e12:.4f} [get_ports {{CLKC_A CLKC_B}}]"]

    setting = CORNERS[DRIVER_CORNER]
    lines += ["", f"# Comparator outputs into the routed load at {setting.process}, {setting.vdd} V, {setting.temp} C,"
                  f" against the {DRIVER_CORNER} Liberty's buffers at zero input transition"]
    for output, (rise, fall) in edges.items():
        lines.append(f"# {OUTPUTS[output]} ({loads_pf[output] * 1e3:.2f} fF): rise {rise * 1e3:.0f} ps,"
                     f" fall {fall * 1e3:.0f} ps")
    lines.append("# Largest ratio to the comparator's transitions: "
                 + ", ".join(f"{cell} {math.exp(score):.2f}" for cell, score in scores.items()))
    lines.append(f"set_driving_cell -lib_cell {driver} -pin X [get_ports {{{' '.join(COMPARATOR_PORTS)}}}]")

    # The settling window's minimum delay counts the comparator's own time on both sides of it
    setting = CORNERS[WINDOW_CORNER]
    core, reset = (min(run_clocks[index] for run_clocks in runs[WINDOW_CORNER].clocks.values()) for index in (0, 1))
    # Rounded down to 10 ps, so that the few femtofarads by which a reroute moves the comparator's
    # load leave the SDC, and so the route, as they are
    core_ns, reset_ns = (math.floor(value * 1e11) / 100 for value in (core, reset))
    lines += ["", f"# Comparator at {setting.process}, {setting.vdd} V, {setting.temp} C, the shorter of both outputs:"
                  " CLKC at the pin to the core's", "# clock rising, and to the decided output falling, at half VDD,"
                  f" rounded down to 10 ps ({core * 1e12:.1f} and {reset * 1e12:.1f} ps)",
              f"set comparator_clock_delay_ns {core_ns:.2f}",
              f"set comparator_reset_ns {reset_ns:.2f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for analog_ports.sdc and the runs")
    arguments = parser.parse_args()
    text = liberty(DRIVER_CORNER).read_text()
    low, high = slew_thresholds(text)
    loads_pf = comparator_loads(CELLS[2].read_text())

    runs = {corner: run_corner(corner, arguments.out / "analog_ports" / corner, low, high) for corner in CORNERS}
    edges = {output: (rise * 1e9, fall * 1e9) for output, (rise, fall) in runs[DRIVER_CORNER].edges.items()}
    driver, scores = pick_driver(text, edges, loads_pf)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "analog_ports.sdc").write_text(include(runs, driver, scores, edges, loads_pf))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"analog_ports: {error}")
