* The cells of the case
* mixer_core, extracted by Magic
.subckt mixer_core a b
.ends
