"""Tester skew estimate against skew injected in the model, typical parameters."""

import os
import sys
from pathlib import Path

from model.parameters import parameter_set
from model.run import run_model
from tester.procedure import measure, skew_error_ratio

PAIRS = 16384
RATE = 100e6
# 16055 cycles in 32768 interleaved samples, coherent near 49 MHz
FREQUENCY = 16055 / 32768 * RATE
AMPLITUDE = 0.5 * 10 ** (-0.5 / 20)
INJECTED_PS = (2, 5, 10, 20)
NOISE_SEEDS = (1, 2, 3)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    parameters = parameter_set(workdir / "blocks")
    channels = parameters["channels"]
    own_skew = channels["b"]["instant_s"] - channels["a"]["instant_s"]
    print(f"own_skew_ps = {own_skew * 1e12:.3f}")

    # Codes in the order of the TEST outputs: A, and the B sample taken 10 ns after it
    worst = (0.0, None)
    for injected_ps in INJECTED_PS:
        for seed in NOISE_SEEDS:
            record = run_model(parameters, workdir / f"skew{injected_ps}_seed{seed}", samples_per_channel=PAIRS,
                               frequency_hz=FREQUENCY, amplitude_v=AMPLITUDE, noise_seed=seed, test=True,
                               skew_s=injected_ps * 1e-12)
            if record.code_a.size != PAIRS:
                raise ValueError(f"the model gave {record.code_a.size} pairs of {PAIRS}")
            estimate = measure(record.code_a, record.code_b, FREQUENCY).skew_s
            truth = own_skew + injected_ps * 1e-12
            ratio = skew_error_ratio(estimate, truth)
            print(f"injected {injected_ps} ps, seed {seed}: true {truth * 1e12:.3f} ps, "
                  f"estimate {estimate * 1e12:.3f} ps, error ratio {ratio:.3f}", file=sys.stderr)
            if ratio >= worst[0]:
                worst = (ratio, (injected_ps, seed, estimate - truth))

    ratio, (injected_ps, seed, error) = worst
    print(f"skew_error_ratio = {ratio:.4f}")
    print(f"worst_error_ps = {error * 1e12:.3f}")
    print(f"worst_injected_ps = {injected_ps}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"tester bench: {error}")
