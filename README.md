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
specification, on the schematic unless a row says model or extracted layout. A short run
proves no low error rate: the lane compares 256 bits at each corner.

The lane bench first measures the DACs' replica tables and the duty tables on transistors
at the corner, trains tx_logic on them in Icarus, runs the model's driver pulse, and then
runs the whole transistor lane with PRBS7 words from the RTL's own generator and the
codes that the logic found. The words enter through 500 Ohm register drivers with 50 ps
edges (slots 0 to 3 launched on the rising edge of ph0, slots 4 to 7 on its falling edge,
120 ps after each edge), the phases through 100 Ohm, and the CML clocks from 50 Ohm
sources, with their falling edges at the centre of the published clock window at every
corner, timed at the sources.

The clock window is where each CML clock's falling edge may lie after a rising ph edge,
common to the four corners. It is timed between the mid-points of the bench sources'
edges, ahead of the phases' 100 Ohm and the clocks' 50 Ohm, and not at the lane's pins:
through its 100 Ohm a phase reaches its pin later than its source, so the same clocks
timed at the pins lie earlier after ph than the window says. The window bench (`python3 -m
suilo.window`) starts from bias_gen's settled operating point, fails a run whose bias nets
drift by more than 1 mV, and times every latch and selector input of the seven 2:1 stages
against the edges that take it. Its runs at both ends of the window hold at least 12.5 ps
of setup and hold for every input whose timing the clocks' placement sets (row
`serialiser_timing`, 2.5 to 39.7 ps beyond that), and every latch output holds against the
edge that stops its reader (row `serialiser_races`, 2.7 to 6.1 ps), with no error and a
serialiser eye of 594 to 636 mV (`signoff sim signoff/suilo.toml window` at four corners,
schematic). The bias nets drift by at most 0.16 mV over a run. The window's ends are set
by b1 and a0's setup at ss_hot and ss_cold, by the inputs' hold at ff_cold and, for the 8
GHz edge's spacing from the 4 GHz edge, by the 66 ps up to which the races were run
(design notes, Clock window).

| clock | falling edge after a rising ph edge (ps) | centre, where the lane runs (ps) |
|---|---|---|
| ck2 | 605 to 697.9 | 651.45 |
| ck4 | 816.55 to 830.55 | 823.55 |
| ck8 | 868.55 to 882.55 | 875.55 |

The 8 GHz edge is given with clkbuf_8g at duty code 32; a trained duty code moves it too.

| lane figure (schematic) | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bit errors in bits compared | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 256 | 0, at least 254 bits |
| eye height over low-frequency Imod | 0.557 | 0.547 | 0.588 | 0.568 | at least 0.5 |
| low-frequency Imod and Ibias (mA) | 7.74, 2.10 | 7.63, 2.09 | 7.79, 2.02 | 7.84, 2.11 | |
| model's eye on the same bits (model) | 0.584 | 0.574 | 0.606 | 0.588 | |
| eye agreement (%) | 4.9 | 4.8 | 3.1 | 3.4 | at most 20 |
| transistor delay (ns) | 5.02 | 5.03 | 5.02 | 5.01 | |
| latency (ns) | 9.02 | 9.03 | 9.02 | 9.01 | at most 24 |
| energy per bit (pJ) | 14.7 | 13.0 | 12.5 | 16.8 | at most 20 at tt |
| least stress margin (V) | 0.078 | 0.126 | 0.071 | 0.024 | at least 0 |
| worst bias or DAC node from its DC solution (%) | 0.21 | 0.46 | 0.32 | 0.18 | at most 0.5, the project's row |
| held-transient step of the operating point (ps) | 5000 | 600 | 5000 | 1000 | |
| trims mod and bias, duty_code, la_trim | 14, 13, 35, 17 | 17, 16, 31, 15 | 20, 16, 31, 19 | 11, 10, 38, 19 | |
| CPU seconds, and per compared bit | 1077, 4.2 | 1220, 4.8 | 1155, 4.5 | 1255, 4.9 | at most 900, the plan's budget |

