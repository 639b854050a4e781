import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .model.channel import DELAY as TRACE_DELAY
from .prbs import prbs
from .tree import serialise
from .training import (ALTERNATING, DUTY_CODES, DUTY_OFFSET_RESET, LA_CODES, LA_MIDDLE, PATTERNS, Model,
                       bias_target_ma, boundary, duty_loop, load_parameters, mod_target_ma)

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "tx_logic"
WORD_BITS = 64
MARKER = 0x8796A5B4C3D2E1F0_13579BDF2468ACE0
CAP_MA = 12.6
DCD_PS = 1.875
RESETS = 100
# a marker not seen within this many cycles counts as this latency
MARKER_LIMIT = 16
SEED = 20261220
# a word's run reaches the VCSEL current this long after the rising ph0 edge that launches it, in
# the lane at every corner (its transistor delay), and the pad the trace's delay earlier
LANE_DELAY_PS = 5000
PAD_DELAY_PS = LANE_DELAY_PS - round(TRACE_DELAY * 1e12)
# each strobe must lie inside its run at the pad by this much at either end, which covers the
# strobes' launch delay and the spread of the lane's delay
STROBE_MARGIN_PS = 400
SEARCH_ORDER = tuple((pattern, chop) for pattern in PATTERNS + (ALTERNATING,) for chop in (0, 1))
# straight duty tables (ps a code, and the code of the null) whose null lies between two codes, so
# that the mean of the duty searches leaves a clock error at the rounded code
ROUNDING_TABLES = ((2.0, 32.4), (1.0, 32.6))
RESULT_KEYS = ("mod_trim", "mod_rtrim", "bias_trim", "bias_rtrim", "duty_code", "la_trim", "cal_done",
               "cal_fail", "duty_done", "duty_fail", "ready", "cycles", "trace")


def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder, parameters=None):
    """tx_logic compiled for Icarus, with its top-level parameters overridden by parameters."""
    if not RTL:
        raise FileNotFoundError(f"no SystemVerilog under {ROOT / 'rtl'}")
    target = Path(folder).resolve() / "sim"
    target.mkdir(parents=True, exist_ok=True)
    log = target / "build.log"
    try:
        runner().build(sources=RTL, hdl_toplevel=TOP, build_dir=target, timescale=("1ns", "1ps"),
                       parameters=dict(parameters or {}), log_file=log)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"Icarus build of {TOP} failed, see {log}") from error
    return target


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} cannot be passed to the simulator")


def run_job(kind, settings, folder, name, built=None):
    from cocotb_tools.runner import get_results
    built = built or build(folder)
    place = Path(folder).resolve() / name
    place.mkdir(parents=True, exist_ok=True)
    job_file = place / "job.json"
    result_file = place / "result.json"
    results_xml = place / "results.xml"
    job_file.write_text(json.dumps(settings, default=plain))
    result_file.unlink(missing_ok=True)
    environment = {"SUILO_JOB": str(job_file), "SUILO_RESULT": str(result_file), "COCOTB_LOG_LEVEL": "WARNING"}
    # the runner hands the simulator this interpreter's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner().test(test_module="suilo.logic_testbench", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=kind,
                      build_dir=built, test_dir=place, extra_env=environment, results_xml=str(results_xml),
                      log_file=place / "sim.log", seed=SEED)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"{name}: Icarus or cocotb failed, see {place / 'sim.log'}") from error
    tests, failed = get_results(results_xml)
    if tests != 1 or failed:
        raise RuntimeError(f"{name}: cocotb ran {tests} tests with {failed} failed, see {place / 'sim.log'}")
    if not result_file.exists():
        raise RuntimeError(f"{name}: the cocotb test wrote no result")
    return json.loads(result_file.read_text())


