import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import held, measure
from .lane import clock_sources, pwl, square
from .netlist import subcircuits
from .prbs import prbs, words
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
WORD = 4e-9
# a 4 ps step moves the stage margins by at most 2 ps against a 2 ps step, at three quarters of the cost
STEP = 4e-12
# word 0 stands in the register from the start, and word 1 leaves at the first rising edge of ph0
FIRST_LAUNCH = 0.75e-9
REGISTER_DELAY = 120e-12
DATA_EDGE = 50e-12
PERIOD = {2: 500e-12, 4: 250e-12, 8: 125e-12}
DUTY_CODE = 32
# bits of word 0 before this one leave while the tree is still filling
FIRST_COMPARED = 16
WORDS = 2
LAST_COMPARED = 96
IP_FILES = ["spice/serialiser.spice", "spice/mux2_cml.spice", "spice/final_mux.spice"]
# held-source transients for the operating point, since Newton and gmin stepping stall on the bistable
# latches; 300 ns charges the bias line's 3 pF from iref, and a corner whose held transient stalls
# takes the next
SETTLE = ((500e-12, 300e-9), (1e-9, 300e-9), (200e-12, 300e-9), (300e-12, 300e-9), (100e-12, 300e-9), (2e-9, 300e-9))

# falling edge of each cml clock after a rising ph edge, at the bench pins: the window common to every corner
WINDOW = {2: (0.6221e-9, 0.6675e-9), 4: (0.7315e-9, 0.7463e-9), 8: (0.7733e-9, 0.7881e-9)}

# the input nets and the clock pins of each stage
STAGES = {2: (["s0", "s1", "s2", "s3", "s4", "s5", "s6", "s7"], "c2"), 4: (["xser.n00", "xser.n01", "xser.n10", "xser.n11"], "c4"),
          8: (["xser.n0", "xser.n1"], "c8")}


def centre():
    return {rate: 0.5 * (low + high) for rate, (low, high) in WINDOW.items()}


def ends():
    """The two runs that put every clock at an end of its window, with neighbours at opposite ends,
    so that the spacing between each stage's clock and the clock of the stage ahead of it reaches both of its limits."""
    first = {2: WINDOW[2][0], 4: WINDOW[4][1], 8: WINDOW[8][0]}
    second = {2: WINDOW[2][1], 4: WINDOW[4][0], 8: WINDOW[8][1]}
    return {"early_2g": first, "late_2g": second}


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
    supplies = {"vdd": "supply_vdd", "vcc": "supply_vcc", "gnd": "0"}
    nets = [supplies.get(port, port) for port in ports]
    loads = [f"r{port} {port} 0 4k" for port in ports if port not in supplies and port not in ("iref", "nbias")]
    return ["* bias and the references that bias_gen feeds", "xbias " + " ".join(nets) + " bias_gen"] + loads + [
        "xwnbias nbias 0 cparasitic C=200f", ""]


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
    lines += [f"xwc{rate}{side} c{rate}_{side} 0 cparasitic C=30f" for rate in PERIOD for side in "pn"]
    streams = " ".join(f"s{k}_p s{k}_n" for k in range(8))
    lines += ["", "* serialiser", f"xser {streams} c2_p c2_n c4_p c4_n c8_p c8_n ser_p ser_n nbias supply_vcc 0 serialiser",
              "xwser_p ser_p 0 cparasitic C=10f", "xwser_n ser_n 0 cparasitic C=10f", "",
              "* input pair of the limiting amplifier", "xla_p supply_vcc ser_p la_emitter 0 npn13G2 Nx=2",
              "xla_n supply_vcc ser_n la_emitter 0 npn13G2 Nx=2", "rla la_emitter la_tail 150",
              "xla_tail la_tail nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=80"]
    return lines


def saved_vectors():
    names = ["ser_p", "ser_n", "c2_p", "c2_n", "c4_p", "c4_n", "c8_p", "c8_n", "nbias"]
    for inputs, _ in STAGES.values():
        names += [f"{net}_p" for net in inputs] + [f"{net}_n" for net in inputs]
    return [f"v({name})" for name in names]


