import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import tables  # noqa: E402

EXTRACTED = "* The cells of bench doubling\n* tonsi_core, extracted by Magic\n.subckt tonsi_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench doubling\n* tonsi_core\n.subckt tonsi_core a b\n.ends\n"


def run_folder(root, bench, run, text):
    folder = os.path.join(root, bench, run)
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as target:
        target.write(text)


class NetlistLabels(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.rows = {"doubling_error": {"figure": "doubling.error_na"}, "flow_setup": {"figure": "flow.setup_ns"}}

    def values(self, row, netlist="schematic"):
        return [{"row": row, "netlist": netlist}]

    def test_extracted_core_is_named(self):
        run_folder(self.root, "doubling", "tt_mode_1", EXTRACTED)
        run_folder(self.root, "doubling", "ff_hot_mode_1", EXTRACTED)
        labelled = tables.netlist_labels(self.rows, self.values("doubling_error"), self.root)
        self.assertEqual(labelled[0]["netlist"], "schematic, core extracted")

    def test_schematic_core_keeps_its_label(self):
        run_folder(self.root, "doubling", "tt_mode_1", SCHEMATIC)
        labelled = tables.netlist_labels(self.rows, self.values("doubling_error"), self.root)
        self.assertEqual(labelled[0]["netlist"], "schematic")

    def test_other_labels_and_benches_without_cells_stay(self):
        os.makedirs(os.path.join(self.root, "flow", "run"))
        labelled = tables.netlist_labels(self.rows, self.values("flow_setup"), self.root)
        self.assertEqual(labelled[0]["netlist"], "schematic")
        labelled = tables.netlist_labels(self.rows, self.values("doubling_error", "layout"), self.root)
        self.assertEqual(labelled[0]["netlist"], "layout")

    def test_mixed_runs_fail(self):
        run_folder(self.root, "doubling", "tt_mode_1", EXTRACTED)
        run_folder(self.root, "doubling", "ff_hot_mode_1", SCHEMATIC)
        with self.assertRaises(ValueError):
            tables.netlist_labels(self.rows, self.values("doubling_error"), self.root)

    def test_missing_bench_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            tables.netlist_labels(self.rows, self.values("doubling_error"), self.root)


if __name__ == "__main__":
    unittest.main()
