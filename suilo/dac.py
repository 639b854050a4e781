import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .clocking import CML_SWING
from .duty import BIAS_NODES as SLOW_NODES
from .held import bias_drift, checked_drift
from .netlist import header_params, instances, logical_lines, mismatch_sample, TERMINALS
from .training import LA_CODES, LA_MIDDLE
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
PART_FILES = ["benches/parts/channel.spice", "benches/parts/vcsel.spice", "benches/parts/pad.spice"]
SUPPLIES = {"vdd": "supply_vdd", "vcc": "supply_vcc", "vanode": "supply_vanode"}

MOD_BITS, BIAS_BITS, TRIM_BITS = 6, 5, 5
TRIMS = tuple(range(2 ** TRIM_BITS))
MOD_DEFAULT, BIAS_DEFAULT, TRIM_DEFAULT = 47, 16, 16
IREF_UA = 100.0
# dac_mod's replica runs at four times the reference against four copies of it; its table is
# given per reference, as the logic compares both replicas with one reference
MOD_REPLICA_SCALE = 4
CAP_MA = 12.0
# step limits of the settling run, the first none
SETTLE_STEP_LIMITS = (None, 1e-9)
# comparator offset search: replica current over the reference in uA per reference, first
# across the span in even levels, then bisections of the step where the decision turned
OFFSET_SPAN_UA = 1.0
OFFSET_LEVELS = 5
OFFSET_BISECTIONS = 6
# cal_comparator's output latch holds the last decision, and the comparator trips higher after a
# low decision than after a high one, so each trip is read with the latch set either way
HISTORIES = ("rising", "falling")
# the logic clocks the comparator 513 cycles of 4 ns (2.052 us) after each trim step; the settling
# run watches each trim for longer, so that a slow compare is measured rather than cut off
COMPARE_WINDOW_US = 2.6
# each code step of the settling run is watched for 0.3 us, where the slowest settled in 0.113 us
CODE_WINDOW = 0.3e-6
# a gap of 0.2 us before each side's first code step and before the first compare window
CODE_START = 0.2e-6
# an offset compare: one clock of 4 ns as the logic gives it, read two cycles after the rise
# where the logic takes the decision. The run starts from an operating point, so the clock
# rises after 2 ns
COMPARE_CLOCK = 2e-9
COMPARE_READ = COMPARE_CLOCK + 8e-9
# gmin stepping finds the operating points of the replica, sweep, pair and compare runs after Newton
# has spent its whole iteration limit, so they go to it at once
GMIN_FIRST = (".options noopiter",)
# step limits of the compare runs, the first none: at ff_cold one compare stopped on a time step
# too small in the limiting amplifier at the clock edge, and ran through with the step held to 20 ps
COMPARE_STEP_LIMITS = (None, 20e-12)

DUT = """* bias and calibration references
xbias iref nbias imod_ref ibias_ref sense_mod sense_bias supply_vdd supply_vcc 0 bias_gen

* driver
xla ser_p ser_n la_p la_n 0 0 0 0 supply_vdd supply_vdd nbias supply_vcc 0 limiting_amp
xout la_p la_n pad tail supply_vcc supply_vanode 0 output_stage
xwtail tail 0 cparasitic C=20f

* current dacs and the calibration comparator
xdac_mod mod0 mod1 mod2 mod3 mod4 mod5 modtrim0 modtrim1 modtrim2 modtrim3 modtrim4 modrtrim0
+ modrtrim1 modrtrim2 modrtrim3 modrtrim4 en imod_ref tail sense_mod supply_vdd 0 dac_mod
xdac_bias bias0 bias1 bias2 bias3 bias4 biastrim0 biastrim1 biastrim2 biastrim3 biastrim4 biasrtrim0
+ biasrtrim1 biasrtrim2 biasrtrim3 biasrtrim4 en ibias_ref pad sense_bias supply_vdd supply_vcc 0 dac_bias
xcmp sense_mod sense_bias tail cal_sel cal_clk cal_high supply_vdd 0 cal_comparator
"""

LOAD = """* pad, channel and vcsel
xpad pad 0 pad
xtrace pad far 0 channel
xvcsel supply_vanode far vcsel
"""

STRESSED = ("xout", "xdac_mod", "xdac_bias")
# bias nodes whose drift over the settling run's compares is held to the duty bench's limit
BIAS_NODES = SLOW_NODES[True]


def mod_target_ma(code):
    return 2 + code * 8 / 63


def bias_target_ma(code):
    return 1 + code * 2 / 31


def pins():
    """Every digital input of the bench with its width."""
    groups = [("mod", MOD_BITS), ("bias", BIAS_BITS), ("modtrim", TRIM_BITS), ("modrtrim", TRIM_BITS),
              ("biastrim", TRIM_BITS), ("biasrtrim", TRIM_BITS)]
    names = [f"{group}{bit}" for group, width in groups for bit in range(width)]
    return names + ["en", "cal_sel", "cal_clk"]


