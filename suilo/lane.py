import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .netlist import instances, subcircuits, TERMINALS
from .prbs import prbs, words
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
BIT_RATE = 1 / UI
WORD = 4e-9
SLOT = 0.5e-9
LOGIC_CYCLES = 2

# first rising edge of ph0, the launch of word 1; word 0 sits in the register from the start
FIRST_LAUNCH = 2.25e-9
REGISTER_DELAY = 120e-12
DATA_EDGE = 50e-12
PHASE_EDGE = 60e-12

# falling edges of the cml clocks after a rising ph edge, one set for every corner
CLOCK_FALL = {2: 0.632e-9, 4: 0.7705e-9, 8: 0.8365e-9}
CLOCK_PERIOD = {2: 500e-12, 4: 250e-12, 8: 125e-12}
CLOCK_EDGE = {2: 60e-12, 4: 40e-12, 8: 25e-12}
CML_SWING = 0.3
STEP = 2e-12
# held-source transients for the operating point, the second for a corner where 1 ns steps stall
SETTLE = ["optran 0 0 0 1n 2u 0", "optran 0 0 0 100p 2u 0"]
# window for the centre of the first compared bit after its launch, narrower than a PRBS7 period
SEARCH = (4.5e-9, 6.5e-9)

DEFAULTS = {"mod": (47, 6), "bias": (16, 5), "modtrim": (16, 5), "modrtrim": (16, 5),
            "biastrim": (16, 5), "biasrtrim": (16, 5), "duty": (32, 6), "la": (8, 4), "en": (1, 1), "cal_sel": (0, 1),
            "cal_clk": (0, 1)}

IP_FILES = ["spice/serialiser.spice", "spice/mux2_cml.spice", "spice/final_mux.spice", "spice/suilo_lane.spice"]
PART_FILES = ["benches/parts/channel.spice", "benches/parts/vcsel.spice", "benches/parts/pad.spice"]
BEHAVIOURAL = "benches/behavioural/blocks.spice"
SUPPLIES = {"vdd": "supply_vdd", "vcc": "supply_vcc", "vanode": "supply_vanode"}


def lane_words(count):
    """PRBS7 words, started at the first phase that gives word 1 a transition into its bit 0,
    where latency is read."""
    sequence = prbs(7, 64 * count + 127)
    offset = next(k for k in range(127) if sequence[63 + k] != sequence[64 + k])
    return words(sequence[offset:offset + 64 * count])


def pwl(points):
    """A PWL list from (time, value) pairs, dropping repeated times."""
    text, last = [], -1.0
    for time, value in points:
        if time <= last:
            continue
        text.append(f"{time:.6e} {value:.6g}")
        last = time
    return " ".join(text)


def square(period, first_rise, high_time, edge, low, high, stop):
    """(time, value) corners of a clock that starts at its level at t = 0."""
    phase = (-first_rise) % period
    level = high if phase < high_time else low
    points = [(0.0, level)]
    rise = first_rise - period * np.ceil(first_rise / period)
    while rise < stop:
        for start, target in ((rise, high), (rise + high_time, low)):
            if start > 0:
                points += [(start - edge / 2, low if target == high else high), (start + edge / 2, target)]
        rise += period
    return points


def data_points(levels, vdd, stop):
    """Register output of one word bit: level of word j from launch j plus the register delay."""
    points = [(0.0, vdd * levels[0])]
    for index in range(1, len(levels)):
        start = FIRST_LAUNCH + (index - 1) * WORD + REGISTER_DELAY
        if start > stop:
            break
        if levels[index] != levels[index - 1]:
            points += [(start, vdd * levels[index - 1]), (start + DATA_EDGE, vdd * levels[index])]
    return points


