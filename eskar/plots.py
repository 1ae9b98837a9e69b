"""Datasheet plots from the model bench's code records: the spectrum of the 4.9 MHz sine, and DNL and INL."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from eskar.metrics import ramp, read_codes, sine  # noqa: E402

CLOCK = 120e6 / 12


def spectrum(codes, path, label):
    result = sine(codes)
    frequency = result["frequency"] * CLOCK / len(codes) / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency, result["spectrum_dbfs"], linewidth=0.6, color="#1f4e79")
    axis.set_xlim(0, CLOCK / 2e6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"{label}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def linearity(codes, path, label):
    result = ramp(codes)
    code = range(1, 1 + len(result["dnl"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    upper.plot(code, result["dnl"], linewidth=0.5, color="#1f4e79")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{label}: DNL {result['dnl_lsb']:+.2f} LSB, INL {result['inl_lsb']:+.2f} LSB", fontsize=9)
    lower.plot(code, result["inl"], linewidth=0.5, color="#7a1f1f")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m eskar.plots RUN_FOLDER OUTPUT_FOLDER LABEL")
    folder, output, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    output.mkdir(parents=True, exist_ok=True)
    try:
        spectrum(read_codes(folder / "sine.txt"), output / "model_spectrum.png", label)
        linearity(read_codes(folder / "ramp.txt"), output / "model_linearity.png", label)
    except (OSError, ValueError) as problem:
        sys.exit(f"plots: {problem}")


if __name__ == "__main__":
    main()