def code_levels(codes, vdd):
    """Pin levels of a set of codes: mod, bias, modtrim, modrtrim, biastrim, biasrtrim, en, cal_sel, cal_clk."""
    levels = {}
    for group, width in (("mod", MOD_BITS), ("bias", BIAS_BITS), ("modtrim", TRIM_BITS), ("modrtrim", TRIM_BITS),
                         ("biastrim", TRIM_BITS), ("biasrtrim", TRIM_BITS)):
        for bit in range(width):
            levels[f"{group}{bit}"] = vdd * (codes[group] >> bit & 1)
    for name in ("en", "cal_sel", "cal_clk"):
        levels[name] = vdd * codes.get(name, 0)
    return levels


def default_codes(**changes):
    codes = {"mod": MOD_DEFAULT, "bias": BIAS_DEFAULT, "modtrim": TRIM_DEFAULT, "modrtrim": TRIM_DEFAULT,
             "biastrim": TRIM_DEFAULT, "biasrtrim": TRIM_DEFAULT, "en": 1, "cal_sel": 0, "cal_clk": 0}
    codes.update(changes)
    return codes


def sources(vdd, vcc, codes, one=True):
    """Supplies, reference, driver input in one data state, code pins and the sense-node test currents."""
    high, low = (vcc, vcc - CML_SWING) if one else (vcc - CML_SWING, vcc)
    lines = ["* supplies", f"vvdd supply_vdd 0 {vdd}", f"vvcc supply_vcc 0 {vcc}", "vvanode supply_vanode 0 {vanode}",
             f"vbench bench 0 {vcc}", "", "* reference current", "iiref bench iref 100u", "riref bench iref 10meg", "",
             "* data state from the final mux, 120 ohm a side", f"vser_p ser_p_src 0 {high}", "rser_p ser_p_src ser_p 120",
             f"vser_n ser_n_src 0 {low}", "rser_n ser_n_src ser_n 120", "", "* codes through 1k"]
    for name, level in code_levels(codes, vdd).items():
        lines += [f"v{name} {name}_src 0 {level:g}", f"r{name} {name}_src {name} 1k"]
    # the clamps are open unless a run closes them to read a replica at its threshold
    lines += ["", "* sense-node clamps", "vclamp_mod clamp_mod 0 0.5", "rclamp_mod sense_mod clamp_mod 1e12",
              "vclamp_bias clamp_bias 0 0.9", "rclamp_bias sense_bias clamp_bias 1e12"]
    # a positive test current is drawn out of the sense node, as more replica current would be
    lines += ["", "* sense-node test currents", "iinject_mod sense_mod 0 0", "iinject_bias sense_bias 0 0"]
    return lines


