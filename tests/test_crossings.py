import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"


def test_reads_echo_print_and_meas_lines():
    figures = crossings.read_figures((CASES / "spec/bias_op/ff_wcs_temp_0/run.log").read_text())
    assert figures == {"rir_mv": 59.868, "copy_err_pct": 0.000608403,
                       "hp_hz": 0.1622604, "peak_db": 45.87557}


def test_last_value_wins_and_sign_is_kept():
    figures = crossings.read_figures((CASES / "spec/bias_op/ff_wcs_temp_50/run.log").read_text())
    assert figures["rir_mv"] == 44.0
    assert figures["hp_hz"] == -0.25


def test_garbled_lines_give_no_figure():
    assert crossings.read_figures("hp_hz = nan\nhp_hz=\n= 3\nTEMP = 0.0 and more") == {"TEMP": 0.0}


def test_collects_every_temperature_run():
    runs = crossings.collect(CASES, "ff_wcs", "bias_op")
    assert sorted(runs) == ["temp=0", "temp=50"]
    assert runs["temp=0"]["hp_hz"] == pytest.approx(0.1622604)


def test_missing_bench_or_foreign_folder_fails():
    with pytest.raises(FileNotFoundError):
        crossings.collect(CASES, "ff_wcs", "amp_ac")
    with pytest.raises(ValueError):
        crossings.collect(CASES, "ss_bcs", "bias_op")


def test_mismatch_extremes_by_run_in_both_orders():
    extremes = crossings.mismatch_extremes(CASES / "values.csv", "hp_corner_mismatch")
    assert extremes == {"ff_wcs temp=0": (0.12, 0.19, 3), "ss_bcs temp=50": (0.55, 0.70, 2)}


def test_mismatch_extremes_fail_without_samples(tmp_path):
    with pytest.raises(ValueError):
        crossings.mismatch_extremes(CASES / "values.csv", "gain")
    with pytest.raises(FileNotFoundError):
        crossings.mismatch_extremes(tmp_path / "values.csv", "hp_corner_mismatch")


def test_a_stopped_run_is_failed_not_read():
    runs = crossings.collect(CASES, "ff_hot_3v0", "seq_spice")
    assert runs[""].startswith("doAnalyses: TRAN:  Timestep too small")


def test_a_clean_run_has_no_failure():
    assert crossings.run_failure((CASES / "spec/bias_op/ff_wcs_temp_0/run.log").read_text()) is None


def test_an_error_figure_name_is_no_failure():
    assert crossings.run_failure("error_1v25_mv = -0.086\n") is None
    assert crossings.run_failure("Error: no such vector\n") == "Error: no such vector"


def test_run_folders_with_parameters():
    assert crossings.run_folder_label("tt_temp_50_order_1", "tt") == "temp=50 order=1"
    assert crossings.run_folder_label("ss_bcs_temp_0", "ss_bcs") == "temp=0"
    for bad in ("tt_temp", "ff_hot_temp_50", "tt__50"):
        with pytest.raises(ValueError):
            crossings.run_folder_label(bad, "tt")
