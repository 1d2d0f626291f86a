"""Logic testbenches around the real-number model, in Icarus: the self-checking bench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_channel.sv", ROOT / "rtl" / "tiadc_logic.sv",
           ROOT / "model" / "tiadc_model.sv", ROOT / "model" / "tiadc_source.sv"]

# testbench, its top module, and the summary lines it must print
BENCHES = {
    "tiadc_tb": ("failures", "checked", "cut_codes", "test_pairs"),
    "tiadc_reset_tb": ("unknown_outputs", "failures"),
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


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    checks = run_bench("tiadc_tb", workdir)
    reset = run_bench("tiadc_reset_tb", workdir)
    print(f"failures = {checks['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"checked_codes = {checks['checked']}")
    print(f"cut_codes = {checks['cut_codes']}")
    print(f"test_pairs = {checks['test_pairs']}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"logic bench: {error}")
