# KIT SETUP
# Other tools on these machines set PDK to a different kit, and the kit's rc
# builds its model paths and sources its menus from PDK.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# LIBRARY PATH
set brimatch_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$brimatch_xschem/symbols:$brimatch_xschem
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_pr

# NETLIST
set netlist_type spice
set top_is_subckt 1
