import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import coupling  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "coupling.py")

EXTRACTED = """* tonsi_core, extracted
.subckt tonsi_core inputa inputb inputp gatea vdd vss
X0 draina gatea vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=4
C0 gatea inputa 0.02f
Cw1 inputa gatea 10e-18
C2 gateb inputb 0.5f
C3 gatea vss 13.9f
C4 inputp
+ gatep 3a
C5 gatea gaf 0.1f
.ends
"""

SCHEMATIC = """.subckt tonsi_core inputa inputb inputp gaf vdd vss
xmemorya draina gatea vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4   ; comment
xgatefasta inputa gaf gatea vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2
xmemoryb drainb gateb vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=4
xmemoryp drainp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=72 l=2 nf=8
.ends
"""


class KnownAnswers(unittest.TestCase):
    def test_both_orders_are_summed(self):
        found = coupling.capacitors(EXTRACTED)
        self.assertAlmostEqual(coupling.gate_to_s_side(found, "gatea", coupling.S_SIDE), 30e-18, delta=1e-21)

    def test_continuation_and_attofarads(self):
        found = coupling.capacitors(EXTRACTED)
        self.assertAlmostEqual(coupling.gate_to_s_side(found, "gatep", coupling.S_SIDE), 3e-18, delta=1e-22)

    def test_drive_lines_and_ground_are_not_s_side(self):
        found = coupling.capacitors(EXTRACTED)
        self.assertAlmostEqual(coupling.gate_to_s_side(found, "gateb", coupling.S_SIDE), 0.5e-15, delta=1e-21)

    def test_error_of_ten_attofarads(self):
        # 10 aF, 1 V, 0.3 mS over 1 pF: 3 nA
        self.assertAlmostEqual(coupling.coupling_na(10e-18, 0.3e-3, 1e-12), 3.0, places=9)
        self.assertAlmostEqual(coupling.coupling_na(10e-18, 0.3e-3, 0.5e-12, swing=0.5), 3.0, places=9)
        self.assertAlmostEqual(coupling.coupling_na(20e-18, 0.3e-3, 1e-12), 6.0, places=9)

    def test_memories_are_found_by_their_gate(self):
        found = coupling.memories(SCHEMATIC)
        self.assertEqual(found["a"][0], "xmemorya")
        self.assertEqual(found["p"][-3:], ["w=72", "l=2", "nf=8"])

    def test_operating_values(self):
        gm, cg = coupling.operating_values("noise\nOPERATING gm = 3.6e-04\nOPERATING cg = 8.0E-13\n")
        self.assertAlmostEqual(gm, 3.6e-4)
        self.assertAlmostEqual(cg, 8.0e-13)

    def test_numbers(self):
        self.assertAlmostEqual(coupling.number("3.5297e-16"), 3.5297e-16)
        self.assertAlmostEqual(coupling.number("0.35f"), 0.35e-15)
        self.assertAlmostEqual(coupling.number("2meg"), 2e6)


class Failures(unittest.TestCase):
    def test_gate_missing_from_extraction(self):
        found = coupling.capacitors(EXTRACTED.replace("gatea", "gate_a"))
        with self.assertRaises(coupling.CouplingError):
            coupling.gate_to_s_side(found, "gatea", coupling.S_SIDE)

    def test_no_subcircuit(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.capacitors("C0 gatea inputa 1f\n")

    def test_unterminated_subcircuit(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.capacitors(EXTRACTED.replace(".ends", ""))

    def test_garbled_value(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.capacitors(EXTRACTED.replace("0.02f", "0.0x2f"))

    def test_no_capacitors(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.capacitors(".subckt tonsi_core a b\nX0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")

    def test_two_memories_on_one_gate(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.memories(SCHEMATIC.replace("drainb gateb", "drainb gatea"))

    def test_operating_point_without_cg(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.operating_values("OPERATING gm = 3.6e-04\nOPERATING cg =\n")

    def test_non_positive_gate(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.coupling_na(10e-18, 0.3e-3, 0.0)

    def test_script_without_signoff_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("coupling_na", done.stdout)

    def test_script_with_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                               SIGNOFF_HEADER=os.path.join(folder, "header.spice"), SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
            done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment,
                                  cwd=os.path.join(os.path.dirname(__file__), ".."))
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("coupling_na", done.stdout)


if __name__ == "__main__":
    unittest.main()
