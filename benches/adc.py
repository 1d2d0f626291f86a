"""Whole converter at one corner: the analog core on transistors, the SAR logic in d_cosim.

Prints sinad_db, analog_power_uw, cut_conversions, eighth_decision_ns, last_decision_ns and max_error_lsb
against the noiseless model run on the same input with parameters from block runs at the
same corner. `--logic fast` puts the fast-Liberty delay table on the logic in place of the
slow one, `--rate` changes the conversion rate, `--duty` the clock's high share (the model,
whose clock is symmetric, is then left out), and `--tight` runs the transient at the tighter
tolerance for the record kept outside CI.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.files import read_columns
from measure.sinefit import fit_sine
from model.parameters import parameter_set
from model.parameters import spiceinit as block_spiceinit
from model.run import run_model

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "tiadc_cosim.so"

# Bench clock: first rising edge at 4 ns, falling a duty cycle later (edge midpoints)
RISE_AT = 4e-9
EDGE = 50e-12
CODES = 64  # 32 conversions a channel


class Timing:
    """Clock, reset and read-out instants at one conversion rate."""

    def __init__(self, rate, duty=0.5):
        self.period = 1 / rate
        self.duty = duty
        self.fall_at = RISE_AT + duty * self.period
        # Reset released on the third falling edge; codes read from the eleventh period on, 0.6
        # periods after a rising edge, when DOUT has settled. The first code read is then the
        # model's first after its settling codes.
        self.reset_release = self.fall_at + 2 * self.period
        self.first_read = RISE_AT + 10.6 * self.period
        # A code is captured on the rising edge that starts its channel's next tracking phase
        # and leaves on the one after, 3 - duty periods after its sampling edge
        self.read_to_sample = (3.6 - duty) * self.period
        # Coherent tone near the Nyquist frequency: 31 cycles in 64 samples, -0.5 dBFS of 1.0 V
        self.frequency = 31 / 64 * rate


AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)
COMMON_MODE = 0.6

BITS = 7
CUT_BITS = 8
DECISIONS = 8


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


def deck(vdd, vrefp, vrefn, timing, logic="slow", tight=False):
    dac_a_p, dac_a_n = bus("da_p", BITS), bus("da_n", BITS)
    dac_b_p, dac_b_n = bus("db_p", BITS), bus("db_n", BITS)
    dout, cuts = bus("dout", 8), bus("cuts", CUT_BITS)
    period = timing.period
    tstop = timing.first_read + (CODES - 1) * period + 1e-9
    window = (timing.first_read - period, timing.first_read + (CODES - 1) * period)
    high = vdd

    def msb_first(names):
        return " ".join(reversed(names))

    lines = [
        "* Two-way interleaved SAR ADC, whole circuit with co-simulated logic",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'tiadc.spice'}",
        f".include {ROOT / 'rtl' / 'tiadc_cosim.spice'}",
        f".include {ROOT / 'cells' / 'logic_loads.spice'}",
        f".include {ROOT / 'rtl' / f'logic_delays_{logic}.spice'}",
        "",
        "* Supply and references, each reference through 10 ohm",
        f"VDD vdd 0 {vdd}",
        f"VREFP vrefp_src 0 {vrefp}",
        "RREFP vrefp_src vrefp 10",
        f"VREFN vrefn_src 0 {vrefn}",
        "RREFN vrefn_src vrefn 10",
        "",
        "* Input through 50 ohm a side",
        f"VINP vinp_src 0 sin({COMMON_MODE} {AMPLITUDE / 2} {timing.frequency} 0 0 0)",
        f"VINN vinn_src 0 sin({COMMON_MODE} {-AMPLITUDE / 2} {timing.frequency} 0 0 0)",
        "RINP vinp_src vinp 50",
        "RINN vinn_src vinn 50",
        "",
        "* Clock through 50 ohm with 50 ps edges, reset released on a falling edge",
        f"VCLK clk_src 0 pulse(0 {high} {RISE_AT - EDGE / 2} {EDGE} {EDGE} {timing.duty * period - EDGE} {period})",
        "RCLK clk_src clk 50",
        f"VRST rst_src 0 pwl(0 0 {timing.reset_release - EDGE / 2} 0 {timing.reset_release + EDGE / 2} {high})",
        "RRST rst_src rst_n 50",
        "",
        "XCORE vinp vinn clk rst_n phi_a phi_b",
        f"+ {msb_first(dac_a_p)} {msb_first(dac_a_n)}",
        f"+ {msb_first(dac_b_p)} {msb_first(dac_b_n)}",
        "+ clkc_a clkc_b outa_p outa_n outb_p outb_n vrefp vrefn vdd 0 tiadc",
        "",
        f"* Logic, co-simulated with the {logic}-corner delay of each path",
        "XLOGIC clk rst_n phi_a phi_b outa_p outa_n outb_p outb_n",
        f"+ {' '.join(['clkc_a', 'clkc_b'] + dac_a_p + dac_a_n + dac_b_p + dac_b_n)}",
        f"+ {' '.join(dout + ['dch', 'dvalid', 'done_a', 'done_b'] + cuts)} tiadc_logic_cosim",
        "",
        "* XSPICE drops the truncation tolerance to 1 when a code model is present. The analog",
        "* default of 7 halves the CPU time, and reltol=1e-3 halves it again.",
        ".option method=gear reltol=1e-4 rshunt=1e10" if tight else ".option method=gear reltol=1e-3 xtrtol=7 rshunt=1e10",
        f".tran 10p {tstop:.4e} 0 50p",
        "",
        ".control",
        "save vdd#branch vrefp#branch v(clk_src) v(phi_a) v(phi_b) v(outa_p) v(outa_n) v(outb_p) v(outb_n) " + " ".join(
            f"v({name})" for name in dout + ["dch", "dvalid", "done_a", "done_b"] + cuts),
        "run",
        f"meas tran supply_current avg vdd#branch from={window[0]:.4e} to={window[1]:.4e}",
        f"meas tran reference_current avg vrefp#branch from={window[0]:.4e} to={window[1]:.4e}",
        'echo "power $&supply_current $&reference_current"',
        "",
        "* Each output code, the channel that sampled it, and the selects just before its sampling edge",
        "let k = 0",
        f"while k < {CODES}",
        f"  let read_at = {timing.first_read} + k * {period}",
        f"  let sampled_at = read_at - {timing.read_to_sample}",
        "  let before_edge = sampled_at - 0.5e-9",
        "  meas tran phia find v(phi_a) at=$&before_edge",
        "  meas tran phib find v(phi_b) at=$&before_edge",
        *[f"  meas tran bit{bit} find v({name}) at=$&read_at" for bit, name in enumerate(dout)],
        "  meas tran chan find v(dch) at=$&read_at",
        "  meas tran valid find v(dvalid) at=$&read_at",
        '  echo "code $&sampled_at $&valid $&chan $&phia $&phib ' + " ".join(f"$&bit{bit}" for bit in range(8)) + '"',
        "  let k = k + 1",
        "end",
        "",
        "* Cut conversions at the end of the run",
        *[f"meas tran cut{bit} find v({name}) at={tstop - 0.5e-9:.4e}" for bit, name in enumerate(cuts)],
        'echo "cuts ' + " ".join(f"$&cut{bit}" for bit in range(CUT_BITS)) + '"',
        "",
        "* Eighth decisions, timed from each channel's sampling edge",
        "let k = 1",
        f"while k <= {CODES // 2 + 4}",
        "  let done_a_at = -1",
        "  let done_b_at = -1",
        "  meas tran done_a_at when v(done_a)=" + f"{high / 2}" + " rise=$&k",
        "  meas tran done_b_at when v(done_b)=" + f"{high / 2}" + " rise=$&k",
        '  echo "done $&done_a_at $&done_b_at"',
        "  let k = k + 1",
        "end",
        "wrdata done v(done_a) v(done_b)",
        "wrdata comparator_outputs v(outa_p) v(outa_n) v(outb_p) v(outb_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    return block_spiceinit() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"


def level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise ValueError(f"{what} sits between levels: {value:.3f} V")


def parse(log, vdd):
    codes, cuts, power, done = [], None, None, []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "code" and len(fields) == 14:
            values = [float(field) for field in fields[1:]]
            sampled_at = values[0]
            valid, channel, phi_a, phi_b = (level(value, vdd, name) for value, name in
                                            zip(values[1:5], ("DVALID", "DCH", "PHI_A", "PHI_B")))
            code = sum(level(value, vdd, f"DOUT[{bit}]") << bit for bit, value in enumerate(values[5:]))
            codes.append((sampled_at, valid, channel, phi_a, phi_b, code))
        elif fields[0] == "cuts" and len(fields) == 1 + CUT_BITS:
            cuts = sum(level(float(value), vdd, "CUTS") << bit for bit, value in enumerate(fields[1:]))
        elif fields[0] == "power" and len(fields) == 3:
            power = (float(fields[1]), float(fields[2]))
        elif fields[0] == "done" and len(fields) == 3:
            done.append(fields[1:])
    if len(codes) != CODES or cuts is None or power is None:
        raise ValueError(f"the run printed {len(codes)} codes of {CODES}, cuts {cuts}, power {power}")
    return codes, cuts, power, done


def eighth_decision_ns(done, codes, period):
    """Longest time from a channel's sampling edge to DONE after its eighth decision, in ns."""
    longest = 0.0
    for channel in range(2):
        edges = np.array(sorted(entry[0] for entry in codes if entry[2] == channel))
        for fields in done:
            when = float(fields[channel])
            # -1 marks a rising edge that did not come
            if when < 0:
                continue
            earlier = edges[edges < when]
            if earlier.size and when - earlier[-1] < 2 * period:
                longest = max(longest, when - earlier[-1])
    # Every conversion cut: the row that reads this figure finds it missing and fails
    if longest == 0.0:
        return None
    return longest * 1e9


