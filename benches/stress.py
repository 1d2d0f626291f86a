"""Largest voltage across each terminal pair of every sampler MOS, on a full-scale 49 MHz input."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TOP = "sampler"

# Kit cells that an instance line may name besides MOS; none of them is a transistor
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "cparasitic", "rsil", "rppd", "rhigh", "dantenna", "dpantenna"}
MOS = re.compile(r"sg13_(?:lv|hv)_([np])mos")
ROLES = "dgsb"
ROLE_PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")

# Clock as in the sfdr bench: CLK falls at 5 ns + k*10 ns, reset is released on the first
# falling edge, channel A samples at 15 ns + k*20 ns and channel B 10 ns later
TCLK = 10e-9
TEDGE = 5e-9
EDGE = 50e-12

# The sfdr bench's coherent tone, 63 cycles in 64 samples a channel, at 0 dBFS
FREQUENCY = 63 / 64 / (2 * TCLK)
AMPLITUDE = 0.25
COMMON_MODE = 0.6

# Common mode read this long after each falling CLKS edge, from the fourth sample of A on
SETTLE = 0.3e-9
FIRST_EDGE = TEDGE + 7 * TCLK

# The tone peaks on the first sampling edges after reset, where the boosted gates rise highest,
# and the common mode is lowest where the peaks are near the edges, within the first eight
# samples of each channel. Eight cycles reach both; every other pair peaks on each clock edge.
CYCLES = 8


@dataclasses.dataclass
class Subcircuit:
    ports: list
    lines: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    name: str
    polarity: str
    nets: dict


def logical_lines(text, folder):
    """Lines with comments and continuations resolved, .include followed."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    expanded = []
    for line in lines:
        match = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            path = Path(os.path.expandvars(match[1]))
            path = path if path.is_absolute() else Path(folder) / path
            if not path.is_file():
                raise ValueError(f"included file not found: {path}")
            expanded += logical_lines(path.read_text(), path.parent)
        else:
            expanded.append(line)
    return expanded


def split_nodes(words):
    """The words before the first parameter of an instance or .subckt line."""
    nodes = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        nodes.append(word.lower())
    return nodes


def read_subcircuits(text, folder="."):
    """Every subcircuit of a netlist by its lowered name; as in ngspice, the first definition wins."""
    found, current = {}, None
    for line in logical_lines(text, folder):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"nested or nameless .subckt: {line!r}")
            name = words[1].lower()
            current = Subcircuit(split_nodes(words[2:]))
            found.setdefault(name, current)
        elif card == ".ends":
            if current is None:
                raise ValueError(f".ends without .subckt: {line!r}")
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError("the netlist ends inside a .subckt")
    return found


def sampler_devices(text, folder="."):
    """Every MOS under the sampler, with its nets named as ngspice names them inside the instance.

    A port keeps its own name (vinp); an inner net is named by its instance path (xbswa.xp.gate
    in a schematic, xbswa_xp_gate in a flat extraction).
    """
    subcircuits = read_subcircuits(text, folder)
    if TOP not in subcircuits:
        raise ValueError(f"the netlist defines no {TOP}")
    devices = []

    def walk(name, prefix, bound, stack):
        for line in subcircuits[name].lines:
            words = line.split()
            kind = words[0][0].lower()
            if words[0].startswith("."):
                if words[0].lower() not in (".param", ".global", ".model"):
                    raise ValueError(f"unexpected card in {name}: {line!r}")
                continue
            if kind in "rcl":
                if len(words) < 4:
                    raise ValueError(f"short element line in {name}: {line!r}")
                continue
            if kind not in "xm":
                raise ValueError(f"unexpected element in {name}: {line!r}")

            nodes = split_nodes(words[1:])
            if len(nodes) < 2:
                raise ValueError(f"instance without nodes in {name}: {line!r}")
            model, nodes = nodes[-1], nodes[:-1]
            path = prefix + words[0].lower()

            def net(node):
                if node in ("0", "gnd"):
                    return "0"
                return bound.get(node, f"{prefix}{node}")

            polarity = MOS.fullmatch(model)
            if polarity:
                if len(nodes) != 4:
                    raise ValueError(f"MOS without four terminals in {name}: {line!r}")
                devices.append(Device(path, polarity[1], dict(zip(ROLES, map(net, nodes)))))
            elif model in subcircuits:
                ports = subcircuits[model].ports
                if len(nodes) != len(ports):
                    raise ValueError(f"{len(nodes)} nodes for the {len(ports)} ports of {model}: {line!r}")
                if model in stack:
                    raise ValueError(f"{model} instantiates itself")
                walk(model, path + ".", dict(zip(ports, map(net, nodes))), stack + [model])
            elif kind == "m" or model not in KIT_PASSIVES:
                raise ValueError(f"unknown cell {model} in {name}: {line!r}")

    ports = subcircuits[TOP].ports
    walk(TOP, "", {port: port for port in ports}, [TOP])
    if not devices:
        raise ValueError(f"{TOP} holds no MOS")
    return ports, devices


