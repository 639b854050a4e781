import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import held
from .clocking import CLOCK_EDGE as CML_CLOCK_EDGE, CLOCK_PERIOD, CML_SWING, pwl, square
from .netlist import header_params, instances, subcircuits
from .raw import read_raw
from .training import DUTY_OFFSET_RESET, DUTY_TABLE_CODES, LA_CODES, LA_MIDDLE, SAMPLING, Model, duty_loop, mod_target_ma

ROOT = Path(__file__).resolve().parents[1]
PERIOD = CLOCK_PERIOD[8]
CLOCK_DUTY = 0.45
CLOCK_EDGE = CML_CLOCK_EDGE[8]

STEP = 2e-12

# with the temperatures started at their steady values the path settles within three periods;
# widths are read over the next four
SETTLE_TIME = 0.4e-9
MEASURED_PERIODS = 4
# a whole period beyond them, since the first crossing after SETTLE_TIME can fall anywhere in a period
SWEEP_STOP = SETTLE_TIME + (MEASURED_PERIODS + 1) * PERIOD

# from the steady temperatures the VCSEL current's width settles within 0.05 ps by 1 ns at tt
FINAL_SETTLE = 1e-9
FINAL_PERIODS = 6
FINAL_STOP = FINAL_SETTLE + (FINAL_PERIODS + 1) * PERIOD

# the held levels are operating points with ones and with zeros held, whose temperatures are those
# of a long run of either; the bench clock sits at its crossing there, where every latch of the
# final mux passes its data, while a latch that holds at a clock level may settle at its balance

# thermal runs: each HBT's temperature follows its mean power through the kit's rth and cth, whose
# product is 5.1 ns for npn13G2 and 6.9 ns for npn13G2v, nearly whatever the emitter; the power
# itself changes with temperature, so three passes are extrapolated to their limit
THERMAL_PASSES = 3
THERMAL_WINDOW = (0.5e-9, 1.5e-9)
THERMAL_STOP = 1.6e-9
THERMAL_TIME = {"npn13g2": 5.1e-9, "npn13g2v": 6.9e-9}

# the comparator decides right after t = 0, while its inputs still hold their initial values
DECISION_EDGE = 30e-12
DECISION_STOP = 1.0e-9

HELD_NODES = ("pad", "far", "xvcsel.jn")
# a plain operating point first, then held transients where Newton, gmin and source stepping miss:
# the dacs' reference loops need 2 us. bias_gen's pbias line needs microseconds too, which the 20 ns
# holds of the decks without the dacs do not give it, and a node that settles that slowly drifts too
# little within a run for the drift check to see
HELD_OPERATING_POINT = {False: (None, (20e-12, 20e-9), (100e-12, 20e-9), (5e-12, 20e-9)),
                        True: (None, (1e-9, 2e-6), (300e-12, 2e-6), (200e-12, 2e-6), (100e-12, 2e-6))}

DUTY_BITS = 6
LA_BITS = LA_CODES.bit_length() - 1
if 1 << LA_BITS != LA_CODES or LA_CODES < 8:
    raise ValueError(f"la_trim's {LA_CODES} codes are not a whole number of bits")
DUTY_MIDDLE = 32

