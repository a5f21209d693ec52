# ------------------------------------------------------------------------------
# test_steps.py  step settings, the lap trace and the step record's judgement
# ------------------------------------------------------------------------------

import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import conversion  # noqa: E402
import laptrace  # noqa: E402
import steprecord  # noqa: E402


class StepLimit(unittest.TestCase):

    def test_default_and_override_reach_the_deck(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_STEP_LIMIT", None)
            text = conversion.deck_text(4, "header.spice", "cells.spice", 1.8)
            self.assertIn(f" 0 {conversion.STEP_LIMIT}\n", text)
        with mock.patch.dict(os.environ, {"SIGNOFF_STEP_LIMIT": "2.5p"}):
            text = conversion.deck_text(4, "header.spice", "cells.spice", 1.8)
            self.assertIn(" 0 2.5p\n", text)

    def test_bad_limit_fails(self):
        for bad in ("", "5", "5ps", "-5p", "5e-12", "five"):
            with mock.patch.dict(os.environ, {"SIGNOFF_STEP_LIMIT": bad}):
                with self.assertRaises(conversion.ConversionError):
                    conversion.deck_text(4, "header.spice", "cells.spice", 1.8)

    def test_limit_in_ps(self):
        self.assertEqual(conversion.limit_ps("0.5n"), 500.0)
        self.assertEqual(conversion.limit_ps("2.5p"), 2.5)

    def test_halves(self):
        self.assertEqual(steprecord.half_of("10p"), "5p")
        self.assertEqual(steprecord.half_of("5p"), "2.5p")
        self.assertEqual(steprecord.half_of("20n"), "10n")
        with self.assertRaises(steprecord.RecordError):
            steprecord.half_of("10ps")


class LapTrace(unittest.TestCase):

    def test_trace_only_when_asked(self):
        plain = conversion.deck_text(9.5, "header.spice", "cells.spice", 1.8)
        traced = conversion.deck_text(9.5, "header.spice", "cells.spice", 1.8, trace=True)
        self.assertNotIn("xcore.gate_out", plain)
        self.assertIn("v(xcore.gate_out)", traced)
        self.assertIn("val=0.9 rise=$&lap", traced)

    def test_known_laps(self):
        text = ("# lap 1 gate_out_ps 9800 loop_ps 9160\n"
                "noise\n"
                "# lap 2 gate_out_ps 9161 loop_ps 8521\n"
                "# lap 3 gate_out_ps 8520 loop_ps -1e12\n")
        laps = conversion.parse_laps(text)
        self.assertEqual(laps, [(9800.0, 9160.0), (9161.0, 8521.0), (8520.0, -1e12)])
        shrinks, changes = laptrace.lap_figures(laps)
        self.assertEqual(shrinks, [40.0, 40.0])
        self.assertEqual(changes, [1.0])

    def test_bad_traces_fail(self):
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_laps("no laps here\n")
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_laps("# lap 2 gate_out_ps 1 loop_ps 1\n")
        with self.assertRaises(conversion.ConversionError):
            conversion.parse_laps("# lap 1 gate_out_ps x loop_ps 1\n")
        with self.assertRaises(ValueError):
            laptrace.lap_figures([(9800.0, 9160.0)])


class Runs(unittest.TestCase):

    def test_known_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            for step, value in (("10p", "47.55"), ("5p", "47.83")):
                run = root / "spec" / "lsb" / f"tt_step_limit_{step}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"noise\nlsb_ps = {value}\nlsb_ps = x\n")
            runs = steprecord.read_point("lsb", "10p", "tt", "tt", root)
            self.assertEqual(runs, {"10p": {"lsb_ps": 47.55}, "5p": {"lsb_ps": 47.83}})

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            (root / "spec" / "lsb" / "tt_step_limit_10p").mkdir(parents=True)
            with self.assertRaises(steprecord.RecordError):
                steprecord.read_point("lsb", "10p", "tt", "tt", root)


class Judgement(unittest.TestCase):

    def test_inside_a_tenth_passes(self):
        tenth, verdict = steprecord.judge(47.6, 0.3, (28, 60))
        self.assertAlmostEqual(tenth, 1.24)
        self.assertEqual(verdict, "pass")

    def test_outside_a_tenth_fails(self):
        tenth, verdict = steprecord.judge(28.97, 0.32, (28, 60))
        self.assertAlmostEqual(tenth, 0.097)
        self.assertEqual(verdict, "FAIL")

    def test_zero_margin_must_not_move(self):
        self.assertEqual(steprecord.judge(0, 0, (None, 0)), (0.0, "pass"))
        self.assertEqual(steprecord.judge(0, 1, (None, 0)), (0.0, "FAIL"))

    def test_missed_row_and_no_bound(self):
        self.assertEqual(steprecord.judge(75.1, 0.5, (28, 60))[1], "row missed")
        self.assertEqual(steprecord.judge(205, 3, (None, None)), (None, "recorded"))


if __name__ == "__main__":
    unittest.main()
