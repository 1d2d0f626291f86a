"""Logic testbenches in Icarus (the self-checking bench and the reset test around the real-number model,
and the reading-edge test of the logic alone), and the routed netlist's check that each channel's last bit
and DONE enter one CLK flop each."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from flow.timing import RESULTS, liberty

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_channel.sv", ROOT / "rtl" / "tiadc_logic.sv",
           ROOT / "model" / "tiadc_model.sv", ROOT / "model" / "tiadc_source.sv"]

# testbench, its top module, and the summary lines it must print
BENCHES = {
    "tiadc_tb": ("failures", "checked", "cut_codes", "test_pairs"),
    "tiadc_reset_tb": ("unknown_outputs", "failures"),
    "tiadc_edge_tb": ("failures", "cases", "cut_codes", "max_error_lsb"),
}
NETLIST = RESULTS / "6_final.v"

# Flops whose outputs change with the eighth decision: the last bit's (the lsb flop and the
# pointer's last position, whose OR is the code's last bit) and DONE's
LATE_SOURCES = {
    "last_bit": (r"lsb\$", r"token\[1\]\$"),
    "done": (r"token\[0\]\$",),
}
RUN_LIMIT_S = 300


def summary(text, names):
    """The integer figures `name = N` of a testbench log, each exactly once."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if found and found.group(1) in names:
            if found.group(1) in figures:
                raise ValueError(f"{found.group(1)} is printed twice")
            figures[found.group(1)] = int(found.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    if re.search(r"^(FATAL|ERROR|%Error)|\$fatal", text, re.M):
        raise ValueError("the testbench stopped on an error")
    return figures


def run_bench(name, workdir):
    image = workdir / f"{name}.vvp"
    compile_log = workdir / f"{name}.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "model"), "-s", name, "-o", str(image),
               *map(str, SOURCES), str(ROOT / "tb" / f"{name}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{name} does not compile; see {compile_log}")

    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{name} ran past {RUN_LIMIT_S} s") from error
    log = workdir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name} exited with {result.returncode}; see {log}")
    return summary(result.stdout, BENCHES[name])


def liberty_cells(text):
    """Input, output and clock pins of each Liberty cell, and whether it stores state."""
    cells, cell, pin = {}, None, None
    for line in text.splitlines():
        found = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if found:
            cell = cells.setdefault(found.group(1), {"input": set(), "output": set(), "clock": set(),
                                                     "sequential": False})
            pin = None
            continue
        if cell is None:
            continue
        found = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if found and pin is not None and found.group(1) in ("input", "output"):
            cell[found.group(1)].add(pin)
        elif re.match(r"\s*clock\s*:\s*\"?true", line) and pin is not None:
            cell["clock"].add(pin)
        elif re.match(r"\s*(ff|latch)\s*\(", line):
            cell["sequential"] = True
    if not cells:
        raise ValueError("the Liberty file holds no cell")
    return cells


def _net(name):
    return name.strip().lstrip("\\").strip()


def netlist_instances(text):
    """Cell, name and pin connections of each instance in a flat structural netlist."""
    instances = []
    for found in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        cell, name, body = found.groups()
        if cell in ("module", "input", "output", "inout", "wire"):
            continue
        pins = {pin: _net(net) for pin, net in re.findall(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]+)\s*\)", body)}
        instances.append((cell, _net(name), pins))
    if not instances:
        raise ValueError("the netlist holds no instance")
    return instances


def late_net_flops(netlist_text, liberty_text):
    """For each channel's last bit and DONE, how many flops clocked from CLK their changes reach
    through combinational cells."""
    cells = liberty_cells(liberty_text)
    instances = netlist_instances(netlist_text)
    missing = sorted({cell for cell, _, pins in instances if pins and cell not in cells})
    if missing:
        raise ValueError(f"cells not in the Liberty file: {', '.join(missing)}")

    readers = defaultdict(list)
    for cell, name, pins in instances:
        for pin in cells[cell]["input"]:
            if pin in pins:
                readers[pins[pin]].append((cell, name, pin))

    # CLK's tree: buffers and inverters from the port
    tree, pending = {"CLK"}, ["CLK"]
    by_name = {name: (cell, pins) for cell, name, pins in instances}
    while pending:
        for cell, name, pin in readers[pending.pop()]:
            kind = cells[cell]
            if kind["sequential"] or len(kind["input"]) != 1 or len(kind["output"]) != 1:
                continue
            output = by_name[name][1].get(next(iter(kind["output"])))
            if output and output not in tree:
                tree.add(output)
                pending.append(output)

    counts = {}
    for channel in "ab":
        for late, patterns in LATE_SOURCES.items():
            sources = [(cell, pins) for cell, name, pins in instances
                       if any(re.fullmatch(rf"channel_{channel}\.{pattern}.*", name) for pattern in patterns)]
            if len(sources) != len(patterns):
                raise ValueError(f"channel {channel}: found {len(sources)} of the {late} flops")
            seen = {pins[pin] for cell, pins in sources for pin in cells[cell]["output"] if pin in pins}
            pending, reached = list(seen), set()
            while pending:
                for cell, name, pin in readers[pending.pop()]:
                    kind = cells[cell]
                    if kind["sequential"]:
                        clocks = [by_name[name][1].get(clock) for clock in kind["clock"]]
                        if pin not in kind["clock"] and any(net in tree for net in clocks):
                            reached.add(name)
                        continue
                    for output in kind["output"]:
                        net = by_name[name][1].get(output)
                        if net and net not in seen:
                            seen.add(net)
                            pending.append(net)
            counts[(late, channel)] = len(reached)
    return counts


def routed_check(workdir):
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} is missing: run make flow first")
    counts = late_net_flops(NETLIST.read_text(), liberty("slow").read_text())
    report = "".join(f"{late} {channel} {count}\n" for (late, channel), count in sorted(counts.items()))
    (workdir / "late_nets.txt").write_text(report)
    return counts


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    checks = run_bench("tiadc_tb", workdir)
    reset = run_bench("tiadc_reset_tb", workdir)
    edge = run_bench("tiadc_edge_tb", workdir)
    counts = routed_check(workdir)
    print(f"failures = {checks['failures'] + reset['failures'] + edge['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"checked_codes = {checks['checked']}")
    print(f"cut_codes = {checks['cut_codes']}")
    print(f"test_pairs = {checks['test_pairs']}")
    print(f"reading_edge_cases = {edge['cases']}")
    print(f"reading_edge_cut_codes = {edge['cut_codes']}")
    print(f"reading_edge_error_lsb = {edge['max_error_lsb']}")
    for (late, channel), count in sorted(counts.items()):
        print(f"{late}_{channel}_clk_flops = {count}")
    print(f"late_nets_not_single = {sum(count != 1 for count in counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"logic bench: {error}")
