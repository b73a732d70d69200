import math
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
import figures  # noqa: E402
import fitting  # noqa: E402
import run_model  # noqa: E402

# sweep of model/decks/la_ac.sp, 20 points a decade from 100 kHz to 200 MHz
FREQUENCY = np.logspace(5, math.log10(2e8), 67)
S = 2j * math.pi * FREQUENCY

ADMITTANCE = dict(la_r1=0.03, la_l1=1.0e-6, la_r2=18.0, la_l2=1.8e-6, la_r3=25.0, la_l3=0.4e-6, la_rg=110.0,
                  la_lg=0.3e-6)
SOURCE = dict(la_tz1=31e-9, la_tp1=45e-9, la_tz2=480e-9, la_tp2=460e-9, la_delay=1.0e-9)
GAIN_AC = 1.98
FEEDFORWARD = dict(la_ff_g=-6.5e-3, la_ff_tau=58e-9, la_ff_tz1=40e-9, la_ff_tp1=80e-9, la_ff_tz2=5e-9, la_ff_tp2=3e-9)
SENSOR = dict(rs_tz=4e-9, rs_w0=2 * math.pi * 15e6, rs_zeta=0.6, rs_delay=3e-9)
SENSOR_GAIN = 50.0


def load_admittance(s):
    """200 pF and 50 ohm behind 1 F, as in model/decks/la_ac.sp."""
    return s * 200e-12 + 1 / (50 + 1 / (s * 1.0))


def amplifier_runs(feedforward_sign=1.0, current_sign=1.0, gain_dc=2.01, offset_dc=-0.03):
    """The vectors of la_ac.dat and la_dc.dat for a known amplifier into the deck's load.

    The amplifier is a source V_S behind Z with a Norton current I_F per volt of RFF1, and the
    meter current is what it sources, so V_S = V + I Z and I_F = I + V/Z.
    """
    ya = fitting.admittance(S, *ADMITTANCE.values())
    yl = load_admittance(S)
    source = GAIN_AC * fitting.source(S, *SOURCE.values())
    norton = feedforward_sign * fitting.feedforward(S, *FEEDFORWARD.values())
    v1 = source * ya / (ya + yl)
    v2 = -1 / (ya + yl)
    v3 = norton / (ya + yl)
    currents = [v1 * yl, -v2 * ya, v3 * yl]
    sensor = SENSOR_GAIN * fitting.sensor_shape(S, *SENSOR.values()) * currents[1]
    ac = {"frequency": FREQUENCY}
    for k, (voltage, current) in enumerate(zip([v1, v2, v3], currents), 1):
        ac[f"vr{k}"], ac[f"vi{k}"] = voltage.real, voltage.imag
        ac[f"ir{k}"], ac[f"ii{k}"] = current_sign * current.real, current_sign * current.imag
    ac["hr2"], ac["hi2"] = sensor.real, sensor.imag
    venv = np.linspace(0.25, 1.8, 11)
    dc = {"v-sweep": venv, "vo": gain_dc * venv + offset_dc}
    return ac, dc


