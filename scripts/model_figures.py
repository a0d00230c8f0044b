"""Figures of the model run: THD before and after calibration, SNDR, and the weights' settling."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import engine_reference  # noqa: E402
import spectrum  # noqa: E402

RECORD = 1 << 16
BAND_BINS = 8192
INTERVAL = 256
LIMIT_DB = 1.0
TURN = 7680
WORD_GAIN = 256
STEPS = 30


class FiguresError(ValueError):
    pass


def read_parameters(path):
    """The channel parameter file as a dict of floats."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields or fields[0].startswith("#"):
                    continue
                if len(fields) != 2:
                    raise FiguresError(f"{path} line {number}: '{line.strip()}' is not a name and a value")
                try:
                    values[fields[0]] = float(fields[1])
                except ValueError:
                    raise FiguresError(f"{path} line {number}: '{fields[1]}' is not a number") from None
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}") from None
    for name in ["fclk", "vcm", "main_offset", "main_gain"] + [f"main_c{k}" for k in range(6)]:
        if name not in values:
            raise FiguresError(f"{path} has no {name}")
    return values


def read_table(path, columns):
    """Rows of integers with the given number of columns."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != columns:
                    raise FiguresError(f"{path} line {number} has {len(fields)} fields, not {columns}")
                try:
                    rows.append([int(field) for field in fields])
                except ValueError:
                    raise FiguresError(f"{path} line {number}: '{line.strip()}' holds more than integers") from None
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise FiguresError(f"{path} is empty")
    return np.array(rows, dtype=np.int64)


def settle_samples(powers, interval=INTERVAL, window=RECORD, final=RECORD, limit_db=LIMIT_DB):
    """Words from the first read after which the windowed THD stays within limit_db of its end.

    powers holds THD as a power ratio at reads every interval words, the first at cal_enable's
    rise. Each read's value is the mean power over a centred window of window words (cut at the
    record's ends), and the converged value is the mean of the reads in the last final words.
    A trajectory that never settles returns the record's length, which is past any settling.
    """
    powers = np.asarray(powers, dtype=float)
    reads = powers.size
    span = window // interval
    tail = final // interval
    if reads < 2 * tail or span < 1 or not np.all(np.isfinite(powers)) or np.any(powers <= 0):
        raise FiguresError(f"{reads} reads of THD cannot show settling over windows of {span} reads")
    converged = powers[-tail:].mean()
    running = np.concatenate(([0.0], np.cumsum(powers)))
    low = np.clip(np.arange(reads) - span // 2, 0, reads)
    high = np.clip(np.arange(reads) + span - span // 2, 0, reads)
    averaged = (running[high] - running[low]) / (high - low)
    outside = np.abs(10 * np.log10(averaged / converged)) > limit_db
    if outside[-1]:
        return reads * interval, converged
    last = np.flatnonzero(outside)
    first = last[-1] + 1 if last.size else 0
    return first * interval, converged


def clean_samples(parameters, amplitude, points=1024):
    """Noise-free main-channel words, after the origin, of one period of the tone.

    The curve turns the input into a count per clock, and the sinc2's gain of 256 into a word.
    The origin sits at the count for vcm up to the engine's own residue, which the caller adds.
    """
    fclk = parameters["fclk"]
    vcm = parameters["vcm"]
    coefficients = [parameters[f"main_c{k}"] for k in range(6)]
    phase = 2 * np.pi * np.arange(points) / points
    vreg = vcm + parameters["main_gain"] * amplitude * np.sin(phase) + parameters["main_offset"]
    hertz = np.polyval(coefficients[::-1], vreg - vcm)
    centre = np.polyval(coefficients[::-1], parameters["main_offset"])
    return WORD_GAIN * STEPS * (hertz - centre) / fclk, WORD_GAIN * STEPS * centre / fclk


def thd_of_weights(reads, samples):
    """THD power ratio of the engine's correction with each read's weights, bins 2 to 5 of a
    one-period record."""
    d = np.rint(samples).astype(np.int64)
    powers = np.empty(len(reads))
    for index, row in enumerate(reads):
        raw = {"w2": row[3], "w3": row[4], "w4": row[5]}
        spectrum_ = np.abs(np.fft.rfft(engine_reference.apply(raw, d).astype(float))) ** 2
        powers[index] = spectrum_[2:6].sum() / spectrum_[1]
    return powers


def figures(parameters, words, reads, tone_bin, amplitude, expected_words, start):
    """Every figure of the model run as a dict."""
    dout = words[:, 0]
    if dout.size != expected_words:
        raise FiguresError(f"{dout.size} words where the run makes {expected_words}")
    if reads[0, 0] != 0 or np.any(np.diff(reads[:, 0]) != INTERVAL):
        raise FiguresError(f"the weights were not read every {INTERVAL} words from cal_enable's rise")
    before = spectrum.tone_figures(dout[:RECORD], tone_bin, BAND_BINS)
    after = spectrum.tone_figures(dout[-RECORD:], tone_bin, BAND_BINS)

    # Gain from the input to the word, against the curve's own slope: a factor of 2 or a lost
    # channel shows here before it shows in the distortion.
    slope = WORD_GAIN * STEPS * parameters["main_c1"] * parameters["main_gain"] / parameters["fclk"]
    gain = before["amplitude"] / (slope * amplitude)
    if not 0.8 < gain < 1.25:
        raise FiguresError(f"the tone comes out at {gain:.3f} of the curve's slope")

    samples, centre = clean_samples(parameters, amplitude)
    residue = (centre - reads[0, 6]) % TURN
    residue = residue - TURN if residue >= TURN / 2 else residue
    powers = thd_of_weights(reads, samples + residue)
    settled, converged = settle_samples(powers)
    return {
        "thd_before_db": before["thd_db"],
        "thd_after_db": after["thd_db"],
        "thd_gain_db": before["thd_db"] - after["thd_db"],
        "sndr_db": after["sndr_db"],
        "settle_samples": settled,
        "thd_settled_db": 10 * np.log10(converged),
        "updating_pct": 100.0 * words[start:, 1].mean(),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--words", required=True, help="one 'dout updating' line a word")
    parser.add_argument("--reads", required=True, help="one 'word w0 g w2 w3 w4 origin' line a read")
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="tone amplitude, V")
    parser.add_argument("--words-expected", type=int, default=1 << 19)
    parser.add_argument("--start", type=int, default=RECORD, help="word at which cal_enable rises")
    options = parser.parse_args(arguments)
    try:
        result = figures(read_parameters(options.params), read_table(options.words, 2), read_table(options.reads, 7),
                         options.bin, options.amplitude, options.words_expected, options.start)
    except (FiguresError, spectrum.SpectrumError) as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
