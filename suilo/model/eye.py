import numpy as np
import scipy.signal

from .. import measure

UI = 62.5e-12
BER = 1e-12


# superposition of edge responses
# the vcsel and the open-collector pair answer a rising and a falling edge differently, so no
# single pulse holds for both. the measured rising step goes at each 0 to 1 transition and the
# falling step at each 1 to 0 transition. this holds where the answer to an edge depends only
# on the level it leaves, and misses the interaction of edges closer than the driver settles.

def samples_per_bit(response, ui=UI):
    per_bit = ui / response["step"]
    if abs(per_bit - round(per_bit)) > 1e-6:
        raise ValueError(f"the unit interval is no whole number of {response['step']:.3g} s steps")
    return int(round(per_bit))


def swing(response):
    amplitude = response["high"] - response["low"]
    if not amplitude > 0:
        raise ValueError("the response has no positive swing")
    return amplitude


def waveform(response, bits, ui=UI):
    """VCSEL current for a bit sequence, bit n starting at n UI, the line resting low before bit 0."""
    bits = np.asarray(bits).astype(int)
    if not len(bits) or set(np.unique(bits)) - {0, 1}:
        raise ValueError("the bits are empty or not 0 and 1")
    per_bit = samples_per_bit(response, ui)
    rise, fall = np.asarray(response["rise"]), np.asarray(response["fall"])
    if len(rise) != len(fall):
        raise ValueError("the rising and falling responses differ in length")
    amplitude = swing(response)
    memory = len(rise)
    current = np.full(len(bits) * per_bit + memory, float(response["low"]))

    # past its stored memory an edge counts exactly plus or minus imod, so small
    # settling errors never pile up over a long sequence
    previous = 0
    for n, bit in enumerate(bits):
        if bit == previous:
            continue
        start = n * per_bit
        current[start:start + memory] += rise if bit else fall
        current[start + memory:] += amplitude if bit else -amplitude
        previous = bit
    time = np.arange(len(current)) * response["step"]
    return time, current


def edge_delay(response):
    """Time from an edge of the source to the mid-level crossing of the rising response."""
    rise = np.asarray(response["rise"])
    above = np.flatnonzero(rise >= 0.5 * swing(response))
    if not len(above):
        raise ValueError("the rising response never reaches half its swing")
    index = above[0]
    if index == 0:
        return 0.0
    fraction = (0.5 * swing(response) - rise[index - 1]) / (rise[index] - rise[index - 1])
    return (index - 1 + fraction) * response["step"]


def prbs_eye(response, bits, first=0, ui=UI):
    """Eye of bits[first:] by superposition, measured as the lane measures its own run.

    Returns the eye height, the low-frequency Imod (settled ones less settled zeros), their
    ratio and the centre of the first compared bit."""
    bits = np.asarray(bits).astype(int)
    compared = bits[first:]
    time, current = waveform(response, bits, ui)
    earliest = first * ui + edge_delay(response)
    centre = measure.align(time, current, compared, ui, earliest, earliest + ui)
    samples = measure.sample(time, current, centre + ui * np.arange(len(compared)))
    high, low = measure.settled_levels(samples, compared)
    height = measure.eye_opening(samples, compared)
    return {"eye_height": height, "imod_lf": high - low, "ratio": height / (high - low), "centre": centre}


def prbs_eye_ratio(response, bits, first=0, ui=UI):
    """PRBS eye height over the low-frequency Imod, noise and jitter off."""
    return prbs_eye(response, bits, first, ui)["ratio"]


# statistical eye
# bits are independent and equally likely. a sample is the settled level of the bit `memory`
# ui back plus the edges since then, each set by the pair of bits around it, so the
# distribution is carried bit by bit with the last bit as its state.

