import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import held, measure
from .clocking import CLOCK_PERIOD, WORD, centre, clock_sources, ends, pwl
from .netlist import instance, subcircuits
from .prbs import prbs, words
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
# a 4 ps step moves the stage margins by at most 2 ps against a 2 ps step, at three quarters of the cost
STEP = 4e-12
# word 0 stands in the register from the start, and word 1 leaves at the first rising edge of ph0
FIRST_LAUNCH = 0.75e-9
REGISTER_DELAY = 120e-12
DATA_EDGE = 50e-12
DUTY_CODE = 32
# bits of word 0 before this one leave while the tree is still filling
FIRST_COMPARED = 16
WORDS = 2
LAST_COMPARED = 96
IP_FILES = ["spice/serialiser.spice", "spice/mux2_cml.spice", "build/netlist/final_mux.spice"]
RATES = {"ck2": 2, "ck4": 4, "ck8": 8}
# newton and gmin stepping stall on the bistable latches, so the operating point is the end of a
# held transient, long enough for bias_gen's pbias line; the means that the drift compares span a
# quarter word, since the switching tails ripple nbias by a few millivolts about its level
DRIFT_SPAN = 1e-9

# a node has settled once its differential is past half its settled swing; 80% is not reached by every
# isolated 8 Gb/s bit at ss_hot, where the cml swing is two thirds of tt's
SETTLED = 0.5
# every input whose timing the clock placement sets keeps 12.5 ps of setup and of hold, a tenth of
# the 8 GHz period, for the skew and mismatch of the clock buffers that the bench does not hold
MARGIN = 12.5e-12

# each input of a 2:1 stage and the clock edges that end its setup and start its hold: the d0 and d1
# latches close on the falling edge and the second d1 latch on the rising edge; the selector passes a0
# from the falling edge to the rising edge and b2 from the rising edge to the falling edge
TAKEN = {"d0": ("fall", "fall"), "d1": ("fall", "fall"), "b1": ("rise", "rise"), "a0": ("fall", "rise"),
         "b2": ("rise", "fall")}
INNER = ("b1", "a0", "b2")
# margins that move with a clock against the clock of the stage ahead: the inputs' setup and hold, and
# the setup of the latch outputs that follow a late input through an open latch
PLACED = {"setup": ("d0", "d1", "b1", "a0"), "hold": ("d0", "d1")}
# margins that the cells set themselves: b2's setup, which runs from the falling edge that opens its
# latch, and each latch output's hold, its clock-to-output race against the edge that stops its
# reader, which needs only to stay positive
RACES = {"setup": ("b2",), "hold": ("b1", "a0", "b2")}
MUX_CELLS = ("mux2_cml", "final_mux")
BIAS_SUPPLIES = {"vdd": "supply_vdd", "vcc": "supply_vcc", "gnd": "0"}


def word_bits(count):
    """PRBS7 words, bit 0 of each sent first."""
    return words(prbs(7, 64 * count))


def launch(word, bit):
    """Register edge of a word bit: slots 0 to 3 leave on the rising edge of ph0, slots 4 to 7 on its falling edge."""
    slot = bit // 8
    return FIRST_LAUNCH + (word - 1) * WORD + (WORD / 2 if slot >= 4 else 0.0) + REGISTER_DELAY


def first_bit_search(falls):
    """Earliest and latest centre of the first compared bit at the serialiser output: word 0's slot 0
    opens with the first rising edge of ph0, and its bit 0 follows the final mux's next sampling edge
    within two bits."""
    start = FIRST_LAUNCH + falls[8] + FIRST_COMPARED * UI
    return start, start + 2 * UI


def sources(data, falls, vdd, vcc, stop):
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", f"vbench bench 0 {vcc}", "",
             "* reference current", "iiref bench iref 100u", "riref bench iref 10meg", ""]

    lines += clock_sources(FIRST_LAUNCH, falls, vdd, vcc, stop)

    lines += ["", "* word bits from the output register"]
    for bit in range(data.shape[1]):
        points = [(0.0, vdd * data[0, bit])]
        for word in range(1, len(data)):
            if data[word, bit] != data[word - 1, bit]:
                start = launch(word, bit)
                points += [(start, vdd * data[word - 1, bit]), (start + DATA_EDGE, vdd * data[word, bit])]
        points.append((stop, vdd * data[-1, bit]))
        lines += [f"vw{bit} w{bit}_src 0 pwl({pwl(points)})", f"rw{bit} w{bit}_src w{bit} 500"]

    lines += ["", "* duty code through tie resistors"]
    for bit in range(6):
        lines.append(f"rt_duty{bit} duty{bit} {'supply_vdd' if DUTY_CODE >> bit & 1 else '0'} 10k")
    return lines


