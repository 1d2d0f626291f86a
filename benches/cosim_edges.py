"""Co-simulated logic alone, with comparator decisions placed within 50 ps of CLK edges.

Each conversion checks two edges: its sampling edge is taken when its CLKC rises after it, and its
reading edge when its CLKC is low while it tracks and the word that it leaves has the right channel,
code and cut count. Prints the edges checked, the edges missed and the codes cut by a late eighth
decision, for the slow and fast delay tables together."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.adc import level
from measure.files import read_columns

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "tiadc_cosim.so"
DELAYS = ROOT / "rtl" / "logic_delays_{}.spice"

PERIOD = 10e-9
RISE_AT = 4e-9
EDGE = 50e-12
SELECT_DELAY = 1.2e-9
PULSE = 0.4e-9

# Decision times after the sampling edge, clear of every CLK edge by 0.6 ns or more. The seventh
# comparator reset comes 0.3 ns before the reading edge, so the logic raises CLKC just before the
# clear takes it down again.
DECISIONS = (1.9e-9, 3.1e-9, 6.0e-9, 7.2e-9, 8.4e-9, 11.0e-9, 14.3e-9, 14.9e-9)

# Each conversion moves three of its decisions onto CLK edges: the third onto the other channel's
# reading edge, the sixth onto the other channel's sampling edge (at the pin, or as the logic takes
# it after CLK's start delay, in turn) and the eighth onto its own reading edge.
OTHER_READ, FALL, READ = 2, 5, 7
OFFSETS_PS = tuple(sorted({*range(-50, -10, 5), *(step / 2 for step in range(-20, 21)), *range(15, 55, 5)}))

# Within this distance of the reading edge, an eighth decision may make the code or be cut
UNDECIDED = 20e-12

# Rising edges from the reading edge to the one that puts the code out
LATENCY = 1

# Reset released on the third falling edge; channel A samples on the fourth
FIRST_SAMPLE = 3


def falling_edge(number):
    return RISE_AT + PERIOD / 2 + number * PERIOD


def rising_edge(number):
    return RISE_AT + number * PERIOD


def bridge_delays(text):
    """Rise and fall delay of CLK's start bridge in a delay table."""
    found = re.search(r"^\.model\s+start_bridge\s+adc_bridge\((.*)\)", text, re.M)
    if not found:
        raise ValueError("the delay table has no start_bridge")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", found.group(1)))
    try:
        return float(values["rise_delay"]), float(values["fall_delay"])
    except KeyError as missing:
        raise ValueError(f"start_bridge has no {missing.args[0]}") from None


@dataclass
class Conversion:
    sample: int          # number of the falling edge that samples it
    channel: int         # 0 for A, 1 for B
    code: int
    offsets: tuple       # of the third, sixth and eighth decision from their edges
    fall_at_pin: bool
    times: tuple

    @property
    def cut_code(self):
        """What the logic reads out when the eighth decision misses the reading edge."""
        return self.code | 1

    def allowed(self):
        late = self.offsets[2]
        if late < -UNDECIDED:
            return {self.code}
        if late > UNDECIDED:
            return {self.cut_code}
        return {self.code, self.cut_code}


