# ---------------------------------------------------------------------------
# cell_functions.tcl  pin directions and functions of the cell set
# ---------------------------------------------------------------------------
# Only the function attribute is read, never a timing table.

read_liberty $::env(WAVESTRIKE_LIBERTY)

foreach name $::env(WAVESTRIKE_CELLS) {
  set cell [get_lib_cells -quiet */$name]
  if {[llength $cell] == 0} {
    puts "missing $name"
    continue
  }
  set ports [$cell liberty_port_iterator]
  while {[$ports has_next]} {
    set port [$ports next]
    if {[$port is_pwr_gnd]} {
      continue
    }
    puts "pin $name [get_name $port] [get_property $port direction] [$port function]"
  }
  $ports finish
}
