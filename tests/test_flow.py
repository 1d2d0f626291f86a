from pathlib import Path

import numpy as np
import pytest

from benches.adc import comparator_decisions, decision_times, last_decision_ns, rise_times
from benches.flow import comparator_times, route_violations, total_power
from flow.analog_ports import comparator_loads, lookup, parse_run, pick_driver, slew_thresholds, transition_table
from flow.analog_ports import include as ports_include
from flow.delay_tables import table
from flow.logic_loads import heaviest_channel, include, parse_report
from flow.reading_edge import read_decisions, read_run, slowest
from flow.reading_edge import record as reading_record
from flow.timing import CHANNELS, WORD_PORTS, parse_sta, path_delays, port_delay, settling_window

CASES = Path(__file__).parent / "cases"


def arrival(port, lines):
    return [f"arrivals derated {port}", *lines, f"arrivals nominal {port}", *lines]


READING_EDGE_LINE = "reading_edge 13.5000 11.9000 0.360402 0.020000 1.159598 2.759598"


def sta_text(channel_a, channel_b, setup="0.2000", hold="0.0500"):
    """STA output with a known answer. Each channel gives its CLKC fall (early, late),
    CLKC rise (early, late), the rise of every DAC bit but one, that bit's later rise,
    CLKC's rise through the delay line, and CLKC's earliest rise after the falling CLK."""
    lines = [f"setup_slack {setup}", f"hold_slack {hold}", READING_EDGE_LINE]
    for (channel, letter), values in zip(CHANNELS.items(), (channel_a, channel_b)):
        fall, rise, bits, late_bit, settle, start = values
        lines += [f"settle_rise CLKC_{letter}", f"CLKC_{letter} (output)   0.3500   {settle:.4f}   0.1000 (MET)"]
        # The ready clock falls at 0.75 ns
        lines += arrival(f"CLKC_{letter}", [
            f"(clk ^) r 0.9000:1.9000 f 0.8000:1.2000",
            f"(clk v) r {start + 5.0:.4f}:{start + 9.0:.4f} f ---:---",
            f"(ready_{channel} ^) r 1.0000:1.1000 f {fall[0]:.4f}:{fall[1]:.4f}",
            f"(ready_{channel} v) r {rise[0] + 0.75:.4f}:{rise[1] + 0.75:.4f} f ---:---"])
        for side in ("P", "N"):
            for bit in range(7):
                late = late_bit if (side, bit) == ("N", 3) else bits
                lines += arrival(f"D{letter}_{side}[{bit}]", [
                    "(clk ^) r ---:--- f 1.9000:2.1000",
                    "(clk v) r ---:--- f 6.5000:10.1000",
                    f"(ready_{channel} ^) r {late - 0.02:.4f}:{late:.4f} f 0.4000:0.5000"])
        lines += arrival(f"DONE_{letter}", [
            "(clk ^) r ---:--- f 1.5000:1.7000",
            f"(ready_{channel} ^) r 1.0000:1.2000 f 1.0000:1.2000"])
    for port in WORD_PORTS:
        lines += arrival(port, ["(clk ^) r 0.7000:0.8000 f 0.7000:0.7500"])
    for derate in ("derated", "nominal"):
        for port, delays in PORT_DELAYS.items():
            lines.append(f"port_delay {derate} {port} " + " ".join(f"{value:.6f}" for value in delays))
    lines += ["waveform clk 10.000000", "waveform ready_a 1.500000", "waveform ready_b 1.500000"]
    return "\n".join(lines) + "\n"


# Each comparator output's nearest pin: rise early and late, fall early and late (the ready clock
# falls at 0.75 ns). The P outputs carry more load.
PORT_DELAYS = {port: (0.05, 0.06, 0.79, 0.80) if port.endswith("P") else (0.03, 0.04, 0.77, 0.78)
               for port in ("OUTA_P", "OUTA_N", "OUTB_P", "OUTB_N")}


CHANNEL_A = ((0.30, 0.50), (0.40, 0.45), 0.20, 0.25, 0.42, 0.95)
CHANNEL_B = ((0.32, 0.55), (0.41, 0.60), 0.21, 0.22, 0.47, 0.90)


