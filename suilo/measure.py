import numpy as np

# device voltage limits: the HBTs' vce_max from the kit's models, lv MOS at 1.2 V plus 10%, and hv MOS
# at the 3.3 V that the SG13G2 Process Specification (Rev. 1.2, sections 2.4 and 2.5) gives for
# VGS, read on every terminal pair, which lies below its drain-source and junction breakdown
LIMITS = {"npn13g2": 1.6, "npn13g2v": 2.2, "sg13_lv_nmos": 1.32, "sg13_lv_pmos": 1.32, "sg13_hv_nmos": 3.3,
          "sg13_hv_pmos": 3.3}


def sample(time, signal, instants):
    """Signal at the given instants, linearly interpolated; every instant must lie in the run."""
    time, signal, instants = np.asarray(time), np.asarray(signal), np.asarray(instants, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise ValueError("the waveform is empty or its time and value lengths differ")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"sampling from {instants.min():.4g} s to {instants.max():.4g} s lies outside the run")
    return np.interp(instants, time, signal)


def eye_opening(samples, bits):
    """Lowest sampled one less the highest sampled zero."""
    bits = np.asarray(bits).astype(bool)
    if bits.all() or not bits.any():
        raise ValueError("an eye needs both ones and zeros")
    return samples[bits].min() - samples[~bits].max()


def align(time, signal, bits, unit_interval, earliest, latest, step=0.5e-12):
    """Centre time of the first bit that gives the widest eye, searched between earliest and latest."""
    candidates = np.arange(earliest, latest, step)
    if not len(candidates):
        raise ValueError("the search window for the first bit is empty")
    offsets = unit_interval * np.arange(len(bits))
    if candidates[-1] + offsets[-1] > time[-1] or candidates[0] < time[0]:
        raise ValueError("the bits to compare run past the end of the simulation")
    openings = np.array([eye_opening(sample(time, signal, start + offsets), bits) for start in candidates])
    best = int(np.argmax(openings))
    # centre of the plateau within 5% of the widest opening, since a flat eye has no single peak
    near = openings >= openings[best] - 0.05 * abs(openings[best])
    first = last = best
    while first > 0 and near[first - 1]:
        first -= 1
    while last < len(near) - 1 and near[last + 1]:
        last += 1
    return 0.5 * (candidates[first] + candidates[last])


def settled_levels(samples, bits, run=4):
    """Mean sampled level of ones and of zeros that end a run of at least `run` equal bits."""
    bits = np.asarray(bits).astype(int)
    ones, zeros = [], []
    for n in range(run - 1, len(bits)):
        window = bits[n - run + 1:n + 1]
        if window.all():
            ones.append(samples[n])
        elif not window.any():
            zeros.append(samples[n])
    if not ones or not zeros:
        raise ValueError(f"the bits hold no run of {run} ones and {run} zeros")
    return float(np.mean(ones)), float(np.mean(zeros))


def bit_errors(samples, bits, threshold):
    """Sampled bits on the wrong side of the threshold."""
    samples, bits = np.asarray(samples), np.asarray(bits)
    if not len(bits) or len(samples) != len(bits):
        raise ValueError(f"{len(samples)} samples for {len(bits)} bits")
    return int(np.count_nonzero((samples > threshold) != bits.astype(bool)))


def crossing(time, signal, level, earliest, latest):
    """First time in the window at which the signal crosses the level, interpolated."""
    time, signal = np.asarray(time), np.asarray(signal)
    inside = np.flatnonzero((time >= earliest) & (time <= latest))
    if len(inside) < 2:
        raise ValueError("the window for the crossing holds no points")
    above = signal[inside] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not len(changes):
        raise ValueError(f"no crossing of {level:.4g} between {earliest:.4g} s and {latest:.4g} s")
    first, second = inside[changes[0]], inside[changes[0] + 1]
    fraction = (level - signal[first]) / (signal[second] - signal[first])
    return time[first] + fraction * (time[second] - time[first])


def average_power(time, volts, current, start, stop):
    """Mean power that a supply delivers over a window; ngspice counts a delivered current negative."""
    time, current = np.asarray(time), np.asarray(current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return -volts * float(np.mean(np.interp(grid, time, current)))


def energy_per_bit(powers, bit_rate):
    """Energy per bit from the supplies' mean powers."""
    if not powers:
        raise ValueError("no supply power was given")
    return sum(powers.values()) / bit_rate


def stress(kind, terminals):
    """Highest voltage a device sees against its limit: Vce for an HBT, every pair for a MOS."""
    if kind.startswith("npn"):
        return np.max(terminals["c"] - terminals["e"])
    names = sorted(terminals)
    return max(np.max(np.abs(terminals[a] - terminals[b])) for a in names for b in names if a < b)


def margins(devices):
    """Margin of each device to its voltage limit.

    devices maps a name to (model, {terminal: waveform})."""
    if not devices:
        raise ValueError("no device was given")
    found = {}
    for name, (model, terminals) in devices.items():
        if model not in LIMITS:
            raise ValueError(f"{name}: no voltage limit for model {model}")
        found[name] = float(LIMITS[model] - stress(model, terminals))
    return found


def soa_margin(devices):
    """Least margin of any device to its voltage limit, and the device that has it."""
    found = margins(devices)
    name = min(found, key=found.get)
    return found[name], name
