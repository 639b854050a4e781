import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import held, measure
from .clocking import PHASE_EDGE, WORD, centre, clock_sources, pwl, square
from .netlist import instances, logical_lines, subcircuits, TERMINALS
from .raw import read_raw
from .training import SAMPLING

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/lane.sp"
BIAS_DECK = ROOT / "benches/lane_bias.sp"
UI = 62.5e-12
BIT_RATE = 1 / UI
WORDS = 5

# first rising edge of ph0, the launch of word 1; word 0 sits in the register from the start
FIRST_LAUNCH = 0.25e-9
STROBE_RELEASE = 0.1e-9
STROBE_EDGE = 50e-12

# register launch, a stimulus assumption until the flow gives it: slots 0 to 3 leave on the rising
# edge of ph0 and slots 4 to 7 on its falling edge, each 120 ps after the edge
REGISTER_DELAY = 120e-12
DATA_EDGE = 50e-12

# falling edges of the cml clocks after a rising ph edge, at the centre of the published window
CLOCK_FALL = centre()

# transient grid
STEP = 2e-12
MAX_STEP = 4e-12

# held-source transient for the operating point, from the bias's settled state
SETTLE = held.SETTLED

# window for the centre of the first compared bit after its launch, narrower than a PRBS7 period;
# the run lasts until the latest centre it allows, and the centre sat 5.02 ns after the launch at tt
SEARCH = (4.7e-9, 5.3e-9)
# run past the last compared bit, enough for the eye plot's last trace
TAIL = 0.1e-9
# bias and dac nodes are compared with their dc solution over this window before the first compared bit
SETTLE_WINDOW = 1e-9
# below this a node's deviation is taken against it, since a relative figure near 0 v means nothing
SETTLE_FLOOR = 0.1
# a node that moves more than this while the held tail and pad move is data-dependent
FOLLOW_LIMIT = 1e-3
BIAS_CELLS = ("xbias", "xdac_mod", "xdac_bias")

# reset value and width of every code
DEFAULTS = {"mod": (47, 6), "bias": (16, 5), "modtrim": (16, 5), "modrtrim": (16, 5), "biastrim": (16, 5),
            "biasrtrim": (16, 5), "duty": (32, 6), "la": (16, 5), "en": (1, 1), "cal_sel": (0, 1), "cal_clk": (0, 1),
            "chop": (0, 1), "sample_one": (0, 1), "sample_zero": (0, 1), "share": (0, 1), "duty_clk": (0, 1)}
CODE_WIDTHS = {name: width for name, (_, width) in DEFAULTS.items()}
TRAINED = {"modtrim": "mod_trim", "modrtrim": "mod_rtrim", "biastrim": "bias_trim", "biasrtrim": "bias_rtrim",
           "duty": "duty_code", "la": "la_trim"}

SUPPLIES = {"vdd": "supply_vdd", "vcc": "supply_vcc", "vanode": "supply_vanode"}
IP_FILES = ["spice/serialiser.spice", "spice/mux2_cml.spice", "build/netlist/final_mux.spice", "spice/suilo_lane.spice"]


def lane_words(count=WORDS, folder=None):
    """PRBS7 words of the logic's pattern source, as the lane sends them."""
    import tempfile
    from .logic import output_words

    if folder is not None:
        return output_words("prbs7", count, folder)[0]
    with tempfile.TemporaryDirectory() as place:
        return output_words("prbs7", count, place)[0]


def launch_time(word, bit):
    """Time at which the register moves word bit `bit` of word `word` (word 1 is launched first)."""
    edge = FIRST_LAUNCH + (word - 1) * WORD
    if bit // 8 >= 4:
        edge += WORD / 2
    return edge + REGISTER_DELAY


def data_points(levels, bit, vdd, stop):
    """Register output of one word bit: the level of word j from its launch on."""
    points = [(0.0, vdd * levels[0])]
    for index in range(1, len(levels)):
        start = launch_time(index, bit)
        if start > stop:
            break
        if levels[index] != levels[index - 1]:
            points += [(start, vdd * levels[index - 1]), (start + DATA_EDGE, vdd * levels[index])]
    return points


def code_levels(codes):
    """Pin name and level (0 or 1) of every code bit."""
    pins = {}
    for name, width in CODE_WIDTHS.items():
        value = codes[name]
        if not 0 <= value < 1 << width:
            raise ValueError(f"code {name} = {value} does not fit in {width} bits")
        for bit in range(width):
            pins[name if width == 1 else f"{name}{bit}"] = value >> bit & 1
    return pins