def test_path_delays_take_the_right_edge_and_worst():
    delays = path_delays(parse_sta(sta_text(CHANNEL_A, CHANNEL_B)))
    # CLKC's fall takes the earliest arrival less the later output's 0.05 ns, its rise the latest
    # less the clock's fall at 0.75 ns and the earlier output's 0.03 ns
    assert delays["clkc_path"] == pytest.approx((0.57, 0.27))
    assert delays["dac_path"] == pytest.approx((0.21, 2.10))
    assert delays["word_path"] == pytest.approx((0.80, 0.75))
    assert delays["done_path"] == pytest.approx((1.16, 1.70))
    # The start takes the earliest rise after the falling CLK at 5 ns, the later channel's
    assert delays["start"] == pytest.approx(0.95)


def test_port_delay_picks_the_side_in_both_orders():
    timing = parse_sta(sta_text(CHANNEL_A, CHANNEL_B))
    assert port_delay(timing, "nominal", "a", "rise", "early") == pytest.approx(0.05)
    assert port_delay(timing, "nominal", "a", "rise", "late") == pytest.approx(0.04)
    assert port_delay(timing, "derated", "b", "fall", "early") == pytest.approx(0.04)
    assert port_delay(timing, "derated", "b", "fall", "late") == pytest.approx(0.03)
    swapped = sta_text(CHANNEL_A, CHANNEL_B).replace("OUTA_P", "OUTX").replace("OUTA_N", "OUTA_P").replace("OUTX", "OUTA_N")
    timing = parse_sta(swapped)
    assert port_delay(timing, "nominal", "a", "rise", "early") == pytest.approx(0.05)
    assert port_delay(timing, "nominal", "a", "rise", "late") == pytest.approx(0.04)


def test_worst_is_picked_in_both_orders():
    forward = path_delays(parse_sta(sta_text(CHANNEL_A, CHANNEL_B)))
    backward = path_delays(parse_sta(sta_text(CHANNEL_B, CHANNEL_A)))
    for name, delays in forward.items():
        assert delays == pytest.approx(backward[name])


def test_settling_window():
    # From the comparator output: A (0.30 - 0.05) + (0.42 - 0.04) - (0.25 - 0.04),
    # B (0.32 - 0.05) + (0.47 - 0.04) - (0.22 - 0.04)
    timing = parse_sta(sta_text(CHANNEL_A, CHANNEL_B))
    assert settling_window(timing) == pytest.approx(0.42)
    assert settling_window(parse_sta(sta_text(CHANNEL_B, CHANNEL_A))) == pytest.approx(0.42)


def test_reading_edge():
    reading = parse_sta(sta_text(CHANNEL_A, CHANNEL_B)).reading_edge
    assert reading == pytest.approx({"last_decision": 13.5, "seventh_decision": 11.9, "clk_latency": 0.360402,
                                     "port_delay": 0.02, "last_bit_bound": 1.159598, "upper_bits_bound": 2.759598})


@pytest.mark.parametrize("line", ["reading_edge 13.5 11.9 0.36 0.02 1.14", "reading_edge 13.5 11.9 0.36 0.02 1.14 x"])
def test_garbled_reading_edge_fails(line):
    with pytest.raises(ValueError):
        parse_sta(sta_text(CHANNEL_A, CHANNEL_B).replace(READING_EDGE_LINE, line))


@pytest.mark.parametrize("line", ["port_delay nominal OUTA_P 0.05 0.06 0.79", "port_delay nominal OUTC_P 0.05 0.06 0.79 0.8",
                                  "port_delay nominal OUTA_P 0.05 0.06 0.79 O.8"])
def test_garbled_port_delay_fails(line):
    with pytest.raises(ValueError):
        parse_sta(sta_text(CHANNEL_A, CHANNEL_B) + line + "\n")


def test_reading_edge_twice_fails():
    with pytest.raises(ValueError):
        parse_sta(sta_text(CHANNEL_A, CHANNEL_B) + READING_EDGE_LINE + "\n")


def test_slacks():
    timing = parse_sta(sta_text(CHANNEL_A, CHANNEL_B, setup="-0.7518", hold="0.0650"))
    assert timing.setup_slack == pytest.approx(-0.7518)
    assert timing.hold_slack == pytest.approx(0.0650)


