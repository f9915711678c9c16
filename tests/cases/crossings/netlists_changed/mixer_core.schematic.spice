.subckt mixer_core vdd gnd
.ends
