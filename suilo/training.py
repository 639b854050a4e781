import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SEED_FILE = ROOT / "tests" / "cases" / "training_tt.toml"

TRIM_CODES = 32
DUTY_CODES = 64
LA_CODES = 32
LA_MIDDLE = 16
# duty_detector's strobes with both capacitors on the pad and shared, as while the levels are sampled
SAMPLING = {"sample_one": 1, "sample_zero": 1, "share": 1}
DUTY_OFFSET_RESET = 0
OFFSET_LOW, OFFSET_HIGH = -8, 7
MOD_DEFAULT = 47
BIAS_DEFAULT = 16
COMPARATOR_MODES = ("normal", "stuck_high", "stuck_low")
PATTERNS = ("1010", "0101")
# la_trim's pattern: each 64-bit word holds a 32-bit block of 1010 and one of 0101
ALTERNATING = "alternating"
BLOCK_BITS = 32

# trim of dac_mod and dac_bias: 64 fixed units plus the code, 80 units at code 16
TRIM_FIXED_UNITS = 64
TRIM_MIDDLE_UNITS = 80

# replica trims run for a corner's tables, the others interpolated: at tt the replicas lie within
# 0.005 uA of a straight line between every fourth trim, against 1.2 uA a code
REPLICA_TRIMS = tuple(range(0, TRIM_CODES, 4)) + (TRIM_CODES - 1,)

# duty codes run for a corner's tables, in the lane and the duty bench: every eighth, with the
# zero-width code and the codes four either side of it from the la_trim and crossed runs, where the
# training's searches trip
DUTY_TABLE_CODES = tuple(range(0, DUTY_CODES, 8)) + (DUTY_CODES - 1,)

# the bench clock enters at 45% duty, 12.5 ps short of high at 8 GHz
INPUT_DUTY_PS = -12.5

# while neither cell exists: a limiting_amp offset trim step wide enough for 15 mV of
# detector offset, half the 4-bit trim's 0.7 ps, and the detector gain the design aims at
LA_STEP_PS = 0.35
DETECTOR_MV_PER_PS = 3.7


def mod_target_ma(code):
    return 2 + code * 8 / 63


def bias_target_ma(code):
    return 1 + code * 2 / 31


