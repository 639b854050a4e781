import re

import numpy as np

from .netlist import TERMINALS, instances

# a held transient either fails at its first point, in the held transient itself or at the first
# point of the analysis after it, or gets through; which steps pass changes with the corner and the
# codes rather than with the step's size, so each bench tries a short schedule of them in turn
FIRST_POINT_FAILED = re.compile(r"operating point could not be simulated|transient op failed|initial timepoint", re.I)

# held transients that reach bias_gen's settled operating point, step and length, tried in this
# order. Its pbias line carries about 17,300 um2 of lv PMOS gate from a 100 uA diode and settles over
# microseconds, and dac_bias's reference is not yet up after 1.5 us at ss_hot. A try fails at its
# first point, where an hbt's self-heating can turn to nan from the state that newton left, so the
# cheap steps come first and a failed try costs about 5 CPU seconds. 5 ns passes at tt and ss_cold
# and 600 ps at ss_hot, where 700 ps to 20 ns fail
SETTLED = ((5e-9, 2e-6), (1e-9, 2e-6), (600e-12, 2e-6), (400e-12, 2e-6), (300e-12, 2e-6), (200e-12, 2e-6),
           (100e-12, 2e-6))

# a run whose bias nodes drift by more than this over its timed part did not start from the bias's
# settled state, and fails
DRIFT_LIMIT = 1e-3
BIAS_SUPPLIES = ("vdd", "vcc", "gnd")


def command(entry):
    """Control line of one schedule entry: a held transient of (step, length) in seconds, with every
    source at its t = 0 value, or no line for None, a plain operating point."""
    if entry is None:
        return ""
    step, length = entry
    if not 0 < step < length:
        raise ValueError(f"a held transient of {step:g} s steps over {length:g} s")
    return f"optran 0 0 0 {step:.4g} {length:.4g} 0"


def describe(entry):
    if entry is None:
        return "a plain operating point"
    step, length = entry
    return f"{1e12 * step:.0f} ps steps over {1e9 * length:.0f} ns"


def first_point(schedule, attempt, report=print):
    """Runs attempt(entry) for each entry of the schedule in turn until a run gets past its first point.

    attempt returns the exit status and log text of its run. Returns the entry, status and log of
    the first run whose log shows no failed first point; the caller still checks them for any other
    failure. Raises RuntimeError when every entry failed there."""
    if not schedule:
        raise ValueError("the schedule holds no entry")
    for entry in schedule:
        status, text = attempt(entry)
        if not FIRST_POINT_FAILED.search(text):
            return entry, status, text
        if report:
            report(f"no first point with {describe(entry)}")
    raise RuntimeError("no first point with " + ", ".join(describe(entry) for entry in schedule))


def bias_nodes(text, line):
    """Saved names of the nets that a bias_gen instance line holds, its supplies left out."""
    found = instances(text, line)
    _, _, ports = found[0]
    rails = {node for port, node in ports.items() if port in BIAS_SUPPLIES} | {"0"}
    nodes = {node for _, cell, pins in found if cell in TERMINALS for node in pins.values()} - rails
    if not nodes:
        raise ValueError(f"no bias net under {line.split()[0]}")
    return sorted(nodes)


def period_average(time, signal, start, periods, period):
    """Mean of a signal over whole periods from start."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    stop = start + periods * period
    # a femtosecond of slack for the rounding of a window that ends at the run's last point
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError("the averaging window lies outside the run")
    grid = np.linspace(start, stop, 200 * periods + 1)
    values = np.interp(grid, time, signal)
    return float(np.sum(values[1:] + values[:-1]) / 2 / (len(grid) - 1))


def bias_drift(time, waveforms, start, stop, period):
    """Change of each bias node's mean over one period, from the start of a run's timed part to its end."""
    if not waveforms:
        raise ValueError("no bias node to read")
    if stop - start < 2 * period * (1 - 1e-9):
        raise ValueError("the timed part holds fewer than two periods")
    return {node: period_average(time, values, stop - period, 1, period) - period_average(time, values, start, 1, period)
            for node, values in waveforms.items()}


def checked_drift(name, drifts, limit=DRIFT_LIMIT):
    """The largest drift of a run's bias nodes, printed; a run beyond the limit fails."""
    if not drifts:
        raise ValueError(f"run {name}: no bias node to check")
    node = max(drifts, key=lambda key: abs(drifts[key]) if np.isfinite(drifts[key]) else np.inf)
    value = drifts[node]
    print(f"bias drift in {name}: {1e3 * value:+.3f} mV at {node}", flush=True)
    if not abs(value) <= limit:
        raise RuntimeError(f"run {name}: {node} drifts by {1e3 * value:.3g} mV over the timed part, beyond {1e3 * limit:g} mV")
    return abs(value)


def run_drift(name, raw, nodes, start, stop, period):
    """Checks the named bias nodes of one run's raw vectors over its timed part; returns the largest drift."""
    missing = [node for node in nodes if f"v({node})" not in raw]
    if missing or not nodes:
        raise RuntimeError(f"run {name} saved no {', '.join(missing) or 'bias node'}")
    return checked_drift(name, bias_drift(raw["time"], {node: raw[f"v({node})"] for node in nodes}, start, stop, period))
