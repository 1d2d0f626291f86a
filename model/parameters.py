"""Parameter set of the model from one ngspice session over the analog core at the bench's corner."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BITS = 7
CHANNELS = ("a", "b")
SIDES = ("p", "n")
LSB = 1.0 / 256
BOLTZMANN = 1.380649e-23

# Bench clock: reset is released on the falling edge at 2.5 ns, after the comparator runs have
# ended, and channel A samples on the falling edges at 12.5, 32.5 and 52.5 ns, channel B at
# 22.5, 42.5 and 62.5 ns
RELEASE = 2.5e-9
PERIOD = 10e-9
EDGES = [RELEASE + k * PERIOD for k in range(1, 7)]
CLOCK_EDGE = 50e-12

# Samples in edge order: a ramp pair per channel at level zero, then a DC level for the gain
SAMPLES = [("a", "rise"), ("b", "rise"), ("a", "fall"), ("b", "fall"), ("a", "level"), ("b", "level")]

# Input common mode and the differential level of the gain samples
COMMON_MODE = 0.6
GAIN_LEVEL = 0.4

# Before each ramp sample, one side sweeps down from SWEEP_HIGH to SWEEP_LOW at 0.25 mV/ps while
# tracking and the other sweeps up, from 3.35 ns before the edge. Each then turns and ramps
# back at the same rate, so that the two sides cross (0 V differential, 0.5 mV/ps) LEAD after
# the edge. The ramp's turn lies about 1.2 ns before the sampling instant, because the
# tracking path has slow tails that made the instant depend on any slope change within a few
# hundred ps. The switch turns on and acquires the sweep's first level slowly at slow_cold,
# so each sweep is read only over its second half, from the common mode on: the delay rows
# above it come from the rising sweeps and those below from the falling ones.
SWEEP_HIGH = 0.90
SWEEP_LOW = 0.30
SWEEP_SLOPE = 0.25e9
SWEEP_START = 3.35e-9
SWEEP_END = -SWEEP_START + (SWEEP_HIGH - SWEEP_LOW) / SWEEP_SLOPE
RAMP_SLOPE = 2 * SWEEP_SLOPE
LEAD = SWEEP_END + (COMMON_MODE - SWEEP_LOW) / SWEEP_SLOPE
RAMP_END = SWEEP_END + (SWEEP_HIGH - SWEEP_LOW) / SWEEP_SLOPE
DELAY_INPUTS = [round(0.35 + 0.05 * k, 2) for k in range(11)]

# Held values are read 1 ns after the edge, when the switch is off and before any DAC step
READ_AFTER = 1.0e-9

# DAC states: from the baseline, bit 6 alone, bit 5 alone, ... bit 0 alone, then none again,
# one state every STATE_STEP from DAC_START after the edge. Each window lies where neither
# channel tracks, so that a reference glitch can't reach a tracking top plate.
DAC_START = 1.15e-9
STATE_STEP = 0.45e-9
READ_BEFORE = 30e-12
BIT_EDGE = 50e-12
# Window after each edge: (channel, side) whose bits step, all on a held ramp sample
DAC_WINDOWS = {0: ("a", "p"), 1: ("a", "n"), 2: ("b", "p"), 3: ("b", "n")}

STOP = EDGES[-1] + READ_AFTER + 0.2e-9

# Comparator runs: one CLKC pulse from 0.2 ns, read 1.55 ns later. Each run ends before reset
# is released, so the sampler stays off.
CLKC_AT = 0.2e-9
CLKC_HIGH = 1.6e-9
DECIDE_BY = CLKC_AT + CLKC_HIGH - 30e-12
COMPARATOR_STEP = 20e-12
COMPARATOR_STOP = CLKC_AT + CLKC_HIGH + 0.4e-9
# CLKC of each channel comes from the logic's loop_clkc gate, a nor3_2 of the kit, over the
# routed logic's wire; the top-level run to the comparator is not drawn yet.
STANDARD_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# 100 kOhm holds the top plates near their bias against the comparator's gate leakage (about
# 7 nA at tt), and its 64 ns time constant leaves the kickback on the floating plates as in the
# converter
BIAS_RESISTANCE = 1e5
BISECTION_STEPS = 9
BISECTION_RANGE = 8 * LSB

# Every decision after the first is made 0.12 to 0.24 V above the first's common mode, because
# each DAC step lifts one top plate, and the NMOS pair decides faster there. One more run per
# channel, 0.2 V up at 4 mV past the offset, gives the model the decision time at that level.
CM_RAISE = 0.2
RAISED_OVERDRIVE = 4e-3

# Decision time is fitted against log overdrive over the bisection's decided runs in this range
FIT_LOW = 0.25e-3
FIT_HIGH = 16e-3

# Noise: the comparator's input-referred density is integrated from the inverse of a 4096
# sample record at 50 MS/s, below which flicker noise acts as offset
NOISE_FROM = 1e4
NOISE_TO = 1e11

# kT/C: the top plates are held by 10 MOhm in place of the open switch, whose own resistance
# drops out of the integral. The resistor's noise ends near 30 kHz, and the integral stops at
# 100 MHz, under the DAC drivers' wideband floor.
NOISE_BIAS_RESISTANCE = 1e7
KTC_FROM = 1.0
KTC_TO = 1e8

# Bench resistors that the later runs switch in by `alter`
OPEN = "1e13"
SHORT = 1e-3

# The sampling transient runs at reltol=1e-4, which kept its instants within 0.2 ps of a run at
# 1e-5 at tt, where 1e-3 was 2.5 ps off. The comparator runs go back to 1e-3, which moves their
# times by about 5 ps and the offset by less than 0.001 LSB.
# Sparse is named because .noise does not run under KLU.
OPTIONS = "method=gear reltol=1e-4 rshunt=1e10 sparse"
COMPARATOR_RELTOL = 1e-3


def dac_bus(channel, side):
    return [f"d{channel}_{side}{bit}" for bit in range(BITS - 1, -1, -1)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def input_points(side):
    """PWL points of one input side (p or n) over the main transient."""
    sign = 1 if side == "p" else -1
    points = [(0.0, COMMON_MODE)]
    for edge, (_, kind) in zip(EDGES, SAMPLES):
        if kind == "level":
            continue
        # The p side sweeps down before a "rise" sample and then rises through the crossing
        down = (kind == "rise") == (side == "p")
        start, end = (SWEEP_HIGH, SWEEP_LOW) if down else (SWEEP_LOW, SWEEP_HIGH)
        points += [
            (edge - 8.0e-9, COMMON_MODE),
            (edge - 5.3e-9, start),
            (edge - SWEEP_START, start),
            (edge + SWEEP_END, end),
            (edge + RAMP_END, start),
            (edge + RAMP_END + 0.5e-9, COMMON_MODE),
        ]
    level = COMMON_MODE + sign * GAIN_LEVEL / 2
    first_level = EDGES[SAMPLES.index(("a", "level"))]
    points += [(first_level - 8.0e-9, COMMON_MODE), (first_level - 7.0e-9, level), (STOP, level)]
    return points


def sweep_time(edge, start, level):
    """Time at which a tracking sweep from `start` passes `level`."""
    return edge - SWEEP_START + abs(level - start) / SWEEP_SLOPE


def dac_states(index):
    """Times of the DAC state changes in the window after edge `index`, and the read times.

    State 0 is the baseline, state k (1..7) has bit 7-k alone at VREFP, state 8 is none again.
    """
    edge = EDGES[index]
    changes = [edge + DAC_START + k * STATE_STEP for k in range(BITS + 1)]
    reads = [changes[0] - READ_BEFORE] + [time + STATE_STEP - READ_BEFORE for time in changes]
    return changes, reads


def bit_points(channel, side, bit, vdd):
    """PWL points of one DAC bit input: high during its own state in its own window."""
    points = [(0.0, 0.0)]
    for index, owner in DAC_WINDOWS.items():
        if owner != (channel, side):
            continue
        changes, _ = dac_states(index)
        state = BITS - bit  # bit 6 is state 1
        rise, fall = changes[state - 1], changes[state]
        points += [(rise - BIT_EDGE / 2, 0.0), (rise + BIT_EDGE / 2, vdd),
                   (fall - BIT_EDGE / 2, vdd), (fall + BIT_EDGE / 2, 0.0)]
    return points


def top(channel, side):
    return f"xcore.top{channel}_{side}"


def deck(vdd, vrefp, vrefn, header, netlist):
    """The session's deck: the core with bench sources, and the .control script of every run."""
    lines = [
        "* Parameter set of the model: sampler, both DACs and both comparators",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'tiadc.spice'}",
        f".include {ROOT / 'cells' / 'logic_loads.spice'}",
        f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}",
        f".option {OPTIONS}",
        "",
        f"VDD vdd 0 {vdd}",
        f"VREFP vrefp_src 0 {vrefp}",
        "RREFP vrefp_src vrefp 10",
        f"VREFN vrefn_src 0 {vrefn}",
        "RREFN vrefn_src vrefn 10",
        "",
        "* Clock and reset through 50 ohm with 50 ps edges",
        f"VCLK clk_src 0 pulse({vdd} 0 {RELEASE - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE} {CLOCK_EDGE}"
        f" {PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
        "RCLK clk_src clk 50",
        f"VRST rst_src 0 pwl(0 0 {RELEASE - CLOCK_EDGE / 2:.6e} 0 {RELEASE + CLOCK_EDGE / 2:.6e} {vdd})",
        "RRST rst_src rst_n 50",
        "",
        "* Input through 50 ohm a side",
        f"VINP inp_src 0 {pwl(input_points('p'))}",
        f"VINN inn_src 0 {pwl(input_points('n'))}",
        "RINP inp_src vinp 50",
        "RINN inn_src vinn 50",
        "",
        "* DAC bits from the bench through 50 ohm, in place of the logic",
    ]
    for channel in CHANNELS:
        for side in SIDES:
            for bit in range(BITS):
                name = f"d{channel}_{side}{bit}"
                lines.append(f"V{name.upper()} {name}_src 0 {pwl(bit_points(channel, side, bit, vdd))}")
                lines.append(f"R{name.upper()} {name}_src {name} 50")
    lines += [
        "",
        "XCORE vinp vinn clk rst_n phi_a phi_b",
        f"+ {' '.join(dac_bus('a', 'p'))} {' '.join(dac_bus('a', 'n'))}",
        f"+ {' '.join(dac_bus('b', 'p'))} {' '.join(dac_bus('b', 'n'))}",
        "+ clkc_a clkc_b out_a_p out_a_n out_b_p out_b_n vrefp vrefn vdd 0 tiadc",
        "",
        "* The routed logic's pins and wires on the core's outputs",
        "XLOGICLOAD clk rst_n phi_a phi_b out_a_p out_a_n out_b_p out_b_n 0 logic_loads",
        "XCLKCWIRES clkc_a clkc_b 0 clkc_wires",
        "",
    ]
    for channel in CHANNELS:
        upper = channel.upper()
        lines += [
            f"* Comparator {upper}: CLKC from the logic's own nor3_2 with A and B low, low until the",
            "* comparator runs alter the source on its C input",
            f"VCK{upper} ck{channel}_src 0 {clkc_pulse(vdd, vdd)}",
            f"RCK{upper} ck{channel}_src ck{channel}_in 50",
            f"XGATE{upper} clkc_{channel} 0 0 ck{channel}_in vdd 0 sg13g2_nor3_2",
        ]
        lines += [
            "* Top-plate bias of the comparator runs and noise analyses, open until they alter it",
            f"VBIAS{upper}P bias{channel}_p 0 dc {COMMON_MODE} ac 1",
            f"VBIAS{upper}N bias{channel}_n 0 dc {COMMON_MODE}",
            f"RBIAS{upper}P bias{channel}_p {top(channel, 'p')} {OPEN}",
            f"RBIAS{upper}N bias{channel}_n {top(channel, 'n')} {OPEN}",
            "* Latch clamps of the comparator's noise analysis, open until it alters them. With CLKC",
            "* high and both latch nodes held at VDD, the pair's currents leave through the clamps.",
        ]
        for side in SIDES:
            lines += [
                f"VCLAMP{upper}{side.upper()} clamp{channel}_{side} 0 {vdd}",
                f"RCLAMP{upper}{side.upper()} xcore.xcmp{channel}.lat{side} clamp{channel}_{side} {OPEN}",
                f"HSENSE{upper}{side.upper()} sense{channel}_{side} 0 VCLAMP{upper}{side.upper()} 1000",
            ]
        lines.append("")
    lines += control(vdd)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def clkc_pulse(initial, pulsed):
    return f"pulse({initial} {pulsed} {CLKC_AT:.6e} 50p 50p {CLKC_HIGH - 50e-12:.6e} 1)"


