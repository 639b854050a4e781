import argparse
import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .clocking import CML_SWING
from .lane import DEFAULTS, IP_FILES
from .netlist import devices, header_params, logical_lines
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/powerup.sp"
SUPPLIES = ("vanode", "vcc", "vdd")
# the logic's outputs from reset, enable apart, which the bench writes low at the end
RESET_CODES = {name: code for name, code in DEFAULTS.items() if name != "en"}
SERIALISER_INPUTS = 8
CLOCK_RATES = (2, 4, 8)
# the clock source's resistance a side, as the lane bench's
CLOCK_OHMS = 50
IREF = 100e-6
# each supply ramps in RAMP after the one before it has settled for GAP; the chip is then held
# powered for HOLD, and the logic writes enable low for the last HOLD
RAMP, GAP, HOLD = 0.5e-6, 0.3e-6, 0.6e-6
STEP, MAX_STEP = 1e-9, 5e-9
# the devices read: every kit device of the bench; the cmos slices and level shifters are left out,
# since ngspice stops at "timestep too small" in a level shifter's hbt while vdd crosses 0.5 v
TOP = ("xbias", "xck2", "xck4", "xck8", "xser", "xla", "xout", "xdac_mod", "xdac_bias", "xcmp", "xdetector")
FAILED = r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|initial timepoint|no convergence"


def orders():
    """The six orders in which vanode, vcc and vdd come up."""
    return list(itertools.permutations(SUPPLIES))


def schedule(order):
    """Start of each supply's ramp, the end of the ramps, and the instant enable goes low."""
    starts = {name: index * (RAMP + GAP) for index, name in enumerate(order)}
    powered = len(order) * RAMP + (len(order) - 1) * GAP
    return starts, powered, powered + HOLD


def stop_time(order):
    """End of the run: enable has been low for HOLD."""
    return schedule(order)[2] + HOLD


def ramp(start, level):
    return f"pwl(0 0 {start:.4e} 0 {start + RAMP:.4e} {level:g})"


def tied(pin, high):
    """A logic output through 1k, at vdd for a one."""
    source = f"b{pin} {pin}_src 0 v = v(supply_vdd)" if high else f"r{pin}_tie {pin}_src zero 1"
    return [source, f"r{pin} {pin}_src {pin} 1k"]


def stimulus(order, one, volts, saved):
    """Supplies in the given order, a reference, held clocks and serialiser inputs of one data state
    that follow vcc, the reset codes that follow vdd with enable written low at the end, and the saved nodes."""
    starts, _, disable = schedule(order)
    lines = ["* supplies, in the order " + ", ".join(order)]
    lines += [f"v{name} supply_{name} 0 {ramp(starts[name], volts[name])}" for name in SUPPLIES]
    scale = f"min(1, max(0, v(supply_vcc) / {volts['vcc']:g}))"
    lines += ["", "* reference current, drawn from vcc", f"biref supply_vcc iref i = {IREF:.4g} * {scale}"]
    lines += ["", "* cml clocks held with the p side high, from the clock source's resistance"]
    for rate in CLOCK_RATES:
        lines += [f"bck{rate}p ck{rate}p_src 0 v = v(supply_vcc)",
                  f"bck{rate}n ck{rate}n_src 0 v = max(0, v(supply_vcc) - {CML_SWING:g} * {scale})",
                  f"rck{rate}p ck{rate}p_src ck{rate}_p {CLOCK_OHMS}", f"rck{rate}n ck{rate}n_src ck{rate}_n {CLOCK_OHMS}"]
    lines += ["", "* level shifter outputs in one data state, 120 ohm a side"]
    high, low = ("p", "n") if one else ("n", "p")
    for index in range(SERIALISER_INPUTS):
        lines += [f"bs{index}{high} s{index}{high}_src 0 v = v(supply_vcc)",
                  f"bs{index}{low} s{index}{low}_src 0 v = max(0, v(supply_vcc) - {CML_SWING:g} * {scale})",
                  f"rs{index}p s{index}p_src s{index}_p 120", f"rs{index}n s{index}n_src s{index}_n 120"]
    lines += ["", "* code pins from the logic's reset through 1k, a one at vdd", "vzero zero 0 0"]
    for group, (code, width) in RESET_CODES.items():
        pins = [f"{group}{bit}" for bit in range(width)] if width > 1 else [group]
        for bit, pin in enumerate(pins):
            lines += tied(pin, code >> bit & 1)
    lines += ["", "* enable from reset, written low once the chip has been powered for a while",
              f"venable_written enable_written 0 pwl(0 1 {disable:.4e} 1 {disable + 1e-9:.4e} 0)",
              "ben en_src 0 v = v(supply_vdd) * v(enable_written)", "ren en_src en 1k"]
    lines += ["", "* transient", f".csparam step={STEP:.4e}", f".csparam stop={stop_time(order):.6e}", f".csparam max_step={MAX_STEP:.4e}"]
    lines += [""] + [f".save {name}" for name in saved]
    return "\n".join(lines) + "\n"


