import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402
import model  # noqa: E402
import ramp  # noqa: E402
from measures import MeasureError  # noqa: E402

LSB_FAST = 40e-6 / 256
LSB_SLOW = 10e-6 / 256
HAVE_ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None


def ramp_of(levels, per_lsb=64):
    """Inputs of a rising ramp in LSB and the codes that transition levels give them."""
    inputs = [(-1 + (index + 0.5) / per_lsb) for index in range(258 * per_lsb)]
    codes_read = [sum(1 for level in levels if level <= value) for value in inputs]
    return inputs, codes_read


def ideal_levels():
    return [float(code) for code in range(1, 256)]


class TransferKnownAnswers(unittest.TestCase):
    def test_ideal_transfer(self):
        levels = model.transition_levels(*ramp_of(ideal_levels()))
        inl, dnl, lsb = model.linearity(levels)
        self.assertAlmostEqual(lsb, 1.0, places=9)
        self.assertLess(max(abs(value) for value in inl), 1e-9)
        self.assertLess(max(abs(value) for value in dnl), 1e-9)

    def test_missing_code_reads_minus_one(self):
        levels = ideal_levels()
        levels[99] = 101.0          # T_100 = T_101: code 100 never appears
        inl, dnl, _ = model.linearity(model.transition_levels(*ramp_of(levels)))
        self.assertAlmostEqual(dnl[99], -1.0, places=9)
        self.assertAlmostEqual(dnl[98], 1.0, places=9)
        self.assertAlmostEqual(min(dnl), -1.0, places=9)

    def test_bow_gives_its_height_with_its_sign(self):
        for height in (0.5, -0.5):
            levels = [code + height * (code - 1) * (255 - code) / 127**2 for code in range(1, 256)]
            inl, dnl, _ = model.linearity(model.transition_levels(*ramp_of(levels)))
            # the ramp's 1/64 LSB steps round each level
            self.assertAlmostEqual(inl[127], height, delta=0.02)
            self.assertAlmostEqual(max(abs(value) for value in inl), 0.5, delta=0.02)

    def test_worst_is_picked_in_either_order(self):
        levels = ideal_levels()
        levels[10] = 11.25          # code 10 wide by a quarter, code 11 narrow
        levels[200] = 201.75        # code 200 wide by three quarters, code 201 narrow
        _, dnl, _ = model.linearity(model.transition_levels(*ramp_of(levels)))
        self.assertAlmostEqual(min(dnl), -0.75, delta=0.02)
        levels = ideal_levels()
        levels[10] = 11.75
        levels[200] = 201.25
        _, dnl, _ = model.linearity(model.transition_levels(*ramp_of(levels)))
        self.assertAlmostEqual(min(dnl), -0.75, delta=0.02)

    def test_gain_moves_the_absolute_error_only(self):
        levels = [1.005 * code for code in range(1, 256)]
        levels_read = model.transition_levels(*ramp_of(levels))
        inl, _, lsb = model.linearity(levels_read)
        self.assertLess(max(abs(value) for value in inl), 0.02)
        self.assertAlmostEqual(lsb, 1.005, delta=0.001)
        self.assertAlmostEqual(model.absolute_error(levels_read, 1.0), 255 * 0.005, delta=0.03)


