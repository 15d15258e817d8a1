#!/usr/bin/env tclsh
# tclsh benches/macro.tcl macro|read|sleep|sense|reset > benches/BENCH.sp
# the decks run outside CI go to build/ and are not committed:
#   tclsh benches/macro.tcl cycles -rows 0-4|5-9 > build/cycles_first.sp|cycles_second.sp (the sleeps, by number)
#   tclsh benches/macro.tcl macro -piece wake|power ?-rows 0-7? ?-tolerance first? > build/DECK.sp
#   tclsh benches/macro.tcl sleep -tolerance tight > build/sleep_tight.sp
#   tclsh benches/macro.tcl sense -codes 0-0 ?-array whole? ?-tolerance tight? > build/DECK.sp

set usage "usage: macro.tcl macro|read|sleep|sense|reset|cycles ?-piece all|wake|power? ?-rows FIRST-LAST? ?-codes FIRST-LAST? ?-array slice|whole? ?-tolerance bench|first|tight?"
set bench [lindex $argv 0]
set options [dict merge {-piece all -rows 0-15 -codes 0-3 -array slice -tolerance bench} [lrange $argv 1 end]]
set piece [dict get $options -piece]
set tolerance [dict get $options -tolerance]
lassign [split [dict get $options -rows] -] power_first power_last
lassign [split [dict get $options -codes] -] code_first code_last
set array [dict get $options -array]
if {$bench ni {macro read sleep sense reset cycles} || [dict size $options] != 5 || $piece ni {all wake power}
    || $tolerance ni {bench first tight} || ($bench ne "macro" && $piece ne "all")
    || ($tolerance eq "tight" && $bench ni {sleep sense}) || ($tolerance eq "first" && $bench eq "sense")
    || $array ni {slice whole} || ($array eq "whole" && $bench ne "sense")
    || ![string is integer -strict $code_first] || ![string is integer -strict $code_last]
    || $code_first < 0 || $code_last > 3 || $code_first > $code_last
    || ($bench ne "sense" && [dict get $options -codes] ne "0-3")
    || ![string is integer -strict $power_first] || ![string is integer -strict $power_last]
    || $power_first < 0 || $power_last >= 16 || $power_first > $power_last
    || ($bench eq "cycles" && $power_last >= 10)} {
    puts stderr $usage
    exit 2
}

source [file join [file dirname [info script]] measures.tcl]

set period 20.0
set first_edge 10.0
set edge_ns 0.1
set sample_ns 0.5
set bits 16
set rows 16
# the sense testbench holds the first and last columns of the array and the loads of the rest,
# so only their bits are checked
set columns {}
for {set c 0} {$c < $bits} {incr c} { lappend columns $c }
if {$bench eq "sense" && $array eq "slice"} { set columns [list 0 [expr {$bits - 1}]] }
set mask 0
foreach c $columns { set mask [expr {$mask | (1 << $c)}] }

# stimulus as one list of cycles; each cycle is a dict of pin levels, sampled at its rising edge
set cycles {}
set reads {}
set default_trim 2
proc cycle {args} {
    global cycles default_trim
    set defaults [list reset_n 1 en 0 we 0 addr 0 din 0 sleep 0 trim $default_trim]
    lappend cycles [dict merge $defaults $args]
    return [expr {[llength $cycles] - 1}]
}
proc write_row {row data {extra {}}} { cycle en 1 we 1 addr $row din $data {*}$extra }
proc read_row {row expect {extra {}}} {
    global reads
    set index [cycle en 1 we 0 addr $row {*}$extra]
    lappend reads [list $index [expr {$expect}]]
    return $index
}
proc checker {row} { expr {$row % 2 ? 0xAAAA : 0x5555} }
proc edge_time {index} {
    global period first_edge
    expr {$first_edge + $index * $period}
}

set codes {}
for {set code $code_first} {$code <= $code_last} {incr code} { lappend codes $code }
if {$bench eq "sense"} { set default_trim $code_first }

# reset, then a wake from the asleep state
cycle reset_n 0 sleep 1
cycle sleep 0
cycle
set reset_wake_edge [cycle]

set wake_read -1
set power_from -1
set restores {}
set releases {}
# each read follows a write of the opposite word to the next row, so that an amplifier that
# repeats the last write cannot pass
if {$bench eq "read"} {
    write_row 5 0x5555
    write_row 6 0xAAAA
    read_row 5 0x5555
    write_row 5 0xAAAA
    write_row 6 0x5555
    set access_read [read_row 5 0xAAAA]
}