def test_table_takes_off_the_cosim_offset():
    text = table("slow", path_delays(parse_sta(sta_text(CHANNEL_A, CHANNEL_B))))
    assert text.splitlines()[0].startswith("* Generated by flow/delay_tables.py")
    assert ".model clkc_path d_buffer(rise_delay=535e-12 fall_delay=235e-12)" in text
    assert ".param clkc_rise_delay=535e-12 clkc_fall_delay=235e-12" in text
    assert ".model dac_path d_buffer(rise_delay=175e-12 fall_delay=2065e-12)" in text
    # The start's 950 ps less CLKC's own 570 ps rise, on the CLK input
    assert ("* input to the logic falls 380 ps late" in text
            and "rise_delay=1e-12 fall_delay=380e-12)" in text)


def test_clkc_falling_slower_than_it_rises_fails():
    slow_fall = ((0.90, 0.95), (0.10, 0.15), 0.20, 0.25, 0.42, 0.30)
    with pytest.raises(ValueError, match="CLKC"):
        table("slow", path_delays(parse_sta(sta_text(slow_fall, slow_fall))))


def test_start_faster_than_the_settling_rise_adds_nothing():
    early = ((0.30, 0.50), (0.40, 0.45), 0.20, 0.25, 0.42, 0.30)
    text = table("fast", path_delays(parse_sta(sta_text(early, early))))
    assert ".model start_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)" in text


def test_garbled_sta_output_fails():
    with pytest.raises(ValueError):
        parse_sta((CASES / "flow_sta_garbled.txt").read_text())


@pytest.mark.parametrize("drop", ["setup_slack", "settle_rise CLKC_B", "waveform ready_b", "arrivals", "reading_edge",
                                  "port_delay nominal OUTB_N"])
def test_missing_sta_output_fails(drop):
    text = "\n".join(line for line in sta_text(CHANNEL_A, CHANNEL_B).splitlines() if not line.startswith(drop))
    with pytest.raises(ValueError):
        parse_sta(text)


def test_missing_path_fails():
    text = sta_text(CHANNEL_A, CHANNEL_B).replace("arrivals nominal DONE_B", "arrivals nominal UNUSED")
    with pytest.raises(ValueError):
        path_delays(parse_sta(text))


def test_sta_error_fails():
    with pytest.raises(ValueError):
        parse_sta(sta_text(CHANNEL_A, CHANNEL_B) + "Error: sta.tcl, 38 unknown object\n")


def test_route_violations_take_the_last_counts():
    assert route_violations((CASES / "flow_route.log").read_text()) == 5


