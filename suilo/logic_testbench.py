import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .training import ALTERNATING, BLOCK_BITS, DUTY_OFFSET_RESET, LA_MIDDLE, Model

PH0_NS = 4
WORD_NS = 8
READY = 5
ALL_ONES = 2**64 - 1
CLOCK_PATTERN = int("01" * 32, 2)
BLOCK_MASK = 2**BLOCK_BITS - 1
PATTERNS = {CLOCK_PATTERN: "1010", CLOCK_PATTERN ^ ALL_ONES: "0101",
            (CLOCK_PATTERN & BLOCK_MASK) | ((CLOCK_PATTERN ^ ALL_ONES) & ~BLOCK_MASK & ALL_ONES): ALTERNATING}
WORD_KINDS = {**PATTERNS, ALL_ONES: "ones", 0: "zeros"}
SOURCES = {"data": 0, "prbs7": 1, "prbs31": 1, "1010": 2, "0101": 3, "hold": 4}
OUTPUTS = ("reg_rdata", "out_word", "mod_code", "bias_code", "mod_trim", "bias_trim", "mod_rtrim",
           "bias_rtrim", "en", "duty_code", "la_trim", "cal_sel", "cal_clk", "chop", "duty_clk",
           "duty_sample_one", "duty_sample_zero", "duty_share")
STROBES = {"one": "duty_sample_one", "zero": "duty_sample_zero", "share": "duty_share"}
TRACED = ("mod_code", "bias_code", "mod_trim", "bias_trim", "mod_rtrim", "bias_rtrim", "duty_code",
          "la_trim", "en")
ADDRESS = {"ctrl": 0, "mod_code": 1, "bias_code": 2, "mod_trim": 3, "bias_trim": 4, "duty_code": 5,
           "status": 6, "state": 7, "la_trim": 8, "duty_offset": 9}
STATUS_BITS = ("ready", "cal_done", "cal_fail", "duty_done", "duty_fail", "sum_clamped", "timed_out")


def job():
    with open(os.environ["SUILO_JOB"]) as handle:
        return json.load(handle)


def finish(result):
    with open(os.environ["SUILO_RESULT"], "w") as handle:
        json.dump(result, handle)


def ctrl_value(source="data", enable=1, start_cal=0, start_duty=0):
    return (enable | start_cal << 1 | start_duty << 2 | (source == "prbs31") << 3
            | SOURCES[source] << 4)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.unknown = set()

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.word.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.cal_high.value = 0
        dut.duty_high.value = 0
        Clock(dut.ph0, PH0_NS, unit="ns").start(start_high=True)
        Clock(dut.clk_word, WORD_NS, unit="ns").start(start_high=True)
        await Timer(1, unit="ns")

    async def reset(self, cycles=8):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.ph0)
        self.dut.rst_n.value = 1

    def check_unknown(self):
        for name in OUTPUTS:
            if not getattr(self.dut, name).value.is_resolvable:
                self.unknown.add(name)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.ph0)
        dut.reg_addr.value = ADDRESS[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.ph0)
        dut.reg_we.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.ph0)
        dut.reg_addr.value = ADDRESS[name]
        await Timer(1, unit="ns")
        return int(dut.reg_rdata.value)

    def state(self):
        return int(self.dut.sequencer.state.value)

    def status(self):
        value = int(self.dut.status.value)
        return {name: (value >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}

    async def sample_word(self):
        # low half launched on the rising edge, high half on the falling edge after it
        await FallingEdge(self.dut.ph0)
        await ReadOnly()
        self.check_unknown()
        return int(self.dut.out_word.value)


class Loops:

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.unknown_patterns = 0
        self.compares = 0
        self.decisions = 0
        self.decided = []
        self.words = []
        self.edges = {name: [] for name in STROBES}

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_clk)
            self.compares += 1
            dut.cal_high.value = int(self.model.cal_high(int(dut.cal_sel.value), int(dut.mod_rtrim.value),
                                                         int(dut.bias_rtrim.value)))

    async def detector(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.duty_clk)
            self.decisions += 1
            pattern = PATTERNS.get(int(dut.out_word.value))
            self.decided.append([get_sim_time("ps"), pattern, int(dut.chop.value), int(dut.duty_share.value)])
            if pattern is None:
                self.unknown_patterns += 1
                dut.duty_high.value = 0
                continue
            dut.duty_high.value = int(self.model.duty_high(pattern, int(dut.chop.value),
                                                           int(dut.duty_code.value), int(dut.la_trim.value)))

    async def launched(self):
        # the output register's word at the rising edge that launched it, kept where its kind changes
        register = self.dut.gearbox.word_register
        while True:
            await register.value_change
            value = register.value
            kind = WORD_KINDS.get(int(value), "other") if value.is_resolvable else "unknown"
            if not self.words or self.words[-1][1] != kind:
                self.words.append([get_sim_time("ps"), kind])

    async def strobe(self, name):
        signal = getattr(self.dut, STROBES[name])
        while True:
            await signal.value_change
            self.edges[name].append([get_sim_time("ps"), int(signal.value) if signal.value.is_resolvable else -1])


