import re
from pathlib import Path

import numpy as np

from . import pulse
from .. import held
from ..clocking import CLOCK_EDGE as CML_CLOCK_EDGE, CLOCK_PERIOD as CML_CLOCK_PERIOD, CML_SWING
from ..raw import read_raw
from ..training import SAMPLING


# noise is integrated from the bit rate over 1667, below which a receiver's clock
# recovery tracks, to 100 ghz, well past the trace and the vcsel junction
BAND = (9.6e6, 100e9)
POINTS_PER_DECADE = 20

CLOCK_SWING = CML_SWING
CLOCK_EDGE = CML_CLOCK_EDGE[8]
CLOCK_PERIOD = CML_CLOCK_PERIOD[8]
DATA_SWING = 0.3
# the final mux's inputs come from 4 ghz mux outputs, whose m=5 loads are about 220 ohm, and
# the selector's from latches at m=10, about 120 ohm
DATA_OHMS = 220
LATCH_OHMS = 120
SLEW_RUN = 1.5e-9
SLEW_STEP = 0.25e-12

# the duty trim leaves the clock buffer with an input offset of 15 to 20 mv, and the output
# crosses within a few millivolts of input, so the crossing is found by bisection
BALANCE_REACH = 0.06
BISECTIONS = 14

# newton, gmin and source stepping fail on these decks at some levels and corners; a deck
# then runs again with its operating point from a transient with every source held.
# nbias was still 70 mv low after 300 ns at ff_cold, and steps above 100 ps lose the
# self-heating temperature to nan at ss_hot
HELD_START = "optran 0 0 0 100p 3u 0"
BALANCE_LEFT = 5e-3

SERIALISER_BIAS_LINE = "xbias iref nbias imod_ref ibias_ref ical_mod ical_bias supply_vdd supply_vcc 0 bias_gen"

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


def driver_noise_deck(header, cells, vdd, vcc, codes=None, start=""):
    """VCSEL current noise with the final mux output at balance, at a 1 and at a 0."""
    low, high, middle = vcc - pulse.SWING, vcc, vcc - pulse.SWING / 2
    states = {"balance": (middle, middle), "one": (high, low), "zero": (low, high)}
    lines = ["driver noise, limiting_amp and output_stage into pad, channel and vcsel"]
    lines += pulse.includes(header, cells) + [""]
    # the duty detector's held capacitors have no dc path while its switches are open, and a noise
    # run needs an operating point, so the noise runs close them onto the pad
    lines += pulse.driver(vdd, vcc, f"dc {middle} ac 1", f"dc {middle}", quiet="noisy=0", codes={**(codes or {}), **SAMPLING})
    lines += ["", ".control"] + ([start] if start else [])
    for name, (positive, negative) in states.items():
        lines += [f"alter vser_p dc={positive}", f"alter vser_n dc={negative}",
                  noise_command("v(xvcsel.jn,far)", "vser_p"), f'echo "noise_{name}_v = $&onoise_total"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def serialiser_circuit(vdd, vcc, clock_positive, clock_negative):
    """Bench clock into clkbuf_8g and the final mux's selector, its latches as clock load only.

    The selector's inputs are held, d0 at 1 and d1 at 0, so its output toggles on every clock
    edge. Latches with a balanced clock have more than one operating point, so none of them
    sits in the data path here."""
    high, low = vcc, vcc - DATA_SWING
    quiet = "noisy=0"
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", f"vbench bench 0 {vcc}",
             "", "* reference current", "iiref bench iref 100u", f"riref bench iref 10meg {quiet}",
             "", "* 8 ghz clock from 50 ohm sources",
             f"vck8p ck8p_src 0 {clock_positive}", f"rck8p ck8p_src ck8_p 50 {quiet}",
             f"vck8n ck8n_src 0 {clock_negative}", f"rck8n ck8n_src ck8_n 50 {quiet}",
             "", "* selector inputs held through the latch loads"]
    for name, (positive, negative) in {"a0": (high, low), "b2": (low, high)}.items():
        lines += [f"v{name}p {name}p_src 0 {positive}", f"r{name}p {name}p_src {name}_p {LATCH_OHMS} {quiet}",
                  f"v{name}n {name}n_src 0 {negative}", f"r{name}n {name}n_src {name}_n {LATCH_OHMS} {quiet}"]
    lines += ["", "* latch data held at the levels of the 4 ghz muxes",
              f"vlatch_p latch_p_src 0 {high}", f"rlatch_p latch_p_src latch_p {DATA_OHMS} {quiet}",
              f"vlatch_n latch_n_src 0 {low}", f"rlatch_n latch_n_src latch_n {DATA_OHMS} {quiet}",
              "", "* default duty and offset trim codes through tie resistors"]
    lines += [f"{line} {quiet}" for line in pulse.code_ties(["duty", "la"])]
    lines += ["", "* clock buffer, final mux cells and the limiting amplifier as load",
              SERIALISER_BIAS_LINE,
              "xck8 ck8_p ck8_n c8_p c8_n duty0 duty1 duty2 duty3 duty4 duty5 nbias supply_vdd supply_vcc 0 clkbuf_8g",
              "xsel a0_p a0_n b2_p b2_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 cml_sel m=10",
              "xl0 latch_p latch_n c8_p c8_n q0_p q0_n nbias supply_vcc 0 cml_latch m=10",
              "xl1a latch_p latch_n c8_p c8_n q1_p q1_n nbias supply_vcc 0 cml_latch m=10",
              "xl1b latch_p latch_n c8_n c8_p q2_p q2_n nbias supply_vcc 0 cml_latch m=10",
              "xla ser_p ser_n la_p la_n la0 la1 la2 la3 la4 supply_vdd nbias supply_vcc 0 limiting_amp",
              "", "* wires as in the lane and the final mux"]
    for net in ("c8_p", "c8_n"):
        lines.append(f"xw{net} {net} 0 cparasitic C=60f")
    for net in ("a0_p", "a0_n", "b2_p", "b2_n", "q0_p", "q0_n", "q1_p", "q1_n", "q2_p", "q2_n"):
        lines.append(f"xw{net} {net} 0 cparasitic C=20f")
    lines += ["xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f",
              "xwla_p la_p 0 cparasitic C=10f", "xwla_n la_n 0 cparasitic C=10f",
              "xwnbias nbias 0 cparasitic C=200f",
              "xrefmod imod_ref 0 cparasitic C=10f", "xrefbias ibias_ref 0 cparasitic C=10f",
              "xcalmod ical_mod 0 cparasitic C=10f", "xcalbias ical_bias 0 cparasitic C=10f"]
    return lines


