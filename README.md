# Suilo

Suilo is one 16 Gb/s NRZ transmitter lane in IHP SG13G2 that drives the cathode of a VCSEL
for detector readout links, where the latency from a data word to light must be short and
the same after every reset. The data path has a fixed depth and no FIFO. 1.2 V CMOS
serialises the 64-bit words of the logic into eight 2 Gb/s streams, a tree of npn13G2 CML
latches and selectors at 2.5 V takes them to 16 Gb/s on bench clocks of 2, 4 and 8 GHz,
and a two-stage limiting amplifier drives an open-collector output stage whose modulation
and bias currents come from two current DACs. The VCSEL sits at the end of a 50 Ohm
package trace with its anode on the module's 3.3 V rail.

```
word[63:0] 250 MHz ─> 8 x mux8_cmos ─> 8 x lvl_cmos2cml ─> 4 x mux2_cml (2 GHz) ─> 2 x mux2_cml (4 GHz)
   ─> final_mux (8 GHz) ─> limiting_amp ─> output_stage ─> pad ─> trace (4 dB at 8 GHz) ─> VCSEL
clkbuf_2g, clkbuf_4g, clkbuf_8g (duty trim) <─ bench clocks      dac_mod, dac_bias, bias_gen <─ iref
```

## Results

The lane bench runs the whole transistor lane in ngspice: 64-bit PRBS7 words enter
through 500 Ohm register drivers with 50 ps edges, the phases through 100 Ohm and the CML
clocks from 50 Ohm sources, with one set of clock phases at every corner. After one word of
start-up, 256 bits are compared at the VCSEL current. The figures below are from the
schematic (no block is drawn yet), printed by `signoff run signoff/suilo.toml` at each
corner of the specification; a short run proves no low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 |
| bits compared | 256 | 256 | 256 | 256 | at least 254 |
| eye height over low-frequency Imod | 0.573 | 0.557 | 0.570 | 0.584 | at least 0.5 |
| low-frequency Imod (mA) | 8.28 | 7.31 | 6.52 | 9.28 | |
| latency (ns) | 12.98 | 12.99 | 12.98 | 12.97 | at most 24 |
| energy per bit (pJ) | 12.7 | 11.2 | 10.5 | 14.6 | at most 20 at tt |
| least stress margin (V) | 0.078 | 0.132 | 0.126 | 0.019 | at least 0 |

