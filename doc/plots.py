"""Datasheet plots: the converter's codes and spectrum from an adc run, and the comparator curve.

Usage: python3 doc/plots.py RUN_FOLDER LABEL
RUN_FOLDER is an adc bench run folder holding codes.txt; LABEL names that run on the plots.
Needs matplotlib, which the benches themselves do not.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.adc import FREQUENCY  # noqa: E402
from measure.sinefit import fit_sine  # noqa: E402

DOC = Path(__file__).resolve().parent


def codes_plots(folder, label):
    table = np.loadtxt(folder / "codes.txt")
    times, channels, codes = table[:, 0], table[:, 1], table[:, 2]
    fit = fit_sine(times, codes, FREQUENCY)
    model = fit.amplitude * np.cos(2 * np.pi * fit.frequency * times + fit.phase) + fit.offset

    # Codes against the fitted sine, folded onto one input period
    phase = (times * fit.frequency) % 1.0
    order = np.argsort(phase)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = channels == channel
        upper.plot(phase[chosen], codes[chosen], marker, markersize=3, label=f"channel {'AB'[channel]}")
        lower.plot(phase[chosen], (codes - model)[chosen], marker, markersize=3)
    upper.plot(phase[order], model[order], "-", linewidth=0.8, color="gray", label="sine fit")
    upper.set_ylabel("code")
    upper.legend(fontsize=8)
    upper.set_title(f"{len(codes)} codes at {FREQUENCY / 1e6:.2f} MHz, SINAD {fit.sinad_db:.1f} dB ({label})", fontsize=9)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("input phase (cycles)")
    figure.tight_layout()
    figure.savefig(DOC / "adc_codes.png", dpi=100)

    # Spectrum of the interleaved record; the tone is coherent, so no window
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) / len(codes) * 2
    spectrum_db = 20 * np.log10(np.maximum(spectrum, 1e-6) / spectrum.max())
    bins = np.arange(len(spectrum)) / len(codes) * 100
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.vlines(bins[1:], -80, spectrum_db[1:], linewidth=1)
    axes.plot(bins[1:], spectrum_db[1:], "o", markersize=3)
    axes.set_xlabel("frequency (MHz), 100 MS/s")
    axes.set_ylabel("dBc")
    axes.set_ylim(-80, 5)
    axes.set_title(f"Spectrum of the interleaved codes ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "adc_spectrum.png", dpi=100)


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
    figure.savefig(DOC / "comparator_overdrive.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    codes_plots(Path(sys.argv[1]), sys.argv[2])
    comparator_plot()
