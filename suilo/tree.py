import numpy as np

from .prbs import STREAMS, SLOTS, slots_of

SLOT_PS = 500
PERIOD_PS = {2: 500, 4: 250, 8: 125}


def clock(time_ps, period_ps, fall_ps):
    """Level of a 50% clock whose falling edges lie at fall_ps + k * period_ps."""
    return ((time_ps - fall_ps) % period_ps) >= period_ps // 2


def latch(data, enable):
    """A level-sensitive latch: follows data while enable is high, else holds."""
    out = np.empty_like(data)
    held = data[0]
    for n in range(len(data)):
        if enable[n]:
            held = data[n]
        out[n] = held
    return out


def mux2(d0, d1, clk):
    """mux2_cml: D0 through one latch, D1 through two, both sampled on the falling edge;
    the selector passes D0 while the clock is low and D1 while it is high."""
    first = latch(d0, clk)
    second = latch(latch(d1, clk), ~clk)
    return np.where(clk, second, first)


def serialise(words, fall_ps=None):
    """Serial output of the CML tree, one sample per ps, for 64-bit words given to the
    mux8_cmos slots; word w fills slot windows from w * 4000 ps on."""
    fall_ps = fall_ps or {2: 250, 4: 375, 8: 437}
    time = np.arange(len(words) * SLOTS * SLOT_PS)
    streams = np.zeros((STREAMS, len(time)), dtype=bool)
    for index, word in enumerate(words):
        table = slots_of(word)
        for slot in range(SLOTS):
            start = (index * SLOTS + slot) * SLOT_PS
            streams[:, start:start + SLOT_PS] = table[:, slot, None].astype(bool)
    clocks = {rate: clock(time, PERIOD_PS[rate], fall_ps[rate]) for rate in PERIOD_PS}
    stage2 = [mux2(streams[s], streams[s + 4], clocks[2]) for s in range(4)]
    stage4 = [mux2(stage2[a], stage2[a + 2], clocks[4]) for a in range(2)]
    return mux2(stage4[0], stage4[1], clocks[8]), time
