units microns
drc off
snap internal

set pitch 0.46
set trunk_pitch 0.5
set device_gap 0.45

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# each pad is as wide as its wire and carries the endcap along it
proc via2 {x y} {
    pad metal2 $x $y 0.2 0.32
    pad metal3 $x $y 0.32 0.2
    pad via2 $x $y 0.2 0.2
}

proc via3 {x y} {
    pad metal3 $x $y 0.32 0.2
    pad metal4 $x $y 0.2 0.32
    pad via3 $x $y 0.2 0.2
}

proc via4 {x y} {
    pad metal4 $x $y 0.2 0.32
    pad metal5 $x $y 0.32 0.2
    pad via4 $x $y 0.2 0.2
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# device cells
proc device_cell {kind width length} {
    global devices
    set name [string map {. p} ${kind}_w${width}_l${length}]
    if {[info exists devices($name)]} { return $name }
    load $name
    box values 0 0 0 0
    # the gate contact moves up 0.15 um, because the generator's own spacing leaves its via
    # pads too close to the drain and source vias
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $width l $length nf 1 topc 1 botc 0 guard 0 full_metal 1 doports 1 gate_to_polycont 0.37]]
    sg13g2::sg13_lv_${kind}_draw $parameters
    set terminals {}
    foreach terminal {D G S} {
        findlabel $terminal
        set where [box values]
        lappend terminals [lindex $where 0] [lindex $where 1]
    }

    # narrow drains and sources are short of the metal1 area rule
    foreach {x y} [list [lindex $terminals 0] [lindex $terminals 1] [lindex $terminals 4] [lindex $terminals 5]] {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] $y
    }
    select top cell
    erase labels
    # the row paints one well over all of its PMOS
    erase nwell
    set devices($name) [list [box values] $terminals]
    save $name
    return $name
}

proc tap_cell {kind} {
    global devices
    set name ${kind}_tie
    if {[info exists devices($name)]} { return $name }
    load $name
    if {$kind eq "ptap"} {
        pad psd 0 0 0.5 0.6
        pad psc 0 0 0.16 0.16
    } else {
        pad nsd 0 0 0.5 0.6
        pad nsc 0 0 0.16 0.16
    }
    pad metal1 0 0 0.26 0.36
    pad metal2 0 0 0.22 0.32
    pad via1 0 0 0.2 0.2
    set devices($name) [list {-0.25 -0.3 0.25 0.3} {0 0 0 0 0 0}]
    save $name
    return $name
}

# a row is {kind tie_net items ?center? ?orders?}; an item is a device {width length left gate
# right}, the word tie where the row's substrate or well tie goes (else it goes first), or the word
# space for one more device gap; the row is shifted so that its tie, or the item numbered center,
# lies on the column's axis
proc place_raw {row} {
    global devices device_gap
    lassign $row kind tie items center
    set inside [expr {[lsearch -exact $items tie] >= 0}]
    if {!$inside} {
        set items [linsert $items 0 tie]
        if {$center ne ""} { incr center }
    }
    set placed {}
    set middle ""
    set x 0.5
    set index 0
    foreach item $items {
        if {$item eq "space"} {
            set x [expr {$x + $device_gap}]
            incr index
            continue
        }
        if {$item eq "tie"} {
            set cell [tap_cell [expr {$kind eq "n" ? "ptap" : "ntap"}]]
            set nets [list $tie "" ""]
        } else {
            lassign $item w l left gate right
            set cell [device_cell ${kind}mos $w $l]
            set nets [list $left $gate $right]
        }
        lassign [lindex $devices($cell) 0] x1 y1 x2 y2
        set position [expr {$x - $x1}]
        lappend placed [list $cell $position {*}$nets]
        if {$center ne "" ? $index == $center : $inside && $item eq "tie"} { set middle $position }
        set x [expr {$x + $x2 - $x1 + $device_gap}]
        incr index
    }
    return [list $placed $middle]
}

proc place {row} {
    global axis
    lassign [place_raw $row] placed middle
    if {$middle eq ""} { return $placed }
    set shift [expr {$axis - $middle}]
    set moved {}
    foreach item $placed {
        lappend moved [lreplace $item 1 1 [expr {[lindex $item 1] + $shift}]]
    }
    return $moved
}

proc row_width {row} {
    global devices
    set right 0
    foreach item [place $row] {
        lassign $item cell center
        set right [expr {max($right, $center + [lindex $devices($cell) 0 2])}]
    }
    return [expr {$right + 0.5}]
}

