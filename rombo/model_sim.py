"""Runs of the real-number model in Icarus Verilog."""

import subprocess
from pathlib import Path

from .model_fit import FitError
from .spicedata import read_wrdata

SOURCES = {
    "channel": ["model/rf_channel_tb.sv", "model/rf_channel_model.sv"],
    "front": ["model/rf_front_tb.sv", "model/rf_front_model.sv", "model/rf_channel_model.sv", "rtl/rf_seq.sv"],
}

# bench values, the same in every deck and at every corner
BENCH = {"vcm": 2.4, "c_dl": 1.5e-9, "r_leak": 1e9}

CHANNEL_KEYS = ["c1", "c3", "c_in", "c_p", "c_mid", "c_l", "gm", "go", "out_min", "out_max", "if0", "n_vt", "v_p", "i_leak", "g_sw"]
FRONT_KEYS = ["follow_gain", "follow_offset", "buf_tau", "buf_slew_rise", "buf_slew_fall"]


def build(top, folder):
    """Compile one testbench with its model into folder; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES[top]], capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise FitError(f"iverilog failed on the {top} model: {done.stderr.strip()[:400]}")
    return image


def plusargs(values):
    return [f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}" for name, value in values.items()]


def run(image, parameters, stimulus, table, keys=CHANNEL_KEYS):
    """One model run; returns {column: array} of the table that the testbench writes."""
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise FitError(f"model parameters missing: {', '.join(missing)}")
    values = dict(BENCH) | {key: float(parameters[key]) for key in keys} | stimulus | {"table": str(table)}
    done = subprocess.run(["vvp", "-n", str(image), *plusargs(values)], capture_output=True, text=True)
    if done.returncode != 0 or "fatal" in done.stdout.lower() or "error" in done.stdout.lower():
        raise FitError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_table(table)


def read_table(path):
    try:
        return read_wrdata(path)
    except ValueError as error:
        raise FitError(f"unreadable model table: {error}") from None


def write_parameters(path, parameters):
    """The parameter file that the records script and a later run read back."""
    lines = [f"{name} = {value:.12g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    result = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            name, value = (word.strip() for word in line.split("=", 1))
            result[name] = float(value)
    return result