def deck(header, netlist, title, body, vdd, vcc, codes, one=True, waveforms=None, cards=()):
    """A deck of the whole bench; waveforms maps a code pin to pwl points in place of its level,
    and cards are further netlist lines."""
    lines = [title, f".include {header}", f".include {netlist}"] + [f".include {ROOT / name}" for name in PART_FILES]
    lines += [""] + sources(vdd, vcc, codes, one)
    for pin, points in (waveforms or {}).items():
        text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines = [f"v{pin} {pin}_src 0 pwl({text})" if line.startswith(f"v{pin} {pin}_src ") else line for line in lines]
    # the reference chains of dac_bias hold nodes between kit resistors that carry no current while
    # their switch is off, and gmin stepping stalled on them once at ss_hot
    lines += ["", DUT, LOAD] + list(cards) + [".options rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += body + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def alter(codes, vdd, previous=None):
    """alter lines that move the code pins from previous to codes."""
    now = code_levels(codes, vdd)
    before = code_levels(previous, vdd) if previous else {}
    return [f"alter v{name} dc={level:g}" for name, level in now.items() if before.get(name) != level]


def run(folder, name, text):
    """Runs one deck in folder, and fails on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    # notes on stderr would otherwise break the printed lines apart
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=error_handle)
    output = log.read_text(errors="replace")
    both = output + errors.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                                    r"no convergence|could not be simulated", both):
        raise RuntimeError(f"{name}: ngspice failed (exit {done.returncode}); see {log} and {errors}")
    return output


def read_columns(path):
    """wrdata columns with a single scale, by lower-case name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} values under {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def replica_body(vdd, trims=TRIMS):
    """Control lines: clamp each sense node at its comparator threshold and read the replica at each trim."""
    body = ["alter rclamp_mod = 1", "alter rclamp_bias = 1", "op",
            "let threshold_mod = v(xcmp.tailfilt)", "let threshold_bias = v(xcmp.levelbias)",
            "alter vclamp_mod dc = threshold_mod", "alter vclamp_bias dc = threshold_bias"]
    previous = default_codes()
    for trim in trims:
        codes = default_codes(modrtrim=trim, biasrtrim=trim)
        body += alter(codes, vdd, previous)
        previous = codes
        body += ["op", f"echo replica {trim}", "print i(vclamp_mod) i(vclamp_bias) v(xcmp.tailfilt) v(sense_mod) v(xcmp.levelbias) v(sense_bias)"]
    return body


def printed(text, names, kind=None):
    """Values of print lines after each echo marker: {marker: {name: value}}; every marker of the
    given kind (all when None) must carry every name."""
    blocks, current = {}, None
    for line in text.splitlines():
        found = re.match(r"^(replica|state|compare) (.+)$", line.strip())
        if found:
            current = blocks.setdefault(line.strip(), {})
            continue
        found = re.match(r"^([a-z_().:0-9]+) = ([-+0-9.eE]+)$", line.strip().lower())
        if found and current is not None:
            current[found[1]] = float(found[2])
    for marker, values in blocks.items():
        if kind is not None and not marker.startswith(kind):
            continue
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{marker}: {', '.join(missing)} not printed")
    return blocks


def replica_tables(header, netlist, folder, trims=TRIMS):
    """Replica current of each dac at each replica trim code, in uA, as the calibration comparator
    sees it: each sense node is held at the level its comparator input switches at, so the reference
    copy's error is included. Trims other than those run, which must hold 0 and 31, are interpolated."""
    trims = sorted(set(trims))
    if not trims or trims[0] != 0 or trims[-1] != TRIMS[-1]:
        raise ValueError(f"the replica trims run, {trims}, do not span 0 to {TRIMS[-1]}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vcc = header_supplies(header)
    text = deck(header, netlist, "replica currents at the replica trims", replica_body(vdd, trims), vdd, vcc, default_codes(),
                cards=GMIN_FIRST)
    output = run(folder, "replica", text)
    blocks = printed(output, ["i(vclamp_mod)", "i(vclamp_bias)", "v(xcmp.tailfilt)", "v(sense_mod)"])
    measured = {"replica_mod_ua": [], "replica_bias_ua": []}
    for trim in trims:
        values = blocks.get(f"replica {trim}")
        if values is None:
            raise ValueError(f"replica run printed nothing for trim {trim}")
        # the clamp takes what the reference copy gives beyond the replica
        measured["replica_mod_ua"].append(IREF_UA - 1e6 * values["i(vclamp_mod)"] / MOD_REPLICA_SCALE)
        measured["replica_bias_ua"].append(IREF_UA - 1e6 * values["i(vclamp_bias)"])
    return {name: [float(value) for value in np.interp(TRIMS, trims, values)] for name, values in measured.items()}


def header_supplies(header):
    """vdd and vcc of the corner, from the .param lines of its header."""
    values = header_params(header, ("vdd", "vcc"))
    return values["vdd"], values["vcc"]


def decisions(voltages, vdd):
    """cal_high levels read as decisions; a level in the middle half of vdd is no decision."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or voltages.size == 0 or not np.all(np.isfinite(voltages)):
        raise ValueError("no comparator decision was read")
    undecided = np.abs(voltages / vdd - 0.5) < 0.25
    if np.any(undecided):
        raise ValueError(f"cal_high sat at {voltages[undecided][0]:.3f} V, between its levels")
    return voltages > vdd / 2


def trip_bracket(levels, highs):
    """Neighbouring levels between which the decisions turn once from low to high."""
    levels, highs = np.asarray(levels, dtype=float), np.asarray(highs)
    if levels.ndim != 1 or levels.size < 2 or highs.shape != levels.shape:
        raise ValueError(f"{highs.size} decisions at {levels.size} levels")
    if highs.dtype != bool:
        raise ValueError("a decision is neither high nor low")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("the levels do not rise")
    turns = np.nonzero(highs[1:] != highs[:-1])[0]
    if turns.size == 0:
        side = "high" if highs[0] else "low"
        raise ValueError(f"the comparator decides {side} from {levels[0]:+.3f} to {levels[-1]:+.3f} uA")
    if turns.size > 1 or highs[0]:
        raise ValueError("the decisions do not turn once from low to high")
    return float(levels[turns[0]]), float(levels[turns[0] + 1])


def offset_search(decide, sides=("mod", "bias"), span=OFFSET_SPAN_UA, count=OFFSET_LEVELS, rounds=1 + OFFSET_BISECTIONS,
                  inner=1):
    """Level at which each side's decision turns high, with the half width of the last step left.

    The first round sets count levels across the span, and each later round inner levels inside
    the last bracket, one being a bisection. decide takes a list of levels for each side and
    returns a decision at each level."""
    if count < 2 or inner < 1 or rounds < 1 or not span > 0:
        raise ValueError(f"{count} levels over {span} uA in {rounds} rounds is no search")
    brackets = {}
    levels = {side: [float(level) for level in np.linspace(-span, span, count)] for side in sides}
    for index in range(rounds):
        highs = decide(levels)
        for side in sides:
            found = highs.get(side)
            if found is None or len(found) != len(levels[side]):
                raise ValueError(f"round {index + 1} gave no decision at some {side} level")
            if index == 0:
                points, answers = levels[side], list(found)
            else:
                low, high = brackets[side]
                points, answers = [low] + levels[side] + [high], [False] + list(found) + [True]
            try:
                brackets[side] = trip_bracket(points, answers)
            except ValueError:
                if index == 0:
                    raise
                # decisions that turn more than once inside the last bracket, whose ends decided low
                # and high, leave that bracket as the finest
        levels = {side: [float(level) for level in np.linspace(*brackets[side], inner + 2)[1:-1]] for side in sides}
    return {side: ((low + high) / 2, (high - low) / 2) for side, (low, high) in brackets.items()}


def compare_body(vdd, trims, tables, levels, limit=None):
    """Control lines: one compare from the operating point at each level of each side, a level
    being the replica current over the reference that the clamped reading gives."""
    body = ["option method=gear"]
    for side, select in (("mod", 0), ("bias", 1)):
        scale = MOD_REPLICA_SCALE if side == "mod" else 1
        replica = tables[f"replica_{side}_ua"][trims[side]]
        body.append(f"alter vcal_sel dc={vdd * select:g}")
        for index, level in enumerate(levels.get(side, [])):
            current = 1e-6 * scale * (IREF_UA + level - replica)
            body += [f"alter iinject_{side} dc={current:.6e}",
                     f"tran 0.1n {COMPARE_READ + 2e-9:.4e}" + (f" 0 {limit:.4e}" if limit else ""),
                     f"meas tran high find v(cal_high) at={COMPARE_READ:.4e}", f"echo compare {side} {index}", "print high"]
        body.append(f"alter iinject_{side} dc=0")
    return body


def comparator_trips(header, netlist, folder, tables):
    """Trips of the clocked comparator, in uA per reference over the reference, for each side after a
    low decision (rising) and after a high one (falling), each with the half width of the search's last
    step, and the replica trims they were read at.

    The replica tables are read with the sense nodes clamped at the threshold, so a trip is the
    replica current over the reference, by that reading, at which cal_high turns. Each compare
    follows an operating point, as the logic's follows a settled sense node, with the output latch
    held at the previous decision while the operating point is found."""
    vdd, vcc = header_supplies(header)
    trims = {side: int(np.argmin(np.abs(np.asarray(tables[f"replica_{side}_ua"]) - IREF_UA))) for side in ("mod", "bias")}
    codes = default_codes(modrtrim=trims["mod"], biasrtrim=trims["bias"])
    edge = 0.2e-9
    clock = {"cal_clk": [(0.0, 0.0), (COMPARE_CLOCK, 0.0), (COMPARE_CLOCK + edge, vdd), (COMPARE_CLOCK + 4e-9, vdd),
                         (COMPARE_CLOCK + 4e-9 + edge, 0.0)]}
    # cal_high is the inverse of the latch node keep
    held = {"rising": (vdd, 0.0), "falling": (0.0, vdd)}
    rounds = iter(range(1, OFFSET_BISECTIONS + 2))

    def decide(levels):
        index, highs = next(rounds), {}
        for history in HISTORIES:
            name = f"offset{index}_{history}"
            keep, inverse = held[history]
            asked = {side: points for (side, kind), points in levels.items() if kind == history}
            for attempt, limit in enumerate(COMPARE_STEP_LIMITS):
                text = deck(header, netlist, f"one compare at each sense-node test current, {history}",
                            compare_body(vdd, trims, tables, asked, limit), vdd, vcc, codes, True, clock,
                            [f".ic v(xcmp.keep)={keep:g} v(xcmp.keepb)={inverse:g}", *GMIN_FIRST])
                try:
                    output = run(folder, name, text)
                    break
                except RuntimeError:
                    if attempt == len(COMPARE_STEP_LIMITS) - 1:
                        raise
                    print(f"{name} failed, repeated with a step limit of {1e12 * COMPARE_STEP_LIMITS[attempt + 1]:g} ps")
            blocks = printed(output, ["high"], "compare")
            for side, points in asked.items():
                values = [blocks.get(f"compare {side} {index}", {}).get("high") for index in range(len(points))]
                if None in values:
                    raise ValueError(f"{name} printed no decision at some {side} level")
                highs[side, history] = list(decisions(values, vdd))
        return highs

    found = offset_search(decide, [(side, history) for side in ("mod", "bias") for history in HISTORIES])
    return {side: {history: found[side, history] for history in HISTORIES} for side in ("mod", "bias")}, trims


def model_offsets(trips):
    """Each side's offset for the logic's model, which has no hysteresis: midway between its trips."""
    return {side: (found["rising"][0] + found["falling"][0]) / 2 for side, found in trips.items()}


def trip_neighbours(table, offset, trim):
    """The calibrated trim and its neighbour across the trip of the comparator with its offset,
    the one decided low first."""
    high = np.asarray(table, dtype=float) > IREF_UA + offset
    if high.shape != (len(TRIMS),):
        raise ValueError(f"a replica table of {high.size} trims")
    if isinstance(trim, bool) or int(trim) != trim or not 0 <= trim < len(TRIMS):
        raise ValueError(f"trim {trim} is outside 0 to {TRIMS[-1]}")
    trim = int(trim)
    if not high[trim] and trim < TRIMS[-1] and high[trim + 1]:
        return trim, trim + 1
    if high[trim] and trim > 0 and not high[trim - 1]:
        return trim - 1, trim
    raise ValueError(f"the comparator does not trip next to trim {trim}")


def state_levels(vcc, one):
    high, low = (vcc, vcc - CML_SWING) if one else (vcc - CML_SWING, vcc)
    return [f"alter vser_p dc={high:g}", f"alter vser_n dc={low:g}"]


def allowed_bias(mod):
    """Highest bias code whose target, with the mod code's, stays within the cap."""
    fits = [bias for bias in range(2 ** BIAS_BITS) if mod_target_ma(mod) + bias_target_ma(bias) <= CAP_MA + 1e-9]
    if not fits:
        raise ValueError(f"no bias code fits the cap beside mod code {mod}")
    return max(fits)


def sweep_cases(trims, stress=True):
    """(label, codes, one) for each mod and bias code in both data states with the trims found.
    Without stress, the bias codes run in the zero state alone, which gives their current."""
    cases = []
    calibrated = default_codes(**trims)
    for one in (True, False):
        for mod in range(2 ** MOD_BITS):
            cases.append((f"mod {mod} {int(one)}", dict(calibrated, mod=mod), one))
        if stress or not one:
            for bias in range(2 ** BIAS_BITS):
                cases.append((f"bias {bias} {int(one)}", dict(calibrated, bias=bias), one))
    return cases


def pair_cases(trims, imod, ibias, tables, count=6):
    """The allowed code pairs most likely to give the highest vcsel current, after calibration and
    after a failed one (main trims at 0), and the defaults with mid-scale trims.

    Each pair is estimated from the sweep's currents, scaled by the replica's gain at trim 0 for a
    failed calibration, and the highest few of each kind are run."""
    cases = [("default", default_codes(), True)]
    gains = {"calibrated": (1.0, 1.0),
             "failed": (tables["replica_mod_ua"][0] / tables["replica_mod_ua"][trims["modrtrim"]],
                        tables["replica_bias_ua"][0] / tables["replica_bias_ua"][trims["biasrtrim"]])}
    for kind, (mod_gain, bias_gain) in gains.items():
        codes = default_codes(**trims) if kind == "calibrated" else default_codes(**dict(trims, modtrim=0, biastrim=0))
        estimates = sorted(((mod_gain * imod[mod] + bias_gain * ibias[allowed_bias(mod)], mod) for mod in range(len(imod))),
                           reverse=True)
        for _, mod in estimates[:count]:
            cases.append((f"pair {mod} {kind}", dict(codes, mod=mod, bias=allowed_bias(mod)), True))
    return cases


def sweep_body(cases, vdd, vcc, prefix):
    body, previous, state = [], None, None
    for index, (label, codes, one) in enumerate(cases):
        body += alter(codes, vdd, previous)
        if one != state:
            body += state_levels(vcc, one)
        previous, state = codes, one
        body += ["op", f"echo state {index}", "print v(xvcsel.jn) v(far) v(tail) v(pad)", f"write {prefix}_{index}.raw"]
    return body


def vcsel_ma(values):
    return 1e3 * (values["v(xvcsel.jn)"] - values["v(far)"]) / 50.0


def code_errors(currents, target):
    """Percent error of each code's current against its target, and the worst by magnitude."""
    errors = [100.0 * (current / target(code) - 1.0) for code, current in enumerate(currents)]
    if not errors:
        raise ValueError("no code current was given")
    worst = max(errors, key=abs)
    return errors, worst


def nonmonotonic(currents):
    """Codes whose current does not exceed the previous code's."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2:
        raise ValueError("monotonicity needs two or more codes")
    return int(np.sum(np.diff(currents) <= 0))


def settle_time(time, signal, start, stop, band):
    """Time after start at which signal last leaves a band of the given fraction around its value at stop."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise ValueError("settling needs matching time and signal")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the settling window lies outside the run")
    final = float(np.interp(stop, time, signal))
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(signal[window] - final) > band * abs(final))[0]
    if outside.size == 0:
        return 0.0
    settled = float(time[window][min(outside[-1] + 1, np.sum(window) - 1)] - start)
    # a signal that settles only in the last fifth of its window is taken as still moving
    if settled > 0.8 * (stop - start):
        raise ValueError("the signal has not settled inside its window")
    return settled


