import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

NAMES = ["time", "v(vout)", "v(venv)", "v(sw1)", "v(sw2)", "v(vddh_src)", "v(vddl_src)", "i(vddh)",
         "i(vddl)", "i(vla)", "i(vl1)", "i(vl2)", "v(xdut.c1)", "v(xdut.c2)"]


def square(time, frequency, duty, high, delay=0.0):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, high, 0.0)


def run(**overrides):
    """A 0 to 6 us record on an uneven grid, as ngspice writes it, with known answers."""
    time = np.concatenate([[0.0], np.cumsum(np.tile([0.07e-9, 0.13e-9], 30010))])
    envelope = 1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * time)
    waves = {
        "time": time,
        "v(venv)": envelope,
        "v(vout)": 2 * envelope,
        "v(sw1)": square(time, 5e6, 0.4, 5.0),
        "v(sw2)": square(time, 5e6, 0.4, 5.0, delay=100e-9),
        "v(vddh_src)": np.full_like(time, 5.0),
        "v(vddl_src)": np.full_like(time, 1.8),
        "i(vddh)": np.full_like(time, -0.030),
        "i(vddl)": np.full_like(time, -0.001),
        "i(vla)": np.full_like(time, 0.002),
        "i(vl1)": 0.05 + 0.02 * np.sin(2 * math.pi * 7e6 * time),
        "i(vl2)": np.zeros_like(time),
        "v(xdut.c1)": square(time, 5e6, 0.7, 1.8),
        "v(xdut.c2)": square(time, 5e6, 0.7, 1.8, delay=100e-9),
    }
    waves.update({name: value(time) if callable(value) else value for name, value in overrides.items()})
    return waves


def long_run():
    """The record of run() repeated out to 12 us, as the dcstep and ramp decks write it."""
    base = run()
    time = np.concatenate([[0.0], np.cumsum(np.tile([0.07e-9, 0.13e-9], 60050))])
    waves = {name: np.interp(time, base["time"], values, period=6e-6) for name, values in base.items()}
    waves["time"] = time
    return waves


def write(waves, path, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.stack([waves[name] for name in names], axis=1))