def alter_clkc(initial, pulsed):
    values = clkc_pulse(initial, pulsed)[6:-1]
    return [f"alter @VCK{channel.upper()}[pulse] = [ {values} ]" for channel in CHANNELS]


def echo(name, *values):
    return f'echo "@ {name} ' + " ".join(f"$&{value}" for value in values) + '"'


def set_bias(channel, differential):
    """Control lines that move a channel's top-plate bias to cm_<channel> +- differential/2."""
    upper = channel.upper()
    return [
        f"let bias_p = cm_{channel} + ({differential})/2",
        f"let bias_n = cm_{channel} - ({differential})/2",
        f"alter VBIAS{upper}P = $&bias_p",
        f"alter VBIAS{upper}N = $&bias_n",
    ]


def control(vdd):
    """The .control script: sampling transient, comparator runs and noise analyses.

    The later runs change only bench sources and resistors, by `alter`, and end before reset
    is released, so the sampler stays off in them. We avoid `reset` because it reloads the
    whole core, which took about 10 s a run.
    """
    tops = [top(channel, side) for channel in CHANNELS for side in SIDES]
    comparator_nodes = []
    for channel in CHANNELS:
        comparator_nodes += [f"clkc_{channel}", f"out_{channel}_p", f"out_{channel}_n",
                             f"xcore.xcmp{channel}.dip", f"xcore.xcmp{channel}.din"]
    lines = [
        ".control",
        "save " + " ".join(f"v({node})" for node in tops + ["phi_a", "phi_b"] + comparator_nodes),
        f"tran 50p {STOP:.6e}",
        "",
        "* Selects before each edge",
    ]
    for index, edge in enumerate(EDGES):
        for select in ("phi_a", "phi_b"):
            lines.append(f"meas tran sel_{index}_{select} find v({select}) at={edge - 1e-9:.6e}")
            lines.append(echo(f"select {index} {select}", f"sel_{index}_{select}"))
    lines.append("")
    lines.append("* Held values after each edge")
    for index, (edge, (channel, kind)) in enumerate(zip(EDGES, SAMPLES)):
        for side in SIDES:
            lines.append(f"meas tran held_{index}_{side} find v({top(channel, side)}) at={edge + READ_AFTER:.6e}")
        lines.append(echo(f"held {channel} {kind}", f"held_{index}_p", f"held_{index}_n"))
    lines.append("")
    lines.append("* Top plates along each tracking sweep")
    for index, (edge, (channel, kind)) in enumerate(zip(EDGES, SAMPLES)):
        if kind == "level":
            continue
        for side in SIDES:
            down = (kind == "rise") == (side == "p")
            start = SWEEP_HIGH if down else SWEEP_LOW
            for row, level in enumerate(DELAY_INPUTS):
                vector = f"sweep_{index}_{side}_{row}"
                lines.append(f"meas tran {vector} find v({top(channel, side)}) at={sweep_time(edge, start, level):.6e}")
                lines.append(echo(f"sweep {channel} {kind} {side} {row}", vector))
    lines.append("")
    lines.append("* Top plates in each DAC state")
    for index, (channel, side) in DAC_WINDOWS.items():
        _, reads = dac_states(index)
        for state, time in enumerate(reads):
            for plate in SIDES:
                lines.append(f"meas tran dac_{index}_{state}_{plate} find v({top(channel, plate)}) at={time:.6e}")
            lines.append(echo(f"dac {channel} {side} {state}", f"dac_{index}_{state}_p", f"dac_{index}_{state}_n"))

    # The comparator runs sit at each channel's first-decision common mode, read from its
    # first held ramp sample
    lines += ["", "* Comparator offsets by bisection, both channels at once"]
    for channel in CHANNELS:
        index = SAMPLES.index((channel, "rise"))
        lines.append(f"let cm_{channel}_now = (held_{index}_p + held_{index}_n)/2")
    lines += ["setplot const"]
    for channel in CHANNELS:
        lines += [
            f"let cm_{channel} = tran1.cm_{channel}_now",
            f"let lower_{channel} = {-BISECTION_RANGE - 0.01 * LSB:.8e}",
            f"let upper_{channel} = {BISECTION_RANGE - 0.01 * LSB:.8e}",
            f"alter RBIAS{channel.upper()}P = {BIAS_RESISTANCE:g}",
            f"alter RBIAS{channel.upper()}N = {BIAS_RESISTANCE:g}",
        ]
    lines += [f"option reltol={COMPARATOR_RELTOL:g}"] + alter_clkc(vdd, 0)
    lines += ["let step = 0", f"while step < {BISECTION_STEPS}"]
    for channel in CHANNELS:
        lines.append(f"  let middle_{channel} = (lower_{channel} + upper_{channel})/2")
        lines += ["  " + line for line in set_bias(channel, f"middle_{channel}")]
    lines.append(f"  tran {COMPARATOR_STEP:.6e} {COMPARATOR_STOP:.6e}")
    half = vdd / 2
    for channel in CHANNELS:
        names = [f"t_{channel}_{what}" for what in ("clkc_rise", "clkc_fall", "p_rise", "n_rise", "p_fall",
                                                     "n_fall", "di")]
        lines += [f"  let {name} = -1" for name in names]
        lines += [
            f"  meas tran top_{channel}_p find v({top(channel, 'p')}) at={CLKC_AT - 20e-12:.6e}",
            f"  meas tran top_{channel}_n find v({top(channel, 'n')}) at={CLKC_AT - 20e-12:.6e}",
            f"  meas tran final_{channel}_p find v(out_{channel}_p) at={DECIDE_BY:.6e}",
            f"  meas tran final_{channel}_n find v(out_{channel}_n) at={DECIDE_BY:.6e}",
            f"  meas tran t_{channel}_clkc_rise when v(clkc_{channel})={half} rise=1",
            f"  meas tran t_{channel}_clkc_fall when v(clkc_{channel})={half} fall=1",
            f"  meas tran t_{channel}_p_rise when v(out_{channel}_p)={half} rise=1",
            f"  meas tran t_{channel}_n_rise when v(out_{channel}_n)={half} rise=1",
            f"  meas tran t_{channel}_p_fall when v(out_{channel}_p)={half} fall=1",
            f"  meas tran t_{channel}_n_fall when v(out_{channel}_n)={half} fall=1",
            f"  let di_{channel} = (v(xcore.xcmp{channel}.dip) + v(xcore.xcmp{channel}.din))/2",
            f"  meas tran t_{channel}_di when di_{channel}={half} fall=1",
            "  let step_now = const.step",
            f"  let middle_now = const.middle_{channel}",
            "  " + echo(f"bisect {channel}", "step_now", "middle_now", f"top_{channel}_p", f"top_{channel}_n",
                        f"final_{channel}_p", f"final_{channel}_n", *names),
            "  " + "* A comparator still undecided at the read sits at its threshold, so both bounds move there",
            f"  if final_{channel}_p > {half} and final_{channel}_n > {half}",
            f'    echo "Error: both outputs of comparator {channel.upper()} rose"',
            "    quit 1",
            "  end",
            f"  if final_{channel}_p > {half}",
            f"    let const.upper_{channel} = const.middle_{channel}",
            "  end",
            f"  if final_{channel}_n > {half}",
            f"    let const.lower_{channel} = const.middle_{channel}",
            "  end",
            f"  if final_{channel}_p < {half} and final_{channel}_n < {half}",
            f"    let const.upper_{channel} = const.middle_{channel}",
            f"    let const.lower_{channel} = const.middle_{channel}",
            "  end",
        ]
    lines += [
        "  let const.step = const.step + 1",
        "  setplot const",
        "end",
    ]

    # Decision at the raised common mode, past each channel's offset from the bisection
    lines += ["", "* Decision at a raised common mode"]
    for channel in CHANNELS:
        upper = channel.upper()
        lines += [
            f"let bias_p = cm_{channel} + {CM_RAISE:g} + ((lower_{channel} + upper_{channel})/2 + {RAISED_OVERDRIVE:g})/2",
            f"let bias_n = cm_{channel} + {CM_RAISE:g} - ((lower_{channel} + upper_{channel})/2 + {RAISED_OVERDRIVE:g})/2",
            f"alter VBIAS{upper}P = $&bias_p",
            f"alter VBIAS{upper}N = $&bias_n",
        ]
    lines.append(f"tran {COMPARATOR_STEP:.6e} {COMPARATOR_STOP:.6e}")
    for channel in CHANNELS:
        names = [f"t_raised_{channel}_{what}" for what in ("clkc_rise", "p_rise", "n_rise")]
        lines += [f"let {name} = -1" for name in names]
        lines += [
            f"meas tran rtop_{channel}_p find v({top(channel, 'p')}) at={CLKC_AT - 20e-12:.6e}",
            f"meas tran rtop_{channel}_n find v({top(channel, 'n')}) at={CLKC_AT - 20e-12:.6e}",
            f"meas tran rfinal_{channel}_p find v(out_{channel}_p) at={DECIDE_BY:.6e}",
            f"meas tran rfinal_{channel}_n find v(out_{channel}_n) at={DECIDE_BY:.6e}",
            f"meas tran t_raised_{channel}_clkc_rise when v(clkc_{channel})={half} rise=1",
            f"meas tran t_raised_{channel}_p_rise when v(out_{channel}_p)={half} rise=1",
            f"meas tran t_raised_{channel}_n_rise when v(out_{channel}_n)={half} rise=1",
            echo(f"raised {channel}", f"rtop_{channel}_p", f"rtop_{channel}_n", f"rfinal_{channel}_p",
                 f"rfinal_{channel}_n", *names),
        ]
    lines.append("setplot const")

    # Noise: kT/C of each channel's top plates, with CLKC low, then the comparators' input-referred
    # density, with CLKC high, the latch clamps in and the top plates tied to their bias
    lines += ["", "* kT/C of the top plates", "setplot const", "save all"] + alter_clkc(vdd, vdd)
    for channel in CHANNELS:
        lines += set_bias(channel, "0")
        lines += [f"alter RBIAS{channel.upper()}{side.upper()} = {NOISE_BIAS_RESISTANCE:g}" for side in SIDES]
    # Each noise analysis leaves its integrated plot current and its spectrum just before it
    for channel in CHANNELS:
        lines += [
            f"noise v({top(channel, 'p')},{top(channel, 'n')}) VBIAS{channel.upper()}P dec 10 {KTC_FROM:g} {KTC_TO:g}",
            "setplot previous",
            f"wrdata ktc_{channel}.txt onoise_spectrum",
            "setplot const",
        ]
    lines += ["", "* Comparator noise at the evaluation operating point"] + alter_clkc(0, 0)
    for channel in CHANNELS:
        for side in SIDES:
            lines += [f"alter RBIAS{channel.upper()}{side.upper()} = {SHORT:g}",
                      f"alter RCLAMP{channel.upper()}{side.upper()} = {SHORT:g}"]
    for channel in CHANNELS:
        lines += [
            f"noise v(sense{channel}_p,sense{channel}_n) VBIAS{channel.upper()}P dec 20 {NOISE_FROM:g} {NOISE_TO:g}",
            "setplot previous",
            f"wrdata comparator_noise_{channel}.txt inoise_spectrum",
            "setplot const",
        ]
    lines += ['echo "@ done"', ".endc"]
    return lines