# the two sides of a bitline or latch take the outermost tracks of a channel, so that they never run side by side
set pairs {{bl blb} {fell_out fell_outb} {hold hold_n} {kept_out kept_outb}}

proc apart {nets {swap 0}} {
    global pairs
    set front {}
    set back {}
    foreach pair $pairs {
        lassign $pair one other
        if {$swap} { lassign $pair other one }
        if {$one in $nets && $other in $nets} {
            lappend front $one
            set back [linsert $back 0 $other]
        }
    }
    set middle {}
    foreach net $nets {
        if {$net ni $front && $net ni $back} { lappend middle $net }
    }
    return [concat $front $middle $back]
}

proc unique {values} {
    set kept {}
    foreach value $values {
        if {$value ni $kept} { lappend kept $value }
    }
    return $kept
}

# x of every terminal on a net, as draw_row places them
proc terminal_x {row net} {
    global devices
    set found {}
    foreach item [place $row] {
        lassign $item cell center left gate right
        lassign [lindex $devices($cell) 1] dx dy gx gy sx sy
        if {$left eq $net} { lappend found [expr {$center + $dx}] }
        if {$gate eq $net} { lappend found [expr {$center + $gx}] }
        if {$right eq $net} { lappend found [expr {$center + $sx}] }
    }
    return $found
}

# x extent of a net's track in a channel
proc span {net side stubs trunks} {
    set xs {}
    foreach stub $stubs {
        lassign $stub name where x
        if {$name eq $net && $where eq $side} { lappend xs $x }
    }
    if {[dict exists $trunks $net]} { lappend xs {*}[dict get $trunks $net] }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 < 0.8} {
        set middle [expr {($x1 + $x2) / 2.0}]
        return [list [expr {$middle - 0.4}] [expr {$middle + 0.4}]]
    }
    return [list $x1 $x2]
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# tracks of a channel in the order given, nearest the devices first; a track is a net, a pair
# {left right} that shares it on either side of the axis, or - for an empty one. A pair with one
# side missing, as in a miswired copy, leaves the track to the other
proc ordered_tracks {order nets} {
    set tracks {}
    set pairs {}
    set listed {}
    foreach entry $order {
        if {[llength $entry] == 2} {
            lassign $entry left right
            set present [lmap net $entry { expr {$net in $nets ? $net : [continue]} }]
            if {[llength $present] == 2} {
                lappend tracks $left
                dict set pairs $right $left
            } elseif {[llength $present] == 1} {
                lappend tracks [lindex $present 0]
            } else {
                lappend tracks -
            }
            lappend listed $left $right
        } else {
            if {$entry ne "-" && $entry ni $nets} { error "net $entry is not in the channel" }
            lappend tracks $entry
            lappend listed $entry
        }
    }
    foreach net $nets {
        if {$net ni $listed} { error "net $net has no track in the order $order" }
    }
    return [list $tracks $pairs]
}