class Amplifier(unittest.TestCase):
    def test_known_amplifier_comes_back(self):
        p = fitting.amplifier(*amplifier_runs())
        for name, value in ADMITTANCE.items():
            self.assertAlmostEqual(p[name] / value, 1.0, delta=0.03, msg=name)
        self.assertAlmostEqual(p["la_gain"], GAIN_AC, delta=0.005)
        self.assertAlmostEqual(p["la_ff_g"], FEEDFORWARD["la_ff_g"], delta=0.1e-3)
        self.assertLess(p["la_fit_error"], 1e-3)

        # lead-lag pairs trade against each other, so their transfers are compared
        inside = FREQUENCY <= 30e6
        shape = fitting.source(S, *(p[name] for name in SOURCE))
        expected = fitting.source(S, *SOURCE.values())
        self.assertLess(np.max(np.abs(shape[inside] / expected[inside] - 1)), 0.01)
        inside &= FREQUENCY >= 1e6
        shape = fitting.feedforward(S, *(p[name] for name in FEEDFORWARD))
        expected = fitting.feedforward(S, *FEEDFORWARD.values())
        self.assertLess(np.max(np.abs(shape[inside] / expected[inside] - 1)), 0.01)

    def test_offset_makes_the_dc_gain_exact_in_the_middle(self):
        p = fitting.amplifier(*amplifier_runs(gain_dc=2.01, offset_dc=-0.03))
        self.assertAlmostEqual(p["la_gain_dc"], 2.01, places=9)
        middle = (0.25 + 1.8) / 2
        self.assertAlmostEqual(p["la_gain"] * middle + p["la_offset"], 2.01 * middle - 0.03, places=9)
        self.assertAlmostEqual(p["la_offset"], -0.03 + (2.01 - p["la_gain"]) * middle, places=9)

    def test_feedforward_sign_follows_the_run(self):
        self.assertLess(fitting.amplifier(*amplifier_runs())["la_ff_g"], 0)
        with np.errstate(all="ignore"):
            p = fitting.amplifier(*amplifier_runs(feedforward_sign=-1.0))
        self.assertAlmostEqual(p["la_ff_g"], 6.5e-3, delta=0.1e-3)

    def test_reversed_meter_fails(self):
        with self.assertRaises(fitting.FitError), np.errstate(all="ignore"):
            fitting.amplifier(*amplifier_runs(current_sign=-1.0))

    def test_missing_vector_fails(self):
        ac, dc = amplifier_runs()
        del ac["ii2"]
        with self.assertRaises(fitting.FitError):
            fitting.amplifier(ac, dc)
        ac, dc = amplifier_runs()
        with self.assertRaises(fitting.FitError):
            fitting.amplifier(ac, {"v-sweep": dc["v-sweep"]})


class SensorShape(unittest.TestCase):
    def test_known_shape_comes_back(self):
        shape, error = fitting.fit_sensor_shape(FREQUENCY, 0.05 * fitting.sensor_shape(S, *SENSOR.values()))
        self.assertLess(error, 1e-3)
        for name, value in SENSOR.items():
            self.assertAlmostEqual(shape[name] / value, 1.0, delta=0.02, msg=name)

    def test_zero_in_the_right_half_plane_keeps_its_sign(self):
        known = dict(SENSOR, rs_tz=-4e-9)
        shape, error = fitting.fit_sensor_shape(FREQUENCY, fitting.sensor_shape(S, *known.values()))
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(shape["rs_tz"], -4e-9, delta=0.1e-9)
        self.assertAlmostEqual(shape["rs_delay"], 3e-9, delta=0.1e-9)

    def test_too_few_points_fail(self):
        frequency = np.logspace(5, 7, 5)
        with self.assertRaises(fitting.FitError):
            fitting.fit_sensor_shape(frequency, fitting.sensor_shape(2j * math.pi * frequency, *SENSOR.values()))


class Sensor(unittest.TestCase):
    CURRENT = np.linspace(-30e-3, 50e-3, 21)

    def dc(self, sign=1.0):
        return {"ila": self.CURRENT, "vis": np.clip(1.4 + sign * SENSOR_GAIN * self.CURRENT, 0.6, 3.2)}

    def test_gain_levels_and_dynamics(self):
        ac, _ = amplifier_runs()
        p = fitting.sensor(self.dc(), ac)
        self.assertAlmostEqual(p["rs_gain"], SENSOR_GAIN, places=6)
        self.assertAlmostEqual(p["rs_v0"], 1.4, places=6)
        self.assertAlmostEqual(p["rs_vmax"], 3.2, places=9)
        self.assertAlmostEqual(p["rs_vmin"], 0.6, places=9)
        for name, value in SENSOR.items():
            self.assertAlmostEqual(p[name] / value, 1.0, delta=0.02, msg=name)

    def test_inverted_sensor_fails(self):
        with self.assertRaises(fitting.FitError):
            fitting.sensor(self.dc(sign=-1.0))
        ac, _ = amplifier_runs()
        ac["hr2"], ac["hi2"] = -ac["hr2"], -ac["hi2"]
        with self.assertRaises(fitting.FitError), np.errstate(all="ignore"):
            fitting.sensor(self.dc(), ac)

    def test_missing_vector_fails(self):
        ac, _ = amplifier_runs()
        del ac["hi2"]
        with self.assertRaises(fitting.FitError):
            fitting.sensor(self.dc(), ac)
        with self.assertRaises(fitting.FitError):
            fitting.sensor({"vis": self.dc()["vis"]})

    def test_sweep_short_of_the_span_fails(self):
        current = np.linspace(32e-3, 60e-3, 21)
        with self.assertRaises(fitting.FitError):
            fitting.sensor({"ila": current, "vis": 1.4 + SENSOR_GAIN * current})


