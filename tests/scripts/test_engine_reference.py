"""Tests of the engine's numpy reference on inputs with known answers."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import engine_reference as reference  # noqa: E402

ODD_BITS = 0b010101010101010
SCALE = 1 << 30


def ring_word(phase):
    """Latch word of a ring sitting at phase 0..29."""
    if phase < 15:
        thermo = (1 << (phase + 1)) - 1
    else:
        thermo = 0x7FFF & ~((1 << (phase - 14)) - 1)
    return thermo ^ ODD_BITS


def raw(w2=0.0, w3=0.0, w4=0.0):
    return {"w2": int(w2 * SCALE), "w3": int(w3 * SCALE), "w4": int(w4 * SCALE)}


class Decode(unittest.TestCase):
    def test_every_ring_state(self):
        words = np.array([ring_word(p) for p in range(30)])
        self.assertEqual(reference.decode(words).tolist(), list(range(30)))


class FrontEnd(unittest.TestCase):
    def test_constant_rate(self):
        # 47 steps a clock is 17 a clock modulo a turn, which the tracker
        # holds as -13 from its first step
        phases = (47 * np.arange(4000)) % 30
        words, slip = reference.frontend_channel([ring_word(p) for p in phases])
        self.assertIsNone(slip)
        self.assertTrue(np.all(words[3:] == 256 * -13))

    def test_jump_sets_slip(self):
        steps = np.full(2000, 47)
        steps[1000:] = 63
        phases = np.concatenate(([0], np.cumsum(steps)[:-1])) % 30
        words, slip = reference.frontend_channel([ring_word(p) for p in phases])
        self.assertIsNotNone(slip)
        self.assertTrue(990 < slip < 1010)

    def test_every_jump_is_a_slip(self):
        steps = np.full(3000, 47)
        steps[1000:] = 63
        steps[2000:] = 47
        phases = np.concatenate(([0], np.cumsum(steps)[:-1])) % 30
        _, slips = reference.frontend_slips([ring_word(p) for p in phases])
        self.assertEqual(len(slips), 2)
        self.assertTrue(990 < slips[0] < 1010)
        self.assertTrue(1990 < slips[1] < 2010)


class Apply(unittest.TestCase):
    def test_zero_weights_pass_samples(self):
        d = np.array([-9000, -4096, 0, 1, 4096, 9000])
        self.assertEqual(reference.apply(raw(), d).tolist(), [-8191, -4096, 0, 1, 4096, 8191])

    def test_each_power_and_sign(self):
        # y = D - 8192 W u^k with u = D / 8192 = 1/2: 204.8, 102.4 and 51.2 LSB
        d = np.array([4096, -4096])
        self.assertEqual(reference.apply(raw(w2=0.1), d).tolist(), [3891, -4301])
        self.assertEqual(reference.apply(raw(w3=0.1), d).tolist(), [3994, -3994])
        self.assertEqual(reference.apply(raw(w4=0.1), d).tolist(), [4045, -4147])

    def test_real_weights(self):
        real = reference.weights_real({"w0": 3 << 16, "g": SCALE // 64, "w2": SCALE,
                                       "w3": SCALE, "w4": SCALE})
        self.assertEqual(real["w0"], 3.0)
        self.assertEqual(real["g"], 1 / 64)
        self.assertAlmostEqual(real["w2"] * 8192, 1.0)
        self.assertAlmostEqual(real["w3"] * 8192 ** 2, 1.0)
        self.assertAlmostEqual(real["w4"] * 8192 ** 3, 1.0)


def pair(words, w2, offset, turns):
    """Word streams of a pair whose curve the weight w2 undoes exactly, a
    500 kHz tone at 0.9 of full scale with the origin taken at rest."""
    n = np.arange(words)
    level = np.where(n < 4200, 0.0, 4365 * np.sin(2 * np.pi * n / 40.0))
    c2 = w2 / 8192

    def curve(x):
        return (1 - np.sqrt(1 - 4 * c2 * x)) / (2 * c2)

    main = np.rint(offset + 7680 * turns + curve(level)).astype(np.int64)
    half = np.rint(offset + curve(level / 2)).astype(np.int64)
    return main, half


class Calibration(unittest.TestCase):
    def test_quadratic_pair(self):
        main, half = pair(40000, 0.15, 1000, 1)
        out = reference.run_words(main, half, np.ones(len(main)))
        self.assertEqual(out["origin"][-1], 1000)
        real = reference.weights_real({name: out[name][-1] for name in reference.WEIGHTS})
        self.assertAlmostEqual(real["w2"] * 8192, 0.15, delta=0.005)
        self.assertAlmostEqual(real["g"], 0.0, delta=0.002)
        self.assertLess(abs(real["w3"] * 8192 ** 2), 0.01)

    def test_cal_enable_low_freezes(self):
        main, half = pair(12000, 0.15, -300, 0)
        out = reference.run_words(main, half, np.zeros(len(main)))
        self.assertEqual(out["origin"][-1], -300)
        self.assertEqual(out["updating"].sum(), 0)
        for name in reference.WEIGHTS:
            self.assertEqual(out[name][-1], 0)


class Compare(unittest.TestCase):
    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            np.zeros(1000, dtype="<u4").tofile(os.path.join(folder, "case.latch"))
            with open(os.path.join(folder, "case.words"), "w") as handle:
                handle.write("1 2 3\n")
            with self.assertRaises((SystemExit, ValueError)):
                reference.compare(folder)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                reference.compare(folder)


if __name__ == "__main__":
    unittest.main()
