"""THD and SNDR of a coherent tone in a record of converter words."""
import argparse
import sys

import numpy as np


class SpectrumError(ValueError):
    pass


def bin_powers(words):
    """Power of every bin from DC to Nyquist, with no window: the tone must be coherent."""
    record = np.asarray(words, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise SpectrumError(f"a record of {record.size} words is too short")
    if record.size & (record.size - 1):
        raise SpectrumError(f"a record of {record.size} words is not a power of two")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds values that are not numbers")
    return np.abs(np.fft.rfft(record)) ** 2


def tone_figures(words, tone_bin, band_bins, harmonics=(2, 3, 4, 5)):
    """THD and SNDR in dB of the tone at tone_bin, over bins 1 to band_bins.

    THD sums the listed harmonics, each of which must lie inside the band. SNDR counts every
    other bin of the band, harmonics included, against the tone; DC is left out.
    """
    powers = bin_powers(words)
    if not 0 < tone_bin < band_bins < powers.size:
        raise SpectrumError(f"tone bin {tone_bin} and band edge {band_bins} do not fit a record of {2 * (powers.size - 1)} words")
    outside = [order for order in harmonics if order * tone_bin > band_bins]
    if outside:
        raise SpectrumError(f"harmonics {outside} of bin {tone_bin} lie outside the band")
    band = powers[1:band_bins + 1]
    signal = powers[tone_bin]
    if signal <= 0 or signal < band.max():
        raise SpectrumError(f"bin {tone_bin} is not the largest in the band, so the tone is missing")
    distortion = sum(powers[order * tone_bin] for order in harmonics)
    rest = band.sum() - signal
    return {
        "thd_db": 10 * np.log10(max(distortion, 1e-300) / signal),
        "sndr_db": 10 * np.log10(signal / max(rest, 1e-300)),
        "amplitude": 2 * np.sqrt(signal) / len(words),
    }


def read_words(path):
    """First column of a text file of integers, one word a line."""
    values = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    values.append(int(fields[0]))
                except ValueError:
                    raise SpectrumError(f"{path} line {number}: '{fields[0]}' is not a word") from None
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    return np.array(values, dtype=float)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words")
    parser.add_argument("--bin", type=int, required=True, help="tone bin")
    parser.add_argument("--band", type=int, required=True, help="last bin of the band")
    parser.add_argument("--in-band", action="store_true", help="THD from those of harmonics 2 to 5 inside the band")
    options = parser.parse_args(arguments)
    harmonics = (2, 3, 4, 5)
    if options.in_band:
        harmonics = tuple(order for order in harmonics if order * options.bin <= options.band)
    try:
        if not harmonics:
            raise SpectrumError(f"no harmonic of bin {options.bin} lies inside the band")
        figures = tone_figures(read_words(options.words), options.bin, options.band, harmonics)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"harmonics = {len(harmonics)}")
    print(f"thd_db = {figures['thd_db']:.6g}")
    print(f"sndr_db = {figures['sndr_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
