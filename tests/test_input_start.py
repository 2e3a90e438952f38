import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import input_start  # noqa: E402
import model  # noqa: E402
from measures import MeasureError  # noqa: E402

REFERENCE = 40.96e-6           # an LSB of 160 nA in fast mode
LINE = {"input_ratio_error": 0.0, "input_offset": 0.0}


def table(excess_a, excess_b):
    """A start table of two points with the same excess at each."""
    return {"start_current_1": 100e-9, "start_excess_a_1": excess_a, "start_excess_b_1": excess_b,
            "start_current_2": 1e-6, "start_excess_a_2": excess_a, "start_excess_b_2": excess_b}


def measures(**changes):
    values = {
        "wake_pin_a": 240e-9, "wake_pin_b": 240e-9, "wake_held": 480e-9,
        "settled_pin_a": 240e-9, "settled_pin_b": 240e-9, "settled_held": 480e-9,
        "iref_pin": REFERENCE, "reference_share": 1.0,
    }
    values |= changes
    return {name: repr(value) for name, value in values.items()}


class KnownAnswers(unittest.TestCase):
    def test_no_excess_either_way(self):
        figures = input_start.evaluate(measures(), LINE, 1)
        self.assertAlmostEqual(figures["lsb_na"], 160.0, places=9)
        self.assertAlmostEqual(figures["pin_lsb"], 1.5, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.0, places=12)

    def test_wake_excess_the_model_lacks(self):
        # A and B hold 160 nA more after release than settled: 80 nA at the input, half an LSB
        figures = input_start.evaluate(measures(wake_held=640e-9), LINE, 1)
        self.assertAlmostEqual(figures["held_excess_na"], 160.0, places=9)
        self.assertAlmostEqual(figures["input_error_na"], 80.0, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.5, places=9)

    def test_wake_excess_the_model_holds(self):
        figures = input_start.evaluate(measures(wake_held=600e-9), LINE | table(80e-9, 40e-9), 1)
        self.assertAlmostEqual(figures["model_excess_a_na"], 80.0, places=9)
        self.assertAlmostEqual(figures["model_excess_b_na"], 40.0, places=9)
        self.assertAlmostEqual(figures["model_held_excess_na"], 120.0, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.0, places=9)

    def test_model_excess_with_measured_excess_of_other_sign(self):
        # the model adds 120 nA where the cells hold 40 nA less: 80 nA at the input
        figures = input_start.evaluate(measures(wake_held=440e-9), LINE | table(80e-9, 40e-9), 1)
        self.assertAlmostEqual(figures["input_error_na"], -80.0, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.5, places=9)

    def test_settled_error_common_to_both_runs_cancels(self):
        # A and B hold 200 nA less in both runs: the loop's, not the wake's
        figures = input_start.evaluate(measures(wake_held=280e-9, settled_held=280e-9), LINE, 1)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.0, places=9)

    def test_line_is_applied_to_each_run_at_its_pins(self):
        # a 1 % ratio error and 40 nA offset; the settled pins are 10 nA higher and so is what is held
        line = {"input_ratio_error": 0.01, "input_offset": 40e-9}
        figures = input_start.evaluate(measures(wake_held=564.8e-9, settled_pin_a=250e-9, settled_pin_b=250e-9,
                                                settled_held=585e-9), line, 1)
        self.assertAlmostEqual(figures["held_excess_na"], 0.0, places=6)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.0, places=6)

    def test_model_excess_taken_at_each_window_pin(self):
        # B's pin lies past the table's second point, where B's excess is 20 nA, A's at the first, 80 nA
        parameters = LINE | {"start_current_1": 240e-9, "start_excess_a_1": 80e-9, "start_excess_b_1": 60e-9,
                             "start_current_2": 300e-9, "start_excess_a_2": 40e-9, "start_excess_b_2": 20e-9}
        figures = input_start.evaluate(measures(wake_pin_b=400e-9, wake_held=740e-9), parameters, 1)
        self.assertAlmostEqual(figures["model_held_excess_na"], 100.0, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 0.0, places=9)

    def test_slow_lsb_is_a_quarter(self):
        figures = input_start.evaluate(measures(reference_share=0.25, wake_held=560e-9), LINE, 0)
        self.assertAlmostEqual(figures["lsb_na"], 40.0, places=9)
        self.assertAlmostEqual(figures["input_error_lsb"], 1.0, places=9)


