import csv
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import sweep  # noqa: E402
import sweep_table  # noqa: E402
from measures import MeasureError  # noqa: E402


def record(code, read, model, corner="ff_hot", mode=0):
    return {"corner": corner, "mode": mode, "code": code, "read": read, "model": model,
            "error_lsb": read - code, "model_error_lsb": model - read, "input_lsb": code + 0.5,
            "iin_pin": 1e-6, "iref_pin": 4e-5}


def write_run(root, name, records):
    folder = os.path.join(root, name)
    os.makedirs(folder)
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=sweep.FIELDS)
        writer.writeheader()
        writer.writerows(records)


class Parts(unittest.TestCase):
    def test_parts_cover_every_code_once(self):
        chosen = [code for part in range(sweep.PARTS) for code in sweep.part_codes(part)]
        self.assertEqual(sorted(chosen), sorted(sweep.CODES))
        self.assertGreaterEqual(len(sweep.CODES), 24)

    def test_each_part_spans_the_range(self):
        for part in range(sweep.PARTS):
            codes = sweep.part_codes(float(part))
            self.assertLess(codes[0], 10)
            self.assertGreater(codes[-1], 220)

    def test_no_such_part(self):
        for part in (-1, sweep.PARTS, 1.5):
            with self.assertRaises(MeasureError):
                sweep.part_codes(part)


class Summary(unittest.TestCase):
    def test_worst_in_both_orders(self):
        low, high = record(100, 102, 101), record(20, 19, 19)
        for records in ([low, high], [high, low]):
            figures, misses = sweep.summary(records, 0)
            self.assertEqual(figures["worst_error_lsb"], 2)
            self.assertEqual(figures["worst_model_error_lsb"], 1)
            self.assertEqual(misses, [100])

    def test_limit_follows_the_mode(self):
        # 2 LSB low misses both modes, 1 LSB high misses neither
        records = [record(8, 6, 8, mode=1), record(50, 51, 51, mode=1)]
        figures, misses = sweep.summary(records, 1)
        self.assertEqual((figures["misses"], misses), (1, [8]))

    def test_nothing_to_summarise(self):
        with self.assertRaises(MeasureError):
            sweep.summary([], 1)


class Record(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_known_table(self):
        write_run(self.root, "ff_hot_part_0", [record(100, 102, 101), record(20, 20, 22)])
        write_run(self.root, "ss_cold_part_0", [record(100, 100, 100, corner="ss_cold")])
        lines = sweep_table.tables(sweep_table.read_records(self.root), "a test run")
        text = "\n".join(lines)
        self.assertIn("a test run", lines[0])
        self.assertIn("   * - 100\n     - 102 (101) miss\n     - 100 (100)", text)
        self.assertIn("   * - 20\n     - 20 (22)\n     - not run", text)
        self.assertIn("3 conversions, worst error 2 LSB, 1 beyond 1.5 LSB, 1 with the model more than 1 LSB away", text)
        self.assertNotIn("Fast mode", text)

    def test_empty_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            sweep_table.read_records(self.root)

    def test_run_without_record_fails(self):
        write_run(self.root, "ff_hot_part_0", [record(100, 100, 100)])
        os.makedirs(os.path.join(self.root, "ff_hot_part_1"))
        with self.assertRaises(OSError):
            sweep_table.read_records(self.root)

    def test_garbled_record_fails(self):
        folder = os.path.join(self.root, "ff_hot_part_0")
        os.makedirs(folder)
        with open(os.path.join(folder, "sweep.csv"), "w") as target:
            target.write("corner,mode,code\nff_hot,0,100\n")
        with self.assertRaises(ValueError):
            sweep_table.read_records(self.root)

    def test_main_prints_nothing_on_failure(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = sweep_table.main(["sweep_table.py", "run", self.root])
        self.assertEqual(status, 1)
        self.assertEqual(output.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
