import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import spectrum  # noqa: E402

SIZE = 1 << 16
TONE = 1637
BAND = 8192


def record(parts, offset=0.0):
    """Cosines at bins with given amplitudes and phases: parts holds (bin, amplitude, phase)."""
    n = np.arange(SIZE)
    words = np.full(SIZE, float(offset))
    for where, amplitude, phase in parts:
        words += amplitude * np.cos(2 * np.pi * where * n / SIZE + phase)
    return words


class ToneFiguresTest(unittest.TestCase):
    def test_harmonics(self):
        # HD2 at -60 dBc and HD3 at -70 dBc: THD is 10 log10(1e-6 + 1e-7)
        words = record([(TONE, 3400, 0.3), (2 * TONE, 3.4, 1.0), (3 * TONE, 3400 * 10 ** -3.5, -2.0)], offset=120)
        figures = spectrum.tone_figures(words, TONE, BAND)
        self.assertAlmostEqual(figures["thd_db"], 10 * np.log10(1.1e-6), places=6)
        self.assertAlmostEqual(figures["sndr_db"], -10 * np.log10(1.1e-6), places=6)
        self.assertAlmostEqual(figures["amplitude"], 3400, places=6)

    def test_factor_of_two(self):
        # doubling a harmonic's amplitude raises THD by 6.02 dB
        single = spectrum.tone_figures(record([(TONE, 3400, 0), (5 * TONE, 1.0, 0)]), TONE, BAND)
        double = spectrum.tone_figures(record([(TONE, 3400, 0), (5 * TONE, 2.0, 0)]), TONE, BAND)
        self.assertAlmostEqual(single["thd_db"], 20 * np.log10(1 / 3400), places=6)
        self.assertAlmostEqual(double["thd_db"] - single["thd_db"], 20 * np.log10(2), places=6)

    def test_sign(self):
        # distortion below the tone reads negative, and a harmonic's sign does not matter
        plus = spectrum.tone_figures(record([(TONE, 3400, 0), (4 * TONE, 3.4, 0)]), TONE, BAND)
        minus = spectrum.tone_figures(record([(TONE, 3400, 0), (4 * TONE, -3.4, 0)]), TONE, BAND)
        self.assertAlmostEqual(plus["thd_db"], -60.0, places=6)
        self.assertAlmostEqual(minus["thd_db"], -60.0, places=6)

    def test_band(self):
        # a spur inside the band counts in SNDR but not in THD; one outside the band counts in neither
        inside = spectrum.tone_figures(record([(TONE, 3400, 0), (777, 34, 0), (2 * TONE, 3.4, 0)]), TONE, BAND)
        outside = spectrum.tone_figures(record([(TONE, 3400, 0), (BAND + 1, 340, 0), (2 * TONE, 3.4, 0)]), TONE, BAND)
        self.assertAlmostEqual(inside["thd_db"], -60.0, places=6)
        self.assertAlmostEqual(inside["sndr_db"], -10 * np.log10(1e-4 + 1e-6), places=6)
        self.assertAlmostEqual(outside["sndr_db"], 60.0, places=6)

    def test_worst_in_either_order(self):
        # the larger of two harmonics dominates whichever order it comes in
        first = spectrum.tone_figures(record([(TONE, 3400, 0), (2 * TONE, 34, 0), (3 * TONE, 3.4, 0)]), TONE, BAND)
        second = spectrum.tone_figures(record([(TONE, 3400, 0), (2 * TONE, 3.4, 0), (3 * TONE, 34, 0)]), TONE, BAND)
        self.assertAlmostEqual(first["thd_db"], second["thd_db"], places=9)
        self.assertAlmostEqual(first["thd_db"], 10 * np.log10(1.01e-4), places=6)

    def test_noise(self):
        # white noise of known power: SNDR is the tone against its in-band share
        generator = np.random.default_rng(7)
        words = record([(TONE, 3400, 0)]) + generator.normal(0, 3.0, SIZE)
        figures = spectrum.tone_figures(words, TONE, BAND)
        expected = 10 * np.log10(3400 ** 2 / 2 / (9.0 * BAND / (SIZE / 2)))
        self.assertLess(abs(figures["sndr_db"] - expected), 0.2)

    def test_missing_tone(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.tone_figures(record([(TONE + 3, 3400, 0)]), TONE, BAND)

    def test_short_record(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.tone_figures(record([(TONE, 3400, 0)])[:60000], TONE, BAND)

    def test_harmonic_outside_band(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.tone_figures(record([(1639, 3400, 0)]), 1639, BAND)

    def test_not_numbers(self):
        words = record([(TONE, 3400, 0)])
        words[5] = np.nan
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.tone_figures(words, TONE, BAND)


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "words.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines):
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_figures(self):
        words = np.rint(record([(TONE, 3400, 0), (2 * TONE, 3.4, 0)])).astype(int)
        self.write([f"{word} 1" for word in words])
        self.assertEqual(spectrum.main([self.path, "--bin", str(TONE), "--band", str(BAND)]), 0)

    def test_in_band(self):
        # at bin 3001 only the second harmonic lies in the band: counted with --in-band, refused without
        words = np.rint(record([(3001, 3400, 0), (6002, 3.4, 0), (9003, 34, 0)])).astype(int)
        self.write([str(word) for word in words])
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(spectrum.main([self.path, "--bin", "3001", "--band", str(BAND), "--in-band"]), 0)
        self.assertIn("harmonics = 1", output.getvalue())
        self.assertIn("thd_db = -60", output.getvalue())
        self.assertEqual(spectrum.main([self.path, "--bin", "3001", "--band", str(BAND)]), 1)

    def test_missing_file(self):
        self.assertEqual(spectrum.main([self.path, "--bin", str(TONE), "--band", str(BAND)]), 1)

    def test_garbled_line(self):
        words = np.rint(record([(TONE, 3400, 0)])).astype(int)
        lines = [str(word) for word in words]
        lines[100] = "12x4"
        self.write(lines)
        self.assertEqual(spectrum.main([self.path, "--bin", str(TONE), "--band", str(BAND)]), 1)


if __name__ == "__main__":
    unittest.main()