def bias_lines(netlist_text):
    """bias_gen with every reference output it has loaded as a dac or comparator input would load it."""
    ports = subcircuits(netlist_text)["bias_gen"]["ports"]
    loads = [f"r{port} {port} 0 4k" for port in ports if port not in BIAS_SUPPLIES and port not in ("iref", "nbias")]
    return ["* bias and the references that bias_gen feeds", bias_instance(ports)] + loads + ["xwnbias nbias 0 cparasitic C=200f", ""]


def bias_instance(ports):
    return "xbias " + " ".join(BIAS_SUPPLIES.get(port, port) for port in ports) + " bias_gen"


def bias_nodes(netlist_text):
    """Nets of bias_gen that the run holds and checks for drift."""
    return held.bias_nodes(netlist_text, bias_instance(subcircuits(netlist_text)["bias_gen"]["ports"]))


def serialiser_lines():
    lines = []
    lines.append("* cmos 8:1 slices and level shifters, word bit 8 x slot + stream")
    phases = " ".join(f"ph{k}" for k in range(8))
    for stream in range(8):
        bits = " ".join(f"w{8 * slot + stream}" for slot in range(8))
        lines += [f"xmux8_{stream} {bits} {phases} m{stream}_p m{stream}_n supply_vdd 0 mux8_cmos",
                  f"xlvl_{stream} m{stream}_p m{stream}_n s{stream}_p s{stream}_n nbias supply_vdd supply_vcc 0 lvl_cmos2cml"]
        lines += [f"xw{net}{stream}{side} {net}{stream}_{side} 0 cparasitic C=15f" for net in "ms" for side in "pn"]
    lines += ["", "* clock buffers", "xck2 ck2_p ck2_n c2_p c2_n nbias supply_vcc 0 clkbuf_2g",
              "xck4 ck4_p ck4_n c4_p c4_n nbias supply_vcc 0 clkbuf_4g",
              "xck8 ck8_p ck8_n c8_p c8_n duty0 duty1 duty2 duty3 duty4 duty5 nbias supply_vdd supply_vcc 0 clkbuf_8g"]
    lines += [f"xwc{rate}{side} c{rate}_{side} 0 cparasitic C=30f" for rate in CLOCK_PERIOD for side in "pn"]
    streams = " ".join(f"s{k}_p s{k}_n" for k in range(8))
    lines += ["", "* serialiser", f"xser {streams} c2_p c2_n c4_p c4_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 serialiser",
              "xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f", "",
              "* input pair of the limiting amplifier", "xla_p supply_vcc ser_p la_emitter 0 npn13G2 Nx=2",
              "xla_n supply_vcc ser_n la_emitter 0 npn13G2 Nx=2", "rla la_emitter la_tail 150",
              "xla_tail la_tail nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=80"]
    return lines


def muxes():
    """Every 2:1 stage of the serialiser: rate, saved path and the saved nets of its d0 and d1.

    The serialiser's inputs s0 to s7 are the bench's nets of those names, and its inner nets sit under xser."""
    text = "\n".join((ROOT / name).read_text() for name in IP_FILES)
    cells = subcircuits(text)
    top = cells["serialiser"]["ports"]
    found = []
    for words in cells["serialiser"]["lines"]:
        cell, nodes = instance(words, cells)
        if cell not in MUX_CELLS:
            continue
        net = lambda node: node[:-2] if node in top else f"xser.{node[:-2]}"
        found.append((RATES[nodes[4][:-2]], f"xser.{words[0]}", net(nodes[0]), net(nodes[2])))
    if not found:
        raise ValueError("the serialiser holds no 2:1 stage")
    return found


def timed_nodes():
    """(rate, node, input name) of every latch and selector input of the serialiser."""
    nodes = []
    for rate, path, d0, d1 in muxes():
        nodes += [(rate, d0, "d0"), (rate, d1, "d1")] + [(rate, f"{path}.{name}", name) for name in INNER]
    return nodes


def saved_vectors(bias):
    names = ["ser_p", "ser_n", "c2_p", "c2_n", "c4_p", "c4_n", "c8_p", "c8_n"] + list(bias)
    names += [f"{node}_{side}" for _, node, _ in timed_nodes() for side in "pn"]
    return [f"v({name})" for name in dict.fromkeys(names)]


