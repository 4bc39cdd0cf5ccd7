# hoist-margin xschem set-up
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# find the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
