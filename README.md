# Suilo

Suilo is one 16 Gb/s NRZ transmitter lane in IHP SG13G2 that drives the cathode of a VCSEL
for detector readout links, where the latency from a data word to light must be short and
the same after every reset. The data path has a fixed depth and no FIFO. The logic,
tx_logic, halves each 128-bit word into two 64-bit words and launches them into 1.2 V CMOS
muxes that give eight 2 Gb/s streams. A tree of npn13G2 CML latches and selectors at 2.5 V
takes them to 16 Gb/s on bench clocks of 2, 4 and 8 GHz, and a two-stage limiting
amplifier drives an open-collector output stage whose modulation and bias currents come
from two current DACs. The VCSEL sits at the end of a 50 Ohm package trace with its anode
on the module's 3.3 V rail. After reset the logic calibrates both DACs against the bench
reference current and trains the 8 GHz clock's duty and the amplifier's offset, so the
lane trains itself.

```
word[127:0] 125 MHz ─> tx_logic ─> 64 bits, 250 MHz ─> 8 x mux8_cmos ─> 8 x lvl_cmos2cml ─> 4 x mux2_cml (2 GHz)
   ─> 2 x mux2_cml (4 GHz) ─> final_mux (8 GHz) ─> limiting_amp (offset trim) ─> output_stage ─> pad
   ─> trace (4 dB at 8 GHz) ─> VCSEL
clkbuf_2g, clkbuf_4g, clkbuf_8g (duty trim) <─ bench clocks
bias_gen <─ iref      dac_mod, dac_bias, cal_comparator, duty_detector <─> tx_logic
```

## Results

The figures below come from the runs named under each table, at the corners of the
specification, on the schematic unless a row says model. No block is drawn yet, so no
figure comes from an extracted layout. A short run proves no low error rate: the lane
compares 256 bits at each corner.

The lane bench first measures the DACs' replica tables and the duty tables on transistors
at the corner, trains tx_logic on them in Icarus, runs the model's driver pulse, and then
runs the whole transistor lane with PRBS7 words from the RTL's own generator and the
codes that the logic found. The words enter through 500 Ohm register drivers with 50 ps
edges (slots 0 to 3 launched on the rising edge of ph0, slots 4 to 7 on its falling edge,
120 ps after each edge), the phases through 100 Ohm, and the CML clocks from 50 Ohm
sources, with one set of clock phases at every corner.

