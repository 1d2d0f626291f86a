"""Static timing of the routed logic, read back from flow/sta.tcl one Liberty corner at a time."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "work" / "results" / "ihp-sg13g2" / "tiadc_logic" / "base"
REPORTS = BUILD / "work" / "reports" / "ihp-sg13g2" / "tiadc_logic" / "base"
LOGS = BUILD / "work" / "logs" / "ihp-sg13g2" / "tiadc_logic" / "base"
SDC = FLOW_DIR / "constraint.sdc"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

CHANNELS = {"a": "A", "b": "B"}
COMPARATOR_PORTS = ["OUTA_P", "OUTA_N", "OUTB_P", "OUTB_N"]
WORD_PORTS = [f"DOUT[{bit}]" for bit in range(8)] + ["DCH", "DVALID"] + [f"CUTS[{bit}]" for bit in range(8)]

ARRIVAL = re.compile(r"^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$")

# What flow/sta.tcl prints of the reading edge, in ns and in this order
READING_EDGE = ["last_decision", "seventh_decision", "clk_latency", "port_delay", "last_bit_bound", "upper_bits_bound"]


@dataclass
class Timing:
    setup_slack: float
    hold_slack: float
    periods: dict
    # (derate, port, clock, clock edge, output edge) -> (min, max) in ns
    arrivals: dict = field(default_factory=dict)
    # CLKC port -> earliest rise through the delay line, from the ready clock's fall, in ns
    settle_rise: dict = field(default_factory=dict)
    # READING_EDGE name -> ns
    reading_edge: dict = field(default_factory=dict)
    # (derate, comparator port) -> arrival at its nearest pin (rise early, rise late, fall early,
    # fall late) in ns from the ready clock's rising edge
    port_delays: dict = field(default_factory=dict)

    def arrival(self, derate, port, clock, clock_edge, edge):
        key = (derate, port, clock, clock_edge, edge)
        if key not in self.arrivals:
            raise ValueError(f"no {derate} arrival at {port} ({edge}) from {clock} {clock_edge}")
        return self.arrivals[key]


def liberty(corner):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]


def _time(text):
    return None if text.startswith("-") and set(text) == {"-"} else float(text)


def parse_sta(text):
    """Reads what flow/sta.tcl prints. Anything missing or unreadable raises ValueError."""
    setup = hold = None
    periods = {}
    arrivals = {}
    settle_rise = {}
    reading_edge = None
    port_delays = {}
    current = None
    settle_port = None
    for line in text.splitlines():
        line = line.strip()
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "setup_slack" and len(fields) == 2:
            setup = float(fields[1])
        elif fields[0] == "hold_slack" and len(fields) == 2:
            hold = float(fields[1])
        elif fields[0] == "reading_edge":
            if reading_edge is not None or len(fields) != 1 + len(READING_EDGE):
                raise ValueError(f"unreadable reading edge: {line}")
            try:
                reading_edge = dict(zip(READING_EDGE, (float(value) for value in fields[1:])))
            except ValueError:
                raise ValueError(f"unreadable reading edge: {line}") from None
        elif fields[0] == "port_delay":
            if len(fields) != 7 or fields[2] not in COMPARATOR_PORTS or (fields[1], fields[2]) in port_delays:
                raise ValueError(f"unreadable port delay: {line}")
            try:
                port_delays[(fields[1], fields[2])] = tuple(float(value) for value in fields[3:])
            except ValueError:
                raise ValueError(f"unreadable port delay: {line}") from None
        elif fields[0] == "waveform" and len(fields) == 3:
            periods[fields[1]] = float(fields[2])
        elif fields[0] == "settle_rise" and len(fields) == 2:
            settle_port = fields[1]
        elif settle_port and fields[0] == settle_port and fields[1:2] == ["(output)"]:
            if len(fields) != 6:
                raise ValueError(f"unreadable settling check: {line}")
            settle_rise[settle_port] = float(fields[3])
            settle_port = None
        elif fields[0] == "arrivals" and len(fields) == 3:
            current = (fields[1], fields[2])
        elif line.startswith("("):
            match = ARRIVAL.match(line)
            if not match or current is None:
                raise ValueError(f"unreadable arrival line: {line}")
            clock, clock_edge = match.group(1), "rise" if match.group(2) == "^" else "fall"
            values = [_time(value) for value in match.group(3, 4, 5, 6)]
            for edge, (early, late) in (("rise", values[0:2]), ("fall", values[2:4])):
                if (early is None) != (late is None):
                    raise ValueError(f"half an arrival in: {line}")
                if early is not None:
                    arrivals[(*current, clock, clock_edge, edge)] = (early, late)
        elif re.match(r"^(Error|\[ERROR)", line):
            raise ValueError(f"STA error: {line}")
    if setup is None or hold is None:
        raise ValueError("STA printed no worst setup or hold slack")
    for clock in ("clk", "ready_a", "ready_b"):
        if clock not in periods:
            raise ValueError(f"STA printed no period for {clock}")
    if not arrivals:
        raise ValueError("STA printed no arrivals")
    if reading_edge is None:
        raise ValueError("STA printed no reading edge")
    for derate in ("derated", "nominal"):
        for port in COMPARATOR_PORTS:
            if (derate, port) not in port_delays:
                raise ValueError(f"STA printed no {derate} port delay of {port}")
    for letter in CHANNELS.values():
        if f"CLKC_{letter}" not in settle_rise:
            raise ValueError(f"STA printed no settling check of CLKC_{letter}")
    return Timing(setup, hold, periods, arrivals, settle_rise, reading_edge, port_delays)


def run_openroad(script, corner, log, results=RESULTS):
    """Runs one of the flow's Tcl scripts on the routed logic at one Liberty corner; returns its output."""
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for needed in (odb, spef, SDC, liberty(corner)):
        if not needed.is_file():
            raise ValueError(f"{needed} is missing")
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty(corner)), FLOW_ODB=str(odb),
                       FLOW_SPEF=str(spef), FLOW_SDC=str(SDC))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / script)],
                            env=environment, capture_output=True, text=True, timeout=600)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"openroad failed on {script} at the {corner} corner (exit {result.returncode}); see {log}")
    return result.stdout


