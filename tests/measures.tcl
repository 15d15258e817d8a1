#!/usr/bin/env tclsh
# known-answer test of benches/measures.tcl: tclsh tests/measures.tcl FOLDER

source [file join [file dirname [info script]] .. benches measures.tcl]

set folder [lindex $argv 0]
if {$folder eq "" || [llength $argv] != 1} {
    puts stderr "usage: measures.tcl FOLDER"
    exit 2
}
file mkdir $folder
set deck [file join $folder measures.sp]
set log [file join $folder measures.log]

# the procs print to stdout; here their lines go into the deck
set channel [open $deck w]
rename puts puts_plain
proc puts {args} {
    if {[llength $args] == 1} {
        puts_plain $::channel [lindex $args 0]
    } else {
        puts_plain {*}$args
    }
}
proc source_line {name points} {
    set out {}
    foreach {t v} $points { lappend out ${t}n $v }
    puts "v$name $name 0 pwl([join $out { }])"
    puts "r$name $name 0 1meg"
}
proc show {name variable} { puts "echo \"$name = \$&$variable\"" }

puts "known answers of the testbench measurements"
puts ""

# access clock rises through half supply at 10.05 ns; the sample is at 19.5 ns
source_line clk {0 0 10 0 10.1 1.2}
# a glitch, then its last crossing at 12.05 ns
source_line glitch {0 0 11 0 11.1 1.2 11.5 1.2 11.6 0 12 0 12.1 1.2}
source_line late {0 0 12.5 0 12.6 1.2}
# a crossing after the sample does not count
source_line after {0 0 12.2 0 12.3 1.2 25 1.2 25.1 0}
source_line flat {0 0}

# release edge at 50.05 ns, rail within 60 mV at 59.5 ns; the rail's bump before the edge
# does not count
source_line release_clock {0 0 50 0 50.1 1.2}
source_line rail {0 0 20 0 21 1.2 30 1.2 31 0 50 0 60 1.2}
source_line low_rail {0 0 50 0 60 1.1}
# array source: back below 60 mV at 51.76 ns, at 67.6 ns, or never raised
source_line source {0 0.5 50 0.5 52 0}
source_line slow_source {0 0.5 50 0.5 70 0}
source_line low_source {0 0.01}

# sleep shares: 1.0 uA array, 0.5 uA controller, 0.25 uA rest
puts "vsupply supply 0 1.2"
puts "vsense supply whole 0"
puts "vsense_array whole array 0"
puts "vsense_control whole control 0"
puts "rarray array 0 1.2meg"
puts "rcontrol control 0 2.4meg"
puts "rrest whole 0 4.8meg"

# windows 100 to 200 ns and 300 to 400 ns
source_line w0 {0 0 149 0 150 0.3 151 0}
source_line w1 {0 0 249 0 250 1.0 251 0 349 0 350 0.6 351 0}
source_line q0 {0 1.2 149 1.2 150 0.9 151 1.2}
source_line q1 {0 1.2 249 1.2 250 0.7 251 1.2 349 1.2 350 0.8 351 1.2}

# sense enable through half supply at 100.05 ns and 300.05 ns; there one bitline of each
# pair sits at 1.1 V and at 1.12 V, the other at 1.2 V
source_line enable {0 0 100 0 100.1 1.2 200 1.2 200.1 0 300 0 300.1 1.2}
source_line bl0 {0 1.2}
source_line blb0 {0 1.2 100 1.2 100.1 1.0 300 1.2 300.1 1.0}
source_line bl1 {0 1.2 100 1.2 100.1 1.04 300 1.2 300.1 1.04}
source_line blb1 {0 1.2}

puts ".tran 0.01n 500n 0 0.01n"
puts ".control"
puts "set noaskquit"
puts "run"
puts "let vdd_level = maximum(v(clk))"
puts "let half = vdd_level / 2"
puts "let clock_edge = 0"
puts "meas tran clock_edge when v(clk)=half rise=1"

set window {10.000n 19.500n}
access_lines {glitch late after} {*}$window
show access_forward access_ns
access_lines {after late glitch} {*}$window
show access_backward access_ns
access_lines {glitch} {*}$window
show access_glitch access_ns
access_lines {late flat} {*}$window
show access_flat access_ns
access_lines {late missing} {*}$window
show access_missing access_ns