def table(values, length, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (length,):
        raise ValueError(f"{name} needs {length} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a number")
    return values


def code_index(code, length, name):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < length:
        raise ValueError(f"{name} {code} is outside 0 to {length - 1}")
    return int(code)


class Replica:

    def __init__(self, table_ua, iref_ua, gain_error=0.0, open_circuit=False):
        self.table_ua = table(table_ua, TRIM_CODES, "replica table")
        if not iref_ua > 0:
            raise ValueError(f"reference current {iref_ua} uA is not positive")
        self.iref_ua = float(iref_ua)
        self.gain_error = float(gain_error)
        self.open_circuit = bool(open_circuit)

    def current_ua(self, code):
        if self.open_circuit:
            return 0.0
        return self.table_ua[code_index(code, TRIM_CODES, "trim")] * (1 + self.gain_error)

    def gain(self, trim):
        # the main dac follows its replica
        return self.table_ua[code_index(trim, TRIM_CODES, "trim")] * (1 + self.gain_error) / self.iref_ua


class Comparator:
    def __init__(self, offset_ua=0.0, mode="normal"):
        if mode not in COMPARATOR_MODES:
            raise ValueError(f"comparator mode {mode!r} is none of {COMPARATOR_MODES}")
        self.offset_ua = float(offset_ua)
        self.mode = mode

    def high(self, replica_ua, reference_ua):
        if self.mode == "stuck_high":
            return True
        if self.mode == "stuck_low":
            return False
        return replica_ua > reference_ua + self.offset_ua


class DutyDetector:
    """Chopped duty detector on the pad, sliced at the reference held from the pad's levels.

    duty_ps is the 1010 high-minus-low width against duty_code at la_trim 16, la_ps its change
    against la_trim. la_offset_ps is the part of duty_ps that the amplifier's own offset gives,
    which keeps its sign when the pattern turns to 0101 while the clock's part reverses.
    """

    def __init__(self, duty_ps, la_ps, mv_per_ps, offset_mv, la_offset_ps=0.0):
        self.duty_ps = table(duty_ps, DUTY_CODES, "duty_ps")
        self.la_ps = table(la_ps, LA_CODES, "la_ps")
        if abs(self.la_ps[LA_MIDDLE]) > 1e-9:
            raise ValueError(f"la_ps must be 0 at code {LA_MIDDLE}, got {self.la_ps[LA_MIDDLE]}")
        if not mv_per_ps > 0:
            raise ValueError(f"detector gain {mv_per_ps} mV/ps is not positive")
        self.mv_per_ps = float(mv_per_ps)
        self.offset_mv = float(offset_mv)
        self.la_offset_ps = float(la_offset_ps)

    def width_ps(self, pattern, duty_code, la_trim):
        clock = self.duty_ps[code_index(duty_code, DUTY_CODES, "duty_code")] - self.la_offset_ps
        amplifier = self.la_offset_ps + self.la_ps[code_index(la_trim, LA_CODES, "la_trim")]
        if pattern == "1010":
            return clock + amplifier
        if pattern == "0101":
            return -clock + amplifier
        if pattern == ALTERNATING:
            # the mean of both phases, where the clock's part cancels slot for slot. the seam from
            # 0101 to 1010 joins two high bits into one pulse, so a block pair holds BLOCK_BITS - 1
            # pulses where 1010 holds BLOCK_BITS, and the common part counts that much less
            return (BLOCK_BITS - 1) / BLOCK_BITS * amplifier
        raise ValueError(f"pattern {pattern!r} is none of {PATTERNS + (ALTERNATING,)}")

    def high(self, pattern, chop, duty_code, la_trim):
        sign = -1 if chop else 1
        return sign * self.mv_per_ps * self.width_ps(pattern, duty_code, la_trim) + self.offset_mv > 0


class Model:

    def __init__(self, parameters):
        missing = [key for key in REQUIRED if key not in parameters]
        if missing:
            raise KeyError(f"parameters lack {', '.join(missing)}")
        iref = float(parameters["iref_ua"])
        opened = parameters.get("open_replica")
        if opened not in (None, "mod", "bias"):
            raise ValueError(f"open_replica {opened!r} is neither mod nor bias")
        self.iref_ua = iref
        self.mod = Replica(parameters["replica_mod_ua"], iref, parameters.get("mod_gain_error", 0.0),
                           opened == "mod")
        self.bias = Replica(parameters["replica_bias_ua"], iref, parameters.get("bias_gain_error", 0.0),
                            opened == "bias")
        self.comparator = Comparator(parameters["comparator_offset_ua"], parameters["comparator"])
        self.detector = DutyDetector(parameters["duty_ps"], parameters["la_ps"],
                                     parameters["detector_mv_per_ps"], parameters["detector_offset_mv"],
                                     parameters.get("la_offset_ps", 0.0))

    def cal_high(self, cal_sel, mod_rtrim, bias_rtrim):
        replica = self.bias.current_ua(bias_rtrim) if cal_sel else self.mod.current_ua(mod_rtrim)
        return self.comparator.high(replica, self.iref_ua)

    def duty_high(self, pattern, chop, duty_code, la_trim):
        return self.detector.high(pattern, chop, duty_code, la_trim)

    def vcsel_ma(self, mod_code, mod_trim, bias_code, bias_trim, enable=1):
        if not enable:
            return 0.0
        return (mod_target_ma(mod_code) * self.mod.gain(mod_trim)
                + bias_target_ma(bias_code) * self.bias.gain(bias_trim))


def boundary(decide, count):
    """Half code where the decision first changes, or None."""
    for code in range(count - 1):
        if decide(code) != decide(code + 1):
            return code + 0.5
    return None


def duty_loop(model, offset=DUTY_OFFSET_RESET, la_start=LA_MIDDLE):
    """Trips, codes and mean of tx_duty's searches on the model, or None codes where a search
    never trips.

    The four duty searches (1010 and 0101, chop straight and crossed) run at la_start and their
    mean rounds half up, the two la_trim searches run on the alternating pattern at that mean,
    and duty_code ends at the mean less offset, held within 0 to 63."""
    if isinstance(offset, bool) or int(offset) != offset or not OFFSET_LOW <= offset <= OFFSET_HIGH:
        raise ValueError(f"duty_offset {offset} is outside {OFFSET_LOW} to {OFFSET_HIGH}")
    detector = model.detector
    trips = {}
    for pattern in PATTERNS:
        for chop, label in ((0, "straight"), (1, "crossed")):
            trips[f"duty_trip_{pattern}_{label}"] = boundary(
                lambda code: detector.high(pattern, chop, code, la_start), DUTY_CODES)
    found = {"trips": trips, "mean_code": None, "duty_code": None, "la_trim": None}
    if None in trips.values():
        return found
    mean = int(2 * sum(trips.values()) + 4) // 8
    for chop, label in ((0, "straight"), (1, "crossed")):
        trips[f"la_trip_{label}"] = boundary(lambda code: detector.high(ALTERNATING, chop, mean, code), LA_CODES)
    found["mean_code"] = mean
    if trips["la_trip_straight"] is None or trips["la_trip_crossed"] is None:
        return found
    found["la_trim"] = int(2 * (trips["la_trip_straight"] + trips["la_trip_crossed"]) + 2) // 4
    found["duty_code"] = min(max(mean - int(offset), 0), DUTY_CODES - 1)
    return found


REQUIRED = ("replica_mod_ua", "replica_bias_ua", "iref_ua", "comparator_offset_ua", "comparator",
            "duty_ps", "la_ps", "detector_mv_per_ps", "detector_offset_mv")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.groups()
        if value == "failed":
            figures[name] = None
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def seed_parameters(figures):
    """Training parameters from the tt block-deck figures of dac_mod, dac_bias and clkbuf_8g.

    The replicas scale with the trim's units from the replica current at code 16. The 1010
    width at the limiting_amp output is the clock's low-minus-high time, with the 45% input
    passed through unchanged and the duty interpolated between codes 0, 32 and 63.
    """
    def figure(name):
        if name not in figures:
            raise KeyError(f"block figure {name} is missing")
        if figures[name] is None:
            raise ValueError(f"block figure {name} failed")
        return figures[name]

    units = (TRIM_FIXED_UNITS + np.arange(TRIM_CODES)) / TRIM_MIDDLE_UNITS
    clock_ps = np.interp(np.arange(DUTY_CODES), [0, 32, 63],
                         [figure(f"duty_code{code}") * 1e12 for code in (0, 32, 63)])
    return {
        "replica_mod_ua": list(figure("dac_mod.irep_nominal") * 1e6 * units),
        "replica_bias_ua": list(figure("dac_bias.irep_nominal") * 1e6 * units),
        "iref_ua": 100.0,
        "comparator_offset_ua": 0.0,
        "comparator": "normal",
        "duty_ps": list(-(clock_ps + INPUT_DUTY_PS)),
        "la_ps": list(LA_STEP_PS * (np.arange(LA_CODES) - LA_MIDDLE)),
        "detector_mv_per_ps": DETECTOR_MV_PER_PS,
        "detector_offset_mv": 0.0,
    }


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{value} cannot be written")
    return repr(round(number, 6))


def write_parameters(parameters, path, origin):
    lines = [f"# generated by {origin}; do not edit"]
    lines += [f"{key} = {toml_value(value)}" for key, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def load_parameters(path=SEED_FILE):
    with open(path, "rb") as handle:
        parameters = tomllib.load(handle)
    Model(parameters)
    return parameters


def run_block_decks():
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "ngspice"))
    subprocess.run(["make", "netlists"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    figures = {}
    for block in ("dac_mod", "dac_bias", "clkbuf_8g"):
        result = subprocess.run(["ngspice", "-b", f"benches/blocks/{block}_tt.sp"], cwd=ROOT,
                                env=environment, capture_output=True, text=True)
        if result.returncode:
            raise RuntimeError(f"{block} deck failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        for name, value in read_figures(result.stdout).items():
            key = name if block == "clkbuf_8g" else f"{block}.{name}"
            if figures.get(key) is None:
                figures[key] = value
    return figures


def corner_parameters(header, netlist, folder):
    """Training parameters from the dac and duty benches' transistor runs at one corner.

    The duty part is the one the duty bench trains on, with the detector's input offset folded
    into the widths and the amplifier's share.
    """
    from .dac import replica_tables
    from .duty import duty_tables, training_parameters
    folder = Path(folder)
    replicas = replica_tables(header, netlist, folder / "dac", REPLICA_TRIMS)
    duty = training_parameters(duty_tables(header, netlist, folder / "duty", DUTY_TABLE_CODES))
    parameters = {key: duty[key] for key in REQUIRED + ("la_offset_ps",) if key in duty}
    parameters.update({key: replicas[key] for key in ("replica_mod_ua", "replica_bias_ua")})
    parameters.update({"iref_ua": 100.0, "comparator_offset_ua": 0.0, "comparator": "normal"})
    Model(parameters)
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suilo.training")
    parser.add_argument("--output", default=str(SEED_FILE))
    parser.add_argument("--header", help="corner header of a signoff run; with --netlist, the tables "
                                         "come from the dac and duty benches instead of the block decks")
    parser.add_argument("--netlist")
    parser.add_argument("--folder", default=str(ROOT / "build" / "training"))
    arguments = parser.parse_args(argv)
    if bool(arguments.header) != bool(arguments.netlist):
        parser.error("--header and --netlist go together")
    if arguments.header:
        parameters = corner_parameters(arguments.header, arguments.netlist, arguments.folder)
        corner = Path(arguments.header).read_text().splitlines()[0].lstrip("* ").strip()
        origin = f"python3 -m suilo.training from the dac and duty tables of transistor runs at {corner}"
    else:
        parameters = seed_parameters(run_block_decks())
        origin = "python3 -m suilo.training from the tt decks of dac_mod, dac_bias and clkbuf_8g"
    Model(parameters)
    write_parameters(parameters, arguments.output, origin)
    print(f"wrote {arguments.output}")
    for name in ("replica_mod_ua", "replica_bias_ua"):
        print(f"{name}_0 = {parameters[name][0]:.3f}")
        print(f"{name}_31 = {parameters[name][31]:.3f}")
    print(f"duty_ps_0 = {parameters['duty_ps'][0]:.3f}")
    print(f"duty_ps_63 = {parameters['duty_ps'][63]:.3f}")
    print(f"detector_mv_per_ps = {parameters['detector_mv_per_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
