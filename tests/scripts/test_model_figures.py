import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_figures  # noqa: E402

READS = (1 << 19) - (1 << 16)
READS //= 256
LIMIT = 10 ** 0.1 - 1


def window_excess(amplitude, tau_reads, read):
    """Mean of amplitude exp(-i / tau) over reads i in [read - 128, read + 128), in closed form."""
    first = max(0, read - 128)
    last = min(READS, read + 128)
    ratio = np.exp(-1 / tau_reads)
    return amplitude * ratio ** first * (1 - ratio ** (last - first)) / (1 - ratio) / (last - first)


def analytic_settle(amplitude, tau_reads):
    """First read at which the windowed excess of a settling exponential falls inside 1 dB."""
    read = 0
    while window_excess(amplitude, tau_reads, read) > LIMIT:
        read += 1
    return read


class SettleTest(unittest.TestCase):
    amplitude = 1e4
    tau = 2.0

    def trajectory(self, jitter):
        reads = np.arange(READS)
        settling = self.amplitude * np.exp(-reads / self.tau)
        if not jitter:
            return 1.0 + settling
        # One-degree chi-square jitter of mean one. This draw's window averages stay inside 1 dB
        # once settled, which the test checks before it relies on it.
        draws = np.random.default_rng(11).standard_normal(READS) ** 2
        return draws + settling

    def test_exponential(self):
        expected = analytic_settle(self.amplitude, self.tau) * 256
        settled, converged = model_figures.settle_samples(self.trajectory(False))
        self.assertLessEqual(abs(settled - expected), 256)
        self.assertAlmostEqual(converged, 1.0, places=9)

    def test_exponential_with_jitter(self):
        powers = self.trajectory(True)
        expected = analytic_settle(self.amplitude, self.tau)
        running = np.convolve(powers, np.ones(256) / 256, mode="valid")
        converged = powers[-256:].mean()
        self.assertTrue(np.all(np.abs(10 * np.log10(running[expected:] / converged)) < 1.0))
        settled, _ = model_figures.settle_samples(powers)
        self.assertLessEqual(abs(settled - expected * 256), 256)

    def test_slower_settle_reads_later(self):
        fast, _ = model_figures.settle_samples(self.trajectory(False))
        self.tau = 40.0
        slow, _ = model_figures.settle_samples(self.trajectory(False))
        self.assertLessEqual(abs(slow - analytic_settle(self.amplitude, 40.0) * 256), 256)
        self.assertGreater(slow, fast)

    def test_never_settles(self):
        # THD that keeps growing reads past 2^18 words
        settled, _ = model_figures.settle_samples(1.0 + np.arange(READS) / 100.0)
        self.assertGreater(settled, 1 << 18)

    def test_diverges_late(self):
        # settled early, then a rise after 2^18 words: the late rise decides
        powers = self.trajectory(False)
        powers[1100:] *= np.exp((np.arange(READS - 1100)) / 150.0)
        settled, _ = model_figures.settle_samples(powers)
        self.assertGreater(settled, 1 << 18)

    def test_diverges_at_end(self):
        powers = self.trajectory(False)
        powers[-40:] *= 100.0
        settled, _ = model_figures.settle_samples(powers)
        self.assertEqual(settled, READS * 256)

    def test_garbled(self):
        with self.assertRaises(model_figures.FiguresError):
            model_figures.settle_samples(np.ones(300))
        powers = self.trajectory(False)
        powers[7] = np.nan
        with self.assertRaises(model_figures.FiguresError):
            model_figures.settle_samples(powers)
        powers[7] = -1.0
        with self.assertRaises(model_figures.FiguresError):
            model_figures.settle_samples(powers)


PARAMETERS = {"fclk": 320e6, "vcm": 0.85, "main_offset": 0.0, "main_gain": 1.0, "main_c0": 5e8, "main_c1": 1.8e9,
              "main_c2": 0.0, "main_c3": 0.0, "main_c4": 0.0, "main_c5": 0.0}