def stressed_devices(netlist_text):
    """Every kit MOS and HBT of the output stage and the dacs, with the saved names of their terminals."""
    found = {}
    for line in logical_lines(DUT):
        if line.split()[0] in STRESSED:
            found.update({path: (cell, ports) for path, cell, ports in instances(netlist_text, line) if cell in TERMINALS})
    if not found:
        raise ValueError("no kit device in the output stage or the dacs")
    return found


def soa_over_states(paths, devices):
    """Least stress margin over every written operating point, and where it was."""
    worst = None
    if not paths:
        raise ValueError("no operating point was written")
    for index, path in enumerate(paths):
        raw = read_raw(path)
        voltages = {}
        for name, values in raw.items():
            voltages[name[2:-1] if name.startswith("v(") else name] = values
        waveforms = {}
        for path, (model, terminals) in devices.items():
            nodes = {}
            for pin, node in terminals.items():
                if node == "0":
                    nodes[pin] = np.zeros(1)
                elif node in voltages:
                    nodes[pin] = voltages[node]
                else:
                    raise ValueError(f"state {index}: no voltage of {node} for {path}")
            waveforms[path] = (model, nodes)
        margin, device = measure.soa_margin(waveforms)
        if worst is None or margin < worst[0]:
            worst = (margin, device, index)
    return worst


