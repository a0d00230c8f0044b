import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import rejection  # noqa: E402


def first_order(times, rail, gain, pole):
    """Rail through gain / (1 + s / (2 pi pole)), integrated exactly on a fine grid."""
    out = np.empty_like(rail)
    out[0] = gain * rail[0]
    tau = 1 / (2 * np.pi * pole)
    for k in range(1, len(rail)):
        decay = np.exp(-(times[k] - times[k - 1]) / tau)
        out[k] = out[k - 1] * decay + gain * rail[k] * (1 - decay)
    return out


class RejectionTest(unittest.TestCase):
    def setUp(self):
        self.times = np.arange(0, 300e-9, 5e-12)
        self.rail = 1.2 + 0.05 * np.clip((self.times - 150e-9) / 1e-9, 0, 1)

    def at(self, frequencies, decibels, target):
        return decibels[np.argmin(np.abs(frequencies - target))], frequencies[np.argmin(np.abs(frequencies - target))]

    def test_known_first_order(self):
        supply = 0.8 + first_order(self.times, self.rail, 0.1, 50e6)
        frequencies, decibels = rejection.rejection(self.times, self.rail, supply, 150e-9)
        for target in (15e6, 50e6, 200e6):
            value, frequency = self.at(frequencies, decibels, target)
            expected = 20 + 10 * np.log10(1 + (frequency / 50e6) ** 2)
            self.assertAlmostEqual(value, expected, delta=0.3)

    def test_gain_of_two_is_seen(self):
        supply = first_order(self.times, self.rail, 0.2, 50e6)
        frequencies, decibels = rejection.rejection(self.times, self.rail, supply, 150e-9)
        value, frequency = self.at(frequencies, decibels, 15e6)
        self.assertAlmostEqual(value, 20 - 6.02 + 10 * np.log10(1 + (frequency / 50e6) ** 2), delta=0.3)

    def test_swapped_inputs_read_gain(self):
        supply = first_order(self.times, self.rail, 0.1, 50e6)
        frequencies, decibels = rejection.rejection(self.times, supply, self.rail, 150e-9)
        self.assertLess(self.at(frequencies, decibels, 15e6)[0], -19)

    def test_flat_rail_fails(self):
        flat = np.full_like(self.times, 1.2)
        with self.assertRaises(ValueError):
            rejection.rejection(self.times, flat, flat, 150e-9)

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            rejection.rejection(self.times[:20000], self.rail[:20000], self.rail[:20000], 150e-9)

    def test_missing_and_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                rejection.read_record(folder)
            with open(os.path.join(folder, "psrr.dat"), "w") as handle:
                handle.write("time vdd_pin vreg_main\n1 2\n")
            with self.assertRaises(ValueError):
                rejection.read_record(folder)


if __name__ == "__main__":
    unittest.main()
