import re
import subprocess
from pathlib import Path

import numpy as np

from .. import held
from ..lane import DEFAULTS
from ..raw import read_raw

ROOT = Path(__file__).resolve().parents[2]
PART_FILES = ["benches/parts/channel.spice", "benches/parts/vcsel.spice", "benches/parts/pad.spice"]

UI = 62.5e-12

# final mux output: 364 mV swing, 16 ps from 20 to 80%, 120 ohm loads
SWING = 0.364
EDGE = 16e-12 / 0.6
SOURCE_OHMS = 120

# each edge is held long enough for the trace's reflections to die out
RISE = 0.6e-9
HOLD = 4e-9
STEP = 0.25e-12
SETTLED = 0.5e-9

# the responses are kept on the STEP grid; the solver's steps may reach 1 ps, which moved the
# PRBS7 eye at tt by 0.003 of Imod from a run limited to 0.25 ps, at under half the CPU time
MAX_STEP = 1e-12

# a plain operating point, then held transients, tried in turn where the run's first point fails;
# a failed held transient here costs its whole length, as the first point that fails is the analysis's,
# so 300 ps, which passes at tt where 400 ps to 1 ns fail, comes first
HELD_STARTS = (None, (300e-12, 2e-6), (1e-9, 2e-6), (200e-12, 2e-6), (100e-12, 2e-6))

BIAS_LINE = "xbias iref nbias imod_ref ibias_ref sense_mod sense_bias supply_vdd supply_vcc 0 bias_gen"

# ngspice drops a line it cannot read with a warning and goes on, so that fails a run too
FAILURE = r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|\bignored\b"


def stimulus(vcc, bits, start=RISE):
    """Final mux output pair for a bit sequence: the line rests low, and bit n starts at start + n UI."""
    low, high = vcc - SWING, vcc
    corners, level = [(0.0, low)], low
    for n, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            edge = start + n * UI
            corners += [(edge - EDGE / 2, level), (edge + EDGE / 2, target)]
            level = target
    stop = start + len(bits) * UI
    positive = " ".join(f"{time:.4e} {value:.4f}" for time, value in corners)
    negative = " ".join(f"{time:.4e} {high + low - value:.4f}" for time, value in corners)
    return positive, negative, stop


def edge_bits():
    """One rising and one falling edge, each held for HOLD."""
    count = int(round(HOLD / UI))
    return [1] * count + [0] * count


def code_ties(names, codes=None):
    """Tie resistors for the named codes, at their defaults unless codes gives a value."""
    codes = codes or {}
    unknown = set(codes) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"no code named {', '.join(sorted(unknown))}")
    lines = []
    for name in names:
        default, width = DEFAULTS[name]
        value = codes.get(name, default)
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} code {value} does not fit {width} bits")
        for bit in range(width):
            pin = name if width == 1 else f"{name}{bit}"
            level = "supply_vdd" if value >> bit & 1 else "0"
            lines.append(f"rt_{pin} {pin} {level} 10k")
    return lines


def driver(vdd, vcc, positive, negative, quiet="", codes=None):
    """Driver, dacs and bias as the lane places them, fed by the given final mux sources, into
    pad, channel and vcsel. quiet is added to every bench resistor (noisy=0 in noise runs)."""
    mod = " ".join(f"mod{bit}" for bit in range(6))
    bias = " ".join(f"bias{bit}" for bit in range(5))
    trims = {name: " ".join(f"{name}{bit}" for bit in range(5)) for name in ("modtrim", "modrtrim", "biastrim", "biasrtrim")}
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}",
             "vvanode supply_vanode 0 {vanode}", f"vbench bench 0 {vcc}",
             "", "* reference current", "iiref bench iref 100u", "riref bench iref 10meg",
             "", "* final mux output through its load resistors",
             f"vser_p ser_p_src 0 {positive}", f"rser_p ser_p_src ser_p {SOURCE_OHMS}",
             f"vser_n ser_n_src 0 {negative}", f"rser_n ser_n_src ser_n {SOURCE_OHMS}",
             "", "* codes through tie resistors"]
    lines += code_ties(["mod", "bias", "modtrim", "modrtrim", "biastrim", "biasrtrim", "la", "en", "cal_sel", "cal_clk", "chop", "sample_one", "sample_zero", "share", "duty_clk"], codes)
    if quiet:
        lines = [f"{line} {quiet}" if line.startswith("r") else line for line in lines]
    lines += ["", "* driver, dacs, bias, calibration comparator and duty detector",
              BIAS_LINE,
              "xla ser_p ser_n la_p la_n la0 la1 la2 la3 la4 supply_vdd nbias supply_vcc 0 limiting_amp",
              "xout la_p la_n pad tail supply_vcc supply_vanode 0 output_stage",
              f"xdac_mod {mod} {trims['modtrim']} {trims['modrtrim']} en imod_ref tail sense_mod supply_vdd 0 dac_mod",
              f"xdac_bias {bias} {trims['biastrim']} {trims['biasrtrim']} en ibias_ref pad sense_bias"
              " supply_vdd supply_vcc 0 dac_bias",
              "xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high supply_vdd 0 cal_comparator",
              "xdetector pad chop sample_one sample_zero share duty_clk duty_high nbias supply_vdd supply_vcc 0 duty_detector",
              "", "* wires as in the lane",
              "xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f",
              "xwla_p la_p 0 cparasitic C=10f", "xwla_n la_n 0 cparasitic C=10f",
              "xwtail tail 0 cparasitic C=20f", "xwnbias nbias 0 cparasitic C=200f",
              "", "* pad, channel and vcsel", "xpad pad 0 pad", "xtrace pad far 0 channel",
              "xvcsel supply_vanode far vcsel"]
    return lines