def plan(fall_delay):
    """Conversions in turn on A and B, each with a code of its own, until every offset has been
    used on each moved decision at both references of the sampling edge."""
    count = len(OFFSETS_PS)
    conversions = []
    for index in range(2 * count):
        sample = FIRST_SAMPLE + index
        # The last decision is a zero, so that a cut reads differently
        code = (0x35 + 0x4A * index) & 0xFE
        offsets = tuple(OFFSETS_PS[(index + shift) % count] * 1e-12 for shift in (0, count // 3, 2 * count // 3))
        fall_at_pin = index // 2 % 2 == 0
        times = list(DECISIONS)
        times[OTHER_READ] = 5e-9 + offsets[0]
        times[FALL] = 10e-9 + (0 if fall_at_pin else fall_delay) + offsets[1]
        times[READ] = 15e-9 + offsets[2]
        start = falling_edge(sample)
        conversions.append(Conversion(sample, index % 2, code, offsets, fall_at_pin,
                                      tuple(start + time for time in times)))
    return conversions


def pulses(points, vdd):
    """PWL of decision pulses with 50 ps edges."""
    values = ["0 0"]
    for start in sorted(points):
        values += [f"{start - EDGE / 2:.5e} 0", f"{start + EDGE / 2:.5e} {vdd}",
                   f"{start + PULSE - EDGE / 2:.5e} {vdd}", f"{start + PULSE + EDGE / 2:.5e} 0"]
    return "pwl(" + " ".join(values) + ")"


def deck(conversions, vdd, logic):
    last = conversions[-1].sample
    tstop = rising_edge(last + 3 + LATENCY) + 3e-9
    outputs = {channel: {"p": [], "n": []} for channel in range(2)}
    for conversion in conversions:
        for bit, time in enumerate(conversion.times):
            side = "p" if conversion.code >> (7 - bit) & 1 else "n"
            outputs[conversion.channel][side].append(time)

    names = ["clkc_a", "clkc_b"] + [f"dout{bit}" for bit in range(8)] + ["dch", "dvalid", "done_a", "done_b"] \
        + [f"cuts{bit}" for bit in range(8)]
    dac = " ".join(f"d{channel}_{side}{bit}" for channel in "ab" for side in "pn" for bit in range(7))
    lines = [
        "* Co-simulated logic with comparator decisions at the CLK edges",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {ROOT / 'rtl' / 'tiadc_cosim.spice'}",
        f".include {ROOT / 'cells' / 'logic_loads.spice'}",
        f".include {DELAYS.parent / DELAYS.name.format(logic)}",
        "",
        f"VCLK clk_src 0 pulse(0 {vdd} {RISE_AT - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "RCLK clk_src clk 50",
        f"VRST rst_src 0 pwl(0 0 {falling_edge(2) - EDGE / 2} 0 {falling_edge(2) + EDGE / 2} {vdd})",
        "RRST rst_src rst_n 50",
        "",
        "* Selects from the divider, toggling after each falling CLK",
        f"VPHIA phia_src 0 pulse(0 {vdd} {falling_edge(FIRST_SAMPLE - 1) + SELECT_DELAY - EDGE / 2} {EDGE} {EDGE}"
        f" {PERIOD - EDGE} {2 * PERIOD})",
        "RPHIA phia_src phi_a 50",
        f"VPHIB phib_src 0 pulse(0 {vdd} {falling_edge(FIRST_SAMPLE) + SELECT_DELAY - EDGE / 2} {EDGE} {EDGE}"
        f" {PERIOD - EDGE} {2 * PERIOD})",
        "RPHIB phib_src phi_b 50",
        "",
        "* Comparator decisions",
    ]
    for channel, name in enumerate("ab"):
        for side in "pn":
            lines += [f"VOUT{name.upper()}{side.upper()} out{name}_{side}_src 0 {pulses(outputs[channel][side], vdd)}",
                      f"ROUT{name.upper()}{side.upper()} out{name}_{side}_src out{name}_{side} 50"]
    lines += [
        "",
        "XLOGIC clk rst_n phi_a phi_b outa_p outa_n outb_p outb_n clkc_a clkc_b",
        f"+ {dac}",
        "+ " + " ".join(names[2:]) + " tiadc_logic_cosim",
        "",
        ".option method=gear reltol=1e-3 xtrtol=7 rshunt=1e10",
        f".tran 10p {tstop:.4e} 0 50p",
        "",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(f"v({name})" for name in names + ["clk"]),
        "run",
        "wrdata outputs.txt " + " ".join(f"v({name})" for name in names + ["clk"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names + ["clk"]


def crossing_up(time, values, level, start, stop):
    """First upward crossing of level in (start, stop), or None."""
    inside = (time > start) & (time < stop)
    above = values > level
    rising = np.nonzero(inside[1:] & above[1:] & ~above[:-1])[0]
    return time[rising[0] + 1] if rising.size else None


def check(conversions, table, names, vdd):
    """Per conversion: its sampling edge taken (CLKC rises) and its reading edge taken (CLKC low
    while the channel tracks, and DOUT, DCH, DVALID and CUTS as that edge must leave them)."""
    time = table[:, 0]
    column = {name: table[:, index + 1] for index, name in enumerate(names)}

    def bit(name, at):
        return level(np.interp(at, time, column[name]), vdd, f"{name} at {at * 1e9:.3f} ns")

    def word(prefix, at):
        return sum(bit(f"{prefix}{index}", at) << index for index in range(8))

    rows, cuts = [], 0
    for conversion in conversions:
        sample_at = falling_edge(conversion.sample)
        read_at = rising_edge(conversion.sample + 2)
        clkc = "clkc_a" if conversion.channel == 0 else "clkc_b"
        started = crossing_up(time, column[clkc], vdd / 2, sample_at, sample_at + 3e-9) is not None
        tracking = bit(clkc, read_at + 2.5e-9) == 0

        settled = read_at + LATENCY * PERIOD + 2.5e-9
        code = word("dout", settled)
        if code == conversion.cut_code and code != conversion.code:
            cuts += 1
        read = (tracking and bit("dch", settled) == conversion.channel and bit("dvalid", settled) == 1
                and code in conversion.allowed() and word("cuts", settled) == cuts)
        rows.append((conversion, started, read, code, word("cuts", settled)))
    return rows


def run(logic, workdir, vdd):
    table_text = (DELAYS.parent / DELAYS.name.format(logic)).read_text()
    _, fall_delay = bridge_delays(table_text)
    conversions = plan(fall_delay)
    run_dir = workdir / logic
    run_dir.mkdir(parents=True, exist_ok=True)
    library = run_dir / COSIM.name
    library.unlink(missing_ok=True)
    library.symlink_to(COSIM)
    text, names = deck(conversions, vdd, logic)
    (run_dir / "edges.sp").write_text(text)
    with open(run_dir / "edges.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "edges.log").read_text()
    if result.returncode != 0 or re.search(r"aborted|interrupted|timestep too small|^Error", log_text, re.I | re.M):
        raise RuntimeError(f"ngspice failed (exit {result.returncode}); see {run_dir / 'edges.log'}")
    table = read_columns(run_dir / "outputs.txt", len(names) + 1)
    rows = check(conversions, table, names, vdd)
    with open(run_dir / "edges.txt", "w") as report:
        report.write("# sample_ns channel offsets_ps(third,sixth,eighth) sixth_from code read cuts started taken\n")
        for conversion, started, read, code, cuts in rows:
            offsets = " ".join(f"{offset * 1e12:+.1f}" for offset in conversion.offsets)
            report.write(f"{falling_edge(conversion.sample) * 1e9:.1f} {'AB'[conversion.channel]} {offsets} "
                         f"{'pin' if conversion.fall_at_pin else 'logic'} 0x{conversion.code:02x} 0x{code:02x} "
                         f"{cuts} {int(started)} {int(read)}\n")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logic", choices=("slow", "fast"), nargs="+", default=["slow", "fast"])
    arguments = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cosim_edges"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if not COSIM.is_file():
        raise RuntimeError(f"{COSIM} is missing: run make cosim first")

    edges = missed = cut = 0
    for logic in arguments.logic:
        rows = run(logic, workdir, vdd)
        edges += 2 * len(rows)
        missed += sum((not started) + (not read) for _, started, read, _, _ in rows)
        cut += sum(code == conversion.cut_code != conversion.code for conversion, _, _, code, _ in rows)
    print(f"edges = {edges}")
    print(f"missed_edges = {missed}")
    print(f"cut_codes = {cut}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        sys.exit(f"cosim_edges bench: {error}")
