# measurement lines of the typed-out testbenches, shared with their known-answer test
# (tests/measures.tcl); they expect half, vdd_level, clock_edge and quiet where they name them

# worst clock to dout, from each bit's last crossing in the window
proc access_lines {douts from to} {
    puts "let access_ns = 0"
    foreach dout $douts {
        puts "let out_edge = 1"
        puts "meas tran out_edge when v($dout)=half cross=last from=$from to=$to"
        puts "let delay = (out_edge - clock_edge) * 1e9"
        puts "if delay gt access_ns"
        puts "  let access_ns = delay"
        puts "end"
    }
}

# release clock edge to the rail within 60 mV of the supply
proc release_lines {clock rail after} {
    puts "let release_edge = 0"
    puts "let rail_up = 1"
    puts "meas tran release_edge when v($clock)=half rise=1 td=$after"
    puts "let rail_target = vdd_level - 0.06"
    puts "meas tran rail_up when v($rail)=rail_target rise=1 td=\$&release_edge"
    puts "let release_ns = (rail_up - release_edge) * 1e9"
}

# the array's source back within 60 mV of ground after the release edge; release_ns becomes
# the later of the rail and the source
proc source_lines {source} {
    puts "let source_at_edge = 1"
    puts "meas tran source_at_edge find v($source) at=\$&release_edge"
    puts "let source_down = release_edge"
    puts "if source_at_edge gt 0.06"
    puts "  let source_down = 1"
    puts "  meas tran source_down when v($source)=0.06 fall=1 td=\$&release_edge"
    puts "end"
    puts "let source_ns = (source_down - release_edge) * 1e9"
    puts "if source_ns gt release_ns"
    puts "  let release_ns = source_ns"
    puts "end"
}

# sleep current of the array and the controller, and the rest of the whole (quiet, its average)
proc share_lines {array control from to} {
    puts "let array_quiet = 1"
    puts "let control_quiet = 1"
    puts "meas tran array_quiet avg $array from=$from to=$to"
    puts "meas tran control_quiet avg $control from=$from to=$to"
    puts "let sleep_array_ua = array_quiet * 1e6"
    puts "let sleep_controller_ua = control_quiet * 1e6"
    puts "let sleep_rest_ua = (quiet - array_quiet - control_quiet) * 1e6"
}

# highest of the wordlines and lowest of the stored ones over a list of windows
proc window_lines {windows wordlines ones} {
    puts "let unselected_wordline_mv = 0"
    puts "let stored_one_min_mv = 1e6"
    foreach {from to} $windows {
        foreach node $wordlines {
            puts "let peak = 1e3"
            puts "meas tran peak max v($node) from=$from to=$to"
            puts "if peak * 1e3 gt unselected_wordline_mv"
            puts "  let unselected_wordline_mv = peak * 1e3"
            puts "end"
        }
        foreach node $ones {
            puts "let low = -1"
            puts "meas tran low min v($node) from=$from to=$to"
            puts "if low * 1e3 lt stored_one_min_mv"
            puts "  let stored_one_min_mv = low * 1e3"
            puts "end"
        }
    }
}

# worst split at sense enable over reads and bitline pairs, signed towards the bit that each
# pair reads, so that a split the wrong way is negative; each read is the window in which its
# sense enable must rise, and its word
proc split_lines {name sense pairs reads} {
    puts "let $name = 1e6"
    foreach {from to word} $reads {
        puts "let sense_edge = -1"
        puts "meas tran sense_edge when v($sense)=half rise=1 td=$from"
        puts "if sense_edge gt $to"
        puts "  let sense_edge = -1"
        puts "end"
        set bit 0
        foreach {bl blb} $pairs {
            lassign [expr {($word >> $bit) & 1 ? [list $bl $blb] : [list $blb $bl]}] high low
            puts "let high_at = -1e3"
            puts "let low_at = 1e3"
            puts "meas tran high_at find v($high) at=\$&sense_edge"
            puts "meas tran low_at find v($low) at=\$&sense_edge"
            puts "if (high_at - low_at) * 1e3 lt $name"
            puts "  let $name = (high_at - low_at) * 1e3"
            puts "end"
            incr bit
        }
    }
}
