import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import parameters  # noqa: E402

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 4.5
temp = -30

[[corner]]
name = "ff"
process = "ff"
vdd = 5.5
temp = 85

[[spec]]
name = "margin"
figure = "ac.pm_deg"
min = 50
unit = "deg"
at = { vout = [0.5, 3.6] }
about = "loop phase margin, 50 ohm load; taken at crossover"

[[spec]]
name = "offset"
figure = "ac.offset_mv"
min = -5
max = 5
unit = "mV"

[[spec]]
name = "error"
figure = "full.error_mv"
max = 200
unit = "mV"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "ofdm"
figure = "model.ofdm_pct"
max = 7
unit = "%"
stretch = true

[[spec]]
name = "noise"
figure = "ac.noise_nv"
max = 10
unit = "nV"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[cell]]
name = "amp"
schematic = "cells/amp.spice"
layout = "build/amp.gds"

[[cell]]
name = "comp"
schematic = "cells/comp.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "full"
deck = "benches/full.sp"

[[bench]]
name = "model"
command = "make model-bench"
cell = ["amp", "comp"]

[[spec]]
name = "width"
figure = "ac.width_ma"
min = 0.25
unit = "mA"
"""

FILES = {
    "signoff/demo.limits.toml": LIMITS,
    "signoff/demo.toml": CONFIG,
    "signoff/pending": "demo:spec:noise  the noise bench is not written yet; it needs a .noise deck\n",
    "cells/top.spice": ".subckt top a b\nxa a m amp\nxc m\n+ b comp $ continued\n.ends top\n",
    "benches/ac.sp": "ac bench\nxdut in out amp\nrload out 0 50\n",
    "benches/full.sp": "full circuit\n.include cells/top.spice\nxtop a b top\n",
}

GOOD = [
    ("margin", "ss vout=0.5", "61.5", "deg", "configured"),
    ("margin", "tt vout=0.5", "55", "deg", "configured"),
    ("margin", "tt vout=3.6", "58.25", "deg", "configured"),
    ("margin", "ff vout=3.6", "52", "deg", "configured"),
    ("offset", "tt", "-2.5", "mV", "configured"),
    ("offset", "ff", "3.5", "mV", "configured"),
    ("error", "tt", "64.6", "mV", "schematic"),
    ("ofdm", "tt", "2.9", "%", "schematic"),
]


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        for name, text in FILES.items():
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            (self.root / name).write_text(text)
        self.limits = [parameters.read_limits(self.root / "signoff/demo.limits.toml")]
        self.pending = parameters.read_pending(self.root / "signoff/pending")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines, name="values.csv", header="row,where,value,unit,netlist"):
        path = self.root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(header + "\n" + "".join(",".join(f'"{field}"' if "," in field else field
                                                         for field in line) + "\n" for line in lines))
        return path

    def lines(self, values):
        found = parameters.table(self.limits, parameters.read_values(values, self.limits), self.pending)
        return {line[0].rsplit("``", 2)[1]: line for line in found}


class Figures(Case):
    def test_min_typ_max_known_answer(self):
        line = self.lines(self.write(GOOD))["margin"]
        self.assertEqual(line[2:7], ["52", "55 to 58.25", "61.5", "deg", "50 min"])
        self.assertEqual(line[1], ["vout 0.5, 3.6", "tt, ss, ff"])

    def test_order_of_values_does_not_matter(self):
        forward = self.lines(self.write(GOOD))
        backward = self.lines(self.write(list(reversed(GOOD)), "reversed/values.csv"))
        for name in ("margin", "offset"):
            self.assertEqual(forward[name][2:5], backward[name][2:5])

    def test_signs_kept(self):
        line = self.lines(self.write(GOOD))["offset"]
        self.assertEqual(line[2:7], ["-2.5", "-2.5", "3.5", "mV", "-5 to 5"])
        self.assertEqual(line[1], ["tt, ss, ff (values at tt, ff only)"])

    def test_typical_alone_has_no_min_or_max(self):
        self.assertEqual(self.lines(self.write(GOOD))["error"][2:5], ["", "64.6", ""])

    def test_stretch_marked(self):
        self.assertEqual(self.lines(self.write(GOOD))["ofdm"][6], "7 max (stretch)")
        self.assertEqual(self.lines(self.write(GOOD))["error"][6], "200 max")

    def test_about_shortened(self):
        self.assertEqual(self.lines(self.write(GOOD))["margin"][0], "loop phase margin, 50 ohm load (``margin``)")


class Sources(Case):
    def test_model_row_labelled_model(self):
        self.assertEqual(self.lines(self.write(GOOD))["ofdm"][7], "model")

    def test_extracted_and_schematic(self):
        found = self.lines(self.write(GOOD))
        self.assertEqual(found["margin"][7], "extracted core")
        self.assertEqual(found["error"][7], "extracted core, other blocks schematic")

    def test_plain_cell_labelled_configured_fails(self):
        path = self.write([("error", "tt", "64.6", "mV", "configured")])
        with self.assertRaises(parameters.ParameterError):
            self.lines(path)

    def test_not_measured_with_pending_reason(self):
        line = self.lines(self.write(GOOD))["noise"]
        self.assertEqual(line[3], "not measured (the noise bench is not written yet)")
        self.assertEqual((line[2], line[4]), ("", ""))

    def test_runs_named(self):
        run = self.root / "build/signoff/demo"
        (run / "spec").mkdir(parents=True)
        (run / "report.json").write_text(json.dumps({"name": "demo", "verdict": "OPEN", "not_run": []}))
        found = self.lines(self.write(GOOD, "build/signoff/demo/spec/values.csv"))
        self.assertEqual(found["margin"][8], "ac bench (pm_deg), whole signoff run of signoff/demo.toml")

        sim = self.root / "build/signoff/demo.sim.ac"
        (sim / "spec").mkdir(parents=True)
        (sim / ".signoff").write_text("")
        found = self.lines(self.write(GOOD, "build/signoff/demo.sim.ac/spec/values.csv"))
        self.assertEqual(found["margin"][8], "ac bench (pm_deg), signoff sim of signoff/demo.toml")


class Inputs(Case):
    def test_project_row_listed_after_the_specification(self):
        found = parameters.table(self.limits, parameters.read_values(
            self.write(GOOD + [("width", "tt", "0.6", "mA", "configured"),
                               ("width", "ff", "0.4", "mA", "configured")]), self.limits), self.pending)
        names = [line[0].rsplit("``", 2)[1] for line in found]
        self.assertEqual(names[-1], "width")
        self.assertEqual(found[-1][2:7], ["0.4", "0.6", "0.6", "mA", "0.25 min (project)"])
        self.assertEqual(self.lines(self.write(GOOD))["margin"][6], "50 min")

    def test_missing_values_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.read_values(self.root / "none.csv", self.limits)

    def test_missing_limits_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.read_limits(self.root / "signoff/other.limits.toml")

    def test_garbled_lines_fail(self):
        broken = [
            [("margin", "tt vout=0.5", "fast", "deg", "configured")],
            [("margin", "tt vout=0.5", "nan", "deg", "configured")],
            [("margin", "tt vout=0.5", "55", "rad", "configured")],
            [("margin", "xx vout=0.5", "55", "deg", "configured")],
            [("margin", "tt vout=0.5", "55", "deg", "drawn")],
            [("gain", "tt", "55", "dB", "configured")],
            [("margin", "tt vout=0.5", "55", "deg")],
        ]
        for lines in broken:
            with self.subTest(lines=lines), self.assertRaises(parameters.ParameterError):
                parameters.read_values(self.write(lines), self.limits)

    def test_wrong_header_fails(self):
        for header in ("row,where,value,unit", "row;where;value;unit;netlist", ""):
            with self.subTest(header=header), self.assertRaises(parameters.ParameterError):
                parameters.read_values(self.write(GOOD, header=header), self.limits)

    def test_row_in_two_files_fails(self):
        values = parameters.read_values(self.write(GOOD), self.limits)
        values += parameters.read_values(self.write(GOOD, "again/values.csv"), self.limits)
        with self.assertRaises(parameters.ParameterError):
            parameters.table(self.limits, values, self.pending)

    def test_output_names_its_inputs(self):
        output = self.root / "parameters.rst"
        values = self.write(GOOD)
        parameters.main([str(values), "--limits", str(self.root / "signoff/demo.limits.toml"),
                         "--pending", str(self.root / "signoff/pending"), "--output", str(output)])
        first = output.read_text().splitlines()[0]
        self.assertTrue(first.startswith(".. generated by doc/parameters.py from " + str(values)))
        self.assertTrue(first.endswith("do not edit by hand"))

    def test_command_fails_on_bad_input(self):
        with self.assertRaises(SystemExit) as caught:
            parameters.main([str(self.root / "none.csv"), "--limits", str(self.root / "signoff/demo.limits.toml"),
                             "--output", str(self.root / "parameters.rst")])
        self.assertNotEqual(caught.exception.code, 0)
        self.assertFalse((self.root / "parameters.rst").exists())


if __name__ == "__main__":
    unittest.main()