def sources(data, vdd, vcc, stop):
    """Bench sources: supplies, reference, phases, cml clocks, word bits and codes."""
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", "vvanode supply_vanode 0 {vanode}",
             f"vbench bench 0 {vcc}", "", "* reference current", "iiref bench iref 100u", "riref bench iref 10meg", ""]

    lines.append("* ph phases through the clock tree's drive")
    for k in range(8):
        points = square(WORD, FIRST_LAUNCH + k * SLOT, WORD / 2, PHASE_EDGE, 0, vdd, stop)
        lines += [f"vph{k} ph{k}_src 0 pwl({pwl(points)})", f"rph{k} ph{k}_src ph{k} 100"]

    lines += ["", "* cml clocks from 50 ohm sources"]
    for rate, fall in CLOCK_FALL.items():
        period = CLOCK_PERIOD[rate]
        rise = FIRST_LAUNCH + fall + period / 2
        high = square(period, rise, period / 2, CLOCK_EDGE[rate], vcc - CML_SWING, vcc, stop)
        low = [(time, 2 * vcc - CML_SWING - value) for time, value in high]
        lines += [f"vck{rate}p ck{rate}p_src 0 pwl({pwl(high)})", f"rck{rate}p ck{rate}p_src ck{rate}_p 50",
                  f"vck{rate}n ck{rate}n_src 0 pwl({pwl(low)})", f"rck{rate}n ck{rate}n_src ck{rate}_n 50"]

    lines += ["", "* word bits from the output register"]
    for bit in range(data.shape[1]):
        points = data_points(data[:, bit], vdd, stop)
        points.append((stop, points[-1][1]))
        lines += [f"vw{bit} w{bit}_src 0 pwl({pwl(points)})", f"rw{bit} w{bit}_src w{bit} 500"]

    lines += ["", "* codes through tie resistors"]
    for name, (value, width) in DEFAULTS.items():
        for bit in range(width):
            pin = name if width == 1 else f"{name}{bit}"
            level = "supply_vdd" if value >> bit & 1 else "0"
            lines.append(f"rt_{pin} {pin} {level} 10k")
    return lines


def lane_instance():
    """The suilo_lane instance line, with every port on the bench net of the same name."""
    text = (ROOT / "spice/suilo_lane.spice").read_text()
    ports = subcircuits(text)["suilo_lane"]["ports"]
    # ngspice puts the corner's .param value in place of a node named vdd, vcc or vanode on an X line
    nets = ["0" if port == "gnd" else SUPPLIES.get(port, port) for port in ports]
    return "xlane " + " ".join(nets) + " suilo_lane"


