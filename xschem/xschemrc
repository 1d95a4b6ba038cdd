source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The top cell is written as a .subckt with its ports, so the netlist can go straight to LVS.
# A testbench netlisted with this file needs --tcl 'set top_is_subckt 0' on the command line.
set top_is_subckt 1
