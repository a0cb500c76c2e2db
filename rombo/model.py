"""Command bench of the real-number model: parameters fitted on the transistors at one corner, the
model's gain and high-pass corner from Icarus runs, and the transistors' own for comparison."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import model_decks as decks
from . import model_sim
from .measure import ac_corners, crossings
from .model_fit import FitError, decay_time, fit_m1_law, fit_m1_pinch, log_errors, log_values, loop_gain, sine_amplitude
from .spicedata import read_operating_point, read_wrdata

PARAMETER_FILE = "model_parameters.txt"
SINE_AMPLITUDE = 100e-6
SINE_MULTIPLES = (10, 20, 40, 80)
STEPS_PER_PERIOD = 2000
STEP_AMPLITUDE = 5e-6


class Runner:
    """Writes a deck into the run folder, runs ngspice on it and hands back its log."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.seconds = {}

    def __call__(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        self.seconds[name] = time.monotonic() - start
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = log_errors(log)
        if done.returncode != 0 or errors:
            raise FitError(f"block run {name} failed: {(errors or ['exit code %d' % done.returncode])[0][:200]}")
        return log

    def table(self, name):
        return read_wrdata(self.folder / f"{name}.txt")


def capacitors(run):
    text = Path(run.netlist).read_text()
    found = log_values(run("caps", decks.caps_deck(run.header, run.netlist, text)), ["in_inn", "in_all", "out_inn", "out_all"])
    return {"c1": found["in_inn"], "c_in": found["in_all"] - found["in_inn"], "c3": found["out_inn"],
            "c_l_plates": found["out_all"] - found["out_inn"]}


def ota(run, caps):
    found = log_values(run("ota", decks.ota_deck(run.header, run.netlist)), ["c_inn", "gm", "c_out", "c3_high", "c3_low", "go"])
    result = {"c_p": found["c_inn"] - caps["c1"] - caps["c3"], "c_l": found["c_out"] - caps["c3"],
              "c_mid": 4 * (found["c3_high"] - found["c3_low"]), "gm_held": abs(found["gm"]), "go_held": found["go"]}
    if result["c_p"] <= 0 or result["c_l"] <= 0 or result["c_mid"] < 0:
        raise FitError(f"capacitances on INN and OUT come out negative: {result}")
    return result


def swing(run):
    """Output levels at which the OTA needs 1 mV more at its input than at its balance point."""
    run("swing", decks.swing_deck(run.header, run.netlist, "swing.txt"))
    data = run.table("swing")
    inn, out = data["v-sweep"], data["v(out)"]
    middle = int(np.argmin(np.abs(out - (out.max() + out.min()) / 2)))
    balance = inn[middle]
    if not (out[0] > out[middle] > out[-1]):
        raise FitError("the OTA's output does not fall through its range as INN rises")
    return {"out_max": float(np.interp(balance - 1e-3, inn, out)), "out_min": float(np.interp(balance + 1e-3, inn, out))}


def loop(run, caps, held):
    run("stb", decks.stb_deck(run.header, run.netlist, "stb.txt"))
    data = run.table("stb")
    midband, ugf = loop_gain(data["frequency"], data["loop_mag"])

    # feedback factor and output load of the loop through the electrode, as the model has them
    bench = model_sim.BENCH
    c1_series = caps["c1"] * (bench["c_dl"] + caps["c_in"]) / (caps["c1"] + bench["c_dl"] + caps["c_in"])
    shunt = held["c_p"] + c1_series
    beta = caps["c3"] / (caps["c3"] + shunt)
    c_out = held["c_l"] + caps["c3"] * shunt / (caps["c3"] + shunt)
    gm = 2 * math.pi * ugf * c_out / (beta * math.sqrt(1 - 1 / midband ** 2))
    return {"loop_gain": midband, "ugf": ugf, "beta": beta, "gm": gm, "go": gm * beta / midband}


def at_rest(run):
    """Every node voltage of the channel after a settle pulse, with no current into INN, for the
    injection runs to start from.

    At their tight tolerance Newton does not find the settle path's femtoampere nodes (the timer and
    the latches in rf_bias) from the default start, and every fallback can fail. This run may take
    gmin stepping, since it only gives a start and the injection runs are judged on their own."""
    run("rest", decks.rest_deck(run.header, run.netlist, "rest.raw"))
    try:
        voltages = read_operating_point(run.folder / "rest.raw")
    except (OSError, ValueError) as error:
        raise FitError(f"the channel at rest is unreadable: {error}") from None
    if abs(voltages.get("settledrive", math.inf)) > 1e-9:
        raise FitError("the channel at rest does not end with SETTLE low")
    return voltages


def pseudo_resistor(run, start=None):
    """IF0 and n*VT of M1 from currents into INN: forward first, then reverse up to 70 % of the first estimate."""
    def points(name, currents):
        log = run(name, decks.injection_deck(run.header, run.netlist, currents, prefix=name, start=start))
        found = log_values(log, [f"{name}_v{k}" for k in range(len(currents))])
        return [found[f"{name}_v{k}"] for k in range(len(currents))]

    forward = list(decks.M1_FORWARD_FA)
    volts = points("m1a", forward)
    first = fit_m1_law(volts, [c * 1e-15 for c in forward], each_sign=1)
    reverse = [round(share * first["if0"] * 1e15, 3) for share in decks.M1_REVERSE_SHARE]
    volts += points("m1b", reverse)
    currents = [c * 1e-15 for c in forward + reverse]
    fit = fit_m1_law(volts, currents)
    return {"if0": fit["if0"], "n_vt": fit["n_vt"], "i_leak": fit["leakage"], "m1_rms": fit["rms"],
            "m1_points": list(zip(currents, volts))}


def strong_inversion(run, weak, start=None):
    """M1's pinch-off level above VCM from currents out of INN up to 100 nA, each reached by a DC sweep."""
    currents = list(decks.M1_STRONG_FA)
    deck = decks.injection_deck(run.header, run.netlist, currents, prefix="m1c", ramp=decks.M1_STRONG_RAMP, levels=True,
                                start=start)
    found = log_values(run("m1c", deck), [f"m1c_{kind}{k}" for k in range(len(currents)) for kind in "vn"])
    volts = [found[f"m1c_v{k}"] for k in range(len(currents))]
    inn = [found[f"m1c_n{k}"] for k in range(len(currents))]
    fit = fit_m1_pinch(volts, [c * 1e-15 + weak["i_leak"] for c in currents], weak["if0"], weak["n_vt"], inn=inn)
    return {"v_p": fit["v_p"], "m1_strong_rms": fit["rms"], "m1_strong_points": fit["points"]}


def switch(run):
    currents = list(decks.SWITCH_NA)
    log = run("switch", decks.injection_deck(run.header, run.netlist, [c * 1e6 for c in currents], settle="{vddd}", prefix="sw", tight=False, ramp=4))
    found = log_values(log, [f"sw_v{k}" for k in range(len(currents))])
    g = -(currents[1] - currents[0]) * 1e-9 / (found["sw_v1"] - found["sw_v0"])
    if not g > 0:
        raise FitError(f"the SETTLE switch conductance comes out {g:.3g} S")
    return {"g_sw": g}


def follower(run):
    found = log_values(run("follow", decks.follower_deck(run.header, run.netlist)),
                       ["follow_shift_1v05", "follow_shift_1v7", "follow_shift_2v4"])
    inputs = np.array([1.05, 1.7, 2.4])
    outputs = inputs + np.array([found["follow_shift_1v05"], found["follow_shift_1v7"], found["follow_shift_2v4"]])
    gain, offset = np.polyfit(inputs, outputs, 1)
    return {"follow_gain": float(gain), "follow_offset": float(offset)}


def buffer(run):
    run("buffer", decks.buffer_deck(run.header, run.netlist, "buffer.txt"))
    data = run.table("buffer")
    t, out = data["time"], data["v(aout)"]
    low = float(np.mean(out[(t > 4.8e-6) & (t < 5e-6)]))
    high = float(np.mean(out[(t > 8.8e-6) & (t < 9e-6)]))
    levels = (low + 0.2 * (high - low), low + 0.8 * (high - low))
    fall = t[(t > 1e-6) & (t < 5e-6)], out[(t > 1e-6) & (t < 5e-6)]
    rise = t[(t > 5e-6) & (t < 9e-6)], out[(t > 5e-6) & (t < 9e-6)]
    slew_fall = (levels[1] - levels[0]) / (_first(fall, levels[0], -1) - _first(fall, levels[1], -1))
    slew_rise = (levels[1] - levels[0]) / (_first(rise, levels[1], +1) - _first(rise, levels[0], +1))

    # small-signal time constant: the 20 mV step's return to within 1/e of its final level.
    # The buffer is close to second order there, so no exponential fits the whole return.
    final = float(np.mean(out[(t > 12.8e-6) & (t < 13e-6)]))
    small = t[t > 9e-6], out[t > 9e-6]
    tau = _first(small, final + (small[1][0] - final) / math.e, -1) - 9e-6
    return {"buf_tau": tau, "buf_slew_rise": slew_rise, "buf_slew_fall": slew_fall}


def _first(record, level, direction):
    t, v = record
    found = crossings(t, v, level, direction)
    if (v[0] - level) * direction >= 0 or found.size == 0:
        raise FitError(f"the buffer output never crosses {level:.3f} V")
    return float(found[0])


def reference(run):
    """The transistors' closed-loop gain and corners through the electrode, as amp_ac."""
    log = run("reference", decks.reference_deck(run.header, run.netlist, "reference.txt"))
    log_values(log, ["delta_mv"])
    data = run.table("reference")
    gain, hp, lp = ac_corners(data["frequency"], data["gain_db"])
    return {"transistor_gain_db": gain, "transistor_hp_hz": hp, "transistor_lp_hz": lp}


def model_gain(image, parameters, folder):
    """Largest gain over a few midband sines, each measured over whole periods."""
    hp_estimate = parameters["if0"] / (2 * math.pi * parameters["n_vt"] * parameters["c3"])
    gains = {}
    for multiple in SINE_MULTIPLES:
        frequency = multiple * hp_estimate
        dt = 1 / (frequency * STEPS_PER_PERIOD)
        stimulus = {"stimulus": "sine", "amplitude": SINE_AMPLITUDE, "frequency": frequency, "dt": dt,
                    "steps": 7 * STEPS_PER_PERIOD, "every": 1}
        data = model_sim.run(image, parameters, stimulus, Path(folder) / f"model_sine_{multiple}.txt")
        keep = data["time"] >= 3 / frequency
        amplitude = sine_amplitude(data["time"][keep], data["out"][keep], frequency)
        gains[frequency] = 20 * math.log10(amplitude / SINE_AMPLITUDE)
    frequency = max(gains, key=gains.get)
    return gains[frequency], frequency


def model_corner(image, parameters, folder):
    """High-pass corner from the exponential return after a small electrode step."""
    tau_estimate = parameters["n_vt"] * parameters["c3"] / parameters["if0"]
    dt = tau_estimate / 2000
    step_at = 0.05 * tau_estimate + dt / 2
    stimulus = {"stimulus": "step", "amplitude": STEP_AMPLITUDE, "dt": dt, "steps": int(4.05 * 2000), "every": 4,
                "step_at": step_at, "settle_at": 0.0, "settle_width": 0.0}
    data = model_sim.run(image, parameters, stimulus, Path(folder) / "model_step.txt")
    rest = data["out"][data["time"] < step_at - 10 * dt][-1]
    tau = decay_time(data["time"], data["out"], rest, step_at + 20 * dt)
    return 1 / (2 * math.pi * tau)


def fit(folder, header, netlist):
    """Every model parameter at the corner of the header, with the figures that explain them."""
    run = Runner(folder, header, netlist)
    caps = capacitors(run)
    held = ota(run, caps)
    parameters = dict(caps) | held
    parameters |= swing(run)
    parameters |= loop(run, caps, held)
    start = at_rest(run)
    parameters |= {key: value for key, value in pseudo_resistor(run, start).items() if key != "m1_points"}
    parameters |= strong_inversion(run, parameters, start)
    parameters |= switch(run)
    parameters |= follower(run)
    parameters |= buffer(run)
    return parameters, run


FIGURES = [
    ("c1_pf", "c1", 1e12), ("c3_ff", "c3", 1e15), ("c_in_ff", "c_in", 1e15), ("c_p_pf", "c_p", 1e12),
    ("c_mid_ff", "c_mid", 1e15), ("c_l_pf", "c_l", 1e12), ("c_l_plates_pf", "c_l_plates", 1e12),
    ("loop_gain_db", "loop_gain", None), ("ugf_khz", "ugf", 1e-3), ("gm_us", "gm", 1e6), ("gm_held_us", "gm_held", 1e6),
    ("go_ns", "go", 1e9), ("go_held_ns", "go_held", 1e9), ("out_min_v", "out_min", 1), ("out_max_v", "out_max", 1),
    ("if0_fa", "if0", 1e15), ("n_vt_mv", "n_vt", 1e3), ("i_leak_fa", "i_leak", 1e15), ("m1_rms_fa", "m1_rms", 1e15),
    ("v_p_mv", "v_p", 1e3), ("m1_strong_rms", "m1_strong_rms", 1), ("m1_strong_points", "m1_strong_points", 1),
    ("g_sw_us", "g_sw", 1e6), ("follow_gain", "follow_gain", 1), ("follow_offset_v", "follow_offset", 1),
    ("buf_tau_ns", "buf_tau", 1e9), ("buf_slew_rise_vus", "buf_slew_rise", 1e-6), ("buf_slew_fall_vus", "buf_slew_fall", 1e-6),
]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 1
    start = time.monotonic()
    try:
        parameters, run = fit(folder, header, netlist)
        model_sim.write_parameters(Path(folder) / PARAMETER_FILE, parameters)
        image = model_sim.build("channel", folder)
        gain, gain_frequency = model_gain(image, parameters, folder)
        hp = model_corner(image, parameters, folder)
        transistor = reference(run)
    except (FitError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1

    for name, key, scale in FIGURES:
        value = 20 * math.log10(parameters[key]) if scale is None else parameters[key] * scale
        print(f"{name} = {value:.6g}")
    print(f"gain_db = {gain:.6g}")
    print(f"gain_frequency_hz = {gain_frequency:.6g}")
    print(f"hp_hz = {hp:.6g}")
    for name, value in transistor.items():
        print(f"{name} = {value:.6g}")
    print(f"gain_delta_db = {abs(gain - transistor['transistor_gain_db']):.6g}")
    print(f"hp_ratio = {hp / transistor['transistor_hp_hz']:.6g}")
    print(f"block_runs_s = {sum(run.seconds.values()):.4g}")
    print(f"bench_s = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
