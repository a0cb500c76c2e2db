from pathlib import Path

import pytest

from rombo.datasheet import RunError, deck_benches, main, read_values, summarise
from rombo.datasheet_plots import gain_phase, hp_corner

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_least_typical_greatest_of_each_row():
    summary = summarise(read_values(CASES / "good.csv"))
    gain = summary["gain"]
    assert (gain.least, gain.typical, gain.greatest) == (45.84, 45.86, 45.87)
    assert gain.unit == "dB" and gain.count == 3

    # the typical corner's own temperature is its typical value, not 0 C
    hp = summary["hp_corner"]
    assert (hp.least, hp.typical, hp.greatest) == (0.160, 0.346, 0.613)

    mismatch = summary["hp_corner_mismatch"]
    assert mismatch.typical is None
    assert (mismatch.least, mismatch.greatest) == (0.138, 0.691)

    assert summary["ir_copy_mismatch"].typical == pytest.approx(0.358)


def test_order_of_the_runs_does_not_matter():
    forward = summarise(read_values(CASES / "good.csv"))["gain"]
    backward = summarise(read_values(CASES / "reversed.csv"))["gain"]
    assert forward == backward


@pytest.mark.parametrize("name", ["garbled_value.csv", "short_line.csv", "wrong_header.csv",
                                  "unknown_place.csv", "empty.csv", "missing.csv"])
def test_a_bad_run_fails(name):
    with pytest.raises(RunError):
        read_values(CASES / name)


RUNS = CASES / "runs"


def front_views(*extra):
    return ["--config", str(CASES / "front.toml"),
            "--view", "extracted", str(RUNS / "rombo_front/spec/values.csv"),
            "--view", "schematic", str(RUNS / "schematic.amp_ac/spec/values.csv"), *extra]


def cells(text, about):
    """The cells of the table lines from the row named about up to the next row."""
    block = text[text.index(f"* - {about}"):]
    following = block.find("   * - ", 1)
    lines = block[:following if following > 0 else None].splitlines()
    return [line.split("- ", 1)[1].strip() if "- " in line else "" for line in lines]


def test_every_row_of_the_configuration_and_its_limits_file(tmp_path):
    output = tmp_path / "figures.rst"
    main([*front_views(), "-o", str(output)])
    text = output.read_text()
    for name in ("gain", "lp_corner", "noise_stretch", "model_gain", "logic_bench", "settling"):
        assert f"({name})" in text
    assert "at most 4 uV, stretch" in text
    assert "- 45 to 47 dB\n" in text and "- at most 0.3 dB\n" in text


def test_each_view_names_its_run(tmp_path):
    output = tmp_path / "figures.rst"
    main([*front_views(), "-o", str(output)])
    gain = cells(output.read_text(), "midband gain (gain)")
    assert gain[2:8] == ["extracted", "45.84", "45.86", "45.87", "3", "rombo_front"]
    assert gain[8:] == ["", "", "schematic", "45.88", "45.91", "45.93", "3", "schematic.amp_ac"]


def test_logic_and_model_rows_are_shown_in_their_own_view(tmp_path):
    output = tmp_path / "figures.rst"
    main([*front_views(), "-o", str(output)])
    text = output.read_text()
    logic = cells(text, "sequencer bench")
    assert logic[2] == "logic" and "extracted" not in logic
    model = cells(text, "model against transistors")
    assert model[2] == "model" and model[-1] == "rombo_front"


def test_large_figures_are_printed_without_an_exponent(tmp_path):
    output = tmp_path / "figures.rst"
    main([*front_views(), "-o", str(output)])
    corner = cells(output.read_text(), "low-pass corner")
    assert corner[3:6] == ["8978", "9999", "11240"]


def test_each_configuration_has_its_own_table(tmp_path):
    output = tmp_path / "figures.rst"
    main([*front_views(), "--config", str(CASES / "core.toml"),
          "--view", "extracted", str(RUNS / "rombo_front_core/spec/values.csv"), "-o", str(output)])
    text = output.read_text()
    assert "list-table:: Rows of front" in text and "list-table:: Rows of core" in text
    core = text[text.index("Rows of core"):]
    assert "(core_gain)" in core and "rombo_front_core" in core and "(gain)" not in core


def test_a_row_with_no_figures_fails(tmp_path):
    with pytest.raises(RunError, match="no run gives figures of row noise_stretch"):
        main(["--config", str(CASES / "front.toml"),
              "--view", "schematic", str(RUNS / "schematic.amp_ac/spec/values.csv"),
              "-o", str(tmp_path / "figures.rst")])


def test_a_figure_of_no_row_fails(tmp_path):
    with pytest.raises(RunError, match="crosstalk"):
        main([*front_views(), "--view", "other", str(RUNS / "stray/spec/values.csv"),
              "-o", str(tmp_path / "figures.rst")])


def test_a_figure_given_twice_in_one_view_fails(tmp_path):
    with pytest.raises(RunError, match="given twice"):
        main(["--config", str(CASES / "front.toml"),
              "--view", "extracted", str(RUNS / "rombo_front/spec/values.csv"),
              str(RUNS / "stray/spec/values.csv"), "-o", str(tmp_path / "figures.rst")])


def test_a_row_split_over_runs_names_each_run(tmp_path):
    output = tmp_path / "figures.rst"
    main(["--config", str(CASES / "core.toml"),
          "--view", "extracted", str(RUNS / "core_tt/spec/values.csv"),
          str(RUNS / "core_corners/spec/values.csv"), "-o", str(output)])
    core = cells(output.read_text(), "midband gain of the drawn core")
    assert core[2:8] == ["extracted", "45.84", "45.86", "45.87", "3", "core_tt, core_corners"]


def test_a_view_before_any_configuration_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["--view", "extracted", str(RUNS / "rombo_front/spec/values.csv"),
              "--config", str(CASES / "front.toml"), "-o", str(tmp_path / "figures.rst")])


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(RunError):
        main(["--config", str(CASES / "absent.toml"),
              "--view", "extracted", str(RUNS / "rombo_front/spec/values.csv"),
              "-o", str(tmp_path / "figures.rst")])


def test_deck_benches_come_from_the_rows():
    assert deck_benches(CASES / "front.toml") == ["amp_ac", "amp_noise"]


def test_corner_plot_needs_every_corner_and_its_samples(tmp_path):
    # good.csv has the mismatch samples of two corners only
    with pytest.raises(RunError):
        hp_corner(CASES / "good.csv", tmp_path / "hp.png")
    with pytest.raises(RunError):
        gain_phase(CASES, tmp_path / "gain.png")


