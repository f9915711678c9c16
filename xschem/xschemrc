# Project xschem set-up on top of the kit's

# The kit's rcfile picks its folder from PDK, which a shell may set to another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
