import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

FREQUENCY = np.logspace(0, 9.3, 373)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def write(path, vectors, frequency=FREQUENCY):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for values in vectors.values():
        columns += [np.real(values), np.imag(values)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.stack(columns, axis=1):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Margin(unittest.TestCase):
    def test_two_pole_known_answer(self):
        # second pole at the gain-bandwidth: crossing at 0.786 GBW, 51.8 degrees of margin
        result, crossing, reason = loop.margin(FREQUENCY, two_pole(1e4, 1e3, 1e7))
        self.assertEqual(reason, "")
        self.assertAlmostEqual(result, 51.83, delta=0.3)
        self.assertAlmostEqual(crossing / 1e6, 7.86, delta=0.1)

    def test_single_pole_near_ninety(self):
        result, crossing, _ = loop.margin(FREQUENCY, two_pole(1e3, 1e4, 1e12))
        self.assertAlmostEqual(result, 90.06, delta=0.3)
        self.assertAlmostEqual(crossing / 1e6, 10.0, delta=0.1)

    def test_resonance_past_the_first_crossing(self):
        # a Q of 2.3 at 100 MHz lifts the gain above unity again after the first crossing near 52 MHz
        s = 2j * math.pi * FREQUENCY
        w0 = 2 * math.pi * 1e8
        peaked = two_pole(4e4, 1e3, 1e12) * w0**2 / (s**2 + s * w0 / 2.3 + w0**2)
        result, crossing, reason = loop.margin(FREQUENCY, peaked)
        self.assertEqual(reason, "")
        self.assertAlmostEqual(result, 16.0, delta=1.0)
        self.assertAlmostEqual(crossing / 1e6, 93.9, delta=1.0)

    def test_inverted_loop_gives_no_margin(self):
        result, _, reason = loop.margin(FREQUENCY, -two_pole(1e4, 1e3, 1e7))
        self.assertEqual(result, 0.0)
        self.assertIn("not a negative-feedback loop", reason)

    def test_unstable_loop_gives_no_margin(self):
        # a third pole at the crossing pushes the phase past -180 degrees
        s = 2j * math.pi * FREQUENCY
        unstable = two_pole(1e4, 1e3, 3e6) / (1 + s / (2 * math.pi * 3e6))
        result, _, reason = loop.margin(FREQUENCY, unstable)
        self.assertEqual(result, 0.0)
        self.assertIn("outside 0 to 180", reason)

    def test_loop_below_unity(self):
        result, _, reason = loop.margin(FREQUENCY, two_pole(0.5, 1e3, 1e7))
        self.assertEqual(result, 0.0)
        self.assertIn("below unity", reason)


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "pm.dat")

    def tearDown(self):
        self.folder.cleanup()

    def pm_vectors(self, **overrides):
        s = 2j * math.pi * FREQUENCY
        vectors = {
            "ta": two_pole(1e4, 1e3, 1e7),
            "tb": two_pole(1e4, 1e3, 3e7),
            "zo": 5.0 * (1 + s / (2 * math.pi * 4e6)) / (1 + s / (2 * math.pi * 4e8)),
            # 1% low at 1 MHz and above, through a doublet near 0.5 MHz
            "div": 0.5 * (1 + s / (2 * math.pi * 0.5e6)) / (1 + s / (2 * math.pi * 0.5e6 / 0.99)),
        }
        vectors.update(overrides)
        return vectors

    def test_pm_known_answers(self):
        write(self.path, self.pm_vectors())
        figures, reasons = loop.pm_figures(loop.load(self.path))
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(figures["pm_deg"], 51.83, delta=0.3)
        self.assertGreater(figures["pm_noload_deg"], 70)
        self.assertAlmostEqual(figures["gain_1mhz"], 10.0, delta=0.2)
        # 5 ohm times |1 + j2| at 8 MHz
        self.assertAlmostEqual(figures["zout_8mhz_ohm"], 5 * math.sqrt(5), delta=0.1)
        self.assertAlmostEqual(figures["div_gain_err_pct"], 1.0, delta=0.05)
        self.assertGreater(figures["div_phase_deg"], 0.1)
        self.assertLess(figures["div_phase_deg"], 1.0)

    def test_pm_noload_takes_the_lowest_of_several_currents_in_both_orders(self):
        weak, strong = two_pole(1e4, 1e3, 1e7), two_pole(1e4, 1e3, 1e8)
        for first, second in ((weak, strong), (strong, weak)):
            vectors = self.pm_vectors()
            del vectors["tb"]
            vectors.update({"tb1": first, "tb2": second, "tb3": strong})
            write(self.path, vectors)
            figures, reasons = loop.pm_figures(loop.load(self.path))
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["pm_noload_deg"], 51.83, delta=0.3)
            self.assertAlmostEqual(figures["ugf_noload_mhz"], 7.86, delta=0.1)

    def test_pm_inverted_loaded_loop_fails_its_row(self):
        write(self.path, self.pm_vectors(ta=-two_pole(1e4, 1e3, 1e7)))
        figures, reasons = loop.pm_figures(loop.load(self.path))
        self.assertEqual(figures["pm_deg"], 0.0)
        self.assertEqual(len(reasons), 1)

    def test_replica_pm_takes_the_lower_margin_in_both_orders(self):
        weak, strong = two_pole(1e4, 1e3, 1e7), two_pole(1e4, 1e3, 1e8)
        for first, second in ((weak, strong), (strong, weak)):
            write(self.path, {"tp": first, "tn": second})
            figures, reasons = loop.replica_pm_figures(loop.load(self.path))
            self.assertEqual(reasons, [])
            self.assertAlmostEqual(figures["pm_deg"], 51.83, delta=0.3)

    def test_main_prints_figures(self):
        write(os.path.join(self.folder.name, "replica_pm.dat"),
              {"tp": two_pole(1e4, 1e3, 1e7), "tn": two_pole(1e4, 1e3, 1e8)})
        self.assertEqual(loop.main(["replica_pm", "--dir", self.folder.name]), 0)

    def test_missing_file_fails(self):
        self.assertEqual(loop.main(["pm", "--dir", self.folder.name]), 2)

    def test_missing_vector_fails(self):
        vectors = self.pm_vectors()
        del vectors["zo"]
        write(self.path, vectors)
        self.assertEqual(loop.main(["pm", "--dir", self.folder.name]), 2)

    def test_garbled_files_fail(self):
        cases = {
            "odd columns": "frequency ta ta tb\n1e3 1 0 1\n1e4 1 0 1\n",
            "text in a row": "frequency ta ta\n1e3 1 0\n1e4 x 0\n",
            "nan": "frequency ta ta\n1e3 1 0\n1e4 nan 0\n",
            "falling frequency": "frequency ta ta\n1e4 1 0\n1e3 1 0\n",
            "split vector": "frequency ta tb\n1e3 1 0\n1e4 1 0\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with open(self.path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(loop.LoopError):
                    loop.load(self.path)


if __name__ == "__main__":
    unittest.main()