def per_cycle(trace, cycles):
    # the trace holds the cycles where a value changed
    changes = np.asarray(trace["cycle"], dtype=int)
    if len(changes) == 0:
        raise ValueError("the trace is empty")
    index = np.searchsorted(changes, np.arange(1, cycles + 1), side="right") - 1
    if index[0] < 0:
        raise ValueError("the trace starts after the first cycle")
    expanded = {"cycle": np.arange(1, cycles + 1)}
    for name, values in trace.items():
        if name != "cycle":
            expanded[name] = np.asarray(values)[index]
    return expanded


def train(parameters, folder, writes=(), restarts=(), built=None, name="train"):
    """tx_logic from reset to ready in Icarus, its loops closed around the model of parameters.

    Besides the table keys, parameters may hold mod_gain_error and bias_gain_error (fractions),
    open_replica ("mod" or "bias") and la_offset_ps. writes are register writes at given cycles
    after reset ({"cycle", "register", "value"}), restarts "cal" or "duty" requests after ready.
    """
    Model(parameters)
    result = run_job("train_job", {"parameters": parameters, "writes": list(writes),
                                   "restarts": list(restarts)}, folder, name, built)
    result["trace"] = per_cycle(result["trace"], result["cycles"])
    for key in ("cal_done", "cal_fail", "duty_done", "duty_fail", "ready"):
        result[key] = bool(result[key])
    return result


def word_bits(value):
    value = int(value)
    return np.array([(value >> bit) & 1 for bit in range(WORD_BITS)], dtype=np.uint8)


def output_words(source, count, folder, built=None):
    """Output-register words of the RTL's pattern source, bit 0 sent first, and the logic's
    cycles from word capture to the ph0 edge that launches it."""
    result = run_job("words_job", {"source": source, "count": int(count), "marker": str(MARKER)},
                     folder, f"words_{source}", built)
    if result["latency_cycles"] is None:
        raise RuntimeError("the marker word never reached the output register")
    words = np.array([word_bits(word) for word in result["words"]], dtype=np.uint8)
    return words.reshape(int(count), WORD_BITS), int(result["latency_cycles"])


def serial_ones(words):
    output, _ = serialise(list(words) + [np.zeros(WORD_BITS, np.uint8)])
    centres = (437 + 31 + 62.5 * np.arange(len(words) * WORD_BITS)).astype(int)
    return np.flatnonzero(output[centres])


def check_walking(words):
    # 128-bit word i holds a one at bit i, which must leave at serial position 129 i
    words = [int(word) for word in words]
    start = next((n for n, word in enumerate(words) if word), None)
    if start is None:
        return ["walking one: no one left the output register"]
    stream = np.array([word_bits(word) for word in words[start:start + 256]], dtype=np.uint8)
    if len(stream) < 256:
        return ["walking one: output ended early"]
    found = serial_ones(stream)
    expected = 129 * np.arange(128)
    if len(found) != 128 or not np.array_equal(found, expected):
        wrong = sorted(set(found.tolist()) ^ set(expected.tolist()))[:4]
        return [f"walking one: ones at the wrong serial positions, first differences {wrong}"]
    return []


def check_prbs(order, words):
    expected = prbs(order, 256)
    sent = np.asarray(words).reshape(-1)[:256]
    if not np.array_equal(sent, expected):
        return [f"prbs{order}: first difference at bit {int(np.flatnonzero(sent != expected)[0])}"]
    return []


def calibrated(replica, trim, iref_ua, offset_ua):
    # a search ends on the highest trim whose replica does not exceed the reference
    reference = iref_ua + offset_ua
    if replica.current_ua(trim) > reference:
        return False
    return trim == 31 or replica.current_ua(trim + 1) > reference


