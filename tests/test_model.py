import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import envelope  # noqa: E402
import figures  # noqa: E402
import fitting  # noqa: E402
import run_model  # noqa: E402

TIME = np.arange(0.0, 6e-6, 0.1e-9)
VENV = 1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * TIME)


def bump(at, height, width=2e-9):
    return np.where(abs(TIME - at) < width, height, 0.0)


class PeakError(unittest.TestCase):
    def test_larger_bump_wins_in_either_order_and_sign(self):
        first = 2 * VENV + bump(4.5e-6, 0.150) + bump(5.5e-6, -0.080)
        second = 2 * VENV + bump(4.5e-6, 0.080) + bump(5.5e-6, -0.150)
        self.assertAlmostEqual(figures.peak_error(first, VENV), 0.150, places=6)
        self.assertAlmostEqual(figures.peak_error(second, VENV), 0.150, places=6)

    def test_error_is_against_twice_the_envelope(self):
        self.assertAlmostEqual(figures.peak_error(2 * VENV, VENV), 0.0, places=9)
        self.assertAlmostEqual(figures.peak_error(2.1 * VENV, VENV), 0.1 * 1.8, places=6)

    def test_unequal_or_bad_vectors_fail(self):
        with self.assertRaises(figures.MeasureError):
            figures.peak_error(VENV[:-1], VENV)
        with self.assertRaises(figures.MeasureError):
            figures.peak_error(np.where(TIME > 5e-6, np.nan, VENV), VENV)
        with self.assertRaises(figures.MeasureError):
            figures.peak_error([], [])


class RmsError(unittest.TestCase):
    def test_known_ratio(self):
        venv = np.ones(1000)
        # 0.1 V of error on a 2 V target is 5%; against VENV it would read 10%
        self.assertAlmostEqual(figures.rms_error_pct(2 * venv + 0.1, venv), 5.0, places=6)
        self.assertAlmostEqual(figures.rms_error_pct(2 * venv - 0.1, venv), 5.0, places=6)

    def test_sine_error(self):
        error = 0.05 * np.sin(2 * math.pi * 3e6 * TIME)
        expected = 100 * 0.05 / math.sqrt(2) / np.sqrt(np.mean((2 * VENV) ** 2))
        self.assertAlmostEqual(figures.rms_error_pct(2 * VENV + error, VENV), expected, delta=0.01 * expected)

    def test_zero_envelope_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.rms_error_pct(np.zeros(10), np.zeros(10))


class LinearShare(unittest.TestCase):
    def test_alternating_current_reads_the_sourced_share(self):
        vout = np.full(1000, 2.0)
        i_la = np.where(np.arange(1000) % 2 == 0, 0.01, -0.01)
        # load 2 V into 50 ohm is 80 mW; 10 mA sourced half the time at 2 V is 10 mW
        self.assertAlmostEqual(figures.linear_share_pct(vout, i_la, 50.0), 12.5, places=6)

    def test_sign_of_current(self):
        vout = np.full(100, 2.0)
        self.assertAlmostEqual(figures.linear_share_pct(vout, np.full(100, 0.008), 50.0), 20.0, places=6)
        self.assertAlmostEqual(figures.linear_share_pct(vout, np.full(100, -0.008), 50.0), 0.0, places=9)

    def test_uses_the_load_at_each_level(self):
        vout = np.concatenate([np.full(50, 1.0), np.full(50, 3.0)])
        i_la = np.concatenate([np.full(50, 0.0), np.full(50, 0.012)])
        # sourced 3 V x 12 mA half the time = 18 mW; load (1 + 9) / 2 / 50 = 100 mW
        self.assertAlmostEqual(figures.linear_share_pct(vout, i_la, 50.0), 18.0, places=6)

    def test_no_load_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.linear_share_pct(np.zeros(10), np.ones(10), 50.0)
        with self.assertRaises(figures.MeasureError):
            figures.linear_share_pct(np.ones(10), np.ones(10), 0.0)


