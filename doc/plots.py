"""Datasheet plots from a finished `signoff run` of signoff/tiadc.toml.

Usage: python3 doc/plots.py SIGNOFF_FOLDER LABEL
SIGNOFF_FOLDER is the run's folder (build/signoff/tiadc), LABEL names that run on the plots.
Needs matplotlib (requirements-doc.txt), which the benches themselves do not.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.adc import Timing  # noqa: E402
from benches.model import FREQUENCY as MODEL_FREQUENCY  # noqa: E402
from measure.sinefit import fit_sine  # noqa: E402

DOC = Path(__file__).resolve().parent
RATE = 100e6


def spectrum_db(codes):
    """Spectrum of a coherent record in dB of the tone, without a window."""
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    return 20 * np.log10(np.maximum(spectrum, 1e-9) / spectrum.max())


def adc_plots(folder, label):
    frequency = Timing(RATE).frequency
    table = np.loadtxt(folder / "codes.txt")
    times, channels, codes = table[:, 0], table[:, 1], table[:, 2]
    fit = fit_sine(times, codes, frequency)
    sine = fit.amplitude * np.cos(2 * np.pi * fit.frequency * times + fit.phase) + fit.offset

    # Transistor codes against the noiseless model on the same edges
    compared = np.loadtxt(folder / "model_codes.txt")
    phase = (compared[:, 0] * fit.frequency) % 1.0
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = compared[:, 1] == channel
        upper.plot(phase[chosen], compared[chosen, 2], marker, markersize=4, fillstyle="none",
                   label=f"transistors, channel {'AB'[channel]}")
        upper.plot(phase[chosen], compared[chosen, 3], "x", markersize=3, color=f"C{channel + 2}",
                   label=f"model, channel {'AB'[channel]}")
        lower.plot(phase[chosen], compared[chosen, 2] - compared[chosen, 3], marker, markersize=4)
    upper.set_ylabel("code")
    upper.legend(fontsize=7, ncol=2)
    upper.set_title(f"{len(compared)} codes at {frequency / 1e6:.2f} MHz, transistors and model ({label})",
                    fontsize=9)
    lower.set_ylabel("transistors - model (LSB)")
    lower.set_xlabel("input phase (cycles)")
    lower.set_ylim(-2.5, 2.5)
    figure.tight_layout()
    figure.savefig(DOC / "adc_model_codes.png", dpi=90)
    plt.close(figure)

    # Codes against their own sine fit
    phase = (times * fit.frequency) % 1.0
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    order = np.argsort(phase)
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = channels == channel
        upper.plot(phase[chosen], codes[chosen], marker, markersize=3, label=f"channel {'AB'[channel]}")
        lower.plot(phase[chosen], (codes - sine)[chosen], marker, markersize=3)
    upper.plot(phase[order], sine[order], "-", linewidth=0.8, color="gray", label="sine fit")
    upper.set_ylabel("code")
    upper.legend(fontsize=8)
    upper.set_title(f"{len(codes)} codes at {frequency / 1e6:.2f} MHz, SINAD {fit.sinad_db:.1f} dB ({label})",
                    fontsize=9)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("input phase (cycles)")
    figure.tight_layout()
    figure.savefig(DOC / "adc_codes.png", dpi=90)
    plt.close(figure)


def model_spectrum_plot(folder, label):
    table = np.loadtxt(folder / "codes.txt")
    order = np.argsort(table[:, 0])
    codes = table[order, 2]
    fit = fit_sine(table[order, 0], codes, MODEL_FREQUENCY)
    levels = spectrum_db(codes)
    bins = np.arange(levels.size) / codes.size * RATE / 1e6
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(bins[1:], levels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz), 100 MS/s")
    axes.set_ylabel("dB of the tone")
    axes.set_ylim(-110, 5)
    axes.set_title(f"Model, {codes.size // 2} samples a channel, SNDR {fit.sinad_db:.1f} dB ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png", dpi=90)
    plt.close(figure)


def skew_plot(folder, label):
    """Each mismatch sample's skew at each corner, from the skew bench's run folders."""
    by_corner = defaultdict(list)
    for run in sorted(folder.glob("*_sample_*")):
        found = re.search(r"^skew_ps = (\S+)$", (run / "post.log").read_text(), re.M)
        if not found:
            raise ValueError(f"{run} printed no skew_ps")
        by_corner[run.name.split("_sample_")[0]].append(float(found.group(1)))
    if not by_corner:
        raise ValueError(f"{folder} holds no mismatch samples")
    corners = sorted(by_corner)
    figure, axes = plt.subplots(figsize=(6, 3))
    for index, corner in enumerate(corners):
        skews = by_corner[corner]
        axes.plot(np.full(len(skews), index) + np.linspace(-0.2, 0.2, len(skews)), skews, "o", markersize=3)
    axes.set_xticks(range(len(corners)), corners)
    for bound in (-3, 3):
        axes.axhline(bound, color="gray", linewidth=0.8)
    axes.set_ylabel("skew, B less A (ps)")
    axes.set_title(f"Skew of {sum(map(len, by_corner.values()))} mismatch samples, extracted sampler ({label})",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "skew_mismatch.png", dpi=90)
    plt.close(figure)


def comparator_plot():
    lines = [line for line in (DOC / "comparator_overdrive.csv").read_text().splitlines() if not line.startswith("#")]
    overdrive, decision = np.array([line.split(",") for line in lines[1:]], dtype=float).T
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.semilogx(overdrive, decision, "o-")
    axes.axhline(1.2, color="gray", linewidth=0.8)
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.set_title("Comparator at slow_cold, schematic (make comparator-sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "comparator_overdrive.png", dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, label = Path(sys.argv[1]), sys.argv[2]
    adc_plots(run / "spec" / "adc" / "tt", label)
    model_spectrum_plot(run / "spec" / "model" / "tt", label)
    skew_plot(run / "spec" / "skew", label)
    comparator_plot()
