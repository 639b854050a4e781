import sys

import numpy as np


def eye_traces(time, current, centre, unit_interval, bits):
    """Two-UI slices of the waveform, each centred on one compared bit."""
    offsets = np.linspace(-unit_interval, unit_interval, 161)
    starts = centre + unit_interval * np.arange(bits)
    if starts[-1] + unit_interval > time[-1] or starts[0] - unit_interval < time[0]:
        raise ValueError("the compared bits run outside the waveform")
    return offsets, np.array([np.interp(start + offsets, time, current) for start in starts])


def main(source, target, bits=256):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(source)
    offsets, traces = eye_traces(data["time"], data["current"], float(data["centre"]), float(data["unit_interval"]), bits)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.plot(1e12 * offsets, 1e3 * traces.T, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("VCSEL current (mA)")
    axes.set_title(f"PRBS7 at 16 Gb/s, transistor lane, {bits} bits")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(target).convert("RGB").quantize(64).save(target, optimize=True)


if __name__ == "__main__":
    main(*sys.argv[1:3])