def compare_wait(instants, right, begin):
    """Time from begin to the compare after the last wrong decision, and whether the last one is right."""
    instants, right = np.asarray(instants, dtype=float), np.asarray(right, dtype=bool)
    if instants.size == 0 or instants.size != right.size:
        raise ValueError("no compare lies in the window")
    misses = np.nonzero(~right)[0]
    if not right[-1]:
        return float(instants[-1] - begin), False
    return (0.0 if misses.size == 0 else float(instants[misses[-1] + 1] - begin)), True


def settle_run(header, netlist, folder, trims, tables, trips):
    """Transient of code steps at the vcsel, and of replica trim steps at the comparator to either
    side of the trip next to the calibrated trims."""
    vdd, vcc = header_supplies(header)
    edge = 1e-9

    def steps(levels):
        points, level = [], levels[0][1]
        for time, value in levels:
            if time > 0:
                points += [(time, level), (time + edge, value)]
            else:
                points.append((0.0, value))
            level = value
        return points

    def pins_of(group, width, changes):
        return {f"{group}{bit}": steps([(time, vdd * (code >> bit & 1)) for time, code in changes]) for bit in range(width)}

    offsets = model_offsets(trips)
    codes_at = {dac: trip_neighbours(tables[f"replica_{dac}_ua"], offsets[dac], trims[f"{dac}rtrim"])
                for dac in ("mod", "bias")}
    # mod from 0 to 63 and back, then bias from 0 to 31 and back, each code held for one window
    gap, span = CODE_START, CODE_WINDOW
    bias_start = gap + 2 * span + gap
    code_windows = {"mod_rise": (gap, gap + span), "mod_fall": (gap + span, gap + 2 * span),
                    "bias_rise": (bias_start, bias_start + span), "bias_fall": (bias_start + span, bias_start + 2 * span)}
    # each side steps from trim 31 to the code below the trip, then from trim 0 to the code above it
    window = 1e-6 * COMPARE_WINDOW_US
    compare_windows = []
    mod_start = code_windows["bias_fall"][1] + gap
    for dac, start in (("mod", mod_start), ("bias", mod_start + 0.3e-6 + 2 * window)):
        below, above = codes_at[dac]
        compare_windows += [(dac, below, start, start + window), (dac, above, start + window + 0.2e-6, start + 2 * window + 0.2e-6)]
    stop = compare_windows[-1][3]
    waveforms = {}
    waveforms.update(pins_of("mod", MOD_BITS, [(0, 0), (gap, 63), (gap + span, 0), (bias_start - gap / 2, MOD_DEFAULT)]))
    waveforms.update(pins_of("bias", BIAS_BITS, [(0, BIAS_DEFAULT), (bias_start - gap, 0), (bias_start, 31),
                                                 (bias_start + span, 0), (bias_start + 2 * span, BIAS_DEFAULT)]))
    leads = {"mod": 0.15e-6, "bias": 0.3e-6}
    stepped = [compare_windows[2][2] - 0.1e-6]
    for dac, lead in leads.items():
        (_, below, first, end), (_, above, second, _) = [item for item in compare_windows if item[0] == dac]
        stepped += [first - lead, first, end, second]
        waveforms.update(pins_of(f"{dac}rtrim", TRIM_BITS, [(0, trims[f"{dac}rtrim"]), (first - lead, 31), (first, below),
                                                            (end, 0), (second, above)]))
    waveforms["cal_sel"] = steps([(0, 0), (stepped[0], vdd)])
    # the logic raises cal_clk for one 4 ns cycle of ph0 at each compare, here from the first step to
    # trim 31 on, since no figure reads a decision before it
    period, high = 32e-9, 4e-9
    clocked = compare_windows[0][2] - leads["mod"]
    rises = np.array([k * period + period / 2 for k in range(int(stop / period))])
    rises = rises[rises >= clocked]
    clock = [(0.0, 0.0)]
    for rise in rises:
        clock += [(rise, 0.0), (rise + 0.2e-9, vdd), (rise + high, vdd), (rise + high + 0.2e-9, 0.0)]
    waveforms["cal_clk"] = clock
    # trapezoidal steps collapsed on a code step at ss_hot; gear integration runs through. One mismatch
    # sample still stopped on a time step too small in the limiting amplifier, so a failed run is
    # repeated once with the step held to 1 ns
    codes = default_codes(**trims)
    for attempt, limit in enumerate(SETTLE_STEP_LIMITS):
        body = ["option method=gear", f"tran 2n {stop:.4e}" + (f" 0 {limit:.4e}" if limit else ""),
                "wrdata settle.txt v(xvcsel.jn) v(far) v(sense_mod) v(xcmp.tailfilt) v(sense_bias) v(xcmp.levelbias) v(cal_high) "
                + " ".join(f"v({node})" for node in BIAS_NODES)]
        try:
            run(folder, "settle", deck(header, netlist, "code and replica trim steps", body, vdd, vcc, codes, True, waveforms))
            break
        except RuntimeError:
            if attempt == len(SETTLE_STEP_LIMITS) - 1:
                raise
            print(f"settling run failed, repeated with a step limit of {1e9 * SETTLE_STEP_LIMITS[attempt + 1]:g} ns")
    columns = read_columns(folder / "settle.txt")
    time = columns[next(iter(columns))]
    current = (columns["v(xvcsel.jn)"] - columns["v(far)"]) / 50.0
    figures = {f"settle_{name}_us": 1e6 * settle_time(time, current, begin + edge, end, 0.005)
               for name, (begin, end) in code_windows.items()}
    figures["settle_us"] = max(figures.values())

    # a bias still settling from the code steps would move the compares. Each trim step kicks
    # dac_bias's base line by up to 20 mV for some 0.3 us, so the drift is read over the second half
    # of each compare window, up to the next trim or select step
    waveforms = {node: columns[f"v({node})"] for node in BIAS_NODES}
    drifts = []
    for dac, code, begin, end in compare_windows:
        quiet = min([end] + [time for time in stepped if begin < time < end])
        drifts.append(checked_drift(f"settle, {dac} trim {code}", bias_drift(time, waveforms, (begin + end) / 2, quiet, period)))
    figures["bias_drift_mv"] = 1e3 * max(drifts)

    # the decision expected at each trim is the one of the trip measured after the decisions at the
    # rail before it, high at trim 31 and low at trim 0; the comparator has to give it at every
    # compare from then on, read just after each clock
    waits, wrong, margins = [], 0, []
    for (dac, code, begin, end), history in zip(compare_windows, ("falling", "rising") * 2):
        margin = tables[f"replica_{dac}_ua"][code] - IREF_UA - trips[dac][history][0]
        instants = rises[(rises > begin + edge) & (rises < end)]
        found = np.interp(instants + high, time, columns["v(cal_high)"]) > vdd / 2
        wait, last_right = compare_wait(instants, found == (margin > 0), begin)
        waits.append(wait)
        wrong += int(not last_right)
        margins.append(abs(margin))
    figures["compare_settle_us"] = 1e6 * max(waits)
    figures["comparator_wrong_decisions"] = wrong
    figures["compare_least_margin_ua"] = min(margins)
    return figures


