# KIT SETUP
# Other tools on these machines set PDK to a different kit, and the kit's rc
# builds its model paths and sources its menus from PDK.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# LIBRARY PATH
# The cells' own symbols fix the port order of their netlists.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# NETLIST
set netlist_type spice
set top_is_subckt 1
