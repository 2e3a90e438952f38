import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion  # noqa: E402
import measures as reader  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "conversion")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "conversion.py")

# the reference as the benches see it at IREF, 70 nA below the source's 40 uA
REFERENCE = 39.93e-6
FAST_LSB = REFERENCE / 256
SLOW_LSB = REFERENCE / 4 / 256


def measures(code, current, reference=REFERENCE, share=1.0, supply=1.8):
    values = {f"d{bit}": str(supply if code >> bit & 1 else 0.0) for bit in range(8)}
    values |= {"iin_pin": repr(current), "iref_pin": repr(reference), "reference_share": repr(share),
               "supply": repr(supply)}
    # the deck places its input for the code that the input lies in, unless a test says otherwise
    lsb = reference * share / 256
    values["requested_code"] = repr(float(math.floor(current / lsb) if lsb > 0 else code))
    values["requested_position"] = "0.5"
    return values


def run_script(values, *arguments):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write("\n".join(f"{name} = {value}" for name, value in values.items()))
        return subprocess.run([sys.executable, SCRIPT, *arguments, folder], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_log_of_code_200(self):
        with open(os.path.join(CASES, "code_200_fast.log")) as log:
            figures = conversion.evaluate(reader.read_measures(log.read()))
        self.assertEqual(figures["code"], 200)
        self.assertEqual(figures["ideal_code"], 200)
        self.assertEqual(figures["code_error_lsb"], 0)
        self.assertAlmostEqual(figures["input_position_lsb"], 0.5, places=3)

    def test_bit_order(self):
        self.assertEqual(conversion.output_code(measures(1, 0), 1.8), 1)
        self.assertEqual(conversion.output_code(measures(128, 0), 1.8), 128)

    def test_measured_reference_sets_the_lsb(self):
        # against the nominal 40 uA this input would sit at 0.05 of code 254
        figures = conversion.evaluate(measures(254, 254.5 * FAST_LSB))
        self.assertEqual(figures["ideal_code"], 254)
        self.assertAlmostEqual(figures["input_position_lsb"], 0.5, places=6)

    def test_slow_share(self):
        figures = conversion.evaluate(measures(128, 128.5 * SLOW_LSB, share=0.25))
        self.assertEqual(figures["ideal_code"], 128)
        self.assertEqual(figures["code_error_lsb"], 0)
        fast = conversion.evaluate(measures(32, 128.5 * SLOW_LSB, share=1.0))
        self.assertEqual(fast["ideal_code"], 32)

    def test_error_both_ways(self):
        above = conversion.evaluate(measures(130, 127.5 * FAST_LSB))
        below = conversion.evaluate(measures(125, 127.5 * FAST_LSB))
        self.assertEqual(above["code_error_lsb"], 3)
        self.assertEqual(below["code_error_lsb"], 2)

    def test_clamped_ends(self):
        self.assertEqual(conversion.ideal_code(-1e-7, FAST_LSB), 0)
        self.assertEqual(conversion.ideal_code(41e-6, FAST_LSB), 255)


class CentreWindow(unittest.TestCase):
    def test_inside_passes(self):
        for position in (0.41, 0.5, 0.59):
            result = run_script(measures(100, (100 + position) * FAST_LSB))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn(f"input_position_lsb = {position:g}", result.stdout)

    def test_low_side_fails(self):
        result = run_script(measures(100, 100.39 * FAST_LSB))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside 0.4 to 0.6", result.stderr)

    def test_high_side_fails(self):
        result = run_script(measures(100, 100.61 * FAST_LSB))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside 0.4 to 0.6", result.stderr)

    def test_either_conversion_off_centre_fails(self):
        for first, second in ((1.5, 128.05), (1.95, 128.5)):
            values = {f"first_{name}": value for name, value in measures(1, first * FAST_LSB).items()}
            values |= {f"second_{name}": value for name, value in measures(128, second * FAST_LSB).items()}
            values |= {"supply": "1.8", "iref_pin": repr(REFERENCE), "reference_share": "1"}
            result = run_script(values, "--prefix", "first_", "--prefix", "second_")
            self.assertNotEqual(result.returncode, 0, (first, second))


class RequestedCode(unittest.TestCase):
    # a trial at the centre of a neighbouring code passes the centre window, so the code is checked too
    def test_requested_code_passes(self):
        values = measures(254, 254.5 * FAST_LSB) | {"requested_code": "2.540000e+02"}
        result = run_script(values)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_other_code_fails_both_ways(self):
        for placed in (244.5, 255.5):
            values = measures(int(placed), placed * FAST_LSB) | {"requested_code": "2.540000e+02"}
            result = run_script(values)
            self.assertNotEqual(result.returncode, 0, placed)
            self.assertIn("not in the requested code 254", result.stderr)

    def test_second_conversion_at_another_code_fails(self):
        values = {f"first_{name}": value for name, value in measures(1, 1.5 * FAST_LSB).items()}
        values |= {f"second_{name}": value for name, value in measures(127, 127.5 * FAST_LSB).items()}
        values |= {"supply": "1.8", "iref_pin": repr(REFERENCE), "reference_share": "1",
                   "first_requested_code": "1", "second_requested_code": "128"}
        result = run_script(values, "--prefix", "first_", "--prefix", "second_")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("second_input sits in code 127", result.stderr)

    def test_missing_requested_code_fails(self):
        values = measures(254, 254.5 * FAST_LSB)
        del values["requested_code"]
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_garbled_requested_code_fails(self):
        values = measures(254, 254.5 * FAST_LSB) | {"requested_code": "nan"}
        result = run_script(values)
        self.assertNotEqual(result.returncode, 0)


class RequestedPosition(unittest.TestCase):
    # a deck that places its input near the top of a code holds it there, not at the centre
    def placed(self, position, requested="0.85"):
        return measures(126, (126 + position) * FAST_LSB) | {"requested_position": requested}

    def test_near_the_top_passes(self):
        for position in (0.76, 0.85, 0.94):
            result = run_script(self.placed(position))
            self.assertEqual(result.returncode, 0, (position, result.stderr))

    def test_off_the_place_fails_both_ways(self):
        for position in (0.5, 0.74, 0.96):
            result = run_script(self.placed(position))
            self.assertNotEqual(result.returncode, 0, position)
            self.assertIn("outside 0.75 to 0.95", result.stderr)

    def test_position_outside_the_lsb_fails(self):
        for requested in ("1.2", "0", "-0.3"):
            result = run_script(self.placed(0.85, requested))
            self.assertNotEqual(result.returncode, 0, requested)

    def test_missing_position_fails(self):
        values = measures(126, 126.5 * FAST_LSB)
        del values["requested_position"]
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)
        self.assertNotEqual(run_script(values).returncode, 0)

    def test_garbled_position_fails(self):
        result = run_script(self.placed(0.85, "0.85x"))
        self.assertNotEqual(result.returncode, 0)


