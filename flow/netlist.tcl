set root [file normalize [file join [file dirname [info script]] ..]]
set flow [file join $root build flow]
set verilog [file join $flow results ihp-sg13g2 controller base 6_final.v]
set output [file join $flow controller.sp]
set split_output [file join $flow controller_cells.sp]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]

proc slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# pin order of controller_cosim, with the periphery rail before ground
set pins {clk reset_n en we}
foreach bit {0 1 2 3} { lappend pins addr$bit }
for {set bit 0} {$bit < 16} {incr bit} { lappend pins din$bit }
lappend pins sleep
foreach bit {0 1 2 3} { lappend pins a$bit }
lappend pins wl_en pre_n wr
for {set bit 0} {$bit < 16} {incr bit} { lappend pins d$bit }
lappend pins sae_go clamp iso header_n ready vdd vddp vss
set periphery_outputs {a0 a1 a2 a3 wl_en pre_n wr sae_go}
for {set bit 0} {$bit < 16} {incr bit} { lappend periphery_outputs d$bit }

# kit cells: spice port order, verilog outputs
set spice_ports [dict create]
foreach {- cell ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [slurp [file join $kit spice sg13g2_stdcell.spice]]] {
  dict set spice_ports $cell [string trim $ports]
}
set outputs [dict create]
foreach body [split [string map {endmodule \x01} [slurp [file join $kit verilog sg13g2_stdcell.v]]] \x01] {
  if {![regexp -line {^module\s+(\w+)} $body -> cell]} continue
  set names {}
  foreach {- list} [regexp -all -inline {\moutput\s+([^;]+);} $body] {
    foreach name [split $list ,] { lappend names [string trim $name] }
  }
  dict set outputs $cell $names
}

# verilog names to spice nodes
set origin [dict create]
proc node {name} {
  global origin
  set name [string trimleft [string trim $name] \\]
  if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit]} {
    set node $base$bit
  } else {
    set node [regsub -all {[^A-Za-z0-9_.]} $name _]
  }
  if {[dict exists $origin $node] && [dict get $origin $node] ne $name} {
    error "$name and [dict get $origin $node] both become $node"
  }
  dict set origin $node $name
  return $node
}