def rise_times(times, values, threshold):
    """Instants at which a waveform rises through the threshold, interpolated between points."""
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def decision_times(rises, edges, period):
    """Rows of sampling edge, then the time from it to each comparator output rise of its
    conversion in ns, -1 where a rise never came. A conversion's rises are those before the
    channel's next sampling edge, two periods later."""
    rises = np.sort(np.asarray(rises))
    rows = []
    for edge in sorted(edges):
        own = rises[(rises > edge) & (rises < edge + 2 * period)]
        after = [(when - edge) * 1e9 for when in own[:DECISIONS]]
        rows.append([edge] + after + [-1.0] * (DECISIONS - len(after)))
    return np.array(rows).reshape(-1, 1 + DECISIONS)


def comparator_decisions(path, codes, vdd, period):
    """Each conversion's decision times from the run's comparator outputs, as the logic's input
    bridges see them (a rise through vdd/2): rows of channel, sampling edge and decisions."""
    table = read_columns(path, 8)
    time = table[:, 0]
    rows = []
    for channel, columns in enumerate(((1, 3), (5, 7))):
        rises = np.concatenate([rise_times(time, table[:, column], vdd / 2) for column in columns])
        edges = [entry[0] for entry in codes if entry[2] == channel]
        for row in decision_times(rises, edges, period):
            rows.append([channel, *row])
    return np.array(rows)