def edge_values(response, delays):
    """Rising and falling response at each delay after its edge, zero before and plus or minus Imod past the memory."""
    delays = np.asarray(delays, dtype=float)
    amplitude = swing(response)
    step = response["step"]
    rise, fall = np.asarray(response["rise"]), np.asarray(response["fall"])
    grid = np.arange(len(rise)) * step
    inside = (delays >= 0) & (delays <= grid[-1])
    rising = np.where(delays > grid[-1], amplitude, 0.0)
    falling = np.where(delays > grid[-1], -amplitude, 0.0)
    rising[inside] = np.interp(delays[inside], grid, rise)
    falling[inside] = np.interp(delays[inside], grid, fall)
    return rising, falling


def shifted(histogram, shift):
    """Each row moved up by its own shift in bins, split linearly between neighbouring bins."""
    rows, bins = histogram.shape
    result = np.zeros_like(histogram)
    for row in range(rows):
        whole = int(np.floor(shift[row]))
        part = shift[row] - whole
        for offset, weight in ((whole, 1 - part), (whole + 1, part)):
            if weight == 0 or abs(offset) >= bins:
                continue
            if offset >= 0:
                result[row, offset:] += weight * histogram[row, :bins - offset]
            else:
                result[row, :offset] += weight * histogram[row, -offset:]
    return result


def isi_histograms(response, phases, levels, memory=None, ui=UI):
    """Distribution of the sampled current on the grid `levels` for a sent 1 and a sent 0.

    phases are sampling times after the source edge of the sampled bit; each row of the
    result belongs to one phase and sums to 1."""
    phases = np.asarray(phases, dtype=float)
    levels = np.asarray(levels, dtype=float)
    width = levels[1] - levels[0]
    amplitude = swing(response)
    if memory is None:
        memory = int(np.ceil(len(response["rise"]) * response["step"] / ui))
    latest = int(np.floor(phases.max() / ui))

    def start(level):
        histogram = np.zeros((len(phases), len(levels)))
        histogram[:, 0] = 1.0
        return shifted(histogram, np.full(len(phases), (level - levels[0]) / width))

    results = {}
    for cursor in (1, 0):
        # state: distribution given the most recent bit, weighted by its probability
        state = {0: 0.5 * start(response["low"]), 1: 0.5 * start(response["high"])}
        for k in range(-memory + 1, latest + 1):
            rising, falling = edge_values(response, phases - k * ui)
            values = [cursor] if k == 0 else [0, 1]
            chance = 1.0 if k == 0 else 0.5
            following = {}
            for bit in values:
                moved = state[bit] * chance
                other = state[1 - bit] * chance
                edge = rising if bit else falling
                following[bit] = moved + shifted(other, edge / width)
            state = {bit: following.get(bit, np.zeros_like(state[0])) for bit in (0, 1)}
        total = state[0] + state[1]
        results[cursor] = total / total.sum(axis=1, keepdims=True)
    return results[1], results[0]


def jitter_weights(rj, dcd, spacing):
    """Offsets and weights of the sampling-time spread: dual Dirac of DCD/2 each side with Gaussian RJ."""
    reach = dcd / 2 + 7 * max(rj, spacing)
    offsets = np.arange(-reach, reach + spacing / 2, spacing)
    if rj > 0:
        weights = 0.5 * (np.exp(-0.5 * ((offsets - dcd / 2) / rj) ** 2) + np.exp(-0.5 * ((offsets + dcd / 2) / rj) ** 2))
    else:
        weights = np.zeros_like(offsets)
        for side in (-dcd / 2, dcd / 2):
            weights[np.argmin(np.abs(offsets - side))] += 0.5
    return offsets, weights / weights.sum()


def jittered(histograms, phases, rj, dcd):
    """Histograms averaged over the sampling-time spread, phases outside the grid held at its ends."""
    spacing = phases[1] - phases[0]
    offsets, weights = jitter_weights(rj, dcd, spacing / 4)
    count = len(phases)
    spread = np.zeros((count, count))
    rows = np.arange(count)
    for offset, weight in zip(offsets, weights):
        position = np.clip(rows + offset / spacing, 0, count - 1)
        lower = np.floor(position).astype(int)
        upper = np.minimum(lower + 1, count - 1)
        part = position - lower
        np.add.at(spread, (rows, lower), weight * (1 - part))
        np.add.at(spread, (rows, upper), weight * part)
    return spread @ histograms