# instances and merged nets
set text [regsub -all {//[^\n]*} [slurp $verilog] {}]
set alias [dict create]
foreach {- left right} [regexp -all -inline {\massign\s+(\S+)\s*=\s*(\S+)\s*;} $text] {
  if {[node $right] in $pins} {
    error "the netlist joins $left to $right"
  }
  dict set alias [node $right] [node $left]
}
proc net {name} {
  global alias
  set node [node $name]
  while {[dict exists $alias $node]} { set node [dict get $alias $node] }
  return $node
}

set instances {}
set pattern {(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
foreach {- cell name body} [regexp -all -inline $pattern $text] {
  set connections [dict create]
  foreach {- pin value} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
    if {[string trim $value] ne ""} {
      dict set connections $pin [net $value]
    }
  }
  lappend instances [list [string trimleft $name \\] $cell $connections]
}
if {[llength $instances] == 0} {
  error "no kit cell found in $verilog"
}

# physical-only cells carry no signal
set cells {}
foreach instance $instances {
  lassign $instance name cell connections
  if {[regexp {^sg13g2_(fill|decap)} $cell]} continue
  if {![dict exists $spice_ports $cell]} {
    error "$cell has no subcircuit in the kit's spice"
  }
  lappend cells $instance
}

# drivers and loads
set driver [dict create]
set loads [dict create]
foreach instance $cells {
  lassign $instance name cell connections
  dict for {pin value} $connections {
    if {$pin in [dict get $outputs $cell]} {
      dict set driver $value $name
    } else {
      dict lappend loads $value $name
    }
  }
}

# supply domains
# the access module's cells sit on the periphery rail, as does any gate outside it
# whose every load is there (port, hold and tree buffers) or that has none (the tree's
# dummy loads); a flop outside it keeps its state on vdd whatever it drives
set sequential {^sg13g2_(s?df|dll|dlh)}
set domain [dict create]
foreach instance $cells {
  lassign $instance name cell connections
  dict set domain $name [expr {[string match access/* $name] ? "vddp" : "vdd"}]
}
set moved 1
while {$moved} {
  set moved 0
  foreach instance $cells {
    lassign $instance name cell connections
    if {[dict get $domain $name] eq "vddp" || [regexp $sequential $cell]} continue
    set periphery 1
    dict for {pin value} $connections {
      if {$pin ni [dict get $outputs $cell]} continue
      if {$value in $pins} {
        set periphery [expr {$periphery && $value in $periphery_outputs}]
      }
      if {[dict exists $loads $value]} {
        foreach load [dict get $loads $value] {
          set periphery [expr {$periphery && [dict get $domain $load] eq "vddp"}]
        }
      }
    }
    if {$periphery} {
      dict set domain $name vddp
      set moved 1
    }
  }
}

# nothing on the always-on supply may hang on the periphery rail
foreach instance $cells {
  lassign $instance name cell connections
  if {[dict get $domain $name] eq "vddp"} continue
  dict for {pin value} $connections {
    if {$pin in [dict get $outputs $cell]} continue
    if {[dict exists $driver $value] && [dict get $domain [dict get $driver $value]] eq "vddp"} {
      error "$name on vdd takes $value from the periphery rail"
    }
  }
}
foreach pin $pins {
  if {[dict exists $driver $pin]} {
    set rail [dict get $domain [dict get $driver $pin]]
    if {($rail eq "vddp") != ($pin in $periphery_outputs)} {
      error "output $pin is driven from $rail"
    }
  } elseif {$pin in $periphery_outputs || $pin in {clamp iso header_n ready}} {
    error "output $pin has no driver"
  }
}

# subcircuit, and a copy with a sense source for each cell on vdd
set channel [open $output w]
set split [open $split_output w]
foreach file [list $channel $split] {
  puts $file "* generated by flow/netlist.tcl from the flow's final netlist; do not edit"
  puts $file ".subckt controller [join $pins { }]"
}
set count [dict create vdd 0 vddp 0]
set flops [dict create vdd 0 vddp 0]
set sensed {}
foreach instance $cells {
  lassign $instance name cell connections
  set rail [dict get $domain $name]
  set line "x[node $name]"
  set split_line $line
  if {$rail eq "vdd"} {
    puts $split "v[node $name] vdd vdd_[node $name] 0"
    lappend sensed [node $name] $cell
  }
  foreach port [dict get $spice_ports $cell] {
    switch -- $port {
      VDD {
        append line " $rail"
        append split_line [expr {$rail eq "vdd" ? " vdd_[node $name]" : " $rail"}]
        continue
      }
      VSS { set value vss }
      default {
        if {[dict exists $connections $port]} {
          set value [dict get $connections $port]
        } elseif {$port in [dict get $outputs $cell]} {
          set value [node $name]_[string tolower $port]_open
        } else {
          error "$name leaves input $port open"
        }
      }
    }
    append line " $value"
    append split_line " $value"
  }
  puts $channel "$line $cell"
  puts $split "$split_line $cell"
  dict incr count $rail
  if {[regexp $sequential $cell]} { dict incr flops $rail }
}
puts $channel ".ends controller"
close $channel

# the vdd cells' currents, averaged in a control section of their own that follows the
# testbench's, because a .meas card in a batch run repeats the whole transient
puts $split ".ends controller"
foreach {node cell} $sensed {
  puts $split ".save i(v.xcontroller.v$node)"
}
puts $split ".control"
foreach {node cell} $sensed {
  set name cell_${node}_$cell
  puts $split "meas tran $name avg i(v.xcontroller.v$node) from=140n to=180n"
  puts $split "let ${name}_ua = 1e6 * $name"
  puts $split "echo \"${name}_ua = \$&${name}_ua\""
}
puts $split ".endc"
close $split

puts "cells_vdd = [dict get $count vdd]"
puts "cells_vddp = [dict get $count vddp]"
puts "flops_vdd = [dict get $flops vdd]"
puts "flops_vddp = [dict get $flops vddp]"