@pytest.mark.parametrize("drop", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_violations_missing_count_fails(drop):
    text = "\n".join(line for line in (CASES / "flow_route.log").read_text().splitlines() if not line.startswith(drop))
    with pytest.raises(ValueError):
        route_violations(text)


def test_power_total():
    assert total_power((CASES / "flow_power.txt").read_text()) == pytest.approx(25.01e-6)


def test_power_without_total_fails():
    text = (CASES / "flow_power.txt").read_text().replace("Total ", "Sum ")
    with pytest.raises(ValueError):
        total_power(text)


# Analog ports: input charge, comparator edges and the driving cell

def liberty_text(cells, lower="20", upper="80", fall_lower="20"):
    """A Liberty with the given thresholds and buffers, each {name: (rise rows, fall rows)} on an
    input transition index of 0.1 and 0.5 ns and a load index of 0.01 and 0.05 pF."""
    lines = ["library (test) {", f"  slew_lower_threshold_pct_rise : {lower};",
             f"  slew_lower_threshold_pct_fall : {fall_lower};", f"  slew_upper_threshold_pct_rise : {upper};",
             f"  slew_upper_threshold_pct_fall : {upper};"]
    for name, (rise, fall) in cells.items():
        lines += [f"  cell ({name}) {{", "    pin (A) { direction : input; }", "    pin (X) {", "      timing () {"]
        for edge, rows in (("rise", rise), ("fall", fall)):
            values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
            lines += [f"        {edge}_transition (table) {{", '          index_1 ("0.1, 0.5");',
                      '          index_2 ("0.01, 0.05");', f"          values ({values});", "        }"]
        lines += ["      }", "    }", "  }"]
    return "\n".join(lines + ["}"]) + "\n"


BUFFERS = {
    "sg13g2_buf_1": (((0.10, 0.50), (0.14, 0.54)), ((0.08, 0.40), (0.12, 0.44))),
    "sg13g2_buf_2": (((0.06, 0.26), (0.10, 0.30)), ((0.05, 0.21), (0.09, 0.25))),
    "sg13g2_buf_4": (((0.04, 0.14), (0.08, 0.18)), ((0.03, 0.11), (0.07, 0.15))),
}


def test_slew_thresholds():
    assert slew_thresholds(liberty_text(BUFFERS)) == pytest.approx((0.2, 0.8))
    assert slew_thresholds(liberty_text(BUFFERS, "10", "90", "10")) == pytest.approx((0.1, 0.9))


@pytest.mark.parametrize("text", [liberty_text(BUFFERS, fall_lower="30"),
                                  liberty_text(BUFFERS).replace("slew_upper_threshold_pct_fall", "slew_upper_pct_fall")])
def test_slew_thresholds_unequal_or_missing_fail(text):
    with pytest.raises(ValueError):
        slew_thresholds(text)


def test_transition_lookup_interpolates_and_extrapolates():
    table = transition_table(liberty_text(BUFFERS), "sg13g2_buf_1", "X", "rise")
    assert lookup(table, 0.1, 0.01) == pytest.approx(0.10)
    assert lookup(table, 0.3, 0.03) == pytest.approx(0.32)
    # Below the first input transition, as STA's ideal driver edge: 0.30 less a quarter of 0.04
    assert lookup(table, 0.0, 0.03) == pytest.approx(0.29)
    fall = transition_table(liberty_text(BUFFERS), "sg13g2_buf_4", "X", "fall")
    assert lookup(fall, 0.0, 0.05) == pytest.approx(0.10)


def test_transition_table_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        transition_table(liberty_text(BUFFERS), "sg13g2_buf_8", "X", "rise")
    with pytest.raises(ValueError):
        transition_table(liberty_text(BUFFERS).replace("0.26", "0.2x6"), "sg13g2_buf_2", "X", "rise")
    with pytest.raises(ValueError):
        transition_table(liberty_text(BUFFERS).replace('"0.06, 0.26", ', ""), "sg13g2_buf_2", "X", "rise")


def test_driver_is_the_closest_buffer_in_either_order():
    loads = {"outp": 0.03, "outn": 0.03}
    # buf_2 at zero input transition and 30 fF: rise 0.15, fall 0.12
    edges = {"outp": (0.16, 0.12), "outn": (0.15, 0.13)}
    forward = liberty_text(BUFFERS)
    backward = liberty_text(dict(reversed(BUFFERS.items())))
    for text in (forward, backward):
        driver, scores = pick_driver(text, edges, loads)
        assert driver == "sg13g2_buf_2"
        assert set(scores) == set(BUFFERS)
    # A slower comparator maps to the weaker buffer
    assert pick_driver(forward, {"outp": (0.30, 0.23), "outn": (0.29, 0.24)}, loads)[0] == "sg13g2_buf_1"


def test_driver_without_buffers_fails():
    with pytest.raises(ValueError):
        pick_driver(liberty_text({}), {"outp": (0.1, 0.1)}, {"outp": 0.03})


LOADS_INCLUDE = """* loads
.subckt comparator_load OUTP OUTN VSS
XCOUTP OUTP VSS cparasitic c=56.25f
XCOUTN OUTN VSS cparasitic c=48.45f
.ends comparator_load
"""


def test_comparator_loads():
    assert comparator_loads(LOADS_INCLUDE) == pytest.approx({"outp": 0.05625, "outn": 0.04845})


@pytest.mark.parametrize("text", [LOADS_INCLUDE.replace("XCOUTN OUTN VSS cparasitic c=48.45f\n", ""),
                                  LOADS_INCLUDE.replace("c=48.45f", "c=48.45p"),
                                  LOADS_INCLUDE.replace("comparator_load", "other_load")])
def test_comparator_loads_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        comparator_loads(text)


def ports_run():
    return parse_run((CASES / "analog_ports_run.log").read_text(), 1.08)


def test_input_capacitance_from_charge():
    run = ports_run()
    # DP6 draws 21.50 fC on its falling edge at 1.08 V
    assert run.capacitance("dp6") == pytest.approx(2.15002e-14 / 1.08)
    assert run.capacitance("clkc") == pytest.approx(3.69938e-14 / 1.08)
    # OUTP: 20 % at 9.816 ns, 80 % at 10.494 ns; falls 11.307 to 11.792 ns
    assert run.edges["outp"][0] == pytest.approx(1.049357e-08 - 9.81555e-09, rel=1e-4)
    assert run.edges["outp"][1] == pytest.approx(1.179150e-08 - 1.130714e-08, rel=1e-4)


def test_wrong_sign_of_charge_fails():
    run = ports_run()
    run.charges["dp5"] = (1.0e-14, -1.0e-14)
    with pytest.raises(ValueError):
        run.capacitance("dp5")


@pytest.mark.parametrize("change", [("charge dn3 ", "charged dn3 "), ("edge outp 9.81555E-09", "edge outp -1"),
                                    ("charge clkc -3.69794E-14", "charge clkc nan-ish"),
                                    ("Note: No compatibility", "Error: no such vector"),
                                    ("clock outn 5.05E-09 5.1127E-09", "clock outn 5.05E-09 4.1127E-09"),
                                    ("clock outp 9.05E-09", "clock outp -1")])
def test_ports_run_missing_or_garbled_fails(change):
    text = (CASES / "analog_ports_run.log").read_text().replace(*change)
    with pytest.raises(ValueError):
        parse_run(text, 1.08)


def test_ports_include_takes_the_larger_corner():
    slow = ports_run()
    fast = ports_run()
    fast.vdd = 1.32
    fast.charges["dn6"] = (-3.0e-14, 2.0e-14)
    edges = {"outp": (0.678, 0.484), "outn": (0.589, 0.419)}
    text = ports_include({"slow": slow, "fast": fast}, "sg13g2_buf_1", {"sg13g2_buf_1": 0.62}, edges,
                         {"outp": 0.05625, "outn": 0.04845})
    assert text.splitlines()[0].startswith("# Generated by flow/analog_ports.py")
    # DN6: 30 fC over 1.32 V at fast beats 21.5 fC over 1.08 V at slow
    assert "set_load 0.0227 [get_ports {DA_N[6] DB_N[6]}]" in text
    assert "set_load 0.0199 [get_ports {DA_P[6] DB_P[6]}]" in text
    assert "set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {OUTA_P OUTA_N OUTB_P OUTB_N}]" in text
    # The fast corner's times rounded down to 10 ps: the core clock 62.7 ps after the pin, reset 120.4 ps
    assert "set comparator_clock_delay_ns 0.06" in text
    assert "set comparator_reset_ns 0.12" in text
    fast.clocks["outp"] = (0.0627e-9, 0.1090e-9)
    slow.clocks["outp"] = (0.0100e-9, 0.0500e-9)
    text = ports_include({"slow": slow, "fast": fast}, "sg13g2_buf_1", {"sg13g2_buf_1": 0.62}, edges,
                         {"outp": 0.05625, "outn": 0.04845})
    assert "set comparator_reset_ns 0.10" in text and "set comparator_clock_delay_ns 0.06" in text


def test_clock_times_of_a_run():
    run = ports_run()
    assert run.clocks["outn"][0] == pytest.approx(0.0627e-9, rel=1e-3)
    assert run.clocks["outn"][1] == pytest.approx(0.12036e-9, rel=1e-3)


# Decisions of the whole-circuit run

def test_rise_times_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.8, 0.0])
    assert rise_times(times, values, 0.4) == pytest.approx([0.4, 2.5])
    assert rise_times(times, values, 0.9).tolist() == pytest.approx([0.9])