# the duty loop's figures are not read by this bench; a linear stand-in lets the power-up
# sequence of the logic run through to ready
DUTY_STAND_IN = {"duty_ps": [-24.0 + 48.0 * code / 63 for code in range(64)],
                 "la_ps": [0.75 * (code - LA_MIDDLE) for code in range(LA_CODES)], "detector_mv_per_ps": 3.7,
                 "detector_offset_mv": 0.0}


def calibrate(tables, offsets, folder):
    """Trims that the logic finds on the model of the replicas and the comparator."""
    from .logic import train

    # the model takes one comparator offset for both sides, so each side's own offset is taken out
    # of its table instead: replica - offset > iref decides as replica > iref + offset
    folded = {dac: [value - offsets[dac] for value in tables[f"replica_{dac}_ua"]] for dac in ("mod", "bias")}
    parameters = dict(DUTY_STAND_IN, replica_mod_ua=folded["mod"], replica_bias_ua=folded["bias"], iref_ua=IREF_UA,
                      comparator_offset_ua=0.0, comparator="normal")
    result = train(parameters, folder)
    for name in ("mod_trim", "mod_rtrim", "bias_trim", "bias_rtrim", "cal_done", "cal_fail"):
        if name not in result:
            raise ValueError(f"the logic's training returned no {name}")
    return result


