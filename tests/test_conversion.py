# ------------------------------------------------------------------------------
# test_conversion.py  readout and INL of the conversion benches
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import conversion  # noqa: E402

WIDTHS = [0.5, 2.75, 5.0, 7.25, 9.5]

GOOD_LOG = """Circuit: TROPS conversion
done = 1.000000e+00
code = 2.070000e+02
valid = 1.000000e+00
ovf = 0.000000e+00
t_done_ns = 4.213000e+02
t_disarm_ns = 3.804000e+02
t_last_tap_ns = 3.120000e+02
time_steps = 8.502100e+04
t_end_ns = 4.213500e+02
"""


def ideal(width, lsb_ns=0.04, offset_ns=0.3):
    return (width + offset_ns) / lsb_ns


class EndPointInl(unittest.TestCase):

    def test_straight_line_has_none(self):
        codes = [ideal(w) for w in WIDTHS]
        self.assertAlmostEqual(conversion.end_point_inl(WIDTHS, codes), 0.0, places=9)

    def test_known_bow(self):
        codes = [ideal(w) for w in WIDTHS]
        codes[2] += 0.6
        self.assertAlmostEqual(conversion.end_point_inl(WIDTHS, codes), 0.6, places=9)

    def test_negative_deviation_counts(self):
        codes = [ideal(w) for w in WIDTHS]
        codes[2] -= 0.6
        self.assertAlmostEqual(conversion.end_point_inl(WIDTHS, codes), 0.6, places=9)

    def test_worst_in_either_order(self):
        first = [ideal(w) for w in WIDTHS]
        first[1] += 0.3
        first[3] -= 0.7
        second = [ideal(w) for w in WIDTHS]
        second[1] -= 0.7
        second[3] += 0.3
        self.assertAlmostEqual(conversion.end_point_inl(WIDTHS, first), 0.7, places=9)
        self.assertAlmostEqual(conversion.end_point_inl(WIDTHS, second), 0.7, places=9)

    def test_input_order_does_not_matter(self):
        codes = [ideal(w) for w in WIDTHS]
        codes[3] += 0.45
        shuffled = [4, 0, 3, 1, 2]
        self.assertAlmostEqual(
            conversion.end_point_inl([WIDTHS[i] for i in shuffled], [codes[i] for i in shuffled]),
            0.45, places=9)

    def test_too_few_or_flat_points_fail(self):
        with self.assertRaises(ValueError):
            conversion.end_point_inl([0.5, 9.5], [10, 240])
        with self.assertRaises(ValueError):
            conversion.end_point_inl(WIDTHS, [5, 5, 5, 5, 5])
        with self.assertRaises(ValueError):
            conversion.end_point_inl(WIDTHS, [1, 2, 3])


class Readout(unittest.TestCase):

    def test_known_log(self):
        readout = conversion.parse_readout(GOOD_LOG)
        self.assertEqual(readout["code"], 207)
        self.assertEqual(readout["valid"], 1.0)
        self.assertEqual(conversion.conversion_errors(readout), [])

    def test_missing_figure_fails(self):
        text = GOOD_LOG.replace("code = 2.070000e+02\n", "")
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_readout(text)

    def test_garbled_figure_fails(self):
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_readout(GOOD_LOG.replace("2.070000e+02", "2.07e+0x"))
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_readout(GOOD_LOG.replace("valid = 1.000000e+00", "valid = 0.5"))
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_readout(GOOD_LOG.replace("2.070000e+02", "2.075e+02"))

    def test_empty_log_fails(self):
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_readout("")

    def test_arm_before_last_tap(self):
        readout = conversion.parse_readout(GOOD_LOG.replace("3.804000e+02", "3.000000e+02"))
        self.assertEqual(conversion.conversion_errors(readout),
                         ["arm fell before the last tap pulse"])

    def test_code_zero_and_no_done(self):
        readout = conversion.parse_readout(GOOD_LOG.replace("2.070000e+02", "0"))
        self.assertEqual(conversion.conversion_errors(readout), ["code 0"])
        readout = conversion.parse_readout(GOOD_LOG.replace("done = 1.000000e+00", "done = 0"))
        self.assertEqual(conversion.conversion_errors(readout), ["no done within the frame"])

    def test_overflow_is_not_valid(self):
        readout = conversion.parse_readout(
            GOOD_LOG.replace("ovf = 0.000000e+00", "ovf = 1").replace(
                "valid = 1.000000e+00", "valid = 0"))
        self.assertEqual(conversion.conversion_errors(readout), ["not valid"])