class Papr(unittest.TestCase):
    def test_sine_and_known_peak(self):
        self.assertAlmostEqual(figures.papr_db(np.sin(2 * math.pi * np.arange(1000) / 100)), 3.0103, places=3)
        samples = np.concatenate([np.ones(99), [4.0]])
        self.assertAlmostEqual(figures.papr_db(samples), 10 * math.log10(16 / ((99 + 16) / 100)), places=9)

    def test_bad_envelope_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.papr_db(np.zeros(10))
        with self.assertRaises(figures.MeasureError):
            figures.papr_db([1.0, float("inf")])


class Agreement(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(figures.agreement_pct(0.150, 0.120), 25.0, places=9)
        self.assertAlmostEqual(figures.agreement_pct(0.090, 0.120), 25.0, places=9)
        self.assertAlmostEqual(figures.agreement_pct(0.120, 0.150), 20.0, places=9)

    def test_no_transistor_figure_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.agreement_pct(0.1, 0.0)
        with self.assertRaises(figures.MeasureError):
            figures.agreement_pct(float("nan"), 0.1)


class Speed(unittest.TestCase):
    def test_known_rate_over_two_runs(self):
        speed = run_model.Speed()
        speed.add(5e-6, 200.0)
        speed.add(43e-6, 2.0)
        self.assertAlmostEqual(speed.us_per_cpu_s(), 48.0 / 202.0)

    def test_time_and_cpu_not_swapped(self):
        speed = run_model.Speed()
        speed.add(10e-6, 2.0)
        self.assertAlmostEqual(speed.us_per_cpu_s(), 5.0)

    def test_no_cpu_time_fails(self):
        speed = run_model.Speed()
        speed.add(5e-6, 0.0)
        with self.assertRaises(figures.MeasureError):
            speed.us_per_cpu_s()

    def test_no_run_fails(self):
        with self.assertRaises(figures.MeasureError):
            run_model.Speed().us_per_cpu_s()


class Waveforms(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_and_windows(self):
        path = self.write("time v(vout) v(venv)\n0 2 1\n1e-6 2.2 1\n2e-6 2.4 1.2\n")
        vout, venv = figures.window(figures.load(path), 0.5e-6, 1.5e-6, 0.25e-6, ["v(vout)", "v(venv)"])
        np.testing.assert_allclose(vout, [2.1, 2.15, 2.2, 2.25])
        np.testing.assert_allclose(venv, [1.0, 1.0, 1.0, 1.05])

    def test_missing_garbled_or_short_input_fails(self):
        with self.assertRaises(figures.MeasureError):
            figures.load("/nonexistent/track.dat")
        for text in ["time vout\n0 1\n1e-9 x\n", "time vout\n0 1 2\n1e-9 1 2\n", "time vout\n0 nan\n1e-9 1\n",
                     "time\n", "time vout\n1e-9 1\n0 1\n"]:
            with self.assertRaises(figures.MeasureError, msg=text):
                figures.load(self.write(text))
        waves = figures.load(self.write("time vout\n0 1\n1e-6 1\n"))
        with self.assertRaises(figures.MeasureError):
            figures.window(waves, 0, 2e-6, 1e-7, ["vout"])
        with self.assertRaises(figures.MeasureError):
            figures.window(waves, 0, 1e-6, 1e-7, ["venv"])


class Envelope(unittest.TestCase):
    def test_ofdm_papr_range_and_band(self):
        samples = envelope.shaped(np.abs(envelope.baseband(3e6, 20e-6, 1e-9, 7)), 12.0)
        self.assertAlmostEqual(figures.papr_db(samples), 12.0, places=3)
        volts = envelope.mapped(samples)
        self.assertAlmostEqual(volts.max(), 1.8, places=9)
        self.assertGreaterEqual(volts.min(), 0.25)
        self.assertLess(volts.min(), 0.26)

    def test_baseband_stays_in_its_band(self):
        signal = envelope.baseband(3e6, 20e-6, 1e-9, 7)
        spectrum = np.abs(np.fft.fft(signal)) ** 2
        frequency = np.fft.fftfreq(signal.size, 1e-9)
        self.assertAlmostEqual(spectrum[abs(frequency) > 1.5e6 + 1e5].sum() / spectrum.sum(), 0.0, places=12)
        self.assertGreater(spectrum[abs(frequency) > 1.4e6].sum() / spectrum.sum(), 0.01)

    def test_seed_is_fixed(self):
        first = envelope.ofdm(3e6, 10e-6, 1e-9, 7)
        np.testing.assert_array_equal(first, envelope.ofdm(3e6, 10e-6, 1e-9, 7))
        self.assertGreater(np.max(np.abs(first - envelope.ofdm(3e6, 10e-6, 1e-9, 8))), 0.1)

    def test_sine_matches_the_track_bench(self):
        samples = envelope.sine(1e-9, 1e-6)
        self.assertAlmostEqual(samples[250], 1.8, places=6)
        self.assertAlmostEqual(samples[750], 0.25, places=6)

    def test_unreachable_papr_fails(self):
        with self.assertRaises(figures.MeasureError):
            envelope.shaped(np.ones(100), 12.0)
        with self.assertRaises(figures.MeasureError):
            envelope.baseband(3e6, 10e-6, 1e-6, 7)


class Fits(unittest.TestCase):
    FREQUENCY = np.logspace(5, 8, 61)

    def test_admittance_parameters_come_back(self):
        s = 2j * math.pi * self.FREQUENCY
        known = dict(la_r1=0.03, la_l1=1.0e-6, la_r2=18.0, la_l2=1.8e-6, la_r3=25.0, la_l3=0.4e-6, la_rg=110.0,
                     la_lg=0.3e-6)
        fitted, error = fitting.fit_admittance(self.FREQUENCY, fitting.admittance(s, *known.values()))
        self.assertLess(error, 1e-3)
        for name, value in known.items():
            self.assertAlmostEqual(fitted[name] / value, 1.0, delta=0.02, msg=name)

    def test_source_and_feedforward_come_back(self):
        s = 2j * math.pi * self.FREQUENCY
        measured = 1.98 * fitting.source(s, 31e-9, 45e-9, 480e-9, 460e-9, 1.0e-9)
        fitted, gain, error = fitting.fit_source(self.FREQUENCY, measured)
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(gain, 1.98, delta=0.01)
        delay = fitted["la_tp1"] - fitted["la_tz1"] + fitted["la_tp2"] - fitted["la_tz2"] + fitted["la_delay"]
        self.assertAlmostEqual(delay, 14e-9 - 20e-9 + 1e-9, delta=0.5e-9)
        measured = fitting.feedforward(s, -6.5e-3, 58e-9, 40e-9, 80e-9, 5e-9, 3e-9)
        fitted, error = fitting.fit_feedforward(self.FREQUENCY, measured)
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(fitted["la_ff_g"], -6.5e-3, delta=0.1e-3)
        shape = fitting.feedforward(s, *(fitted[name] for name in ["la_ff_g", "la_ff_tau", "la_ff_tz1", "la_ff_tp1",
                                                                   "la_ff_tz2", "la_ff_tp2"]))
        self.assertLess(np.max(np.abs(shape / measured - 1)), 0.01)

    def test_sensor_gain_and_sign(self):
        current = np.linspace(-30e-3, 50e-3, 41)
        visns = np.clip(1.4 + 50 * current, 0.6, 3.2)
        fitted = fitting.sensor({"ila": current, "vis": visns})
        self.assertAlmostEqual(fitted["rs_gain"], 50.0, places=6)
        self.assertAlmostEqual(fitted["rs_v0"], 1.4, places=6)
        with self.assertRaises(fitting.FitError):
            fitting.sensor({"ila": current, "vis": 1.4 - 50 * current})
        with self.assertRaises(fitting.FitError):
            fitting.sensor({"ila": current})


if __name__ == "__main__":
    unittest.main()
