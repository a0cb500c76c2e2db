import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from layout_png import PictureError, rename  # noqa: E402


def test_labels_take_the_pin_table_names():
    labels = {"sel[0]": (1.0, 2.0), "clk": (3.0, 4.0)}
    assert rename(labels, ["sel[0]=SEL1", "clk=CLK"]) == {"SEL1": (1.0, 2.0), "CLK": (3.0, 4.0)}
    assert labels == {"sel[0]": (1.0, 2.0), "clk": (3.0, 4.0)}


@pytest.mark.parametrize("pair", ["sel[9]=SEL10", "clk", "=CLK", "clk="])
def test_a_rename_that_does_not_fit_fails(pair):
    with pytest.raises(PictureError):
        rename({"clk": (0.0, 0.0)}, [pair])
