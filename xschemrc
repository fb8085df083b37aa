# ----------------------------------------------------------------------------
# xschemrc                kit symbols plus the project's leaf cells
# ----------------------------------------------------------------------------
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem

# leaf cells netlist as subcircuits
set top_is_subckt 1