Every column comes from the clean-clone `.ci/run` of 2026-12-22 on commit 6d672ab
described below, with the clocks at the centre of the window derived on the settled bias
(651.45, 823.55 and 875.55 ps). The lane's block tables, training and model pulse are part of its CPU
time.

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
| Imod error over every code after calibration (%) | 0.49 | 1.30 | 0.88 | 0.78 | at most 5 |
| Ibias error over every code after calibration (%) | 2.50 | 3.58 | 4.18 | 1.45 | at most 5 |
| codes not above the previous one, Imod and Ibias | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| highest VCSEL current over the allowed code pairs (mA) | 11.88 | 11.78 | 11.81 | 11.99 | at most 12.6 |
| least stress margin over every code (V) | 0.12 | 0.18 | 0.18 | 0.06 | at least 0 |
| trims' distance from a rail (codes) | 13 | 14 | 11 | 10 | at least 4 |
| calibration comparator's wrong decisions, and compare settling (us) | 0, 0.54 | 0, 0.83 | 0, 0.64 | 0, 0.24 | 0, at most 2.052, the project's rows |
| highest VCSEL current while the supplies come up in any order, each ramped in 0.5 us, 0.3 us apart (mA) | 10.21 | 9.75 | 9.47 | 10.71 | at most 12.6 |
| least stress margin while the supplies come up in any order (V) | -0.784 | -0.656 | -0.830 | -0.848 | at least 0 |
| highest pad voltage while the supplies come up in any order (V) | 1.883 | 1.760 | 1.701 | 2.014 | |
| DCD at the VCSEL current, worse of 1010 and 0101 (ps) | 8.89 | 8.71 | 3.80 | 9.83 | at most 1.875 |
| 1010 and 0101 at the VCSEL current about its mid-level (ps) | +8.89, +3.09 | +8.71, +0.73 | +3.80, +2.98 | +9.83, +4.69 | |
| 1010 and 0101 at the VCSEL current about its own mean (ps) | +2.45, -1.03 | +0.29, -3.94 | -2.88, -3.50 | +4.57, +1.40 | |
| 1010 and 0101 at the pad about its mid-level (ps) | +6.11, +0.51 | +5.54, -1.80 | -0.27, -1.14 | +7.66, +2.49 | |
| VCSEL current rise and fall, 20 to 80%, 1010 (ps) | 18.0, 45.0 | 20.5, 46.4 | 17.9, 45.3 | 26.2, 40.8 | |
| 1010 and 0101 at the limiting_amp output (ps) | +14.43, +8.99 | +16.34, +9.31 | +13.98, +13.09 | +12.76, +7.55 | |
| la_trim range at the pad (ps) | -12.3, +13.1 | -17.9, +17.4 | -15.0, +15.6 | -9.4, +9.3 | |
| model PRBS7 eye over low-frequency Imod (model) | 0.584 | 0.574 | 0.606 | 0.588 | at least 0.5 |
| model eye at BER 1e-12 (model, stretch) | 0.554 | 0.533 | 0.578 | 0.562 | at least 0.5 |
| model total jitter at 1e-12 (UI, model, stretch) | 0.199 | 0.226 | 0.208 | 0.214 | at most 0.3 |
| mux8_cmos wrong slots at launch delays of 0 and 1.6 ns, stress margin (V) | 0, 0.078 | 0, 0.132 | 0, 0.126 | 0, 0.021 | 0, at least 0 |