def spiceinit():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# Fields after the tag of each "@" line that the session prints
RECORD_FIELDS = {"select": 3, "held": 4, "sweep": 5, "dac": 5, "bisect": 14, "raised": 8, "done": 0}


def parse_records(text):
    """The session's "@" lines as {tag: {key: values}}, keyed by their leading words."""
    records = {tag: {} for tag in RECORD_FIELDS}
    key_words = {"select": 2, "held": 2, "sweep": 4, "dac": 3, "bisect": 1, "raised": 1, "done": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "@":
            continue
        if len(fields) < 2 or fields[1] not in RECORD_FIELDS:
            raise ValueError(f"line {number}: unknown record {line.strip()!r}")
        tag = fields[1]
        if len(fields) != 2 + RECORD_FIELDS[tag]:
            raise ValueError(f"line {number}: {len(fields) - 2} fields in a {tag} record, expected {RECORD_FIELDS[tag]}")
        words = key_words[tag]
        key = tuple(fields[2:2 + words])
        try:
            values = [float(field) for field in fields[2 + words:]]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: non-finite value in {line.strip()!r}")
        if tag == "bisect":
            if values[0] != int(values[0]):
                raise ValueError(f"line {number}: bisection step {values[0]} is not a whole number")
            key = key + (int(values[0]),)
        if key in records[tag]:
            raise ValueError(f"line {number}: {tag} {' '.join(map(str, key))} printed twice")
        records[tag][key] = values
    if () not in records["done"]:
        raise ValueError("the session did not reach its end")
    return records


def need(records, tag, key):
    try:
        return records[tag][key]
    except KeyError:
        raise ValueError(f"no {tag} record {' '.join(map(str, key))}") from None


def check_selects(records, vdd):
    """Each edge must sample the channel of its plan: its select high, the other low."""
    for index, (channel, _) in enumerate(SAMPLES):
        for select in ("phi_a", "phi_b"):
            (value,) = need(records, "select", (str(index), select))
            high = select == f"phi_{channel}"
            if (high and value < 0.8 * vdd) or (not high and value > 0.2 * vdd):
                raise ValueError(f"edge {index + 1}: {select} at {value:.3f} V, so channel {channel} did not sample it")


def sampling(rise, fall, level, gain_level=GAIN_LEVEL, slope=RAMP_SLOPE, lead=LEAD):
    """Instant (s after the edge), pedestal (V) and gain from held differentials.

    A channel that samples dt after the ramps' crossing holds gain*slope*dt + pedestal on the
    rising ramp and its negative plus the pedestal on the falling one, and gain*level + pedestal
    on the DC level.
    """
    values = (rise, fall, level, gain_level, slope)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"held values must be finite numbers: {values}")
    if gain_level <= 0 or slope <= 0:
        raise ValueError("the gain level and the ramp's slope must be positive")
    pedestal = (rise + fall) / 2
    gain = (level - pedestal) / gain_level
    if not 0.5 < gain < 1.5:
        raise ValueError(f"gain {gain:.4f} is not near 1")
    late = (rise - fall) / (2 * gain * slope)
    return lead + late, pedestal, gain