def operating_points(header, netlist, folder, name, cases, repeat=None):
    """vcsel current of each case in mA, and the raw files of its operating points.

    With repeat (a set of codes), the run first reads both replicas at those codes as the replica
    run does, so that the caller can check that both runs drew the same mismatch."""
    vdd, vcc = header_supplies(header)
    body = sweep_body(cases, vdd, vcc, name)
    if repeat:
        body = alter(repeat, vdd, cases[0][1]) + replica_body(vdd)[:7] + ["op", "echo replica repeat", "print i(vclamp_mod) i(vclamp_bias)",
                                        "alter rclamp_mod = 1e12", "alter rclamp_bias = 1e12"] + body
    text = deck(header, netlist, "codes through pad, channel and vcsel", body, vdd, vcc, cases[0][1], cases[0][2],
                cards=GMIN_FIRST)
    output = run(folder, name, text)
    if repeat:
        values = printed(output, ["i(vclamp_mod)", "i(vclamp_bias)"], "replica").get("replica repeat")
        if values is None:
            raise ValueError(f"{name} printed no replica repeat")
        repeated = {"mod": IREF_UA - 1e6 * values["i(vclamp_mod)"] / MOD_REPLICA_SCALE,
                    "bias": IREF_UA - 1e6 * values["i(vclamp_bias)"]}
    blocks = printed(output, ["v(xvcsel.jn)", "v(far)"], "state")
    currents = {}
    for index, (label, _, _) in enumerate(cases):
        values = blocks.get(f"state {index}")
        if values is None:
            raise ValueError(f"{name} printed nothing for {label}")
        currents[label] = vcsel_ma(values)
    paths = [folder / f"{name}_{index}.raw" for index in range(len(cases))]
    return (currents, paths, repeated) if repeat else (currents, paths)