The DAC, powerup, duty, model and mux8 figures and the la_trim ranges come from the same
clean-clone run. The powerup rows read every kit device of bias_gen, the clock buffers,
the serialiser, limiting_amp, output_stage, both DACs, cal_comparator and the duty
detector while vanode, vcc and vdd ramp in all six orders, each in 0.5 us and 0.3 us after
the one before, with iref drawn from vcc and enable from reset and then written low. The
current figure holds for these ramps only. With vcc ramped last in 100 ns and iref already
flowing from vdd, a copy of the bench peaks at 11.89 mA at tt, outside CI. A run of the
output path without the clock buffers and serialiser, not repeated here, read more than
12.6 mA for tens of nanoseconds with a vcc ramp of 100 ns or faster after vdd and vanode
(design notes, Power-up).
The specification's cap is on the sum of the set currents, which the logic's clamp keeps.
No collector on the pad comes within 0.13 V of its 2.2 V, but lv MOS of dac_bias and the
lv tail sinks of the CML blocks in the vcc domain do not hold their 1.32 V (design notes,
Power-up). The duty detector slices the pad against a reference held from the pad's own
levels, and the DCD row reads the VCSEL current about the mid-level of its held levels.
The VCSEL current rises in about 18 ps and falls in about 45 ps (20 to 80% of its held
levels), so a width nulled at the pad's mid-level still leaves several ps at the current's
(design notes, Duty correction at the data threshold). In five mismatch samples at tt the
duty bench gave 9.59, 10.24, 7.00, 11.39 and 10.59 ps, the 1010 phase the worse in each,
and every sample trained without duty_fail. The dac bench's five samples gave 0.59 to
2.02% of Imod error and 0.98 to 3.84% of Ibias error. The model assumes 1.875 ps of DCD
and random jitter from .noise of the blocks, with bench clocks free of jitter; the model's
figures are estimates.

The logic bench (cocotb on Icarus, its loops closed around Python models of the replicas,
the comparator and the detector whose parameters come from transistor tables at tt) gives
0 failed checks, 0 unknown outputs after reset and 100 resets at random phases with a
latency spread of 0 cycles. Its detector offsets of -15 and +15 mV both train, and in both
cases of a duty_code rounding error (-1.20 and -0.40 ps left on 1010 at the rounded code)
la_trim lands where the common pulse-width error alone puts it. The bench's tables come
from ``make training-parameters``, transistor runs of the dac and duty benches at tt.

Duty training first makes the detector's reference. tx_duty sends words of 64 ones then 64
zeros through the pattern source for 1024 cycles, then raises duty_sample_one over 64 ones
words and duty_sample_zero over 64 zeros words, and two cycles after the last strobe raises
duty_share, which it holds through the six searches. A word reaches the pad 4.9 ns after
the rising ph0 edge that launches it (the lane's 5.0 ns transistor delay less the trace's
0.1 ns), so its run there lies 4.9 to 8.9 ns after that edge. Each strobe is high from the
falling edge of ph0 6 ns after the launch to the rising edge 8 ns after it, 1.1 ns after
the run starts at the pad and 0.9 ns before it ends. The strobes may therefore leave
tx_logic up to 0.5 ns after their edges and keep 0.4 ns at the end of the run, which the
bench checks for every strobe against the words at the pad, with the strobes' order and
count and share at every decision.

| port of tx_logic | dir | timing |
|---|---|---|
| duty_sample_one | out | high 6 to 8 ns after the rising ph0 edge that launches a ones word |
| duty_sample_zero | out | the same for each zeros word |
| duty_share | out | from two cycles after the last strobe to the end of the last la_trim search |
| la_trim[4:0] | out | limiting_amp offset trim, 16 at the middle |

| search | pattern | chopper | trims |
|---|---|---|---|
| 1, 2 | 1010 | straight, crossed | duty_code |
| 3, 4 | 0101 | straight, crossed | duty_code, then the mean of the four trips |
| 5, 6 | 1010 in slots 0 to 3 and 0101 in slots 4 to 7 of every word | straight, crossed | la_trim, then the mean of its two trips |

Each decision waits 1024 cycles and takes three more. The reference takes 1157 cycles from
start_duty, and a training at most 1157 + 320 x 1027 cycles (1.32 ms). On the tt tables
as written, tx_logic goes from reset to ready in 30952 cycles, with 20 decisions in the
duty loop.

