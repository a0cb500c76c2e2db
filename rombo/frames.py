"""Slot, settling and power figures of a multiplexed record."""

import numpy as np

from .measure import crossings, value_at

CHANNELS = 4
WARMUP_SLOTS = 4
MEASURED_SLOTS = 8
DWELL_SLOTS = 4
SETTLE_AFTER = 1.5e-6
SAMPLE_BEFORE_EDGE = 20e-9
MIN_STEP = 1.0
RESOLUTION = 10e-3


def slot_channel(slot):
    return slot % CHANNELS + 1


def frame_figures(t, clk, sample, sync, logic_supply, order):
    """Figures of a record of warm-up, measured and dwell slots, each slot starting on a rising CLK edge.

    order lists the channels from the highest expected level to the lowest. A slot counts when its
    sample ranks in its frame where its own channel should, lies more than RESOLUTION from every other
    sample of that frame, and SYNC is high in channel 1's slot only.
    """
    if sorted(order) != list(range(1, CHANNELS + 1)):
        raise ValueError(f"order {order} is not a ranking of the {CHANNELS} channels")
    edges = crossings(t, clk, logic_supply / 2, +1)
    needed = WARMUP_SLOTS + MEASURED_SLOTS + DWELL_SLOTS + 1
    if edges.size != needed:
        raise ValueError(f"found {edges.size} rising clock edges, the record needs exactly {needed}")

    measured = range(WARMUP_SLOTS, WARMUP_SLOTS + MEASURED_SLOTS)
    dwell = range(WARMUP_SLOTS + MEASURED_SLOTS, needed - 1)
    for slot in measured:
        if edges[slot + 1] - edges[slot] <= SETTLE_AFTER + SAMPLE_BEFORE_EDGE:
            raise ValueError(f"slot {slot} is too short to sample {SETTLE_AFTER * 1e6:g} us after its edge")

    level = {}
    for slot in dwell:
        level[slot_channel(slot)] = value_at(t, sample, edges[slot + 1] - SAMPLE_BEFORE_EDGE)[0]
    if sorted(level) != list(range(1, CHANNELS + 1)):
        raise ValueError("the dwell slots do not cover every channel")
    steps = [abs(level[k] - level[k % CHANNELS + 1]) for k in range(1, CHANNELS + 1)]

    errors = []
    for slot in measured:
        settled = value_at(t, sample, edges[slot] + SETTLE_AFTER)[0]
        errors.append(abs(settled - level[slot_channel(slot)]))

    slots_ok = 0
    for first in range(WARMUP_SLOTS, WARMUP_SLOTS + MEASURED_SLOTS, CHANNELS):
        frame = range(first, first + CHANNELS)
        ends = value_at(t, sample, edges[first + 1:first + CHANNELS + 1] - SAMPLE_BEFORE_EDGE)
        ranked = [frame[i] for i in np.argsort(-ends, kind="stable")]
        for position, slot in enumerate(frame):
            channel = slot_channel(slot)
            distinct = np.all(np.abs(np.delete(ends, position) - ends[position]) > RESOLUTION)
            middle = (edges[slot] + edges[slot + 1]) / 2
            sync_high = value_at(t, sync, middle)[0] > logic_supply / 2
            if distinct and ranked.index(slot) == order.index(channel) and sync_high == (channel == 1):
                slots_ok += 1

    return {
        "levels": level,
        "min_step_v": min(steps),
        "settle_mv": 1e3 * max(errors),
        "slots_ok": slots_ok,
        "window": (edges[WARMUP_SLOTS], edges[WARMUP_SLOTS + MEASURED_SLOTS]),
    }


def time_mean(t, values, window):
    start, stop = window
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("power window outside the record")
    inside = (t >= start) & (t <= stop)
    return np.trapezoid(np.asarray(values)[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def mean_power(t, supplies, window):
    """Mean of the summed v*i products over window; supplies is a list of (voltage, current drawn) arrays."""
    return time_mean(t, sum(np.asarray(v) * np.asarray(i) for v, i in supplies), window)


def mean_current(t, current, window):
    return time_mean(t, current, window)
