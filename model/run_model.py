#!/usr/bin/env python3
"""Command of the model row: block runs and one transistor run at the corner, then the model."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import envelope  # noqa: E402
import figures  # noqa: E402
import fitting  # noqa: E402

ROOT = characterise.ROOT
MODEL = os.path.join(ROOT, "build", "model", "haytrack_tb")

STEP = 50e-12
ENVELOPE_STEP = 1e-9
EN_TIME = 1e-6
GRID = 0.1e-9

# same window as the track bench: two cycles after the supply ramp, EN at 1 us and 2 us of settling
SINE_WINDOW = (3e-6, 5e-6)

# OFDM-like records: settling, then the record that is measured
OFDM_SETTLE = 3e-6
OFDM_RECORD = 40e-6
OFDM_SEED = 20260
OFDM_PAPR_DB = 12.0

# body diode of the power switches, the one value not taken from a block run
DIODE_V = 0.7


def log(message):
    print(message, file=sys.stderr)


class Speed:
    """Simulated microseconds per CPU second, summed over the runs of one simulator."""

    def __init__(self):
        self.simulated, self.cpu = 0.0, 0.0

    def add(self, simulated_s, cpu_s):
        self.simulated += simulated_s
        self.cpu += cpu_s

    def us_per_cpu_s(self):
        if not (self.simulated > 0 and self.cpu > 0):
            raise figures.MeasureError("no simulated time or no CPU time to rate the speed by")
        return 1e6 * self.simulated / self.cpu


def start_transistor_run(corner, folder):
    """One full-circuit run of benches/track.sp through the corner's header and netlist, in the background."""
    text = characterise.deck_text(os.path.join(ROOT, "benches", "track.sp"), corner.header, corner.netlist,
                                  "track for the chip-level model")
    return characterise.Run("track", text, folder)


def transistor_peak_error(run, folder, speed):
    run.finish()
    waves = figures.load(os.path.join(folder, "track.dat"))
    speed.add(waves["time"][-1] - waves["time"][0], run.cpu_seconds)
    vout, venv = figures.window(waves, *SINE_WINDOW, GRID, ["v(vout)", "v(venv)"])
    return figures.peak_error(vout, venv)


def run_model(parameters, samples, stop, folder, name, every, speed):
    """The SystemVerilog model on one envelope. Returns its waveforms."""
    os.makedirs(folder, exist_ok=True)
    run = dict(parameters, dt=STEP, st_diode=DIODE_V, venv0=samples[0])
    run["vout0"] = run["la_gain"] * samples[0] + run["la_offset"]
    run["ila0"] = run["vout0"] / run["load_r"]
    paths = {part: os.path.join(folder, f"{name}.{part}") for part in ("params", "envelope", "out", "log")}
    characterise.write_parameters(run, paths["params"])
    envelope.write(samples, ENVELOPE_STEP, paths["envelope"])
    with open(paths["log"], "w") as handle:
        process = subprocess.Popen([MODEL, f"+params={paths['params']}", f"+envelope={paths['envelope']}",
                                    f"+out={paths['out']}", f"+en={EN_TIME:g}", f"+stop={stop:g}", f"+every={every}"],
                                   cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise characterise.SimulationError(f"model run {name} failed; see {paths['log']}")
    speed.add(stop, usage.ru_utime + usage.ru_stime)
    return figures.load(paths["out"])


def ofdm_figures(parameters, bandwidth, folder, name, speed):
    duration = OFDM_SETTLE + OFDM_RECORD
    samples = envelope.ofdm(bandwidth, duration, ENVELOPE_STEP, OFDM_SEED, OFDM_PAPR_DB)
    waves = run_model(parameters, samples, duration, folder, name, 10, speed)
    vout, venv, i_la = figures.window(waves, OFDM_SETTLE, duration, 0.5e-9, ["vout", "venv", "i_la"])
    return figures.rms_error_pct(vout, venv), figures.linear_share_pct(vout, i_la, parameters["load_r"])


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = characterise.Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     os.path.join(os.environ["SIGNOFF_DIR"], "blocks"), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        log(f"run_model.py: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
        return 2
    if not os.access(MODEL, os.X_OK):
        log(f"run_model.py: no model binary at {MODEL}; make model-build first")
        return 2

    # the full-circuit run is the longest, so it runs beside the block runs, one thread each
    track_folder = os.path.join(folder, "track")
    track = start_transistor_run(corner, track_folder)
    try:
        parameters = corner.parameters()
        characterise.write_parameters(parameters, os.path.join(folder, "model_parameters.txt"))
        log("block runs done, parameters in model_parameters.txt")

        transistor_speed, model_speed = Speed(), Speed()
        transistor = transistor_peak_error(track, track_folder, transistor_speed)
        log(f"transistor peak error {1e3 * transistor:.1f} mV")

        model_folder = os.path.join(folder, "model")
        stop = SINE_WINDOW[1]
        waves = run_model(parameters, envelope.sine(ENVELOPE_STEP, stop + ENVELOPE_STEP), stop, model_folder,
                          "sine", 2, model_speed)
        vout, venv = figures.window(waves, *SINE_WINDOW, GRID, ["vout", "venv"])
        model = figures.peak_error(vout, venv)

        ofdm_rms, linear_share = ofdm_figures(parameters, 3e6, model_folder, "ofdm3", model_speed)
        ofdm5_rms, _ = ofdm_figures(parameters, 5e6, model_folder, "ofdm5", model_speed)
        agreement = figures.agreement_pct(model, transistor)
        speeds = (model_speed.us_per_cpu_s(), transistor_speed.us_per_cpu_s())
    except (characterise.SimulationError, fitting.FitError, figures.MeasureError) as error:
        log(f"run_model.py: {error}")
        return 1
    finally:
        track.stop()

    results = {
        "agreement_pct": agreement,
        "ofdm_rms_pct": ofdm_rms,
        "ofdm5_rms_pct": ofdm5_rms,
        "linear_share_pct": linear_share,
        "model_error_peak_mv": 1e3 * model,
        "transistor_error_peak_mv": 1e3 * transistor,
        "model_speed_us_per_cpu_s": speeds[0],
        "transistor_speed_us_per_cpu_s": speeds[1],
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