def deck(header, netlist, data, falls, vdd, vcc, stop, raw_name, settle):
    lines = ["serialiser from cmos slices to the final mux, clock phases at one end of their window",
             f".include {header}", f".include {netlist}"] + [f".include {ROOT / name}" for name in IP_FILES]
    # klu took 17% off a run at tt against the default solver, with the same figures
    text = Path(netlist).read_text()
    lines += ["", ".options klu", ""] + sources(data, falls, vdd, vcc, stop) + [""] + bias_lines(text) + serialiser_lines()
    lines += ["", ".save " + " ".join(saved_vectors(bias_nodes(text))), "", ".control", "set filetype=binary", settle,
              f"tran {STEP:.3e} {stop:.6e}",
              "linearize", f"write {raw_name}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, signal, index, level):
    """Time between points index and index + 1 at which signal passes level."""
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, difference, start, settled=SETTLED):
    """(begin, end) of each change of sign of a differential after start: it begins where the signal
    last left the settled part of its swing on the old side and ends where it reaches that part on the
    new side. A change that never settles ends at the next change of sign, and one that never settled
    before begins at the change before it."""
    keep = time >= start
    time, difference = time[keep], difference[keep]
    if len(time) < 2:
        raise ValueError("no points after the start of the timed part")
    level = settled * np.percentile(np.abs(difference), 90)
    if level <= 0:
        raise ValueError("the signal has no swing")
    magnitude = np.abs(difference)
    signs = np.flatnonzero((difference[1:] > 0) != (difference[:-1] > 0))
    out = np.flatnonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))
    into = np.flatnonzero((magnitude[:-1] < level) & (magnitude[1:] >= level))
    found = []
    for number, index in enumerate(signs):
        previous = signs[number - 1] if number else None
        following = signs[number + 1] if number + 1 < len(signs) else None
        left = out[(out <= index) & (out >= (previous if previous is not None else 0))]
        reached = into[(into >= index) & (into < (following if following is not None else len(time)))]
        if len(left):
            begin = crossing(time, magnitude, left[-1], level)
        elif previous is not None:
            begin = crossing(time, difference, previous, 0.0)
        else:
            continue
        if len(reached):
            end = crossing(time, magnitude, reached[0], level)
        elif following is not None:
            end = crossing(time, difference, following, 0.0)
        else:
            continue
        found.append((begin, end))
    return found


def clock_edges(time, clock, start, falling):
    """Times at which a differential clock crosses zero, going down or up, after start."""
    above = clock > 0
    moved = above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:]
    index = np.flatnonzero((time[1:] >= start) & moved)
    return np.array([crossing(time, clock, n, 0.0) for n in index])


def setup_hold(intervals, setup_edges, hold_edges):
    """Least setup and hold of a node's transitions against the edges that take it.

    The node must hold still from each setup edge to the hold edge after it. A transition between a
    hold edge and the next setup edge has setup from its end to that setup edge and hold from the hold
    edge to its begin; one inside a still part has both negative, by its depth into it."""
    setups, holds = [], []
    for begin, end in intervals:
        middle = 0.5 * (begin + end)
        last_setup, last_hold = setup_edges[setup_edges <= middle], hold_edges[hold_edges <= middle]
        next_setup, next_hold = setup_edges[setup_edges > middle], hold_edges[hold_edges > middle]
        if not len(last_hold) or not len(next_setup) or not len(next_hold):
            continue
        if len(last_setup) and last_setup[-1] > last_hold[-1]:
            setups.append(last_setup[-1] - end)
            holds.append(begin - next_hold[0])
        else:
            setups.append(next_setup[0] - end)
            holds.append(begin - last_hold[-1])
    if not setups:
        raise ValueError("no transition lies between the clock edges")
    return min(setups), min(holds)


def run(name, falls, data, folder, header, netlist, vdd, vcc):
    """One serialiser run: errors at the output and each stage's margins."""
    compared = data.reshape(-1)[FIRST_COMPARED:LAST_COMPARED]
    stop = first_bit_search(falls)[1] + len(compared) * UI + 0.2e-9
    raw_name = f"window_{name}.raw"
    log = folder / f"window_{name}.log"

    def attempt(settle):
        (folder / raw_name).unlink(missing_ok=True)
        (folder / f"window_{name}.sp").write_text(deck(header, netlist, data, falls, vdd, vcc, stop, raw_name, held.command(settle)))
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", f"window_{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        return done.returncode, log.read_text(errors="replace")

    settle, status, text = held.first_point(held.SETTLED, attempt, report=lambda line: print(f"run {name}: {line}"))
    if status or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text):
        raise RuntimeError(f"ngspice failed (exit {status}); see {log}")
    raw = read_raw(folder / raw_name)
    if raw["time"][-1] < stop - 2 * STEP:
        raise RuntimeError(f"the run stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s; see {log}")

    drift = bias_check(name, raw, bias_nodes(Path(netlist).read_text()))
    figures = analyse(raw, falls, compared)
    figures.update({"bias_drift_mv": 1e3 * drift, "settle_step_ps": 1e12 * settle[0], "settle_time_us": 1e6 * settle[1]})
    return figures