| lane figure (schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bit errors in bits compared | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 256 | 0, at least 254 bits |
| eye height over low-frequency Imod | 0.550 | 0.528 | 0.554 | 0.552 | at least 0.5 |
| low-frequency Imod and Ibias (mA) | 7.53, 2.29 | 7.42, 2.31 | 7.57, 2.24 | 7.52, 2.31 | |
| model's eye on the same bits (model) | 0.573 | 0.558 | 0.573 | 0.578 | |
| eye agreement (%) | 4.0 | 5.7 | 3.4 | 4.8 | at most 20 |
| transistor delay (ns) | 4.97 | 4.98 | 4.98 | 4.96 | |
| latency (ns) | 8.97 | 8.98 | 8.98 | 8.96 | at most 24 |
| energy per bit (pJ) | 13.6 | 12.1 | 11.7 | 15.3 | at most 20 at tt |
| least stress margin (V) | 0.078 | 0.132 | 0.126 | 0.025 | at least 0 |
| worst bias or DAC node from its DC solution (%) | 0.15 | 0.39 | 0.29 | 0.16 | at most 0.5, the project's row |
| held-transient step of the operating point (ps) | 5000 | 600 | 5000 | 300 | |
| trims mod and bias, duty_code, la_trim | 14, 13, 35, 8 | 17, 16, 31, 8 | 20, 16, 31, 7 | 10, 11, 39, 9 | |
| CPU seconds, and per compared bit | 1047, 4.1 | 1201, 4.7 | 1176, 4.6 | 1486, 5.8 | at most 900, the plan's budget |

Every column comes from the clean-clone `.ci/run` of 2026-12-21 described below. The lane
holds the duty detector on the pad since that run, and its CPU time grew at every corner,
with 266 to 342 s of it in the DAC and duty tables and 102 to 112 s in the model's pulse
run. At ff_cold the lane's held transient settles only with 300 ps steps.

Latency is the logic's cycle count from the word-capture edge to the launching edge of
ph0, taken from the RTL run (1 cycle, 4 ns), plus the transistor delay from that edge to
the mid-level crossing of bit 0 in the VCSEL current. Energy counts vdd, vcc and vanode,
clock buffers and VCSEL current included, but not the logic. The stress margin is the
least margin of any lv MOS (1.32 V on every terminal pair) or HBT (Vce 1.6 V for npn13G2,
2.2 V for npn13G2v) in the lane over the run. The settling figure is the worst deviation of
a DAC or bias node from the DC solution of the bias part alone, over the nanosecond before
the first compared bit.

| other figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| Imod error over every code after calibration (%) | 0.39 | 1.27 | 1.12 | 0.48 | at most 5 |
| Ibias error over every code after calibration (%) | 1.60 | 2.73 | 2.74 | 1.66 | at most 5 |
| codes not above the previous one, Imod and Ibias | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| highest VCSEL current over the allowed code pairs (mA) | 11.93 | 11.81 | 11.86 | 11.94 | at most 12.6 |
| least stress margin over every code (V) | 0.12 | 0.18 | 0.18 | 0.039 | at least 0 |
| trims' distance from a rail (codes) | 13 | 14 | 11 | 10 | at least 4 |
| calibration comparator's wrong decisions, and compare settling (us) | 0, 0.57 | 0, 0.33 | 0, 0.67 | 0, 0.35 | 0, at most 2.052, the project's rows |
| DCD at the VCSEL current, worse of 1010 and 0101 (ps) | 6.18 | 8.95 | 5.11 | 5.76 | at most 1.875 |
| 1010 and 0101 at the VCSEL current (ps) | +5.75, +6.18 | +8.95, +8.59 | +5.11, +3.71 | +5.76, +5.58 | |
| 1010 and 0101 at the VCSEL current about its own mean (ps) | +2.14, +2.26 | +3.09, +2.82 | +1.02, +0.54 | +2.56, +2.37 | |
| DCD at the limiting_amp output, worse of 1010 and 0101 (ps) | 8.07 | 11.24 | 8.35 | 7.07 | |
| la_trim range at the pad (ps) | -9.9, +9.1 | -13.4, +12.2 | -12.1, +11.5 | -7.4, +6.9 | |
| model PRBS7 eye over low-frequency Imod (model) | 0.573 | 0.558 | 0.573 | 0.578 | at least 0.5 |
| model eye at BER 1e-12 (model, stretch) | 0.494 | 0.473 | 0.509 | 0.504 | at least 0.5 |
| model total jitter at 1e-12 (UI, model, stretch) | 0.252 | 0.274 | 0.222 | 0.247 | at most 0.3 |
| mux8_cmos wrong slots at launch delays of 0 and 1.6 ns, stress margin (V) | 0, 0.078 | 0, 0.132 | 0, 0.126 | 0, 0.021 | 0, at least 0 |

The DAC, duty, model and mux8 figures and the la_trim ranges come from the same clean-
clone run. The duty detector senses the pad and compares it with the pad's own mean, so
the loop nulls the even/odd and the pulse-width errors there, and the VCSEL current about
its own mean follows the pad within 1.2 ps on both phases. The DCD row reads the VCSEL
current about the mid-level of its held levels, which lies 0.19 to 0.35 mA below the 1010
current's mean because the switch current overshoots at turn-on, so DCD there is not met
(design notes, Duty correction, attempt 5). In five mismatch samples at tt the duty bench
gave 6.43 to 9.84 ps of DCD at the VCSEL current, and the dac bench 0.39 to 2.03% of Imod
error and 1.67 to 3.59% of Ibias error in samples 1 to 4. Its fifth sample stopped in the
comparator's trip search in that run, and on the mended search (`signoff sim`) it gave
1.49 and 2.06%. The model assumes 1.875 ps of DCD and random jitter from .noise of the
blocks, with bench clocks free of jitter; the model's figures are estimates.

The logic bench (cocotb on Icarus, its loops closed around Python models of the replicas,
the comparator and the detector whose parameters come from transistor tables at tt) gives
0 failed checks, 0 unknown outputs after reset and 100 resets at random phases with a
latency spread of 0 cycles. Its detector offsets of -15 and +15 mV both train.

| register | addr | bits | reset | meaning |
|---|---|---|---|---|
| ctrl | 0 | 7:0 | 0x01 | enable, start_cal, start_duty, prbs31, source (data, PRBS, 1010, hold) |
| mod_code | 1 | 5:0 | 47 | Imod = 2 + code x 8/63 mA |
| bias_code | 2 | 4:0 | 16 | Ibias = 1 + code x 2/31 mA |
| mod_trim, bias_trim | 3, 4 | 4:0 | 16 | gain trims, read-only |
| duty_code | 5 | 5:0 | 32 | clkbuf_8g duty trim |
| status | 6 | 7:0 | | ready, cal_done, cal_fail, duty_done, duty_fail, sum_clamped |
| state | 7 | 3:0 | | power-up sequencer state |
| la_trim | 8 | 3:0 | 8 | limiting_amp offset trim, read-only |
| duty_offset | 9 | 3:0 | 0 | signed duty_code steps taken off the duty loop's result after the la_trim search, read back sign-extended; for duty margin scans, 0 leaves the trained code |

Every figure not met stands in `signoff/pending` with its reason, and so does every part
not built yet: the powerup bench, the layouts, the OpenROAD flow, the IBIS-AMI model, the
datasheet and two of the four faults. DCD is not met, and the lane's CPU time is over the
plan's budget at every corner.

The `.ci/run` on a clean clone with an empty HOME of 2026-12-21 took 57 minutes of wall time
on 8 cores (3169 s in the spec check) and 381 CPU minutes (user and system). It ended
SIGNOFF FAIL, with 26 of 39 spec items and both faults passed: every failed item was on
the list of open items but imod_error_mismatch and ibias_error_mismatch, whose fifth dac
sample stopped in the comparator's trip search. The search was mended after that run
(design notes, Trip search in the fifth mismatch sample), and the dac bench with its five
samples was run again with `signoff sim` on the mended code; the whole `.ci/run` was not.

![eye at tt](doc/plots/eye_tt.png)

The package trace's loss is plotted in `doc/plots/channel_loss.png` (4.0 dB at 8 GHz), the
model's bathtub at tt in `doc/plots/bathtub_tt.png`, and one power-up training at tt in
`doc/plots/training_trace.png`.

## Use

These commands serve a fresh machine with the kit at `$PDK_ROOT` (default `/opt/pdk`):

| command | does |
|---|---|
| `make check` | netlists, the tests (`python3 -m pytest -q tests`), then `signoff run` on every configuration in `signoff/`, and the list of open items |
| `make lane` | the transistor lane at tt through `signoff sim`; the eye plot is drawn in `build/lane` and copied to `doc/plots/eye_tt.png` only from a passing run |
| `make dac`, `make duty`, `make model`, `make logic` | one bench at tt |
| `make mux8`, `make window` | the mux8_cmos bench and the serialiser's clock window at the four corners |
| `make blocks` | the deck of every block at tt; it fails on an error or on a missing or failed figure |
| `make crossed` | the block decks at crossings of the specification's ranges, outside CI (`benches/crossed.toml`) |
| `make training-parameters`, `make training-plot` | the logic bench's tables from transistor runs at tt, and the training trace |

The lane's deck is `benches/lane.sp`. The bench writes its stimulus (words, phases, clocks
and codes), corner and probes as includes into the run folder, so the deck can be rerun
there with `ngspice -b`.