def base(net):
    """A wire piece of an extraction with resistance is NET__n; its net is NET."""
    return net.split("__")[0]


def terminal_pairs(ports, devices):
    """{(net, net): [(device, role pair, exception or None)]} over every MOS terminal pair.

    The exceptions are found by nets and terminal roles. A boosted gate is the gate of an NMOS
    that joins an input port (VIN*) to a top-plate port (TOP*). The gate to bulk of every NMOS
    on a boosted gate is a 'switch' exception, and the junction to bulk of every NMOS whose
    gate is at VDD and whose diffusion is on a boosted gate is a 'cascode' exception.
    """
    inputs = {port for port in ports if port.startswith("vin")}
    tops = {port for port in ports if port.startswith("top")}
    boosted = set()
    for device in devices:
        sides = {device.nets["d"], device.nets["s"]}
        if device.polarity == "n" and device.nets["g"] not in ports and len(sides & inputs) == 1 and len(sides & tops) == 1:
            boosted.add(base(device.nets["g"]))
    if not boosted:
        raise ValueError("no NMOS joins an input port to a top-plate port, so no boosted gate was found")

    pairs = {}
    for device in devices:
        nets = device.nets
        for first, second in ROLE_PAIRS:
            if nets[first] == nets[second]:
                continue
            exception = None
            if device.polarity == "n" and second == "b":
                if first == "g" and base(nets["g"]) in boosted:
                    exception = "switch"
                elif first in "ds" and base(nets[first]) in boosted and nets["g"] == "vdd":
                    exception = "cascode"
            key = tuple(sorted((nets[first], nets[second])))
            pairs.setdefault(key, []).append((device.name, f"v{first}{second}", exception))
    return pairs


