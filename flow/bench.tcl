set root [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build flow]
set reports [file join $results reports ihp-sg13g2 controller base]

# routing and antenna violations
set report [open [file join $reports 5_route_drc.rpt]]
set routing [regexp -all {violation type} [read $report]]
close $report
set antennas 0
set counted 0
foreach line [split [exec openroad -no_init -exit [file join $root flow antennas.tcl] 2>@1] \n] {
  if {[regexp {Found (\d+) (net|pin) violations} $line -> count]} {
    incr antennas $count
    incr counted
  }
}
if {$counted != 2} {
  error "the antenna check printed no count"
}
puts "violations = [expr {$routing + $antennas}]"

foreach corner {slow fast} {
  set env(FLOW_CORNER) $corner
  foreach line [split [exec openroad -no_init -exit [file join $root flow timing.tcl] 2>@1] \n] {
    if {[regexp {^\w+ = -?[0-9.]+$} $line]} {
      if {$corner eq "fast" && [string match derate_pct* $line]} continue
      puts $line
    }
  }
}
