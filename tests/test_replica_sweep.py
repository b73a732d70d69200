import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import replica_sweep  # noqa: E402

SWEEP_MA = np.arange(-30.0, 101.0, 5.0)


def write(path, curves, names=("i-sweep", "ila", "vnominal", "err")):
    """A sweep file as ngspice writes it: the swept source, then the vectors, one level after the other."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for vout, (current_ma, error) in curves.items():
            for current, value in zip(current_ma, error):
                row = (current * 1e-3, current * 1e-3 + 2e-5, vout, value)
                handle.write(" ".join(f"{number:.9e}" for number in row[:len(names)]) + "\n")


def line(slope, offset, low_error=0.0):
    """An error that rises with current, and a large one at zero current, which must be left out."""
    error = offset + slope * SWEEP_MA
    error[SWEEP_MA == 0] = 500.0
    error[SWEEP_MA == -30] = low_error
    return SWEEP_MA.copy(), error


class Figures(unittest.TestCase):
    def test_known_answer(self):
        curves = {0.5: line(0.01, 0.5, low_error=-40.0), 3.6: line(-0.02, -0.5, low_error=-10.0)}
        figures = replica_sweep.sweep_figures(curves)
        self.assertAlmostEqual(figures["source_error_max_pct"], 1.5, delta=1e-9)
        self.assertAlmostEqual(figures["source_error_min_pct"], -2.5, delta=1e-9)
        self.assertAlmostEqual(figures["sink_error_min_pct"], -40.0, delta=1e-9)
        self.assertAlmostEqual(figures["sink_error_max_pct"], 0.45, delta=1e-9)

    def test_worst_in_either_curve(self):
        first = {0.5: line(0.01, 0.5, low_error=-40.0), 3.6: line(-0.02, -0.5, low_error=-10.0)}
        second = {0.5: line(-0.02, -0.5, low_error=-10.0), 3.6: line(0.01, 0.5, low_error=-40.0)}
        self.assertEqual(replica_sweep.sweep_figures(first), replica_sweep.sweep_figures(second))

    def test_zero_current_left_out(self):
        current, error = replica_sweep.usable(*line(0.0, 0.0))
        self.assertNotIn(0.0, current)
        self.assertLess(max(error), 1.0)

    def test_one_side_missing_fails(self):
        current, error = line(0.01, 0.5)
        with self.assertRaisesRegex(replica_sweep.SweepError, "sinks"):
            replica_sweep.sweep_figures({0.5: (current[current > 0], error[current > 0])})


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "replica_sweep.dat")

    def test_levels_and_units(self):
        write(self.path, {0.5: line(0.01, 0.5), 3.6: line(-0.02, -0.5)})
        curves = replica_sweep.load(self.path)
        self.assertEqual(sorted(curves), [0.5, 3.6])
        current, error = curves[3.6]
        self.assertAlmostEqual(current[-1], 100.02, delta=1e-6)
        self.assertAlmostEqual(error[-1], -2.5, delta=1e-6)

    def test_main_prints_figures(self):
        write(self.path, {0.5: line(0.01, 0.5, low_error=-40.0), 3.6: line(-0.02, -0.5)})
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(replica_sweep.main(["--dir", self.folder.name]), 0)
        lines = dict(text.split(" = ") for text in output.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["sink_error_min_pct"]), -40.0, delta=1e-4)
        self.assertAlmostEqual(float(lines["source_error_max_pct"]), 1.5, delta=1e-4)

    def test_missing_file_fails(self):
        self.assertEqual(replica_sweep.main(["--dir", self.folder.name]), 2)

    def test_missing_column_fails(self):
        write(self.path, {0.5: line(0.01, 0.5)}, names=("i-sweep", "ila", "vnominal"))
        with self.assertRaisesRegex(replica_sweep.SweepError, "no column err"):
            replica_sweep.load(self.path)

    def test_garbled_line_fails(self):
        write(self.path, {0.5: line(0.01, 0.5)})
        with open(self.path, "a") as handle:
            handle.write("1e-1 1e-1 0.5\n")
        with self.assertRaises(replica_sweep.SweepError):
            replica_sweep.load(self.path)

    def test_not_a_number_fails(self):
        current, error = line(0.01, 0.5)
        error[3] = float("nan")
        write(self.path, {0.5: (current, error)})
        with self.assertRaisesRegex(replica_sweep.SweepError, "not finite"):
            replica_sweep.load(self.path)

    def test_unsorted_current_fails(self):
        current, error = line(0.01, 0.5)
        write(self.path, {0.5: (current[::-1], error)})
        with self.assertRaisesRegex(replica_sweep.SweepError, "does not rise"):
            replica_sweep.load(self.path)


if __name__ == "__main__":
    unittest.main()
