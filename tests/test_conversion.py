# ------------------------------------------------------------------------------
# test_conversion.py  readout and INL of the conversion benches
# ------------------------------------------------------------------------------

import pathlib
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
        self.assertIn("82.75n 1.7 82.85n 0)", text)
        self.assertIn("v(arm)=0.85 fall=1", text)

    def test_bad_width_fails(self):
        with self.assertRaises(conversion.ConversionError):
            conversion.deck_text(0, "header.spice", "cells.spice", 1.8)
        with self.assertRaises(conversion.ConversionError):
            conversion.deck_text(-1, "header.spice", "cells.spice", 1.8)


if __name__ == "__main__":
    unittest.main()