# reads in all four directions of the controller's two toggles at each trim code. The wordline
# toggle moves on every access and the sense toggle on reads alone, so reads in a row take two of
# the four directions in turn, and a write between two runs of reads gives the other two. Each
# code reads rows 0 and 5 in both runs, and every read returns the opposite of the word before
set trim_reads {}
if {$bench eq "sense"} {
    write_row 0 0x5555
    foreach run {0 1} {
        write_row 5 0xAAAA [list trim $code_first]
        foreach trim $codes {
            lappend trim_reads $trim [read_row 0 0x5555 [list trim $trim]]
            lappend trim_reads $trim [read_row 5 0xAAAA [list trim $trim]]
        }
    }
}

# reset falling while row 5 is written with zeros or read: just after the launching edge, with
# the wordline up, and just after the falling edge while it falls. row 0 holds ones, because a
# cleared address selects it. row 5 holds zeros from the power-up state and every write
set reset_cases {}
if {$bench eq "reset"} {
    write_row 0 0xFFFF
    foreach kind {write read} {
        foreach offset {0.3 5.0 10.3} {
            if {$kind eq "write"} {
                set index [write_row 5 0x0000 [list reset_at $offset]]
            } else {
                set index [cycle en 1 we 0 addr 5 reset_at $offset]
            }
            lappend reset_cases $index
            cycle reset_n 0
            cycle
            cycle
            cycle
        }
    }
    read_row 0 0xFFFF
    read_row 5 0x0000
}

if {($bench eq "macro" && $piece in {all wake}) || $bench eq "sleep"} {
    if {$bench eq "macro"} {
        for {set row 0} {$row < $rows - 1} {incr row} { write_row $row [checker $row] }
        set wake_word [checker 1]
        read_row 1 $wake_word
        set sleep_edge [write_row 15 [checker 15] {sleep 1}]
    } else {
        # adjacent rows with opposite words, the second written on the sleep edge
        write_row 6 [checker 6]
        set wake_word [checker 7]
        set sleep_edge [write_row 7 $wake_word {sleep 1}]
    }

    # sleep schedule: mid-rail hold, discharge, then at least 100 ns with the discharge off
    set header_off [edge_time [expr {$sleep_edge + 1}]]
    set mid_on [expr {$header_off + 5}]
    set mid_from [expr {$mid_on + 20}]
    set mid_off [expr {$mid_from + 2 * $period}]
    set discharge_on [expr {$mid_off + 1}]
    set discharge_off [expr {$discharge_on + 30}]
    # the array's current settles for about 80 ns once its source and bitlines are put back;
    # the window closes before SLEEP falls, which reopens the controller's clock
    set quiet_from [expr {$discharge_off + 50}]
    set quiet_to [expr {$quiet_from + 2 * $period}]
    set release_edge [expr {int(ceil(($discharge_off + 100 - $first_edge) / $period))}]
    while {[llength $cycles] < $release_edge} { cycle sleep 1 }
    set release [edge_time $release_edge]
    set force_on [expr {$discharge_off + 2}]
    set force_off [expr {$release + 15}]
    set force_check [expr {$release + $period - 1.5}]
    lappend restores $discharge_on $discharge_off

    # the read on the release edge must be refused
    cycle en 1 we 0 addr 0
    if {$bench eq "sleep"} {
        set wake_read [read_row 7 $wake_word]
        read_row 6 [checker 6]
    } elseif {$piece eq "all"} {
        set wake_read [read_row 3 $wake_word]
        for {set row 0} {$row < $rows} {incr row} {
            if {$row != 3} { read_row $row [checker $row] }
        }
    } else {
        set wake_read [read_row 3 $wake_word]
        read_row 15 [checker 15]
    }
}

# sleeps of the checkerboard, each woken into reads of two rows, so that ten sleeps read every
# row; the array's source is put back to its sampled level in each sleep, after the header has
# turned off
if {$bench eq "cycles"} {
    for {set row 0} {$row < $rows} {incr row} { write_row $row [checker $row] }
    for {set wake $power_first} {$wake <= $power_last} {incr wake} {
        set sleep_edge [cycle sleep 1]
        for {set k 0} {$k < 3} {incr k} { cycle sleep 1 }
        set header_off [edge_time [expr {$sleep_edge + 1}]]
        lappend restores [expr {$header_off + 20}] [expr {$header_off + 50}]
        lappend releases [edge_time [cycle en 1 we 0 addr 0]]
        foreach row [list [expr {2 * $wake % $rows}] [expr {(2 * $wake + 1) % $rows}]] {
            read_row $row [checker $row]
        }
    }
}

if {$bench eq "macro" && $piece in {all power}} {
    set power_from [llength $cycles]
    for {set row $power_first} {$row <= $power_last} {incr row} {
        set inverse [expr {[checker $row] ^ 0xFFFF}]
        write_row $row $inverse
        read_row $row $inverse
    }
    set power_to [llength $cycles]
}