def stimulus(data, codes, vdd, vcc, stop, settle=SETTLE[0]):
    """Text of the run's stimulus include: supplies, reference, phases, clocks, words and codes."""
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", "vvanode supply_vanode 0 {vanode}",
             f"vbench bench 0 {vcc}", "", "* reference current", "iiref bench iref 100u", "riref bench iref 10meg", ""]

    lines += clock_sources(FIRST_LAUNCH, CLOCK_FALL, vdd, vcc, stop)

    lines += ["", "* word bits from the output register"]
    for bit in range(data.shape[1]):
        points = data_points(data[:, bit], bit, vdd, stop)
        points.append((stop, points[-1][1]))
        lines += [f"vw{bit} w{bit}_src 0 pwl({pwl(points)})", f"rw{bit} w{bit}_src w{bit} 500"]

    lines += ["", "* codes through tie resistors"]
    for pin, level in code_levels(codes).items():
        if pin in SAMPLING:
            continue
        lines.append(f"rt_{pin} {pin} {'supply_vdd' if level else '0'} 10k")

    # the detector's held capacitors have no dc path with their switches open, so the held transient
    # closes them onto the pad, and they open before the first word leaves the output register
    lines += ["", "* detector strobes, closed through the held transient"]
    release = [(0.0, vdd), (STROBE_RELEASE, vdd), (STROBE_RELEASE + STROBE_EDGE, 0.0)]
    for pin in SAMPLING:
        lines += [f"vt_{pin} {pin}_src 0 pwl({pwl(release)})", f"rt_{pin} {pin}_src {pin} 10k"]

    lines += ["", "* transient grid and settling", f".csparam step={STEP:.4e}", f".csparam stop={stop:.6e}", f".csparam max_step={MAX_STEP:.4e}",
              f".csparam settle_step={settle[0]:.4e}", f".csparam settle_time={settle[1]:.4e}"]
    return "\n".join(lines) + "\n"


def deck_instance(deck=DECK):
    """The lane's instance line in the deck."""
    for line in logical_lines(deck.read_text()):
        if line.split()[0] == "xlane":
            return line
    raise ValueError(f"{deck}: no xlane line")


def lane_codes(training):
    """Codes that the lane runs with: reset values and what training found."""
    codes = {name: value for name, (value, _) in DEFAULTS.items()}
    for pin, key in TRAINED.items():
        if key not in training:
            raise ValueError(f"training returned no {key}")
        codes[pin] = int(training[key])
    return codes


def bias_solution(folder):
    """DC solution of the bias and dac part alone, and the nodes that follow the held tail and pad."""
    log = check_run(BIAS_DECK, folder, "lane_bias", *ngspice(BIAS_DECK, folder, "lane_bias"))
    solution, moved = read_raw(folder / "lane_bias.raw"), read_raw(folder / "lane_bias_moved.raw")
    nodes, following = {}, []
    for name, values in solution.items():
        node = name[2:-1] if name.startswith("v(") else name
        if not bias_node(node):
            continue
        if abs(moved[name][0] - values[0]) > FOLLOW_LIMIT:
            following.append(node)
        else:
            nodes[node] = float(values[0])
    if not nodes:
        sys.exit(f"lane: the bias operating point gave no node to check; see {log}")
    return nodes, following


def bias_node(node):
    """True for a net of the bias and dac cells or a net between them, not a kit device's inner node."""
    if "#" in node or ":" in node:
        return False
    if "." in node:
        cell, _, net = node.partition(".")
        return cell in BIAS_CELLS and "." not in net
    return node in ("iref", "nbias", "imod_ref", "ibias_ref", "sense_mod", "sense_bias", "tail", "pad")


def lane_node(node, ports):
    """Name in the lane run of a node of the bias deck."""
    return node if node in ports else f"xlane.{node}"


def settling(time, waveforms, solution, end, window=SETTLE_WINDOW):
    """Worst deviation in percent of a node's mean over the window before `end` from its dc value."""
    if not solution:
        raise ValueError("no node to check")
    worst = None
    for node, value in solution.items():
        if node not in waveforms:
            raise ValueError(f"node {node} was not saved")
        inside = (time >= end - window) & (time <= end)
        if not inside.any():
            raise ValueError("the settling window holds no points")
        mean = float(np.mean(waveforms[node][inside]))
        deviation = 100 * abs(mean - value) / max(abs(value), SETTLE_FLOOR)
        if worst is None or deviation > worst[0]:
            worst = (deviation, node, mean, value)
    return worst