def run_sta(corner, log_dir, results=RESULTS):
    """Runs flow/sta.tcl on the routed logic at one corner and returns its parsed output."""
    return parse_sta(run_openroad("sta.tcl", corner, Path(log_dir) / f"sta_{corner}.log", results))


# Path delays, each from its clock's edge at the port, or from the comparator output for the ready clocks

def _edge_time(timing, clock, clock_edge):
    return 0.0 if clock_edge == "rise" else timing.periods[clock] / 2


def _delay(timing, derate, port, clock, clock_edge, edge, pick):
    early, late = timing.arrival(derate, port, clock, clock_edge, edge)
    return (early if pick == "early" else late) - _edge_time(timing, clock, clock_edge)


def port_delay(timing, derate, channel, clock_edge, pick):
    """Delay in ns from a ready clock's edge to the comparator output at its nearest pin.

    The co-simulation and the runs time the comparator output where it reaches the logic, so
    this delay of STA's driving cell comes off every path of the ready clock. A late path gives
    back the smaller of the two outputs' delays, an early one the larger."""
    column = (0 if clock_edge == "rise" else 2) + (0 if pick == "early" else 1)
    letter = CHANNELS[channel]
    values = [timing.port_delays[(derate, f"OUT{letter}_{side}")][column] for side in ("P", "N")]
    chosen = max(values) if pick == "early" else min(values)
    return chosen - _edge_time(timing, f"ready_{channel}", clock_edge)


def _ready_delay(timing, derate, port, channel, clock_edge, edge, pick):
    return (_delay(timing, derate, port, f"ready_{channel}", clock_edge, edge, pick)
            - port_delay(timing, derate, channel, clock_edge, pick))


def path_delays(timing, derate="nominal"):
    """Delays in ns of the co-simulation's paths, each the worst of its ports and channels.

    CLKC falls as soon as either comparator output rises, so its fall takes the earliest arrival
    (the gate's controlling input); every other edge waits for its latest input and takes the latest."""
    clkc_fall, clkc_rise, dac_rise, dac_fall, done_rise, done_fall, start = [], [], [], [], [], [], []
    for channel, letter in CHANNELS.items():
        clkc_fall.append(_ready_delay(timing, derate, f"CLKC_{letter}", channel, "rise", "fall", "early"))
        clkc_rise.append(_ready_delay(timing, derate, f"CLKC_{letter}", channel, "fall", "rise", "late"))
        # The first CLKC rise of a conversion, through the start gate. Its latest arrival runs
        # through the clear's recovery arcs, which never raise CLKC, so the earliest is taken.
        start.append(_delay(timing, derate, f"CLKC_{letter}", "clk", "fall", "rise", "early"))
        for side in ("P", "N"):
            for bit in range(7):
                port = f"D{letter}_{side}[{bit}]"
                dac_rise.append(_ready_delay(timing, derate, port, channel, "rise", "rise", "late"))
                dac_fall.append(_delay(timing, derate, port, "clk", "rise", "fall", "late"))
        done_rise.append(_ready_delay(timing, derate, f"DONE_{letter}", channel, "rise", "rise", "late"))
        done_fall.append(_delay(timing, derate, f"DONE_{letter}", "clk", "rise", "fall", "late"))
    word_rise = [_delay(timing, derate, port, "clk", "rise", "rise", "late") for port in WORD_PORTS]
    word_fall = [_delay(timing, derate, port, "clk", "rise", "fall", "late") for port in WORD_PORTS]
    return {
        "clkc_path": (max(clkc_rise), max(clkc_fall)),
        "dac_path": (max(dac_rise), max(dac_fall)),
        "word_path": (max(word_rise), max(word_fall)),
        "done_path": (max(done_rise), max(done_fall)),
        "start": max(start),
    }


def settling_window(timing):
    """Shortest time in ns from a DAC bit's rise to the next CLKC rise, less the comparator's reset.

    CLKC falls early, the comparator resets, and CLKC rises again early through the delay line,
    while the bit rises late, all with the SDC's derates and from the comparator output."""
    windows = []
    for channel, letter in CHANNELS.items():
        fall = _ready_delay(timing, "derated", f"CLKC_{letter}", channel, "rise", "fall", "early")
        rise = timing.settle_rise[f"CLKC_{letter}"] - port_delay(timing, "derated", channel, "fall", "early")
        bits = [_ready_delay(timing, "derated", f"D{letter}_{side}[{bit}]", channel, "rise", "rise", "late")
                for side in ("P", "N") for bit in range(7)]
        windows.append(fall + rise - max(bits))
    return min(windows)