class CurveTest(unittest.TestCase):
    def test_linear_curve(self):
        # 256 LSB per step per clock, 30 steps a period: the word swings 256 * 30 * c1 * A / fclk
        samples, centre = model_figures.clean_samples(PARAMETERS, 0.07)
        self.assertAlmostEqual(samples.max(), 256 * 30 * 1.8e9 * 0.07 / 320e6, places=6)
        self.assertAlmostEqual(samples.min(), -256 * 30 * 1.8e9 * 0.07 / 320e6, places=6)
        self.assertAlmostEqual(centre, 256 * 30 * 5e8 / 320e6, places=6)

    def test_quadratic_is_corrected(self):
        # d = a s + b s^2 has HD2 of b / (2 a); w2 = b / a^2 takes it out, and the opposite sign
        # doubles it
        a, b = 3000.0, 30.0
        s = np.sin(2 * np.pi * np.arange(1024) / 1024)
        samples = a * s + b * s * s
        scale = 2.0 ** 30 * 8192
        rows = [[0, 0, 0, 0, 0, 0, 0], [256, 0, 0, int(b / a ** 2 * scale), 0, 0, 0],
                [512, 0, 0, int(-b / a ** 2 * scale), 0, 0, 0]]
        none, right, wrong = 10 * np.log10(model_figures.thd_of_weights(rows, samples))
        self.assertAlmostEqual(none, 20 * np.log10(b / (2 * a)), delta=0.05)
        self.assertLess(right, none - 30)
        self.assertAlmostEqual(wrong - none, 20 * np.log10(2), delta=0.1)


class RunTest(unittest.TestCase):
    """Whole figures from a synthetic run: HD2 at -40 dBc before and -70 dBc after."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.paths = {name: os.path.join(cls.folder.name, name) for name in ("params", "words", "reads")}
        amplitude = 0.0707
        swing = 256 * 30 * PARAMETERS["main_c1"] * amplitude / PARAMETERS["fclk"]
        n = np.arange(1 << 19)
        tone = swing * np.sin(2 * np.pi * 1637 * n / 65536)
        second = np.cos(2 * np.pi * 2 * 1637 * n / 65536)
        words = np.rint(tone + np.where(n < 1 << 16, 0.01, 10 ** -3.5) * swing * second).astype(int)
        cls.lines = {"words": [f"{word} {int(k >= 1 << 16)}" for k, word in enumerate(words)],
                     "reads": [f"{256 * k} 0 0 0 0 0 -1234" for k in range(READS)],
                     "params": ["# synthetic"] + [f"{name} {value}" for name, value in PARAMETERS.items()]}
        for name, lines in cls.lines.items():
            cls.write(name, lines)
        cls.arguments = ["--params", cls.paths["params"], "--words", cls.paths["words"], "--reads", cls.paths["reads"],
                         "--bin", "1637", "--amplitude", str(amplitude)]

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def write(cls, name, lines):
        with open(cls.paths[name], "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def tearDown(self):
        for name, lines in self.lines.items():
            if not os.path.exists(self.paths[name]):
                self.write(name, lines)

    def broken(self, name, lines):
        """Runs the command with one file replaced, then puts the file back."""
        self.write(name, lines)
        try:
            return model_figures.main(self.arguments)
        finally:
            self.write(name, self.lines[name])

    def test_figures(self):
        result = model_figures.figures(model_figures.read_parameters(self.paths["params"]),
                                       model_figures.read_table(self.paths["words"], 2),
                                       model_figures.read_table(self.paths["reads"], 7), 1637, 0.0707, 1 << 19, 1 << 16)
        self.assertAlmostEqual(result["thd_before_db"], -40.0, delta=0.01)
        self.assertAlmostEqual(result["thd_after_db"], -70.0, delta=0.3)
        self.assertAlmostEqual(result["thd_gain_db"], 30.0, delta=0.3)
        self.assertEqual(result["settle_samples"], 0)
        self.assertAlmostEqual(result["updating_pct"], 100.0)

    def test_command(self):
        self.assertEqual(model_figures.main(self.arguments), 0)

    def test_short_run(self):
        self.assertEqual(self.broken("words", self.lines["words"][:-10]), 1)

    def test_garbled_reads(self):
        self.assertEqual(self.broken("reads", ["0 0 0 0 0 0", "256 0 0 0 0 0 0"]), 1)

    def test_missing_parameters(self):
        os.remove(self.paths["params"])
        self.assertEqual(model_figures.main(self.arguments), 1)

    def test_wrong_gain(self):
        # words at half the curve's slope are a broken channel, not a converter with low THD
        halved = [f"{int(line.split()[0]) // 2} {line.split()[1]}" for line in self.lines["words"]]
        self.assertEqual(self.broken("words", halved), 1)


if __name__ == "__main__":
    unittest.main()
