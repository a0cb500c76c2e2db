from pathlib import Path

import pytest

from rombo import noise_split
from rombo.noise_split import SplitError, device_shares, figures, read_raw, subcircuits, tail_line

CASES = Path(__file__).parent / "cases" / "noise_split"


def test_device_shares_of_a_known_split():
    shares, total = device_shares(read_raw(CASES / "good.raw"))
    assert total == pytest.approx(25e-12)
    assert shares == {"xbias.x4": pytest.approx(9e-12), "xamp.x9": pytest.approx(16e-12)}


def test_device_shares_refuses_sums_that_miss_the_total():
    vectors = read_raw(CASES / "good.raw")
    vectors["v(inoise_total)"] = 2 * vectors["v(inoise_total)"]
    with pytest.raises(SplitError, match="device sums"):
        device_shares(vectors)


def test_read_raw_refuses_short_garbled_and_missing_files():
    with pytest.raises(SplitError, match="values for"):
        read_raw(CASES / "short.raw")
    with pytest.raises(SplitError, match="unparsed value"):
        read_raw(CASES / "garbled.raw")
    with pytest.raises(OSError):
        read_raw(CASES / "absent.raw")


def test_tail_line_follows_the_stacks_and_leaves_the_mirrors_out():
    cells = subcircuits(CASES / "cells.spice", ("rf_bias", "rf_amp"))
    assert tail_line(cells) == {"xbias.x1", "xbias.x2", "xbias.x3", "xbias.x4", "xbias.x5", "xamp.x2", "xamp.x3"}


def test_tail_line_must_reach_both_cells():
    cells = subcircuits(CASES / "cells.spice", ("rf_bias", "rf_amp"))
    del cells["rf_amp"]["x2"]
    with pytest.raises(SplitError, match="tail line"):
        tail_line(cells)


def test_figures_sum_the_shares_in_square_microvolts():
    cells = subcircuits(CASES / "cells.spice", ("rf_bias", "rf_amp"))
    shares = {name: 1e-12 for name in tail_line(cells)}
    shares.update({"xbias.x6": 2e-12, "xbias.x7": 3e-12, "xamp.x1": 4e-12})
    result = figures(shares, sum(shares.values()), cells)
    assert result["tail_uv2"] == pytest.approx(7.0)
    assert result["shared_uv2"] == pytest.approx(10.0)
    assert result["channel_uv2"] == pytest.approx(6.0)
    assert result["total_uv2"] == pytest.approx(16.0)


def test_figures_refuse_a_tail_device_without_noise():
    cells = subcircuits(CASES / "cells.spice", ("rf_bias", "rf_amp"))
    with pytest.raises(SplitError, match="no noise"):
        figures({"xbias.x1": 1e-12}, 1e-12, cells)


def test_subcircuits_needs_both_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt rf_bias VDDA VSS\n.ends\n")
    with pytest.raises(SplitError, match="rf_amp"):
        subcircuits(path, ("rf_bias", "rf_amp"))


def test_main_fails_without_its_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_split.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_split.main() == 1
    assert "error" in capsys.readouterr().out
