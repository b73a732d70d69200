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

    def test_right_half_plane_pair_below_the_crossover(self):
        # zero at 16 kHz, right-half-plane pair at 235 kHz (Q 20), pole at 100 MHz: the phase
        # rises by 180 degrees through the pair, and on a dense grid T crosses unity at 40.05 MHz,
        # 68.13 degrees from -180
        s = 2j * math.pi * FREQUENCY
        wr = 2 * math.pi * 235e3
        loop_gain = (12.5 * (1 + s / (2 * math.pi * 16e3)) * wr**2 / (s**2 - s * wr / 20 + wr**2)
                     / (1 + s / (2 * math.pi * 1e8)))
        result, crossing, reason = loop.margin(FREQUENCY, loop_gain)
        self.assertEqual(reason, "")
        self.assertAlmostEqual(crossing / 1e6, 40.05, delta=0.5)
        self.assertAlmostEqual(result, 68.13, delta=0.5)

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

    def peaked(self, gain, quality):
        # single pole crossing at gain x 1 kHz, resonance at 100 MHz
        s = 2j * math.pi * FREQUENCY
        w0 = 2 * math.pi * 1e8
        return two_pole(gain, 1e3, 1e12) * w0**2 / (s**2 + s * w0 / quality + w0**2)

    def test_pm_sink_reads_the_second_crossing(self):
        write(self.path, {"ta": self.peaked(4e4, 2.3)})
        figures, reasons = loop.pm_sink_figures(loop.load(self.path))
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(figures["pm_deg"], 16.0, delta=1.0)
        self.assertAlmostEqual(figures["ugf_mhz"], 93.9, delta=1.0)
        # 1.023 near 88 MHz on a dense grid
        self.assertAlmostEqual(figures["resonance_gain"], 1.023, delta=0.01)

    def test_pm_sink_resonance_below_unity(self):
        # crossing at 10 MHz with 89 degrees; a Q of 5 on 0.1 at 100 MHz peaks at 0.51 near 98 MHz
        write(self.path, {"ta": self.peaked(1e4, 5)})
        figures, reasons = loop.pm_sink_figures(loop.load(self.path))
        self.assertEqual(reasons, [])
        self.assertAlmostEqual(figures["resonance_gain"], 0.51, delta=0.02)
        self.assertAlmostEqual(figures["ugf_mhz"], 10.1, delta=0.5)
        self.assertAlmostEqual(figures["pm_deg"], 88.8, delta=0.5)

    def test_pm_sink_monotonic_loop_has_no_resonance_figure(self):
        write(self.path, {"ta": self.peaked(4e4, 1.2)})
        figures, reasons = loop.pm_sink_figures(loop.load(self.path))
        self.assertEqual(reasons, [])
        self.assertNotIn("resonance_gain", figures)

    def test_pm_sink_without_crossing_has_no_resonance_figure(self):
        write(self.path, {"ta": two_pole(0.5, 1e3, 1e7)})
        figures, reasons = loop.pm_sink_figures(loop.load(self.path))
        self.assertEqual(figures["pm_deg"], 0.0)
        self.assertNotIn("resonance_gain", figures)
        self.assertEqual(len(reasons), 1)

    def test_pm_sink_missing_vector_fails(self):
        write(os.path.join(self.folder.name, "pm_sink.dat"), {"tb": two_pole(1e4, 1e3, 1e7)})
        self.assertEqual(loop.main(["pm_sink", "--dir", self.folder.name]), 2)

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