def bias_check(name, raw, nodes):
    """Largest drift of the bias nodes over the timed part; a run beyond the limit fails."""
    return held.run_drift(name, raw, nodes, timed_start(), raw["time"][-1], DRIFT_SPAN)


def timed_start():
    """Start of the timed part, a nanosecond after the first register launch."""
    return FIRST_LAUNCH + 1e-9


def analyse(raw, falls, compared):
    """Errors and eye at the serialiser output, and each stage's margins, from one run's vectors."""
    time = raw["time"]
    output = raw["v(ser_p)"] - raw["v(ser_n)"]
    middle = measure.align(time, output, compared, UI, *first_bit_search(falls))
    samples = measure.sample(time, output, middle + UI * np.arange(len(compared)))
    figures = {"errors": measure.bit_errors(samples, compared, 0.0), "eye_mv": 1e3 * measure.eye_opening(samples, compared)}

    start = timed_start()
    edges = {}
    for rate in CLOCK_PERIOD:
        clock = raw[f"v(c{rate}_p)"] - raw[f"v(c{rate}_n)"]
        edges[rate] = {"fall": clock_edges(time, clock, start, True), "rise": clock_edges(time, clock, start, False)}
    least = {}
    for rate, node, name in timed_nodes():
        intervals = transitions(time, raw[f"v({node}_p)"] - raw[f"v({node}_n)"], start)
        setup, hold = setup_hold(intervals, *(edges[rate][edge] for edge in TAKEN[name]))
        for kind, value in (("setup", setup), ("hold", hold)):
            least[(rate, name, kind)] = min(least.get((rate, name, kind), np.inf), value)
    for rate in CLOCK_PERIOD:
        for group, names in (("input", ("d0", "d1")), ("inner", INNER)):
            for kind in ("setup", "hold"):
                figures[f"{group}_{kind}_{rate}g_ps"] = 1e12 * min(least[(rate, name, kind)] for name in names)
    placed = [least[(rate, name, kind)] - MARGIN for rate in CLOCK_PERIOD for kind, names in PLACED.items() for name in names]
    races = [least[(rate, name, kind)] - (MARGIN if kind == "setup" else 0.0)
             for rate in CLOCK_PERIOD for kind, names in RACES.items() for name in names]
    figures["timing_margin_ps"] = 1e12 * min(placed)
    figures["race_margin_ps"] = 1e12 * min(races)
    figures.update(spacing_limits(falls, least))
    return figures


def spacing_limits(falls, least):
    """Limits, in ps, of each clock's falling edge against the clock of the stage ahead of it (against the
    rising ph edge for the 2 GHz clock) that this run's placed margins imply: a later clock adds to
    their setups and takes from their holds, one for one."""
    limits = {}
    for rate in CLOCK_PERIOD:
        spacing = falls[rate] - falls.get(rate // 2, 0.0)
        setup = min(least[(rate, name, "setup")] for name in PLACED["setup"]) - MARGIN
        hold = min(least[(rate, name, "hold")] for name in PLACED["hold"]) - MARGIN
        limits[f"spacing_low_{rate}g_ps"] = 1e12 * (spacing - setup)
        limits[f"spacing_high_{rate}g_ps"] = 1e12 * (spacing + hold)
    return limits


def parse_falls(text):
    falls = centre()
    for item in filter(None, text.split(",")):
        rate, offset = item.split("=")
        falls[int(rate)] = float(offset) * 1e-12
    return falls


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.window")
    parser.add_argument("--falls", default="", help="while designing: one run with these falling-edge offsets in ps, as 2=632,4=770,8=836")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC") if not os.environ.get(name)]
    if missing:
        sys.exit(f"window: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    data = word_bits(WORDS)
    runs = {"design": parse_falls(args.falls)} if args.falls else ends()

    total, margins, races, drifts = 0, [], [], []
    for name, falls in runs.items():
        try:
            figures = run(name, falls, data, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vcc)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"window {name}: {error}")
        total += figures["errors"]
        margins.append(figures["timing_margin_ps"])
        races.append(figures["race_margin_ps"])
        drifts.append(figures["bias_drift_mv"])
        print(f"clock falls of run {name}: " + ", ".join(f"{rate} GHz {1e12 * fall:.1f} ps" for rate, fall in falls.items()))
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.6g}")
    print(f"errors = {total}")
    print(f"timing_margin_ps = {min(margins):.6g}")
    print(f"race_margin_ps = {min(races):.6g}")
    print(f"bias_drift_mv = {max(drifts):.6g}")
    print(f"bits_compared = {(LAST_COMPARED - FIRST_COMPARED) * len(runs)}")


if __name__ == "__main__":
    main()