# draws one row and its two channels from bottom; returns the channel top
proc draw_row {row bottom trunks widths} {
    global devices device_gap pitch trunk_ends track_ends pairs axis
    set orders [lindex $row 4]
    set placed [place $row]
    set cells {}
    set lefts {}
    set gates {}
    set rights {}
    foreach item $placed {
        lassign $item cell center left gate right
        lappend cells $cell
        lappend lefts $left
        lappend gates $gate
        lappend rights $right
    }

    set below [unique [concat $lefts $rights]]
    set below [lsearch -all -inline -not -exact $below ""]
    set above [lsearch -all -inline -not -exact [unique $gates] ""]
    set shared {}
    set shared_above {}
    if {[llength $orders] > 0} {
        lassign [ordered_tracks [dict get $orders below] $below] below shared
        lassign [ordered_tracks [dict get $orders above] $above] above shared_above
    } else {
        set below [apart $below]
        # the sides swap between the channels, so that each side has as many near tracks as far ones
        set above [apart $above 1]
    }

    set low 0
    set high 0
    foreach cell $cells {
        set bounds [lindex $devices($cell) 0]
        set low [expr {min($low, [lindex $bounds 1])}]
        set high [expr {max($high, [lindex $bounds 3])}]
    }
    # room for every track before the pairs share theirs
    set first_track [expr {$bottom + 0.3 + ([llength $below] - 1) * $pitch}]
    set origin [expr {$first_track + 0.45 - $low}]
    set top_of_devices [expr {$origin + $high}]

    # place
    set stubs {}
    foreach item $placed {
        lassign $item cell center left gate right
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $center] [um $origin]
        lassign [lindex $devices($cell) 1] dx dy gx gy sx sy
        lappend stubs [list $left below [expr {$center + $dx}] [expr {$origin + $dy}]]
        if {$gate ne ""} {
            lappend stubs [list $gate above [expr {$center + $gx}] [expr {$origin + $gy}]]
        }
        if {$right ne ""} {
            lappend stubs [list $right below [expr {$center + $sx}] [expr {$origin + $sy}]]
        }
    }

    # the equalizer's terminals lie too close for their two vias on one track, so each bitline's
    # terminals are joined on metal2 under the devices and only the outermost one drops to the track
    if {[dict exists $orders joined]} {
        foreach net [dict get $orders joined] {
            set xs {}
            foreach stub $stubs {
                lassign $stub name side x y
                if {$name eq $net && $side eq "below"} { lappend xs $x }
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            # kept low, clear of the narrow equalizer's gate pad
            rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.245}] [expr {$x2 + 0.1}] [expr {$y - 0.045}]
            set outer [expr {abs($x1 - $axis) > abs($x2 - $axis) ? $x1 : $x2}]
            set kept {}
            foreach stub $stubs {
                lassign $stub name side x
                if {$name ne $net || $side ne "below" || $x == $outer} { lappend kept $stub }
            }
            set stubs $kept
        }
    }

    # channel tracks, the first one next to the devices; the two sides of a pair share a track
    # where their spans lie apart, so that both are equally far from the devices
    if {[llength $orders] == 0} {
        foreach pair $pairs {
            lassign $pair one other
            if {$one ni $below || $other ni $below} { continue }
            lassign [span $one below $stubs $trunks] a1 a2
            lassign [span $other below $stubs $trunks] b1 b2
            if {$a2 + 0.6 < $b1 || $b2 + 0.6 < $a1} {
                dict set shared $other $one
                set below [lsearch -all -inline -not -exact $below $other]
            }
        }
    }
    set track_y {}
    set index 0
    foreach net $below {
        dict set track_y below $net [expr {$first_track - $index * $pitch}]
        incr index
    }
    dict for {other one} $shared {
        dict set track_y below $other [dict get $track_y below $one]
    }
    set index 0
    foreach net $above {
        dict set track_y above $net [expr {$top_of_devices + 0.45 + $index * $pitch}]
        incr index
    }
    dict for {other one} $shared_above {
        dict set track_y above $other [dict get $track_y above $one]
    }
    set spans {}
    foreach stub $stubs {
        lassign $stub net side sx sy
        set ty [dict get $track_y $side $net]
        if {$side eq "below"} {
            rect metal2 [expr {$sx - 0.1}] $ty [expr {$sx + 0.1}] $sy
        } else {
            rect metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $ty
        }
        via2 $sx $ty
        dict lappend spans "$side $net" $sx
    }
    set extents {}
    dict for {key xs} $spans {
        lassign $key side net
        set ty [dict get $track_y $side $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunks $net]} {
            foreach tx [dict get $trunks $net] {
                set x1 [expr {min($x1, $tx)}]
                set x2 [expr {max($x2, $tx)}]
                via3 $tx $ty
                dict lappend trunk_ends [list $net $tx] $ty
            }
        }
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        if {[dict exists $widths $net]} {
            set x1 0
            set x2 [dict get $widths $net]
        }
        dict set extents $key [list $x1 $x2]
    }

    # in a symmetric row every track is the mirror image of its counterpart: a pair's two
    # halves take the union of their own extent and the other's mirrored, a lone net reaches
    # as far on both sides of the axis. A net of fixed width keeps it, because the wordline spans
    # the whole bitcell, which is not centred on the axis
    if {[llength $orders] > 0} {
        foreach {side halves} [list below $shared above $shared_above] {
            dict for {right left} $halves {
                lassign [dict get $extents "$side $left"] a1 a2
                lassign [dict get $extents "$side $right"] b1 b2
                set x1 [expr {min($a1, [mirror $b2])}]
                set x2 [expr {max($a2, [mirror $b1])}]
                if {$x2 + 0.6 > [mirror $x2]} { error "the halves of $left and $right meet at the axis" }
                dict set extents "$side $left" [list $x1 $x2]
                dict set extents "$side $right" [list [mirror $x2] [mirror $x1]]
            }
        }
        set halved [dict create below [concat {*}$shared] above [concat {*}$shared_above]]
        dict for {key extent} $extents {
            lassign $key side net
            if {$net in [dict get $halved $side] || [dict exists $widths $net]} { continue }
            lassign $extent x1 x2
            set x1 [expr {min($x1, [mirror $x2])}]
            dict set extents $key [list $x1 [mirror $x1]]
        }
    }
    dict for {key extent} $extents {
        lassign $key side net
        lassign $extent x1 x2
        set ty [dict get $track_y $side $net]
        rect metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        dict set track_ends $net [list $x1 $ty $x2]
    }

    if {[llength $above] == 0} {
        set channel_top [expr {$top_of_devices + 0.45}]
    } else {
        set channel_top [expr {$top_of_devices + 0.45 + ([llength $above] - 1) * $pitch + 0.3}]
    }
    return [list $channel_top $origin $low $high]
}

