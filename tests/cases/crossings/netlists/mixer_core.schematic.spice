.subckt mixer_core vdd gnd
XCW1 vdd gnd cparasitic C=20f
.ends