The alternating word puts one block of each phase in every 4 ns, so the detector's
averages, with time constants of a few ns, see their mean, and each rising ph0 edge falls
near the middle of a block at the pad. The clock's part of the width cancels slot for
slot. At the seam from 0101 to 1010 two high bits join, so the 64 bits hold 31 pulses where
1010 holds 32, and the model counts the common part at 31/32. A difference between the
joined pulse's width and a single one is not modelled.

The register map is in the datasheet, `doc/datasheet.rst`.

Every figure not met stands in `signoff/pending` with its reason, and so does every part
not built yet: final_mux's layout, the lane on extracted layout, the OpenROAD flow, the
IBIS-AMI model and the second circuit fault. DCD and the stress margin while the supplies
come up are not met, and the lane's and CI's CPU times are over the plan's budgets.

The `.ci/run` on a clean clone with an empty HOME of 2026-12-22 (commit 6d672ab) exited 0
after 71 minutes of wall time on 8 cores and 403 CPU minutes (401 user, 1.5 system). Every
configuration ended SIGNOFF OPEN: suilo with 32 of 42 spec items passed in 3434 s and both
faults caught (778 s), output_stage and output_stage_core with DRC clean and every failed
item on the list of open items, and the core's layout fault caught. The commits after
6d672ab change only the README, the datasheet, the design notes and the open items' text.
The run of commit 54857e6 took 53 minutes and 333 CPU minutes, against the plan's 200
(design notes, CPU time of CI). The same run on commits e8da057 and 49b42d4, which changed
only the documents and a comment, exited 0 after 55 and 51 minutes and 316 and 297 CPU
minutes (314.7 and 295.9 user, 1.6 and 1.5 system) on 8 cores, every configuration SIGNOFF
OPEN as above; their lane eye and DCD figures read as in the table, and their lane took
825, 936, 897 and 938 and then 746, 844, 799 and 859 CPU seconds at tt, ss_hot, ss_cold and
ff_cold, which shows how much of the CPU figures comes from the machine's load.

output_stage is drawn in Magic by `layout/output_stage.tcl` from the kit's PCells and ESD
cells (4,630 um2). The kit's DRC deck finds no error. LVS matches the block without its two
ESD diodes, which Magic can't extract, and without the schematic's three estimated wire
loads, which signoff refuses as ideal elements (`signoff/output_stage_core.toml`); on the
whole block (`signoff/output_stage.toml`) the wire loads keep LVS open. On the extracted
netlist the block's deck, driven by limiting_amp's schematic, gives an eye of 0.50 to 0.54
of the sink's current and at most 1.28 V across the pad pair over the four corners
(`signoff run` of both configurations, 2026-12-22, extracted layout). The lane still runs
on the schematic, and final_mux is not drawn yet.

![output_stage layout](doc/plots/layout_output_stage.png)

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
| `make powerup`, `make powerup-hot` | the supplies ramped in every order at tt, and once at ff_cold at 85 C with vanode at 3.465 V, outside sign-off |
| `make mux8`, `make window` | the mux8_cmos bench and the serialiser's clock window at the four corners |
| `make blocks` | the deck of every block at tt; it fails on an error or on a missing or failed figure |
| `make crossed` | the block decks at crossings of the specification's ranges, outside CI (`benches/crossed.toml`) |
| `make layout`, `make layout-plot` | output_stage's GDS and its extracted netlist in `build/layout`, and the layout plot |
| `make training-parameters`, `make training-plot` | the logic bench's tables from transistor runs at tt, and the training trace |

The lane's deck is `benches/lane.sp`. The bench writes its stimulus (words, phases, clocks
and codes), corner and probes as includes into the run folder, so the deck can be rerun
there with `ngspice -b`.

The project needs these tools of the machine image: ngspice 45, xschem, Magic, KLayout's Python module, Icarus Verilog 13,
Yosys, make, Python 3 and `signoff`, the sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, `signoff/pending`, which CI prints. The Python packages (numpy,
scipy, scikit-rf, matplotlib, pytest, cocotb) are pinned in `requirements.txt`, which
`make check`, `make lane` and every other bench target install first.

