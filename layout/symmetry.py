#!/usr/bin/env python3
"""Extracted capacitance of the sampler's skew-setting nets, channel A beside channel B."""

import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "symmetry"
LIMIT_FF = 0.5
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Row label and the net of each channel
ROWS = [
    ("OFF", "xbswa_off", "xbswb_off"),
    ("GATE, P side", "xbswa_xp_gate", "xbswb_xp_gate"),
    ("GATE, N side", "xbswa_xn_gate", "xbswb_xn_gate"),
    ("BOOST, P side", "xbswa_xp_boost", "xbswb_xp_boost"),
    ("BOOST, N side", "xbswa_xn_boost", "xbswb_xn_boost"),
    ("CLKS branch", "clks_a", "clks_b"),
]
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

CONFIGURATION = """include = "signoff/sampler.limits.toml"

[library]
cells = ["sampler"]
schematic = "build/symmetry/{cell}.spice"
layout = "build/symmetry/sampler.gds"
"""


def number(text):
    text = text.lower()
    for suffix, scale in SUFFIXES.items():
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale
    return float(text)


def net_totals(path):
    """Total capacitance of each net, to ground and to every other net."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    totals = defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        try:
            first, second, value = fields[1].lower(), fields[2].lower(), number(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: can't read the line '{line.strip()}'") from None
        if first != second:
            totals[first] += value
            totals[second] += value
    if not totals:
        raise ValueError(f"{path}: holds no capacitors")
    return totals


def table(path):
    totals = net_totals(path)
    rows = []
    for label, net_a, net_b in ROWS:
        missing = [net for net in (net_a, net_b) if net not in totals]
        if missing:
            raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
        rows.append((label, totals[net_a], totals[net_b]))
    return rows


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"expected exactly one '{old.strip()}' in the schematic")
    return text.replace(old, new)


def split_schematics():
    """The sampler with CLKS cut at the clock gate's axis: each half of XDRV drives one
    channel's branch, which is then a net of its own."""
    clkgate = (ROOT / "cells" / "clkgate.spice").read_text()
    clkgate = replace_once(clkgate, ".subckt clkgate CLK RST_N CLKS ", ".subckt clkgate CLK RST_N CLKS_A CLKS_B ")
    driver = re.search(r"^XDRV (\S+) CLKS (.*) wp=([\d.]+)u wn=([\d.]+)u$", clkgate, re.MULTILINE)
    if not driver:
        raise ValueError("no XDRV line in cells/clkgate.spice")
    source, rest, wp, wn = driver.groups()
    halves = "\n".join(
        f"XDRV{side} {source} CLKS_{side} {rest} wp={float(wp) / 2:g}u wn={float(wn) / 2:g}u" for side in "AB"
    )
    clkgate = clkgate.replace(driver.group(0), halves)

    sampler = (ROOT / "cells" / "sampler.spice").read_text()
    sampler = replace_once(sampler, "cells/clkgate.spice", "build/symmetry/clkgate.spice")
    sampler = replace_once(sampler, "XGATE CLK RST_N CLKS ", "XGATE CLK RST_N CLKS_A CLKS_B ")
    sampler = replace_once(sampler, " PHI_A CLKS ", " PHI_A CLKS_A ")
    sampler = replace_once(sampler, " PHI_B CLKS ", " PHI_B CLKS_B ")

    (FOLDER / "clkgate.spice").write_text(clkgate)
    (FOLDER / "sampler.spice").write_text(sampler)


def extract_split(pdk_root):
    FOLDER.mkdir(parents=True, exist_ok=True)
    split_schematics()
    (FOLDER / "split.toml").write_text(CONFIGURATION)
    (FOLDER / "split.tcl").write_text(f"set ::clks_split 1\nsource {ROOT / 'layout' / 'sampler.tcl'}\n")
    with open(FOLDER / "magic.log", "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk_root}/{MAGICRC}", "split.tcl"],
            cwd=FOLDER, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True,
        )

    # signoff extract always writes build/extracted/sampler.spice, so the netlist of the
    # drawn sampler is put back afterwards.
    extracted = ROOT / "build" / "extracted" / "sampler.spice"
    kept = extracted.read_bytes() if extracted.exists() else None
    try:
        with open(FOLDER / "extract.log", "w") as log:
            subprocess.run(["signoff", "extract", "build/symmetry/split.toml", "sampler"],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=True)
        shutil.copyfile(extracted, FOLDER / "split.spice")
    finally:
        if kept is None:
            extracted.unlink(missing_ok=True)
        else:
            extracted.write_bytes(kept)
    return FOLDER / "split.spice"


def main(argv):
    try:
        if len(argv) > 1:
            netlist = argv[1]
        else:
            netlist = extract_split(os.environ["PDK_ROOT"])
        rows = table(netlist)
    except subprocess.CalledProcessError as error:
        print(f"symmetry: {error.cmd[0]} failed, its log is in {FOLDER}", file=sys.stderr)
        return 1
    except (OSError, ValueError, KeyError) as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1

    print("| Net | Channel A (fF) | Channel B (fF) | B - A (fF) |")
    print("|---|---|---|---|")
    worst = 0.0
    for label, channel_a, channel_b in rows:
        difference = (channel_b - channel_a) * 1e15
        worst = max(worst, abs(difference))
        print(f"| {label} | {channel_a * 1e15:.2f} | {channel_b * 1e15:.2f} | {difference:+.3f} |")
    verdict = "within" if worst <= LIMIT_FF else "over"
    print(f"largest difference {worst:.3f} fF, {verdict} the {LIMIT_FF} fF bound")
    return 0 if worst <= LIMIT_FF else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
