import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=4 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=5 ps=12 w=4 l=1
X2 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=4 l=1
X3 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=4 l=1
X4 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=2 l=1
X5 A B VSS sky130_fd_pr__res_high_po w=2 l=10
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.5k pd=4 as=2 ps=6 w=4 l=1
Cw0 A VSS 1.5e-15
.ends cell
"""


def lines_of(text):
    return [line for line in merge.merge(text.splitlines()) if line.startswith("X")]


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_instance(self):
        merged = lines_of(NETLIST)
        first = [line for line in merged if line.startswith("X0 ")]
        self.assertEqual(len(first), 1)
        fields = first[0].split()
        self.assertEqual(fields[1:5], ["A", "G", "VSS", "VSS"])
        values = dict(field.split("=") for field in fields[6:])
        self.assertEqual(values["m"], "3")
        self.assertEqual(values["mult"], "3")
        # X1 has its drain on VSS, so its source area counts as the group's drain area
        self.assertAlmostEqual(float(values["ad"]), (1 + 5 + 1) / 3, places=4)
        self.assertAlmostEqual(float(values["as"]), (2 + 3 + 2) / 3, places=4)
        self.assertAlmostEqual(float(values["pd"]), (4 + 12 + 4) / 3, places=4)
        self.assertAlmostEqual(float(values["ps"]), (6 + 8 + 6) / 3, places=4)

    def test_other_nets_sizes_and_types_stay_apart(self):
        merged = lines_of(NETLIST)
        names = sorted(line.split()[0] for line in merged)
        self.assertEqual(names, ["X0", "X3", "X4", "X5", "X6", "X7"])

    def test_suffixes_are_read(self):
        merged = lines_of(NETLIST)
        pmos = [line for line in merged if line.startswith("X7 ")][0]
        self.assertIn("ad=1500", pmos)

    def test_passive_lines_pass_unchanged(self):
        merged = merge.merge(NETLIST.splitlines())
        self.assertIn("X5 A B VSS sky130_fd_pr__res_high_po w=2 l=10", merged)
        self.assertIn("Cw0 A VSS 1.5e-15", merged)
        self.assertEqual(merged[-1], ".ends cell")

    def test_garbled_netlists_fail(self):
        cases = {
            "continuation": NETLIST.replace("ps=6 w=2 l=1", "ps=6\n+ w=2 l=1"),
            "bad number": NETLIST.replace("ad=3 ", "ad=three "),
            "no ends": NETLIST.replace(".ends cell\n", ""),
            "missing size": NETLIST.replace(" w=4 l=1\nX3", " l=1\nX3"),
            "missing junction": NETLIST.replace("ad=1 pd=4 as=2 ps=6 w=4 l=1\nX3", "ad=1 pd=4 as=2 w=4 l=1\nX3"),
            "short line": NETLIST.replace("X3 B G VSS VSS", "X3 B G"),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(merge.MergeError):
                    merge.merge(text.splitlines())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(merge.main([os.path.join(folder, "none.spice"), os.path.join(folder, "out")]), 2)

    def test_written_file(self):
        with tempfile.TemporaryDirectory() as folder:
            source, target = os.path.join(folder, "in.spice"), os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(NETLIST)
            self.assertEqual(merge.main([source, target]), 0)
            with open(target) as handle:
                self.assertEqual(sum(line.startswith("X") for line in handle), 6)


if __name__ == "__main__":
    unittest.main()
