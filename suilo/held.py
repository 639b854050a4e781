import re

# a held transient either fails at its first point, in the held transient itself or at the first
# point of the analysis after it, or gets through; which steps pass changes with the corner and the
# codes rather than with the step's size, so each bench tries a short schedule of them in turn
FIRST_POINT_FAILED = re.compile(r"operating point could not be simulated|transient op failed|initial timepoint", re.I)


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
