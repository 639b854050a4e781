"""The lane's clocks: the eight ph phases of the word clock, the cml clocks and their published window."""
import numpy as np

WORD = 4e-9
SLOT = 0.5e-9
PHASE_EDGE = 60e-12
CLOCK_PERIOD = {2: 500e-12, 4: 250e-12, 8: 125e-12}
CLOCK_EDGE = {2: 60e-12, 4: 40e-12, 8: 25e-12}
CML_SWING = 0.3

# falling edge of each cml clock after a rising ph edge, between the mid-points of the sources' edges
# ahead of the phases' 100 ohm and the clocks' 50 ohm, not at the lane's pins: the window common to every
# corner, in which every clock may lie anywhere while each stage's inputs keep their setup and hold,
# from the serialiser bench's margins at four corners on the settled bias (design notes, Clock window)
WINDOW = {2: (0.605e-9, 0.6979e-9), 4: (0.81655e-9, 0.83055e-9), 8: (0.86855e-9, 0.88255e-9)}


def centre():
    return {rate: 0.5 * (low + high) for rate, (low, high) in WINDOW.items()}


def ends():
    """The two runs that put every clock at an end of its window, with neighbours at opposite ends,
    so that the spacing between each stage's clock and the clock of the stage ahead of it reaches both of its limits."""
    first = {2: WINDOW[2][0], 4: WINDOW[4][1], 8: WINDOW[8][0]}
    second = {2: WINDOW[2][1], 4: WINDOW[4][0], 8: WINDOW[8][1]}
    return {"early_2g": first, "late_2g": second}


def pwl(points):
    """A PWL list from (time, value) pairs, dropping repeated times."""
    text, last = [], -1.0
    for time, value in points:
        if time <= last:
            continue
        text.append(f"{time:.6e} {value:.6g}")
        last = time
    return " ".join(text)


def square(period, first_rise, high_time, edge, low, high, stop):
    """(time, value) corners of a clock that starts at its level at t = 0."""
    phase = (-first_rise) % period
    level = high if phase < high_time else low
    points = [(0.0, level)]
    rise = first_rise - period * np.ceil(first_rise / period)
    while rise < stop:
        for start, target in ((rise, high), (rise + high_time, low)):
            if start > 0:
                points += [(start - edge / 2, low if target == high else high), (start + edge / 2, target)]
        rise += period
    return points


def clock_sources(first_launch, falls, vdd, vcc, stop):
    """Phases through 100 ohm and cml clocks from 50 ohm sources, falling edges at falls after a rising ph edge."""
    lines = ["* ph phases through the clock tree's drive"]
    for k in range(8):
        points = square(WORD, first_launch + k * SLOT, WORD / 2, PHASE_EDGE, 0, vdd, stop)
        lines += [f"vph{k} ph{k}_src 0 pwl({pwl(points)})", f"rph{k} ph{k}_src ph{k} 100"]

    lines += ["", "* cml clocks from 50 ohm sources"]
    for rate, fall in falls.items():
        period = CLOCK_PERIOD[rate]
        rise = first_launch + fall + period / 2
        high = square(period, rise, period / 2, CLOCK_EDGE[rate], vcc - CML_SWING, vcc, stop)
        low = [(time, 2 * vcc - CML_SWING - value) for time, value in high]
        lines += [f"vck{rate}p ck{rate}p_src 0 pwl({pwl(high)})", f"rck{rate}p ck{rate}p_src ck{rate}_p 50",
                  f"vck{rate}n ck{rate}n_src 0 pwl({pwl(low)})", f"rck{rate}n ck{rate}n_src ck{rate}_n 50"]
    return lines