def check_calibration(label, parameters, result, expected):
    model = Model(parameters)
    failed = []
    if expected == "fail":
        if not result["cal_fail"] or result["cal_done"]:
            failed.append(f"{label}: expected cal_fail, got cal_done {result['cal_done']} cal_fail {result['cal_fail']}")
        for dac in ("mod", "bias"):
            replica = getattr(model, dac)
            if result[f"{dac}_trim"] != 0 and not calibrated(replica, result[f"{dac}_trim"], model.iref_ua,
                                                            model.comparator.offset_ua):
                failed.append(f"{label}: {dac}_trim {result[f'{dac}_trim']} after a failed calibration")
    else:
        if not result["cal_done"] or result["cal_fail"]:
            failed.append(f"{label}: expected cal_done, got cal_done {result['cal_done']} cal_fail {result['cal_fail']}")
        for dac in ("mod", "bias"):
            trim = result[f"{dac}_trim"]
            if not calibrated(getattr(model, dac), trim, model.iref_ua, model.comparator.offset_ua):
                failed.append(f"{label}: {dac}_trim {trim} is not the search's answer")
            if trim != result[f"{dac}_rtrim"]:
                failed.append(f"{label}: {dac}_trim {trim} differs from {dac}_rtrim {result[f'{dac}_rtrim']}")
    return failed


def check_failed_trims(label, result, dacs):
    return [f"{label}: {dac}_trim {result[f'{dac}_trim']}, expected 0" for dac in dacs
            if result[f"{dac}_trim"] != 0]


def check_cap(label, result, mod_code, bias_code):
    trace = result["trace"]
    failed = []
    peak = float(np.max(trace["vcsel_ma"]))
    if peak > CAP_MA:
        cycle = int(trace["cycle"][np.argmax(trace["vcsel_ma"])])
        failed.append(f"{label}: model VCSEL current {peak:.2f} mA at cycle {cycle}")
    # codes go live as the sequencer leaves the bias calibration for the first time
    ended = np.flatnonzero(trace["state"] > 3)
    first_live = ended[0] if len(ended) else len(trace["state"])
    if np.any(trace["mod_code"][:first_live] != 47) or np.any(trace["bias_code"][:first_live] != 16):
        failed.append(f"{label}: written codes reached the DACs before calibration ended")
    if not len(ended) or trace["mod_code"][-1] != mod_code or trace["bias_code"][-1] != bias_code:
        failed.append(f"{label}: written codes {mod_code} and {bias_code} never reached the DACs")
    return failed


def residual_ps(parameters, result):
    """The worse of the 1010 and 0101 widths at the codes of result, signed."""
    model = Model(parameters)
    widths = [model.detector.width_ps(pattern, result["duty_code"], result["la_trim"]) for pattern in PATTERNS]
    return max(widths, key=abs)


def check_duty(label, parameters, result, offset=DUTY_OFFSET_RESET, la_start=LA_MIDDLE, clamped=False):
    """The loop's codes against the model's searches, and the 1010 width left at the mean of its trips.

    la_start is la_trim when the duty searches begin, which a restart leaves at its last value.
    clamped marks a case whose mean less offset lies outside the trim's range."""
    failed = []
    if not result["duty_done"] or result["duty_fail"]:
        failed.append(f"{label}: expected duty_done, got duty_done {result['duty_done']} "
                      f"duty_fail {result['duty_fail']} at duty_code {result['duty_code']} la_trim {result['la_trim']}")
    loop = duty_loop(Model(parameters), offset, la_start)
    if loop["duty_code"] is None:
        return failed + [f"{label}: a search of the model's loop never trips"]
    found = (result["duty_code"], result["la_trim"])
    if found != (loop["duty_code"], loop["la_trim"]):
        failed.append(f"{label}: duty_code {found[0]} and la_trim {found[1]}, where the model's loop gives "
                      f"{loop['duty_code']} and {loop['la_trim']}")
    if clamped == (0 <= loop["mean_code"] - offset < DUTY_CODES):
        failed.append(f"{label}: mean code {loop['mean_code']} less offset {offset} "
                      f"{'lies within' if clamped else 'leaves'} the trim's range")
    width = residual_ps(parameters, {"duty_code": loop["mean_code"], "la_trim": result["la_trim"]})
    if abs(width) > DCD_PS:
        failed.append(f"{label}: residual width {width:.2f} ps on the worse of 1010 and 0101")
    return failed