class TransferBadInputs(unittest.TestCase):
    def test_uneven_ramp_fails(self):
        inputs, codes_read = ramp_of(ideal_levels())
        inputs[5] += 0.001
        with self.assertRaises(MeasureError):
            model.transition_levels(inputs, codes_read)

    def test_ramp_short_of_full_scale_fails(self):
        inputs, codes_read = ramp_of(ideal_levels())
        with self.assertRaises(MeasureError):
            model.transition_levels(inputs[:-200], codes_read[:-200])

    def test_spanning_ramp_reads_unreached_end_codes_as_missing(self):
        levels = ideal_levels()
        for code in range(250, 256):
            levels[code - 1] = 300.0     # the converter tops out at code 249
        inputs, codes_read = ramp_of(levels)
        self.assertEqual(max(codes_read), 249)
        levels_read = model.transition_levels(inputs, codes_read, spans=True)
        _, dnl, _ = model.linearity(levels_read)
        self.assertAlmostEqual(min(dnl), -1.0, places=9)
        self.assertAlmostEqual(dnl[-1], -1.0, places=9)
        with self.assertRaises(MeasureError):
            model.transition_levels(inputs, codes_read)

    def test_length_mismatch_fails(self):
        inputs, codes_read = ramp_of(ideal_levels())
        with self.assertRaises(MeasureError):
            model.transition_levels(inputs, codes_read[:-1])
        with self.assertRaises(MeasureError):
            model.linearity(ideal_levels()[:-1])


