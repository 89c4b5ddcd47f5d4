# Dhovel xschem set-up

# Take the kit's set-up as it is
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Find the project's symbols by name
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