def common_trim(parameters):
    """la_trim that the common pulse-width error alone asks for: the la searches with the clock's
    part of every width taken out. The model's alternating pattern cancels that part exactly, so
    this tells whether the RTL searched la_trim on that pattern or on one phase."""
    settings = variant(parameters, duty_ps=[parameters.get("la_offset_ps", 0.0)] * DUTY_CODES)
    detector = Model(settings).detector
    trips = [boundary(lambda code: detector.high(ALTERNATING, chop, 0, code), LA_CODES) for chop in (0, 1)]
    if None in trips:
        return None
    return int(2 * sum(trips) + 2) // 4


def single_phase_trim(parameters):
    """la_trim that searches on 1010 alone at the rounded mean would give, which takes up the
    rounding."""
    model = Model(parameters)
    mean = duty_loop(model)["mean_code"]
    trips = [boundary(lambda code: model.detector.high("1010", chop, mean, code), LA_CODES) for chop in (0, 1)]
    if None in trips or mean is None:
        return None
    return int(2 * sum(trips) + 2) // 4


def rounding_table(parameters, step_ps, null):
    return [parameters.get("la_offset_ps", 0.0) + step_ps * (null - code) for code in range(DUTY_CODES)]


def rounding_error_ps(parameters):
    model = Model(parameters)
    mean = duty_loop(model)["mean_code"]
    return float(model.detector.duty_ps[mean] - model.detector.la_offset_ps)


def check_rounding(label, parameters, result):
    """la_trim lands where the common error alone puts it, in a case where 1010 alone would not."""
    expected = common_trim(parameters)
    failed = []
    if expected is None:
        return [f"{label}: the common error alone never trips la_trim"]
    if single_phase_trim(parameters) == expected:
        failed.append(f"{label}: the case leaves la_trim {expected} on 1010 alone too, so it tests no rounding")
    if result["la_trim"] != expected:
        failed.append(f"{label}: la_trim {result['la_trim']}, where the common error alone gives {expected}")
    return failed


def pulses(edges, name):
    """(rise, fall) times of a strobe from its recorded edges, and the problems found."""
    found, problems = [], []
    rise = None
    for time, value in edges:
        if value not in (0, 1):
            problems.append(f"{name} unknown at {time} ps")
        elif value and rise is None:
            rise = time
        elif not value and rise is not None:
            found.append((rise, time))
            rise = None
    if rise is not None:
        problems.append(f"{name} still high at the end of the run")
    return found, problems


def run_at_pad(words, time):
    """Kind of the words at the pad at time, and the start and end of their run there, from the
    launches where the kind changed."""
    launches = [launch for launch, _ in words]
    index = int(np.searchsorted(launches, time - PAD_DELAY_PS, side="right")) - 1
    if index < 0:
        return None, None, None
    end = words[index + 1][0] + PAD_DELAY_PS if index + 1 < len(words) else None
    return words[index][1], words[index][0] + PAD_DELAY_PS, end


