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

RESULTS_TABLE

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

BLOCK_TABLE
