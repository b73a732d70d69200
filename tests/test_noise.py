import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

FREQUENCY = np.linspace(1e6, 30e6, 291)
MOS = "onoise_total.m.xla.x1.msky130_fd_pr__nfet_g5v0d10v5"
POLY = "onoise_total_r.xdiv.x0.rbody"
SOURCE = "onoise_total_rs"


def parts(mos=3.0, poly=1.0, source=1.0, total=None):
    """Integrated parts in uV, each device with its generators as ngspice names them."""
    values = {
        MOS: mos, MOS + ".id": mos, MOS + ".1overf": 0.0, MOS + ".rd": 0.0,
        POLY: poly, POLY + "_thermal": poly, POLY + "_1overf": 0.0,
        SOURCE: source, SOURCE + "_thermal": source, SOURCE + "_1overf": 0.0,
        "inoise_total": 1.0, "inoise_total." + MOS[len("onoise_total."):]: 0.9,
    }
    values["onoise_total"] = math.sqrt(mos ** 2 + poly ** 2 + source ** 2) if total is None else total
    return {name: 1e-6 * value for name, value in values.items()}


def write_spectrum(path, density, frequency=FREQUENCY):
    with open(path, "w") as handle:
        handle.write(" frequency onoise_spectrum inoise_spectrum\n")
        for row in zip(frequency, density, density / 2):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_parts(path, values):
    with open(path, "w") as handle:
        handle.write(" ".join(values) + "\n")
        handle.write(" ".join(f"{value:.9e}" for value in values.values()) + "\n")


class Spectrum(unittest.TestCase):
    def test_white_known_answer(self):
        density = np.full_like(FREQUENCY, 10e-9)
        self.assertAlmostEqual(noise.band_rms(FREQUENCY, density), 10e-9 * math.sqrt(29e6), delta=1e-9)

    def test_flicker_known_answer(self):
        # power 1e-16 V2/Hz at 1 MHz falling as 1/f integrates to 1e-10 ln 30
        density = 10e-9 * np.sqrt(1e6 / FREQUENCY)
        self.assertAlmostEqual(1e6 * noise.band_rms(FREQUENCY, density), 1e-5 * 1e6 * math.sqrt(math.log(30)),
                               delta=0.02)

    def test_spots_in_order(self):
        density = 10e-9 * np.sqrt(1e6 / FREQUENCY)
        self.assertAlmostEqual(1e9 * noise.spot(FREQUENCY, density, 1e6), 10.0, delta=1e-6)
        self.assertAlmostEqual(1e9 * noise.spot(FREQUENCY, density, 10e6), 3.162, delta=1e-3)
        self.assertAlmostEqual(1e9 * noise.spot(FREQUENCY, density, 30e6), 1.826, delta=1e-3)

    def test_short_sweep_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.band_rms(FREQUENCY[:200], np.full(200, 10e-9))
        with self.assertRaises(noise.NoiseError):
            noise.spot(FREQUENCY[:200], np.full(200, 10e-9), 30e6)


class Parts(unittest.TestCase):
    def test_device_totals_leave_out_generators(self):
        totals = noise.device_totals(parts())
        self.assertEqual(set(totals), {MOS, POLY, SOURCE})

    def test_poly_share_known_answer(self):
        self.assertAlmostEqual(noise.check_parts(parts(mos=3.0, poly=1.0, source=1.0)), 100 / 11, delta=1e-6)
        self.assertAlmostEqual(noise.check_parts(parts(mos=1.0, poly=3.0, source=1.0)), 900 / 11, delta=1e-6)

    def test_negative_or_nan_generator_fails(self):
        for value in (-1e-7, float("nan")):
            values = parts()
            values[MOS + ".id"] = value
            with self.assertRaisesRegex(noise.NoiseError, "negative noise"):
                noise.check_parts(values)

    def test_silent_poly_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "poly resistors make no noise"):
            noise.check_parts(parts(poly=0.0))

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "add up"):
            noise.check_parts(parts(total=2 * math.sqrt(11)))

    def test_total_must_match_spectrum(self):
        density = np.full_like(FREQUENCY, 10e-9)
        rms = 1e6 * 10e-9 * math.sqrt(29e6)
        figures = noise.noise_figures(FREQUENCY, density, parts(mos=0.6 * rms, poly=0.8 * rms, source=0.0))
        self.assertAlmostEqual(figures["noise_rms_uv"], 53.85, delta=0.01)
        self.assertAlmostEqual(figures["noise_10mhz_nv"], 10.0, delta=1e-6)
        self.assertAlmostEqual(figures["poly_share_pct"], 64.0, delta=1e-3)
        with self.assertRaisesRegex(noise.NoiseError, "integrates"):
            noise.noise_figures(FREQUENCY, density, parts(mos=1.2 * rms, poly=1.6 * rms, source=0.0))


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.spectrum = os.path.join(self.folder.name, "noise.dat")
        self.parts = os.path.join(self.folder.name, "noise_parts.dat")
        rms = 1e6 * 10e-9 * math.sqrt(29e6)
        write_spectrum(self.spectrum, np.full_like(FREQUENCY, 10e-9))
        write_parts(self.parts, parts(mos=math.sqrt(0.8) * rms, poly=math.sqrt(0.2) * rms, source=0.0))

    def test_main_prints_figures(self):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(noise.main(["--dir", self.folder.name]), 0)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["noise_1mhz_nv"]), 10.0, delta=1e-4)
        self.assertAlmostEqual(float(lines["noise_rms_uv"]), 53.85, delta=0.01)
        self.assertAlmostEqual(float(lines["poly_share_pct"]), 20.0, delta=1e-3)

    def test_missing_file_fails(self):
        os.remove(self.parts)
        self.assertEqual(noise.main(["--dir", self.folder.name]), 2)
        with self.assertRaises(noise.NoiseError):
            noise.load_spectrum(os.path.join(self.folder.name, "none.dat"))

    def test_garbled_spectrum_fails(self):
        with open(self.spectrum, "a") as handle:
            handle.write("3.1e7 nan-ish 1e-9\n")
        with self.assertRaises(noise.NoiseError):
            noise.load_spectrum(self.spectrum)

    def test_negative_density_fails(self):
        write_spectrum(self.spectrum, np.full_like(FREQUENCY, -10e-9))
        with self.assertRaisesRegex(noise.NoiseError, "negative"):
            noise.load_spectrum(self.spectrum)

    def test_wrong_header_fails(self):
        with open(self.spectrum) as handle:
            text = handle.read().replace("onoise_spectrum", "v(out)")
        with open(self.spectrum, "w") as handle:
            handle.write(text)
        with self.assertRaisesRegex(noise.NoiseError, "header"):
            noise.load_spectrum(self.spectrum)

    def test_short_parts_row_fails(self):
        with open(self.parts) as handle:
            header, row = handle.read().splitlines()
        with open(self.parts, "w") as handle:
            handle.write(header + "\n" + " ".join(row.split()[:-1]) + "\n")
        with self.assertRaises(noise.NoiseError):
            noise.load_parts(self.parts)

    def test_no_run_folder_fails(self):
        self.assertEqual(noise.main(["--dir", ""]), 2)


if __name__ == "__main__":
    unittest.main()