def dac_weights(differentials, side):
    """Bit weights 0..6 (V) from the top-plate differentials of the nine DAC states.

    State 0 is the baseline, state k (1..7) has bit 7-k alone at VREFP and state 8 none again.
    A p-side bit raises the differential, an n-side bit lowers it.
    """
    if len(differentials) != BITS + 2:
        raise ValueError(f"{len(differentials)} DAC states, expected {BITS + 2}")
    if side not in SIDES:
        raise ValueError(f"no side {side!r}")
    sign = 1 if side == "p" else -1
    baseline = differentials[0]
    drift = differentials[-1] - baseline
    if abs(drift) > 0.1 * LSB:
        raise ValueError(f"the held value moved by {drift * 1e3:.3f} mV over the DAC steps")
    weights = [0.0] * BITS
    for state in range(1, BITS + 1):
        weights[BITS - state] = sign * (differentials[state] - baseline)
    # Only a reading that can't be a DAC step is refused, so that a wrongly sized bit is reported
    for bit, weight in enumerate(weights):
        if not 0 < weight < 4 * LSB * 2 ** bit:
            raise ValueError(f"{side}-side bit {bit} weighs {weight * 1e3:.3f} mV, against {LSB * 2 ** bit * 1e3:.3f}")
    return weights


def tracking_lag(levels, tops, slope):
    """Lag (s) of a tracking top plate behind a source sweeping at `slope` (V/s), at each level."""
    if slope == 0 or len(levels) != len(tops):
        raise ValueError("a sweep needs a slope and one top-plate value per level")
    return [(level - value) / slope for level, value in zip(levels, tops)]


