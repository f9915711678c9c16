# Project xschem set-up on top of the kit's

# The kit's rcfile picks its folder from PDK, which a shell may set to another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# A variant's folder comes before the shared blocks, so that its blocks stand in
# for those of the same name.
set project_blocks [file dirname [file normalize [info script]]]
if {[info exists env(XSCHEM_VARIANT)] && [file isdirectory $project_blocks/$env(XSCHEM_VARIANT)]} {
    append XSCHEM_LIBRARY_PATH :$project_blocks/$env(XSCHEM_VARIANT)
}
append XSCHEM_LIBRARY_PATH :$project_blocks
