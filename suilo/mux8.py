import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import held, measure
from .clocking import PHASE_EDGE, SLOT, WORD, pwl, square
from .netlist import instances, TERMINALS
from .prbs import prbs
from .raw import read_raw

SLOTS = 8
FIRST_RISE = 1.0e-9
DATA_EDGE = 50e-12
STEP = 2e-12
# no slice answers within a quarter slot of its edge, so edges are looked for from there on
EARLIEST = SLOT / 4
# the register drives every slot bit through 500 ohm; 100 ohm drives each phase to eight slices in the lane,
# so 400 ohm gives the two slices here the same edge
DATA_DRIVE = 500
PHASE_DRIVE = 400
LAUNCH_DELAYS = {"launch0": 0.0, "launch1600": 1.6e-9}
# the level shifters' tails sit on the bench's nbias, from a plain operating point. Each slot edge kicks
# nbias down by up to 10 mv for about 100 ps, so the means that the drift compares span the first and
# the last word of slots compared (1 ns spans read 1.38 mv at tt from the slot edges alone)
BIAS_NODES = ("nbias",)
DRIFT_SPAN = WORD


def slot_bits(count):
    """Slot bits of `count` words: a lead-in word, both alternating words, then PRBS7 from its third bit,
    where every slot gets both levels and both edges within six words."""
    alternating = [1, 0] * (SLOTS // 2)
    bits = [1, 1, 1, 1, 0, 0, 0, 0] + alternating + alternating[::-1]
    bits += list(prbs(7, SLOTS * count + 2)[2:])
    return np.array(bits[:SLOTS * count], dtype=int).reshape(count, SLOTS)


def launch_time(word, slot, delay):
    """Register edge of one slot bit: slots 0 to 3 leave on the rising edge of ph0, slots 4 to 7 on its falling edge."""
    edge = FIRST_RISE + (word - 1) * WORD + (WORD / 2 if slot >= SLOTS // 2 else 0.0)
    return edge + delay


def openings(count):
    """Opening phase edge of each slot of words 1 to count - 1, in the order the slots leave."""
    return np.array([FIRST_RISE + word * WORD + slot * SLOT for word in range(1, count) for slot in range(SLOTS)])


def data_points(levels, slot, delay, vdd):
    points = [(0.0, vdd * levels[0])]
    for word in range(1, len(levels)):
        if levels[word] != levels[word - 1]:
            middle = launch_time(word, slot, delay)
            points += [(middle - DATA_EDGE / 2, vdd * levels[word - 1]), (middle + DATA_EDGE / 2, vdd * levels[word])]
    return points


def slot_check(time, difference, bits, opens):
    """Slots carried wrongly, stray crossings and the delay from each opening edge to the output's crossing.

    difference is out_p less out_n; bits are the expected slots in the order of opens."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) != len(opens) or len(bits) < 2:
        raise ValueError("the expected slots and their opening edges differ in number or are too few")
    delays = []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            try:
                delays.append(measure.crossing(time, difference, 0.0, opens[n] + EARLIEST, opens[n] + EARLIEST + SLOT) - opens[n])
            except ValueError:
                pass
    if not delays:
        raise ValueError("no slot edge of the output was found")
    typical = float(np.median(delays))
    samples = measure.sample(time, difference, opens + SLOT / 2 + typical)
    wrong = int(np.count_nonzero((samples > 0) != bits.astype(bool)))

    inside = (time >= opens[0] + SLOT / 2 + typical) & (time <= opens[-1] + SLOT / 2 + typical)
    signs = difference[inside] > 0
    crossings = int(np.count_nonzero(signs[1:] != signs[:-1]))
    expected = int(np.count_nonzero(bits[1:] != bits[:-1]))
    return {"wrong_slots": wrong, "stray_crossings": abs(crossings - expected), "missed_edges": expected - len(delays),
            "delay_min": float(min(delays)), "delay_max": float(max(delays))}


def skew(time, out_p, out_n, level, bits, opens):
    """Largest time between the mid-level crossings of out_p and out_n at a slot edge."""
    worst = 0.0
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = opens[n] + EARLIEST
            rise = measure.crossing(time, out_p, level, start, start + SLOT)
            fall = measure.crossing(time, out_n, level, start, start + SLOT)
            worst = max(worst, abs(rise - fall))
    return worst


def deck(header, netlist, bits, vdd, vcc, stop, saved):
    lines = ["mux8_cmos at register launch delays of 0 and 1.6 ns", f".include {header}", f".include {netlist}", ""]
    lines += ["* supplies", f"vvcc supply_vcc 0 {vcc}"]
    lines += [f"vvdd_{name} supply_vdd_{name} 0 {vdd}" for name in LAUNCH_DELAYS]
    lines += ["", "* level shifter bias", "iref 0 nbias 100u", "xdiode nbias nbias 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=2",
              "xbias_wire nbias 0 cap_cmim w=40e-6 l=40e-6 m=1", ""]

    lines.append("* phases")
    for k in range(SLOTS):
        points = square(WORD, FIRST_RISE + k * SLOT, WORD / 2, PHASE_EDGE, 0, vdd, stop)
        lines += [f"vph{k} ph{k}_src 0 pwl({pwl(points)})", f"rph{k} ph{k}_src ph{k} {PHASE_DRIVE}"]

    for name, delay in LAUNCH_DELAYS.items():
        lines += ["", f"* register bits, {name}"]
        for slot in range(SLOTS):
            points = data_points(bits[:, slot], slot, delay, vdd) + [(stop, vdd * bits[-1, slot])]
            lines += [f"vd{slot}_{name} d{slot}_{name}_src 0 pwl({pwl(points)})",
                      f"rd{slot}_{name} d{slot}_{name}_src d{slot}_{name} {DATA_DRIVE}"]

    for name in LAUNCH_DELAYS:
        lines += ["", f"* slice and its level shifter, {name}", instance_line(name),
                  f"xwire_p_{name} out_p_{name} 0 cparasitic C=10f", f"xwire_n_{name} out_n_{name} 0 cparasitic C=10f",
                  f"xlvl_{name} out_p_{name} out_n_{name} s_p_{name} s_n_{name} nbias supply_vdd_{name} supply_vcc 0 lvl_cmos2cml",
                  f"xload_p_{name} s_p_{name} 0 cparasitic C=15f", f"xload_n_{name} s_n_{name} 0 cparasitic C=15f"]

    lines += ["", ".save " + " ".join(saved), "", ".control", "set filetype=binary", f"tran {STEP:.3e} {stop:.6e}",
              "linearize", "write mux8.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance_line(name):
    data = " ".join(f"d{slot}_{name}" for slot in range(SLOTS))
    phases = " ".join(f"ph{k}" for k in range(SLOTS))
    return f"xmux_{name} {data} {phases} out_p_{name} out_n_{name} supply_vdd_{name} 0 mux8_cmos"


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC") if not os.environ.get(name)]
    if missing:
        sys.exit(f"mux8: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    count = 6
    bits = slot_bits(count)
    opens = openings(count)
    stop = opens[-1] + 2 * SLOT

    text = Path(netlist).read_text()
    stressed = {}
    for name in LAUNCH_DELAYS:
        for path, cell, terminals in instances(text, instance_line(name)):
            if cell in TERMINALS:
                stressed[path] = (cell, terminals)
    if not stressed:
        sys.exit("mux8: no kit device in mux8_cmos, so no stress can be read")
    nodes = sorted({node for _, terminals in stressed.values() for node in terminals.values() if node != "0"})
    saved = [f"v({node})" for node in sorted(set(nodes) | set(BIAS_NODES))] + [f"i(vvdd_{name})" for name in LAUNCH_DELAYS]

    (folder / "mux8.raw").unlink(missing_ok=True)
    (folder / "mux8.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, bits, vdd, vcc, stop, saved))
    log = folder / "mux8.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "mux8.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", output):
        sys.exit(f"mux8: ngspice failed (exit {done.returncode}); see {log}")
    raw = read_raw(folder / "mux8.raw")
    time = raw["time"]
    if time[-1] < stop - 2 * STEP:
        sys.exit(f"mux8: the run stopped at {time[-1]:.4g} s of {stop:.4g} s; see {log}")

    try:
        drift = held.run_drift("mux8", raw, BIAS_NODES, opens[0], opens[-1] + SLOT, DRIFT_SPAN)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"mux8: {error}")

    expected = bits[1:].reshape(-1)
    figures = {"wrong_slots": 0, "bias_drift_mv": 1e3 * drift}
    delays, skews, currents = [], [], []
    for name in LAUNCH_DELAYS:
        out_p, out_n = raw[f"v(out_p_{name})"], raw[f"v(out_n_{name})"]
        found = slot_check(time, out_p - out_n, expected, opens)
        figures["wrong_slots"] += found["wrong_slots"] + found["missed_edges"]
        figures[f"wrong_slots_{name}"] = found["wrong_slots"] + found["missed_edges"]
        figures[f"stray_crossings_{name}"] = found["stray_crossings"]
        delays += [found["delay_min"], found["delay_max"]]
        skews.append(skew(time, out_p, out_n, vdd / 2, expected, opens))
        currents.append(1e6 * measure.average_power(time, 1.0, raw[f"i(vvdd_{name})"], opens[0], opens[-1] + SLOT))
    figures["delay_min_ps"] = 1e12 * min(delays)
    figures["delay_max_ps"] = 1e12 * max(delays)
    figures["skew_ps"] = 1e12 * max(skews)
    figures["idd_ua"] = max(currents)

    waveforms = {path: (cell, {pin: np.zeros_like(time) if node == "0" else raw[f"v({node})"] for pin, node in terminals.items()})
                 for path, (cell, terminals) in stressed.items()}
    margin, worst = measure.soa_margin(waveforms)
    figures["soa_margin_v"] = margin
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"most stressed device: {worst}")


if __name__ == "__main__":
    main()