class Deck(unittest.TestCase):

    def test_width_and_threshold_reach_the_deck(self):
        text = conversion.deck_text(2.75, "header.spice", "cells.spice", 1.7)
        self.assertIn("22.75n 1.7 22.85n 0)", text)
        self.assertIn("v(arm)=0.85 fall=1", text)

    def test_loop_period_only_when_asked(self):
        plain = conversion.deck_text(9.5, "header.spice", "cells.spice", 1.8)
        timed = conversion.deck_text(9.5, "header.spice", "cells.spice", 1.8, period=True)
        self.assertNotIn("loop_period_ns", plain)
        self.assertIn("v(xcore.gate_out)=0.9 rise=2", timed)
        self.assertIn(".save v(xcore.gate_out)", timed)

    def test_bad_width_fails(self):
        with self.assertRaises(conversion.ConversionError):
            conversion.deck_text(0, "header.spice", "cells.spice", 1.8)
        with self.assertRaises(conversion.ConversionError):
            conversion.deck_text(-1, "header.spice", "cells.spice", 1.8)


class Timeline(unittest.TestCase):
    """Reset, start and pulse times of the decks against the clock and the logic."""

    def setUp(self):
        fixture = (conversion.ROOT / "benches" / "converter_fixture.spice").read_text()
        rtl = (conversion.ROOT / "rtl" / "trops_logic.sv").read_text()
        self.period_ns = 1e3 / float(re.search(r"freq_array=\[(\d+)meg", fixture).group(1))
        self.release_ns = float(re.search(r"^vrst rst_n_a 0 pwl\(0 0 ([\d.]+)n", fixture, re.M).group(1))
        self.clock_ps = int(re.search(r"CLOCK_PS\s*=\s*(\d+)", rtl).group(1))
        self.clear_ns = int(re.search(r"CLEAR_NS\s*=\s*(\d+)", rtl).group(1))

    def first_edge_after(self, time_ns):
        return self.period_ns * (math.floor(time_ns / self.period_ns - 0.5) + 1.5)

    def test_clock_is_the_logic_clock(self):
        self.assertAlmostEqual(self.period_ns * 1000, self.clock_ps, places=6)

    def test_reset_released_between_first_edge_and_start(self):
        self.assertGreater(self.release_ns, self.period_ns / 2 + 0.5)
        self.assertLess(self.release_ns, conversion.START_AT_NS)
        self.assertGreater(self.first_edge_after(conversion.START_AT_NS) - conversion.START_AT_NS, 0.5)

    def test_pulse_comes_after_arm(self):
        sample = self.first_edge_after(conversion.START_AT_NS)
        arm = sample + math.ceil(self.clear_ns / self.period_ns) * self.period_ns
        self.assertAlmostEqual(arm, 17.5)
        self.assertGreaterEqual(conversion.PULSE_AT_NS - arm, 2.0)

    def test_convert_deck_frames_start_like_the_single_conversions(self):
        deck = (conversion.ROOT / "benches" / "convert.sp").read_text()
        starts = re.findall(r"(\d+)n 0 \1\.1n \{vdd\}", deck)
        self.assertEqual(len(starts), 4)
        offsets = sorted(float(t) % 1000 for t in starts)
        self.assertEqual(offsets, [conversion.START_AT_NS] * 2 + [conversion.PULSE_AT_NS] * 2)


if __name__ == "__main__":
    unittest.main()