def sweep(header, netlist, folder, trims, tables, stress=True):
    """Every code in both data states, the allowed pairs and the defaults, on transistors. Without
    stress (a mismatch sample, whose rows read the code errors alone) the run leaves out the bias
    codes in the one state, the pairs and the stress margin."""
    cases = sweep_cases(trims, stress)
    currents, paths, repeated = operating_points(header, netlist, folder, "sweep", cases,
                                                 default_codes(modrtrim=trims["modrtrim"], biasrtrim=trims["biasrtrim"]))
    # a mismatch sample must be the same circuit in every run of the bench
    for dac in ("mod", "bias"):
        difference = repeated[dac] - tables[f"replica_{dac}_ua"][trims[f"{dac}rtrim"]]
        if abs(difference) > 0.01:
            raise ValueError(f"the {dac} replica reads {difference:+.3f} uA apart in the sweep and the replica run")
    imod = [currents[f"mod {code} 1"] - currents[f"mod {code} 0"] for code in range(2 ** MOD_BITS)]
    ibias = [currents[f"bias {code} 0"] for code in range(2 ** BIAS_BITS)]
    mod_errors, mod_worst = code_errors(imod, mod_target_ma)
    bias_errors, bias_worst = code_errors(ibias, bias_target_ma)
    figures = {"imod_error_pct": abs(mod_worst), "imod_worst_signed_pct": mod_worst,
               "ibias_error_pct": abs(bias_worst), "ibias_worst_signed_pct": bias_worst,
               "imod_nonmonotonic": nonmonotonic(imod), "ibias_nonmonotonic": nonmonotonic(ibias),
               "imod_code0_ma": imod[0], "imod_code47_ma": imod[MOD_DEFAULT], "imod_code63_ma": imod[-1],
               "ibias_code0_ma": ibias[0], "ibias_code16_ma": ibias[BIAS_DEFAULT], "ibias_code31_ma": ibias[-1]}
    details = {"imod_ma": imod, "ibias_ma": ibias, "imod_error_pct": mod_errors, "ibias_error_pct": bias_errors}
    if not stress:
        return figures, details

    pairs = pair_cases(trims, imod, ibias, tables)
    pair_currents, pair_paths = operating_points(header, netlist, folder, "pairs", pairs)
    peaks = {kind: max(value for label, value in pair_currents.items() if label.endswith(kind))
             for kind in ("calibrated", "failed", "default")}
    devices = stressed_devices(Path(netlist).read_text())
    margin, device, index = soa_over_states(paths + pair_paths, devices)
    labels = [label for label, _, _ in cases + pairs]
    figures.update({"peak_current_ma": max(peaks.values()), "peak_calibrated_ma": peaks["calibrated"],
                    "peak_failed_ma": peaks["failed"], "peak_default_ma": peaks["default"], "soa_margin_v": margin})
    details.update({"pairs_ma": pair_currents, "soa_device": device, "soa_case": labels[index]})
    return figures, details


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.dac")
    parser.add_argument("--trims", default="", help="while designing: trims in place of the logic's, as mod=16,bias=16")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"dac: {', '.join(missing)} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        tables = replica_tables(header, netlist, folder)
        for dac in ("mod", "bias"):
            table = tables[f"replica_{dac}_ua"]
            print(f"replica_{dac}_trim0_ua = {table[0]:.4g}")
            print(f"replica_{dac}_trim16_ua = {table[TRIM_DEFAULT]:.4g}")
            print(f"replica_{dac}_trim31_ua = {table[-1]:.4g}")
        trips, read_at = comparator_trips(header, netlist, folder, tables)
        offsets = model_offsets(trips)
        for dac, found in trips.items():
            # to 0.001 uA, finer than the last step, so that the mean of two opposite trips reads zero
            print(f"comparator_offset_{dac}_ua = {round(offsets[dac], 3) + 0.0:.3f}")
            print(f"comparator_hysteresis_{dac}_ua = {(found['rising'][0] - found['falling'][0]) / 2:.3f}")
            print(f"comparator trips of {dac} at replica trim {read_at[dac]}: {found['rising'][0]:+.3f} uA rising and "
                  f"{found['falling'][0]:+.3f} uA falling, each to {max(step for _, step in found.values()):.3f} uA")

        if args.trims:
            given = dict(item.split("=") for item in args.trims.split(","))
            trims = {"modtrim": int(given["mod"]), "modrtrim": int(given["mod"]),
                     "biastrim": int(given["bias"]), "biasrtrim": int(given["bias"])}
            print("trims given on the command line, not found by the logic")
        else:
            result = calibrate(tables, offsets, folder / "logic")
            trims = {"modtrim": int(result["mod_trim"]), "modrtrim": int(result["mod_rtrim"]),
                     "biastrim": int(result["bias_trim"]), "biasrtrim": int(result["bias_rtrim"])}
            print(f"cal_done = {int(result['cal_done'])}")
            print(f"cal_fail = {int(result['cal_fail'])}")
        for name, value in trims.items():
            print(f"{name} = {value}")
        print(f"trim_rail_distance = {min(min(value, 31 - value) for value in trims.values())}")

        # the rows with samples read the code errors alone, so a mismatch sample leaves out the stress
        # states, the pairs and the trim-step transient
        sample = mismatch_sample(header)
        figures, details = sweep(header, netlist, folder, trims, tables, stress=not sample)
        if sample:
            print("mismatch sample: the stress states, the pairs and the code and trim step transient run at the corners only")
        else:
            figures.update(settle_run(header, netlist, folder, trims, tables, trips))
    except (RuntimeError, ValueError, KeyError, ImportError) as error:
        sys.exit(f"dac: {error}")

    details["comparator_trips_ua"] = {dac: {history: value for history, (value, _) in found.items()}
                                      for dac, found in trips.items()}
    (folder / "dac.json").write_text(json.dumps(dict(figures, **details, **tables), indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "soa_device" in details:
        print(f"most stressed device: {details['soa_device']} at {details['soa_case']}")


if __name__ == "__main__":
    main()