class Track(unittest.TestCase):
    def test_known_error_is_read_with_its_sign_in_either_order(self):
        bump_up = lambda t: 2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * t)) + np.where(
            abs(t - 3.5e-6) < 2e-9, 0.150, 0.0) + np.where(abs(t - 4.5e-6) < 2e-9, -0.080, 0.0)
        bump_down = lambda t: 2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * t)) + np.where(
            abs(t - 3.5e-6) < 2e-9, 0.080, 0.0) + np.where(abs(t - 4.5e-6) < 2e-9, -0.150, 0.0)
        self.assertAlmostEqual(measure.track_figures(run(**{"v(vout)": bump_up}))["error_peak_mv"], 150, delta=3)
        self.assertAlmostEqual(measure.track_figures(run(**{"v(vout)": bump_down}))["error_peak_mv"], 150, delta=3)

    def test_gain_error_is_not_halved(self):
        low_gain = lambda t: 1.9 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * t))
        # the peak of 0.1 x 1.8 V is 180 mV; a halved or doubled gain reading misses it
        self.assertAlmostEqual(measure.track_figures(run(**{"v(vout)": low_gain}))["error_peak_mv"], 180, delta=2)

    def test_efficiency(self):
        figures = measure.track_figures(run())
        load = np.mean((2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * np.arange(*measure.WINDOW, 1e-10)))) ** 2) / 50
        self.assertAlmostEqual(figures["load_mw"], 1e3 * load, delta=0.5)
        self.assertAlmostEqual(figures["efficiency_pct"], 100 * load / (0.150 + 0.0018), delta=0.3)

    def test_switching_frequency_counts_both_phases(self):
        self.assertAlmostEqual(measure.track_figures(run())["fsw_mhz"], 10.0, delta=0.6)

    def test_ripple_is_what_the_envelope_harmonics_leave(self):
        ripple = lambda t: 2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * t)) + 0.030 * np.sin(2 * math.pi * 9e6 * t)
        figures = measure.track_figures(run(**{"v(vout)": ripple}))
        self.assertAlmostEqual(figures["ripple_mv"], 30, delta=1.5)
        self.assertAlmostEqual(figures["error_peak_mv"], 30, delta=1.5)

    def test_lag_is_the_error_fundamental(self):
        lagging = lambda t: 2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * (t - 15e-9))) + 0.010
        figures = measure.track_figures(run(**{"v(vout)": lagging}))
        # 1.55 V x 2 pi x 1 MHz x 15 ns, and the 10 mV offset apart from it
        self.assertAlmostEqual(figures["lag_mv"], 146, delta=2)
        self.assertAlmostEqual(figures["offset_mv"], 10, delta=0.5)
        self.assertAlmostEqual(figures["envelope_error_mv"], 156, delta=2)
        self.assertAlmostEqual(figures["ripple_mv"], 0, delta=1)
        self.assertAlmostEqual(figures["harmonics_mv"], 0, delta=0.5)

    def test_harmonics_apart_from_the_lag(self):
        bent = lambda t: 2 * (1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * t)) + 0.020 * np.sin(
            2 * math.pi * 1e6 * t) + 0.040 * np.cos(2 * math.pi * 3e6 * t)
        figures = measure.track_figures(run(**{"v(vout)": bent}))
        self.assertAlmostEqual(figures["lag_mv"], 20, delta=0.5)
        self.assertAlmostEqual(figures["harmonics_mv"], 40, delta=0.5)

    def test_phase_gap_and_negative_current_in_either_phase(self):
        high = lambda t: 0.06 + 0.02 * np.sin(2 * math.pi * 7e6 * t)
        low = lambda t: -0.016 - 0.01 * np.sin(2 * math.pi * 7e6 * t)
        for first, second in ((high, low), (low, high)):
            figures = measure.track_figures(run(**{"i(vl1)": first, "i(vl2)": second}))
            self.assertAlmostEqual(figures["phase_gap_peak_ma"], 106, delta=1)
            self.assertAlmostEqual(figures["phase_min_ma"], -26, delta=0.5)

    def test_still_phases_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.track_figures(run(**{"i(vl1)": lambda t: np.full_like(t, 0.05)}))

    def test_la_peak_takes_the_larger_side(self):
        sinking = lambda t: 0.040 * np.sin(2 * math.pi * 1e6 * t) - 0.020
        sourcing = lambda t: 0.040 * np.sin(2 * math.pi * 1e6 * t) + 0.020
        self.assertAlmostEqual(measure.track_figures(run(**{"i(vla)": sinking}))["la_peak_ma"], 60, delta=0.5)
        self.assertAlmostEqual(measure.track_figures(run(**{"i(vla)": sourcing}))["la_peak_ma"], 60, delta=0.5)

    def test_returned_ripple_has_a_sign(self):
        phase = lambda t: 0.1 + 0.05 * np.sin(2 * math.pi * 7e6 * t)
        opposed = lambda t: -0.03 * np.sin(2 * math.pi * 7e6 * t)
        aiding = lambda t: 0.03 * np.sin(2 * math.pi * 7e6 * t)
        figures = measure.track_figures(run(**{"i(vl1)": phase, "i(vla)": opposed}))
        self.assertAlmostEqual(figures["ripple_returned_pct"], 60, delta=1)
        figures = measure.track_figures(run(**{"i(vl1)": phase, "i(vla)": aiding}))
        self.assertAlmostEqual(figures["ripple_returned_pct"], -60, delta=1)


class Quiescent(unittest.TestCase):
    def test_supply_currents_add(self):
        figures = measure.quiescent_figures(run())
        self.assertAlmostEqual(figures["iq_ma"], 31.0, delta=0.01)
        self.assertAlmostEqual(figures["la_mean_ma"], 2.0, delta=0.01)

    def test_sinking_mean_stays_negative(self):
        figures = measure.quiescent_figures(run(**{"i(vla)": lambda t: np.full_like(t, -0.0015)}))
        self.assertAlmostEqual(figures["la_mean_ma"], -1.5, delta=0.01)