# figures of the block runs, each in the unit that its deck prints
BLOCK_FIGURES = {
    "bias": {"ib_ua": 12.0},
    "la_ac": {},
    "la_slew": {"slew_up_ma_ns": 2.5, "slew_down_ma_ns": 1.5},
    "wcmp": {"upper_mv": 1650.0, "lower_mv": 1450.0, "delay_rise_ns": 4.0, "delay_fall_ns": 6.0},
    "mdcr": {"gain_lo_v_per_a": 9.0, "gain_hi_v_per_a": 11.0, "bandwidth_mhz": 20.0},
    "pcmp": {"duty_th_high_v": 3.3, "duty_th_low_v": 2.9, "cmh_to_duty_rise_ns": 2.0, "cmh_to_duty_fall_ns": 3.0,
             "lt_offset_mv": 5.0, "lt_delay_rise_ns": 7.0, "lt_delay_fall_ns": 8.0},
    "alloc_delay": {"delay_rise_ns": 0.9, "delay_fall_ns": 1.1},
    "stage": {"delay_rise_ns": 1.2, "delay_fall_ns": 1.4, "deadtime_rise_ns": 0.5, "deadtime_fall_ns": 0.7},
    "stage_ron": {"r_high_ohm": 2.4, "r_low_ohm": 2.2},
}


class Parameters(unittest.TestCase):
    def parameters(self, block_figures=BLOCK_FIGURES):
        calls = []

        def run(corner, name, **overrides):
            calls.append((name, overrides))
            return dict(block_figures[name]), os.path.join("/nonexistent", name)

        corner = characterise.Corner("header.spice", "netlist.spice", "/nonexistent", 5.0, vout=2.05)
        with mock.patch.object(characterise.Corner, "own", run), mock.patch.object(characterise.Corner, "bench", run), \
                mock.patch.object(characterise, "read_columns", return_value={}), \
                mock.patch.object(fitting, "amplifier", return_value={"la_gain": 1.98}), \
                mock.patch.object(fitting, "sensor", return_value={"rs_gain": 50.0}):
            return corner.parameters(), calls

    def test_units(self):
        p, _ = self.parameters()
        expected = {
            "vddh": 5.0, "ib": 12e-6, "la_slew_up": 2.5e6, "la_slew_down": 1.5e6,
            "wc_upper": 1.65, "wc_lower": 1.45, "wc_delay_rise": 4e-9, "wc_delay_fall": 6e-9,
            "md_tau": 1 / (2 * math.pi * 20e6),
            "duty_th_cmh_high": 3.3, "duty_th_cmh_low": 2.9, "duty_delay_rise": 2e-9, "duty_delay_fall": 3e-9,
            "lt_offset": 5e-3 / 10.0, "lt_delay_rise": 7e-9, "lt_delay_fall": 8e-9,
            "al_delay_rise": 0.9e-9, "al_delay_fall": 1.1e-9,
            "st_delay_rise": 1.2e-9, "st_delay_fall": 1.4e-9, "st_dead_rise": 0.5e-9, "st_dead_fall": 0.7e-9,
            "st_r_high": 2.4, "st_r_low": 2.2,
            "ind_l": 10e-6, "ind_dcr": 1.0, "ind_rac": 12.98e3, "load_r": 50.0, "load_c": 200e-12,
            "la_gain": 1.98, "rs_gain": 50.0,
        }
        for name, value in expected.items():
            self.assertAlmostEqual(p[name] / value, 1.0, places=9, msg=name)

    def test_amplifier_runs_at_the_corner_output(self):
        _, calls = self.parameters()
        self.assertIn(("la_ac", {"vout": 2.05}), calls)
        self.assertIn(("la_slew", {"vout": 2.05}), calls)

    def test_rise_and_fall_kept_apart(self):
        block_figures = {name: dict(values) for name, values in BLOCK_FIGURES.items()}
        for name in ("wcmp", "alloc_delay", "stage"):
            values = block_figures[name]
            values["delay_rise_ns"], values["delay_fall_ns"] = values["delay_fall_ns"], values["delay_rise_ns"]
        p, _ = self.parameters(block_figures)
        self.assertAlmostEqual(p["wc_delay_rise"], 6e-9)
        self.assertAlmostEqual(p["al_delay_fall"], 0.9e-9)
        self.assertAlmostEqual(p["st_delay_rise"], 1.4e-9)

    def test_missing_figure_fails(self):
        for name in ("wcmp", "pcmp", "stage_ron"):
            block_figures = dict(BLOCK_FIGURES)
            block_figures[name] = dict(list(BLOCK_FIGURES[name].items())[1:])
            with self.assertRaises(characterise.SimulationError, msg=name):
                self.parameters(block_figures)

    def test_reference_that_did_not_start_fails(self):
        with self.assertRaises(characterise.SimulationError):
            self.parameters(dict(BLOCK_FIGURES, bias={"ib_ua": 0.01}))


