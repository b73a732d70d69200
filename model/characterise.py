"""Block runs of the corner, and the model parameters taken from them."""
import os
import re
import subprocess

import numpy as np

import fitting

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")

# a log line that voids a run, as signoff reads its own
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(Exception):
    pass


def deck_text(path, header, netlist, title, overrides=None):
    """A deck of the project put behind the corner's header and netlist, its project includes read in."""
    body = []
    for line in _lines(path)[1:]:
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    params = [f".param {name}={value}" for name, value in (overrides or {}).items()]
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *body, *params, ".end", ""])


def _lines(path, depth=0):
    if depth > 4:
        raise SimulationError(f"{path}: includes nest too deep")
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not os.path.isabs(match[1]):
            lines += _lines(os.path.join(ROOT, match[1]), depth + 1)
        else:
            lines.append(line)
    return lines


def spiceinit():
    """The kit's ngspice settings, and one thread a run."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "ngspice", "spinit")
    try:
        with open(path) as handle:
            kit = handle.read()
    except OSError as error:
        raise SimulationError(f"no ngspice settings of the kit ({error})")
    return kit.rstrip("\n") + "\nset num_threads=1\n"


class Run:
    """One ngspice run in its own folder, started at once and collected by finish()."""

    def __init__(self, name, text, folder):
        os.makedirs(folder, exist_ok=True)

        # ngspice reads .spiceinit from the folder it starts in
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        self.name = name
        self.deck = os.path.join(folder, f"{name}.sp")
        self.log = os.path.join(folder, f"{name}.log")
        with open(self.deck, "w") as handle:
            handle.write(text)
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT)
        self.cpu_seconds = None

    def finish(self):
        """Figures of the run once it has ended. Any ngspice error raises."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        with open(self.log) as handle:
            output = handle.read()
        errors = [line.strip() for line in output.split("\n") if ERROR.search(line)]
        if self.process.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit code {self.process.returncode}"
            raise SimulationError(f"{self.name}: ngspice failed ({reason}); see {self.log}")
        figures = {}
        for line in output.split("\n"):
            match = FIGURE.match(line)
            if match:
                figures[match[1].lower()] = float(match[2])
        return figures

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_deck(name, text, folder):
    """Run one deck in its own folder and return its figures. Any ngspice error raises."""
    return Run(name, text, folder).finish()


def require(figures, deck, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)} in the run")
    return [figures[name] for name in names]


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: column}."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: unreadable")
    return {name: data[:, column] for column, name in enumerate(names)}


def board():
    """Inductor and load values of benches/board.spice, so the model and the benches share one board."""
    values = {}
    with open(os.path.join(ROOT, "benches", "board.spice")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0][0].lower() in "lrc":
                values[words[0].lower()] = _number(words[3])
    try:
        return {"ind_l": values["l1"], "ind_dcr": values["rdcr"], "ind_rac": values["rac"],
                "load_r": values["rpa"], "load_c": values["cdec"]}
    except KeyError as missing:
        raise SimulationError(f"benches/board.spice: no element {missing}")


def _number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise SimulationError(f"benches/board.spice: '{word}' is not a value")
    return float(match[1]) * scale.get(match[2], 1.0)


class Corner:
    """The block runs of one corner, each through the corner's header and the bench netlist."""

    def __init__(self, header, netlist, folder, vdd, vout=2.05):
        self.header, self.netlist, self.folder, self.vdd, self.vout = header, netlist, folder, vdd, vout

    def _run(self, name, path, **overrides):
        text = deck_text(path, self.header, self.netlist, f"{name} for the chip-level model", overrides)
        return run_deck(name, text, os.path.join(self.folder, name)), os.path.join(self.folder, name)

    def own(self, name, **overrides):
        return self._run(name, os.path.join(DECKS, f"{name}.sp"), **overrides)

    def bench(self, name, **overrides):
        return self._run(name, os.path.join(ROOT, "benches", f"{name}.sp"), **overrides)

    def parameters(self):
        p = {"vddh": self.vdd}

        # reference current of the bias cell, which every deck places for its blocks
        figures, _ = self.own("bias")
        (ib_ua,) = require(figures, "bias", "ib_ua")
        if not 2 < ib_ua < 40:
            raise SimulationError(f"bias: {ib_ua:g} uA, the reference did not start")
        p["ib"] = ib_ua * 1e-6

        # amplifier: closed-loop source, output admittance, feed-forward, and the replica sensor
        _, folder = self.own("la_ac", vout=self.vout)
        p.update(fitting.amplifier(read_columns(os.path.join(folder, "la_ac.dat")),
                                   read_columns(os.path.join(folder, "la_dc.dat"))))
        p.update(fitting.sensor(read_columns(os.path.join(folder, "rsense_dc.dat")),
                                read_columns(os.path.join(folder, "la_ac.dat"))))
        figures, _ = self.own("la_slew", vout=self.vout)
        up, down = require(figures, "la_slew", "slew_up_ma_ns", "slew_down_ma_ns")
        p.update(la_slew_up=up * 1e6, la_slew_down=down * 1e6)

        # window comparator
        figures, _ = self.bench("wcmp")
        upper, lower, rise, fall = require(figures, "wcmp", "upper_mv", "lower_mv", "delay_rise_ns", "delay_fall_ns")
        p.update(wc_upper=upper * 1e-3, wc_lower=lower * 1e-3, wc_delay_rise=rise * 1e-9, wc_delay_fall=fall * 1e-9)

        # phase current sensors
        figures, _ = self.bench("mdcr")
        gain_lo, gain_hi, bandwidth = require(figures, "mdcr", "gain_lo_v_per_a", "gain_hi_v_per_a", "bandwidth_mhz")
        p["md_tau"] = 1 / (2 * np.pi * bandwidth * 1e6)
        gain = (gain_lo + gain_hi) / 2

        # phase and duty comparators
        figures, _ = self.bench("pcmp")
        high, low, duty_rise, duty_fall, offset, lt_rise, lt_fall = require(
            figures, "pcmp", "duty_th_high_v", "duty_th_low_v", "cmh_to_duty_rise_ns", "cmh_to_duty_fall_ns",
            "lt_offset_mv", "lt_delay_rise_ns", "lt_delay_fall_ns")
        p.update(duty_th_cmh_high=high, duty_th_cmh_low=low, duty_delay_rise=duty_rise * 1e-9,
                 duty_delay_fall=duty_fall * 1e-9, lt_offset=offset * 1e-3 / gain, lt_delay_rise=lt_rise * 1e-9,
                 lt_delay_fall=lt_fall * 1e-9)

        # allocator
        figures, _ = self.own("alloc_delay")
        rise, fall = require(figures, "alloc_delay", "delay_rise_ns", "delay_fall_ns")
        p.update(al_delay_rise=rise * 1e-9, al_delay_fall=fall * 1e-9)

        # power stages
        figures, _ = self.bench("stage")
        rise, fall, dead_rise, dead_fall = require(figures, "stage", "delay_rise_ns", "delay_fall_ns",
                                                   "deadtime_rise_ns", "deadtime_fall_ns")
        p.update(st_delay_rise=rise * 1e-9, st_delay_fall=fall * 1e-9, st_dead_rise=dead_rise * 1e-9,
                 st_dead_fall=dead_fall * 1e-9)
        figures, _ = self.own("stage_ron")
        high, low = require(figures, "stage_ron", "r_high_ohm", "r_low_ohm")
        p.update(st_r_high=high, st_r_low=low)

        p.update(board())
        return p


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name in sorted(parameters):
            handle.write(f"{name} {parameters[name]:.9g}\n")