class Environment(unittest.TestCase):
    def test_run_values_and_a_missing_one(self):
        environment = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                       "SIGNOFF_MODE": "0.0"}
        self.assertEqual(model.signoff_run(environment), ("/run", "h.spice", "n.spice", 0))
        del environment["SIGNOFF_NETLIST"]
        with self.assertRaises(MeasureError):
            model.signoff_run(environment)

    def test_code_and_bad_codes(self):
        self.assertEqual(model.signoff_code({"SIGNOFF_CODE": "254.0"}), 254)
        self.assertEqual(model.signoff_code({"SIGNOFF_CODE": "1"}), 1)
        for bad in ({"SIGNOFF_CODE": "1.5"}, {"SIGNOFF_CODE": "256"}, {"SIGNOFF_CODE": "-1"}, {"SIGNOFF_CODE": ""}, {}):
            with self.subTest(environment=bad), self.assertRaises((MeasureError, ValueError)):
                model.signoff_code(bad)

    def test_mismatch_switch_from_the_header(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        header = os.path.join(folder, "header.spice")
        for text, expected in ((".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n", True),
                               (".param MC_PR_SWITCH=1\n.param MC_MM_SWITCH=0\n", False)):
            with open(header, "w") as target:
                target.write(text)
            self.assertEqual(model.mismatch_run(header), expected)
        for text in (".param MC_PR_SWITCH=1\n", ".param MC_MM_SWITCH=yes\n"):
            with open(header, "w") as target:
                target.write(text)
            with self.assertRaises(MeasureError):
                model.mismatch_run(header)
        with self.assertRaises(OSError):
            model.mismatch_run(os.path.join(folder, "absent.spice"))


class Parameters(unittest.TestCase):
    def test_mirror_line_and_reference(self):
        values = {"pin_tenth": "4e-6", "out_tenth": "4.05e-6", "pin_full": "40e-6", "out_full": "40.41e-6",
                  "reference_pin": "40e-6", "reference_out": "9.9e-6"}
        found = model.mirror_parameters(values, 0)
        # gain (40.41 - 4.05) / 36 = 1.01, offset 40.41 - 1.01 x 40 = 0.01 uA
        self.assertAlmostEqual(found["input_ratio_error"], 0.01, places=9)
        self.assertAlmostEqual(found["input_offset"], 0.01e-6, places=15)
        self.assertAlmostEqual(found["reference_ratio_error"], -0.01, places=9)
        self.assertAlmostEqual(model.mirror_parameters(values | {"reference_out": "39.6e-6"}, 1)["reference_ratio_error"], -0.01, places=9)

    def test_mirror_current_backwards_fails(self):
        values = {"pin_tenth": "4e-6", "out_tenth": "-4e-6", "pin_full": "40e-6", "out_full": "40e-6",
                  "reference_pin": "40e-6", "reference_out": "40e-6"}
        with self.assertRaises(MeasureError):
            model.mirror_parameters(values, 1)

    def test_doubling_points_in_amperes_and_rising(self):
        values = {"point1_sum_ua": "40", "point1_error_na": "-6", "point2_sum_ua": "0.1", "point2_error_na": "12"}
        points = model.doubling_points(values)
        self.assertEqual(len(points), 2)
        for (current, error), (known_current, known_error) in zip(points, [(0.1e-6, 12e-9), (40e-6, -6e-9)]):
            self.assertAlmostEqual(current / known_current, 1.0, places=9)
            self.assertAlmostEqual(error / known_error, 1.0, places=9)

    def test_doubling_garbled_fails(self):
        with self.assertRaises(MeasureError):
            model.doubling_points({"point1_sum_ua": "40", "point1_error_na": "-6"})
        with self.assertRaises(MeasureError):
            model.doubling_points({"point1_sum_ua": "40", "point1_error_na": "x", "point2_sum_ua": "1", "point2_error_na": "1"})
        with self.assertRaises(MeasureError):
            model.doubling_points({"point1_sum_ua": "40", "point2_sum_ua": "1", "point2_error_na": "1"})

    def test_threshold_and_noise(self):
        self.assertAlmostEqual(model.threshold_parameter({"threshold_na": "-25", "bracketed": "1"})["threshold"], -25e-9)
        with self.assertRaises(MeasureError):
            model.threshold_parameter({"threshold_na": "-25", "bracketed": "0"})
        noise = model.noise_parameters({"sampled_noise_na_a": "20", "sampled_noise_na_b": "21", "sampled_noise_na_p": "40"})
        for name, known in {"noise_a": 20e-9, "noise_b": 21e-9, "noise_p": 40e-9}.items():
            self.assertAlmostEqual(noise[name] / known, 1.0, places=9)
        with self.assertRaises(MeasureError):
            model.noise_parameters({"sampled_noise_na_a": "20", "sampled_noise_na_b": "21"})


class Decks(unittest.TestCase):
    def test_run_parameters_replace_the_decks_own(self):
        text = model.deck_text("Title\n.param mode=1\n.PARAM code = 128\n.param tclk=1n\n.end\n", "/h.spice", "/n.spice",
                               {"mode": 0, "code": 37})
        lines = text.splitlines()
        self.assertEqual(lines[:5], ["Title", ".include /h.spice", ".include /n.spice", ".param mode=0", ".param code=37"])
        self.assertNotIn(".param mode=1", lines)
        self.assertNotIn(".PARAM code = 128", lines)
        self.assertIn(".param tclk=1n", lines)

    def test_log_faults(self):
        self.assertTrue(model.simulation_faults("Error: unknown subckt: x1\n"))
        self.assertTrue(model.simulation_faults("Message: d_cosim failed to load simulation binary\n"))
        self.assertTrue(model.simulation_faults("Error on line 126 or its substitute:\n"))
        self.assertFalse(model.simulation_faults("point5_error_na = -6.2\ncondition met: stop when time > 1e-6\n"))

    def test_commands_without_a_run_fail(self):
        saved = dict(os.environ)
        try:
            for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
                del os.environ[name]
            self.assertEqual(codes.main(), 1)
            self.assertEqual(ramp.main(), 1)
            os.environ["SIGNOFF_MODE"] = "0.5"
            with self.assertRaises(MeasureError):
                model.run_mode()
        finally:
            os.environ.clear()
            os.environ.update(saved)


@unittest.skipUnless(HAVE_ICARUS, "Icarus Verilog is not installed")
class ModelKnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="tonsi_model_")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def convert(self, codes_in, mode=1, lines=None, seed=1):
        lsb = LSB_FAST if mode else LSB_SLOW
        parameter_file = None
        if lines is not None:
            parameter_file = os.path.join(self.folder, "parameters.txt")
            with open(parameter_file, "w") as target:
                target.write(lines)
        inputs = [(code + 0.5) * lsb for code in codes_in]
        return model.model_codes(self.folder, inputs, mode, 40e-6, parameter_file, seed)

    def test_ideal_model_at_code_centres(self):
        centres = [0, 1, 37, 63, 64, 127, 128, 191, 254, 255]
        self.assertEqual(self.convert(centres, mode=1), centres)
        self.assertEqual(self.convert(centres, mode=0), centres)

    def test_threshold_moves_the_top_decision(self):
        lsb = LSB_FAST
        # at 128.5 LSB, P holds 257 LSB against 256 in the first decision
        self.assertEqual(self.convert([128], lines=f"threshold {0.8 * lsb}\n"), [128])
        self.assertEqual(self.convert([128], lines=f"threshold {1.2 * lsb}\n"), [127])
        # at 127.5 LSB the first decision sees -1 LSB
        self.assertEqual(self.convert([127], lines=f"threshold {-1.2 * lsb}\n"), [128])
        self.assertEqual(self.convert([127], lines=f"threshold {-0.8 * lsb}\n"), [127])

    def test_mirror_ratios_scale_the_code(self):
        self.assertEqual(self.convert([100], lines="input_ratio_error 0.01\n"), [101])
        self.assertEqual(self.convert([100], lines="input_ratio_error -0.01\n"), [99])
        self.assertEqual(self.convert([200], lines="reference_ratio_error 0.01\n"), [198])
        self.assertEqual(self.convert([200], mode=0, lines="reference_ratio_error -0.01\n"), [202])

    def test_doubling_error_lowers_the_code(self):
        lsb = LSB_FAST
        # a flat error e at every doubling takes e (1 - 2^-8) off the input
        flat = "doubling_current_1 0\ndoubling_error_1 {0}\ndoubling_current_2 80e-6\ndoubling_error_2 {0}\n"
        self.assertEqual(self.convert([128], lines=flat.format(2 * lsb)), [126])
        self.assertEqual(self.convert([128], lines=flat.format(1 * lsb)), [127])
        self.assertEqual(self.convert([128], lines=flat.format(-2 * lsb)), [130])

    def test_doubling_error_is_interpolated(self):
        lsb = LSB_FAST
        # At 128.5 LSB only the first doubling (257 LSB, 40.16 uA) falls between 39 and 43 uA, where
        # the curve is about -3.39 LSB; P then holds 260.39 LSB, and the code is 130.
        points = [(0, 0), (39e-6, 0), (41.32e-6, -6.8 * lsb), (43e-6, 0), (80e-6, 0)]
        lines = "".join(f"doubling_current_{index} {current}\ndoubling_error_{index} {error}\n"
                        for index, (current, error) in enumerate(points, 1))
        self.assertEqual(self.convert([128], lines=lines), [130])

    def test_written_parameters_reach_the_model(self):
        lsb = LSB_FAST
        parameters = {"input_ratio_error": 0.0, "input_offset": 0.0, "reference_ratio_error": 0.0,
                      "threshold": 1.2 * lsb, "noise_a": 0.0, "noise_b": 0.0, "noise_p": 0.0}
        lines = model.parameter_lines(parameters, [(0.0, 0.0), (80e-6, 0.0)], 1)
        self.assertEqual(self.convert([128], lines=lines), [127])
        with self.assertRaises(model.SimulationError):
            self.convert([128], mode=0, lines=lines)

    def test_noise_is_seeded(self):
        lines = f"noise_p {1.0 * LSB_FAST}\n"
        first = self.convert([128] * 40, lines=lines, seed=3)
        self.assertEqual(first, self.convert([128] * 40, lines=lines, seed=3))
        self.assertNotEqual(first, self.convert([128] * 40, lines=lines, seed=4))
        self.assertGreater(len(set(first)), 1)

    def test_ideal_ramp_is_linear(self):
        for mode in (1, 0):
            with self.subTest(mode=mode):
                levels, lsb = ramp.record(self.folder, mode, None, 4, 1, 1)
                inl, dnl, fitted = model.linearity(levels)
                self.assertLess(max(abs(value) for value in inl), 1e-6)
                self.assertLess(max(abs(value) for value in dnl), 1e-6)
                self.assertAlmostEqual(fitted / lsb, 1.0, places=6)
                self.assertLess(model.absolute_error(levels, lsb), 1e-6)

    def test_planted_doubling_error_moves_each_transition(self):
        lsb = LSB_FAST
        # A flat error e at every doubling moves the transition into code k by e (1/2 + ... + 2^-m),
        # where stage m makes the decision that sets k's lowest one: e/2 into code 128, 3e/4 into
        # 64 and e 255/256 into 1. With e = 0.75 LSB these fall on the ramp's 1/16 LSB grid.
        lines = f"doubling_current_1 0\ndoubling_error_1 {0.75 * lsb}\ndoubling_current_2 80e-6\ndoubling_error_2 {0.75 * lsb}\n"
        parameter_file = os.path.join(self.folder, "shift.txt")
        with open(parameter_file, "w") as target:
            target.write(lines)
        levels, _ = ramp.record(self.folder, 1, parameter_file, 16, 1, 1)
        self.assertAlmostEqual(levels[127] / lsb - 128, 0.375, delta=0.04)
        self.assertAlmostEqual(levels[63] / lsb - 64, 0.5625, delta=0.04)
        self.assertAlmostEqual(levels[0] / lsb - 1, 0.75, delta=0.04)

    def test_start_excess_raises_the_first_conversion_only(self):
        lsb = LSB_FAST
        # 2 LSB more in A and in B doubles into 4 LSB more in P, 2 LSB more at the input
        table = (f"start_current_1 0\nstart_excess_a_1 {2 * lsb}\nstart_excess_b_1 {2 * lsb}\n"
                 f"start_current_2 80e-6\nstart_excess_a_2 {2 * lsb}\nstart_excess_b_2 {2 * lsb}\n")
        self.assertEqual(self.convert([10, 10, 100], lines=table), [12, 10, 100])

    def test_start_excess_is_interpolated(self):
        lsb = LSB_FAST
        # At 10.5 LSB, a third of the way from 0 to 31.5 LSB, A gets 2.4 LSB and B 1.2 LSB more, so
        # the input reads 1.8 LSB more (12.3); the excess of the first point alone would give 13.2
        table = (f"start_current_1 0\nstart_excess_a_1 {3.6 * lsb}\nstart_excess_b_1 {1.8 * lsb}\n"
                 f"start_current_2 {31.5 * lsb}\nstart_excess_a_2 0\nstart_excess_b_2 0\n")
        self.assertEqual(self.convert([10], lines=table), [12])
        doubled = (f"start_current_1 0\nstart_excess_a_1 {7.2 * lsb}\nstart_excess_b_1 {3.6 * lsb}\n"
                   f"start_current_2 {31.5 * lsb}\nstart_excess_a_2 0\nstart_excess_b_2 0\n")
        self.assertEqual(self.convert([10], lines=doubled), [14])

    def test_bad_parameter_files_fail(self):
        for lines in ("thresh 1e-9\n", "threshold 1x\n", "threshold\n", "threshold 1 2\n", "doubling_error_2 0\n",
                      "doubling_current_1 1e-6\ndoubling_error_1 0\ndoubling_current_2 0\ndoubling_error_2 0\n",
                      "start_current_1 0\nstart_excess_a_1 0\n",
                      "start_current_1 1e-6\nstart_excess_a_1 0\nstart_excess_b_1 0\n"
                      "start_current_2 0\nstart_excess_a_2 0\nstart_excess_b_2 0\n",
                      "noise_a -1e-9\n", "mode 0\n"):
            with self.subTest(lines=lines), self.assertRaises(model.SimulationError):
                self.convert([128], lines=lines)
        with self.assertRaises(model.SimulationError):
            model.model_codes(self.folder, [1e-6], 1, 40e-6, os.path.join(self.folder, "missing.txt"))


if __name__ == "__main__":
    unittest.main()
