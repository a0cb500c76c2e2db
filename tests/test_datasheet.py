from pathlib import Path

import pytest

from rombo.datasheet import RunError, main, read_values, summarise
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


def test_table_lists_each_view_and_leaves_out_stretch_rows(tmp_path):
    output = tmp_path / "figures.rst"
    main(["--config", str(CASES / "rows.toml"),
          "--view", "extracted", str(CASES / "good.csv"),
          "--view", "schematic", str(CASES / "reversed.csv"),
          "-o", str(output)])
    text = output.read_text()
    assert "noise, stretch" not in text
    # each run holds gain, and the extracted one the model's own gain row too
    assert text.count("- extracted") == 1 and text.count("- schematic") == 1
    assert text.count("     - model\n") == 1
    assert "45 to 47 dB" in text and "45.84" in text
    # a row that no run measured is listed, with no figures
    assert "model against transistors" in text and "- none" in text


def test_model_rows_give_the_model_view_of_their_row(tmp_path):
    output = tmp_path / "figures.rst"
    main(["--config", str(CASES / "rows.toml"),
          "--view", "extracted", str(CASES / "good.csv"),
          "--model", str(CASES / "good.csv"), "--model-row", "gain=model_midband",
          "-o", str(output)])
    text = output.read_text()
    assert "model midband gain" not in text
    model = text.index("- model")
    least, typical, greatest = (cell.strip() for cell in text[model:].split("- ")[2:5])
    assert (least, typical, greatest) == ("45.88", "45.91", "45.95")


def test_a_model_row_with_no_figures_fails(tmp_path):
    with pytest.raises(RunError):
        main(["--config", str(CASES / "rows.toml"),
              "--view", "extracted", str(CASES / "good.csv"),
              "--model", str(CASES / "good.csv"), "--model-row", "hp_corner=model_hp_corner",
              "-o", str(tmp_path / "figures.rst")])


def test_corner_plot_needs_every_corner_and_its_samples(tmp_path):
    # good.csv has the mismatch samples of two corners only
    with pytest.raises(RunError):
        hp_corner(CASES / "good.csv", tmp_path / "hp.png")
    with pytest.raises(RunError):
        gain_phase(CASES, tmp_path / "gain.png")


def test_a_logic_row_is_named_for_its_bench(tmp_path):
    output = tmp_path / "figures.rst"
    main(["--config", str(CASES / "rows.toml"), "--view", "extracted", str(CASES / "good.csv"),
          "-o", str(output)])
    text = output.read_text()
    block = text[text.index("sequencer bench"):]
    assert "- RTL and gate level" in block and "- extracted" not in block