The project needs these tools of the machine image: ngspice 45, xschem, Icarus Verilog 13,
Yosys, make, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, `signoff/pending`, which CI prints. The Python packages (numpy,
scipy, scikit-rf, matplotlib, pytest, cocotb) are installed by `.ci/run`.

## Layout of the sources

| folder | holds |
|---|---|
| `xschem/` | one leaf schematic for each block, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `mux2_cml`, `final_mux`, `serialiser` and the lane, `suilo_lane` |
| `rtl/` | tx_logic in SystemVerilog |
| `benches/` | the lane's deck and its bias part, one deck for each block at tt in `blocks/`, bench parts that are not IP (package trace, VCSEL, pad remainder) in `parts/`, and the crossed-corner configuration |
| `suilo/` | the benches (lane, dac, duty, logic, mux8, window, crossed), their measurements, the bit-level model of the serialiser tree, the training models |
| `suilo/model/` | the statistical model: channel, pulse, eye and jitter, and its bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the tests, the logic bench's tables in `cases/` and the planted faults in `faults/` |
| `doc/` | design review, design notes and plots |

## Blocks

Every block of the data path is transistors in the lane: leaf cells are xschem schematics
netlisted by the Makefile, and the levels above them are hand-written SPICE. The lane holds
1269 lv MOS and 244 HBTs. The figures in the last column are printed by the block's own
deck at tt on the schematic, or by the bench named.

