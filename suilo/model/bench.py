import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import eye, jitter, pulse
from ..lane import WORDS, lane_words

FIRST_COMPARED = 64


def lane_bits():
    """The bits the lane sends, all its words in order; the lane compares those after the first word."""
    return lane_words(WORDS).reshape(-1)


def model(header, netlist, folder, vdd, vcc, bits=None, first=FIRST_COMPARED, dcd=jitter.DCD_DEFAULT, codes=None):
    """The driver's runs on transistors at the corner, then the model's eyes.

    bits are every bit sent, of which those from `first` on are compared, and codes
    overrides the lane's default codes by name (mod, bias, modtrim and so on). Returns the
    figures to print (name: value, in the printed units) and the arrays of the bathtub."""
    folder = Path(folder)
    bits = lane_bits() if bits is None else np.asarray(bits)
    response = pulse.driver_pulse(header, netlist, folder, vdd, vcc, codes)
    prbs = eye.prbs_eye(response, bits, first)
    noise = jitter.measure_noise(header, netlist, folder, vdd, vcc, response, dcd, codes)
    statistical = eye.statistical_eye(response, noise["rj"], noise["dcd"], noise["noise_one"], noise["noise_zero"])

    amplitude = response["high"] - response["low"]
    figures = {
        "eye_height_ratio": prbs["ratio"],
        "ber_eye_height_ratio": statistical["ratio"],
        "tj_ui": statistical["tj_ui"],
        "bits_compared": len(bits) - first,
        "eye_height_ma": 1e3 * prbs["eye_height"],
        "imod_lf_ma": 1e3 * prbs["imod_lf"],
        "imod_dc_ma": 1e3 * amplitude,
        "ibias_ma": 1e3 * response["low"],
        "settling_error_pct": 100 * pulse.settling_error(response),
        "ber_target": eye.BER,
        "ber_eye_width_ps": 1e12 * statistical["eye_width"],
        "rj_ps": 1e12 * noise["rj"],
        "rj_serialiser_ps": 1e12 * noise["rj_serialiser"],
        "rj_driver_ps": 1e12 * noise["rj_driver"],
        "dcd_ps": 1e12 * noise["dcd"],
        "noise_one_ua": 1e6 * noise["noise_one"],
        "noise_zero_ua": 1e6 * noise["noise_zero"],
        "noise_crossing_ua": 1e6 * noise["noise_crossing"],
        "vcsel_slew_ma_per_ps": 1e-9 * noise["vcsel_slew"],
        "serialiser_noise_mv": 1e3 * noise["serialiser_noise"],
        "serialiser_slew_mv_per_ps": 1e-9 * noise["serialiser_slew"],
        "clock_buffer_offset_mv": 1e3 * noise["clock_offset"],
        "noise_band_low_mhz": 1e-6 * noise["band_low"],
        "noise_band_high_ghz": 1e-9 * noise["band_high"],
    }
    arrays = {"phases": statistical["phases"], "ber": statistical["ber"], "centre": statistical["centre"],
              "unit_interval": eye.UI, "target": eye.BER, "rise": response["rise"], "fall": response["fall"],
              "step": response["step"]}
    return figures, arrays


ASSUMPTIONS = [
    "assumed: bits independent and equally likely in the statistical eye, PRBS7 from the all-ones seed in the eye ratio",
    "assumed: bench clocks free of jitter; random jitter is the .noise of final_mux with clkbuf_8g and of the driver at their crossings over their slew",
    "assumed: dcd as a dual Dirac of half the figure each side, amplitude noise Gaussian and independent of the jitter",
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.model.bench")
    parser.add_argument("--dcd-ps", type=float, default=1e12 * jitter.DCD_DEFAULT,
                        help="duty-cycle distortion taken as an input, the specification's limit unless given")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC") if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])

    try:
        figures, arrays = model(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, vdd, vcc,
                                dcd=1e-12 * args.dcd_ps)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")
    np.savez_compressed(folder / "bathtub.npz", **arrays)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in ASSUMPTIONS:
        print(line)
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu time of the bench and its ngspice runs: {used:.0f} s")


if __name__ == "__main__":
    main()
