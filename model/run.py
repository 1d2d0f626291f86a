"""Runs the real-number model of the converter on a sine and reads its codes."""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIMULATORS = {
    "verilator": [ROOT / "build" / "model" / "tiadc_run"],
    "icarus": ["vvp", "-n", ROOT / "build" / "model" / "tiadc_run.vvp"],
}
DELAYS = ROOT / "rtl" / "logic_delays_{}.spice"

CHANNELS = ("a", "b")
SCALARS = ("instant_s", "pedestal_v", "gain", "offset_v", "noise_v_rms", "ktc_v_rms",
           "decision_s", "decision_tau_s", "reset_s", "decision_raised_s", "cm_raise_v")
WEIGHTS = ("weights_p_v", "weights_n_v")
BITS = 7
TABLE_ROWS = 64

# Codes dropped from the start of each channel, while the first conversions after reset pass
SETTLING_CODES = 2

# The delay elements of the co-simulation leave out the 35 ps that d_cosim and the
# output bridge add, so the model puts them back.
BRIDGE_DELAY_S = 35e-12

RUN_LIMIT_S = 600

# Delay of the selects after the falling CLK, unless the parameter set gives its own
SELECT_DELAY_S = 0.3e-9


@dataclass
class ModelRecord:
    """Codes of one model run in output order; times in seconds, held values in volts."""
    cuts: int
    edge_s: np.ndarray = field(default_factory=lambda: np.zeros(0))
    channel: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))
    code: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))
    raw_code: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))
    held_v: np.ndarray = field(default_factory=lambda: np.zeros(0))
    edge_a_s: np.ndarray = field(default_factory=lambda: np.zeros(0))
    code_a: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))
    code_b: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=int))
    held_a_v: np.ndarray = field(default_factory=lambda: np.zeros(0))
    held_b_v: np.ndarray = field(default_factory=lambda: np.zeros(0))


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise ValueError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def _sequence(value):
    return value.tolist() if isinstance(value, np.ndarray) and value.ndim == 1 else value