def deck(header, netlist, ports, pairs, vdd, vrefp, vrefn, cycles=CYCLES):
    """The run: the sampler with both cdac loads on the sfdr bench's input."""

    def probe(net):
        if net == "0":
            return "0"
        return f"v({net})" if net in ports else f"v(xdut.{net})"

    tstop = FIRST_EDGE + (2 * cycles - 1) * TCLK + 2e-9
    edges = 2 * cycles
    bits = " ".join(["bits"] * 14)
    nodes = sorted({net for key in pairs for net in key if net != "0"} | {"topa_p", "topa_n", "topb_p", "topb_n", "vdd", "clks"})
    lines = [
        "* stress: terminal-pair voltages of the sampler's MOS",
        f".include {header}",
        f".include {netlist}",
        "",
        "* The top plates float at DC, and the DAC's unit resistors make the operating point singular",
        ".option rshunt=1e10",
        "",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VCLK clksrc 0 pulse({vdd} 0 {TEDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {TCLK / 2 - EDGE:.4e} {TCLK:.4e})",
        "RCLK clksrc clk 50",
        f"VRST rstsrc 0 pwl(0 0 {TEDGE - EDGE / 2:.4e} 0 {TEDGE + EDGE / 2:.4e} {vdd})",
        "RRST rstsrc rst_n 50",
        f"VINP inpsrc 0 sin({COMMON_MODE} {AMPLITUDE} {FREQUENCY:.6e})",
        f"VINN innsrc 0 sin({COMMON_MODE} {-AMPLITUDE} {FREQUENCY:.6e})",
        "RINP inpsrc vinp 50",
        "RINN innsrc vinn 50",
        f"VREFP refpsrc 0 {vrefp}",
        f"VREFN refnsrc 0 {vrefn}",
        "RREFP refpsrc vrefp 10",
        "RREFN refnsrc vrefn 10",
        "VBITS bits 0 0",
        "",
        f"XDUT {' '.join(ports)} {TOP}",
        f"XDACA topa_p topa_n {bits} vrefp vrefn vdd vss cdac",
        f"XDACB topb_p topb_n {bits} vrefp vrefn vdd vss cdac",
        "",
        "* The routed logic's pins and wires on the clock gate's outputs",
        f".include {ROOT / 'cells' / 'logic_loads.spice'}",
        "XLOGICLOAD clk rst_n phi_a phi_b vss vss vss vss vss logic_loads",
        "",
        ".control",
        "save " + " ".join(probe(net) for net in nodes),
        f"tran 200p {tstop:.4e}",
        "let vhalf = v(vdd)[0]/2",
        "let cm_a = (v(topa_p) + v(topa_n))/2",
        "let cm_b = (v(topb_p) + v(topb_n))/2",
        "let k = 0",
        "let channel = 0",
        f"while k < {edges}",
        f"  let edge = {FIRST_EDGE - 1e-9:.4e} + k*{TCLK:.4e}",
        "  let clks_fall = -1",
        f"  meas tran clks_fall when {probe('clks')}=$&vhalf fall=1 from=$&edge",
        f"  let settle = clks_fall + {SETTLE:.4e}",
        "  let level = -1",
        "  if channel = 0",
        "    meas tran level find cm_a at=$&settle",
        "  else",
        "    meas tran level find cm_b at=$&settle",
        "  end",
        '  echo "common $&k $&clks_fall $&level"',
        "  let channel = 1 - channel",
        "  let k = k + 1",
        "end",
    ]
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let across = abs({probe(first)} - {probe(second)})")
        lines.append(f"meas tran pair_{index} max across")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(text, npairs, edges):
    """Largest voltage and its time of each pair, and the common mode after each sampling edge."""
    found = {}
    for name, value, when in re.findall(r"(?m)^pair_(\d+)\s*=\s*(\S+)\s+at=\s*(\S+)", text):
        found[int(name)] = (float(value), float(when))
    if sorted(found) != list(range(npairs)):
        raise ValueError(f"the run gave {len(found)} of {npairs} pair maxima")

    levels = []
    for index, fall, level in re.findall(r"(?m)^common (\S+) (\S+) (\S+)$", text):
        edge = FIRST_EDGE + int(float(index)) * TCLK
        fall, level = float(fall), float(level)
        if not edge - 1e-9 < fall < edge + 1e-9 or level < 0:
            raise ValueError(f"no falling CLKS within 1 ns of the edge at {edge * 1e9:.1f} ns")
        levels.append(level)
    if len(levels) != edges:
        raise ValueError(f"the run gave the common mode at {len(levels)} of {edges} edges")
    return [found[index] for index in range(npairs)], levels


def figures(pairs, maxima):
    """vmax_pair_v with the pair that set it, and each exception's largest voltage."""
    largest, worst = -1.0, None
    exceptions = {"switch": -1.0, "cascode": -1.0}
    for (key, uses), (value, when) in zip(pairs.items(), maxima):
        for device, roles, exception in uses:
            if exception:
                exceptions[exception] = max(exceptions[exception], value)
            elif value > largest:
                largest, worst = value, (device, roles, key, when)
    if worst is None or min(exceptions.values()) < 0:
        raise ValueError("a pair class found no device")
    return largest, worst, exceptions


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ports, devices = sampler_devices(netlist.read_text(), netlist.parent)
    pairs = terminal_pairs(ports, devices)

    (folder / "stress.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, ports, pairs, vdd,
                                           float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])))
    with open(folder / "stress.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "stress.log").read_text()
    if result.returncode != 0 or re.search(r"^Error|aborted|timestep too small|no such vector", text, re.I | re.M):
        sys.exit(f"ngspice failed (exit {result.returncode}); see {folder / 'stress.log'}")

    maxima, levels = read_log(text, len(pairs), 2 * CYCLES)
    largest, (device, roles, key, when), exceptions = figures(pairs, maxima)
    print(f"largest pair: {roles} of {device}, between {key[0]} and {key[1]}, at {when * 1e9:.2f} ns")
    print(f"vmax_pair_v = {largest:.4f}")
    print(f"vgb_switch_v = {exceptions['switch']:.4f}")
    print(f"vdb_cascode_v = {exceptions['cascode']:.4f}")
    print(f"first_cm_v = {min(levels):.5f}")
    print(f"devices = {len(devices)}")
    print(f"pairs = {len(pairs)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"stress bench: {error}")