# a pin's waveform: levels change half a period before the rising edge that samples them
proc level {c pin bit} {
    set value [dict get $c $pin]
    if {$bit >= 0} { return [expr {($value >> $bit) & 1}] }
    return [expr {$value ? 1 : 0}]
}
proc waveform {pin {bit -1}} {
    global cycles period edge_ns
    set previous [level [lindex $cycles 0] $pin $bit]
    set points [list 0 $previous]
    set index 0
    set early {}
    # the trim code moves in the middle of precharge, once the replica wordlines are down
    set lead [expr {$pin eq "trim" ? $period / 4 : $period / 2}]
    foreach c $cycles {
        set value [level $c $pin $bit]
        if {$value != $previous} {
            set t [expr {[edge_time $index] - $lead}]
            if {$early ne ""} { set t $early }
            lappend points [format %.3fn $t] $previous [format %.3fn [expr {$t + $edge_ns}]] $value
            set previous $value
        }
        set early {}
        if {$pin eq "reset_n" && [dict exists $c reset_at]} {
            set early [expr {[edge_time $index] + [dict get $c reset_at]}]
        }
        incr index
    }
    set out {}
    foreach {t v} $points { lappend out "$t [expr {$v ? "{vdd}" : "0"}]" }
    return [join $out " "]
}
proc pwl_pulse {on off} {
    format "%.3fn 0 %.3fn {vdd} %.3fn {vdd} %.3fn 0" $on [expr {$on + 0.1}] $off [expr {$off + 0.1}]
}
proc ns {t} { format %.3fn $t }

# the drawn column is simulated as its flat extraction, where an inner net x1/n is x1_n; the
# last column holds the replica column beside its own, named xcolumn there
proc column_net {column path} {
    global bits
    set prefix [expr {$column == $bits - 1 ? "xcolumn_" : ""}]
    return "xmacro.xarray.xcolumn$column.$prefix[string map {. _} $path]"
}

set stop [edge_time [llength $cycles]]
set title [dict get {macro "whole macro: checkerboard, sleep, wake and inverse on every row"
                     read "read path: split at sense enable and clock to data out"
                     sleep "sleep: the controller's cells at transistor level, sleep current and wake"
                     sense "sense timing: the controller's cells at transistor level, split at every trim code"
                     cycles "sleeps of the checkerboard, each woken into reads of two rows"
                     reset "reset during an access: unselected wordlines and the stored ones of row 0"} $bench]