| block | supply | function | lv MOS | HBT | at tt |
|---|---|---|---|---|---|
| tx_logic | vdd | gearbox with the split launch, pattern source (data, PRBS7, PRBS31, 1010, 0101, hold), registers with the clamp, power-up sequencer, both calibrations, duty loop with its offset register | | | 2316 generic cells and 421 flip-flops in Yosys; trained at tt in 27742 cycles |
| mux8_cmos (x8) | vdd | six static latches (slots 0 to 2 open on ph3, 4 to 6 on ph7) and two latch pairs for slots 3 and 7, pass-gate slot tree, true and complement outputs | 106 | 0 | 306 to 351 ps from ph to output, 14 to 21 ps skew, no wrong slot |
| lvl_cmos2cml (x8) | vdd, vcc | lv NMOS pair with npn13G2 cascodes, 0.6 mA | 3 | 2 | 297 mV swing, 43 ps edges |
| cml_latch | vcc | direct-coupled latch, 0.25 mA unit scaled by m | 1 | 6 | 6.8 ps clock to output at m=10 |
| cml_sel | vcc | 2:1 selector, 0.25 mA unit scaled by m | 1 | 6 | |
| mux2_cml (x6) | vcc | three latches and a selector, m=3 at 2 GHz and m=5 at 4 GHz | | | |
| final_mux | vcc | mux2_cml at 8 GHz with m=10 leaves | | | 364 mV swing, 16 ps edges, 542 mV eye at 16 Gb/s |
| clkbuf_2g, clkbuf_4g | vcc | CML stage and emitter followers, clock one Vbe below data | 1 | 4 | 303 mV, 27 ps edges, 3.9 mA |
| clkbuf_8g | vdd, vcc | as above, with a 6-bit duty trim centred on the 45% bench clock by 41 fixed units | 36 | 8 | -8.8, +9.3 and +33.3 ps of clock duty at codes 0, 32 and 63 on a 50% clock, 4.9 mA |
| limiting_amp | vdd, vcc | two CML stages, their loads shifted down so that the output pair's tail sits at 0.41 V at ss_cold, 6 mA emitter followers to the output pair, 4-bit sign and magnitude offset trim pulling from the first stage's inputs, eight units always on to centre it on the pad's pulse width | 28 | 8 | 410 and 430 mV swing, 8.3 and 11.8 ps edges (20 to 80%) into the output pair, 19.1 mA from vcc (Gear integration) |
| output_stage | vcc, vanode | pair of two npn13G2v (Nx 4, El 5) a side, as many in the cascode to a 50 Ohm pull-up, ESD to gnd and vanode, a 52 kOhm bleeder from the pad | 0 | 6 | eye 0.50 of the sink's current at the VCSEL through the package parts, 115 fF on the pad (ramp at 1.5 V) |
| dac_mod | vdd | 6-bit lv NMOS DAC, cells on one bias line with their drains steered to the tail or vdd, gain and replica trims, 12-unit replica compared at the tail's voltage | 114 | 0 | 7.85 mA at code 47 and trim 16, within 0.5% after calibration from 0.25 to 0.8 V of tail |
| dac_bias | vdd, vcc | 5-bit DAC, base of 30 units beside the bleeder's one, into a degenerated npn13G2v sink on the pad (two of Nx 4), code cells on one gate line with steered drains, trims, replica of four parallel cells with a clamp on its output | 110 | 16 | 2.02 mA at code 16 and trim 16 beside the bleeder's 29 uA, 21.1 fF on the pad |
| cal_comparator | vdd | clocked latch between a replica's sense node and the filtered tail (dac_mod) or 0.75 vdd (dac_bias), decision held while cal_clk is low | 31 | 0 | trips 0.05 to 0.13 uA either side of balance from its output latch's hysteresis (dac bench), 0.62 ns to a decision |
| duty_detector | vdd, vcc | pad against its own mean (2.1 kOhm into 2 pF) in a cascoded HBT preamplifier, followers, HBT input pair, HBT current chopper, followers and rppd dividers, 2 pF averages, clocked comparator | 37 | 18 | 1.69 mV per ps at the pad, 2.86 mA |
| bias_gen | vdd | DAC and calibration references copied from a 20/5 um diode that takes iref alone, tail bias from a copy | 11 | 0 | 100.2 uA to each DAC |

The pad's 150 fF counts the output stage's ESD diodes, collectors and bleeder, the bias
sink's collectors and the duty detector's input (147.2 fF in all at 1 GHz, from
`tests/test_pad.py`); the bench adds the remaining 3 fF with the kit's cparasitic.

Known limits, each in `signoff/pending` or `doc/design_notes.rst`: DCD at the VCSEL
current about the mid-level of its held levels is 5.1 to 9.0 ps, since the 1010 current's
mean, about which the detector nulls the width, sits above that level from the switch
current's turn-on overshoot; the duty sweeps' stand-ins for the DACs read the pad's width
about 1.5 ps narrower than the final run with the DACs at tt, so the loop leaves 0.7 to
3.9 ps at the pad; la_trim's step near the null is about 1.2 ps; the dac_bias
sink's ratio to its own reference lies outside the calibration loop (about 1.2% one
sigma); the lane's operating point needs held transients of 600 ps steps at ss_hot and
300 ps at ff_cold, where longer steps fail at the first point on an HBT's self-heating;
the 2 GHz stage's inputs spread over 355 ps across corners, more than its half period; the
lane's 4 and 8 GHz clock edges lie outside the window that the window bench publishes; the
CML tails run about 10% above their 50 uA unit, so latch swings are 0.33 to 0.36 V; the
pad-side switch is still an npn13G2, whose Vce at power-up with vcc down is not yet checked
by the powerup bench.
