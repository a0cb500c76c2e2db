import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import seq_sim  # noqa: E402

CASES = Path(__file__).parent / "cases" / "seq_sim"


def test_good_log_gives_its_count():
    assert seq_sim.read_count((CASES / "bench_good.log").read_text(), "failures") == 105


def test_log_cut_before_the_figure_fails():
    with pytest.raises(seq_sim.SimError, match="did not finish"):
        seq_sim.read_count((CASES / "bench_missing.log").read_text(), "failures")


def test_garbled_figure_fails():
    with pytest.raises(seq_sim.SimError, match="garbled"):
        seq_sim.read_count((CASES / "bench_garbled.log").read_text(), "failures")


@pytest.mark.parametrize("log", [
    "samples = 10\nfailures = -1\n",
    "samples = 10\nfailures =\n",
    "samples = 10\nfailures = 0\nfailures = 0\n",
    "samples = 0\nfailures = 0\n",
    "failures = 0\n",
])
def test_doubtful_figures_fail(log):
    with pytest.raises(seq_sim.SimError):
        seq_sim.read_count(log, "failures")


def test_other_figure_names_are_not_read():
    with pytest.raises(seq_sim.SimError):
        seq_sim.read_count("samples = 10\nunknown_outputs = 0\n", "failures")


def test_failing_compile_fails(tmp_path):
    with pytest.raises(seq_sim.SimError, match="iverilog failed"):
        seq_sim.simulate([str(CASES / "broken_bench.sv")], "rf_seq_bench", "broken", tmp_path,
                         "failures")


def test_fatal_after_the_figure_fails(tmp_path):
    with pytest.raises(seq_sim.SimError, match="vvp failed"):
        seq_sim.simulate([str(CASES / "fatal_bench.sv")], "rf_seq_bench", "fatal", tmp_path,
                         "failures")


def test_missing_netlist_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/seq_sim.py"), "bench"],
                         cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "build/rf_seq/rf_seq.v is missing" in run.stderr
    assert "\nfailures = " not in "\n" + run.stdout