def serialiser_includes(header, cells):
    return [f".include {header}", f".include {cells}"]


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


def serialiser_slew_deck(header, cells, vdd, vcc, guess=None, start="", bias=()):
    positive, negative = clock_points(vcc, SLEW_RUN)
    saved = " ".join(["v(ser_p) v(ser_n)"] + [f"v({node})" for node in bias])
    lines = ["final mux toggling on the 8 ghz clock, for the slew at its crossings"]
    lines += serialiser_includes(header, cells) + [""]
    lines += serialiser_circuit(vdd, vcc, f"pwl({positive})", f"pwl({negative})")
    if guess:
        lines += ["", "* solution at the crossing"] + nodeset_lines(guess)
    lines += ["", f".save {saved}", "", ".control", start, "set filetype=binary",
              f"tran {SLEW_STEP:.3e} {SLEW_RUN:.4e} 0 {2 * SLEW_STEP:.3e}", f"linearize {saved}",
              "write serialiser.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_lines(state, width=6):
    """.nodeset lines that start newton from a known solution."""
    if not state:
        raise ValueError("no node voltages to start from")
    items = [f"{name}={value:.9g}" for name, value in sorted(state.items())]
    return [".nodeset " + " ".join(items[k:k + width]) for k in range(0, len(items), width)]


def node_voltages(raw):
    """Node voltages of an operating point, less the nodes inside devices and those the bench's sources set."""
    state = {name: float(values[-1]) for name, values in raw.items()
             if name.startswith("v(") and "#" not in name and not name.endswith("_src)")}
    if "v(ser_p)" not in state or "v(ser_n)" not in state:
        raise RuntimeError("the operating point holds no final mux output")
    if not all(np.isfinite(value) for value in state.values()):
        raise RuntimeError("the operating point holds a node voltage that is not finite")
    return state


def serialiser_op_deck(header, cells, vdd, vcc, level, guess=None, start=""):
    middle = vcc - CLOCK_SWING / 2
    lines = ["final mux output at one clock input level"]
    lines += serialiser_includes(header, cells) + [""]
    lines += serialiser_circuit(vdd, vcc, f"dc {level:.7f}", f"dc {middle}")
    if guess:
        lines += ["", "* solution at the nearest level solved"] + nodeset_lines(guess)
    lines += ["", ".control", start, "set filetype=binary", "op", "let output = v(ser_p) - v(ser_n)",
              'echo "output_left_v = $&output"', "write serialiser_op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def starting_points(folder, name, deck, guess):
    """Runs deck(guess, start) from the guess, then from ngspice's own operating point, then from a held transient."""
    attempts = ([(guess, "")] if guess else []) + [(None, ""), (None, HELD_START)]
    for k, (nodes, start) in enumerate(attempts):
        try:
            return pulse.ngspice(folder, name, deck(nodes, start))
        except RuntimeError:
            if k == len(attempts) - 1:
                raise


def balance_level(header, cells, folder, vdd, vcc):
    """Clock input level at which the final mux output crosses, by bisection on operating points.

    Returns the solved level whose output is nearest zero and its node voltages. Newton
    from scratch fails at some levels near the crossing, so each level starts from the
    solution of the nearest level already solved."""
    folder = Path(folder)
    middle = vcc - CLOCK_SWING / 2
    solved = {}

    def output(level):
        guess = solved[min(solved, key=lambda known: abs(known - level))][1] if solved else None
        (folder / "serialiser_op.raw").unlink(missing_ok=True)
        text = starting_points(folder, "serialiser_op",
                               lambda nodes, start: serialiser_op_deck(header, cells, vdd, vcc, level, nodes, start), guess)
        value = figures(text, ["output_left_v"])["output_left_v"]
        solved[level] = (value, node_voltages(read_raw(folder / "serialiser_op.raw")))
        return value

    low, high = middle - BALANCE_REACH, middle + BALANCE_REACH
    at_low, at_high = output(low), output(high)
    if at_low * at_high >= 0:
        raise RuntimeError(f"the final mux output does not cross between {low:.4f} and {high:.4f} V of clock input")
    for _ in range(BISECTIONS):
        level = 0.5 * (low + high)
        value = output(level)
        if value * at_low > 0:
            low, at_low = level, value
        else:
            high = level
    level = min((low, high), key=lambda end: abs(solved[end][0]))
    return level, solved[level][1]


def serialiser_noise_deck(header, cells, vdd, vcc, level, guess=None, start=""):
    """Final mux output noise with the clock input where that output crosses."""
    middle = vcc - CLOCK_SWING / 2
    lines = ["final mux output noise with the 8 ghz clock at its crossing"]
    lines += serialiser_includes(header, cells) + [""]
    lines += serialiser_circuit(vdd, vcc, f"dc {level:.7f} ac 1", f"dc {middle}")
    if guess:
        lines += ["", "* solution at this level from the bisection"] + nodeset_lines(guess)
    lines += ["", ".control", start, "op", "let output = v(ser_p) - v(ser_n)", 'echo "output_left_v = $&output"',
              noise_command("v(ser_p,ser_n)", "vck8p"), 'echo "noise_serialiser_v = $&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_noise(text):
    """Final mux output noise from the noise run's log, once its output is found at the crossing."""
    found = figures(text, ["output_left_v", "noise_serialiser_v"])
    if not abs(found["output_left_v"]) <= BALANCE_LEFT:
        raise RuntimeError(f"the final mux output sits {found['output_left_v']:.4g} V off its crossing in the noise run")
    return found["noise_serialiser_v"]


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
    text = starting_points(folder, "driver_noise", lambda nodes, start: driver_noise_deck(header, netlist, vdd, vcc, codes, start),
                           None)
    driver_noise = figures(text, ["noise_balance_v", "noise_one_v", "noise_zero_v"])
    level, guess = balance_level(header, netlist, folder, vdd, vcc)
    text = starting_points(folder, "serialiser_noise",
                           lambda nodes, start: serialiser_noise_deck(header, netlist, vdd, vcc, level, nodes, start), guess)
    serialiser_noise = balance_noise(text)

    (folder / "serialiser.raw").unlink(missing_ok=True)
    bias = held.bias_nodes(netlist.read_text(), SERIALISER_BIAS_LINE)
    starting_points(folder, "serialiser", lambda nodes, start: serialiser_slew_deck(header, netlist, vdd, vcc, nodes, start, bias), guess)
    raw = read_raw(folder / "serialiser.raw")
    if raw["time"][-1] < SLEW_RUN - 2 * SLEW_STEP:
        raise RuntimeError(f"the final mux run stopped at {raw['time'][-1]:.4g} s")
    held.run_drift("serialiser", raw, bias, SLEW_RUN / 3, raw["time"][-1], 2 * CLOCK_PERIOD)
    difference = raw["v(ser_p)"] - raw["v(ser_n)"]
    serialiser_slew, _ = crossing_slew(raw["time"], difference, 0.0, SLEW_RUN / 3)
    result = budget(driver_noise, serialiser_noise, serialiser_slew, response_slew(response), dcd)
    result["clock_offset"] = level - (vcc - CLOCK_SWING / 2)
    return result