puts $title
puts "* generated by benches/macro.tcl; do not edit"
set cells [expr {$bench in {sleep sense}}]
puts ".include ../[expr {$cells ? "build/flow/controller.sp" : "levels/controller_cosim.sp"}]"
if {$bench eq "sense" && $array eq "slice"} {
    puts ".include ../levels/array_slice.sp"
    puts ".include ../benches/column_load.sp"
} else {
    puts ".include ../levels/array.sp"
}
puts ".include ../levels/[expr {$cells ? "macro_cells.sp" : "macro.sp"}]"
foreach cell {bitcell retention precharge write_driver sense_amp output_latch column edge_column row_decoder replica_column sense_timing
              header wordline_clamp ctrl_buffer precharge_release data_buffer iso_and dout_hold} {
    puts ".include ../cells/$cell.sp"
}
puts ""
if {$cells} {
    puts "* supply through 1 ohm, the controller's cells on it"
} else {
    puts "* supplies through 1 ohm; the controller has its own source so that its current stays apart"
}
puts "vsupply supply 0 {vdd}"
puts "rsupply supply vdd 1"
if {!$cells} {
    puts "vcontrol csupply 0 {vdd}"
    puts "rcontrol csupply vddc 1"
}
puts "* the bench's supply capacitor, as on every bench"
puts "csupply vdd 0 1n"
if {$bench eq "sleep"} {
    puts "* the sleep currents are read past the capacitor, whose c dv/dt would carry the solver's"
    puts "* voltage error into a nanoampere average"
    puts "vsense vdd vdd_macro 0"
    puts "* shares of the array and of the controller's always-on cells"
    puts "vsense_array vdd_macro vdd_array 0"
    puts "vsense_control vdd_macro vdd_control 0"
}
puts ""
puts "* pins through 1 kohm"
foreach pin {reset_n en we sleep} {
    puts "v$pin ${pin}_src 0 pwl([waveform $pin])"
    puts "r$pin ${pin}_src $pin 1k"
}
for {set b 0} {$b < 4} {incr b} {
    puts "vaddr$b addr${b}_src 0 pwl([waveform addr $b])"
    puts "raddr$b addr${b}_src addr$b 1k"
}
for {set b 0} {$b < $bits} {incr b} {
    puts "vdin$b din${b}_src 0 pwl([waveform din $b])"
    puts "rdin$b din${b}_src din$b 1k"
}
set half_period [expr {$period / 2}]
puts "vclk clk_src 0 pulse(0 {vdd} [ns [expr {$first_edge - $edge_ns / 2}]] ${edge_ns}n ${edge_ns}n [ns [expr {$half_period - $edge_ns}]] ${period}n)"
puts "rclk clk_src clk 1k"
puts ""
puts "* trim code"
if {$bench eq "sense"} {
    set trim_sources [list "pwl([waveform trim 1])" "pwl([waveform trim 0])"]
} else {
    puts ".param trim=2"
    set trim_sources {"{vdd * floor(trim / 2)}" "{vdd * (trim - 2 * floor(trim / 2))}"}
}
puts "vtrim1 trim1_src 0 [lindex $trim_sources 0]"
puts "rtrim1 trim1_src trim1 1k"
puts "vtrim0 trim0_src 0 [lindex $trim_sources 1]"
puts "rtrim0 trim0_src trim0 1k"
puts ""
set douts {}
set dins {}
for {set b 0} {$b < $bits} {incr b} {
    lappend douts dout$b
    lappend dins din$b
}
puts "xmacro clk reset_n en we addr0 addr1 addr2 addr3 $dins"
if {$bench eq "sleep"} {
    puts "+ sleep trim0 trim1 $douts ready vdd_macro vdd_control vdd_array vddp 0 macro_cells"
} elseif {$bench eq "sense"} {
    puts "+ sleep trim0 trim1 $douts ready vdd vdd vdd vddp 0 macro_cells"
} else {
    puts "+ sleep trim0 trim1 $douts ready vdd vddc vddp 0 macro"
}
puts ""
puts "* each output drives a kit buffer and 10 fF; the buffers have their own supply, so that"
puts "* only the macro's current is counted"
puts "vload lsupply 0 {vdd}"
for {set b 0} {$b < $bits} {incr b} {
    puts "xload$b pin$b dout$b lsupply 0 sg13g2_buf_1"
    puts "cload$b pin$b 0 10f"
}
puts "cready ready 0 10f"
puts ""
puts "* power-up state: without it the operating point leaves every identical latch at its"
puts "* metastable point, and all of them resolve together in the first nanoseconds. The cells"
puts "* are set on their high side, since the low side sits on the array's raised source"
foreach c $columns {
    set line ".ic"
    for {set r 0} {$r < $rows} {incr r} { append line " v([column_net $c xcell$r.qb])={vdd}" }
    puts $line
}
set line ".ic"
foreach b $columns { append line " v([column_net $b xlatch.hold])=0" }
puts $line
set line ".ic"
for {set b 0} {$b < $bits} {incr b} { append line " v(dout$b)=0" }
puts $line

if {$wake_read >= 0} {
    puts ""
    puts "* periphery rail held at mid-supply by a bench source, then discharged"
    puts "vmid mid 0 {vdd/2}"
    puts "vmidgate mgate 0 pwl(0 0 [pwl_pulse $mid_on $mid_off])"
    puts "xmid vddp mgate mid 0 sg13_lv_nmos w=16u l=0.13u ng=8"
    # the sleep testbench also holds the rail at ground through its operating point, where the
    # controller's unpowered flops on it left gmin stepping without a solution at slow_cold
    set held [expr {$bench eq "sleep" ? "0 {vdd} 5.000n {vdd} 5.100n 0" : "0 0"}]
    puts "vdischarge dgate 0 pwl($held [pwl_pulse $discharge_on $discharge_off])"
    puts "xdischarge vddp dgate 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"
    puts ""
    puts "* output latches forced to the opposite of the wake word while the rail returns: one inner"
    puts "* node of each latch is held at ground, so that the latch powers up in that state; once"
    puts "* it has settled the force draws nothing, and it holds through the fall of iso"
    puts "vforce fgate 0 pwl(0 0 [pwl_pulse $force_on $force_off])"
    for {set b 0} {$b < $bits} {incr b} {
        set node [expr {(($wake_word >> $b) & 1) ? "hold" : "hold_n"}]
        puts "xforce$b [column_net $b xlatch.$node] fgate 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1"
    }
}

if {$bench eq "sense"} {
    puts ""
    puts "* the rail held at ground through the operating point, as in the sleep testbench"
    puts "vdischarge dgate 0 pwl(0 {vdd} 5.000n {vdd} 5.100n 0)"
    puts "xdischarge vddp dgate 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"
}