def check_reference(label, result):
    """The reference's strobes, share and the searches' order in every duty training of result.

    Each training samples reference_words ones words and as many zeros words, alternating, each
    strobe inside its run at the pad by STROBE_MARGIN_PS, on levels words that ran settle_cycles
    before the first; share then rises after the last strobe and stays high through the six
    searches, in SEARCH_ORDER, and every decision sees it high. Returns the problems and the
    least margin of a strobe in ps."""
    failed = []
    strobes = {}
    for name in ("one", "zero", "share"):
        strobes[name], problems = pulses(result["strobes"][name], name)
        failed += [f"{label}: {problem}" for problem in problems]
    words = result["words"]
    ph0_ps = result["ph0_ps"]
    if not strobes["share"]:
        return failed + [f"{label}: share never rose"], None
    least = None
    earlier = -1
    for rise, fall in strobes["share"]:
        taken = sorted([(start, end, "ones", "sample_one") for start, end in strobes["one"] if earlier < start < rise]
                       + [(start, end, "zeros", "sample_zero") for start, end in strobes["zero"] if earlier < start < rise])
        counts = [sum(entry[2] == level for entry in taken) for level in ("ones", "zeros")]
        if counts != [result["reference_words"]] * 2:
            failed.append(f"{label}: {counts[0]} ones and {counts[1]} zeros sampled, expected {result['reference_words']} each")
        for (start, end, level, name), following in zip(taken, taken[1:] + [None]):
            if following is not None and (following[2] == level or following[0] <= end):
                failed.append(f"{label}: {name} at {start} ps is followed by {following[3]} at {following[0]} ps")
                break
            kind, run_start, run_end = run_at_pad(words, (start + end) // 2)
            margin = None if kind != level or run_end is None else min(start - run_start, run_end - end)
            if margin is None or margin < STROBE_MARGIN_PS:
                failed.append(f"{label}: {name} from {start} to {end} ps meets {kind} words at the pad "
                              f"from {run_start} to {run_end} ps")
                break
            least = margin if least is None else min(least, margin)
        if taken:
            # levels words change kind every word
            settled = taken[0][0] - PAD_DELAY_PS - result["settle_cycles"] * ph0_ps
            early = [kind for launch, kind in words if settled <= launch < taken[0][0] - PAD_DELAY_PS]
            if len(early) < result["settle_cycles"] or set(early) - {"ones", "zeros"}:
                failed.append(f"{label}: the levels ran less than {result['settle_cycles']} cycles before the first strobe")
            if taken[-1][1] >= rise:
                failed.append(f"{label}: share rose at {rise} ps before the last strobe fell at {taken[-1][1]} ps")
        decided = [entry for entry in result["decided"] if rise < entry[0] < fall]
        order = [tuple(entry[1:3]) for index, entry in enumerate(decided)
                 if index == 0 or tuple(entry[1:3]) != tuple(decided[index - 1][1:3])]
        if tuple(order) != SEARCH_ORDER:
            failed.append(f"{label}: searches ran as {order}")
        earlier = fall
    late = [start for start, _ in strobes["one"] + strobes["zero"] if start > earlier]
    if late:
        failed.append(f"{label}: a strobe at {late[0]} ps after the last training")
    unshared = sum(1 for entry in result["decided"] if not entry[3])
    if unshared:
        failed.append(f"{label}: {unshared} decisions without share")
    return failed, least


def check_run(label, result):
    failed = check_reference(label, result)[0]
    if not result["ready"]:
        failed.append(f"{label}: not ready after {result['cycles']} cycles")
    if result["unknown_patterns"]:
        failed.append(f"{label}: the detector was clocked on {result['unknown_patterns']} words that are not 1010 or 0101")
    if result["restarts_left"]:
        failed.append(f"{label}: {result['restarts_left']} restarts did not end in ready")
    return failed


def reset_latencies(result):
    measured = result["latencies"]
    if not measured:
        raise ValueError("the reset test measured no latency")
    latencies = [MARKER_LIMIT if latency is None else latency for latency in measured]
    problems = []
    lost = sum(latency is None for latency in measured)
    if lost:
        problems.append(f"resets: the marker was lost after {lost} resets")
    if result["split"]:
        problems.append(f"resets: the marker's halves were split after {result['split']} resets")
    return latencies, problems


def variant(parameters, **changes):
    changed = dict(parameters)
    changed.update(changes)
    return changed


def cases(parameters):
    listed = []

    def training(label, changes, check, writes=(), restarts=()):
        settings = variant(parameters, **changes)
        listed.append((label, "train", {"parameters": settings, "writes": list(writes),
                                        "restarts": list(restarts)},
                       lambda result: check_run(label, result) + check(settings, result)))

    for gain, expected in ((-0.25, "fail"), (-0.15, "done"), (0.20, "done"), (0.40, "fail")):
        label = f"calibration gain {gain:+.0%}"
        training(label, {"mod_gain_error": gain, "bias_gain_error": gain},
                 lambda settings, result, label=label, expected=expected:
                 check_calibration(label, settings, result, expected))
    training("open mod replica", {"open_replica": "mod"},
             lambda settings, result: (check_calibration("open mod replica", settings, result, "fail")
                                       + check_failed_trims("open mod replica", result, ["mod"])))
    for mode in ("stuck_high", "stuck_low"):
        label = f"comparator {mode.replace('_', ' ')}"
        training(label, {"comparator": mode},
                 lambda settings, result, label=label: (check_calibration(label, settings, result, "fail")
                                                         + check_failed_trims(label, result, ["mod", "bias"])))

    # codes written during power-up
    full = [{"cycle": 10, "register": "bias_code", "value": 15}, {"cycle": 12, "register": "mod_code", "value": 63}]
    for gain in (-0.01, 0.18):
        label = f"mod 63 bias 15 at gain {gain:+.0%}"
        training(label, {"mod_gain_error": gain, "bias_gain_error": gain},
                 lambda settings, result, label=label: check_cap(label, result, 63, 15), writes=full)
    label = "mod 63 bias 15 at gain +17% with the comparator stuck high"
    training(label, {"mod_gain_error": 0.17, "bias_gain_error": 0.17, "comparator": "stuck_high"},
             lambda settings, result, label=label: (check_cap(label, result, 63, 15)
                                                     + check_failed_trims(label, result, ["mod", "bias"])),
             writes=full)
    label = "start_cal and start_duty mid-run at mod 63 bias 15 and gain +18%"
    training(label, {"mod_gain_error": 0.18, "bias_gain_error": 0.18},
             lambda settings, result, label=label: (check_cap(label, result, 63, 15)
                                                     + check_calibration(label, settings, result, "done")
                                                     + check_duty(label, settings, result,
                                                                  la_start=duty_loop(Model(settings))["la_trim"])),
             writes=full, restarts=["cal", "duty"])

    for offset in (-3.0, 3.0):
        label = f"comparator offset {offset:+g} uA"
        training(label, {"comparator_offset_ua": offset},
                 lambda settings, result, label=label: check_calibration(label, settings, result, "done"))

    for amplifier, offset in ((1.2, 6.0), (-1.2, -6.0)):
        label = f"amplifier offset {amplifier:+g} ps with detector offset {offset:+g} mV"
        training(label, {"la_offset_ps": amplifier, "detector_offset_mv": offset},
                 lambda settings, result, label=label: check_duty(label, settings, result))

    # duty_offset written during power-up, and at either end of the trim with the loop's mean moved
    # there; the pad's pulse width and the detector's offset put the searches' trips several codes
    # either side of the mean, so those cases run without them
    for offset, moved, clamped in ((-5, None, False), (7, 3, True), (-8, 60, True)):
        label = f"duty offset {offset:+d}" + (f" with the loop's mean at code {moved}" if moved is not None else "")
        changes = {}
        if moved is not None:
            changes = {"la_offset_ps": 0.0, "detector_offset_mv": 0.0}
            shift = moved - duty_loop(Model(variant(parameters, **changes)), 0)["mean_code"]
            changes["duty_ps"] = [parameters["duty_ps"][min(max(code - shift, 0), DUTY_CODES - 1)]
                                  for code in range(DUTY_CODES)]
        training(label, changes,
                 lambda settings, result, label=label, offset=offset, clamped=clamped:
                 check_duty(label, settings, result, offset, clamped=clamped),
                 writes=[{"cycle": 10, "register": "duty_offset", "value": offset & 0xFF}])

    # la_trim must leave duty_code's rounding alone
    for step, null in ROUNDING_TABLES:
        changes = {"duty_ps": rounding_table(parameters, step, null)}
        label = f"duty_code rounding error of {rounding_error_ps(variant(parameters, **changes)):+.2f} ps"
        training(label, changes,
                 lambda settings, result, label=label: (check_duty(label, settings, result)
                                                         + check_rounding(label, settings, result)))

    for offset in (-15.0, -6.0, -0.3, 0.0, 0.4, 6.0, 15.0):
        label = f"detector offset {offset:+g} mV"
        training(label, {"detector_offset_mv": offset},
                 lambda settings, result, label=label: (check_duty(label, settings, result)
                                                         + check_calibration(label, settings, result, "done")))
    return listed


def run_bench(folder, parameters, workers=2):
    built = build(folder)
    figures = {}
    failed = []

    def train_case(index, label, settings, check):
        result = train(settings["parameters"], folder, settings["writes"], settings["restarts"], built,
                       name=f"case{index:02d}")
        return label, result, check(result)

    listed = cases(parameters)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        trainings = [pool.submit(train_case, index, label, settings, check)
                     for index, (label, _, settings, check) in enumerate(listed)]
        resets = pool.submit(run_job, "resets_job", {"seed": SEED, "resets": RESETS, "marker": str(MARKER),
                                                     "limit": MARKER_LIMIT}, folder, "resets", built)
        walking = pool.submit(run_job, "walking_job", {}, folder, "walking", built)
        registers = pool.submit(run_job, "registers_job", {}, folder, "registers", built)
        prbs7 = pool.submit(output_words, "prbs7", 4, folder, built)
        prbs31 = pool.submit(output_words, "prbs31", 4, folder, built)

        unknown = set()
        results = {}
        for future in trainings:
            label, result, problems = future.result()
            results[label] = result
            failed += problems
            unknown.update(result["unknown_outputs"])

        reset_result = resets.result()
        unknown.update(reset_result["unknown_outputs"])
        latencies, problems = reset_latencies(reset_result)
        failed += problems
        walking_result = walking.result()
        unknown.update(walking_result["unknown_outputs"])
        failed += check_walking(walking_result["words"])
        register_result = registers.result()
        unknown.update(register_result["unknown_outputs"])
        failed += [f"registers: {problem}" for problem in register_result["failed"]]
        words7, latency = prbs7.result()
        words31, _ = prbs31.result()
        failed += check_prbs(7, words7) + check_prbs(31, words31)

    if unknown:
        failed.append(f"unknown outputs: {', '.join(sorted(unknown))}")
    spread = max(latencies) - min(latencies)
    if len(set(latencies + [latency])) != 1:
        failed.append(f"latency differs between the reset test and the pattern run: {sorted(set(latencies + [latency]))}")

    baseline = results["detector offset +0 mV"]
    figures.update({
        "failures": len(failed),
        "unknown_outputs": len(unknown),
        "resets": len(latencies),
        "latency_spread_cycles": spread,
        "latency_cycles": latency,
        "train_cycles": baseline["cycles"],
        "duty_decisions": baseline["decisions"],
        "reference_words": baseline["reference_words"],
        "strobe_margin_ns": round(min(check_reference(label, result)[1] or 0 for label, result in results.items()) / 1000, 3),
        "mod_trim": baseline["mod_trim"],
        "bias_trim": baseline["bias_trim"],
        "duty_code": baseline["duty_code"],
        "la_trim": baseline["la_trim"],
        "duty_offset": DUTY_OFFSET_RESET,
        "mean_code": duty_loop(Model(variant(parameters, detector_offset_mv=0.0)))["mean_code"],
        "residual_width_ps": round(residual_ps(variant(parameters, detector_offset_mv=0.0),
                                               {"duty_code": baseline["duty_code"] + DUTY_OFFSET_RESET,
                                                "la_trim": baseline["la_trim"]}), 3),
        "peak_vcsel_ma": round(max(float(np.max(result["trace"]["vcsel_ma"])) for label, result in results.items()
                                   if "mod 63 bias 15" in label), 3),
    })
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.logic")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--parameters", default=None, help="training parameters (TOML)")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = load_parameters(arguments.parameters) if arguments.parameters else load_parameters()
    try:
        figures, failed = run_bench(folder, parameters, arguments.workers)
    except Exception as error:
        print(f"logic bench did not run: {error}")
        return 1
    for problem in failed:
        print(f"FAILED {problem}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