release_lines release_clock rail 49n
show release release_ns
release_lines release_clock low_rail 49n
show release_low release_ns
release_lines release_clock rail 49n
source_lines source
show release_source release_ns
show source_return source_ns
release_lines release_clock rail 49n
source_lines slow_source
show release_slow_source release_ns
release_lines release_clock rail 49n
source_lines low_source
show source_low source_ns

puts "let quiet = 1"
puts "meas tran quiet avg vsense#branch from=10n to=490n"
share_lines vsense_array#branch vsense_control#branch 10n 490n
puts "let whole_ua = quiet * 1e6"
show whole_ua whole_ua
show array_ua sleep_array_ua
show controller_ua sleep_controller_ua
show rest_ua sleep_rest_ua

set windows {100n 200n 300n 400n}
window_lines $windows {w0 w1} {q0 q1}
show wordline_forward unselected_wordline_mv
show ones_forward stored_one_min_mv
window_lines $windows {w1 w0} {q1 q0}
show wordline_backward unselected_wordline_mv
show ones_backward stored_one_min_mv
window_lines $windows {w0 missing} {q0 missing}
show wordline_missing unselected_wordline_mv
show ones_missing stored_one_min_mv

set pairs {bl0 blb0 bl1 blb1}
split_lines split_forward enable $pairs {90n 110n 1 290n 310n 1}
show split_forward split_forward
split_lines split_backward enable {bl1 blb1 bl0 blb0} {90n 110n 2 290n 310n 2}
show split_backward split_backward
split_lines split_sign enable $pairs {90n 110n 1 290n 310n 0}
show split_sign split_sign
split_lines split_late enable $pairs {90n 110n 1 190n 210n 1}
show split_late split_late
split_lines split_flat flat $pairs {90n 110n 1}
show split_flat split_flat
split_lines split_missing enable {bl0 missing bl1 blb1} {90n 110n 1}
show split_missing split_missing
puts ".endc"
puts ".end"
close $channel
rename puts {}
rename puts_plain puts

# run and compare
catch {exec ngspice -b $deck > $log 2>@1}
set text [read [set file [open $log]]]
close $file
set values [dict create]
foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
    dict set values $name $value
}

set failures 0
proc expect {name test} {
    global values failures
    if {![dict exists $values $name]} {
        puts "FAIL $name: not printed"
        incr failures
        return
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || ![expr $test]} {
        puts "FAIL $name = $value, expected $test"
        incr failures
    } else {
        puts "ok   $name = $value"
    }
}
proc near {value want tolerance} { expr {abs($value - $want) <= $tolerance} }

expect access_forward {[near $value 2.5 0.002]}
expect access_backward {[near $value 2.5 0.002]}
expect access_glitch {[near $value 2.0 0.002]}
expect access_flat {$value > 1e6}
expect access_missing {$value > 1e6}
expect release {[near $value 9.45 0.002]}
expect release_low {$value > 1e6}
expect release_source {[near $value 9.45 0.002]}
expect source_return {[near $value 1.71 0.002]}
expect release_slow_source {[near $value 17.55 0.002]}
expect source_low {[near $value 0 0.001]}
expect whole_ua {[near $value 1.75 0.002]}
expect array_ua {[near $value 1.0 0.002]}
expect controller_ua {[near $value 0.5 0.002]}
expect rest_ua {[near $value 0.25 0.002]}
expect wordline_forward {[near $value 600 1]}
expect wordline_backward {[near $value 600 1]}
expect ones_forward {[near $value 800 1]}
expect ones_backward {[near $value 800 1]}
expect wordline_missing {$value > 1e5}
expect ones_missing {$value < 0}
expect split_forward {[near $value 80 0.5]}
expect split_backward {[near $value 80 0.5]}
expect split_sign {[near $value -100 0.5]}
expect split_late {$value < -1e5}
expect split_flat {$value < -1e5}
expect split_missing {$value < -1e5}
puts "failures = $failures"
exit [expr {$failures != 0}]