def deck(header, netlist, data, falls, vdd, vcc, stop, raw_name, settle):
    lines = ["serialiser from cmos slices to the final mux, clock phases at one end of their window",
             f".include {header}", f".include {netlist}"] + [f".include {ROOT / name}" for name in IP_FILES]
    lines += [""] + sources(data, falls, vdd, vcc, stop) + [""] + bias_lines(Path(netlist).read_text()) + serialiser_lines()
    lines += ["", ".save " + " ".join(saved_vectors()), "", ".control", "set filetype=binary", settle,
              f"tran {STEP:.3e} {stop:.6e}",
              "linearize", f"write {raw_name}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transitions(time, difference, start):
    """Intervals after start in which a differential signal passes through half its settled swing
    from one side to the other."""
    keep = time >= start
    time, difference = time[keep], difference[keep]
    if len(time) < 2:
        raise ValueError("no points after the start of the timed part")
    half = 0.5 * np.percentile(np.abs(difference), 90)
    inside = np.abs(difference) < half
    changes = np.flatnonzero(inside[1:] != inside[:-1]) + 1
    intervals = []
    for enter, leave in zip(changes[:-1], changes[1:]):
        if inside[enter] and np.sign(difference[enter - 1]) != np.sign(difference[leave]):
            intervals.append((time[enter], time[leave]))
    return intervals


def falling_edges(time, clock, start):
    """Times at which a differential clock crosses zero going down, after start."""
    above = clock > 0
    index = np.flatnonzero((time[1:] >= start) & above[:-1] & ~above[1:])
    fraction = clock[index] / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def stage_margins(intervals, edges, period):
    """Least setup and least lead of the transitions against the falling edges of their clock.

    Each transition belongs to the first falling edge after its middle; setup runs from its end to that
    edge, and lead from the rising edge half a period earlier to its start. Both are positive when the
    transition lies inside the half period before its sampling edge."""
    if not intervals or len(edges) < 2:
        raise ValueError("no transition or too few clock edges to time a stage")
    setups, leads = [], []
    for begin, end in intervals:
        after = edges[edges > 0.5 * (begin + end)]
        if not len(after):
            continue
        setups.append(after[0] - end)
        leads.append(begin - (after[0] - period / 2))
    if not setups:
        raise ValueError("no transition is followed by a clock edge")
    return min(setups), min(leads)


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

    _, status, text = held.first_point(SETTLE, attempt, report=lambda line: print(f"run {name}: {line}"))
    if status or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text):
        raise RuntimeError(f"ngspice failed (exit {status}); see {log}")
    raw = read_raw(folder / raw_name)
    if raw["time"][-1] < stop - 2 * STEP:
        raise RuntimeError(f"the run stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s; see {log}")

    return analyse(raw, falls, compared)


def analyse(raw, falls, compared):
    """Errors and eye at the serialiser output, and each stage's margins, from one run's vectors."""
    time = raw["time"]
    output = raw["v(ser_p)"] - raw["v(ser_n)"]
    middle = measure.align(time, output, compared, UI, *first_bit_search(falls))
    samples = measure.sample(time, output, middle + UI * np.arange(len(compared)))
    figures = {"errors": measure.bit_errors(samples, compared, 0.0), "eye_mv": 1e3 * measure.eye_opening(samples, compared),
               "nbias_drift_mv": 1e3 * (raw["v(nbias)"][-1] - raw["v(nbias)"][0])}

    start = FIRST_LAUNCH + 1e-9
    for rate, (inputs, clock) in STAGES.items():
        edges = falling_edges(time, raw[f"v({clock}_p)"] - raw[f"v({clock}_n)"], start)
        setups, leads = [], []
        for net in inputs:
            intervals = transitions(time, raw[f"v({net}_p)"] - raw[f"v({net}_n)"], start)
            setup, lead = stage_margins(intervals, edges, PERIOD[rate])
            setups.append(setup)
            leads.append(lead)
        figures[f"setup_{rate}g_ps"] = 1e12 * min(setups)
        figures[f"lead_{rate}g_ps"] = 1e12 * min(leads)
    return figures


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

    total = 0
    for name, falls in runs.items():
        try:
            figures = run(name, falls, data, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vcc)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"window {name}: {error}")
        total += figures["errors"]
        print(f"clock falls of run {name}: " + ", ".join(f"{rate} GHz {1e12 * fall:.1f} ps" for rate, fall in falls.items()))
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.6g}")
    print(f"errors = {total}")
    print(f"bits_compared = {(LAST_COMPARED - FIRST_COMPARED) * len(runs)}")


if __name__ == "__main__":
    main()