# codes run on transistors; the widths between them are interpolated, since both trims are smooth
# in their codes. la_trim is run more densely, as its step nearly doubles towards the middle
LA_RUN = tuple(range(0, LA_CODES, LA_CODES // 8)) + (LA_CODES - 1,)
WORKERS = 2

IP_FILES = ["build/netlist/final_mux.spice"]
PART_FILES = ["benches/parts/channel.spice", "benches/parts/vcsel.spice", "benches/parts/pad.spice"]
PHASES = ("1010", "0101")
DAC_DEFAULTS = {"mod": 47, "bias": 16, "trim": 16, "rtrim": 16}
# the sweeps' mirror sink, 50 ua a unit from bias_gen's 100 ua reference into two
SINK_UNIT_MA = 0.05
# the stand-in for dac_bias, which converges by newton
BIAS_SINK = ["* 13 kohm from vcc, about 100 ua into the reference",
             "xsink_feed supply_vcc sink_line 0 rppd w=1e-6 l=49.2e-6 m=1 b=0",
             "* one unit device on three emitter units, a twentieth of the sink's current as in dac_bias's replica",
             "xsink_reference sink_line sink_line sink_reference 0 npn13G2v Nx=1 El=1",
             "xsink_reference_units sink_reference 0 0 rppd w=1e-6 l=34.63e-6 m=3 b=0",
             "* 10 pf, so that the pad's swing through the sink's base-collector capacitance moves the line",
             "* by about 1 mv, and with a 30 ns time constant far less within a run",
             "xsink_filter sink_line 0 cap_cmim w=40e-6 l=40e-6 m=4",
             "* dac_bias's output pair and its 62 emitter units at code 16, 2.02 ma at tt as dac_bias gives",
             "xsink_a pad sink_line sink_emitter 0 npn13G2v Nx=4 El=1",
             "xsink_b pad sink_line sink_emitter 0 npn13G2v Nx=4 El=1",
             "xsink_units sink_emitter 0 0 rppd w=1e-6 l=34.63e-6 m=62 b=0"]
SWEEP_SAVED = ["v(la_p)", "v(la_n)", "v(pad)", "v(far)", "v(xvcsel.jn)", "v(xdetector.reference)", "v(xdetector.shift_p)", "v(xdetector.shift_n)",
               "v(xdetector.average_p)", "v(xdetector.average_n)"]
# the detector's held capacitors; with every switch open they have no dc path, so each deck starts
# them at the pad's mid-level, where the reference sequence leaves them within the error that the
# detector's block deck gives. Its buffer's output is left to the buffer, since an initial value
# there as well stops the operating point. The thermal runs, which come before the held levels,
# start them inside the pad's range at every corner
REFERENCE_NODES = ("xdetector.level_one", "xdetector.level_zero")
PROVISIONAL_REFERENCE = 1.45
BIAS_NODES = {False: ("nbias", "xbias.pbias", "imod_ref", "ibias_ref", "sink_line"),
              True: ("nbias", "xbias.pbias", "imod_ref", "ibias_ref", "xdac_mod.refmain", "xdac_bias.bline")}
DRIFTS = {}
FINAL_SAVED = ["v(la_p)", "v(la_n)", "v(pad)", "v(xvcsel.jn)", "v(far)"]


def code_bits(prefix, value, width):
    """{pin: 0 or 1} of a binary code, bit 0 first."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return {f"{prefix}{bit}": value >> bit & 1 for bit in range(width)}


def crossings(time, signal, level=0.0):
    """Interpolated times at which the signal crosses the level, and whether each is rising."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float) - level
    if len(time) < 2 or len(time) != len(signal):
        raise ValueError("the waveform is empty or its time and value lengths differ")
    above = signal > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def width_difference(time, signal, start, periods, level=0.0):
    """Mean high width less mean low width over whole periods after start, for a 1010 pattern."""
    times, rising = crossings(time, signal, level)
    keep = times >= start
    times, rising = times[keep], rising[keep]
    if len(times) < 2 * periods + 1:
        raise ValueError(f"{len(times)} crossings after {start:.4g} s, fewer than {2 * periods + 1} for {periods} periods")
    if np.any(rising[1:] == rising[:-1]):
        raise ValueError("two crossings in the same direction: the signal is not a clean 1010")
    times, rising = times[:2 * periods + 1], rising[:2 * periods + 1]
    spans = np.diff(times)
    high, low = spans[rising[:-1]], spans[~rising[:-1]]
    return float(np.mean(high) - np.mean(low))


def period_average(time, signal, start, periods, period=PERIOD):
    return held.period_average(time, signal, start, periods, period)


def saved_bias(dacs):
    return [f"v({node})" for node in BIAS_NODES[dacs]]


def run_drift(name, raw, start, stop, dacs):
    """Checks the bias nodes of one run's raw vectors over its timed part, and keeps the largest drift."""
    DRIFTS[name] = held.run_drift(name, raw, BIAS_NODES[dacs], start, stop, PERIOD)
    return DRIFTS[name]


def instance_line(name, cell, cells, nets):
    """An X line for a cell, with each port on the net that `nets` gives it by port name."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    ports = cells[cell]["ports"]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"{cell}: no bench net for ports {', '.join(missing)}")
    return f"{name} " + " ".join(str(nets[port]) for port in ports) + f" {cell}"


def dac_nets(width, code, extra):
    nets = {f"code{bit}": "supply_vdd" if code >> bit & 1 else "0" for bit in range(width)}
    for trim in ("trim", "rtrim"):
        nets.update({f"{trim}{bit}": "supply_vdd" if DAC_DEFAULTS[trim] >> bit & 1 else "0" for bit in range(5)})
    nets.update({"en": "supply_vdd", "vdd": "supply_vdd", "vcc": "supply_vcc", "gnd": "0"})
    nets.update(extra)
    return nets


def clock_sources(vcc, stop):
    """8 GHz clock at 45% duty from two 50 ohm sources, edges of 25 ps. A plain operating point
    takes their dc value, the crossing; a transient starts at their level at t = 0."""
    crossing = vcc - CML_SWING / 2
    high = square(PERIOD, PERIOD / 2, CLOCK_DUTY * PERIOD, CLOCK_EDGE, vcc - CML_SWING, vcc, stop)
    low = [(time, 2 * vcc - CML_SWING - value) for time, value in high]
    return [f"vck8p ck8p_source 0 dc {crossing:g} pwl({pwl(high)})", "rck8p ck8p_source ck8_p 50",
            f"vck8n ck8n_source 0 dc {crossing:g} pwl({pwl(low)})", "rck8n ck8n_source ck8_n 50"]


def mod_switches(cells, code):
    """dac_mod's cell switches at a code as two devices on the tail: those on, in series with the
    mirror sink, and those off, whose drains dac_mod holds near vdd. The tail's charge at each
    crossing sits mostly on these switches, and without them the sweeps read the pad's width about
    1.5 ps below the path with the dacs (design notes, Duty correction)."""
    if "dac_mod" not in cells:
        raise ValueError("no subcircuit dac_mod in the netlist")
    switches = {}
    for words in cells["dac_mod"]["lines"]:
        found = re.fullmatch(r"xmcs(\d+)|xmbases", words[0])
        if found:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            on = found[1] is None or code >> int(found[1]) & 1
            switches.setdefault(on, []).append((float(sizes["w"].rstrip("u")), sizes["l"]))
    lengths = {length for group in switches.values() for _, length in group}
    if len(switches.get(True, [])) < 2 or len(lengths) != 1:
        raise ValueError("dac_mod's cell switches are not the base switch and code switches of one length")
    length = lengths.pop()
    lines = []
    for on, name, drain, gate in ((True, "xmod_switch", "mod_drain", "supply_vdd"), (False, "xmod_idle", "supply_vdd", "0")):
        width = sum(width for width, _ in switches.get(on, []))
        if width:
            lines += [f"* dac_mod's switches {'on' if on else 'off'} at code {code}, {width:g} um",
                      f"{name} {drain} {gate} tail 0 sg13_lv_nmos w={width:g}u l={length} ng={max(1, round(width / 8))} m=1"]
    return lines


def path_deck(header, netlist, supplies, pins, pattern, control, dacs=False, initial=None, guess=None):
    """The 1010 (or 0101) path from the bench clock through final_mux, limiting_amp and output_stage
    to the vcsel, with the duty detector on the pad.

    pins gives the level (0 or 1) of every code pin, chop and strobe; control is the body of the
    control block. Every block draws the same mismatch whatever the pins, sinks, initial values
    and control, since those change no instance ahead of the sinks."""
    vdd, vcc = supplies["vdd"], supplies["vcc"]
    cells = subcircuits(Path(netlist).read_text())
    rails = {"vdd": "supply_vdd", "vcc": "supply_vcc", "gnd": "0"}
    lines = [f"suilo duty path, {pattern} from the 8 ghz clock to the vcsel", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in IP_FILES + PART_FILES]

    lines += ["", "* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}",
              f"vvanode supply_vanode 0 {supplies['vanode']}", "", "* reference current", "iiref supply_vcc iref 100u"]
    lines += ["", "* bench clock"] + clock_sources(vcc, FINAL_STOP)

    levels = {"1010": (True, False), "0101": (False, True), "1111": (True, True), "0000": (False, False)}[pattern]
    lines += ["", "* static data through the 1 kOhm loads of the 4 ghz stage"]
    for name, high in zip(("d0", "d1"), levels):
        for side, level in (("p", vcc if high else vcc - CML_SWING), ("n", vcc - CML_SWING if high else vcc)):
            lines += [f"v{name}{side} {name}_{side}_source 0 {level:g}", f"r{name}{side} {name}_{side}_source {name}_{side} 1k"]

    lines += ["", "* code pins and chop through 1 kOhm"]
    for pin, level in pins.items():
        lines += [f"v{pin} {pin}_source 0 {level * vdd:g}", f"r{pin} {pin}_source {pin} 1k"]
    lines += ["", "* comparator clock from the logic", f"vduty_clk duty_clk_source 0 pwl(0 0 {DECISION_EDGE:.3e} 0 "
              f"{DECISION_EDGE + 20e-12:.3e} {vdd})", "rduty_clk duty_clk_source duty_clk 100"]

    lines += ["", "* bias and clock buffer",
              instance_line("xbias", "bias_gen", cells, {"iref": "iref", "nbias": "nbias", "imod_ref": "imod_ref",
                                                        "ibias_ref": "ibias_ref", "ical_mod": "irep_mod",
                                                        "ical_bias": "irep_bias", **rails}),
              instance_line("xck8", "clkbuf_8g", cells, {"in_p": "ck8_p", "in_n": "ck8_n", "out_p": "c8_p", "out_n": "c8_n",
                                                        "nbias": "nbias", **rails, **{f"duty{bit}": f"duty{bit}" for bit in range(DUTY_BITS)}})]
    lines += ["", "* final mux, driver and detector", "xmux d0_p d0_n d1_p d1_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 final_mux",
              instance_line("xla", "limiting_amp", cells, {"in_p": "ser_p", "in_n": "ser_n", "out_p": "la_p", "out_n": "la_n",
                                                          "nbias": "nbias", **rails, **{f"la{bit}": f"la{bit}" for bit in range(LA_BITS)}}),
              instance_line("xout", "output_stage", cells, {"in_p": "la_p", "in_n": "la_n", "pad": "pad", "tail": "tail",
                                                           "vanode": "supply_vanode", **rails}),
              instance_line("xdetector", "duty_detector", cells, {"pad": "pad", "chop": "chop", "sample_one": "sample_one",
                                                                  "sample_zero": "sample_zero", "share": "share",
                                                                  "duty_clk": "duty_clk", "duty_high": "duty_high",
                                                                  "nbias": "nbias", **rails})]
    lines += ["", "* wires", "xwc8_p c8_p 0 cparasitic C=30f", "xwc8_n c8_n 0 cparasitic C=30f",
              "xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f",
              "xwla_p la_p 0 cparasitic C=10f", "xwla_n la_n 0 cparasitic C=10f", "xwtail tail 0 cparasitic C=20f",
              "xwnbias nbias 0 cparasitic C=200f", "xwduty_high duty_high 0 cparasitic C=5f"]
    lines += ["", "* pad, trace and vcsel", "xpad pad 0 pad", "xtrace pad far 0 channel", "xvcsel supply_vanode far vcsel"]

    # the sinks come last, so that the blocks above draw the same mismatch with either
    if dacs:
        lines += ["", "* current dacs at their power-up codes",
                  instance_line("xdac_mod", "dac_mod", cells, dac_nets(6, DAC_DEFAULTS["mod"], {"iref": "imod_ref", "iout": "tail", "irep": "irep_mod"})),
                  instance_line("xdac_bias", "dac_bias", cells, dac_nets(5, DAC_DEFAULTS["bias"], {"iref": "ibias_ref", "iout": "pad", "irep": "irep_bias"})),
                  "vrep_mod rep_mod_source 0 0.4", "rrep_mod rep_mod_source irep_mod 1k",
                  "vrep_bias rep_bias_source 0 1.5", "rrep_bias rep_bias_source irep_bias 1k"]
    else:
        # the dacs' 230 lv MOS would cost three quarters of every sweep run. What the pad sees of them
        # is kept: dac_mod's cell switches on the tail, and dac_bias's output pair on its code 16
        # emitter units, whose base line is held, in place of the resistor that read the pad's width
        # about 1.5 ps off at tt (design notes, attempt 5)
        units = round(mod_target_ma(DAC_DEFAULTS["mod"]) / SINK_UNIT_MA)
        lines += ["", f"* mirror sinks in place of the dacs, {units * SINK_UNIT_MA:g} ma and about 2 ma",
                  "xmod_reference imod_ref imod_ref 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2",
                  f"xmod_sink mod_drain imod_ref 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m={units}",
                  "* 24 pf, since the sink's gate-drain capacitance moves its gate with the tail's start",
                  "xmod_filter imod_ref 0 cap_cmim w=40e-6 l=40e-6 m=10"] + mod_switches(cells, DAC_DEFAULTS["mod"])
        lines += ["xbias_reference ibias_ref ibias_ref 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2"] + BIAS_SINK

    if dacs:
        initial = {node: value for node, value in (initial or {}).items() if not stand_in(node)}
        guess = {node: value for node, value in (guess or {}).items() if not stand_in(node)}
    if initial:
        lines += ["", "* temperatures and averages started at their values in steady operation"]
        lines += [f".ic v({node})={value:.6g}" for node, value in initial.items()]
    if guess:
        lines += ["", "* newton started at the solution of the same path without the dacs"]
        lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(guess.items())]
    lines += ["", ".control", "set filetype=binary"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_control(runs, saved, vdd, stop=SWEEP_STOP):
    """Control lines: for each (name, {pin: level}) alter the pins, run the transient and keep a raw file."""
    lines = []
    for name, changes in runs:
        lines += [f"alter v{pin} dc = {level * vdd:g}" for pin, level in changes.items()]
        lines += [f"tran {STEP:.3e} {stop:.4e}", "linearize " + " ".join(saved), f"write {name}.raw " + " ".join(saved)]
    return lines


def header_supplies(header):
    """vdd, vcc and vanode from the .param lines of a corner header."""
    return header_params(header, ("vdd", "vcc", "vanode"))


def run_deck(folder, name, text, guessed=None, guess_first=False):
    """Run one deck in the folder; raise on any failure of ngspice. Where the operating point fails,
    the deck runs again from guessed, the same deck with nodesets at a nearby solution, if given,
    and then with the operating point taken from held transients; guess_first tries guessed first.
    The log of an attempt that failed is kept as NAME_failed.log."""
    deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"

    def attempt(body, entry):
        start = held.command(entry)
        deck.write_text(body.replace("set filetype=binary\n", f"set filetype=binary\n{start}\n", 1) if start else body)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        if held.FIRST_POINT_FAILED.search(output):
            shutil.copyfile(log, Path(folder) / f"{name}_failed.log")
        return done.returncode, output

    schedule = HELD_OPERATING_POINT["xdac_mod" in text]
    first = [(guessed, schedule[:1]), (text, schedule[:1])] if guessed and guess_first else \
        [(text, schedule[:1])] + ([(guessed, schedule[:1])] if guessed else [])
    tries = first + [(text, schedule[1:])]
    failures = []
    for body, entries in tries:
        try:
            _, status, output = held.first_point(entries, lambda entry: attempt(body, entry), report=None)
            break
        except RuntimeError as error:
            failures.append(str(error))
    else:
        raise RuntimeError(f"ngspice failed on {deck}: {'; '.join(failures)}; see {log}")
    trouble = re.search(r"(?im)^\s*(error|fatal)\b.*|simulation\(s\) aborted|timestep too small", output)
    if status or trouble:
        raise RuntimeError(f"ngspice failed on {deck} (exit {status}{', ' + trouble[0].strip() if trouble else ''}); see {log}")
    return output


def read_run(folder, name, stop):
    raw = read_raw(Path(folder) / f"{name}.raw")
    if raw["time"][-1] < stop - 2 * STEP:
        raise RuntimeError(f"run {name} stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s")
    return raw


def pad_width(time, raw, start, periods):
    """High-minus-low width of the vcsel current as the detector sees it: the time the pad spends
    below the detector's held reference, less the time above."""
    return width_difference(time, raw["v(xdetector.reference)"] - raw["v(pad)"], start, periods)


def settled_pad(raw, resistance, period=PERIOD):
    """The pad with the slow part of the trace's drop replaced by its settled value.

    The trace's skin branches (0.68 nH across 0.17 Ohm, 3.9 ns, in each of 28 sections) start the
    run with the operating point's static current, so the drop across the trace moves the pad's
    mean by about 10 mV over a few ns while the VCSEL current has settled within 1 ns. The drop's
    mean over each period is replaced by the settled one, its dc resistance times the mean current."""
    time = raw["time"]
    drop, current = raw["v(far)"] - raw["v(pad)"], vcsel_current(raw)
    count = int((time[-1] - time[0]) / period * (1 - 1e-9))
    if count < 2:
        raise ValueError("the run holds fewer than two periods")
    starts = time[0] + period * np.arange(count)
    slow = [period_average(time, drop, start, 1, period) - resistance * period_average(time, current, start, 1, period)
            for start in starts]
    return raw["v(pad)"] + np.interp(time, starts + period / 2, slow)


def trace_resistance(levels):
    """Dc resistance of the trace from the drops across it with ones and with zeros held."""
    swing = levels["current_one"] - levels["current_zero"]
    resistance = (levels["drop_one"] - levels["drop_zero"]) / swing if swing > 0 else float("nan")
    if not 0 < resistance < 10:
        raise RuntimeError(f"the held runs give the trace {resistance:.3g} Ohm")
    return resistance


def sweep_figures(raw, pad_middle, resistance):
    """Width at the pad about its mid-level, the detector's settled average difference, and the width
    about the detector's reference in the run, from one sweep run.

    The detector slices the pad at the reference held from its levels, which each deck starts at
    the mid-level of the held levels, so the tables read the width about that mid-level. The
    detector's difference answers to the width about its reference as the run leaves it."""
    time = raw["time"]
    width = width_difference(time, pad_middle - settled_pad(raw, resistance), SETTLE_TIME, MEASURED_PERIODS)
    seen = pad_width(time, raw, SETTLE_TIME, MEASURED_PERIODS)
    averages = {}
    for side in ("p", "n"):
        # the divider's ratio at the operating point gives the average's dc value from the follower's mean
        ratio = raw[f"v(xdetector.average_{side})"][0] / raw[f"v(xdetector.shift_{side})"][0]
        averages[side] = ratio * period_average(time, raw[f"v(xdetector.shift_{side})"], SETTLE_TIME, MEASURED_PERIODS)
    return width, averages, seen


def linear_fit(x, y):
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def thermal_state(header, netlist, supplies, folder, name, pins, pattern="1010", dacs=False, solution=None, guess=None,
                  start=None):
    """Temperature of every HBT's thermal node in steady operation of the pattern.

    The kit's HBTs heat by up to 30 K with a time constant near 5 ns, and the operating point puts
    half of each pair at full current, so a short run from it reads widths several ps off. A node
    obeys cth dT/dt = P - T / rth, so its steady temperature rth x mean(P) is its mean over a
    window plus rth cth times its slope there. A dict given as solution receives the node voltages
    at the start of the last pass; a dict given as guess, such voltages of a nearby run, starts
    Newton again from them where a pass fails its operating point. start gives node voltages that
    every pass starts from and that the result keeps."""
    models = hbt_models(netlist, path_deck(header, netlist, supplies, pins, pattern, [], dacs=dacs))
    start = start or {}
    temperatures, passes = dict(start), []
    for attempt in range(THERMAL_PASSES):
        control = [f"tran {STEP:.3e} {THERMAL_STOP:.4e}", "linearize", f"write {name}_{attempt}.raw"]
        guessed = path_deck(header, netlist, supplies, pins, pattern, control, dacs=dacs, initial=temperatures,
                            guess=guess) if guess else None
        run_deck(folder, f"{name}_{attempt}", path_deck(header, netlist, supplies, pins, pattern, control, dacs=dacs,
                                                         initial=temperatures), guessed)
        raw = read_run(folder, f"{name}_{attempt}", THERMAL_STOP)
        run_drift(f"{name}_{attempt}", raw, *THERMAL_WINDOW, dacs)
        nodes = {key[2:-1]: key for key in raw if re.fullmatch(r"v\((.+\.t)\)", key) and not stand_in(key[2:-1])}
        if set(nodes) != set(models):
            raise RuntimeError(f"thermal nodes of the run and HBTs of the netlist differ: {sorted(set(nodes) ^ set(models))[:4]}")
        temperatures = {node: steady_temperature(raw["time"], raw[key], THERMAL_WINDOW, THERMAL_TIME[models[node]])
                        for node, key in nodes.items()}
        passes.append(temperatures)
        temperatures = {**start, **temperatures}
        if solution is not None:
            solution.clear()
            solution.update(starting_voltages(raw))
        Path(folder, f"{name}_{attempt}.raw").unlink()
    return {**start, **{node: extrapolate(*(found[node] for found in passes[-3:])) for node in passes[-1]}}


def starting_voltages(raw):
    """Node voltages at the first point of a run, less thermal nodes and nodes inside devices."""
    found = re.compile(r"v\(([^#()]+)\)")
    voltages = {}
    for key, values in raw.items():
        node = found.fullmatch(key)
        if node and not node[1].endswith(".t"):
            voltages[node[1]] = float(values[0])
    if not voltages or not all(np.isfinite(value) for value in voltages.values()):
        raise RuntimeError("the run's first point holds no node voltages or one that is not finite")
    return voltages


def steady_temperature(time, temperature, window, thermal_time, period=PERIOD):
    """Steady value of a first-order thermal node from its mean and slope over whole periods."""
    start, stop = window
    periods = int(round((stop - start) / period))
    if periods < 2:
        raise ValueError("the thermal window holds fewer than two periods")
    mean = period_average(time, temperature, start, periods, period)
    slope = (period_average(time, temperature, start + (periods - 1) * period, 1, period)
             - period_average(time, temperature, start, 1, period)) / ((periods - 1) * period)
    return mean + thermal_time * slope


def extrapolate(first, second, third):
    """Limit of a geometric sequence from three of its terms (Aitken's extrapolation), or the last
    term where the steps do not shrink."""
    step = second - first
    if abs(step) < 1e-4:
        return third
    ratio = (third - second) / step
    if not 0 < ratio < 0.9:
        return third
    return third + (third - second) * ratio / (1 - ratio)


def stand_in(node):
    """True for a device or net of the sweeps' stand-ins for the dacs, which the final deck does not
    hold. Their HBTs are static but for the pad's swing, so their temperatures are left at the
    operating point's."""
    return node.startswith(("xsink_", "sink_", "xmod_", "xbias_reference"))


def hbt_models(netlist, deck):
    """{thermal node: model} for every HBT below the deck's instance lines."""
    text = Path(netlist).read_text() + "".join((ROOT / name).read_text() for name in IP_FILES + PART_FILES)
    models = {}
    for line in deck.splitlines():
        if not line.lower().startswith("x"):
            continue
        for path, cell, _ in instances(text, line):
            if cell in THERMAL_TIME and not stand_in(path):
                models[f"{path}.t"] = cell
    if not models:
        raise RuntimeError("no HBT in the deck")
    return models


def pins_at(duty_code, la_trim, chop):
    """Code pins, chop, and the detector's strobes as the searches hold them: share high."""
    return {**code_bits("duty", duty_code, DUTY_BITS), **code_bits("la", la_trim, LA_BITS), "chop": chop,
            "sample_one": 0, "sample_zero": 0, "share": 1}


def sweep(header, netlist, supplies, folder, name, pattern, points, temperatures, guess=None):
    """Sweep runs in one ngspice process: points is a list of (duty_code, la_trim, chop).
    Returns each run's saved vectors in order, each run's bias drift checked.

    Each transient's operating point starts Newton afresh, whatever was solved before it in the
    deck, so no plain operating point is run first (design review, row R52)."""
    base = pins_at(DUTY_MIDDLE, LA_MIDDLE, points[0][2])
    runs, current = [], dict(base)
    for index, point in enumerate(points):
        wanted = pins_at(*point)
        runs.append((f"{name}_{index}", {pin: level for pin, level in wanted.items() if current[pin] != level or not index}))
        current = wanted
    control = sweep_control(runs, SWEEP_SAVED + saved_bias(False), supplies["vdd"])
    guessed = path_deck(header, netlist, supplies, base, pattern, control, initial=temperatures, guess=guess) if guess else None
    run_deck(folder, name, path_deck(header, netlist, supplies, base, pattern, control, initial=temperatures), guessed)
    raws = []
    for run_name, _ in runs:
        raw = read_run(folder, run_name, SWEEP_STOP)
        run_drift(run_name, raw, SETTLE_TIME, SWEEP_STOP, False)
        raws.append(raw)
    return raws


def sweep_results(raws, levels):
    """[(width_ps about the mid-level, {side: average_volts}, width_ps about the reference)] of sweep
    runs, from the held levels of the same path."""
    pad_middle, resistance = (levels["pad_one"] + levels["pad_zero"]) / 2, trace_resistance(levels)
    results = []
    for raw in raws:
        width, averages, seen = sweep_figures(raw, pad_middle, resistance)
        results.append((1e12 * width, averages, 1e12 * seen))
    return results


def decision(header, netlist, supplies, folder, name, pins, averages, temperatures):
    """The comparator's decision (None if it had not decided by the end) with the averages started
    at the given values, and the difference of the averages that it saw over its evaluation window.

    The averages drift slowly from their initial values, since the path starts from a static state,
    so the difference is read from the run rather than taken from the initial values."""
    initial = {**temperatures, **{f"xdetector.average_{side}": value for side, value in averages.items()}}
    window = (DECISION_EDGE, DECISION_EDGE + 120e-12)
    control = [f"tran {STEP:.3e} {DECISION_STOP:.4e}",
               "let difference = v(xdetector.average_p) - v(xdetector.average_n)",
               f"meas tran seen avg difference from={window[0]:.4e} to={window[1]:.4e}",
               "let decided = v(duty_high)[length(v(duty_high)) - 1]", "print decided",
               "let split = v(xdetector.decide_p)[length(v(duty_high)) - 1] - v(xdetector.decide_n)[length(v(duty_high)) - 1]",
               "print split"]
    # no drift check: each decision starts from its own operating point, and the path's first edges
    # kick nbias by about 1 mV within the 1 ns run, which no settling would remove
    output = run_deck(folder, name, path_deck(header, netlist, supplies, pins, "1010", control, initial=initial))
    found = re.search(r"(?m)^decided\s*=\s*(\S+)", output)
    seen = re.search(r"(?m)^seen\s*=\s*(\S+)", output)
    split = re.search(r"(?m)^split\s*=\s*(\S+)", output)
    if not found or not seen or not split:
        raise RuntimeError(f"decision run {name} printed no decision, input difference or output split")
    level = float(found[1])
    # a comparator still undecided at the end sat on its trip point
    if abs(float(split[1])) < supplies["vdd"] / 2 or supplies["vdd"] * 0.2 < level < supplies["vdd"] * 0.8:
        return None, float(seen[1])
    return level > supplies["vdd"] / 2, float(seen[1])


def comparator_offset(header, netlist, supplies, folder, pins, common, temperatures, steps=5, span=0.03):
    """Input offset of the detector's comparator in volts, by bisection on the initial difference of
    its inputs around their common level: it decides high when the difference exceeds minus this.
    Five steps leave it within 0.94 mV, about 0.4 ps of width, which the chopped searches cancel."""
    def decide(difference, step):
        return decision(header, netlist, supplies, folder, f"decision_{step}", pins,
                        {"p": common + difference / 2, "n": common - difference / 2}, temperatures)

    (low_high, low_seen), (high_high, high_seen) = decide(-span, "low"), decide(span, "high")
    if low_high is not False or high_high is not True:
        raise RuntimeError(f"the comparator does not change its decision within +-{1e3 * span:.0f} mV")
    low, high = -span, span
    for step in range(steps):
        middle = (low + high) / 2
        decided, seen = decide(middle, step)
        if decided is None:
            return -seen
        if decided:
            high, high_seen = middle, seen
        else:
            low, low_seen = middle, seen
    return -(low_seen + high_seen) / 2


def interpolated(measured, count):
    """Table over codes 0 to count - 1 from {code: value} of the codes run, straight between them."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != count - 1:
        raise ValueError(f"the codes run, {codes}, do not span 0 to {count - 1}")
    return [float(value) for value in np.interp(np.arange(count), codes, [measured[code] for code in codes])]


def difference_mv(averages):
    """The detector's settled average difference in mV."""
    return 1e3 * (averages["p"] - averages["n"])


def detector_gain(points, limit=12.0):
    """Gain in mV per ps and intercept in mV of the detector's settled difference against the width,
    fitted over the runs [(width_ps, averages, width_ps about the reference)] within limit of zero width."""
    used = [(seen, difference_mv(averages)) for _, averages, seen in points if abs(seen) <= limit]
    if len(used) < 4:
        raise RuntimeError(f"only {len(used)} duty codes give a width within {limit:g} ps, too few for the detector's gain")
    gain, intercept = linear_fit(*zip(*used))
    if gain <= 0:
        raise RuntimeError(f"the detector's gain came out as {gain:.3g} mV/ps, not positive")
    return gain, intercept


def duty_tables(header, netlist, folder, duty_codes=DUTY_TABLE_CODES, la_codes=LA_RUN, state=None):
    """Transistor tables of the duty loop at the header's corner and mismatch sample.

    duty_ps: 1010 high-minus-low width at the pad about its mid-level, halfway between its levels
    with ones and with zeros held, in the sense of the vcsel current, for each duty_code, la_trim
    LA_MIDDLE, 45% clock.
    la_ps: its change for each la_trim, 0 at LA_MIDDLE, at the duty code nearest zero width.
    Both are run at the given codes and at the zero-width code, and interpolated between them.
    detector_mv_per_ps, detector_offset_mv: the detector's settled average difference at the
    comparator for a width (chop straight) and its offset after the chopper, comparator included,
    so that it decides high when +-mv_per_ps x (width + detector_input_offset_ps) + offset_mv > 0.
    A dict given as state receives each pattern's steady temperatures and a starting solution."""
    count = 1 << DUTY_BITS
    if not {0, LA_MIDDLE, LA_CODES - 1} <= set(la_codes) or not {0, count - 1} <= set(duty_codes):
        raise ValueError(f"the codes run, {duty_codes} and {la_codes}, miss an end of a trim or la_trim {LA_MIDDLE}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supplies = header_supplies(header)
    # where a later deck fails its operating point, newton starts again from this solution, since a held
    # transient there has left bias_gen's lines off their dc solution and the path static
    solution = {}
    middle_pins = pins_at(DUTY_MIDDLE, LA_MIDDLE, 0)
    temperatures = thermal_state(header, netlist, supplies, folder, "thermal", middle_pins, solution=solution,
                                 start={node: PROVISIONAL_REFERENCE for node in REFERENCE_NODES})
    # the held levels' operating points close every strobe, so that the capacitors sit on the pad
    levels = held_levels(header, netlist, supplies, folder, "held", {**middle_pins, **SAMPLING}, solution)
    held_reference = {node: (levels["pad_one"] + levels["pad_zero"]) / 2 for node in REFERENCE_NODES}
    temperatures.update(held_reference)
    codes = sorted(set(duty_codes))
    halves = [codes[:len(codes) // 2], codes[len(codes) // 2:]]
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = [pool.submit(sweep, header, netlist, supplies, folder, f"duty_{index}", "1010",
                             [(code, LA_MIDDLE, 0) for code in part], temperatures, solution) for index, part in enumerate(halves)]
        raws = [raw for part in parts for raw in part.result()]
    straight = dict(zip(codes, sweep_results(raws, levels)))
    zero = int(np.argmin(np.abs(interpolated({code: width for code, (width, _, _) in straight.items()}, count))))

    # the la sweep runs at the zero-width code, so its middle run adds that code to the duty table
    near = [code for code in (zero - 4, zero, zero + 4) if 0 <= code < count]
    la_points = [(zero, la, 0) for la in la_codes] + [(code, LA_MIDDLE, 1) for code in near]
    flipped_temperatures = {}

    def flipped_sweep():
        # the final mux's data pairs hold the other state, so the flipped pattern heats other devices
        flipped_temperatures.update(thermal_state(header, netlist, supplies, folder, "flipped_thermal",
                                                  pins_at(zero, LA_MIDDLE, 0), "0101", guess=solution,
                                                  start=held_reference))
        return sweep(header, netlist, supplies, folder, "flipped", "0101", [(zero, LA_MIDDLE, 0)], flipped_temperatures, solution)

    with ThreadPoolExecutor(WORKERS) as pool:
        la_job = pool.submit(sweep, header, netlist, supplies, folder, "la", "1010", la_points, temperatures, solution)
        flipped_job = pool.submit(flipped_sweep)
        la_results, flipped = sweep_results(la_job.result(), levels), sweep_results(flipped_job.result(), levels)
    la_run = dict(zip(la_codes, la_results[:len(la_codes)]))
    crossed = la_results[len(la_codes):]
    straight[zero] = la_run[LA_MIDDLE]

    # the chop reaches only the detector, so the crossed runs add the codes beside zero to the widths
    widths = {code: width for code, (width, _, _) in zip(near, crossed)}
    widths.update({code: width for code, (width, _, _) in straight.items()})
    duty_ps = interpolated(widths, count)
    la_ps = interpolated({code: width - la_run[LA_MIDDLE][0] for code, (width, _, _) in la_run.items()}, LA_CODES)

    # detector gain and offsets from the straight sweep near zero width and the crossed runs
    gain, straight_intercept = detector_gain(straight.values())
    crossed_intercept = float(np.mean([difference_mv(averages) + gain * seen for _, averages, seen in crossed]))
    input_offset_ps = (straight_intercept - crossed_intercept) / (2 * gain)
    shift_offset_mv = (straight_intercept + crossed_intercept) / 2

    common = (straight[zero][1]["p"] + straight[zero][1]["n"]) / 2
    comparator_mv = 1e3 * comparator_offset(header, netlist, supplies, folder, pins_at(zero, LA_MIDDLE, 0), common, temperatures)
    if state is not None:
        state.update({"1010": temperatures, "0101": flipped_temperatures, "solution": solution})

    return {"duty_ps": duty_ps, "la_ps": la_ps,
            "detector_mv_per_ps": gain, "detector_offset_mv": shift_offset_mv + comparator_mv,
            "detector_input_offset_ps": input_offset_ps, "comparator_offset_mv": comparator_mv,
            "la_offset_ps": (duty_ps[zero] + flipped[0][0]) / 2, "zero_code": zero,
            "detector_common_v": common, "pad_one_v": levels["pad_one"], "pad_zero_v": levels["pad_zero"],
            "reference_v": held_reference[REFERENCE_NODES[0]],
            "trace_ohm": trace_resistance(levels),
            "duty_codes_run": sorted(widths), "la_codes_run": sorted(la_run)}


def vcsel_current(raw):
    """The VCSEL current from the voltage across its 50 Ohm series resistance."""
    return (raw["v(xvcsel.jn)"] - raw["v(far)"]) / 50.0


def held_name(node, level):
    return f"{node.replace('.', '_')}_{level}"


def held_control(vcc):
    """Control lines of the operating points with ones and then zeros held, which print the pad, the
    VCSEL's cathode and its junction."""
    control = []
    for level in ("one", "zero"):
        for data in ("d0", "d1"):
            control += [f"alter v{data}p dc = {vcc if level == 'one' else vcc - CML_SWING:g}",
                        f"alter v{data}n dc = {vcc - CML_SWING if level == 'one' else vcc:g}"]
        control += ["op"] + [f"let {held_name(node, level)} = v({node})" for node in HELD_NODES]
        control += ["print " + " ".join(held_name(node, level) for node in HELD_NODES)]
    control += [f"alter v{data}{side} dc = {value:g}" for data, high in (("d0", True), ("d1", False))
                for side, value in (("p", vcc if high else vcc - CML_SWING), ("n", vcc - CML_SWING if high else vcc))]
    return control


def held_figures(output):
    """Pad voltage, VCSEL current and the drop across the trace with ones and with zeros held, from
    the printed operating points."""
    levels = {}
    for level in ("one", "zero"):
        found = {}
        for node in HELD_NODES:
            value = re.search(rf"(?m)^{held_name(node, level)}\s*=\s*(\S+)", output)
            if not value:
                raise RuntimeError(f"the operating point with {level}s held printed no {node}")
            found[node] = float(value[1])
        levels[f"pad_{level}"] = found["pad"]
        levels[f"current_{level}"] = (found["xvcsel.jn"] - found["far"]) / 50.0
        levels[f"drop_{level}"] = found["far"] - found["pad"]
    return levels


def held_levels(header, netlist, supplies, folder, name, pins, guess=None):
    """Held levels of the sweeps' path, whose pad mid-level the tables' widths are read about."""
    control = held_control(supplies["vcc"])
    guessed = path_deck(header, netlist, supplies, pins, "1010", control, guess=guess) if guess else None
    return held_figures(run_deck(folder, name, path_deck(header, netlist, supplies, pins, "1010", control), guessed))


def edge_times(time, signal, low, high, start, stop):
    """Mean 20 to 80% rise and fall times of a two-level signal between its levels low and high,
    over the edges that end between start and stop."""
    if not high > low:
        raise ValueError(f"the high level {high:.4g} is not above the low level {low:.4g}")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times_lower, rising_lower = crossings(time, signal, lower)
    times_upper, rising_upper = crossings(time, signal, upper)
    spans = {True: [], False: []}
    for rising, ends, starts in ((True, times_upper[rising_upper], times_lower[rising_lower]),
                                 (False, times_lower[~rising_lower], times_upper[~rising_upper])):
        for end in ends[(ends >= start) & (ends <= stop)]:
            before = starts[starts < end]
            if len(before):
                spans[rising].append(end - before[-1])
    if not spans[True] or not spans[False]:
        raise ValueError("the signal makes no whole 20 to 80% rise and fall in the window")
    return float(np.mean(spans[True])), float(np.mean(spans[False]))


def final_run(header, netlist, folder, duty_code, la_trim, state):
    """Both phases of the alternating pattern with the dacs at their defaults and the codes found,
    each from the steady temperatures of its pattern in the tables. High width less low width in ps
    at the limiting_amp output, at the pad and at the VCSEL current, the last two about their
    mid-levels, halfway between their levels with ones and with zeros held, and about their own
    means, and the VCSEL current's 20 to 80% rise and fall times between its held levels."""
    supplies = header_supplies(header)
    pins = pins_at(duty_code, la_trim, 0)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {pattern: pool.submit(pattern_run, header, netlist, supplies, folder, pins, pattern, state[pattern],
                                     state["solution"]) for pattern in PHASES}
        runs = {pattern: job.result() for pattern, job in jobs.items()}

    # the dacs sit at uncalibrated codes, within a few tens of percent of their targets
    held = runs["1010"]["held"]
    if not (held["current_one"] - held["current_zero"] > 0.5e-3 * mod_target_ma(DAC_DEFAULTS["mod"])
            and held["current_zero"] > 1e-3):
        raise RuntimeError(f"VCSEL currents of {held['current_one']:.4g} A with ones and {held['current_zero']:.4g} A "
                           "with zeros held are far from the dacs' power-up currents")
    middle = (held["current_one"] + held["current_zero"]) / 2
    pad_middle, resistance = (held["pad_one"] + held["pad_zero"]) / 2, trace_resistance(held)
    stop = FINAL_SETTLE + FINAL_PERIODS * PERIOD
    figures = {}
    for pattern, run in runs.items():
        raw, time = run["raw"], run["raw"]["time"]
        current, pad = vcsel_current(raw), settled_pad(raw, resistance)
        figures[f"dcd_la_{pattern}_ps"] = 1e12 * width_difference(time, raw["v(la_p)"] - raw["v(la_n)"], FINAL_SETTLE, FINAL_PERIODS)
        figures[f"dcd_pad_{pattern}_ps"] = 1e12 * width_difference(time, pad_middle - pad, FINAL_SETTLE, FINAL_PERIODS)
        figures[f"dcd_vcsel_{pattern}_ps"] = 1e12 * width_difference(time, current, FINAL_SETTLE, FINAL_PERIODS, level=middle)

        # about each waveform's own mean
        pad_mean = period_average(time, pad, FINAL_SETTLE, FINAL_PERIODS)
        current_mean = period_average(time, current, FINAL_SETTLE, FINAL_PERIODS)
        figures[f"dcd_pad_mean_{pattern}_ps"] = 1e12 * width_difference(time, pad_mean - pad, FINAL_SETTLE, FINAL_PERIODS)
        figures[f"dcd_vcsel_mean_{pattern}_ps"] = 1e12 * width_difference(time, current, FINAL_SETTLE, FINAL_PERIODS, level=current_mean)
        figures[f"current_mean_over_middle_{pattern}_ma"] = 1e3 * (current_mean - middle)
        rise, fall = edge_times(time, current, held["current_zero"], held["current_one"], FINAL_SETTLE, stop)
        figures[f"rise_{pattern}_ps"], figures[f"fall_{pattern}_ps"] = 1e12 * rise, 1e12 * fall
    raw, time = runs["1010"]["raw"], runs["1010"]["raw"]["time"]
    window = (time >= FINAL_SETTLE) & (time <= stop)
    current = vcsel_current(raw)
    figures.update({"ione_ma": 1e3 * held["current_one"], "izero_ma": 1e3 * held["current_zero"],
                    "pad_one_v": held["pad_one"], "pad_zero_v": held["pad_zero"], "trace_ohm": resistance,
                    "imod_1010_ma": 1e3 * (current[window].max() - current[window].min())})
    return figures


def worse_phase(figures, place):
    """The larger magnitude of the two phases' widths at a place, and the phase that gives it."""
    values = {pattern: figures[f"dcd_{place}_{pattern}_ps"] for pattern in PHASES}
    pattern = max(values, key=lambda name: abs(values[name]))
    return abs(values[pattern]), pattern


def pattern_run(header, netlist, supplies, folder, pins, pattern, temperatures, solution):
    """One phase of the path with the dacs, from the steady temperatures of that phase; the 1010
    deck first finds the operating points with ones and with zeros held."""
    name = f"final_{pattern}"
    saved = FINAL_SAVED + saved_bias(True)
    control = [f"tran {STEP:.3e} {FINAL_STOP:.4e}", "linearize " + " ".join(saved), f"write {name}.raw " + " ".join(saved)]
    control = (held_control(supplies["vcc"]) if pattern == "1010" else []) + control
    # a held transient would start the run with every HBT at the temperature of static data
    # instead of the steady temperatures, so newton is tried from the path's own solution first
    deck = path_deck(header, netlist, supplies, pins, pattern, control, dacs=True, initial=temperatures)
    guessed = path_deck(header, netlist, supplies, pins, pattern, control, dacs=True, initial=temperatures, guess=solution)
    # at tt the 1010 deck failed its transient's operating point from scratch both before and after the
    # held levels became operating points, each time for about 60 CPU seconds, and passed from the guess
    output = run_deck(folder, name, deck, guessed, guess_first=True)
    raw = read_run(folder, name, FINAL_STOP)
    run_drift(name, raw, FINAL_SETTLE, FINAL_STOP, True)
    return {"raw": raw, "held": held_figures(output) if pattern == "1010" else None}


def training_parameters(tables):
    """Parameters of the logic's models for a duty run.

    The detector reads every width with its input offset added, ahead of the chopper and of either
    pattern, so the widths and the amplifier's share are passed as the detector sees them. The
    calibration models get a nominal replica whose trim spans 85% to 115% of the reference, since
    the dacs stay at their power-up codes here."""
    replica = [100.0 * (0.85 + 0.3 * code / 31) for code in range(32)]
    seen = tables["detector_input_offset_ps"]
    return {"replica_mod_ua": replica, "replica_bias_ua": list(replica), "iref_ua": 100.0, "comparator_offset_ua": 0.0,
            "comparator": "normal", "duty_ps": [width + seen for width in tables["duty_ps"]], "la_ps": tables["la_ps"],
            "detector_mv_per_ps": tables["detector_mv_per_ps"], "detector_offset_mv": tables["detector_offset_mv"],
            "la_offset_ps": tables["la_offset_ps"] + seen}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.duty")
    parser.add_argument("--mod-code", type=int, default=DAC_DEFAULTS["mod"],
                        help="modulation code of the whole bench, outside sign-off")
    arguments = parser.parse_args(argv)
    code_bits("mod", arguments.mod_code, 6)
    DAC_DEFAULTS["mod"] = arguments.mod_code
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"duty: {', '.join(missing)} not set")
    header, netlist, folder = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    try:
        from .logic import train
    except ImportError as error:
        sys.exit(f"duty: the logic's training is not available ({error})")

    state = {}
    try:
        tables = duty_tables(header, netlist, folder / "tables", state=state)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"duty: {error}")
    (folder / "tables.json").write_text(json.dumps(tables, indent=1) + "\n")
    duty_ps, la_ps = tables["duty_ps"], tables["la_ps"]
    print(f"duty_range_low_ps = {min(duty_ps):.4g}")
    print(f"duty_range_high_ps = {max(duty_ps):.4g}")
    print(f"duty_step_max_ps = {max(abs(b - a) for a, b in zip(duty_ps, duty_ps[1:])):.4g}")
    print(f"duty_nonmonotonic = {sum(b >= a for a, b in zip(duty_ps, duty_ps[1:]))}")
    print(f"la_range_low_ps = {min(la_ps):.4g}")
    print(f"la_range_high_ps = {max(la_ps):.4g}")
    print(f"la_nonmonotonic = {sum(b <= a for a, b in zip(la_ps, la_ps[1:]))}")
    print(f"duty_codes_run = {len(tables['duty_codes_run'])}")
    print(f"la_codes_run = {len(tables['la_codes_run'])}")
    for name in ("detector_mv_per_ps", "detector_offset_mv", "comparator_offset_mv", "detector_input_offset_ps",
                 "la_offset_ps", "zero_code", "detector_common_v", "pad_one_v", "pad_zero_v", "trace_ohm",
                 "reference_v"):
        print(f"{name} = {tables[name]:.4g}")

    parameters = training_parameters(tables)
    trained = train(parameters, folder / "logic")
    if not trained["duty_done"] or trained["duty_fail"]:
        print("duty training did not end in duty_done")
    for name in ("duty_code", "la_trim", "duty_done", "duty_fail", "cycles"):
        print(f"{name} = {int(trained[name])}")
    loop = duty_loop(Model(parameters), DUTY_OFFSET_RESET)
    for name, value in loop["trips"].items():
        print(f"{name} = {value}" if value is not None else f"{name}: the model's search never trips")
    print(f"duty_offset = {DUTY_OFFSET_RESET}")
    if loop["mean_code"] is not None:
        print(f"mean_code = {loop['mean_code']}")
    if (loop["duty_code"], loop["la_trim"]) != (int(trained["duty_code"]), int(trained["la_trim"])):
        print(f"the model's loop gives duty_code {loop['duty_code']} and la_trim {loop['la_trim']}, the logic "
              f"{int(trained['duty_code'])} and {int(trained['la_trim'])}")

    try:
        figures = final_run(header, netlist, folder, int(trained["duty_code"]), int(trained["la_trim"]), state)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"duty: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for place, name in (("la", "dcd_la_ps"), ("pad", "dcd_pad_ps"), ("pad_mean", "dcd_pad_mean_ps"),
                        ("vcsel_mean", "dcd_vcsel_mean_ps"), ("vcsel", "dcd_ps")):
        value, pattern = worse_phase(figures, place)
        print(f"{name} = {value:.4g}")
        print(f"{name} is the {pattern} phase's")
    print(f"rise_ps = {max(figures[f'rise_{pattern}_ps'] for pattern in PHASES):.4g}")
    print(f"fall_ps = {max(figures[f'fall_{pattern}_ps'] for pattern in PHASES):.4g}")
    print(f"bias_drift_mv = {1e3 * max(DRIFTS.values()):.4g}")
    print(f"bias_drift_runs = {len(DRIFTS)}")


if __name__ == "__main__":
    main()
