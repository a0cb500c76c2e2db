import numpy as np
import pytest

from rombo import frontend_post
from rombo.frames import frame_figures, mean_current, mean_power

PERIOD = 1 / 565e3
DWELL = 20e-6
LEVELS = {1: 2.60, 2: 1.40, 3: 2.56, 4: 1.36}
TAU = 0.3e-6


def edge_times(periods):
    return np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])


def record(errors=None, order=(1, 2, 3, 4), sync_slots=None, dwell_period=DWELL, edges=None):
    """A synthetic record: each slot starts at its level plus errors[slot], which decays with TAU."""
    if edges is None:
        edges = edge_times([PERIOD] * 12 + [dwell_period] * 4)
    errors = errors or {}
    t = np.union1d(np.linspace(0, edges[-1] + 2e-6, 200001),
                   np.concatenate([edges + d for d in (-1e-9, 0, 1e-9)]))
    clk = np.zeros_like(t)
    sample = np.full_like(t, 1.9)
    sync = np.zeros_like(t)
    high = 1.2
    for slot, start in enumerate(edges[:-1]):
        stop = edges[slot + 1]
        inside = (t >= start) & (t < stop)
        clk[inside & (t < start + (stop - start) / 2)] = high
        channel = order[slot % 4]
        sample[inside] = LEVELS[channel] + errors.get(slot, 0.0) * np.exp(-(t[inside] - start) / TAU)
        if (sync_slots is None and slot % 4 == 0 and slot > 0) or (sync_slots and slot in sync_slots):
            sync[inside] = high
    clk[(t >= edges[-1]) & (t < edges[-1] + PERIOD / 2)] = high
    return t, clk, sample, sync, high


def record_ranked(**options):
    return (*record(**options), (1, 3, 2, 4))


def test_clean_record_counts_every_slot():
    result = frame_figures(*record_ranked())
    assert result["slots_ok"] == 8
    assert result["settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["min_step_v"] == pytest.approx(1.16, abs=1e-9)
    assert result["levels"][3] == pytest.approx(2.56)


@pytest.mark.parametrize("early, late", [(0.4, 0.1), (0.1, 0.4)])
def test_settle_picks_the_worst_slot_in_either_order(early, late):
    decay = np.exp(-1.5e-6 / TAU)
    result = frame_figures(*record_ranked(errors={5: early, 10: late}))
    assert result["settle_mv"] == pytest.approx(1e3 * max(early, late) * decay, rel=1e-3)


def test_settle_sign_does_not_matter():
    decay = np.exp(-1.5e-6 / TAU)
    result = frame_figures(*record_ranked(errors={6: -0.3}))
    assert result["settle_mv"] == pytest.approx(300 * decay, rel=1e-3)


def test_swapped_channels_one_and_three_fail_their_slots():
    result = frame_figures(*record_ranked(order=(3, 2, 1, 4)))
    assert result["slots_ok"] == 4


def test_repeated_pair_scan_fails():
    result = frame_figures(*record_ranked(order=(1, 2, 1, 2)))
    assert result["slots_ok"] < 8


def test_misplaced_sync_fails_its_slots():
    result = frame_figures(*record_ranked(sync_slots={7, 11}))
    assert result["slots_ok"] == 4


def test_two_level_ranking_misses_the_swap():
    t, clk, sample, sync, high = record()
    result = frame_figures(t, clk, sample, sync, high, (3, 1, 2, 4))
    assert result["slots_ok"] == 4


def test_ranking_must_name_every_channel():
    with pytest.raises(ValueError, match="ranking"):
        frame_figures(*record(), (1, 1, 2, 4))


def test_missing_clock_edge_is_an_error():
    edges = edge_times([PERIOD] * 11 + [DWELL] * 4)
    with pytest.raises(ValueError, match="rising clock edges"):
        frame_figures(*record_ranked(edges=edges))


def test_short_slots_cannot_be_sampled():
    edges = edge_times([1.2e-6] * 12 + [DWELL] * 4)
    with pytest.raises(ValueError, match="too short"):
        frame_figures(*record_ranked(edges=edges))


def test_mean_power_of_known_supplies():
    t = np.linspace(0, 10e-6, 1001)
    vdda = np.full_like(t, 3.3)
    idda = np.where(t < 5e-6, 100e-6, 300e-6)
    vddd = np.full_like(t, 1.2)
    iddd = np.full_like(t, 10e-6)
    power = mean_power(t, [(vdda, idda), (vddd, iddd)], (0.0, 10e-6))
    assert power == pytest.approx(3.3 * 200e-6 + 1.2 * 10e-6, rel=1e-2)
    with pytest.raises(ValueError):
        mean_power(t, [(vdda, idda)], (5e-6, 20e-6))


def test_mean_current_of_a_stepped_supply():
    t = np.linspace(0, 10e-6, 1001)
    current = np.where(t < 2.5e-6, 100e-6, 200e-6)
    assert mean_current(t, current, (0.0, 10e-6)) == pytest.approx(175e-6, rel=1e-2)
    assert mean_current(t, current, (5e-6, 10e-6)) == pytest.approx(200e-6, rel=1e-6)
    with pytest.raises(ValueError):
        mean_current(t, current, (-1e-6, 5e-6))


def post_data(levels=LEVELS):
    global LEVELS
    saved, LEVELS = LEVELS, levels
    try:
        t, clk, sample, sync, high = record()
    finally:
        LEVELS = saved
    data = {"time": t, "clk": clk, "samp": sample, "sync": sync, "vcm": np.full_like(t, 2.4),
            "vdda": np.full_like(t, 3.3), "idda": np.full_like(t, 150e-6),
            "vddd": np.full_like(t, high), "iddd": np.full_like(t, 1e-6)}
    for k in range(1, 5):
        data[f"out{k}"] = np.full_like(t, 2.4 - (0.0 if k in (1, 3) else 1.2))
    return data


def test_post_prints_every_figure():
    lines, ok = frontend_post.figures(post_data())
    text = "\n".join(lines)
    assert ok
    assert "slots_ok = 8" in text
    assert "settle_mv = 0" in text
    assert "power_mw = 0.496" in text
    # each supply's own current, not their sum and not swapped
    assert "idda_ua = 150\n" in text + "\n" and "iddd_ua = 1\n" in text + "\n"
    assert "out_above_vcm_mv = 0" in text


def test_post_withholds_settling_when_steps_are_small():
    lines, ok = frontend_post.figures(post_data({1: 2.6, 2: 1.7, 3: 2.56, 4: 1.36}))
    text = "\n".join(lines)
    assert not ok
    assert "settle_mv" not in text
    assert "min_step_v = 0.86" in text


def test_post_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        frontend_post.main()


def test_post_fails_on_a_transient_operating_point(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend_post.main() == 1
    assert "transient" in capsys.readouterr().out