def test_decision_times_per_conversion():
    period = 10e-9
    rises = [10e-9 + k * 1e-9 for k in range(1, 9)] + [30e-9 + k * 1.5e-9 for k in range(1, 8)]
    rows = decision_times(rises[::-1], [30e-9, 10e-9], period)
    assert rows[0].tolist() == pytest.approx([10e-9, 1, 2, 3, 4, 5, 6, 7, 8])
    assert rows[1].tolist() == pytest.approx([30e-9, 1.5, 3, 4.5, 6, 7.5, 9, 10.5, -1])


def test_last_decision_in_both_orders():
    rows = np.array([[0, 10e-9, *range(1, 8), 13.2], [1, 20e-9, *range(1, 8), 13.9], [0, 30e-9, *range(1, 8), -1]])
    assert last_decision_ns(rows) == pytest.approx(13.9)
    assert last_decision_ns(rows[::-1]) == pytest.approx(13.9)
    assert last_decision_ns(rows, 7) == pytest.approx(7)
    assert last_decision_ns(rows[2:]) is None


def test_comparator_decisions_from_the_outputs(tmp_path):
    step = np.arange(400)
    time = step * 0.1e-9
    # OUTA_P rises through 0.54 V at 10.95 ns and every 1.5 ns after, eight times, OUTB_N once at 25.05 ns
    outa_p = np.where((step >= 110) & (step < 230) & ((step - 110) % 15 < 10), 1.08, 0.0)
    outb_n = np.where((step >= 251) & (step < 260), 1.08, 0.0)
    zero = np.zeros_like(time)
    np.savetxt(tmp_path / "outputs", np.column_stack([time, outa_p, time, zero, time, zero, time, outb_n]))
    codes = [(10e-9, 1, 0, 1, 0, 0), (20e-9, 1, 1, 0, 1, 0)]
    rows = comparator_decisions(tmp_path / "outputs", codes, 1.08, 10e-9)
    assert rows[0, :2].tolist() == [0, 10e-9]
    assert rows[0, 2:].tolist() == pytest.approx([0.95 + 1.5 * k for k in range(8)], abs=1e-6)
    assert rows[1, :3].tolist() == pytest.approx([1, 20e-9, 5.05], abs=1e-6)
    assert rows[1, 3] == -1