def delay_table(rising, falling, levels=DELAY_INPUTS, reference=COMMON_MODE):
    """Extra delay at each level relative to the reference, from lag curves of both directions.

    Each curve counts from its own value at the reference. Rows above the reference are the
    mean of the rising sweeps, rows below it the mean of the falling ones.
    """
    if reference not in levels:
        raise ValueError(f"the reference {reference} V is not a level of the table")
    if not rising or not falling:
        raise ValueError("the table needs lag curves of both directions")
    at = levels.index(reference)
    table = []
    for curves in (rising, falling):
        if any(len(curve) != len(levels) for curve in curves):
            raise ValueError("every lag curve needs one value per level")
        table.append(np.mean([[value - curve[at] for value in curve] for curve in curves], axis=0))
    return [float(table[0][row] if row > at else table[1][row]) for row in range(len(levels))]


def bisection_offset(steps):
    """Offset (V of top-plate differential) from bisection steps (middle, differential, winner).

    The winner is "p", "n" or None for a comparator still undecided at the read, which sits at
    its threshold. Otherwise the threshold lies between the lowest middle at which P won and
    the highest at which N won, and the measured differentials of those two steps are averaged.
    """
    if any(winner not in ("p", "n", None) for _, _, winner in steps):
        raise ValueError("a bisection step has no valid winner")
    undecided = [differential for _, differential, winner in steps if winner is None]
    if undecided:
        return float(np.mean(undecided))
    wins = [step for step in steps if step[2] == "p"]
    losses = [step for step in steps if step[2] == "n"]
    if not wins or not losses:
        raise ValueError("the offset lies outside the bisection range")
    upper = min(wins, key=lambda step: step[0])
    lower = max(losses, key=lambda step: step[0])
    if upper[0] <= lower[0]:
        raise ValueError("the bisection's decisions are not monotonic")
    return (upper[1] + lower[1]) / 2