@cocotb.test()
async def train_job(dut):
    settings = job()
    model = Model(settings["parameters"])
    bench = Bench(dut)
    loops = Loops(dut, model)
    await bench.start()
    cocotb.start_soon(loops.comparator())
    cocotb.start_soon(loops.detector())
    cocotb.start_soon(loops.launched())
    for name in STROBES:
        cocotb.start_soon(loops.strobe(name))
    await bench.reset()

    writes = sorted(settings.get("writes", []), key=lambda entry: entry["cycle"])
    restarts = list(settings.get("restarts", []))
    limit = int(settings.get("max_cycles", 2_000_000))
    trace = {name: [] for name in ("cycle", "state", "vcsel_ma") + TRACED}
    last = None
    peak = 0.0
    waiting_restart = False
    left_ready = False
    cycle = 0
    while cycle < limit:
        await FallingEdge(dut.ph0)
        cycle += 1
        bench.check_unknown()
        values = tuple(int(getattr(dut, name).value) for name in TRACED)
        state = bench.state()
        if (values, state) != last:
            last = (values, state)
            codes = dict(zip(TRACED, values))
            current = model.vcsel_ma(codes["mod_code"], codes["mod_trim"], codes["bias_code"],
                                     codes["bias_trim"], codes["en"])
            peak = max(peak, current)
            trace["cycle"].append(cycle)
            trace["state"].append(state)
            trace["vcsel_ma"].append(current)
            for name, value in codes.items():
                trace[name].append(value)

        while writes and writes[0]["cycle"] <= cycle:
            entry = writes.pop(0)
            dut.reg_addr.value = ADDRESS[entry["register"]]
            dut.reg_wdata.value = entry["value"]
            dut.reg_we.value = 1
            await FallingEdge(dut.ph0)
            cycle += 1
            dut.reg_we.value = 0

        if waiting_restart:
            left_ready = left_ready or state != READY
            if left_ready and state == READY:
                waiting_restart = False
        elif state == READY:
            if not restarts:
                break
            entry = restarts.pop(0)
            dut.reg_addr.value = ADDRESS["ctrl"]
            dut.reg_wdata.value = ctrl_value(start_cal=entry == "cal", start_duty=entry == "duty")
            dut.reg_we.value = 1
            await FallingEdge(dut.ph0)
            cycle += 1
            dut.reg_we.value = 0
            waiting_restart = True
            left_ready = False

    await ReadOnly()
    status = bench.status()
    final = {name: int(getattr(dut, name).value) for name in TRACED}
    result = dict(final)
    result.update(status)
    result.update({
        "cycles": cycle,
        "trace": trace,
        "peak_vcsel_ma": peak,
        "unknown_outputs": sorted(bench.unknown),
        "unknown_patterns": loops.unknown_patterns,
        "compares": loops.compares,
        "decisions": loops.decisions,
        "restarts_left": len(restarts) + int(waiting_restart),
        "words": loops.words,
        "strobes": loops.edges,
        "decided": loops.decided,
        "reference_words": int(dut.REFERENCE_WORDS.value),
        "settle_cycles": int(dut.DUTY_SETTLE.value),
        "ph0_ps": PH0_NS * 1000,
    })
    finish(result)


@cocotb.test()
async def words_job(dut):
    settings = job()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for _ in range(4):
        await FallingEdge(dut.ph0)

    latency, found = await marker_latency(bench, settings["marker"])
    await bench.write("ctrl", ctrl_value(settings["source"]))
    words = [await bench.sample_word() for _ in range(settings["count"])]
    finish({"latency_cycles": latency, "marker_found": found, "words": [str(word) for word in words],
            "unknown_outputs": sorted(bench.unknown)})


async def marker_latency(bench, marker, limit=16):
    # cycles of ph0 from the capture of the marker to the edge that launches its low half
    dut = bench.dut
    marker = int(marker)
    await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    dut.word.value = marker
    await RisingEdge(dut.clk_word)
    capture = get_sim_time("ps")
    await FallingEdge(dut.clk_word)
    dut.word.value = 0
    low = marker & (2**64 - 1)
    high = marker >> 64
    launched = None
    for _ in range(limit):
        await FallingEdge(dut.ph0)
        await ReadOnly()
        bench.check_unknown()
        if int(dut.out_word.value) == low:
            launched = get_sim_time("ps") - PH0_NS * 500
            break
    if launched is None:
        return None, False
    await FallingEdge(dut.ph0)
    await ReadOnly()
    upper_follows = int(dut.out_word.value) == high
    cycles = (launched - capture) / (PH0_NS * 1000)
    return (int(cycles) if cycles == int(cycles) else cycles), upper_follows