class BackToBack(unittest.TestCase):
    def test_two_prefixed_conversions(self):
        values = {f"first_{name}": value for name, value in measures(1, 1.5 * FAST_LSB).items()}
        values |= {f"second_{name}": value for name, value in measures(127, 128.5 * FAST_LSB).items()}
        values |= {"supply": "1.8", "iref_pin": repr(REFERENCE), "reference_share": "1"}
        result = run_script(values, "--prefix", "first_", "--prefix", "second_")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("first_code = 1\n", result.stdout)
        self.assertIn("second_code = 127\n", result.stdout)
        self.assertIn("second_code_error_lsb = 1\n", result.stdout)

    def test_missing_second_fails(self):
        values = {f"first_{name}": value for name, value in measures(1, 1.5 * FAST_LSB).items()}
        values |= {"supply": "1.8", "iref_pin": repr(REFERENCE), "reference_share": "1"}
        result = run_script(values, "--prefix", "first_", "--prefix", "second_")
        self.assertNotEqual(result.returncode, 0)


class BadInput(unittest.TestCase):
    def test_missing_bit(self):
        values = measures(5, 5.5 * FAST_LSB)
        del values["d3"]
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_failed_measure(self):
        values = measures(5, 5.5 * FAST_LSB)
        values["iin_pin"] = "failed"
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_missing_reference(self):
        for name in ("iref_pin", "reference_share"):
            values = measures(5, 5.5 * FAST_LSB)
            del values[name]
            with self.assertRaises(conversion.MeasureError):
                conversion.evaluate(values)

    def test_reference_not_positive(self):
        for reference, share in ((-REFERENCE, 1.0), (REFERENCE, 0.0)):
            with self.assertRaises(conversion.MeasureError):
                conversion.evaluate(measures(5, 5.5 * FAST_LSB, reference=reference, share=share))

    def test_bit_between_levels(self):
        values = measures(5, 5.5 * FAST_LSB)
        values["d2"] = "0.9"
        with self.assertRaises(conversion.MeasureError):
            conversion.evaluate(values)

    def test_no_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_log_fails(self):
        result = run_script({"d0": "1.8", "supply": "x1.8", "iref_pin": "4e-05"})
        self.assertNotEqual(result.returncode, 0)
        result = run_script(measures(5, 5.5 * FAST_LSB) | {"iref_pin": "3.99e-05e"})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