def decision_fit(overdrives, times, low=FIT_LOW, high=FIT_HIGH, reference=1e-3):
    """Decision time at the reference overdrive and its fall per e-fold of overdrive.

    A straight line in log overdrive is fitted to the runs whose overdrive magnitude lies
    within [low, high]; at least three runs spanning a factor of 4 are needed.
    """
    points = [(abs(overdrive), time) for overdrive, time in zip(overdrives, times) if low <= abs(overdrive) <= high]
    if len(points) < 3 or max(point[0] for point in points) < 4 * min(point[0] for point in points):
        raise ValueError(f"{len(points)} decisions between {low * 1e3:g} and {high * 1e3:g} mV are too few to fit")
    if any(time <= 0 for _, time in points):
        raise ValueError("decision times must be positive")
    logs = np.log([overdrive / reference for overdrive, _ in points])
    slope, intercept = np.polyfit(logs, [time for _, time in points], 1)
    if intercept <= 0 or slope > 0:
        raise ValueError(f"decision time {intercept * 1e9:.3f} ns rising by {slope * 1e9:.3f} ns an e-fold of overdrive")
    return float(intercept), float(-slope)


def integrate(frequency, density):
    """Integral of a squared density (V/sqrt(Hz)) over frequency, trapezoidal."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("a noise spectrum needs rising frequencies, one density each")
    power = density ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def integrated_noise(frequency, density, window=None):
    """RMS noise (V) from a .noise density, weighted by an integrating window of `window` seconds.

    Averaging over a window T passes frequency f with the gain sin(pi f T)/(pi f T), so white
    noise of density S gives S**2/(2T).
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if window is not None:
        if window <= 0:
            raise ValueError("the integration window must be positive")
        density = density * np.abs(np.sinc(frequency * window))
    return math.sqrt(integrate(frequency, density))


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise vector."""
    from measure.files import read_columns

    table = read_columns(path, 2)
    if np.any(table[:, 1] < 0):
        raise ValueError(f"{path}: negative noise density")
    return table[:, 0], table[:, 1]


def raised_decision(row, offset, tau, first_cm, vdd):
    """Decision time at 1 mV at the raised common mode, referred from the run's own overdrive
    with the bisection's slope, and the common mode's rise over the first decision's."""
    top_p, top_n, final_p, final_n, clkc_rise, p_rise, n_rise = row
    overdrive = top_p - top_n - offset
    winner = "p" if final_p > vdd / 2 else "n" if final_n > vdd / 2 else None
    if winner is None or (final_p > vdd / 2 and final_n > vdd / 2):
        raise ValueError("the run at the raised common mode gave no single decision")
    if (winner == "p") != (overdrive > 0):
        raise ValueError(f"the run at the raised common mode decided against its {overdrive * 1e3:.2f} mV")
    rise = p_rise if winner == "p" else n_rise
    if not 0 < clkc_rise < rise:
        raise ValueError("the run at the raised common mode has no clean decision")
    decision = rise - clkc_rise + tau * math.log(abs(overdrive) / 1e-3)
    cm_raise = (top_p + top_n) / 2 - first_cm
    if not 0.5 * CM_RAISE < cm_raise < 1.5 * CM_RAISE:
        raise ValueError(f"the raised common mode sits {cm_raise * 1e3:.0f} mV above the first decision's")
    return decision, cm_raise