if {[llength $restores] > 0} {
    puts ""
    puts "* the array's source and the floating bitlines settle over microseconds in sleep, longer"
    puts "* than the testbench, so their levels at the operating point, where the macro starts asleep,"
    puts "* are held on bench capacitors and put back in each sleep once the header is off"
    set points "0 {vdd} 5.000n {vdd} 5.100n 0"
    foreach {on off} $restores { append points " [pwl_pulse $on $off]" }
    puts "vsamplegate sgate 0 pwl($points)"
    set sampled {xmacro.vssa xmacro.rbl xmacro.xarray.rblb}
    for {set c 0} {$c < $bits} {incr c} { lappend sampled xmacro.xarray.bl$c xmacro.xarray.blb$c }
    foreach node $sampled {
        set name [string map {xmacro. "" xarray. "" . _} $node]
        puts "csample_$name sample_$name 0 1n"
        puts "xsample_$name $node sgate sample_$name 0 sg13_lv_nmos w=4u l=0.13u ng=2"
    }
}

# dout sample table: just before every rising edge after the first read, the last accepted read
set samples {}
set expects {}
set wake_flags {}
set read_index 0
set current -1
for {set index 0} {$index <= [llength $cycles]} {incr index} {
    while {$read_index < [llength $reads] && [lindex $reads $read_index 0] < $index} {
        set current [lindex $reads $read_index 1]
        set last_read [lindex $reads $read_index 0]
        incr read_index
    }
    if {$current < 0} continue
    lappend samples [ns [expr {[edge_time $index] - $sample_ns}]]
    lappend expects [expr {$current & $mask}]
    lappend wake_flags [expr {$wake_read >= 0 && $last_read == $wake_read && $index == $wake_read + 1}]
}
set accesses {}
set index 0
foreach c $cycles {
    if {[dict get $c en]} { lappend accesses [ns [edge_time $index]] }
    incr index
}

proc word_vector {name nodes} {
    set terms {}
    set weight 1
    foreach node $nodes {
        if {$node eq ""} {
            set weight [expr {$weight * 2}]
            continue
        }
        lappend terms "$weight * (v($node) gt half)"
        set weight [expr {$weight * 2}]
    }
    puts "let $name = [join $terms { + }]"
}
proc bit_errors {got want {indent ""}} {
    global bits
    puts "${indent}let wrong = 0"
    puts "${indent}let b = 0"
    puts "${indent}while b < $bits"
    puts "${indent}  let wrong = wrong + ((floor($got / 2^b) % 2) ne (floor($want / 2^b) % 2))"
    puts "${indent}  let b = b + 1"
    puts "${indent}end"
}

# breakpoints every 50 ps while latches resolve: after each read's clock edge, and while the
# rail returns after reset and at release. With steps up to the ceiling across these edges the
# run stopped on a too small timestep (failures: macro testbench under gear).
if {$tolerance ne "first"} {
    set windows {}
    foreach read $reads { lappend windows [expr {[edge_time [lindex $read 0]] + 1.5}] 3.0 }
    # the transistor-level controller's rail still rises at slow_cold when the 8 ns end, and
    # the sleep testbench stopped on a too small timestep there, so its windows are longer
    set rail_span [expr {$cells ? 12.0 : 8.0}]
    lappend windows [expr {[edge_time $reset_wake_edge] + 1.0}] $rail_span
    foreach index $reset_cases {
        set reset_at [expr {[edge_time $index] + [dict get [lindex $cycles $index] reset_at]}]
        lappend windows [expr {[edge_time $index] + 1.0}] 3.0 [expr {$reset_at + 1.2}] 2.0
    }
    if {$wake_read >= 0} { lappend windows [expr {$release + 1.0}] $rail_span }
    foreach edge $releases { lappend windows [expr {$edge + 1.0}] 8.0 }
    # the sleep testbench also steps finely where the clamps let go, half a period after
    # release: with its array and controller sense sources it stopped there at typical
    if {$bench eq "sleep"} { lappend windows [expr {$release + $period / 2 + 0.5}] 4.0 }
    set marks {}
    foreach {from span} $windows {
        for {set k 0} {$k * 0.05 <= $span + 1e-9} {incr k} { lappend marks [expr {$from + $k * 0.05}] }
    }
    set points {0 0}
    # overlapping windows give marks equal to the printed precision, which pwl would reject
    foreach mark [lsort -real -unique [lmap mark $marks { format %.3f $mark }]] { lappend points ${mark}n 0 }
    puts ""
    puts "vpace pace 0 pwl([join $points { }])"
    puts "rpace pace 0 1meg"
}