Latency counts the two ph0 cycles of the logic from the word-capture edge to its 64-bit
register (8 ns, the logic's planned depth, not yet simulated) plus the transistor delay
from the register edge to the mid-level crossing of bit 0 in the VCSEL current. Energy
counts vdd, vcc and vanode, clock buffers and VCSEL current included, but not the logic.
The stress margin is the least margin of any lv MOS (1.32 V on every terminal pair) or HBT
(Vce 1.6 V for npn13G2, 2.2 V for npn13G2v) in the lane over the run.

On a fresh clone with an empty HOME, `.ci/run` took 26.4 minutes of wall time on 8 cores,
of which `signoff run` spent 1579 s in its spec check, with the four lane corners running
side by side.
Every other row of the specification is open and listed with its reason in
`signoff/pending`: the DAC, duty, model, powerup, logic, flow and IBIS-AMI benches are
not built yet.

![eye at tt](doc/plots/eye_tt.png)

The package trace's loss is plotted in `doc/plots/channel_loss.png` (4.0 dB at 8 GHz).

## Use

Two commands serve a fresh machine with the kit at `$PDK_ROOT` (default `/opt/pdk`):

| command | does |
|---|---|
| `make lane` | netlists from the xschem sources, the transistor lane at tt through `signoff sim`, its figures, and the eye plot `doc/plots/eye_tt.png` |
| `make check` | netlists, the tests (`python3 -m pytest -q tests`), then `signoff run` on every configuration in `signoff/`, and the list of open items |

`make blocks` runs the deck of every block at tt and prints its figures.

The project needs these tools of the machine image: ngspice 45, xschem, make, Python 3 and
`signoff`, the sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. The Python packages (numpy, scipy, scikit-rf,
matplotlib, pytest) are installed by `.ci/run`.

## Layout of the sources

| folder | holds |
|---|---|
| `xschem/` | one leaf schematic for each block, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `mux2_cml`, `final_mux`, `serialiser` and the lane, `suilo_lane` |
| `benches/blocks/` | one deck for each block at tt |
| `benches/parts/` | bench parts that are not IP: package trace, VCSEL and pad remainder |
| `suilo/` | the lane bench, its measurements, the channel fit and the bit-level model of the serialiser tree |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes and plots |

## Blocks

Every block of the data path is transistors in the lane: leaf cells are xschem schematics
netlisted by the Makefile, and the levels above them are hand-written SPICE. The lane holds
1410 lv MOS and 218 HBTs. The figures in the last column are printed by the block's own
deck at tt (`make blocks`), on the schematic.

| block | supply | function | lv MOS | HBT | block deck at tt |
|---|---|---|---|---|---|
| mux8_cmos (x8) | vdd | two static retiming banks (slots 0 to 3 on ph4, 4 to 7 on ph0), pass-gate slot tree, true and complement outputs | 138 | 0 | 318 to 329 ps from ph to output, 14 to 20 ps skew, no wrong slot |
| lvl_cmos2cml (x8) | vdd, vcc | lv NMOS pair with npn13G2 cascodes, 0.6 mA | 3 | 2 | 297 mV swing, 43 ps edges |
| cml_latch | vcc | direct-coupled latch, 0.25 mA unit scaled by m | 1 | 6 | 6.8 ps clock to output at m=10 |
| cml_sel | vcc | 2:1 selector, 0.25 mA unit scaled by m | 1 | 6 | |
| mux2_cml (x6) | vcc | three latches and a selector, m=3 at 2 GHz and m=5 at 4 GHz | | | |
| final_mux | vcc | mux2_cml at 8 GHz with m=10 leaves | | | 364 mV swing, 16 ps edges, 542 mV eye at 16 Gb/s |
| clkbuf_2g, clkbuf_4g | vcc | CML stage and emitter followers, clock one Vbe below data | 1 | 4 | 303 mV, 27 ps edges, 3.9 mA |
| clkbuf_8g | vdd, vcc | as above with a 6-bit duty trim ahead of the limiting stage | 36 | 8 | -21.5 to +16.5 ps of duty over the code, 4.8 mA |
| limiting_amp | vcc | two CML stages, emitter followers to the output pair | 2 | 6 | 442 mV swing, 7 ps edges, 12.9 mA |
| output_stage | vcc, vanode | npn13G2 Nx=4 pair, npn13G2v cascode to a 50 Ohm pull-up, ESD to gnd and vanode | 0 | 3 | eye 0.90 of Imod at the VCSEL, 53 fF on the pad |
| dac_mod | vdd | 6-bit lv NMOS DAC, gain trim and replica trim, replica | 100 | 0 | 7.99 mA at code 47 with the drain at 0.4 V |
| dac_bias | vdd, vcc | 5-bit DAC into one degenerated npn13G2v sink on the pad, trims and replica | 109 | 9 | 2.03 mA at code 16, 18.6 fF on the pad |
| bias_gen | vdd | tail bias from iref, 100 uA to each DAC | 5 | 0 | 50 uA a tail finger, 100.1 uA to each DAC |

The pad's 150 fF counts the output stage's ESD diodes and collector and the bias sink's
collector (72 fF in all, from `tests/test_pad.py`); the bench adds the remaining 78 fF with
the kit's cparasitic.

Known limits of this first cut: dac_mod moves by -4.5% and +9.4% as its drain moves from
0.4 V to 0.25 V and 0.8 V, which calibration must absorb; the CML tails run about 10%
above their 50 uA unit, so latch swings are 0.33 to 0.36 V; the pad-side switch is an
npn13G2, whose Vce at power-up with vcc down is not yet checked by the powerup bench.
