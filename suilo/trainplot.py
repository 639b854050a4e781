import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .logic import ROOT, train  # noqa: E402
from .training import LA_CODES, load_parameters  # noqa: E402


def plot(result, path):
    trace = result["trace"]
    cycles = trace["cycle"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)

    axes[0].step(cycles, trace["mod_rtrim"], where="post", label="mod_rtrim", color="tab:blue", alpha=0.5)
    axes[0].step(cycles, trace["mod_trim"], where="post", label="mod_trim", color="tab:blue")
    axes[0].step(cycles, trace["bias_rtrim"], where="post", label="bias_rtrim", color="tab:orange", alpha=0.5)
    axes[0].step(cycles, trace["bias_trim"], where="post", label="bias_trim", color="tab:orange")
    axes[0].set_ylabel("trim code")
    axes[0].set_ylim(-1, 32)

    axes[1].step(cycles, trace["duty_code"], where="post", color="tab:green", label="duty_code")
    axes[1].set_ylabel("duty_code")
    axes[1].set_ylim(-1, 64)

    axes[2].step(cycles, trace["la_trim"], where="post", color="tab:red", label="la_trim")
    axes[2].set_ylabel("la_trim")
    axes[2].set_ylim(-1, LA_CODES)
    axes[2].set_xlabel("cycles of ph0 after reset")

    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    figure.suptitle("tx_logic power-up training on the model, tt parameters")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.trainplot")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "trainplot"))
    arguments = parser.parse_args(argv)
    result = train(load_parameters(), Path(arguments.folder))
    if not result["ready"]:
        print("training did not reach ready")
        return 1
    plot(result, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