class Finish(unittest.TestCase):
    """Run.finish on a stand-in process that prints a given log and exits with a given code."""

    def run_log(self, text, code=0):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        script = f"import sys; sys.stdout.write({text!r}); sys.exit({code})"
        start = subprocess.Popen

        def popen(command, **options):
            return start([sys.executable, "-c", script], **options)

        with mock.patch.object(characterise, "spiceinit", return_value=""), \
                mock.patch.object(characterise.subprocess, "Popen", popen):
            run = characterise.Run("block", "* deck\n.end\n", folder.name)
        return run

    def test_figures_parsed(self):
        run = self.run_log("Circuit: block\n gain_db = 12.5\nDELAY_NS=-3e-1\nv(out) = 2\nwidth = 1 2\nbad = 1.2.3\n"
                           "offset_mv = .5\n")
        self.assertEqual(run.finish(), {"gain_db": 12.5, "delay_ns": -0.3, "offset_mv": 0.5})
        self.assertIsNotNone(run.cpu_seconds)

    def test_figure_named_error_is_no_error(self):
        self.assertEqual(self.run_log("Error = 0.25\n").finish(), {"error": 0.25})

    def test_error_lines_fail(self):
        for line in ("Error: no such vector v(x)", "doAnalyses: Timestep too small", "Fatal error",
                     "Error on line 12 : m1 a b c", "warning: no such command: foo"):
            with self.assertRaises(characterise.SimulationError, msg=line):
                self.run_log(f"gain_db = 1\n{line}\n").finish()

    def test_exit_code_fails(self):
        with self.assertRaises(characterise.SimulationError):
            self.run_log("gain_db = 1\n", code=1).finish()

    def test_missing_figure_fails(self):
        figures_read = self.run_log("gain_db = 1\n").finish()
        self.assertEqual(characterise.require(figures_read, "block", "gain_db"), [1.0])
        with self.assertRaises(characterise.SimulationError):
            characterise.require(figures_read, "block", "gain_db", "delay_ns")


class FinishedRun:
    def __init__(self, cpu_seconds=30.0, error=None):
        self.cpu_seconds, self.error = cpu_seconds, error

    def finish(self):
        if self.error:
            raise self.error
        return {}


