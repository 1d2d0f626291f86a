"""Decision time of the comparator against input overdrive at slow_cold, written to doc/comparator_overdrive.csv."""

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

COMMAND = "python3 -m benches.comparator_sweep"
CONFIG = "signoff/tiadc.toml"
CORNER = "slow_cold"
OUTPUT = Path("doc/comparator_overdrive.csv")
RUNS = Path("build/comparator_sweep")
OVERDRIVES_MV = [float(f"{value:.3g}") for value in np.logspace(0, 2, 8)]


def decision_ns(overdrive_mv):
    """The slower of the bench's two decisions at one overdrive, or None when the run gave no figure."""
    folder = RUNS / f"overdrive_{overdrive_mv:g}mv"
    command = ["signoff", "sim", CONFIG, "comparator", "--corner", CORNER,
               "--at", f"overdrive_mv={overdrive_mv:g}", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    (RUNS / f"overdrive_{overdrive_mv:g}mv.log").write_text(done.stdout + done.stderr)
    values = folder / "spec" / "values.csv"
    if done.returncode != 0 or not values.exists():
        return None
    with values.open() as file:
        found = [float(row["value"]) for row in csv.DictReader(file)
                 if row["row"] == "comparator_delay" and row["where"].split()[0] == CORNER]
    if not found or not all(np.isfinite(found)):
        return None
    return max(found)


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    results = []
    for overdrive_mv in OVERDRIVES_MV:
        time_ns = decision_ns(overdrive_mv)
        results.append((overdrive_mv, time_ns))
        shown = "failed" if time_ns is None else f"{time_ns:.4f} ns"
        print(f"{overdrive_mv:g} mV: {shown}", flush=True)

    # Failed points are kept in the record, so that a broken sweep is not mistaken for a short one
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    with OUTPUT.open("w", newline="") as file:
        file.write(f"# made by: {COMMAND} (signoff sim {CONFIG} comparator --corner {CORNER} --at overdrive_mv=...)\n")
        file.write("# decision_ns is the slower of the bench's two decisions (OUTP rising, then OUTN after the input reverses),\n")
        file.write("# from CLKC's crossing at the comparator's pin, with CLKC from the logic's nor3_2\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["overdrive_mv", "decision_ns"])
        for overdrive_mv, time_ns in results:
            writer.writerow([f"{overdrive_mv:g}", "failed" if time_ns is None else f"{time_ns:.4f}"])

    good = [(overdrive_mv, time_ns) for overdrive_mv, time_ns in results if time_ns is not None]
    if len(good) >= 2:
        slope, _ = np.polyfit(np.log([point[0] for point in good]), [point[1] for point in good], 1)
        print(f"slope: {-slope:.3f} ns per e-fold of overdrive")
    failed = [overdrive_mv for overdrive_mv, time_ns in results if time_ns is None]
    if failed:
        print(f"no figure at {', '.join(f'{value:g}' for value in failed)} mV; see {RUNS}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
