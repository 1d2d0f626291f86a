"""SNDR of the model at one corner and mismatch draw, after the tester's offset correction."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.sinefit import fit_sine
from model.parameters import parameter_set
from model.run import run_model
from tester.procedure import measure

SAMPLES = 4096  # a channel
RATE = 100e6
# 4013 cycles in 8192 interleaved samples, coherent near 49 MHz
FREQUENCY = 4013 / 8192 * RATE
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)  # -0.5 dBFS, differential peak


def weight_error_lsb(parameters):
    """Largest error of any DAC bit weight from its binary share of the whole array, in LSB."""
    worst = 0.0
    for channel in ("a", "b"):
        for side in ("weights_p_v", "weights_n_v"):
            weights = np.asarray(parameters["channels"][channel][side], dtype=float)
            if weights.shape != (7,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
                raise ValueError(f"channel {channel}: {side} must be seven positive weights")
            unit = weights.sum() / 127
            worst = max(worst, float(np.max(np.abs(weights / unit - 2.0 ** np.arange(7)))))
    return worst


def sndr_db(record):
    fit = fit_sine(record.edge_s, record.code.astype(float), FREQUENCY)
    return fit.sinad_db


def corrected_run(parameters, workdir, seed, samples=SAMPLES):
    """Tester report from a TEST-mode run, then the converter's codes without and with its offset codes."""
    common = dict(samples_per_channel=samples, frequency_hz=FREQUENCY, amplitude_v=AMPLITUDE)
    pairs = run_model(parameters, workdir / "test_mode", test=True, noise_seed=seed, **common)
    report = measure(pairs.code_a, pairs.code_b, FREQUENCY)
    raw = run_model(parameters, workdir / "uncorrected", noise_seed=seed + 1, **common)
    corrected = run_model(parameters, workdir / "corrected", noise_seed=seed + 1,
                          offset_a=report.offset_code_a, offset_b=report.offset_code_b, **common)
    # A cut conversion is part of the converter's error and stays in the record; the count is printed
    for name, record in (("uncorrected", raw), ("corrected", corrected)):
        if record.code.size != 2 * samples:
            raise ValueError(f"{name} run gave {record.code.size} codes of {2 * samples}")
    return report, raw, corrected


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    seed = 1 + int(os.environ.get("SIGNOFF_SEED") or 0)
    parameters = parameter_set(workdir / "blocks")
    report, raw, corrected = corrected_run(parameters, workdir, seed)

    np.savetxt(workdir / "codes.txt", np.column_stack([corrected.edge_s, corrected.channel, corrected.code]),
               fmt=["%.6e", "%d", "%d"], header="sampling edge (s), channel, corrected code")

    print(f"sndr_db = {sndr_db(corrected):.3f}")
    print(f"cut_conversions = {int(corrected.cuts)}")
    print(f"sndr_uncorrected_db = {sndr_db(raw):.3f}")
    print(f"offset_a_lsb = {report.a.offset_lsb:.3f}")
    print(f"offset_b_lsb = {report.b.offset_lsb:.3f}")
    print(f"offset_code_a = {report.offset_code_a}")
    print(f"offset_code_b = {report.offset_code_b}")
    print(f"gain_ratio = {report.gain_ratio:.5f}")
    print(f"tester_skew_ps = {report.skew_s * 1e12:.3f}")
    print(f"weight_error_lsb = {weight_error_lsb(parameters):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"model bench: {error}")