def with_noise(histograms, levels, noise):
    """Each row convolved with Gaussian noise of rms `noise`, on the same grid."""
    width = levels[1] - levels[0]
    sigma = noise / width
    if sigma < 0.1:
        return histograms
    reach = int(np.ceil(8 * sigma))
    kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / sigma) ** 2)
    kernel /= kernel.sum()
    # a narrow kernel is summed from shifted copies, which keeps empty bins exactly empty; the
    # transform leaves a floor near 1e-16, harmless only where the noise is wide
    if reach > 400:
        return np.clip(scipy.signal.fftconvolve(histograms, kernel[None, :], mode="same", axes=1), 0, None)
    bins = histograms.shape[1]
    result = np.zeros_like(histograms)
    for offset, weight in zip(range(-reach, reach + 1), kernel):
        if offset >= 0:
            result[:, offset:] += weight * histograms[:, :bins - offset]
        else:
            result[:, :offset] += weight * histograms[:, -offset:]
    return result


def tail_levels(histograms, levels, ber):
    """Lowest level whose lower tail exceeds `ber`, and highest whose upper tail does, per row."""
    lower = np.cumsum(histograms, axis=1)
    upper = np.cumsum(histograms[:, ::-1], axis=1)[:, ::-1]
    low = np.array([levels[np.flatnonzero(row > ber)[0]] for row in lower])
    high = np.array([levels[np.flatnonzero(row > ber)[-1]] for row in upper])
    return low, high


def statistical_eye(response, rj=0.0, dcd=0.0, noise_one=0.0, noise_zero=0.0, ber=BER, ui=UI,
                    phase_step=0.5e-12, bins=16384, memory=32):
    """Statistical eye at `ber`: bathtub, eye height and width, and total jitter.

    rj (s rms) and dcd (s, high less low width) spread the sampling time; noise_one and
    noise_zero (A rms) are the current noise on a sent 1 and 0."""
    amplitude = swing(response)
    centre_guess = edge_delay(response) + ui / 2
    phases = centre_guess + np.arange(-0.75 * ui, 0.75 * ui + phase_step / 2, phase_step)
    levels = response["low"] + amplitude * np.linspace(-0.4, 1.4, bins)
    ones, zeros = isi_histograms(response, phases, levels, memory, ui)
    ones, zeros = jittered(ones, phases, rj, dcd), jittered(zeros, phases, rj, dcd)

    ones, zeros = with_noise(ones, levels, noise_one), with_noise(zeros, levels, noise_zero)
    threshold = response["low"] + amplitude / 2
    above = levels > threshold
    error = 0.5 * ones[:, ~above].sum(axis=1) + 0.5 * zeros[:, above].sum(axis=1)
    error = np.clip(error, 1e-300, 0.5)

    ones_low, _ = tail_levels(ones, levels, ber)
    _, zeros_high = tail_levels(zeros, levels, ber)
    opening = ones_low - zeros_high
    best = int(np.argmax(opening))

    width = open_width(phases, error, best, ber)
    return {"phases": phases, "ber": error, "eye_height": max(opening[best], 0.0), "ratio": max(opening[best], 0.0) / amplitude,
            "centre": phases[best], "eye_width": width, "tj_ui": 1 - width / ui, "threshold": threshold}


def open_width(phases, error, centre, ber):
    """Width of the run of phases around `centre` whose error rate stays at or below `ber`."""
    if error[centre] > ber:
        return 0.0
    left = right = centre
    while left > 0 and error[left - 1] <= ber:
        left -= 1
    while right < len(error) - 1 and error[right + 1] <= ber:
        right += 1
    if left == 0 or right == len(error) - 1:
        raise ValueError("the eye stays open to the edge of the phase window")
    # interpolate each wall on the log of the error rate
    def wall(inside, outside):
        a, b = np.log10(error[inside]), np.log10(error[outside])
        fraction = (np.log10(ber) - a) / (b - a)
        return phases[inside] + fraction * (phases[outside] - phases[inside])
    return wall(right, right + 1) - wall(left, left - 1)

