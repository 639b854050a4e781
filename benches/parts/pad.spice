* pad_extra is what the esd diodes and the collector leave of the 150f pad load

.subckt pad pad gnd pad_extra=90f
xcpad pad gnd cparasitic c={pad_extra}
.ends pad