def includes(header, cells):
    return [f".include {header}", f".include {cells}"] + [f".include {ROOT / name}" for name in PART_FILES]


def deck(header, cells, vdd, vcc, bits, codes=None, start="", bias=()):
    positive, negative, stop = stimulus(vcc, bits)
    saved = " ".join(["v(xvcsel.jn) v(far) v(pad) v(la_p) v(la_n) v(ser_p) v(ser_n) v(tail)"] + [f"v({node})" for node in bias])
    lines = ["driver pulse run, limiting_amp and output_stage into pad, channel and vcsel"]
    lines += includes(header, cells) + [""]
    lines += driver(vdd, vcc, f"pwl({positive})", f"pwl({negative})", codes=codes)
    lines += ["", f".save {saved}", "", ".control", "set filetype=binary"] + ([start] if start else []) + [
              f"tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}", f"linearize {saved}", "write pulse.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Runs one deck in the folder and returns its exit status and log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode, (folder / f"{name}.log").read_text(errors="replace")


def checked(folder, name, status, output):
    if status or re.search(FAILURE, output):
        raise RuntimeError(f"ngspice failed on {name} (exit {status}); see {Path(folder) / f'{name}.log'}")
    return output


def ngspice(folder, name, text):
    """Runs one deck in the folder and returns its log, raising on any failure."""
    return checked(folder, name, *simulate(folder, name, text))


def run(header, netlist, folder, vdd, vcc, bits=None, codes=None):
    """The driver's run on transistors for a bit sequence, the edge run by default; returns the raw vectors."""
    bits = edge_bits() if bits is None else bits
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(path)
    raw_path = folder / "pulse.raw"
    bias = held.bias_nodes(Path(netlist).read_text(), BIAS_LINE)

    def attempt(start):
        raw_path.unlink(missing_ok=True)
        return simulate(folder, "pulse", deck(Path(header).resolve(), Path(netlist).resolve(), vdd, vcc, bits, codes,
                                              held.command(start), bias))

    try:
        _, status, output = held.first_point(HELD_STARTS, attempt, report=None)
    except RuntimeError as error:
        raise RuntimeError(f"pulse run: {error}; see {folder / 'pulse.log'}") from None
    checked(folder, "pulse", status, output)
    if not raw_path.is_file():
        raise RuntimeError(f"the pulse run wrote no raw file; see {folder / 'pulse.log'}")
    raw = read_raw(raw_path)
    if raw["time"][-1] < stimulus(vcc, bits)[2] - 2 * STEP:
        raise RuntimeError(f"the pulse run stopped at {raw['time'][-1]:.4g} s; see {folder / 'pulse.log'}")
    # the line rests low at both ends of the run, so the means compared hold the same data level
    held.run_drift("pulse", raw, bias, 0.0, raw["time"][-1], SETTLED)
    return raw


def vcsel_current(raw):
    return (raw["v(xvcsel.jn)"] - raw["v(far)"]) / 50.0


def edge_responses(time, current, rise=RISE, hold=HOLD, settled=SETTLED, step=STEP):
    """Rising and falling step responses from an edge run, each from its own edge at t = 0.

    The rising response starts from the settled low level and the falling one from the
    settled high level, so each ends at plus or minus the low-frequency Imod."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) < 2 or len(time) != len(current):
        raise ValueError("the edge run is empty or its time and current lengths differ")
    fall = rise + hold
    if time[0] > 0 or time[-1] < fall + hold - step:
        raise ValueError("the edge run does not cover both edges and their holds")
    grid = np.arange(0, hold, step)

    def level(end):
        window = (time >= end - settled) & (time <= end)
        return float(np.mean(current[window]))

    low, high = level(rise), level(fall)
    if not high > low:
        raise ValueError(f"the high level {high:.4g} A does not exceed the low level {low:.4g} A")
    rising = np.interp(rise + grid, time, current) - low
    falling = np.interp(fall + grid, time, current) - high
    return {"step": step, "low": low, "high": high, "rise": rising, "fall": falling}


def settling_error(response):
    """Largest departure of either step from its final value over the last settled window, over Imod."""
    swing = response["high"] - response["low"]
    tail = int(round(SETTLED / response["step"]))
    rise_error = np.abs(response["rise"][-tail:] - swing).max()
    fall_error = np.abs(response["fall"][-tail:] + swing).max()
    return max(rise_error, fall_error) / swing


def driver_pulse(header, netlist, folder, vdd, vcc, codes=None):
    """Rising and falling responses of the VCSEL current at the corner, codes at the lane's defaults unless given."""
    raw = run(header, netlist, folder, vdd, vcc, codes=codes)
    return edge_responses(raw["time"], vcsel_current(raw))