class Overlap(unittest.TestCase):
    def test_duties_and_overlap(self):
        figures = measure.overlap_figures(run())
        self.assertAlmostEqual(figures["duty1_pct"], 70, delta=0.5)
        self.assertAlmostEqual(figures["duty2_pct"], 70, delta=0.5)
        # each 200 ns period: c2 lags by 100 ns, both high for 2 x 40 ns
        self.assertAlmostEqual(figures["both_on_pct"], 40, delta=0.5)

    def test_unequal_duties_stay_with_their_phase(self):
        short = lambda t: square(t, 5e6, 0.3, 1.8)
        figures = measure.overlap_figures(run(**{"v(xdut.c1)": short}))
        self.assertAlmostEqual(figures["duty1_pct"], 30, delta=0.5)
        self.assertAlmostEqual(figures["duty2_pct"], 70, delta=0.5)
        figures = measure.overlap_figures(run(**{"v(xdut.c2)": short}))
        self.assertAlmostEqual(figures["duty1_pct"], 70, delta=0.5)
        self.assertAlmostEqual(figures["duty2_pct"], 30, delta=0.5)


class DCStep(unittest.TestCase):
    def record(self, runaway_step):
        waves = long_run()
        time = waves["time"]
        start = 3.0e-6 + 1.5e-6 * runaway_step
        runaway = (time > start) & (time < start + 1.5e-6)
        waves["i(vl2)"] = np.where(runaway, -0.3 * (time - start) / 1.5e-6, 0.02)
        waves["v(sw2)"] = np.where(runaway, 0.0, waves["v(sw2)"])
        return waves

    def test_runaway_step_is_found_wherever_it_is(self):
        for step in (1, 4):
            figures = measure.dcstep_figures(self.record(step))
            self.assertAlmostEqual(figures["phase_peak_ma"], 300, delta=2)
            self.assertAlmostEqual(figures["fsw_min_mhz"], 5.0, delta=1.1)
            self.assertAlmostEqual(figures[f"step{step}_phase_peak_ma"], 300, delta=2)
            self.assertAlmostEqual(figures[f"step{5 - step}_fsw_mhz"], 10.0, delta=1.1)


class Ramp(unittest.TestCase):
    def test_peaks_in_either_phase_and_sign(self):
        base = long_run()
        time = base["time"]
        spike = np.where(abs(time - 7e-6) < 5e-9, 1.0, 0.0)
        for first, second in ((0.25, -0.1), (0.1, -0.25)):
            waves = dict(base, **{"i(vl1)": first * spike, "i(vl2)": second * spike, "i(vla)": -0.08 * spike})
            figures = measure.ramp_figures(waves)
            self.assertAlmostEqual(figures["phase_peak_ma"], 250, delta=1)
            self.assertAlmostEqual(figures["la_peak_ma"], 80, delta=1)


class Edges(unittest.TestCase):
    def test_ringing_is_one_edge(self):
        values = np.array([0, 0, 5, 2.4, 5, 2.4, 5, 0, 0, 5], dtype=float)
        self.assertEqual(measure.rising_edges(values, 1.5, 3.5), 2)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_written_and_read_back(self):
        write(run(), os.path.join(self.folder, "overlap.dat"))
        self.assertEqual(measure.main(["overlap", "--dir", self.folder]), 0)

    def test_missing_file_fails(self):
        self.assertEqual(measure.main(["track", "--dir", self.folder]), 2)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "track.dat")
        write(run(), path)
        with open(path, "a") as handle:
            handle.write("1e-5 nonsense\n")
        self.assertEqual(measure.main(["track", "--dir", self.folder]), 2)

    def test_missing_vector_fails(self):
        write(run(), os.path.join(self.folder, "track.dat"), names=NAMES[:-3])
        self.assertEqual(measure.main(["track", "--dir", self.folder]), 2)

    def test_short_run_fails(self):
        waves = run()
        keep = waves["time"] < 4e-6
        write({name: values[keep] for name, values in waves.items()}, os.path.join(self.folder, "quiescent.dat"))
        self.assertEqual(measure.main(["quiescent", "--dir", self.folder]), 2)

    def test_no_folder_fails(self):
        os.environ.pop("SIGNOFF_DIR", None)
        self.assertEqual(measure.main(["track", "--dir", ""]), 2)


if __name__ == "__main__":
    unittest.main()
