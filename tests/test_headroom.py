import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402
from measures import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "headroom.py")


def measures(**changes):
    values = {"supply": 1.7, "run_mode": 1, "run_code": 128}
    for name in headroom.DEVICES:
        for period in headroom.PERIODS:
            for phase in headroom.PHASES:
                values[f"{name}_p{period}_{phase}"] = 0.2
    for period in headroom.PERIODS:
        for phase in headroom.PHASES:
            values[f"s_p{period}_{phase}"] = 0.8
    values |= changes
    return {name: repr(value) for name, value in values.items()}


def run_script(values):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write("\n".join(f"{name} = {value}" for name, value in values.items()))
        return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_rows_in_phase_order(self):
        rows = headroom.table(measures(cascode_p_p2_3=0.05, s_p1_4=0.7))
        self.assertEqual(len(rows["cascode_p"]), 8)
        self.assertAlmostEqual(rows["cascode_p"][6], 0.05, places=9)
        self.assertAlmostEqual(rows["s"][3], 0.7, places=9)

    def test_margin_is_the_smallest_cascode(self):
        rows = headroom.table(measures(input_cascode_p1_2=0.031, bias_cascode_b_p2_1=0.09))
        self.assertAlmostEqual(headroom.margin(rows), 0.031, places=9)

    def test_margin_keeps_the_sign(self):
        # a triode cascode reads below zero and must not come out as its magnitude
        rows = headroom.table(measures(cascode_a_p1_1=-0.12))
        self.assertAlmostEqual(headroom.margin(rows), -0.12, places=9)

    def test_margin_leaves_out_s(self):
        rows = headroom.table(measures(s_p1_1=0.01))
        self.assertAlmostEqual(headroom.margin(rows), 0.2, places=9)

    def test_script_prints_table_and_margin(self):
        result = run_script(measures(reference_cascode_p2_4=0.15))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("headroom_min_v = 0.15\n", result.stdout)
        self.assertIn("reference_cascode      0.200", result.stdout)


class BadInput(unittest.TestCase):
    def test_missing_phase(self):
        values = measures()
        del values["cascode_b_p2_4"]
        with self.assertRaises(MeasureError):
            headroom.table(values)

    def test_failed_measure(self):
        values = measures()
        values["s_p1_2"] = "failed"
        with self.assertRaises(MeasureError):
            headroom.table(values)

    def test_s_outside_supply(self):
        with self.assertRaises(MeasureError):
            headroom.table(measures(s_p2_2=1.9))

    def test_script_fails_without_log(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_script_fails_on_missing_measure(self):
        values = measures()
        del values["run_code"]
        self.assertNotEqual(run_script(values).returncode, 0)


if __name__ == "__main__":
    unittest.main()
