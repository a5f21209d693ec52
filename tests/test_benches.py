# ------------------------------------------------------------------------------
# test_benches.py  figures of the boundary, overrange and noise benches
# ------------------------------------------------------------------------------

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import boundary  # noqa: E402
import overrange  # noqa: E402
import supply_noise  # noqa: E402


def readout(code, valid=1, ovf=0, done=1):
    return {"code": code, "valid": valid, "ovf": ovf, "done": done}


class Boundary(unittest.TestCase):

    def test_known_widths(self):
        # 40 ps LSB, code 10 at 0.6 ns
        spans = boundary.step_widths([(0.6, 10), (1.0, 20)], crossings=((22.5, 23.5),))
        self.assertEqual(spans, [[1.1, 1.11, 1.12, 1.13, 1.14]])

    def test_falling_calibration_fails(self):
        with self.assertRaises(ValueError):
            boundary.step_widths([(0.6, 20), (1.0, 10)])
        with self.assertRaises(ValueError):
            boundary.step_widths([(1.0, 10), (0.6, 20)])

    def test_steps(self):
        self.assertEqual(boundary.bad_steps([23, 23, 24, 24, 25]), 0)
        self.assertEqual(boundary.bad_steps([23, 25, 25]), 1)
        self.assertEqual(boundary.bad_steps([25, 24, 25]), 1)
        self.assertEqual(boundary.bad_steps([31, 31, 16, 33]), 2)


class Overrange(unittest.TestCase):

    def test_overflow_is_caught(self):
        full = readout(230)
        self.assertEqual(overrange.overrange_misses(full, {"a": readout(0, valid=0, ovf=1)}), [])

    def test_valid_code_above_full_scale_passes(self):
        full = readout(230)
        self.assertEqual(overrange.overrange_misses(full, {"a": readout(300)}), [])

    def test_valid_low_code_is_a_miss(self):
        full = readout(230)
        self.assertEqual(overrange.overrange_misses(full, {"a": readout(16)}),
                         ["a: valid code 16"])
        self.assertEqual(overrange.overrange_misses(full, {"a": readout(230)}),
                         ["a: valid code 230"])

    def test_no_done_is_a_miss(self):
        full = readout(230)
        self.assertEqual(overrange.overrange_misses(full, {"a": readout(0, valid=0, done=0)}),
                         ["a: no done"])


    def test_window_straddles_the_loop(self):
        widths = overrange.window_widths(15.6)
        self.assertAlmostEqual(widths["loop_less_0p2"], 15.4)
        self.assertAlmostEqual(widths["loop_plus_0p5"], 16.1)

    def test_window_needs_a_loop(self):
        for loop_ns in (0.0, -15.6, float("nan")):
            with self.assertRaises(ValueError):
                overrange.window_widths(loop_ns)


class SupplyNoise(unittest.TestCase):

    def test_shift(self):
        self.assertEqual(supply_noise.code_shift(100, [100, 101, 99, 102]), 2)
        self.assertEqual(supply_noise.code_shift(100, [97, 101]), 3)
        self.assertEqual(supply_noise.code_shift(100, [101, 97]), 3)

    def test_no_phases_fails(self):
        with self.assertRaises(ValueError):
            supply_noise.code_shift(100, [])

    def test_aggressors(self):
        text = supply_noise.aggressors(2.5, 1.8)
        self.assertEqual(text.count("sky130_fd_sc_hd__buf_2"), 16)
        self.assertEqual(text.count(" 10f"), 16)
        self.assertIn("22.5n", text)


if __name__ == "__main__":
    unittest.main()