def bench_devices(netlist_text):
    """Every kit MOS and HBT of the bench, with the saved names of their terminals."""
    found = {}
    for line in logical_lines(DECK.read_text()):
        if line.split()[0] in TOP:
            found.update(devices(netlist_text, line))
    if not found:
        raise ValueError("no kit device in the bench")
    return found


def vcsel_ma(raw):
    return 1e3 * raw["i(vsense)"]


def figures_of(raw, found):
    """Highest vcsel current, least stress margin and its device, and the pad's highest voltage."""
    time = raw["time"]
    terminals = {}
    for name, (model, pins) in found.items():
        nodes = {}
        for pin, node in pins.items():
            key = f"v({node})"
            if node != "0" and key not in raw:
                raise ValueError(f"no voltage of {node} for {name}")
            nodes[pin] = np.zeros_like(time) if node == "0" else raw[key]
        terminals[name] = (model, nodes)
    found = measure.margins(terminals)
    device = min(found, key=found.get)
    beyond = {name: margin for name, margin in sorted(found.items()) if margin < 0}
    return {"peak_current_ma": float(np.max(vcsel_ma(raw))), "soa_margin_v": found[device], "pad_max_v": float(np.max(raw["v(pad)"])),
            "beyond": beyond}, device


def run(folder, name):
    """ngspice on the deck in folder; fails on any failed run."""
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(FAILED, text):
        raise RuntimeError(f"{name}: ngspice failed (exit {done.returncode}); see {log}")


def worst(cases):
    """The highest peak current and the least stress margin over the cases, each with its case."""
    if not cases:
        raise ValueError("no power-up case was run")
    peak = max(cases, key=lambda case: case["peak_current_ma"])
    least = min(cases, key=lambda case: case["soa_margin_v"])
    return peak, least


def beyond_any(cases):
    """Every device beyond its limit in any case, with its least margin."""
    found = {}
    for case in cases:
        for name, margin in case["beyond"].items():
            found[name] = min(margin, found.get(name, margin))
    return found


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m suilo.powerup").parse_args(argv)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"powerup: {', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    volts = header_params(header, SUPPLIES)
    print("supplies: " + ", ".join(f"{name} {value:g} V" for name, value in volts.items()))

    try:
        found = bench_devices(netlist.read_text() + "".join((ROOT / name).read_text() for name in IP_FILES))
    except ValueError as error:
        sys.exit(f"powerup: {error}")
    saved = ["i(vsense)", "v(pad)"] + sorted({f"v({node})" for _, pins in found.values() for node in pins.values() if node != "0"})

    cases = []
    for order in orders():
        for one in (True, False):
            name = "_".join(order) + ("_one" if one else "_zero")
            case_folder = folder / name
            case_folder.mkdir(exist_ok=True)
            (case_folder / "powerup_corner.spice").write_text(f".include {header}\n.include {netlist}\n")
            (case_folder / "powerup_stimulus.spice").write_text(stimulus(order, one, volts, saved))
            (case_folder / "powerup.raw").unlink(missing_ok=True)
            try:
                run(case_folder, name)
                raw = read_raw(case_folder / "powerup.raw")
                stop = stop_time(order)
                if raw["time"][-1] < stop * 0.999:
                    raise RuntimeError(f"{name}: the run stopped at {raw['time'][-1]:.4g} s of {stop:.4g} s")
                figures, device = figures_of(raw, found)
            except (RuntimeError, ValueError, KeyError) as error:
                sys.exit(f"powerup: {error}")
            (case_folder / "powerup.raw").unlink()
            figures.update(case=name, device=device)
            cases.append(figures)
            print(f"{name}: peak {figures['peak_current_ma']:.3f} mA, stress margin {figures['soa_margin_v']:.3f} V "
                  f"at {device}, pad up to {figures['pad_max_v']:.3f} V")

    peak, least = worst(cases)
    (folder / "powerup.json").write_text(json.dumps(cases, indent=1))
    for name, margin in sorted(beyond_any(cases).items(), key=lambda item: item[1]):
        print(f"beyond its limit: {name} by {-margin:.3f} V")
    print(f"highest current in {peak['case']}; least margin in {least['case']} at {least['device']}")
    print(f"peak_current_ma = {peak['peak_current_ma']:.6g}")
    print(f"soa_margin_v = {least['soa_margin_v']:.6g}")
    print(f"pad_max_v = {max(case['pad_max_v'] for case in cases):.6g}")


if __name__ == "__main__":
    main()