proc draw_trunks {{stretch {}}} {
    global trunk_ends
    dict for {key ys} $trunk_ends {
        lassign $key net x
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[dict exists $stretch $net]} {
            lassign [dict get $stretch $net] low high
            if {$low ne ""} { set y1 [expr {min($y1, $low)}] }
            if {$high ne ""} { set y2 [expr {max($y2, $high)}] }
        }
        rect metal4 [expr {$x - 0.1}] [expr {$y1 - 0.16}] [expr {$x + 0.1}] [expr {$y2 + 0.16}]
    }
}

proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# netlists of the rows
# the bitcell and the amplifier's rows are mirror images about the axis, so that the two
# sides of the bitlines and of the amplifier carry the same wire. The pull-downs' sources are on
# vssa, which rises in sleep, while the tie and the bodies stay on vss; q and qb share a track so
# that vssa's own track costs no height
set bitcell_rows {
    {n vss {
        {0.15 0.13 bl wl q}
        {0.8 0.13 q qb vssa}
        tie
        {0.8 0.13 vssa q qb}
        {0.15 0.13 qb wl blb}
    } {} {
        below {{bl blb} {q qb} vss vssa}
        above {wl qb q}
    }}
    {p vdd {
        {0.15 0.55 q qb vdd}
        tie
        {0.15 0.55 vdd q qb}
    }}
}

# bottom to top; the pairs of the sense amplifier are split in halves and placed as ABBA, with the
# output latch's detectors beside them so that the amplifier's outputs stay within two rows; the
# latch's reset stack lies under the detector of out and its set stack under that of outb
# out and outb are routed as halves either side of the axis (out_left and so on), each half with
# its own trunk, so that every track of one output is the mirror image of a track of the other;
# metal5 straps join the halves. The two outputs' tracks and trunks never run side by side: with
# them adjacent the outputs shared 5.7 fF, against 2.7 fF with an empty track between, and the
# amplifier sees that capacitance twice over. In ABBA order the outer halves' gates sit next to
# the sae gates, outb's in the NMOS row and out's in the PMOS row; the NMOS row, where they sat
# closer, has one device gap more there, so that both outputs couple alike to sae
set periphery_rows {
    {p vddp {
        {0.3 0.13 kept_out fell_out vddp}
        {0.3 0.13 vddp hold_n hold}
        {0.3 0.13 hold_n hold vddp}
        tie
        {0.6 0.13 vddp hold_n q}
        space
        space
        space
        {0.3 0.13 vddp fell_outb kept_outb}
    }}
    {n vss {
        {0.3 0.13 kept_out fell_out vss}
        {1 0.13 vss sae reset_foot}
        {1 0.13 reset_foot kept_outb reset_middle}
        {1 0.13 reset_middle fell_out hold}
        {0.2 0.13 hold hold_n vss}
        {0.2 0.13 vss hold hold_n}
        {0.3 0.13 vss hold_n q}
        {1 0.13 hold_n fell_outb set_middle}
        {1 0.13 set_middle kept_out set_foot}
        {1 0.13 set_foot sae vss}
        {0.3 0.13 vss fell_outb kept_outb}
    }}
    {n vss {
        {0.3 0.13 fell_out out_left vss}
        {1 0.13 vss sae tail}
        space
        {1 0.5 tail outb_left out_left}
        {1 0.5 outb_left out_left tail}
        tie
        {1 0.5 tail out_right outb_right}
        {1 0.5 out_right outb_right tail}
        space
        {1 0.13 tail sae vss}
        {0.3 0.13 vss outb_right fell_outb}
    } {} {
        below {tail - {out_left outb_right} - {outb_left out_right} - vss {fell_out fell_outb}}
        above {{out_left outb_right} - {outb_left out_right} - sae}
    }}
    {p vddp {
        {0.3 0.13 fell_out out_left vddp}
        {1 0.13 bl sae out_left}
        {0.3 0.5 vddp out_left outb_left}
        {0.3 0.5 out_left outb_left vddp}
        tie
        {0.3 0.5 vddp outb_right out_right}
        {0.3 0.5 outb_right out_right vddp}
        {1 0.13 outb_right sae blb}
        {0.3 0.13 vddp outb_right fell_outb}
    } {} {
        below {{out_left outb_right} - {outb_left out_right} - vddp - {bl blb} {fell_out fell_outb}}
        above {{out_left outb_right} - {outb_left out_right} - sae}
    }}
    {p vddp {
        tie
        {0.5 0.13 vddp pre_n bl}
        {0.3 0.13 bl pre_n blb}
        {0.5 0.13 blb pre_n vddp}
        tie
    } 2 {
        below {{bl blb} vddp}
        above {pre_n}
        joined {bl blb}
    }}
    {n vss {
        {1 0.13 bl wr pull_bl}
        {1 0.13 pull_bl db vss}
        tie
        {1 0.13 vss d pull_blb}
        {1 0.13 pull_blb wr blb}
    }}
}