def cells_text(netlist, behavioural):
    """The leaf cells: signoff's netlist, with the named cells replaced by behavioural stand-ins."""
    text = Path(netlist).read_text()
    if not behavioural:
        return text
    stand_ins = (ROOT / BEHAVIOURAL).read_text()
    names = set(subcircuits(stand_ins)) if behavioural == ["all"] else set(behavioural)
    kept = []
    skipping = False
    for line in text.splitlines():
        words_ = line.lower().split()
        if words_[:1] == [".subckt"] and words_[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if words_[:1] == [".ends"] and skipping:
            skipping = False
    blocks, models = [], []
    current = None
    for line in stand_ins.splitlines():
        words_ = line.lower().split()
        if words_[:1] == [".subckt"]:
            current = words_[1]
        if current is None:
            models.append(line)
        elif current in names:
            blocks.append(line)
        if words_[:1] == [".ends"]:
            current = None
    return "\n".join(kept + models + blocks) + "\n"


def deck(header, cells, data, vdd, vcc, stop, saved, settle):
    lines = ["suilo lane, prbs7 words at 16 gb/s through pad, channel and vcsel", f".include {header}", f".include {cells}"]
    lines += [f".include {ROOT / name}" for name in IP_FILES + PART_FILES]
    lines += [""] + sources(data, vdd, vcc, stop)
    lines += ["", "* lane", lane_instance(), "", "* pad, channel and vcsel", "xpad pad 0 pad",
              "xtrace pad far 0 channel", "xvcsel supply_vanode far vcsel", ""]
    # the operating point comes from 2 us of transient with the sources held, since Newton, gmin and
    # source stepping stall on the bistable latches; the raw file is linearised before it is written,
    # since one of every accepted step would run to a gigabyte
    lines += [".save " + " ".join(saved), "", ".control", "set filetype=binary", settle, f"tran {STEP:.3e} {stop:.6e}", "linearize",
                      "write lane.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(raw, data, stressed):
    """Figures of the lane from the raw file: bits, eye, latency, energy and stress."""
    time = raw["time"]
    current = (raw["v(xvcsel.jn)"] - raw["v(far)"]) / 50.0
    bits = data[1:].reshape(-1)
    first_launch = FIRST_LAUNCH
    # the first compared bit is bit 0 of word 1; its centre lies some nanoseconds after its launch
    centre = measure.align(time, current, bits, UI, first_launch + SEARCH[0], first_launch + SEARCH[1])
    instants = centre + UI * np.arange(len(bits))
    samples = measure.sample(time, current, instants)
    high, low = measure.settled_levels(samples, bits)
    threshold = 0.5 * (high + low)
    figures = {"errors": measure.bit_errors(samples, bits, threshold), "bits_compared": len(bits),
               "eye_height_ratio": measure.eye_opening(samples, bits) / (high - low),
               "imod_lf_ma": 1e3 * (high - low), "ibias_ma": 1e3 * low}

    # latency at the first word whose bit 0 follows a different bit
    for index in range(1, len(data)):
        if data[index, 0] != data[index - 1, -1]:
            start = centre + (index - 1) * 64 * UI
            edge = measure.crossing(time, current, threshold, start - UI, start)
            launch = FIRST_LAUNCH + (index - 1) * WORD
            figures["latency_ns"] = 1e9 * (LOGIC_CYCLES * WORD + edge - launch)
            break
    else:
        raise ValueError("no word starts with a transition, so latency cannot be read")

    stop = instants[-1] + UI / 2
    powers = {name: measure.average_power(time, volts, raw[f"i(v{name})"], instants[0] - UI / 2, stop)
              for name, volts in stressed["supplies"].items()}
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(powers, BIT_RATE)
    for name, power in powers.items():
        figures[f"power_{name}_mw"] = 1e3 * power

    if not stressed["devices"]:
        return figures, None, (time, current, centre)
    waveforms = {}
    for name, (model, terminals) in stressed["devices"].items():
        waveforms[name] = (model, {pin: np.zeros_like(time) if node == "0" else raw[f"v({node})"] for pin, node in terminals.items()})
    margin, worst = measure.soa_margin(waveforms)
    figures["soa_margin_v"] = margin
    return figures, worst, (time, current, centre)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.lane")
    parser.add_argument("--behavioural", default="", help="cells to replace by stand-ins, comma separated, or all")
    parser.add_argument("--words", type=int, default=5, help="words sent; the first is not compared")
    parser.add_argument("--clock-fall", default="", help="while designing: falling-edge offsets in ps, as 2=700,4=860,8=930")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_VANODE") if not os.environ.get(name)]
    if missing:
        sys.exit(f"lane: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    behavioural = [name for name in args.behavioural.split(",") if name]
    for item in filter(None, args.clock_fall.split(",")):
        rate, offset = item.split("=")
        CLOCK_FALL[int(rate)] = float(offset) * 1e-12

    cells = folder / "lane_cells.spice"
    cells.write_text(cells_text(os.environ["SIGNOFF_NETLIST"], behavioural))
    data = lane_words(args.words)
    stop = FIRST_LAUNCH + (args.words - 1) * WORD + SEARCH[1] + 0.5e-9

    text = cells.read_text() + "".join((ROOT / name).read_text() for name in IP_FILES)
    tree = instances(text, lane_instance())
    found = {path: (cell, ports) for path, cell, ports in tree if cell in TERMINALS}
    if not found and not behavioural:
        sys.exit("lane: no kit device in the lane, so no stress can be read")
    nodes = sorted({node for _, terminals in found.values() for node in terminals.values() if node != "0"})
    saved = ["v(xvcsel.jn)", "v(far)", "v(pad)", "i(vvdd)", "i(vvcc)", "i(vvanode)"] + [f"v({node})" for node in nodes]
    log = folder / "lane.log"
    for settle in SETTLE:
        (folder / "lane.raw").unlink(missing_ok=True)
        (folder / "lane.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], cells, data, vdd, vcc, stop, saved, settle))
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(folder / "lane.sp")], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if not re.search(r"operating point could not be simulated|initial timepoint", text):
            break
        print(f"operating point not found with '{settle}'")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text):
        sys.exit(f"lane: ngspice failed (exit {done.returncode}); see {log}")
    print(f"operating point from '{settle}'")

    raw = read_raw(folder / "lane.raw")
    if raw["time"][-1] < stop - 2 * STEP:
        sys.exit(f"lane: the run stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s; see {log}")
    vanode = float(os.environ["SIGNOFF_VANODE"])
    stressed = {"supplies": {"vdd": vdd, "vcc": vcc, "vanode": vanode}, "devices": found}
    figures, worst, (time, current, centre) = analyse(raw, data, stressed)
    np.savez_compressed(folder / "eye.npz", time=time, current=current, centre=centre, unit_interval=UI)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"most stressed device: {worst}")


if __name__ == "__main__":
    main()