class BadInputs(unittest.TestCase):
    def test_missing_run_fails(self):
        values = measures()
        del values["settled_held"]
        with self.assertRaises(MeasureError):
            input_start.evaluate(values, LINE, 1)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            input_start.evaluate(measures(wake_pin_a="nan"), LINE, 1)

    def test_pin_current_into_the_macro_fails(self):
        with self.assertRaises(MeasureError):
            input_start.evaluate(measures(settled_pin_a=-240e-9), LINE, 1)

    def test_reversed_held_current_fails(self):
        with self.assertRaises(MeasureError):
            input_start.evaluate(measures(wake_held=-480e-9), LINE, 1)

    def test_share_of_the_other_mode_fails(self):
        with self.assertRaises(MeasureError):
            input_start.evaluate(measures(reference_share=0.25), LINE, 1)

    def test_no_reference_fails(self):
        with self.assertRaises(MeasureError):
            input_start.evaluate(measures(iref_pin=0.0), LINE, 1)


class StartTable(unittest.TestCase):
    def wake(self, **changes):
        values = {}
        for index, (pin, out_a, out_b) in enumerate(((250e-9, 490e-9, 480e-9), (500e-9, 590e-9, 580e-9),
                                                     (40e-6, 40e-6, 40e-6)), 1):
            values |= {f"point{index}_pin_a": pin, f"point{index}_out_a": out_a,
                       f"point{index}_pin_b": pin, f"point{index}_out_b": out_b}
        values |= changes
        return {name: repr(value) for name, value in values.items()}

    def test_excess_above_the_line(self):
        line = {"input_ratio_error": 0.0, "input_offset": 10e-9}
        points = model.start_parameters(self.wake(), line)
        self.assertAlmostEqual(points["start_current_1"], 250e-9, places=15)
        self.assertAlmostEqual(points["start_excess_a_1"], 230e-9, places=15)
        self.assertAlmostEqual(points["start_excess_b_1"], 220e-9, places=15)
        self.assertAlmostEqual(points["start_excess_a_3"], -10e-9, places=15)

    def test_points_sorted_by_current(self):
        values = self.wake(point1_pin_a=600e-9, point1_pin_b=600e-9)
        points = model.start_parameters(values, LINE)
        self.assertAlmostEqual(points["start_current_1"], 500e-9, places=15)
        self.assertAlmostEqual(points["start_current_2"], 600e-9, places=15)

    def test_interpolation_and_flat_ends(self):
        parameters = {"start_current_1": 200e-9, "start_excess_a_1": 200e-9, "start_excess_b_1": 100e-9,
                      "start_current_2": 600e-9, "start_excess_a_2": 0.0, "start_excess_b_2": 20e-9}
        self.assertAlmostEqual(model.start_excess(parameters, 400e-9, "a"), 100e-9, places=15)
        self.assertAlmostEqual(model.start_excess(parameters, 400e-9, "b"), 60e-9, places=15)
        self.assertAlmostEqual(model.start_excess(parameters, 50e-9, "a"), 200e-9, places=15)
        self.assertAlmostEqual(model.start_excess(parameters, 10e-6, "b"), 20e-9, places=15)
        self.assertEqual(model.start_excess({}, 400e-9, "a"), 0.0)

    def test_one_point_fails(self):
        values = self.wake()
        for name in [name for name in values if name.startswith(("point2", "point3"))]:
            del values[name]
        with self.assertRaises(MeasureError):
            model.start_parameters(values, LINE)

    def test_missing_half_fails(self):
        values = self.wake()
        del values["point2_out_b"]
        with self.assertRaises(MeasureError):
            model.start_parameters(values, LINE)

    def test_reversed_output_fails(self):
        with self.assertRaises(MeasureError):
            model.start_parameters(self.wake(point1_out_a=-490e-9), LINE)


if __name__ == "__main__":
    unittest.main()
