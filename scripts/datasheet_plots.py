"""Datasheet plots from a signoff run's folders and the model sweeps (make datasheet-plots)."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import engine_reference  # noqa: E402
import rejection  # noqa: E402

CORNERS = ("tt", "slow", "fast")
WORD_RATE = 20e6
RECORD = 1 << 16
SIZE = (6.4, 3.6)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def curves(model_folders, path):
    """Ring frequency against input at each corner, from the model bench's printed points."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, model_folders):
        with open(os.path.join(folder, "command.log")) as handle:
            points = re.findall(r"^curve main ([0-9.]+) V ([0-9.]+) MHz$", handle.read(), re.M)
        if len(points) != 21:
            raise SystemExit(f"{folder}: {len(points)} curve points, not 21")
        volts, hertz = np.array(points, dtype=float).T
        axis.plot(volts, hertz, marker=".", label=corner)
    axis.set_xlabel("ring supply (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, path)


def rejections(psrr_folders, path):
    """Rail rejection to the main ring supply against frequency at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, psrr_folders):
        frequencies, decibels = rejection.channel_rejection(folder, "main")
        keep = frequencies <= 330e6
        axis.semilogx(frequencies[keep] / 1e6, decibels[keep], label=corner)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, path)


def read_words(folder):
    words = np.loadtxt(os.path.join(folder, "model_tone.words"), dtype=np.int64)
    reads = np.loadtxt(os.path.join(folder, "model_tone.reads"), dtype=np.int64)
    if words.ndim != 2 or reads.ndim != 2 or reads.shape[1] != 7:
        raise SystemExit(f"{folder}: unreadable model record")
    return words, reads


def spectra(folder, path):
    """Output spectrum over the first and last 2^16 words of the model run."""
    words, _ = read_words(folder)
    dout = words[:, 0].astype(float)
    figure, axis = plt.subplots(figsize=SIZE)
    window = np.blackman(RECORD)
    for label, record in (("before calibration", dout[:RECORD]), ("after calibration", dout[-RECORD:])):
        spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
        spectrum /= spectrum.max()
        frequencies = np.fft.rfftfreq(RECORD, 1 / WORD_RATE)
        axis.plot(frequencies / 1e6, 10 * np.log10(spectrum + 1e-20), linewidth=0.6, label=label)
    axis.axvline(2.5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, 10)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB of the tone)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, path)


def convergence(folder, path):
    """Real weights against words from cal_enable's rise."""
    _, reads = read_words(folder)
    names = ("w0", "g", "w2", "w3", "w4")
    real = [engine_reference.weights_real(dict(zip(names, row[1:6]))) for row in reads]
    figure, axes = plt.subplots(len(names), 1, figsize=(6.4, 6.0), sharex=True)
    for axis, name in zip(axes, names):
        axis.plot(reads[:, 0] / 1e3, [weights[name] for weights in real], linewidth=0.8)
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("words from cal_enable (thousands)")
    save(figure, path)


def sndr_level(table, path):
    """SNDR against input level from the model sweeps' table."""
    rows = []
    with open(table) as handle:
        for line in handle:
            match = re.match(r"^\|\s*([0-9.]+) kHz\s*\|\s*(-?[0-9.]+)\s*\|\s*\d+\s*\|\s*(-?[0-9.]+)\s*\|\s*(-?[0-9.]+)\s*\|", line)
            if match:
                rows.append([float(value) for value in match.groups()])
    rows = np.array(rows)
    if rows.size == 0:
        raise SystemExit(f"{table} holds no sweep rows")
    tone = rows[np.argmin(np.abs(rows[:, 0] - 500))][0]
    level = rows[rows[:, 0] == tone]
    level = level[np.argsort(level[:, 1])]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(level[:, 1], level[:, 3], marker="o")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", nargs=3, required=True, help="model run folders at tt, slow and fast")
    parser.add_argument("--psrr", nargs=3, required=True, help="psrr run folders at tt, slow and fast")
    parser.add_argument("--sweeps", required=True, help="the model sweeps' table")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    curves(options.model, os.path.join(options.out, "curves.png"))
    rejections(options.psrr, os.path.join(options.out, "rejection.png"))
    spectra(options.model[0], os.path.join(options.out, "spectrum.png"))
    convergence(options.model[0], os.path.join(options.out, "convergence.png"))
    sndr_level(options.sweeps, os.path.join(options.out, "sndr_level.png"))


if __name__ == "__main__":
    main()