@cocotb.test()
async def resets_job(dut):
    settings = job()
    generator = random.Random(settings["seed"])
    bench = Bench(dut)
    await bench.start()
    latencies = []
    split = 0
    for _ in range(settings["resets"]):
        await Timer(generator.randint(1, 16000), unit="ps")
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        bench.check_unknown()
        await Timer(generator.randint(500, 20000), unit="ps")
        bench.check_unknown()
        dut.rst_n.value = 1
        for _ in range(generator.randint(3, 12)):
            await FallingEdge(dut.ph0)
            await ReadOnly()
            bench.check_unknown()
        latency, upper_follows = await marker_latency(bench, settings["marker"], settings["limit"])
        latencies.append(latency)
        split += latency is not None and not upper_follows
    finish({"latencies": latencies, "split": split, "unknown_outputs": sorted(bench.unknown)})


@cocotb.test()
async def walking_job(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await RisingEdge(dut.clk_word)
    samples = []

    async def collect():
        while True:
            samples.append(await bench.sample_word())

    cocotb.start_soon(collect())
    for bit in range(128):
        await FallingEdge(dut.clk_word)
        dut.word.value = 1 << bit
    await FallingEdge(dut.clk_word)
    dut.word.value = 0
    for _ in range(8):
        await RisingEdge(dut.clk_word)
    finish({"words": [str(word) for word in samples], "unknown_outputs": sorted(bench.unknown)})


@cocotb.test()
async def registers_job(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for _ in range(4):
        await FallingEdge(dut.ph0)
    failed = []

    async def expect(name, value, check):
        read = await bench.read(name)
        if read != value:
            failed.append(f"{check}: {name} read {read}, expected {value}")

    for name, value in (("ctrl", 0x01), ("mod_code", 47), ("bias_code", 16), ("mod_trim", 16),
                        ("bias_trim", 16), ("duty_code", 32), ("la_trim", LA_MIDDLE), ("duty_offset", DUTY_OFFSET_RESET)):
        await expect(name, value, "reset value")
    if await bench.read("state") != 1:
        failed.append("state after reset is not bias settling")

    await bench.write("ctrl", ctrl_value("prbs31"))
    await expect("ctrl", 0x19, "ctrl read-back")
    await bench.write("ctrl", ctrl_value("hold", enable=0))
    await expect("ctrl", 0x40, "ctrl read-back")
    await bench.write("ctrl", ctrl_value("data"))
    await expect("ctrl", 0x01, "ctrl read-back")
    await bench.write("duty_code", 21)
    await expect("duty_code", 21, "duty_code read-back")
    await bench.write("duty_code", 32)

    # signed, read back with its sign extended
    await bench.write("duty_offset", 0x0D)
    await expect("duty_offset", 0xFD, "duty_offset read-back")
    await bench.write("duty_offset", 0xF7)
    await expect("duty_offset", 7, "duty_offset read-back")
    await expect("duty_code", 32, "duty_code after a duty_offset write")
    await bench.write("duty_offset", DUTY_OFFSET_RESET)

    for name in ("mod_trim", "bias_trim", "la_trim"):
        await bench.write(name, 3)
    await expect("mod_trim", 16, "read-only trim")
    await expect("bias_trim", 16, "read-only trim")
    await expect("la_trim", LA_MIDDLE, "read-only trim")

    await bench.write("mod_code", 63)
    await expect("mod_code", 62, "mod_code clamped by bias 16")
    await bench.write("bias_code", 15)
    await expect("bias_code", 15, "bias_code read-back")
    await bench.write("mod_code", 63)
    await expect("mod_code", 63, "mod_code at the cap")
    if (await bench.read("status")) >> 5 & 1:
        failed.append("sum_clamped set at 11.97 mA")
    await bench.write("bias_code", 31)
    await expect("bias_code", 15, "bias_code clamped")
    if not (await bench.read("status")) >> 5 & 1:
        failed.append("sum_clamped clear after a clamp")
    await bench.write("bias_code", 16)
    await expect("bias_code", 15, "bias_code clamped")
    await bench.write("mod_code", 10)
    await bench.write("bias_code", 31)
    await expect("bias_code", 31, "bias_code read-back")
    await bench.write("mod_code", 63)
    await expect("mod_code", 55, "mod_code clamped")
    if int(dut.mod_code.value) != 47 or int(dut.bias_code.value) != 16:
        failed.append("written codes reached the DACs before calibration ended")
    finish({"failed": failed, "unknown_outputs": sorted(bench.unknown)})
