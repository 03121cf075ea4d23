if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  set ::env(PDK_ROOT) /opt/pdk
}

# The PDK's xschemrc picks models, DRC and menus from $PDK, which a shared shell
# may point at another kit, so it is set here before that file is read.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# NETLIST
set top_is_subckt 1
