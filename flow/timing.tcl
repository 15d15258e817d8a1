set root [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build flow results ihp-sg13g2 controller base]
set corner $env(FLOW_CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# one corner's liberty alone
read_db [file join $results 6_final.odb]
read_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $libraries $corner]]
read_sdc [file join $root flow controller.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

puts "derate_pct = $derate_pct"
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"

# clock to output of the access registers
if {$corner eq "slow"} {
  set latest 0.0
  foreach edge {rise fall} launched [list 0.0 [expr {$period / 2.0}]] {
    foreach port [all_outputs] {
      foreach path [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay max] {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        set latest [expr {max($latest, $arrival - $launched)}]
      }
    }
  }
  puts "clock_to_output_slow_ns = [format %.4f $latest]"
}

# spread of the row decoder's inputs
if {$corner eq "fast"} {
  set launch {}
  foreach cell [all_registers -rise_clock clk] {
    if {[string match {access/*} [get_full_name $cell]]} {
      lappend launch $cell
    }
  }
  set arrivals {}
  foreach port [get_ports {wl_en a[*] sae_go pre_n wr}] {
    foreach path [find_timing_paths -from $launch -to $port -path_delay max -group_path_count 1] {
      lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
    }
  }
  if {[llength $arrivals] != 8} {
    error "found [llength $arrivals] of the 8 decoder outputs"
  }
  set spread [expr {[tcl::mathfunc::max {*}$arrivals] - [tcl::mathfunc::min {*}$arrivals]}]
  puts "skew_ps = [format %.1f [expr {$spread * 1000.0}]]"
}
