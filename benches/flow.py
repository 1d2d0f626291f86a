"""Routed SAR logic from flow/Makefile: slack at the slow and fast Liberty corners, routing
violations, logic power, the DAC's settling window at the fast corner and the reading edge's bounds."""

import os
import re
import subprocess
import sys
from pathlib import Path

from flow.timing import LOGS, RESULTS, SDC, run_openroad, run_sta, settling_window

# An MSB step of the DAC settles to a quarter LSB 0.23 ns after the logic's edge at ff and
# 85 C. The comparator's reset and the way of its clock into the core add to the window,
# from the run of the comparator that flow/analog_ports.sdc records.
DAC_SETTLING_NS = 0.23
ANALOG_PORTS = SDC.parent / "analog_ports.sdc"
COMPARATOR_TIMES = ("comparator_reset_ns", "comparator_clock_delay_ns")


def comparator_times(text):
    """The comparator's reset and clock delay in ns, as the generated SDC include sets them."""
    times = {}
    for name in COMPARATOR_TIMES:
        found = re.findall(rf"^set {name} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} is set {len(found)} times in the analog ports' SDC")
        try:
            times[name] = float(found[0])
        except ValueError:
            raise ValueError(f"unreadable {name}: {found[0]}") from None
        if not 0 < times[name] < 1:
            raise ValueError(f"{name} of {times[name]} ns is out of range")
    return times


def last_count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"no {what} in the flow's reports")
    return int(found[-1])


def route_violations(route_log):
    """Detailed-route DRC violations plus nets that break the antenna rule, each from its last check."""
    drc = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log, "detailed-route violation count")
    antenna = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "antenna check")
    return drc + antenna


def total_power(report):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0+%", report, re.M)
    if not match:
        raise ValueError("report_power printed no total")
    return float(match.group(4))


def logic_power_uw(log_dir):
    output = run_openroad("power.tcl", "typ", Path(log_dir) / "power.log")
    if re.search(r"^(Error|\[ERROR)", output, re.M):
        raise ValueError("openroad reported an error on the power report")
    return total_power(output) * 1e6


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    for needed in (RESULTS / "6_final.odb", LOGS / "5_2_route.log"):
        if not needed.is_file():
            raise ValueError(f"{needed} is missing: run make -f flow/Makefile first")

    violations = route_violations((LOGS / "5_2_route.log").read_text())
    corners = {corner: run_sta(corner, workdir) for corner in ("slow", "fast")}
    power = logic_power_uw(workdir)
    window = settling_window(corners["fast"])

    print(f"setup_slack_ns = {min(timing.setup_slack for timing in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(timing.hold_slack for timing in corners.values()):.4f}")
    for corner, timing in corners.items():
        print(f"setup_slack_{corner}_ns = {timing.setup_slack:.4f}")
        print(f"hold_slack_{corner}_ns = {timing.hold_slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {power:.2f}")
    print(f"settling_window_ns = {window:.4f}")
    times = comparator_times(ANALOG_PORTS.read_text())
    print(f"comparator_reset_ns = {times['comparator_reset_ns']:.4f}")
    print(f"comparator_clock_delay_ns = {times['comparator_clock_delay_ns']:.4f}")
    print(f"settling_margin_ns = {window + sum(times.values()) - DAC_SETTLING_NS:.4f}")

    # The record that the SDC's bounds from the ready clocks to CLK assume, and those bounds at
    # the slow corner, where the CLK tree is slowest
    reading = corners["slow"].reading_edge
    print(f"recorded_last_decision_ns = {reading['last_decision']:.4f}")
    print(f"recorded_seventh_decision_ns = {reading['seventh_decision']:.4f}")
    print(f"clk_latency_ns = {reading['clk_latency']:.4f}")
    print(f"last_bit_bound_ns = {reading['last_bit_bound']:.4f}")
    print(f"upper_bits_bound_ns = {reading['upper_bits_bound']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow bench: {error}")