def last_decision_ns(decisions, decision=DECISIONS):
    """Longest time in ns from a sampling edge to the given decision, None if no conversion got there."""
    reached = decisions[:, 1 + decision]
    reached = reached[reached >= 0]
    return float(reached.max()) if reached.size else None


def model_errors(codes, record, timing):
    """Rows of sampling instant, channel, transistor code and model code, matched by sampling edge."""
    def edge_number(instant):
        return int(round((instant - timing.fall_at) / timing.period))

    model = {}
    for edge, channel, code in zip(record.edge_s, record.channel, record.code):
        model[edge_number(edge)] = (int(channel), int(code))
    rows = []
    for sampled_at, _, channel, _, _, code in codes:
        edge = edge_number(sampled_at)
        if edge not in model:
            raise ValueError(f"the model gave no code for the edge at {sampled_at * 1e9:.1f} ns")
        model_channel, model_code = model[edge]
        if model_channel != channel:
            raise ValueError(f"the edge at {sampled_at * 1e9:.1f} ns went to channel {channel} on transistors "
                             f"and {model_channel} in the model")
        rows.append((sampled_at, channel, code, model_code))
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logic", choices=("slow", "fast"), default="slow", help="delay table of the logic")
    parser.add_argument("--rate", type=float, default=100e6, help="conversion rate in samples a second")
    parser.add_argument("--duty", type=float, default=0.5, help="share of the clock period that CLK is high")
    parser.add_argument("--tight", action="store_true", help="reltol=1e-4 and XSPICE's own truncation tolerance")
    arguments = parser.parse_args()
    if not 0.3 <= arguments.duty <= 0.7:
        parser.error("--duty must lie between 0.3 and 0.7")
    timing = Timing(arguments.rate, arguments.duty)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    if not COSIM.is_file():
        sys.exit(f"{COSIM} is missing: run make first")

    (workdir / ".spiceinit").write_text(spiceinit())
    library = workdir / COSIM.name
    library.unlink(missing_ok=True)
    library.symlink_to(COSIM)
    (workdir / "adc.sp").write_text(deck(vdd, vrefp, vrefn, timing, arguments.logic, arguments.tight))
    with open(workdir / "adc.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    text = (workdir / "adc.log").read_text()
    # A measure that finds no further DONE edge is expected; anything else that went wrong is not
    failed = re.search(r"aborted|interrupted|timestep too small|no such vector|^Error: (?!measure)", text, re.I | re.M)
    if result.returncode != 0 or failed:
        sys.exit(f"ngspice failed (exit {result.returncode}); see {workdir / 'adc.log'}")

    codes, cuts, (supply_current, reference_current), done = parse(text, vdd)

    # Every code must come from the channel whose select was high at its sampling edge
    for sampled_at, valid, channel, phi_a, phi_b, code in codes:
        if not valid:
            sys.exit(f"no valid code for the sample at {sampled_at * 1e9:.1f} ns")
        if (phi_a, phi_b) != ((1, 0) if channel == 0 else (0, 1)):
            sys.exit(f"code at {sampled_at * 1e9:.1f} ns names channel {channel} but PHI_A={phi_a} PHI_B={phi_b}")

    times = np.array([entry[0] for entry in codes])
    values = np.array([entry[5] for entry in codes], dtype=float)
    fit = fit_sine(times, values, timing.frequency)
    np.savetxt(workdir / "codes.txt", np.column_stack([times, [entry[2] for entry in codes], values]),
               fmt=["%.6e", "%d", "%d"], header="sampling instant (s), channel, code")

    # Source currents flow into the positive node, so supplied power is -V*I
    power_uw = (-supply_current * vdd - reference_current * vrefp) * 1e6

    print(f"sinad_db = {fit.sinad_db:.3f}")
    print(f"amplitude_lsb = {fit.amplitude:.3f}")
    print(f"offset_lsb = {fit.offset - 127.5:.3f}")
    print(f"analog_power_uw = {power_uw:.2f}")
    print(f"cut_conversions = {cuts}")
    decisions = comparator_decisions(workdir / "comparator_outputs", codes, vdd, timing.period)
    np.savetxt(workdir / "decisions.txt", decisions, fmt=["%d", "%.6e"] + ["%.4f"] * DECISIONS,
               header="channel, sampling edge (s), time from it to each comparator output rise (ns, -1 none)")
    last = last_decision_ns(decisions)
    if last is None:
        print("no conversion reached its eighth comparator decision", file=sys.stderr)
    else:
        print(f"last_decision_ns = {last:.4f}")
    longest = eighth_decision_ns(done, codes, timing.period)
    if longest is None:
        print("no conversion reached its eighth decision", file=sys.stderr)
    else:
        print(f"eighth_decision_ns = {longest:.4f}")
    print(f"codes = {len(codes)}")

    if timing.duty != 0.5:
        print(f"the model runs a symmetric clock, so it is left out at a duty cycle of {timing.duty}", file=sys.stderr)
        return

    # The noiseless model on the same input, with its parameters from block runs at this corner
    parameters = parameter_set(workdir / "blocks")
    record = run_model(parameters, workdir / "model", samples_per_channel=CODES // 2 + 16,
                       frequency_hz=timing.frequency, amplitude_v=AMPLITUDE, clock_period_s=timing.period,
                       first_fall_s=timing.fall_at, reset_release_s=timing.reset_release)
    errors = model_errors(codes, record, timing)
    np.savetxt(workdir / "model_codes.txt", errors, fmt=["%.6e", "%d", "%d", "%d"],
               header="sampling instant (s), channel, transistor code, model code")
    print(f"max_error_lsb = {np.max(np.abs(errors[:, 2] - errors[:, 3])):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"adc bench: {error}")
