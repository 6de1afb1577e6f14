# xschem start-up for the project's cells

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist every cell as a subcircuit with the kit's LVS device lines
set top_is_subckt 1
set lvs_netlist 1

# Drop the kit's fixed waveform-viewer port, which parallel batch runs would all try to open
set bespice_listen_port {}
