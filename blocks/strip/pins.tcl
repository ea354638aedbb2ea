# core-side ports at the top edge, pad-side ports at the bottom edge
set core_ports [get_ports -quiet *_core]
if { [llength $core_ports] } {
  set_io_pin_constraint -pin_names $core_ports -region top:*
}
set pad_ports [get_ports -quiet *_pad]
if { [llength $pad_ports] } {
  set_io_pin_constraint -pin_names $pad_ports -region bottom:*
}