def write_track(folder, names, columns):
    with open(os.path.join(folder, "track.dat"), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


class TransistorPeakError(unittest.TestCase):
    TIME = np.arange(0.0, 5.2e-6, 0.5e-9)

    def columns(self):
        venv = 1.025 + 0.775 * np.sin(2 * math.pi * 1e6 * self.TIME)
        # 0.12 V inside the window, 0.3 V before it and -0.09 V inside it
        vout = 2 * venv + 0.3 * (abs(self.TIME - 2.0e-6) < 2e-9) + 0.12 * (abs(self.TIME - 3.5e-6) < 2e-9) \
            - 0.09 * (abs(self.TIME - 4.5e-6) < 2e-9)
        return venv, vout

    def test_peak_in_the_window_and_speed(self):
        with tempfile.TemporaryDirectory() as folder:
            venv, vout = self.columns()
            write_track(folder, ["v(venv)", "v(vout)"], [self.TIME, venv, vout])
            speed = run_model.Speed()
            self.assertAlmostEqual(run_model.transistor_peak_error(FinishedRun(30.0), folder, speed), 0.12, places=4)
            self.assertAlmostEqual(speed.us_per_cpu_s(), 1e6 * self.TIME[-1] / 30.0, places=9)

    def test_vout_below_the_target(self):
        with tempfile.TemporaryDirectory() as folder:
            venv, vout = self.columns()
            write_track(folder, ["v(vout)", "v(venv)"], [self.TIME, 4 * venv - vout, venv])
            self.assertAlmostEqual(run_model.transistor_peak_error(FinishedRun(), folder, run_model.Speed()), 0.12,
                                   places=4)

    def test_failed_run_or_missing_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(characterise.SimulationError):
                run_model.transistor_peak_error(FinishedRun(error=characterise.SimulationError("track")), folder,
                                                run_model.Speed())
            with self.assertRaises(figures.MeasureError):
                run_model.transistor_peak_error(FinishedRun(), folder, run_model.Speed())
            venv, vout = self.columns()
            write_track(folder, ["v(vout)"], [self.TIME, vout])
            with self.assertRaises(figures.MeasureError):
                run_model.transistor_peak_error(FinishedRun(), folder, run_model.Speed())


class OfdmFigures(unittest.TestCase):
    PARAMETERS = {"load_r": 50.0}

    def figures_of(self, make_waves, parameters=PARAMETERS):
        """ofdm_figures with the model run replaced by waveforms made from the envelope it is given."""
        seen = {}

        def model(parameters, samples, stop, folder, name, every, speed):
            seen.update(samples=samples, stop=stop)
            time = np.append(np.arange(samples.size) * run_model.ENVELOPE_STEP, stop)
            return make_waves(time, np.append(samples, samples[-1]))

        with mock.patch.object(run_model, "run_model", model):
            result = run_model.ofdm_figures(parameters, 3e6, "/nonexistent", "ofdm3", run_model.Speed())
        return result, seen

    def test_known_error_and_share(self):
        def waves(time, venv):
            # 2% low and a quarter of the load current in the record, other figures while settling
            vout = np.where(time < run_model.OFDM_SETTLE, 1.0, 1.96) * venv
            i_la = np.where(time < run_model.OFDM_SETTLE, 1.0, 0.25) * vout / 50.0
            return {"time": time, "vout": vout, "venv": venv, "i_la": i_la}

        (rms, share), seen = self.figures_of(waves)
        self.assertAlmostEqual(rms, 2.0, delta=0.01)
        self.assertAlmostEqual(share, 25.0, delta=0.3)
        self.assertAlmostEqual(seen["stop"], run_model.OFDM_SETTLE + run_model.OFDM_RECORD)
        self.assertAlmostEqual(figures.papr_db(seen["samples"] - 0.25), run_model.OFDM_PAPR_DB, delta=0.01)

    def test_sunk_current_is_no_share(self):
        def waves(time, venv):
            return {"time": time, "vout": 2 * venv, "venv": venv, "i_la": -0.2 * venv / 50.0}

        (rms, share), _ = self.figures_of(waves)
        self.assertAlmostEqual(rms, 0.0, places=9)
        self.assertAlmostEqual(share, 0.0, places=9)

    def test_missing_wave_or_load_fails(self):
        def waves(time, venv):
            return {"time": time, "vout": 2 * venv, "venv": venv}

        with self.assertRaises(figures.MeasureError):
            self.figures_of(waves)

        def short(time, venv):
            inside = time < 20e-6
            return {"time": time[inside], "vout": 2 * venv[inside], "venv": venv[inside], "i_la": venv[inside]}

        with self.assertRaises(figures.MeasureError):
            self.figures_of(short)

        def full(time, venv):
            return {"time": time, "vout": 2 * venv, "venv": venv, "i_la": venv / 50.0}

        with self.assertRaises(figures.MeasureError):
            self.figures_of(full, {"load_r": 0.0})


if __name__ == "__main__":
    unittest.main()
