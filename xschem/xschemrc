set RINOLA_ROOT [file dirname [file dirname [file normalize [info script]]]]

# kit
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem]} {
  puts stderr "xschem/xschemrc: PDK_ROOT must name the folder that holds ihp-sg13g2"
  flush stderr
  exit 1
}
set PDK_ROOT $env(PDK_ROOT)
set PDK ihp-sg13g2
set MODELS_NGSPICE $PDK_ROOT/$PDK/libs.tech/ngspice/models

# symbols: the project's first, then xschem's and the kit's
set XSCHEM_LIBRARY_PATH $RINOLA_ROOT/xschem
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$PDK_ROOT/$PDK/libs.tech/xschem

set netlist_dir $RINOLA_ROOT/build/xschem

# the symbol's spice_sym_def includes the hand-written top level by this absolute path
proc rinola_netlist {file} {
  return $::RINOLA_ROOT/netlist/$file
}