## Layout of the sources

| folder | holds |
|---|---|
| `xschem/` | one leaf schematic for each block, with the reason for each size beside the device, and the symbols of the cells that final_mux places |
| `spice/` | the levels above the leaves: `mux2_cml`, `serialiser` and the lane, `suilo_lane` |
| `rtl/` | tx_logic in SystemVerilog |
| `layout/` | the Magic script of output_stage and the kit PCells that it places |
| `benches/` | the lane's deck and its bias part, the powerup deck, one deck for each block at tt in `blocks/`, bench parts that are not IP (package trace, VCSEL, pad remainder) in `parts/`, and the crossed-corner configuration |
| `suilo/` | the benches (lane, dac, duty, powerup, logic, mux8, window, crossed), their measurements, the bit-level model of the serialiser tree, the training models |
| `suilo/model/` | the statistical model: channel, pulse, eye and jitter, and its bench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the tests, the logic bench's tables in `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet, design review, design notes and plots |

## Blocks

Every block of the data path is transistors in the lane: leaf cells are xschem schematics
netlisted by the Makefile (final_mux among them), and the levels above them are hand-written SPICE. The lane holds
1269 lv MOS and 248 HBTs. The figures in the last column are printed by the block's own
deck at tt on the schematic, or by the bench named.

| block | supply | function | lv MOS | HBT | at tt |
|---|---|---|---|---|---|
| tx_logic | vdd | gearbox with the split launch, pattern source (data, PRBS7, PRBS31, 1010, 0101, hold, and for training the levels and alternating words), registers with the clamp, power-up sequencer, both calibrations, duty loop with the reference's strobes and its offset register | | | 2481 generic cells and 434 flip-flops in Yosys; trained at tt in 30952 cycles |
| mux8_cmos (x8) | vdd | six static latches (slots 0 to 2 open on ph3, 4 to 6 on ph7) and two latch pairs for slots 3 and 7, pass-gate slot tree, true and complement outputs | 106 | 0 | 306 to 351 ps from ph to output, 14 to 21 ps skew, no wrong slot |
| lvl_cmos2cml (x8) | vdd, vcc | lv NMOS pair with npn13G2 cascodes, 0.6 mA | 3 | 2 | 297 mV swing, 43 ps edges |
| cml_latch | vcc | direct-coupled latch, 0.25 mA unit scaled by m | 1 | 6 | 6.8 ps clock to output at m=10 |
| cml_sel | vcc | 2:1 selector, 0.25 mA unit scaled by m | 1 | 6 | |
| mux2_cml (x6) | vcc | three latches and a selector, m=3 at 2 GHz and m=5 at 4 GHz | | | |
| final_mux | vcc | mux2_cml at 8 GHz with m=10 leaves, one leaf schematic that places cml_latch and cml_sel by their symbols | | | 364 mV swing, 16 ps edges, 542 mV eye at 16 Gb/s |
| clkbuf_2g, clkbuf_4g | vcc | CML stage and emitter followers, clock one Vbe below data | 1 | 4 | 303 mV, 27 ps edges, 3.9 mA |
| clkbuf_8g | vdd, vcc | as above, with a 6-bit duty trim centred on the 45% bench clock by 41 fixed units | 36 | 8 | -8.8, +9.3 and +33.3 ps of clock duty at codes 0, 32 and 63 on a 50% clock, 4.9 mA |
| limiting_amp | vdd, vcc | two CML stages, their loads shifted down so that the output pair's tail sits near 0.37 V at ss_cold, 6 mA emitter followers to the output pair, 5-bit offset trim pulling from the first stage's inputs (a half unit as its lowest bit, sign and magnitude above it), eight units always on against four on the other side to centre it on the pad's width | 33 | 8 | 410 and 430 mV swing, 8.3 and 11.8 ps edges (20 to 80%) into the output pair, 19.1 mA from vcc (Gear integration) |
| output_stage | vcc, vanode | pair of two npn13G2v (Nx 4, El 5) a side, as many in the cascode to a 50 Ohm pull-up, ESD to gnd and vanode, a 52 kOhm bleeder from the pad | 0 | 6 | eye 0.50 of the sink's current at the VCSEL through the package parts, 115 fF on the pad (ramp at 1.5 V) |
| dac_mod | vdd | 6-bit lv NMOS DAC, cells on one bias line with their drains steered to the tail or vdd, gain and replica trims, 12-unit replica compared at the tail's voltage | 114 | 0 | 7.85 mA at code 47 and trim 16, within 0.5% after calibration from 0.25 to 0.8 V of tail |
| dac_bias | vdd, vcc | 5-bit DAC, base of 30 units beside the bleeder's one, into a degenerated npn13G2v sink on the pad (two of Nx 4), code cells on one gate line with steered drains, trims, replica of four parallel cells with a clamp on its output | 110 | 16 | 2.02 mA at code 16 and trim 16 beside the bleeder's 29 uA, 21.1 fF on the pad |
| cal_comparator | vdd | clocked latch between a replica's sense node and the filtered tail (dac_mod) or 0.75 vdd (dac_bias), decision held while cal_clk is low | 31 | 0 | trips 0.05 to 0.13 uA either side of balance from its output latch's hysteresis (dac bench), 0.62 ns to a decision |
| duty_detector | vdd, vcc | pad against a reference held from its own levels (hv transmission gates onto two 0.5 pF capacitors at the end of runs of ones and of zeros, shared for the searches, a two-stage hv buffer onto the preamplifier), cascoded HBT preamplifier, followers, HBT input pair, HBT current chopper, followers and rppd dividers, 2 pF averages, clocked comparator | 84 | 18 | 2.16 mV per ps at the pad, reference 0.47 mV below the pad's mid-level after sharing, 3.04 mA (block deck at tt) |
| bias_gen | vdd | DAC and calibration references copied from a 20/5 um diode that takes iref alone, tail bias from a copy | 11 | 0 | 100.2 uA to each DAC |