def test_comparator_decisions_garbled_file_fails(tmp_path):
    (tmp_path / "outputs").write_text("0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        comparator_decisions(tmp_path / "outputs", [(10e-9, 1, 0, 1, 0, 0)], 1.08, 10e-9)


# Record of the reading edge

RUN = CASES / "reading_edge_run"


def test_reading_edge_record_from_a_run():
    seventh, eighth, conversions = read_run(RUN)
    assert (seventh, eighth, conversions) == (pytest.approx(11.2), pytest.approx(13.05), 4)
    text = reading_record("build/run", seventh, eighth, conversions)
    assert text.splitlines()[0] == ("# Generated by flow/reading_edge.py from the adc run at slow_hot in build/run."
                                    " Do not edit by hand.")
    assert "set reading_edge_last_decision_ns 13.0500" in text
    assert "set reading_edge_seventh_decision_ns 11.2000" in text


def test_slowest_decisions_in_both_orders():
    table = read_decisions((RUN / "decisions.txt").read_text())
    assert slowest(table) == pytest.approx((11.2, 13.05))
    assert slowest(table[::-1]) == pytest.approx((11.2, 13.05))


def copy_run(tmp_path, name=None, change=None):
    for path in RUN.iterdir():
        text = path.read_text()
        if path.name == name:
            text = text.replace(*change)
        (tmp_path / path.name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("name,change", [
    ("header.spice", ("* slow_hot", "* slow_cold")),
    ("header.spice", ("* slow_hot\n", "")),
    ("command.log", ("cut_conversions = 0", "cut_conversions = 3")),
    ("command.log", ("last_decision_ns = 13.0500\n", "")),
    ("command.log", ("last_decision_ns = 13.0500", "last_decision_ns = 12.9000")),
    ("command.log", ("codes = 64", "codes = sixty-four")),
    ("decisions.txt", ("10.7000 12.6000", "10.7000 -1.0000")),
    ("decisions.txt", ("10.7000 12.6000", "10.7000 12.6000 1")),
    ("decisions.txt", ("10.7000 12.6000", "12.7000 12.6000")),
    ("decisions.txt", ("0.8200", "O.8200")),
])
def test_reading_edge_refuses_a_bad_run(tmp_path, name, change):
    with pytest.raises(ValueError):
        read_run(copy_run(tmp_path, name, change))


def test_reading_edge_missing_file_fails(tmp_path):
    copy_run(tmp_path)
    (tmp_path / "decisions.txt").unlink()
    with pytest.raises(ValueError):
        read_run(tmp_path)


# Net report of the routed logic

def loads_report():
    return (CASES / "logic_loads_report.txt").read_text()


def test_loads_take_the_larger_capacitance_and_the_wire():
    nets = parse_report(loads_report())
    # OUTA_P: pins 0.02808-0.03497 pF, wire 0.02128 pF
    assert nets["OUTA_P"].total_ff == pytest.approx(34.97 + 21.28)
    assert nets["CLK"].total_ff == pytest.approx(8.67 + 12.20)
    assert len(nets["OUTA_P"].pins) == 11


def test_heavier_channel_in_both_orders():
    nets = parse_report(loads_report())
    assert heaviest_channel(nets) == "A"
    nets["OUTB_N"].wire_ff += 1.0
    assert heaviest_channel(nets) == "B"
    text = include(nets)
    assert text.splitlines()[0].startswith("* Generated by flow/logic_loads.py")
    assert "XCOUTP OUTP VSS cparasitic c=56.73f" in text
    assert "XCOUTA_P OUTA_P VSS cparasitic c=56.25f" in text


@pytest.mark.parametrize("drop", [" Wire capacitance:", "Net PHI_B", " channel_a.dn[3]"])
def test_loads_missing_line_fails(drop):
    text = "\n".join(line for line in loads_report().splitlines() if not line.startswith(drop))
    with pytest.raises(ValueError):
        parse_report(text)


def test_loads_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        parse_report(loads_report().replace("Pin capacitance: 0.00734-0.00867", "Pin capacitance: 0.00734-"))
    with pytest.raises(ValueError):
        parse_report(loads_report().replace("Wire capacitance: 0.01220-0.01220", "Wire capacitance: n/a"))


def test_loads_read_a_single_capacitance():
    nets = parse_report(loads_report().replace("Wire capacitance: 0.01220-0.01220", "Wire capacitance: 0.01512"))
    assert nets["CLK"].wire_ff == pytest.approx(15.12)


def test_clock_wires_take_the_wire_alone_and_the_longer():
    nets = parse_report(loads_report())
    text = include(nets)
    assert "XCCLKC_A CLKC_A VSS cparasitic c=4.34f" in text
    assert "XCCLKC CLKC VSS cparasitic c=5.69f" in text
    nets["CLKC_A"].wire_ff = 7.0
    assert "XCCLKC CLKC VSS cparasitic c=7.00f" in include(nets)


def test_clock_net_with_a_logic_load_fails():
    text = loads_report().replace(" CLKC_B output port pin 0.05920", " stray/A input (sg13g2_inv_1) 0.00200")
    with pytest.raises(ValueError, match="CLKC_B"):
        parse_report(text)


def test_path_shorter_than_the_cosim_offset_takes_the_floor_and_says_so():
    # CLKC falls 20 ps after the comparator output: the element takes the 3 ps floor, 18 ps late
    quick = ((0.07, 0.10), (0.40, 0.45), 0.20, 0.25, 0.42, 0.95)
    text = table("fast", path_delays(parse_sta(sta_text(quick, quick))))
    assert "clkc_fall_delay=3e-12" in text
    assert "takes 3 ps\n* and the co-simulated edge comes 18 ps late" in text


def test_negative_path_fails():
    backwards = ((0.03, 0.05), (0.40, 0.45), 0.20, 0.25, 0.42, 0.95)
    with pytest.raises(ValueError):
        table("fast", path_delays(parse_sta(sta_text(backwards, backwards))))


# Comparator times from the analog ports' SDC include

PORTS_TAIL = "set comparator_clock_delay_ns 0.0627\nset comparator_reset_ns 0.1204\n"


def test_comparator_times_read_both():
    times = comparator_times("# header\n" + PORTS_TAIL)
    assert times == {"comparator_reset_ns": pytest.approx(0.1204), "comparator_clock_delay_ns": pytest.approx(0.0627)}


@pytest.mark.parametrize("text", [
    "set comparator_clock_delay_ns 0.0627\n",
    PORTS_TAIL + "set comparator_reset_ns 0.2\n",
    PORTS_TAIL.replace("0.1204", "0.12x"),
    PORTS_TAIL.replace("0.1204", "120.4"),
])
def test_comparator_times_missing_twice_garbled_or_in_ps_fail(text):
    with pytest.raises(ValueError):
        comparator_times(text)