puts ""
set wordlines {}
for {set r 0} {$r < $rows} {incr r} { lappend wordlines xmacro.xarray.wl$r }
set qs {}
for {set b 0} {$b < $bits} {incr b} { lappend qs xmacro.q$b }
if {$bench in {macro sleep reset cycles}} {
    # the bench's own settings add breakpoints where latches resolve (vpace); only the first
    # cut's settings keep 2 ns
    set ceiling [expr {$tolerance eq "first" ? " 0 2n" : ($bench eq "sleep" ? " 0 0.5n" : " 0 1n")}]
    puts ".tran 0.2n [format %.1fn $stop]$ceiling"
    set current [expr {$bench eq "sleep" ? "vsense#branch" : "vsupply#branch"}]
    set saved [concat $douts $qs $wordlines [list vddp xmacro.vssa xmacro.header_n xmacro.hold_en xmacro.pre_n_p clk $current]]
    if {$bench eq "sleep"} { lappend saved vsense_array#branch vsense_control#branch }
    if {$bench eq "reset"} {
        set ones {}
        for {set c 0} {$c < $bits} {incr c} { lappend ones [column_net $c xcell0.q] }
        set saved [concat $douts $wordlines $ones [list xmacro.wl_en xmacro.pre_n_p clk]]
    }
} elseif {$bench eq "sense"} {
    # with a 1 ns ceiling it stopped on a too small timestep at a write's clock edge
    puts ".tran 0.2n [format %.1fn $stop] 0 0.5n"
    set pairs {}
    set checked_douts {}
    foreach c $columns {
        lappend pairs xmacro.xarray.bl$c xmacro.xarray.blb$c
        lappend checked_douts dout$c
    }
    set saved [concat $checked_douts $wordlines $pairs {vddp xmacro.sae xmacro.sae_go xmacro.wl_en xmacro.pre_n_p clk}]
} else {
    # the first cut had no step ceiling, so the print step bounded it
    set ceiling [expr {$tolerance eq "first" ? "" : " 0 1n"}]
    puts ".tran 0.2n [format %.1fn $stop]$ceiling"
    set saved [concat $douts $wordlines {vddp xmacro.sae xmacro.pre_n_p xmacro.xarray.bl0 xmacro.xarray.blb0
                                         xmacro.xarray.bl1 xmacro.xarray.blb1 clk}]
}
puts ".control"
puts "set noaskquit"
if {$tolerance eq "bench" && !$cells} {
    puts "* xspice devices cut trtol to 1 unless xtrtol is set"
    puts "set xtrtol=7"
}
puts "option klu"
if {$cells} {
    puts "* at slow_cold, with the array's source and bitlines floating, gmin and source stepping"
    puts "* fail, and the transient operating point that follows them failed on a too small timestep"
    puts "* in its default 100 ns steps over 10 us; 10 ns steps over 1 us get through"
    puts "optran 1 1 1 10n 1u 0"
}
# the reset testbench keeps 1e-4: at 1e-3 it stopped at slow_cold on a too small timestep
if {$bench in {macro sleep sense cycles} && $tolerance eq "bench"} {
    if {$bench eq "sense"} {
        puts "* the bits, split and access hold against reltol 1e-4 and the whole array (README, run times)"
    } else {
        puts "* bits, release, average power and the sleep currents hold against reltol 1e-4 (README, run times)"
    }
    puts "option reltol=1e-3"
}
puts "save [join $saved { }]"
if {!$cells} {
    puts "shell ln -sf \"\$ROOT/build/controller_cosim.vvp\" controller_cosim.vvp"
}
puts "run"
if {$cells} {
    puts "echo \"run with method \$method, reltol \$reltol\""
} elseif {$tolerance eq "bench"} {
    puts "echo \"run with method \$method, reltol \$reltol, xtrtol \$xtrtol\""
} else {
    puts "echo \"run with method \$method, reltol \$reltol, no xtrtol\""
}
puts "let vdd_level = maximum(v(clk))"
puts "let half = vdd_level / 2"
puts "let errors = 0"
puts "let wake_errors = 0"
puts "let bits_checked = 0"

puts ""
puts "* dout at every sample"
word_vector dout_word [lmap dout $douts { expr {[string range $dout 4 end] in $columns ? $dout : ""} }]
puts "compose sample_at values [join $samples { }]"
puts "compose sample_word values [join $expects { }]"
puts "compose sample_wake values [join $wake_flags { }]"
puts "let i = 0"
puts "while i < length(sample_at)"
puts "  let sample_time = sample_at\[i\]"
puts "  let got = -1"
puts "  meas tran got find dout_word at=\$&sample_time"
puts "  let want = sample_word\[i\]"
bit_errors got want "  "
puts "  let errors = errors + wrong"
puts "  let wake_errors = wake_errors + wrong * sample_wake\[i\]"
puts "  let bits_checked = bits_checked + [llength $columns]"
puts "  let i = i + 1"
puts "end"

puts ""
puts "* overlap of precharge and the selected wordline in the second half of each access"
puts "let wordline_high = [join [lmap w $wordlines {string cat "(v($w) gt half)"}] { + }]"
puts "let fight = (v(xmacro.pre_n_p) lt half) * (wordline_high gt 0)"
puts "compose access_at values [join $accesses { }]"
puts "let overlap_ns = 0"
puts "let i = 0"
puts "while i < length(access_at)"
puts "  let window_from = access_at\[i\] + [expr {$period / 4}]e-9"
puts "  let window_to = access_at\[i\] + ${period}e-9"
puts "  let overlap = 1"
puts "  meas tran overlap integ fight from=\$&window_from to=\$&window_to"
puts "  if overlap * 1e9 gt overlap_ns"
puts "    let overlap_ns = overlap * 1e9"
puts "  end"
puts "  let i = i + 1"
puts "end"

if {$bench in {macro sleep reset cycles}} {
    set figures {errors bits_checked}
}
if {$wake_read >= 0} {
    set t_release [ns $release]
    puts ""
    puts "* rail at release"
    puts "let rail_at_release_v = 1"
    puts "meas tran rail_at_release_v find v(vddp) at=$t_release"
    puts "if rail_at_release_v gt 0.1"
    puts "  let errors = errors + 1"
    puts "end"

    puts ""
    puts "* forced state, sampled after the force is off and before the wake read"
    word_vector q_word $qs
    set forced [expr {$wake_word ^ 0xFFFF}]
    puts "let got = -1"
    puts "meas tran got find q_word at=[ns $force_check]"
    bit_errors got $forced
    puts "let forced_bits = $bits - wrong"
    puts "let errors = errors + wrong"
    puts "let bits_checked = bits_checked + $bits"

    puts ""
    puts "* wake read: every output latch, and hold_en in the first access cycle alone"
    set wake_edge [edge_time $wake_read]
    set t_wake [ns [expr {$wake_edge + $period - $sample_ns}]]
    puts "let got = -1"
    puts "meas tran got find q_word at=$t_wake"
    bit_errors got $wake_word
    puts "let wake_errors = wake_errors + wrong"
    puts "let bits_checked = bits_checked + $bits"
    puts "let pulse = vdd_level"
    puts "meas tran pulse max v(xmacro.hold_en) from=$t_release to=[ns [expr {$wake_edge - $sample_ns}]]"
    puts "if pulse gt half"
    puts "  let wake_errors = wake_errors + 1"
    puts "end"
    puts "* the pulse must come while sae is high, before the falling edge, so that a late iso shows"
    puts "let pulse = 0"
    puts "meas tran pulse max v(xmacro.hold_en) from=[ns $wake_edge] to=[ns [expr {$wake_edge + $period / 2}]]"
    puts "if pulse lt half"
    puts "  let wake_errors = wake_errors + 1"
    puts "end"

    puts ""
    puts "* release, from the clock edge that samples sleep low"
    release_lines clk vddp [ns [expr {$release - 1}]]
    source_lines xmacro.vssa

    puts ""
    puts "* sleep current"
    puts "let quiet = 1"
    puts "let held = 1"
    puts "meas tran quiet avg $current from=[ns $quiet_from] to=[ns $quiet_to]"
    puts "meas tran held avg $current from=[ns $mid_from] to=[ns $mid_off]"
    lappend figures wake_errors forced_bits rail_at_release_v release_ns source_ns

    puts ""
    puts "* retention voltage across the cells, and the source's drift over the quiet window"
    puts "let source_v = 0"
    puts "let source_from = 0"
    puts "let source_to = 0"
    puts "meas tran source_v avg v(xmacro.vssa) from=[ns $quiet_from] to=[ns $quiet_to]"
    puts "meas tran source_from find v(xmacro.vssa) at=[ns $quiet_from]"
    puts "meas tran source_to find v(xmacro.vssa) at=[ns $quiet_to]"
    puts "let retention_mv = (vdd_level - source_v) * 1e3"
    puts "let source_drift_mv = (source_to - source_from) * 1e3"
    lappend figures retention_mv source_drift_mv
    if {$bench eq "sleep"} {
        puts "let sleep_current_ua = quiet * 1e6"
        puts "let sleep_mid_ua = held * 1e6"
        share_lines vsense_array#branch vsense_control#branch [ns $quiet_from] [ns $quiet_to]
        lappend figures sleep_current_ua sleep_mid_ua sleep_array_ua sleep_controller_ua sleep_rest_ua
    } else {
        puts "* the sleep rows count the controller's own current, which the cosimulated controller does"
        puts "* not draw, so the rest is printed under its own names"
        puts "let sleep_without_controller_ua = -quiet * 1e6"
        puts "let sleep_mid_without_controller_ua = -held * 1e6"
        lappend figures sleep_without_controller_ua sleep_mid_without_controller_ua
    }
}
if {$power_from >= 0} {
    puts ""
    puts "* supply power"
    puts "let active = 1"
    puts "meas tran active avg vsupply#branch from=[ns [edge_time $power_from]] to=[ns [edge_time $power_to]]"
    puts "let power_mw = -active * vdd_level * 1e3"
    lappend figures power_mw
}
if {$bench eq "reset"} {
    puts ""
    puts "* every wordline but row 5's, and the ones of row 0, from each access to the next"
    set windows {}
    foreach index $reset_cases {
        lappend windows [ns [edge_time $index]] [ns [edge_time [expr {$index + 5}]]]
    }
    window_lines $windows [lreplace $wordlines 5 5] $ones
    lappend figures unselected_wordline_mv stored_one_min_mv
} elseif {$bench in {macro sleep cycles}} {
    lappend figures overlap_ns
} elseif {$bench eq "sense"} {
    puts ""
    puts "* split at sense enable and clock to dout, the worst of each trim code's four reads"
    set figures {errors bits_checked split_mv access_ns}
    # each read's access runs to the last of the bits that it moves, from 0 after the power-up
    set moving [dict create]
    set last 0
    foreach read $reads {
        lassign $read index word
        dict set moving [ns [edge_time $index]] [lmap c $columns {
            expr {(($word ^ $last) >> $c) & 1 ? "dout$c" : [continue]}
        }]
        set last $word
    }
    foreach trim $codes {
        set windows {}
        foreach {code index} $trim_reads {
            if {$code != $trim} continue
            set word [lindex [lsearch -inline -index 0 $reads $index] 1]
            set pair_word 0
            set pair 0
            foreach c $columns {
                set pair_word [expr {$pair_word | ((($word >> $c) & 1) << $pair)}]
                incr pair
            }
            lappend windows [ns [edge_time $index]] [ns [expr {[edge_time $index] + $period / 2}]] $pair_word
        }
        split_lines split_trim${trim}_mv xmacro.sae $pairs $windows
        puts "let access_trim${trim}_ns = 0"
        foreach {from - -} $windows {
            set edge [string trimright $from n]
            puts "let clock_edge = 0"
            puts "meas tran clock_edge when v(clk)=half rise=1 td=[ns [expr {$edge - 1}]]"
            access_lines [dict get $moving $from] $from [ns [expr {$edge + $period - $sample_ns}]]
            puts "if access_ns gt access_trim${trim}_ns"
            puts "  let access_trim${trim}_ns = access_ns"
            puts "end"
        }
        lappend figures split_trim${trim}_mv access_trim${trim}_ns
    }
    puts "let split_mv = 1e6"
    puts "let access_ns = 0"
    foreach trim $codes {
        puts "if split_trim${trim}_mv lt split_mv"
        puts "  let split_mv = split_trim${trim}_mv"
        puts "end"
        puts "if access_trim${trim}_ns gt access_ns"
        puts "  let access_ns = access_trim${trim}_ns"
        puts "end"
    }
    lappend figures overlap_ns
} else {
    set t_edge [ns [edge_time $access_read]]
    set t_end [ns [expr {[edge_time $access_read] + $period}]]
    puts ""
    puts "* split at sense enable"
    puts "let clock_edge = 0"
    puts "let sense_edge = 0"
    puts "meas tran clock_edge when v(clk)=half rise=1 td=[ns [expr {[edge_time $access_read] - 1}]]"
    puts "meas tran sense_edge when v(xmacro.sae)=half rise=1 td=$t_edge"
    puts "let split_mv = 1e6"
    foreach column {0 1} {
        puts "let bl_at = 0"
        puts "let blb_at = 0"
        puts "meas tran bl_at find v(xmacro.xarray.bl$column) at=\$&sense_edge"
        puts "meas tran blb_at find v(xmacro.xarray.blb$column) at=\$&sense_edge"
        puts "let split = abs(bl_at - blb_at) * 1e3"
        puts "if split lt split_mv"
        puts "  let split_mv = split"
        puts "end"
    }

    puts ""
    puts "* clock to the last dout edge, each bit's last crossing before its sample, so that a"
    puts "* glitch cannot shorten it"
    set t_sample [ns [expr {[edge_time $access_read] + $period - $sample_ns}]]
    access_lines $douts $t_edge $t_sample

    puts ""
    puts "* periphery rail during the read"
    puts "let vddp_min_v = 0"
    puts "meas tran vddp_min_v min v(vddp) from=$t_edge to=$t_end"
    puts "let rail_sag_mv = (vdd_level - vddp_min_v) * 1e3"
    set figures {errors bits_checked split_mv access_ns vddp_min_v rail_sag_mv overlap_ns}
}
foreach figure $figures { puts "echo \"$figure = \$&$figure\"" }
puts ".endc"
puts ".end"
