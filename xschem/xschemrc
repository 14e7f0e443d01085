# Harvester xschem setup

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Find the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Write the top schematic as one .subckt block
set top_is_subckt 1

# Replace bus brackets in names, because ngspice reads v(x.net[1]) as a vector index
set bus_replacement_char {__}

# Open no waveform socket, because parallel batch runs collide on the kit's fixed port
set bespice_listen_port {}
