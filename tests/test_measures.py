import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measures  # noqa: E402

LOG = """
Reference value :  3.02800e-08
pin_full            =  4.009600e-05
out_FULL = -4.0097e-05
d0 = 1.8
trial = failed
"""


class KnownAnswers(unittest.TestCase):
    def test_values_of_a_log(self):
        values = measures.read_measures(LOG)
        self.assertAlmostEqual(measures.number(values, "pin_full"), 40.096e-6, places=12)
        self.assertAlmostEqual(measures.number(values, "d0"), 1.8, places=12)

    def test_names_fold_to_lower_case_and_keep_the_sign(self):
        values = measures.read_measures(LOG)
        self.assertAlmostEqual(measures.number(values, "out_full"), -40.097e-6, places=12)

    def test_later_line_wins(self):
        values = measures.read_measures("x = 1\nx = 2\n")
        self.assertEqual(measures.number(values, "x"), 2.0)

    def test_line_without_a_name_is_skipped(self):
        self.assertNotIn("reference", measures.read_measures(LOG))


class BadInput(unittest.TestCase):
    def test_missing(self):
        with self.assertRaises(measures.MeasureError):
            measures.number(measures.read_measures(LOG), "iref_pin")

    def test_failed_measure(self):
        with self.assertRaises(measures.MeasureError):
            measures.number(measures.read_measures(LOG), "trial")

    def test_garbled_numbers(self):
        for text in ("x1.8", "3.99e-05e", "1.8V", "--1"):
            with self.assertRaises(measures.MeasureError, msg=text):
                measures.number({"v": text}, "v")

    def test_not_finite(self):
        for text in ("inf", "nan", "1e999"):
            with self.assertRaises(measures.MeasureError, msg=text):
                measures.number({"v": text}, "v")



class RunFolder(unittest.TestCase):
    def test_log_of_a_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(LOG)
            self.assertEqual(measures.number(measures.run_log(folder), "out_full"), -4.0097e-05)

    def test_signoff_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(LOG)
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
                self.assertEqual(measures.number(measures.run_log(None), "d0"), 1.8)

    def test_no_folder(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(measures.MeasureError):
                measures.run_log(None)

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                measures.run_log(folder)


if __name__ == "__main__":
    unittest.main()