def analyse(time, current, phase, data, vdd):
    """Bits, eye, levels and delay of the VCSEL current against the words sent.

    Word 0 is not compared. The delay runs from the rising ph0 edge that launches word 1 to the
    mid-level crossing of its bit 0."""
    bits = data[1:].reshape(-1)
    centre = measure.align(time, current, bits, UI, FIRST_LAUNCH + SEARCH[0], FIRST_LAUNCH + SEARCH[1])
    instants = centre + UI * np.arange(len(bits))
    samples = measure.sample(time, current, instants)
    high, low = measure.settled_levels(samples, bits)
    threshold = 0.5 * (high + low)
    figures = {"errors": measure.bit_errors(samples, bits, threshold), "bits_compared": len(bits),
               "eye_height_ratio": measure.eye_opening(samples, bits) / (high - low),
               "imod_lf_ma": 1e3 * (high - low), "ibias_ma": 1e3 * low}

    # bit 0 of word 1 is read at the first transition from there on, stepped back by whole bits,
    # since the words of the logic need not change at a word boundary
    serial = data.reshape(-1)
    changes = np.flatnonzero(serial[64:] != serial[63:-1])
    if not len(changes):
        raise ValueError("the compared bits hold no transition, so the delay cannot be read")
    first = int(changes[0])
    start = centre + first * UI
    edge = measure.crossing(time, current, threshold, start - UI, start)
    launch = measure.crossing(time, phase, vdd / 2, FIRST_LAUNCH - PHASE_EDGE, FIRST_LAUNCH + WORD / 4)
    figures["transistor_delay_ns"] = 1e9 * (edge - first * UI - launch)
    figures["delay_bit"] = first
    return figures, instants


def energy(time, supplies, start, stop):
    """Mean power of each supply over the compared bits, and the energy per bit."""
    powers = {name: measure.average_power(time, volts, current, start, stop) for name, (volts, current) in supplies.items()}
    figures = {f"power_{name}_mw": 1e3 * power for name, power in powers.items()}
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(powers, BIT_RATE)
    return figures


