import re
from pathlib import Path

import numpy as np

from . import pulse
from ..raw import read_raw

ROOT = Path(__file__).resolve().parents[2]
SERIALISER_FILES = ["spice/final_mux.spice"]

# noise is integrated from the bit rate over 1667, below which a receiver's clock
# recovery tracks, to 100 ghz, well past the trace and the vcsel junction
BAND = (9.6e6, 100e9)
POINTS_PER_DECADE = 20

CLOCK_SWING = 0.3
CLOCK_EDGE = 25e-12
CLOCK_PERIOD = 125e-12
DATA_SWING = 0.3
# the final mux's inputs come from 4 ghz mux outputs, whose m=5 loads are about 220 ohm
DATA_OHMS = 220
SLEW_RUN = 1.5e-9
SLEW_STEP = 0.25e-12

# dcd when none is given, the specification's limit
DCD_DEFAULT = 1.875e-12


def figures(text, names):
    """name = value lines that a deck echoed, every name required."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+\d.eE]+)\s*$", text, re.M)
        if not match:
            raise RuntimeError(f"the run printed no {name}")
        found[name] = float(match[1])
    return found


def noise_command(output, source):
    return f"noise {output} {source} dec {POINTS_PER_DECADE} {BAND[0]:.4g} {BAND[1]:.4g}"


def driver_noise_deck(header, cells, vdd, vcc, codes=None):
    """VCSEL current noise with the final mux output at balance, at a 1 and at a 0."""
    low, high, middle = vcc - pulse.SWING, vcc, vcc - pulse.SWING / 2
    states = {"balance": (middle, middle), "one": (high, low), "zero": (low, high)}
    lines = ["driver noise, limiting_amp and output_stage into pad, channel and vcsel"]
    lines += pulse.includes(header, cells) + [""]
    lines += pulse.driver(vdd, vcc, f"dc {middle} ac 1", f"dc {middle}", quiet="noisy=0", codes=codes)
    lines += ["", ".control"]
    for name, (positive, negative) in states.items():
        lines += [f"alter vser_p dc={positive}", f"alter vser_n dc={negative}",
                  noise_command("v(xvcsel.jn,far)", "vser_p"), f'echo "noise_{name}_v = $&onoise_total"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def serialiser_circuit(vdd, vcc, clock_positive, clock_negative):
    """Bench clock into clkbuf_8g, final_mux with d0 held at 1 and d1 at 0, limiting_amp as its load."""
    high, low = vcc, vcc - DATA_SWING
    quiet = "noisy=0"
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", f"vbench bench 0 {vcc}",
             "", "* reference current", "iiref bench iref 100u", f"riref bench iref 10meg {quiet}",
             "", "* 8 ghz clock from 50 ohm sources",
             f"vck8p ck8p_src 0 {clock_positive}", f"rck8p ck8p_src ck8_p 50 {quiet}",
             f"vck8n ck8n_src 0 {clock_negative}", f"rck8n ck8n_src ck8_n 50 {quiet}",
             "", "* final mux inputs held, d0 at 1 and d1 at 0, so the output toggles on every clock edge",
             f"vd0p d0p_src 0 {high}", f"rd0p d0p_src d0_p {DATA_OHMS} {quiet}",
             f"vd0n d0n_src 0 {low}", f"rd0n d0n_src d0_n {DATA_OHMS} {quiet}",
             f"vd1p d1p_src 0 {low}", f"rd1p d1p_src d1_p {DATA_OHMS} {quiet}",
             f"vd1n d1n_src 0 {high}", f"rd1n d1n_src d1_n {DATA_OHMS} {quiet}",
             "", "* default duty and offset trim codes through tie resistors"]
    lines += [f"{line} {quiet}" for line in pulse.code_ties(["duty", "la"])]
    lines += ["", "* clock buffer, final mux and its load",
              "xbias iref nbias imod_ref ibias_ref ical_mod ical_bias supply_vdd supply_vcc 0 bias_gen",
              "xck8 ck8_p ck8_n c8_p c8_n duty0 duty1 duty2 duty3 duty4 duty5 nbias supply_vdd supply_vcc 0 clkbuf_8g",
              "xfinal d0_p d0_n d1_p d1_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 final_mux",
              "xla ser_p ser_n la_p la_n la0 la1 la2 la3 supply_vdd nbias supply_vcc 0 limiting_amp",
              "", "* wires as in the lane",
              "xwc8_p c8_p 0 cparasitic C=30f", "xwc8_n c8_n 0 cparasitic C=30f",
              "xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f",
              "xwla_p la_p 0 cparasitic C=10f", "xwla_n la_n 0 cparasitic C=10f",
              "xwnbias nbias 0 cparasitic C=200f",
              "xrefmod imod_ref 0 cparasitic C=10f", "xrefbias ibias_ref 0 cparasitic C=10f",
              "xcalmod ical_mod 0 cparasitic C=10f", "xcalbias ical_bias 0 cparasitic C=10f"]
    return lines


def serialiser_includes(header, cells):
    return [f".include {header}", f".include {cells}"] + [f".include {ROOT / name}" for name in SERIALISER_FILES]


def clock_points(vcc, stop):
    high, low = vcc, vcc - CLOCK_SWING
    points, time, level = [(0.0, low)], CLOCK_PERIOD / 4, low
    while time < stop:
        target = high if level == low else low
        points += [(time - CLOCK_EDGE / 2, level), (time + CLOCK_EDGE / 2, target)]
        level, time = target, time + CLOCK_PERIOD / 2
    positive = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    negative = " ".join(f"{t:.4e} {high + low - v:.4f}" for t, v in points)
    return positive, negative


def serialiser_slew_deck(header, cells, vdd, vcc):
    positive, negative = clock_points(vcc, SLEW_RUN)
    lines = ["final mux toggling on the 8 ghz clock, for the slew at its crossings"]
    lines += serialiser_includes(header, cells) + [""]
    lines += serialiser_circuit(vdd, vcc, f"pwl({positive})", f"pwl({negative})")
    lines += ["", ".save v(ser_p) v(ser_n)", "", ".control", "set filetype=binary",
              f"tran {SLEW_STEP:.3e} {SLEW_RUN:.4e} 0 {2 * SLEW_STEP:.3e}", "linearize v(ser_p) v(ser_n)",
              "write serialiser.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def serialiser_noise_deck(header, cells, vdd, vcc):
    middle = vcc - CLOCK_SWING / 2
    lines = ["final mux output noise with the 8 ghz clock at its crossing"]
    lines += serialiser_includes(header, cells) + [""]
    lines += serialiser_circuit(vdd, vcc, f"dc {middle} ac 1", f"dc {middle}")
    lines += ["", ".control", noise_command("v(ser_p,ser_n)", "vck8p"),
              'echo "noise_serialiser_v = $&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_slew(time, signal, level, start):
    """Mean absolute slope of the signal where it crosses the level after `start`."""
    time, signal = np.asarray(time), np.asarray(signal)
    keep = time >= start
    time, signal = time[keep], signal[keep] - level
    above = signal > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) < 2:
        raise ValueError("the signal crosses its level fewer than twice")
    slopes = (signal[changes + 1] - signal[changes]) / (time[changes + 1] - time[changes])
    return float(np.mean(np.abs(slopes))), len(changes)


def response_slew(response):
    """Mean slope of the rising and the falling step response at the mid level, in A/s."""
    amplitude = response["high"] - response["low"]
    step = response["step"]
    slopes = []
    for shape, level in ((response["rise"], amplitude / 2), (np.negative(response["fall"]), amplitude / 2)):
        index = np.flatnonzero(np.asarray(shape) >= level)
        if not len(index) or index[0] == 0:
            raise ValueError("a step response never crosses its mid level")
        k = index[0]
        slopes.append((shape[k] - shape[k - 1]) / step)
    return float(np.mean(slopes))


def budget(driver_noise, serialiser_noise, serialiser_slew, vcsel_slew, dcd=DCD_DEFAULT):
    """Random jitter and amplitude noise, with every assumption behind them, as name: value in SI units."""
    noise_balance = driver_noise["noise_balance_v"] / 50.0
    driver_rj = noise_balance / vcsel_slew
    serialiser_rj = serialiser_noise / serialiser_slew
    rj = float(np.hypot(driver_rj, serialiser_rj))
    return {"rj": rj, "rj_serialiser": serialiser_rj, "rj_driver": driver_rj, "dcd": dcd,
            "noise_one": driver_noise["noise_one_v"] / 50.0, "noise_zero": driver_noise["noise_zero_v"] / 50.0,
            "noise_crossing": noise_balance, "vcsel_slew": vcsel_slew, "serialiser_slew": serialiser_slew,
            "serialiser_noise": serialiser_noise, "band_low": BAND[0], "band_high": BAND[1]}


def measure_noise(header, netlist, folder, vdd, vcc, response, dcd=DCD_DEFAULT, codes=None):
    """Noise runs of the driver and of the final mux with its clock buffer, and the slew runs, at the corner."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = pulse.ngspice(folder, "driver_noise", driver_noise_deck(header, netlist, vdd, vcc, codes))
    driver_noise = figures(text, ["noise_balance_v", "noise_one_v", "noise_zero_v"])
    text = pulse.ngspice(folder, "serialiser_noise", serialiser_noise_deck(header, netlist, vdd, vcc))
    serialiser_noise = figures(text, ["noise_serialiser_v"])["noise_serialiser_v"]

    pulse.ngspice(folder, "serialiser", serialiser_slew_deck(header, netlist, vdd, vcc))
    raw = read_raw(folder / "serialiser.raw")
    if raw["time"][-1] < SLEW_RUN - 2 * SLEW_STEP:
        raise RuntimeError(f"the final mux run stopped at {raw['time'][-1]:.4g} s")
    difference = raw["v(ser_p)"] - raw["v(ser_n)"]
    serialiser_slew, _ = crossing_slew(raw["time"], difference, 0.0, SLEW_RUN / 3)
    return budget(driver_noise, serialiser_noise, serialiser_slew, response_slew(response), dcd)
