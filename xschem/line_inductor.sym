v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname l=@l"
template="name=L1
spiceprefix=X
l=0.64n"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 22.5 0 30 {}
L 4 0 -30 0 -22.5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {l=@l} 15 -6.25 0 0 0.2 0.2 {}
T {@symname} 15 6.25 0 0 0.2 0.2 {layer=13}
