* Lumped line inductor with a Q of 10 at 6 GHz

.subckt line_inductor a b l=0.64n
L1 a loss {l}
R1 loss b {2*3.14159265*6e9*l/10}
.ends line_inductor