The pad's 150 fF counts the output stage's ESD diodes, collectors and bleeder, the bias
sink's collectors and the duty detector's input. On the schematics they put 149.0 fF on it
at 1 GHz and tt (the deck of `tests/test_pad.py`), and `benches/parts/pad.spice` adds the
remaining 1 fF with the kit's cparasitic. The same deck, run outside CI with
output_stage's extracted netlist (`make layout`) in place of its schematic, reads 171.7
fF: the drawn output stage alone takes the IP above the 150 fF of pad and ESD capacitance,
by about 22 fF at tt.

Known limits, each in `signoff/pending` or `doc/design_notes.rst`: DCD at the VCSEL
current about the mid-level of its held levels is 3.8 to 9.8 ps, since the VCSEL current
rises in about 18 ps and falls in about 45 ps, so a width nulled at the pad's mid-level
leaves several ps at the current's, and the final runs leave 4 to 7 ps between the two
phases at the pad where the tables predict none; la_trim's step near the null is about
1 ps; the dac_bias sink's ratio to its own reference lies outside the calibration loop
(about 1.2% one sigma); lv MOS of dac_bias's replica path and mirrors on vcc and the lv
tail sinks of limiting_amp, the clock buffers and the duty detector leave their 1.32 V
while a supply is down or the reference loops start, and the detector's npn13G2 input pair
its 1.6 V with vanode down (powerup bench); the lane's operating point needs held
transients of 400 ps steps at ss_hot and 1 ns at ff_cold, where longer steps fail at the
first point on an HBT's self-heating; the 2 GHz stage's inputs spread over 355 to 357 ps
across corners, more than its half period; the CML tails run about 10% above their 50 uA
unit, so latch swings are 0.33 to 0.36 V.
