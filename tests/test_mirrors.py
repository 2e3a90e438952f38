import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mirrors  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "mirrors.py")


def measures(**changes):
    values = {
        "pin_tenth": 4e-6, "out_tenth": 4.04e-6,
        "pin_full": 40e-6, "out_full": 40.4e-6,
        "reference_pin": 39.93e-6, "reference_out": 39.93e-6 * 0.98, "reference_share": 1.0,
        "start_high": 36e-6, "peak_high": 41e-6, "final_high": 40e-6,
        "start_low": 2e-6, "peak_low": 2.5e-6, "final_low": 2.4e-6,
        "mismatch_run": 0,
    }
    values |= changes
    return {name: repr(value) for name, value in values.items()}


class KnownAnswers(unittest.TestCase):
    def test_ratios_and_gain(self):
        figures = mirrors.evaluate(measures())
        self.assertAlmostEqual(figures["in_ratio_error_pct"], 1.0, places=9)
        self.assertAlmostEqual(figures["in_error_10_pct"], 1.0, places=9)
        self.assertAlmostEqual(figures["ref_ratio_error_pct"], -2.0, places=9)
        # 1.01 / 0.98 - 1
        self.assertAlmostEqual(figures["gain_error_pct"], 3.0612245, places=6)

    def test_slow_share(self):
        figures = mirrors.evaluate(measures(reference_out=39.93e-6 / 4, reference_share=0.25))
        self.assertAlmostEqual(figures["ref_ratio_error_pct"], 0.0, places=9)

    def test_overshoot_of_each_step(self):
        figures = mirrors.evaluate(measures())
        self.assertAlmostEqual(figures["overshoot_high_pct"], 25.0, places=9)
        self.assertAlmostEqual(figures["overshoot_low_pct"], 25.0, places=9)

    def test_worst_overshoot_either_order(self):
        high_worse = mirrors.evaluate(measures(peak_high=42e-6, peak_low=2.42e-6))
        low_worse = mirrors.evaluate(measures(peak_high=40.4e-6, peak_low=2.6e-6))
        self.assertAlmostEqual(high_worse["overshoot_pct"], 50.0, places=9)
        self.assertAlmostEqual(low_worse["overshoot_pct"], 50.0, places=9)
        self.assertAlmostEqual(low_worse["overshoot_high_pct"], 10.0, places=9)

    def test_mismatch_sample_has_ratios_without_steps(self):
        values = measures(mismatch_run=1)
        for name in ("start_high", "peak_high", "final_high", "start_low", "peak_low", "final_low"):
            del values[name]
        figures = mirrors.evaluate(values)
        self.assertAlmostEqual(figures["in_ratio_error_pct"], 1.0, places=9)
        self.assertNotIn("overshoot_pct", figures)

    def test_falling_step_fails(self):
        # both bench steps rise, so a falling output means a swapped sign or window
        with self.assertRaises(mirrors.MeasureError):
            mirrors.overshoot_pct(40e-6, 40e-6, 36e-6)


class BadInput(unittest.TestCase):
    def test_missing_measure(self):
        for name in ("pin_full", "reference_share", "peak_low", "mismatch_run"):
            values = measures()
            del values[name]
            with self.assertRaises(mirrors.MeasureError):
                mirrors.evaluate(values)

    def test_garbled_measure(self):
        values = measures()
        values["out_full"] = "failed"
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(values)

    def test_nominal_run_without_steps_fails(self):
        values = measures()
        del values["final_high"]
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(values)
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(measures(mismatch_run=0.5))

    def test_wrong_share(self):
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(measures(reference_share=0.5))

    def test_reversed_current(self):
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(measures(reference_out=-39e-6))

    def test_peak_below_final(self):
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(measures(peak_high=39e-6))

    def test_flat_step(self):
        with self.assertRaises(mirrors.MeasureError):
            mirrors.evaluate(measures(start_low=2.4e-6, final_low=2.4e-6, peak_low=2.4e-6))

    def test_script_fails_without_log(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_script_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write("\n".join(f"{name} = {value}" for name, value in measures().items()))
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("gain_error_pct = 3.06122\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
