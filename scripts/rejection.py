"""Rail rejection against frequency from the psrr bench's step record."""
import sys

import numpy as np

GRID = 10e-12
BEFORE = 20e-9
AFTER = 115e-9


def read_record(folder):
    """Columns of psrr.dat by name, and the events file as floats."""
    with open(f"{folder}/psrr.dat") as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise ValueError(f"{folder}/psrr.dat holds no usable record")
    events = {}
    with open(f"{folder}/psrr.events") as handle:
        for line in handle:
            name, value = line.split()
            events[name] = float(value)
    return dict(zip(names, data.T)), events


def rejection(times, rail, supply, step_time):
    """Frequencies and rejection in dB from the rail to the supply.

    The rail's step and the supply's answer are differentiated, so each becomes an impulse, and
    their spectra are divided. The window starts before the step and ends before the next
    stimulus, which sets the resolution at 1 / (BEFORE + AFTER).
    """
    if times[0] > step_time - BEFORE or times[-1] < step_time + AFTER:
        raise ValueError("the record does not cover the step's window")
    grid = np.arange(step_time - BEFORE, step_time + AFTER, GRID)
    rail_slope = np.diff(np.interp(grid, times, rail))
    supply_slope = np.diff(np.interp(grid, times, supply))
    rail_spectrum = np.fft.rfft(rail_slope)
    supply_spectrum = np.fft.rfft(supply_slope)
    frequencies = np.fft.rfftfreq(len(rail_slope), GRID)
    if np.abs(rail_spectrum[1]) < 1e-6:
        raise ValueError("no step on the rail")
    return frequencies[1:], -20 * np.log10(np.abs(supply_spectrum[1:] / rail_spectrum[1:]))


def channel_rejection(folder, channel):
    columns, events = read_record(folder)
    step_time = events["before_stop"] + 5e-9
    return rejection(columns["time"], columns["vdd_pin"], columns[f"vreg_{channel}"], step_time)


def main(folders):
    for folder in folders:
        for channel in ("main", "half"):
            frequencies, decibels = channel_rejection(folder, channel)
            for target in (10e6, 30e6, 100e6, 200e6, 320e6):
                index = np.argmin(np.abs(frequencies - target))
                print(f"{folder} {channel} {frequencies[index] / 1e6:.1f} MHz {decibels[index]:.1f} dB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 scripts/rejection.py PSRR_RUN_FOLDER...")
    main(sys.argv[1:])
