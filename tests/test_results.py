import shutil
from pathlib import Path

import pytest

from rombo.datasheet import RunError
from rombo.results import bench_figures, corner_of, main, read_printed, read_report, span

CASES = Path(__file__).parent / "cases" / "results"
WANTED = {"amp_ac": [("hp_gmin_pct", "corner shift with a tenfold gmin", "%")]}


def test_span_gives_least_and_greatest_in_either_order():
    assert span([0.343, 0.302, 0.334]) == "0.302 to 0.343 (3)"
    assert span([0.334, 0.343, 0.302]) == "0.302 to 0.343 (3)"
    assert span([45.86]) == "45.86"
    assert span([]) == ""


def test_run_folders_name_their_corner_and_parameters():
    corners = ("tt", "ss_cold", "ff_hot")
    assert corner_of("ss_cold_temp_0", corners) == ("ss_cold", {"temp": "0"})
    assert corner_of("tt", corners) == ("tt", {})
    assert corner_of("tt_temp_50_order_1", corners) == ("tt", {"temp": "50", "order": "1"})
    assert corner_of("ff_hot_sample_3", corners) is None
    with pytest.raises(RunError):
        corner_of("sf_cold", corners)


def test_printed_figures():
    log = CASES / "run/front/spec/amp_ac/tt_temp_37/run.log"
    assert read_printed(log, {"hp_gmin_pct"}) == {"hp_gmin_pct": 0.5}
    for bad in ("twice.log", "garbled.log", "missing.log"):
        with pytest.raises(RunError):
            read_printed(CASES / bad, {"hp_gmin_pct"})


def test_bench_figures_leave_out_mismatch_samples():
    text = bench_figures(CASES / "run/front/spec", ("tt", "ss_cold", "ff_hot"), WANTED)
    cells = text.split("(amp_ac.hp_gmin_pct)")[1].splitlines()[1:5]
    assert [cell.split("- ", 1)[1] for cell in cells] == ["%", "0.35 to 0.5 (2)", "1.2", ""]


def test_a_figure_that_no_run_printed_fails():
    with pytest.raises(RunError):
        bench_figures(CASES / "run/front/spec", ("tt",), {"amp_ac": [("lp_hz", "low-pass", "Hz")]})


def test_report_must_hold_its_rows(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(RunError):
        read_report(tmp_path)
    with pytest.raises(RunError):
        read_report(tmp_path / "none")


def arguments(folder, action):
    return ["--run", str(folder / "run"), "--config", str(folder / "front.toml"),
            "--config", str(folder / "core.toml"), "--readme", str(folder / "README.md"),
            "--figures", str(folder / "figures.rst"), "--pending", str(folder / "pending"), action]


def test_written_documents_pass_the_check_until_the_run_changes(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    assert main(arguments(folder, "--write"), WANTED) == 0
    readme = (folder / "README.md").read_text()
    assert readme.startswith("# Rombo\n\ntext\n") and readme.endswith("\n\nmore\n")
    assert "| high-pass corner (hp_corner) | 0.1 to 1.0 Hz | 0.302 to 0.343 (2) | 0.164 to 0.194 (2) |  |" in readme
    assert "| noise, stretch (noise_stretch) | at most 4 uV, stretch | 4.96 |  |  | extracted core | missed, stretch |" in readme
    assert "| model | missed, pending |" in readme
    assert "Drawn cells, from the run's LVS: core_amp 60500 um2." in readme
    assert "SIGNOFF" not in readme
    assert main(arguments(folder, "--check"), WANTED) == 0

    values = folder / "run/front/spec/values.csv"
    values.write_text(values.read_text().replace("45.86,", "45.96,"))
    assert main(arguments(folder, "--check"), WANTED) == 1


def test_a_missing_run_fails(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    (folder / "run/core/report.json").unlink()
    with pytest.raises(RunError):
        main(arguments(folder, "--check"), WANTED)
