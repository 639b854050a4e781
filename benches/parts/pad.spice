* pad_extra is what output_stage, dac_bias and duty_detector leave of the 150f pad load; tests/test_pad.py checks the sum

.subckt pad pad gnd pad_extra=1f
xcpad pad gnd cparasitic c={pad_extra}
.ends pad