def comparator_figures(rows, vdd):
    """Offset, decision time at 1 mV, its fall per e-fold, reset time and integration window.

    Each row is one bisection run as printed: step, middle, both top plates before CLKC, both
    outputs at the read, then the times of CLKC's rise and fall, of each output's rise and fall
    (-1 when it has none) and of the DI nodes' fall to VDD/2. The reset time is the longest
    of the decided runs.
    """
    steps, runs = [], []
    for row in rows:
        if len(row) != RECORD_FIELDS["bisect"] - 1:
            raise ValueError(f"a bisection row holds {len(row)} values")
        step, middle, top_p, top_n, final_p, final_n = row[:6]
        clkc_rise, clkc_fall, p_rise, n_rise, p_fall, n_fall, di = row[6:]
        winner = "p" if final_p > vdd / 2 else "n" if final_n > vdd / 2 else None
        steps.append((middle, top_p - top_n, winner))
        if winner is None:
            continue
        rise, fall, other = (p_rise, p_fall, n_rise) if winner == "p" else (n_rise, n_fall, p_rise)
        if not 0 < clkc_rise < rise < clkc_fall < fall or other >= 0 or di < clkc_rise:
            raise ValueError(f"bisection step {step:.0f} gave no clean decision and reset")
        runs.append((top_p - top_n, rise - clkc_rise, fall - clkc_fall, di - clkc_rise))
    offset = bisection_offset(steps)
    if not runs:
        raise ValueError("no bisection step decided")
    decision, tau = decision_fit([run[0] - offset for run in runs], [run[1] for run in runs])
    reset_time = max(run[2] for run in runs)
    window = float(np.median([run[3] for run in runs]))
    return offset, decision, tau, reset_time, window