tap_cell ptap
tap_cell ntap

# the axis of the column, on which every symmetric row is centred
set axis 0
foreach row [concat $bitcell_rows $periphery_rows] {
    set middle [lindex [place_raw $row] 1]
    if {$middle ne ""} { set axis [expr {max($axis, $middle)}] }
}

# trunks on metal4
# the bitlines and ground rise straight above their access devices and the tie on the axis,
# which keeps their tracks short
set array_row [lindex $bitcell_rows 0]
set array_x [dict create vss $axis]
foreach net {bl blb} {
    dict set array_x $net [lindex [terminal_x $array_row $net] 0]
}
# each storage node's trunk lies between its access device and its pull-down
set xs [lsort -real [terminal_x $array_row q]]
dict set array_x q [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
set xs [lsort -real -decreasing [terminal_x $array_row qb]]
dict set array_x qb [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
# vdd and vssa flank the ground trunk
dict set array_x vdd [expr {$axis - $trunk_pitch}]
dict set array_x vssa [expr {$axis + $trunk_pitch}]
set bitcell_width 0
foreach row $bitcell_rows {
    set bitcell_width [expr {max($bitcell_width, [row_width $row])}]
}

# the periphery's trunks go to the free slot nearest the middle of their terminals, every
# other slot, so that no two of them run at the least space; a slot is free again in rows that
# its trunk does not reach. The amplifier's nets, sense enable and vddp sit at fixed places
# about the axis, the last two on both sides of it
set periphery_width 0
foreach row $periphery_rows {
    set periphery_width [expr {max($periphery_width, [row_width $row])}]
}
set about_axis {
    out_left -1 outb_right 1 vddp {-2 2} outb_left -4 out_right 4 sae {-6 6} fell_out -7 fell_outb 7
}
set periphery_trunks [concat [dict keys $about_axis] {hold_n hold q kept_out kept_outb}]

set row_range {}
foreach net [concat $periphery_trunks {vss bl blb}] {
    set found {}
    set index 0
    foreach row $periphery_rows {
        if {[llength [terminal_x $row $net]] > 0} { lappend found $index }
        incr index
    }
    set range [list [tcl::mathfunc::min {*}$found] [tcl::mathfunc::max {*}$found]]
    if {$net in {vss bl blb}} { lset range 1 [llength $periphery_rows] }
    dict set row_range $net $range
}

proc overlap {first second} {
    lassign $first a1 a2
    lassign $second b1 b2
    return [expr {$a1 <= $b2 && $b1 <= $a2}]
}

set periphery_x [dict filter $array_x key vss bl blb]
foreach net $periphery_trunks {
    if {[dict exists $about_axis $net]} {
        set placed {}
        foreach offset [dict get $about_axis $net] { lappend placed [expr {$axis + $offset}] }
        dict set periphery_x $net $placed
        continue
    }
    set xs {}
    foreach row $periphery_rows { lappend xs {*}[terminal_x $row $net] }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best ""
    for {set slot 0} {$slot < 60} {incr slot} {
        set x [expr {$axis + ($slot - 30) * $trunk_pitch}]
        if {$slot % 2 || $x < 0.5} { continue }
        set free 1
        dict for {other taken} $periphery_x {
            if {![overlap [dict get $row_range $net] [dict get $row_range $other]]} { continue }
            foreach t $taken {
                if {abs($t - $x) < $trunk_pitch - 0.001} { set free 0 }
                if {([list $net $other] in $pairs || [list $other $net] in $pairs) && abs($t - $x) < 4 * $trunk_pitch} {
                    set free 0
                }
            }
        }
        if {$free && ($best eq "" || abs($x - $middle) < abs($best - $middle))} { set best $x }
    }
    dict set periphery_x $net [list $best]
}
puts "periphery trunks: $periphery_x"
set width [expr {max($bitcell_width, $periphery_width, [tcl::mathfunc::max {*}[concat {*}[dict values $periphery_x]]] + 0.4)}]

# bitcell
load bitcell
set trunk_ends {}
set track_ends {}
lassign [draw_row [lindex $bitcell_rows 0] 0 $array_x [dict create wl $bitcell_width]] middle
lassign [draw_row [lindex $bitcell_rows 1] $middle $array_x {}] height pmos_origin pmos_low
set wordline_y [lindex [dict get $track_ends wl] 1]
set full {}
foreach net {vss vssa bl blb vdd} { dict set full $net [list 0.16 [expr {$height - 0.16}]] }
draw_trunks $full
well 0 [expr {$pmos_origin + $pmos_low - 0.6}] $bitcell_width $height
save bitcell

# the replica's bitcell is the bitcell with qb tied to vdd, so that q holds a 0 and a raised
# wordline discharges bl as a read of a 0 does. In its NMOS row vdd takes the trunk of qb,
# because there vdd shares a track with q and must stay right of the axis
set replica_rows [string map {qb vdd} $bitcell_rows]
set replica_x [dict remove $array_x qb]
dict lappend replica_x vdd [dict get $array_x qb]
load replica_bit
set trunk_ends {}
set track_ends {}
lassign [draw_row [lindex $replica_rows 0] 0 [dict replace $replica_x vdd [dict get $array_x qb]] \
    [dict create wl $bitcell_width]] middle
lassign [draw_row [lindex $replica_rows 1] $middle $replica_x {}] replica_top pmos_origin pmos_low
if {$replica_top > $height} { error "the replica is taller than the bitcell" }
if {[lindex [dict get $track_ends wl] 1] != $wordline_y} { error "the replica's wordline is off the bitcell's" }
draw_trunks $full
well 0 [expr {$pmos_origin + $pmos_low - 0.6}] $bitcell_width $height
save replica_bit

# the cells of a column are placed as mirrored pairs from the array's bottom; returns the base of
# a word's cell, its orientation and its wordline's height
proc word_place {word} {
    global array_bottom height wordline_y
    if {$word % 2 == 0} {
        set base [expr {$array_bottom + $word * $height}]
        return [list $base {} [expr {$base + $wordline_y}]]
    }
    set base [expr {$array_bottom + ($word + 1) * $height}]
    return [list $base v [expr {$base - $wordline_y}]]
}

proc place_words {cell} {
    for {set word 0} {$word < 16} {incr word} {
        lassign [word_place $word] base flip
        box values 0 0 0 0
        getcell $cell {*}$flip child 0 0 parent 0 [um $base]
    }
}

# the replica column in the column's frame: the column's precharge row at its own height, and
# sixteen replica cells on the column's rows, their bitlines rising from the precharge row
proc draw_replica_strip {} {
    global trunk_ends track_ends periphery_rows precharge_bottom array_bottom array_x replica_tracks bitcell_width
    load replica_strip
    set trunk_ends {}
    set track_ends {}
    set row [lindex $periphery_rows 4]
    lassign [draw_row $row $precharge_bottom [dict filter $array_x key bl blb] {}] top
    well 0 $precharge_bottom [expr {max($bitcell_width, [row_width $row])}] $top
    set replica_tracks $track_ends
    set stretch {}
    foreach net {bl blb} { dict set stretch $net [list "" [expr {$array_bottom + 0.5}]] }
    draw_trunks $stretch
    place_words replica_bit
    save replica_strip
}

# the strip abuts the column; precharge and vddp run on across on their tracks, vdd, vss and vssa
# on metal5 straps over the array
proc join_replica {} {
    global width periphery_tracks replica_tracks array_x array_bottom height
    box values 0 0 0 0
    getcell replica_strip child 0 0 parent [um $width] 0
    foreach net {pre_n vddp} {
        lassign [dict get $periphery_tracks $net] x1 y x2
        lassign [dict get $replica_tracks $net] replica_x1 replica_y
        if {$replica_y != $y} { error "the replica's $net track is off the column's" }
        rect metal3 $x2 [expr {$y - 0.1}] [expr {$width + $replica_x1}] [expr {$y + 0.1}]
    }
    set top [expr {$array_bottom + 16 * $height}]
    foreach net {vdd vss vssa} y [list [expr {$top - 2.0}] [expr {$top - 2.6}] [expr {$top - 3.2}]] {
        set x [dict get $array_x $net]
        via4 $x $y
        via4 [expr {$width + $x}] $y
        rect metal5 $x [expr {$y - 0.1}] [expr {$width + $x}] [expr {$y + 0.1}]
    }
    foreach net {bl blb} port {rbl rblb} {
        set x [expr {$width + [dict get $array_x $net]}]
        label_port $port metal4 [expr {$x - 0.1}] [expr {$top - 1.0}] [expr {$x + 0.1}] [expr {$top - 0.4}]
    }
    for {set word 0} {$word < 16} {incr word} {
        set y [lindex [word_place $word] 2]
        label_port rwl$word metal3 [expr {$width + 0.1}] [expr {$y - 0.1}] [expr {$width + 0.6}] [expr {$y + 0.1}]
    }
}

# the column, and the same column with the replica column beside it, which the array's last
# column is, so that the replica shares its extraction
foreach cell {column edge_column} {
    if {$cell eq "edge_column"} { draw_replica_strip }
    load $cell
    set trunk_ends {}
    set track_ends {}
    set bottom 0
    set index 0
    foreach row $periphery_rows {
        if {$index == 4} { set precharge_bottom $bottom }
        lassign [draw_row $row $bottom $periphery_x {}] top origin low high
        if {[lindex $row 0] eq "p"} { well 0 $bottom $width $top }
        if {$index == 3} { set strap_y [expr {$origin + ($low + $high) / 2.0}] }
        set bottom $top
        incr index
    }

    # straps joining the halves of the amplifier's outputs, over the middle of its PMOS row
    foreach {net left right offset} {out out_left out_right 0.6 outb outb_left outb_right -0.6} {
        set x1 [dict get $periphery_x $left]
        set x2 [dict get $periphery_x $right]
        set y [expr {$strap_y + $offset}]
        via4 $x1 $y
        via4 $x2 $y
        rect metal5 [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]
    }
    set array_bottom [expr {$bottom + 0.3}]
    set stretch {}
    foreach net {vss bl blb} { dict set stretch $net [list "" [expr {$array_bottom + 0.5}]] }
    draw_trunks $stretch
    set periphery_tracks $track_ends

    # sixteen bitcells as mirrored pairs
    place_words bitcell
    for {set word 0} {$word < 16} {incr word} {
        set y [lindex [word_place $word] 2]
        label_port wl$word metal3 0.1 [expr {$y - 0.1}] 0.6 [expr {$y + 0.1}]
    }

    # ports
    set top [expr {$array_bottom + 16 * $height}]
    foreach net {bl blb vss vdd vssa} {
        set x [dict get $array_x $net]
        label_port $net metal4 [expr {$x - 0.1}] [expr {$top - 1.0}] [expr {$x + 0.1}] [expr {$top - 0.4}]
    }
    foreach net {vddp sae q} {
        set x [lindex [dict get $periphery_x $net] 0]
        set y [lindex [dict get $trunk_ends [list $net $x]] 0]
        label_port $net metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach net {pre_n wr d db} {
        lassign [dict get $periphery_tracks $net] x1 y x2
        label_port $net metal3 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.5}] [expr {$y + 0.1}]
    }

    if {$cell eq "edge_column"} { join_replica }
    save $cell
}
foreach cell {column edge_column} {
    load $cell
    select top cell
    puts "$cell: [box values]"
    gds write $cell.gds
}
quit -noprompt
