import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "conversion")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "conversion.py")


def measures(code, current, full_scale=40e-6, supply=1.8):
    values = {f"d{bit}": str(supply if code >> bit & 1 else 0.0) for bit in range(8)}
    values |= {"iin_pin": repr(current), "full_scale": repr(full_scale), "supply": repr(supply)}
    return values


class KnownAnswers(unittest.TestCase):
    def test_log_of_code_200(self):
        with open(os.path.join(CASES, "code_200_fast.log")) as log:
            figures = conversion.evaluate(conversion.read_measures(log.read()))
        self.assertEqual(figures["code"], 200)
        self.assertEqual(figures["ideal_code"], 200)
        self.assertEqual(figures["code_error_lsb"], 0)

    def test_bit_order(self):
        self.assertEqual(conversion.output_code(measures(1, 0), 1.8), 1)
        self.assertEqual(conversion.output_code(measures(128, 0), 1.8), 128)

    def test_slow_full_scale(self):
        lsb = 10e-6 / 256
        self.assertEqual(conversion.ideal_code(128.5 * lsb, 10e-6), 128)
        self.assertEqual(conversion.ideal_code(128.5 * lsb, 40e-6), 32)

    def test_error_both_ways(self):
        lsb = 40e-6 / 256
        above = conversion.evaluate(measures(130, 127.5 * lsb))
        below = conversion.evaluate(measures(125, 127.5 * lsb))
        self.assertEqual(above["code_error_lsb"], 3)
        self.assertEqual(below["code_error_lsb"], 2)

    def test_clamped_ends(self):
        self.assertEqual(conversion.ideal_code(-1e-7, 40e-6), 0)
        self.assertEqual(conversion.ideal_code(41e-6, 40e-6), 255)


class BackToBack(unittest.TestCase):
    def test_two_prefixed_conversions(self):
        lsb = 40e-6 / 256
        values = {f"first_{name}": value for name, value in measures(1, 1.5 * lsb).items()}
        values |= {f"second_{name}": value for name, value in measures(127, 128.5 * lsb).items()}
        values |= {"supply": "1.8", "full_scale": "4e-05"}
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write("\n".join(f"{name} = {value}" for name, value in values.items()))
            result = subprocess.run([sys.executable, SCRIPT, "--prefix", "first_", "--prefix", "second_", folder],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("first_code = 1\n", result.stdout)
        self.assertIn("second_code = 127\n", result.stdout)
        self.assertIn("second_code_error_lsb = 1\n", result.stdout)

    def test_missing_second_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write("\n".join(f"first_{name} = {value}" for name, value in measures(1, 2.3e-7).items()))
                log.write("\nsupply = 1.8\nfull_scale = 4e-05\n")
            result = subprocess.run([sys.executable, SCRIPT, "--prefix", "first_", "--prefix", "second_", folder],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class BadInput(unittest.TestCase):
    def test_missing_bit(self):
        values = measures(5, 1e-6)
        del values["d3"]
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_failed_measure(self):
        values = measures(5, 1e-6)
        values["iin_pin"] = "failed"
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_bit_between_levels(self):
        values = measures(5, 1e-6)
        values["d2"] = "0.9"
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_no_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write("d0 = 1.8\nsupply = x1.8\n")
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
