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
| eye height over low-frequency Imod | 0.537 | 0.524 | 0.542 | 0.556 | at least 0.5 |
| low-frequency Imod and Ibias (mA) | 7.75, 2.14 | 7.61, 2.16 | 7.76, 2.10 | 7.77, 2.16 | |
| model's eye on the same bits (model) | 0.555 | 0.534 | 0.549 | 0.568 | |
| eye agreement (%) | 3.2 | 1.9 | 1.4 | 2.1 | at most 20 |
| transistor delay (ns) | 4.97 | 4.98 | 4.98 | 4.96 | |
| latency (ns) | 8.97 | 8.98 | 8.98 | 8.96 | at most 24 |
| energy per bit (pJ) | 13.0 | 11.6 | 11.2 | 14.7 | at most 20 at tt |
| least stress margin (V) | 0.078 | 0.132 | 0.126 | 0.025 | at least 0 |
| worst bias or DAC node from its DC solution (%) | 0.24 | 0.39 | 0.29 | 0.21 | at most 0.5, the project's row |
| held-transient step of the operating point (ps) | 5000 | 600 | 5000 | 300 | |
| trims mod and bias, duty_code, la_trim | 14, 13, 30, 8 | 17, 16, 26, 8 | 20, 16, 27, 8 | 10, 11, 33, 8 | |
| CPU seconds, and per compared bit | 608, 2.4 | 666, 2.6 | 657, 2.6 | 1064, 4.2 | at most 900, the plan's budget |

Every column comes from the clean-clone `.ci/run` of 2026-12-20 described below. At ff_cold
the lane's held transient fails with 5 ns, 1 ns, 600 ps and 400 ps steps and settles with
300 ps, and the duty tables' runs of the flipped pattern reach their operating point through
a held transient after Newton, gmin and source stepping fail slowly, so that corner takes
1064 CPU seconds against the 900 that the plan allows.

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
| Ibias error over every code after calibration (%) | 1.60 | 2.74 | 2.74 | 1.66 | at most 5 |
| codes not above the previous one, Imod and Ibias | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| highest VCSEL current over the allowed code pairs (mA) | 11.93 | 11.81 | 11.86 | 11.94 | at most 12.6 |
| least stress margin over every code (V) | 0.12 | 0.18 | 0.18 | 0.039 | at least 0 |
| trims' distance from a rail (codes) | 13 | 14 | 11 | 10 | at least 4 |
| DCD at the VCSEL current, worse of 1010 and 0101 (ps) | @@DCD | at most 1.875 |
| 1010 and 0101 at the VCSEL current about its own mean (ps) | @@MEAN | |
| DCD at the limiting_amp output, worse of 1010 and 0101 (ps) | @@LA | |
| la_trim range (ps) | -12.1, +10.4 | -16.8, +14.6 | -15.2, +13.1 | -8.8, +7.7 | |
| model PRBS7 eye over low-frequency Imod (model) | 0.555 | 0.534 | 0.549 | 0.568 | at least 0.5 |
| model eye at BER 1e-12 (model, stretch) | 0.522 | 0.495 | 0.510 | 0.538 | at least 0.5 |
| model total jitter at 1e-12 (UI, model, stretch) | 0.247 | 0.268 | 0.298 | 0.238 | at most 0.3 |
| mux8_cmos wrong slots at launch delays of 0 and 1.6 ns, stress margin (V) | 0, 0.078 | 0, 0.132 | 0, 0.126 | 0, 0.021 | 0, at least 0 |

The DAC, duty, model and mux8 figures and the la_trim ranges come from the same clean-
clone run. The duty detector senses the pad and compares it with the pad's own mean, so
the loop nulls the even/odd and the pulse-width errors there, and the VCSEL current about
its own mean follows the pad within 1.2 ps on both phases. The DCD row reads the VCSEL
current about the mid-level of its held levels, which lies 0.19 to 0.35 mA below the 1010
current's mean because the switch current overshoots at turn-on, so DCD there is not met
(design notes, Duty correction, attempt 5). @@MISMATCH The model assumes 1.875 ps of DCD and random jitter from .noise of the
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
datasheet and two of the four faults. The lane's CPU time at ff_cold is over the plan's
budget.

The `.ci/run` on a clean clone with an empty HOME took 30 minutes of wall time on 8 cores
(1660 s in the spec check) and ended SIGNOFF OPEN, with 28 of 37 spec items and both faults
passed. The lane's CPU time per corner is in its table; 166 to 178 s of it go to the block
tables at tt, ss_hot and ss_cold (342 s at ff_cold) and 40 to 58 s to the model's pulse run.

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
| limiting_amp | vdd, vcc | two CML stages, emitter followers to the output pair, 4-bit sign and magnitude offset trim pulling from the first stage's inputs, four units always on to centre it on the pad's pulse width | 28 | 8 | 442 mV swing, 7.0 ps delay, 13.0 mA from vcc (Gear integration) |
| output_stage | vcc, vanode | npn13G2 Nx=4 pair, npn13G2v cascode to a 50 Ohm pull-up, ESD to gnd and vanode | 0 | 3 | eye 0.90 of Imod at the VCSEL, 53 fF on the pad |
| dac_mod | vdd | 6-bit lv NMOS DAC, cells on one bias line with their drains steered to the tail or vdd, gain and replica trims, 12-unit replica compared at the tail's voltage | 114 | 0 | 7.85 mA at code 47 and trim 16, within 0.5% after calibration from 0.25 to 0.8 V of tail |
| dac_bias | vdd, vcc | 5-bit DAC into one degenerated npn13G2v sink on the pad, code cells on one gate line with steered drains, trims, replica of four parallel cells with a clamp on its output | 110 | 15 | 2.08 mA at code 16 and trim 16, 19.3 fF on the pad |
| cal_comparator | vdd | clocked latch between a replica's sense node and the filtered tail (dac_mod) or 0.75 vdd (dac_bias), decision held while cal_clk is low | 31 | 0 | trips 0.05 to 0.13 uA either side of balance from its output latch's hysteresis (dac bench), 0.62 ns to a decision |
| duty_detector | vdd, vcc | pad against its own mean (2.1 kOhm into 2 pF) in a cascoded HBT preamplifier, followers, HBT input pair, HBT current chopper, followers and rppd dividers, 2 pF averages, clocked comparator | 37 | 18 | 1.69 mV per ps at the pad, 2.86 mA |
| bias_gen | vdd | DAC and calibration references copied from a 20/5 um diode that takes iref alone, tail bias from a copy | 11 | 0 | 100.2 uA to each DAC |

The pad's 150 fF counts the output stage's ESD diodes and collector, the bias sink's
collector and the duty detector's input (92 fF in all at 1 GHz, from `tests/test_pad.py`);
the bench adds the remaining 58 fF with the kit's cparasitic.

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