def cpu_seconds():
    """CPU time of this process and every finished child."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


FAILED = r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|initial timepoint"


def ngspice(deck, folder, name):
    """Exit status and log text of ngspice on a deck in the run folder."""
    with open(folder / f"{name}.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode, (folder / f"{name}.log").read_text(errors="replace")


def check_run(deck, folder, name, status, text):
    """Exits on a failed run; returns its log."""
    log = folder / f"{name}.log"
    if status or re.search(FAILED, text) or held.FIRST_POINT_FAILED.search(text):
        sys.exit(f"lane: ngspice failed on {deck.name} (exit {status}); see {log}")
    return log


def settled_run(folder, write_stimulus, schedule=SETTLE):
    """The lane deck with the first held transient of the schedule that gets past its first point;
    exits when none does or the run fails otherwise. Returns the entry used and the log."""
    def attempt(settle):
        (folder / "lane.raw").unlink(missing_ok=True)
        write_stimulus(settle)
        return ngspice(DECK, folder, "lane")

    try:
        settle, status, text = held.first_point(schedule, attempt)
    except RuntimeError as error:
        sys.exit(f"lane: {error}; see {folder / 'lane.log'}")
    return settle, check_run(DECK, folder, "lane", status, text)


def transistor_lane(folder, header, netlist, volts, codes, data):
    """The whole transistor lane on the given words and codes, and its figures."""
    vdd, vcc, vanode = volts
    stop = FIRST_LAUNCH + (len(data) - 1) * WORD + SEARCH[1] + TAIL

    # run files
    (folder / "lane_corner.spice").write_text(f".include {header}\n.include {netlist}\n")
    (folder / "lane_stimulus.spice").write_text(stimulus(data, codes, vdd, vcc, stop))

    # dc solution of the bias and dacs
    solution, following = bias_solution(folder)
    lane_line = deck_instance()
    ports = set(subcircuits((ROOT / "spice/suilo_lane.spice").read_text())["suilo_lane"]["ports"])
    settle_nodes = {lane_node(node, ports): value for node, value in solution.items()}

    # probes
    text = Path(netlist).read_text() + "".join((ROOT / name).read_text() for name in IP_FILES)
    found = {path: (cell, pins) for path, cell, pins in instances(text, lane_line) if cell in TERMINALS}
    if not found:
        sys.exit("lane: no kit device in the lane, so no stress can be read")
    nodes = sorted({node for _, pins in found.values() for node in pins.values() if node != "0"} | set(settle_nodes))
    saved = ["i(vsense)", "v(ph0)", "v(pad)", "i(vvdd)", "i(vvcc)", "i(vvanode)"] + [f"v({node})" for node in nodes]
    (folder / "lane_probes.spice").write_text("".join(f".save {name}\n" for name in saved))

    # transistor lane, with a finer held transient where the first one fails
    def write_stimulus(settle):
        (folder / "lane_stimulus.spice").write_text(stimulus(data, codes, vdd, vcc, stop, settle))

    settle, log = settled_run(folder, write_stimulus)
    raw = read_raw(folder / "lane.raw")
    time = raw["time"]
    if time[-1] < stop - 2 * STEP:
        sys.exit(f"lane: the run stopped at {time[-1]:.4g} s of {stop:.4g} s; see {log}")
    current = raw["i(vsense)"]
    figures, instants = analyse(time, current, raw["v(ph0)"], data, vdd)
    figures["settle_step_ps"], figures["settle_time_us"] = 1e12 * settle[0], 1e6 * settle[1]

    supplies = {"vdd": (vdd, raw["i(vvdd)"]), "vcc": (vcc, raw["i(vvcc)"]), "vanode": (vanode, raw["i(vvanode)"])}
    figures.update(energy(time, supplies, instants[0] - UI / 2, instants[-1] + UI / 2))

    waveforms = {node: raw[f"v({node})"] for node in settle_nodes}
    deviation, worst_node, mean, value = settling(time, waveforms, settle_nodes, time[0], window=0)
    figures["settle_start_error_pct"] = deviation
    notes = [f"worst node at the start: {worst_node} at {mean:.6g} V against {value:.6g} V"]
    deviation, worst_node, mean, value = settling(time, waveforms, settle_nodes, instants[0])
    figures["settle_error_pct"] = deviation
    figures["settle_nodes"] = len(settle_nodes)
    figures["settle_nodes_following_output"] = len(following)
    notes.append(f"worst node before the first compared bit: {worst_node} at {mean:.6g} V against {value:.6g} V")

    terminals = {}
    for name, (model, pins) in found.items():
        terminals[name] = (model, {pin: np.zeros_like(time) if node == "0" else raw[f"v({node})"] for pin, node in pins.items()})
    figures["soa_margin_v"], worst_device = measure.soa_margin(terminals)
    notes.append(f"most stressed device: {worst_device}")

    np.savez_compressed(folder / "eye.npz", time=time, current=current, centre=instants[0], unit_interval=UI)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.lane")
    parser.add_argument("--words", type=int, default=WORDS, help="words sent; the first is not compared")
    parser.add_argument("--clock-fall", default="", help="while designing: falling-edge offsets in ps, as 2=700,4=860,8=930")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_VANODE") if not os.environ.get(name)]
    if missing:
        sys.exit(f"lane: {', '.join(missing)} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    volts = tuple(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VCC", "VANODE"))
    for item in filter(None, args.clock_fall.split(",")):
        rate, offset = item.split("=")
        CLOCK_FALL[int(rate)] = float(offset) * 1e-12

    # block tables and training on the model
    from .logic import output_words, train
    from .training import corner_parameters
    spent = {}
    parameters = corner_parameters(header, netlist, folder)
    spent["tables"] = cpu_seconds()
    training = train(parameters, folder / "train")
    codes = lane_codes(training)
    words, latency_cycles = output_words("prbs7", args.words, folder / "words")
    data = np.asarray(words, dtype=int)[:args.words]
    spent["logic"] = cpu_seconds()

    # model eye on the same bits
    from .model import eye, pulse
    (folder / "model").mkdir(exist_ok=True)
    response = pulse.driver_pulse(header, netlist, folder / "model", volts[0], volts[1])
    model_ratio = eye.prbs_eye_ratio(response, data.reshape(-1), first=64)
    spent["model"] = cpu_seconds()

    figures, notes = transistor_lane(folder, header, netlist, volts, codes, data)
    spent["lane"] = cpu_seconds()
    figures["model_eye_height_ratio"] = model_ratio
    figures["eye_agreement_pct"] = 100 * abs(model_ratio - figures["eye_height_ratio"]) / figures["eye_height_ratio"]
    figures["latency_cycles"] = latency_cycles
    figures["latency_ns"] = 1e9 * latency_cycles * WORD + figures["transistor_delay_ns"]
    for name, value in codes.items():
        figures[f"code_{name}"] = value
    for name in ("ready", "cal_fail", "duty_fail"):
        figures[f"training_{name}"] = int(training[name])
    previous = 0.0
    for name, total in spent.items():
        figures[f"cpu_{name}_seconds"] = total - previous
        previous = total
    figures["cpu_seconds"] = cpu_seconds()
    figures["cpu_seconds_per_bit"] = figures["cpu_seconds"] / figures["bits_compared"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(notes))


if __name__ == "__main__":
    main()
