# the always-on cells outside the access module stay as drawn in the rtl, because
# each was chosen for its leakage asleep: no resizing, no removal of the delay cells
# or of the access clock's root buffer, and no port buffer on the always-on ports
foreach instance [get_cells *] {
  if {![string match access/* [get_full_name $instance]]} {
    set_dont_touch $instance
  }
}
foreach port {reset_n sleep clamp iso header_n ready} {
  set_dont_touch [get_nets $port]
}