def parameter_text(parameters):
    """The model's parameter file for one parameter set, checked key by key."""
    if not isinstance(parameters, dict) or "channels" not in parameters:
        raise ValueError("the parameter set has no 'channels'")
    channels = parameters["channels"]
    if not isinstance(channels, dict) or set(channels) != set(CHANNELS):
        raise ValueError(f"the parameter set must hold channels {CHANNELS}, not {list(channels)}")
    lines = []
    for name in CHANNELS:
        channel = channels[name]
        if not isinstance(channel, dict):
            raise ValueError(f"channel {name} is not a table")
        expected = set(SCALARS) | set(WEIGHTS) | {"delay_input_v", "delay_s"}
        missing, unknown = expected - set(channel), set(channel) - expected
        if missing or unknown:
            raise ValueError(f"channel {name}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        lines.append(f"channel_{name}")
        values = {key: _number(channel[key], f"{name}.{key}") for key in SCALARS}
        if min(values[key] for key in ("gain", "decision_s", "reset_s", "decision_raised_s", "cm_raise_v")) <= 0:
            raise ValueError(f"channel {name}: gain, decision_s, reset_s, decision_raised_s and cm_raise_v must be positive")
        if values["noise_v_rms"] < 0 or values["ktc_v_rms"] < 0 or values["decision_tau_s"] < 0:
            raise ValueError(f"channel {name}: noise and decision_tau_s must not be negative")
        for key in ("instant_s", "pedestal_v", "gain"):
            lines.append(f"{key} {values[key]!r}")
        for key in WEIGHTS:
            weights = _sequence(channel[key])
            if not isinstance(weights, (list, tuple)) or len(weights) != BITS:
                raise ValueError(f"{name}.{key} must hold {BITS} weights")
            weights = [_number(weight, f"{name}.{key}") for weight in weights]
            if min(weights) <= 0:
                raise ValueError(f"{name}.{key} must be positive")
            lines.append(f"{key} " + " ".join(repr(weight) for weight in weights))
        for key in SCALARS[3:]:
            lines.append(f"{key} {values[key]!r}")
        inputs, delays = _sequence(channel["delay_input_v"]), _sequence(channel["delay_s"])
        if (not isinstance(inputs, (list, tuple)) or not isinstance(delays, (list, tuple))
                or len(inputs) != len(delays) or not 1 <= len(inputs) <= TABLE_ROWS):
            raise ValueError(f"channel {name}: delay_input_v and delay_s must be lists of one length, 1 to {TABLE_ROWS}")
        inputs = [_number(value, f"{name}.delay_input_v") for value in inputs]
        delays = [_number(value, f"{name}.delay_s") for value in delays]
        if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
            raise ValueError(f"channel {name}: delay_input_v must rise")
        lines.append(f"delay_table {len(inputs)}")
        lines += [f"{voltage!r} {delay!r}" for voltage, delay in zip(inputs, delays)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def logic_delays(corner, table=None):
    """CLKC rise and fall and the output word delay of the logic, from a co-simulation delay table."""
    text = Path(table or DELAYS.with_name(DELAYS.name.format(corner))).read_text()
    delays = {}
    for path in ("clkc_path", "word_path"):
        found = re.search(rf"^\.model\s+{path}\s+d_buffer\(rise_delay=(\S+)\s+fall_delay=(\S+)\)", text, re.M)
        if not found:
            raise ValueError(f"no {path} in the {corner} delay table")
        delays[path] = [float(value) + BRIDGE_DELAY_S for value in found.groups()]
    found = re.search(r"^\.model\s+start_bridge\s+adc_bridge\(.*\sfall_delay=(\S+)\)", text, re.M)
    if not found:
        raise ValueError(f"no start_bridge in the {corner} delay table")
    return {"clkc_rise": delays["clkc_path"][0], "clkc_fall": delays["clkc_path"][1],
            "word": max(delays["word_path"]), "start": float(found.group(1))}


def parse_output(text, test):
    """Record of the run's output file; anything unexpected raises."""
    rows, cuts, ended = [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if ended:
            raise ValueError(f"output line {number} follows the end")
        if fields == ["end"]:
            ended = True
        elif fields and fields[0] == "cuts" and len(fields) == 2 and cuts is None:
            cuts = int(fields[1])
        elif not test and fields and fields[0] == "code" and len(fields) == 6 and cuts is None:
            rows.append((float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), float(fields[5])))
        elif test and fields and fields[0] == "pair" and len(fields) == 6 and cuts is None:
            rows.append((float(fields[1]), int(fields[2]), int(fields[3]), float(fields[4]), float(fields[5])))
        else:
            raise ValueError(f"output line {number} is not understood: {line!r}")
    if not ended or cuts is None:
        raise ValueError("the model's output ends early")
    return rows, cuts


def run_model(parameters, workdir, *, samples_per_channel, frequency_hz, amplitude_v, phase_rad=0.0,
              noise_seed=None, offset_a=0, offset_b=0, test=False, clock_period_s=10e-9,
              first_fall_s=9e-9, reset_release_s=29e-9, skew_s=0.0, logic="slow", simulator="verilator"):
    """Runs the model and returns samples_per_channel codes of each channel after start-up."""
    command = [str(part) for part in SIMULATORS[simulator]]
    if not Path(command[-1]).is_file():
        raise FileNotFoundError(f"{command[-1]} is missing: run make -C model first")
    if samples_per_channel < 1:
        raise ValueError("samples_per_channel must be at least 1")
    for name, offset in (("offset_a", offset_a), ("offset_b", offset_b)):
        if not isinstance(offset, (int, np.integer)) or not -16 <= offset <= 15:
            raise ValueError(f"{name} must be an integer from -16 to 15, not {offset!r}")
    edges = (reset_release_s - first_fall_s) / clock_period_s
    if edges < 0 or abs(edges - round(edges)) > 1e-6:
        raise ValueError("reset_release_s must fall on a falling CLK edge")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_file = workdir / "model_parameters.txt"
    output_file = workdir / "model_codes.txt"
    parameter_file.write_text(parameter_text(parameters))
    output_file.unlink(missing_ok=True)

    select_delay_s = _number(parameters.get("select_delay_s", SELECT_DELAY_S), "select_delay_s")
    if not 0 < select_delay_s < clock_period_s / 2:
        raise ValueError(f"select_delay_s must lie between 0 and half a clock period, not {select_delay_s!r}")
    settings = {
        "parameters": parameter_file, "output": output_file,
        "codes": samples_per_channel + SETTLING_CODES,
        "noise": 0 if noise_seed is None else 1, "seed": 0 if noise_seed is None else int(noise_seed),
        "offset_a": int(offset_a), "offset_b": int(offset_b), "test": int(bool(test)),
        "period": clock_period_s, "first_fall": first_fall_s, "reset_release": reset_release_s,
        "skew": skew_s, "amplitude": amplitude_v, "frequency": frequency_hz, "phase": phase_rad,
        "select_delay": select_delay_s,
        **logic_delays(logic),
    }
    arguments = [f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in settings.items()]
    (workdir / "model_command.txt").write_text(" ".join(command + arguments) + "\n")
    result = subprocess.run(command + arguments, cwd=workdir,
                            capture_output=True, text=True, timeout=RUN_LIMIT_S)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"the model failed (exit {result.returncode}); see {workdir / 'model.log'}")
    if not output_file.is_file():
        raise RuntimeError(f"the model wrote no {output_file.name}")

    rows, cuts = parse_output(output_file.read_text(), test)
    if test:
        rows = rows[SETTLING_CODES:]
        if len(rows) != samples_per_channel:
            raise ValueError(f"the model gave {len(rows)} pairs, not {samples_per_channel}")
        columns = list(zip(*rows))
        return ModelRecord(cuts=cuts, edge_a_s=np.array(columns[0]), code_a=np.array(columns[1]),
                           code_b=np.array(columns[2]), held_a_v=np.array(columns[3]),
                           held_b_v=np.array(columns[4]))

    # Drop each channel's first codes, and keep exactly samples_per_channel of each
    kept, seen = [], [0, 0]
    for row in rows:
        channel = row[1]
        seen[channel] += 1
        if SETTLING_CODES < seen[channel] <= SETTLING_CODES + samples_per_channel:
            kept.append(row)
    counts = [sum(1 for row in kept if row[1] == channel) for channel in (0, 1)]
    if counts != [samples_per_channel] * 2:
        raise ValueError(f"the model gave {counts} codes a channel, not {samples_per_channel}")
    columns = list(zip(*kept))
    return ModelRecord(cuts=cuts, edge_s=np.array(columns[0]), channel=np.array(columns[1]),
                       code=np.array(columns[2]), raw_code=np.array(columns[3]), held_v=np.array(columns[4]))


def ideal_parameters(vdd=1.2):
    """A parameter set of ideal blocks: exact binary weights of 1.0 V / 256, no offset, no delay."""
    lsb = 1.0 / 256
    channel = {
        "instant_s": 0.0, "pedestal_v": 0.0, "gain": 1.0,
        "weights_p_v": [lsb * 2 ** bit for bit in range(BITS)],
        "weights_n_v": [lsb * 2 ** bit for bit in range(BITS)],
        "offset_v": 0.0, "noise_v_rms": 0.0, "ktc_v_rms": 0.0,
        "decision_s": 0.5e-9, "decision_tau_s": 0.15e-9, "reset_s": 0.1e-9,
        "decision_raised_s": 0.5e-9, "cm_raise_v": 0.2,
        "delay_input_v": [0.35, 0.85], "delay_s": [0.0, 0.0],
    }
    return {"vdd": vdd, "channels": {"a": dict(channel), "b": dict(channel)}}
