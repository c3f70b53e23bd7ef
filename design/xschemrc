# ----------------------------------------------------------------------
# xschemrc  netlist settings for the ribtankdriver leaf cells
# ----------------------------------------------------------------------

# The kit's xschemrc sources $PDK_ROOT/$PDK scripts, so PDK must name this
# kit even when the shell is set up for another one.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# top cell as .subckt
set top_is_subckt 1

# cell symbols beside this file, wherever the clone is
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
