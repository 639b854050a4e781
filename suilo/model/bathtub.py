import sys

import numpy as np


def walls(phases, ber, target):
    """Phases where the error rate crosses the target on each side of its lowest point."""
    logs = np.log10(np.clip(ber, 1e-300, 1))
    best = int(np.argmin(logs))
    level = np.log10(target)
    if logs[best] > level:
        raise ValueError("the eye is closed at the target rate")
    left = np.flatnonzero(logs[:best] > level)
    right = np.flatnonzero(logs[best:] > level)
    if not len(left) or not len(right):
        raise ValueError("the bathtub does not rise past the target on both sides")
    i, j = left[-1], best + right[0]
    left_wall = np.interp(level, [logs[i + 1], logs[i]], [phases[i + 1], phases[i]])
    right_wall = np.interp(level, [logs[j - 1], logs[j]], [phases[j - 1], phases[j]])
    return left_wall, right_wall


def main(source, target, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(source)
    phases, ber = data["phases"], data["ber"]
    unit_interval, rate = float(data["unit_interval"]), float(data["target"])
    left, right = walls(phases, ber, rate)
    centre = 0.5 * (left + right)
    offsets = (phases - centre) / unit_interval

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.semilogy(offsets, np.clip(ber, 1e-18, 1), color="tab:blue", linewidth=1.5)
    axes.axhline(rate, color="tab:red", linewidth=0.8, linestyle="--")
    opening = (right - left) / unit_interval
    axes.annotate(f"{opening:.3f} UI open at {rate:.0e}", ((left - centre) / unit_interval, rate),
                  xytext=(5, 8), textcoords="offset points", color="tab:red")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling time from eye centre (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"bathtub of the model at {corner}, VCSEL current at 16 Gb/s")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(target).convert("RGB").quantize(64).save(target, optimize=True)


if __name__ == "__main__":
    main(*sys.argv[1:4])