def channel_parameters(records, workdir, channel, vdd, temperature):
    """One channel's entry of the parameter set, and a few extra figures for the log.

    Both noise figures are estimates from .noise, since devices are silent in transient.
    ktc_v_rms integrates the top plates' differential noise while a 10 MOhm resistor stands
    in for the switch, which gives kT/C of the real top-plate capacitance. noise_v_rms is the
    comparator's input-referred density with CLKC high and its latch nodes clamped at VDD, so
    that the input pair sits at its evaluation operating point, averaged over the time its DI
    nodes take to fall to VDD/2 in the bisection runs.
    """
    held = {}
    for kind in ("rise", "fall", "level"):
        top_p, top_n = need(records, "held", (channel, kind))
        held[kind] = top_p - top_n
    instant, pedestal, gain = sampling(held["rise"], held["fall"], held["level"], GAIN_LEVEL, RAMP_SLOPE, LEAD)

    weights = {}
    for side in SIDES:
        states = [need(records, "dac", (channel, side, str(state))) for state in range(BITS + 2)]
        weights[side] = dac_weights([top_p - top_n for top_p, top_n in states], side)

    # A side sweeps down before the sample whose ramp it rises on
    sweeps = {"up": [], "down": []}
    for kind in ("rise", "fall"):
        for side in SIDES:
            down = (kind == "rise") == (side == "p")
            tops = [need(records, "sweep", (channel, kind, side, str(row)))[0] for row in range(len(DELAY_INPUTS))]
            sweeps["down" if down else "up"].append(
                tracking_lag(DELAY_INPUTS, tops, -SWEEP_SLOPE if down else SWEEP_SLOPE))
    delays = delay_table(sweeps["up"], sweeps["down"])
    at = DELAY_INPUTS.index(COMMON_MODE)
    lag_at_cm = float(np.mean([curve[at] for curve in sweeps["up"] + sweeps["down"]]))

    rows = [need(records, "bisect", (channel, step)) for step in range(BISECTION_STEPS)]
    offset, decision, tau, reset_time, window = comparator_figures(rows, vdd)
    first_cm = sum(need(records, "held", (channel, "rise"))) / 2
    decision_raised, cm_raise = raised_decision(need(records, "raised", (channel,)), offset, tau, first_cm, vdd)

    frequency, density = read_spectrum(workdir / f"ktc_{channel}.txt")
    ktc = integrated_noise(frequency, density)
    capacitance = 2 * BOLTZMANN * (temperature + 273.15) / ktc ** 2
    if not 0.1e-12 < capacitance < 5e-12:
        raise ValueError(f"channel {channel}: kT/C noise of {ktc * 1e6:.1f} uV implies {capacitance * 1e12:.3f} pF a side")
    frequency, density = read_spectrum(workdir / f"comparator_noise_{channel}.txt")
    noise = integrated_noise(frequency, density, window)

    entry = {
        "instant_s": instant,
        "pedestal_v": pedestal,
        "gain": gain,
        "weights_p_v": weights["p"],
        "weights_n_v": weights["n"],
        "offset_v": offset,
        "noise_v_rms": noise,
        "ktc_v_rms": ktc,
        "decision_s": decision,
        "decision_tau_s": tau,
        "reset_s": reset_time,
        "decision_raised_s": decision_raised,
        "cm_raise_v": cm_raise,
        "delay_input_v": list(DELAY_INPUTS),
        "delay_s": delays,
    }
    extras = {
        "first_cm_v": first_cm,
        "tracking_lag_ps": lag_at_cm * 1e12,
        "integration_window_ps": window * 1e12,
        "top_capacitance_ff": capacitance * 1e15,
    }
    return entry, extras


def run_session(workdir):
    """Write the deck and run ngspice in `workdir`; returns the log's text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / "parameters.sp").write_text(deck(vdd, vrefp, vrefn, header, netlist))
    with open(workdir / "parameters.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "parameters.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (workdir / "parameters.log").read_text()
    problem = session_problem(text, result.returncode)
    if problem:
        raise RuntimeError(f"ngspice failed ({problem}): see {workdir / 'parameters.log'}")
    return text


def session_problem(text, returncode):
    """What went wrong in a session's log, or None.

    A comparator output's rise or fall that a run does not have is expected, and the run's
    sentinel records it, so only that measure may fail.
    """
    if returncode != 0:
        return f"exit {returncode}"
    found = re.search(r"aborted|interrupted|timestep too small|no such vector|no such plot"
                      r"|^Error(?!: measure +t_\w+ +when\(WHEN\) : out of interval)", text, re.I | re.M)
    return found.group(0) if found else None


def parameter_set(workdir):
    """The model's parameter set at the bench's corner and mismatch draw, simulated in `workdir`."""
    parameters, _ = parameter_set_with_figures(Path(workdir))
    return parameters


def parameter_set_with_figures(workdir):
    """The parameter set and the extra figures that the bench prints."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    records = parse_records(run_session(workdir))
    check_selects(records, vdd)
    channels, figures = {}, {}
    for channel in CHANNELS:
        channels[channel], extras = channel_parameters(records, Path(workdir), channel, vdd, temperature)
        for name, value in extras.items():
            figures[f"{name}_{channel}"] = value
    return {"vdd": vdd, "channels": channels}, figures


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    parameters, figures = parameter_set_with_figures(workdir)
    (workdir / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(json.dumps(parameters, indent=1), file=sys.stderr)
    for channel in CHANNELS:
        entry = parameters["channels"][channel]
        print(f"instant_{channel}_ps = {entry['instant_s'] * 1e12:.4f}")
        print(f"pedestal_{channel}_mv = {entry['pedestal_v'] * 1e3:.4f}")
        print(f"gain_{channel} = {entry['gain']:.6f}")
        print(f"offset_{channel}_lsb = {entry['offset_v'] / LSB:.4f}")
        print(f"msb_p_{channel}_lsb = {entry['weights_p_v'][-1] / LSB:.4f}")
        print(f"msb_n_{channel}_lsb = {entry['weights_n_v'][-1] / LSB:.4f}")
        print(f"noise_{channel}_uv = {entry['noise_v_rms'] * 1e6:.2f}")
        print(f"ktc_{channel}_uv = {entry['ktc_v_rms'] * 1e6:.2f}")
        print(f"decision_{channel}_ns = {entry['decision_s'] * 1e9:.4f}")
        print(f"decision_tau_{channel}_ns = {entry['decision_tau_s'] * 1e9:.4f}")
        print(f"decision_raised_{channel}_ns = {entry['decision_raised_s'] * 1e9:.4f}")
        print(f"reset_{channel}_ns = {entry['reset_s'] * 1e9:.4f}")
        print(f"delay_span_{channel}_ps = {(max(entry['delay_s']) - min(entry['delay_s'])) * 1e12:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"skew_ps = {(parameters['channels']['b']['instant_s'] - parameters['channels']['a']['instant_s']) * 1e12:.4f}")


if __name__ == "__main__":
    main()
