# ==============================================================================
# godet_band.tcl -- drawn band: C4 stage, trim DAC, replica
# ==============================================================================

set top  godet_band
set out  build/layout

file mkdir $out
cd $out
drc off
snap internal
locking disable

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set pitch      0.7     ;# m3 tracks and m4 spine lines, at minimum spacing
set wide_slot  2.4     ;# spine slot of a net that takes a via4
set ring_band  0.5
set clearance  0.8     ;# device to guard ring
set gap        0.6     ;# between devices in a row
set row_space  1.2
set left       2.0     ;# rows start here, the spine lies at negative x
set row_right  ""      ;# when set, rows end here instead
set upside     0       ;# a one-line row with sources and drains above
set wide_nets  {VCM VSSA}
set quiet_nets {VOUT X} ;# tracks with a free slot on each side
set quiet_last 0       ;# when set, quiet tracks last and the body track first

# Magic's internal unit is 5 nm
proc i {um} { return [expr {round($um * 200)}] }
proc u {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Stacked vias from metal n to metal m at one point
proc via {x y from to {w 0.4} {h 0.4}} {
    set cut {- via1 via2 via3 via4}
    for {set k $from} {$k < $to} {incr k} {
        if {$k == 4} {
            centred via4 $x $y 1.2 1.2
        } else {
            centred [lindex $cut $k] $x $y $w $h
        }
    }
}

# ------------------------------------------------------------------------------
# Spine and risers
# ------------------------------------------------------------------------------
# Nets that leave the band, and the DAC's long lines, run on one m4 line each
# left of the rows. A sensitive net instead ends on a short m4 riser next to
# its devices; the region dict names the riser of each such net for the rows
# being drawn.

set spine_edge 0.0
set region     {}
set m5_used    {}
array set spine  {}
array set riser  {}
array set span   {}

proc spine_x {net} {
    global spine spine_edge pitch wide_slot wide_nets
    if {![info exists spine($net)]} {
        set slot [expr {$net in $wide_nets ? $wide_slot : $pitch}]
        set spine($net) [expr {$spine_edge - $slot / 2.0}]
        set spine_edge [expr {$spine_edge - $slot}]
    }
    return $spine($net)
}

proc riser {name x} {
    global riser
    set riser($name) $x
}

proc riser_x {name} {
    global riser
    return $riser($name)
}

proc reach {name y} {
    global span
    if {![info exists span($name)]} { set span($name) [list $y $y] }
    lassign $span($name) low high
    set span($name) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Riser of a net in the current region, or "" for the spine
proc ends_at {net} {
    global region
    if {[dict exists $region $net]} { return [dict get $region $net] }
    return ""
}

proc end_x {net} {
    global riser
    set name [ends_at $net]
    if {$name eq ""} { return [spine_x $net] }
    if {$name eq "-"} { return 0.0 }
    return $riser($name)
}

# A horizontal track on m2, m3 or m5 over the stubs from near to far, and on
# to the net's riser or spine line; a net whose riser is "-" stays in its row
proc track {net y near far {metal 3}} {
    global riser
    set name [ends_at $net]
    if {$name eq "-"} {
        rect metal3 [expr {$near - 0.2}] [expr {$y - 0.2}] [expr {max($far, $near + 0.4) + 0.2}] [expr {$y + 0.2}]
        return
    }
    if {$name eq ""} {
        set x [spine_x $net]
        set a $x
        set b $far
        set name $net
    } else {
        set x $riser($name)
        set a [expr {min($near, $x - 0.4)}]
        set b [expr {max($far, $x + 0.4)}]
    }
    switch $metal {
        2 {
            rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
            centred metal3 $x $y 0.4 0.7
            via $x $y 2 4
        }
        3 {
            rect metal3 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
            via $x $y 3 4
        }
        5 {
            rect metal5 [expr {$a - 0.8}] [expr {$y - 0.8}] [expr {$b + 0.8}] [expr {$y + 0.8}]
            via $x $y 4 5
            lappend ::m5_used [list $y [expr {$a - 0.8}] [expr {$b + 0.8}]]
        }
    }
    reach $name $y
}

# An m5 link from a spine line to a riser of the same net
proc bridge {net name y} {
    global riser
    set x [spine_x $net]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$riser($name) + 0.8}] [expr {$y + 0.8}]
    via $x $y 4 5
    via $riser($name) $y 4 5
    lappend ::m5_used [list $y [expr {$x - 0.8}] [expr {$riser($name) + 0.8}]]
    reach $net $y
    reach $name $y
}

# A net used on both sides of the seam has a riser on each side, so that no
# track from one side crosses a riser of the other; the two are joined by an
# m5 link at a height clear of every other m5 shape across the seam.
proc link {left right} {
    global riser span
    lassign $span($left) low_left high_left
    lassign $span($right) low_right high_right
    set want [expr {(max($low_left, $low_right) + min($high_left, $high_right)) / 2.0}]
    set x1 [expr {$riser($left) - 0.8}]
    set x2 [expr {$riser($right) + 0.8}]
    for {set k 0} {$k < 2000} {incr k} {
        set y [expr {$want + ($k % 2 ? -1 : 1) * ($k + 1) / 2 * 0.2}]
        set clear 1
        foreach used $::m5_used {
            lassign $used uy ux1 ux2
            if {abs($uy - $y) < 3.2 && $ux1 < $x2 + 1.6 && $ux2 > $x1 - 1.6} { set clear 0; break }
        }
        if {$clear} break
    }
    rect metal5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
    via $riser($left) $y 4 5
    via $riser($right) $y 4 5
    lappend ::m5_used [list $y $x1 $x2]
    reach $left $y
    reach $right $y
}

proc draw_lines {ports} {
    global spine riser span
    set lines {}
    foreach net [array names spine] { lappend lines $net $spine($net) }
    foreach name [array names riser] { if {[info exists span($name)]} { lappend lines $name $riser($name) } }
    foreach {name x} $lines {
        lassign $span($name) low high
        set high [expr {max($high, $low + 0.6)}]
        set span($name) [list $low $high]
        rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
    foreach net $ports {
        set x [expr {[info exists spine($net)] ? $spine($net) : $riser($net)}]
        lassign $span($net) low high
        centred metal4 $x [expr {$high - 0.1}] 0.4 0.2
        label $net c metal4
    }
}

# ------------------------------------------------------------------------------
# Device cells, drawn once by the kit's generators and measured
# ------------------------------------------------------------------------------

array set made {}

proc measure {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layers
    lassign [select bbox] a b c d
    select clear
    return [list [u [expr {($a + $c) / 2}]] [u [expr {($b + $d) / 2}]]]
}

# Returns {cell width height terminals}; each terminal is {role x y ?reach?}
# from the lower left, with role d, g or s for a transistor (sources on the
# even contact strips from the left), t or b for a resistor or capacitor. A
# source or drain may be tapped anywhere within reach of its strip's centre.
proc device {model w l {nf 1} {bare 0} {turned 0}} {
    global made top
    set key $model/$w/$l/$nf/$bare/$turned
    if {[info exists made($key)]} { return $made($key) }
    load scratch[array size made]
    box values 0 0 0 0
    if {[string match res_* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model r w $w l $l guard 0
    } elseif {[string match cap_* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model c w $w l $l
    } elseif {$bare} {
        magic::gencell sky130::sky130_fd_pr__$model m w $w l $l nf $nf guard 0 botc 0 viasrc 0 viadrn 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$model m w $w l $l nf $nf guard 0 botc 0
    }
    set cell [cellname list self]
    if {$turned} {
        load ${cell}_turned
        box values 0 0 0 0
        getcell $cell 270
        select top cell
        expand
        set cell [cellname list self]
    } else {
        load scratch[array size made]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set half [expr {($y1 + $y2) / 2}]
    set middle [expr {($x1 + $x2) / 2}]
    if {[string match res_* $model] && $turned} {
        set pins [list [list t {*}[measure xpc $x1 $y1 $middle $y2]] [list b {*}[measure xpc $middle $y1 $x2 $y2]]]
    } elseif {[string match res_* $model]} {
        set pins [list [list t {*}[measure xpc $x1 $half $x2 $y2]] [list b {*}[measure xpc $x1 $y1 $x2 $half]]]
    } elseif {[string match cap_* $model]} {
        set pins [list [list t {*}[measure mimcap $x1 $y1 $x2 $y2]] [list b {*}[measure m3 $x1 $y1 $x2 $y2]]]
    } else {
        set slice [expr {($x2 - $x1) / (2 * $nf)}]
        lassign [measure ndc,pdc $x1 $y1 [expr {$x1 + $slice}] $y2] first sy
        lassign [measure ndc,pdc [expr {$x2 - $slice}] $y1 $x2 $y2] last
        lassign [measure pc $x1 $y1 $x2 $y2] - gy
        box values $x1 $y1 [expr {$x1 + $slice}] $y2
        select clear
        select area ndc,pdc
        lassign [select bbox] - low - high
        select clear
        set reach [expr {max(0.0, [u [expr {$high - $low}]] / 2.0 - 0.25)}]
        set step [expr {($last - $first) / $nf}]
        set pins {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend pins [list [expr {$k % 2 ? "d" : "s"}] [expr {$first + $k * $step}] $sy $reach]
            if {$k < $nf} { lappend pins [list g [expr {$first + ($k + 0.5) * $step}] $gy] }
        }
    }
    load $top
    set made($key) [list $cell [u [expr {$x2 - $x1}]] [u [expr {$y2 - $y1}]] $pins]
    return $made($key)
}

# Cell of one device entry: {model w l drain gate source ?fingers? ?bare?},
# {model w l top bottom ?turned?} or {space width}. A bare transistor has its
# source and drain strips in li only, with m1 just at the stubs, which takes
# about half the strip-to-strip and strip-to-gate capacitance away. A turned
# resistor lies on its side with its top terminal on the left.
proc cell_of {dev} {
    if {[lindex $dev 0] eq "space"} { return [list "" [lindex $dev 1] 0 {}] }
    if {[string match {[rc][ea][sp]_*} [lindex $dev 0]]} {
        return [device {*}[lrange $dev 0 2] 1 0 [expr {[lindex $dev 5] eq "turned"}]]
    }
    set fingers [expr {[llength $dev] > 6 ? [lindex $dev 6] : 1}]
    return [device {*}[lrange $dev 0 2] $fingers [expr {[lindex $dev 7] eq "bare"}]]
}

# Net of a terminal role
proc net_of {dev role} {
    set index [dict get {d 3 g 4 s 5 t 3 b 4} $role]
    return [lindex $dev $index]
}

proc place {cell x y {flip 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    if {$flip} { getcell $cell v } else { getcell $cell }
}

# ------------------------------------------------------------------------------
# Guard ring: tap band with contacts and li
# ------------------------------------------------------------------------------
# The ring carries no current, so it has no m1 except at its body strap; a
# full m1 band would add to the ring net's capacitance for nothing.

proc ring {x1 y1 x2 y2 kind} {
    global ring_band
    set b $ring_band
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] tap cont
    foreach {a c d e} [list $x1 $y1 $x2 [expr {$y1 + $b}]  $x1 [expr {$y2 - $b}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $b}] $y2  [expr {$x2 - $b}] $y1 $x2 $y2] {
        rect $tap $a $c $d $e
        rect li $a $c $d $e
        set inset [expr {($b - 0.25) / 2}]
        rect $cont [expr {$a + $inset}] [expr {$c + $inset}] [expr {$d - $inset}] [expr {$e - $inset}]
    }
}

# ------------------------------------------------------------------------------
# Row of devices in one guard ring
# ------------------------------------------------------------------------------
# Each device is {model w l drain gate source ?fingers?}, or {model w l top
# bottom} for a resistor. Gates and resistor tops go to m3 tracks above the
# ring, sources, drains, resistor bottoms and the body to tracks below it. A
# row of two lines has its lower line upside down, and both lines share one
# channel for sources and drains inside the ring. The row starts at left, or
# ends at row_right when that is set; with upside set, a one-line row is
# drawn upside down with its sources and drains above.

set y 0.0

proc half_cell {line} {
    return [expr {round([lindex [cell_of [lindex $line 0]] 1] * 100) / 200.0}]
}

proc row {body args} {
    global y gap clearance ring_band row_space left row_right upside pitch quiet_nets quiet_last
    set well [expr {[string match pfet* [lindex $args 0 0 0]] ? "n" : "p"}]
    set two [expr {[llength $args] == 2}]
    set diffusion [expr {$two ? 1 : ($upside ? 2 : 0)}]
    set flips     [expr {$two ? {1 0} : ($upside ? {1} : {0})}]

    # channel of each net: 0 below the ring, 1 between the lines, 2 above
    set nets [dict create 0 {} 1 {} 2 {}]
    dict lappend nets $diffusion $body
    set heights {}
    set width 0
    set index 0
    foreach line $args flip $flips {
        set gates [expr {$flip ? 0 : 2}]
        set height 0
        set length [expr {$index == 1 ? [half_cell $line] - $gap : -$gap}]
        foreach dev $line {
            lassign [cell_of $dev] cell w tall pins
            set height [expr {max($height, $tall)}]
            set length [expr {$length + $w + $gap}]
            foreach pin $pins {
                set role [lindex $pin 0]
                dict lappend nets [expr {$role in {g t} ? $gates : $diffusion}] [net_of $dev $role]
            }
        }
        lappend heights $height
        set width [expr {max($width, $length)}]
        incr index
    }
    foreach channel {0 1 2} {
        set order {}
        set quiet {}
        foreach net [lsort -unique [dict get $nets $channel]] {
            if {$net ni $quiet_nets} {
                lappend order $net
            } elseif {$quiet_last} {
                lappend quiet "" $net
            } else {
                lappend order "" $net ""
            }
        }
        if {$quiet_last && $body in $order} {
            set order [concat [list $body] [lsearch -all -inline -not -exact $order $body]]
        }
        if {$quiet ne {}} { set order [concat $order $quiet] }
        dict set nets $channel $order
    }
    set inside [expr {$ring_band + $clearance}]
    set x1 [expr {$row_right eq "" ? $left : $row_right - $width - 2 * $inside}]
    set x2 [expr {$x1 + $width + 2 * $inside}]

    # heights: channel, ring, line, channel, line, ring, channel
    set track(0) [expr {$y + 0.6}]
    set ring_y1  [expr {$track(0) + [llength [dict get $nets 0]] * $pitch}]
    set base(0)  [expr {$ring_y1 + $ring_band + $clearance}]
    set inner    [expr {$base(0) + [lindex $heights 0]}]
    if {$two} {
        set track(1) [expr {$inner + 0.8}]
        set base(1)  [expr {$track(1) + [llength [dict get $nets 1]] * $pitch + 0.4}]
        set inner    [expr {$base(1) + [lindex $heights 1]}]
    }
    set ring_y2  [expr {$inner + $clearance + $ring_band}]
    set track(2) [expr {$ring_y2 + 0.8}]

    # devices and their stubs; an upper line is shifted by half a cell so
    # that its stubs miss those of the lower line
    set ends {}
    set index 0
    foreach line $args flip $flips {
        set x [expr {$x1 + $inside}]
        if {$index == 1} { set x [expr {$x + [half_cell $line]}] }
        set gates [expr {$flip ? 0 : 2}]
        foreach dev $line {
            lassign [cell_of $dev] cell width tall pins
            if {$cell ne ""} { place $cell $x $base($index) $flip }
            foreach pin $pins {
                lassign $pin role px py reach
                set net [net_of $dev $role]
                set channel [expr {$role in {g t} ? $gates : $diffusion}]
                if {$flip} { set py [expr {$tall - $py}] }
                set px [expr {$x + $px}]
                set py [expr {$base($index) + $py}]
                set ty [expr {$track($channel) + [lsearch [dict get $nets $channel] $net] * $pitch}]
                if {$reach ne ""} { set py [expr {$py + ($ty > $py ? 1 : -1) * min($reach, abs($ty - $py))}] }
                if {$channel == $diffusion && [lindex $dev 7] eq "bare"} { centred mcon $px $py 0.26 0.32 }
                if {$channel == $diffusion} { via $px $py 1 2 0.26 0.32 } else { via $px $py 1 2 0.32 0.26 }
                rect m2 [expr {$px - 0.1}] [expr {min($py, $ty)}] [expr {$px + 0.1}] [expr {max($py, $ty)}]
                via $px $ty 2 3 0.32 0.4
                set near $px
                set far $px
                if {[dict exists $ends $net/$channel]} {
                    lassign [dict get $ends $net/$channel] - before after
                    set near [expr {min($near, $before)}]
                    set far [expr {max($far, $after)}]
                }
                dict set ends $net/$channel [list $ty $near $far]
            }
            set x [expr {$x + $width + $gap}]
        }
        incr index
    }

    # ring, well and body strap, on the side where the body's track ends
    ring $x1 $ring_y1 $x2 $ring_y2 $well
    if {$well eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$ring_y2 + 0.2}]
    }
    set bx [expr {$x1 + $ring_band / 2}]
    if {[end_x $body] > ($x1 + $x2) / 2} { set bx [expr {$x2 - $ring_band / 2}] }
    set by [expr {$track($diffusion) + [lsearch [dict get $nets $diffusion] $body] * $pitch}]
    if {$two} {
        via $bx $by 1 2 0.26 0.32
    } else {
        set band_y [expr {$upside ? $ring_y2 - $ring_band / 2 : $ring_y1 + $ring_band / 2}]
        via $bx $band_y 1 2 0.26 0.32
        rect m2 [expr {$bx - 0.1}] [expr {min($by, $band_y)}] [expr {$bx + 0.1}] [expr {max($by, $band_y)}]
    }
    via $bx $by 2 3 0.32 0.4
    centred mcon $bx [expr {$two ? $by : $band_y}] 0.26 0.26
    set near $bx
    set far $bx
    if {[dict exists $ends $body/$diffusion]} {
        lassign [dict get $ends $body/$diffusion] - before after
        set near [expr {min($near, $before)}]
        set far [expr {max($far, $after)}]
    }
    dict set ends $body/$diffusion [list $by $near $far]

    dict for {key end} $ends {
        lassign $end ty near far
        track [lindex [split $key /] 0] $ty $near $far
    }
    set y [expr {$track(2) + [llength [dict get $nets 2]] * $pitch + $row_space}]
    return [list $x1 $x2]
}

# A row drawn with its own device gap and ring clearance
proc tight_row {spacing inset body args} {
    global gap clearance
    lassign [list $gap $clearance] saved_gap saved_clearance
    lassign [list $spacing $inset] gap clearance
    set edges [row $body {*}$args]
    lassign [list $saved_gap $saved_clearance] gap clearance
    return $edges
}

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------
# Units on one grid from array_left, bottom plates to m2 tracks below each
# row, top plates to m5 tracks across it. A dummy's top plate is tied to its
# own bottom plate on m4. Risers pass between the columns, clear of the
# bottom-plate strips at the right edge of each unit.

set unit_x 19.6
set unit_y 16.6
set array_left 0.0

proc column_x {column} {
    global array_left unit_x
    return [expr {$array_left + ($column + 0.5) * $unit_x}]
}

proc between {column} {
    global unit_x
    return [expr {[column_x $column] + ($unit_x + 1.85) / 2}]
}

proc mim_array {units rows {channel_tops {}}} {
    global y unit_y
    foreach line [lreverse $rows] {
        set tops {}
        set bottoms {}
        foreach code $line {
            lassign [dict get $units $code] w top bottom
            if {$top ne $bottom} { lappend tops $top }
            lappend bottoms $bottom
        }
        set tops [lsort -unique $tops]
        set bottoms [lmap net [lsort -unique $bottoms] { expr {$net in $::quiet_nets ? [list "" $net ""] : [list $net]} }]
        set bottoms [concat {*}$bottoms]
        set channel_y [expr {$y + 1.6}]
        set cy [expr {$channel_y + [llength $bottoms] * 0.8 + 1.2 + $unit_y / 2}]

        set top_ends {}
        set bottom_ends {}
        set column 0
        foreach code $line {
            lassign [dict get $units $code] w top bottom
            lassign [device cap_mim_m3_1 $w $w] cell width height pins
            lassign [lindex $pins 0] - ox oy
            set cx [column_x $column]
            set x0 [expr {$cx - $ox}]
            place $cell $x0 [expr {$cy - $oy}]

            set ty [expr {$channel_y + [lsearch $bottoms $bottom] * 0.8}]
            rect m3 [expr {$cx - 0.2}] $ty [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - 0.1}]
            via $cx $ty 2 3
            set near $cx
            set far $cx
            if {[dict exists $bottom_ends $bottom]} {
                lassign [dict get $bottom_ends $bottom] - before after
                set near [expr {min($near, $before)}]
                set far [expr {max($far, $after)}]
            }
            dict set bottom_ends $bottom [list $ty $near $far]

            if {$top eq $bottom} {
                rect m4 [expr {$x0 + $width - 2.1}] [expr {$cy - 1.0}] [expr {$x0 + $width - 0.3}] [expr {$cy + 1.0}]
            } elseif {$top in $channel_tops} {
                set ty [expr {$channel_y + ([llength $bottoms] - 1) * 0.4}]
                via $cx $cy 4 5
                rect metal5 [expr {$cx - 0.8}] [expr {$ty - 0.8}] [expr {$cx + 0.8}] [expr {$cy + 0.8}]
                dict set top_ends $top [list $ty $cx $cx]
            } else {
                set over [lmap net $tops { if {$net in $channel_tops} continue; set net }]
                set ty [expr {$cy + ([lsearch $over $top] - ([llength $over] - 1) / 2.0) * 3.2}]
                via $cx $ty 4 5
                set near $cx
                set far $cx
                if {[dict exists $top_ends $top]} {
                    lassign [dict get $top_ends $top] - before after
                    set near [expr {min($near, $before)}]
                    set far [expr {max($far, $after)}]
                }
                dict set top_ends $top [list $ty $near $far]
            }
            incr column
        }
        dict for {net end} $bottom_ends { lassign $end ty near far; track $net $ty $near $far 2 }
        dict for {net end} $top_ends    { lassign $end ty near far; track $net $ty $near $far 5 }
        set y [expr {$cy + $unit_y / 2}]
    }
    set y [expr {$y + 1.2}]
}

# ------------------------------------------------------------------------------
# Finger order: each group spread evenly over the first half, odd fingers in
# the middle, second half mirrored, so every group shares one centroid
# ------------------------------------------------------------------------------

proc interleave {groups} {
    set half {}
    set total 0
    foreach {net count} $groups {
        dict set half $net [expr {$count / 2}]
        dict set placed $net 0
        incr total [expr {$count / 2}]
    }
    set first {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set lag -1e9
        dict for {net want} $half {
            if {[dict get $placed $net] >= $want} continue
            set behind [expr {double($want) * $k / $total - [dict get $placed $net]}]
            if {$behind > $lag} { set best $net; set lag $behind }
        }
        lappend first $best
        dict incr placed $best
    }
    set middle {}
    foreach {net count} $groups { if {$count % 2} { lappend middle $net } }
    return [list $first $middle]
}

# ==============================================================================
# godet_band
# ==============================================================================
# The DAC's unit fingers run across the top. Below them the C4 stage sits
# under the capacitor array on the right; the DAC's buffers, switches,
# cascodes and bias, the C4 bias and reset rows and the replica switches sit
# on the left. Nets of both sides meet on risers in the strip between them.

load $top

set right_edge  309.0
set array_left  [expr {$right_edge - 162.0}]
set seam        [expr {$array_left - 1.6}]

set shared {TAIL IFB CREP PG NRSX NRST S}
set x $seam
foreach name {VIN VSSA.c4 VCM.c4} {
    riser $name $x
    set x [expr {$x - 1.6}]
}
foreach net $shared {
    riser $net.r $x
    set x [expr {$x - 1.6}]
}
foreach net $shared {
    riser $net $x
    set x [expr {$x - 1.6}]
}
set left_end [expr {$x - 0.4}]

riser X        [between 2]
riser VOUT     [between 3]
riser XG       [expr {[between 2] - 2.4}]
riser NM       [expr {$array_left + 30.0}]
riser FA       [expr {[between 2] - 4.8}]

# ------------------------------------------------------------------------------
# C4 stage, from the bottom up to the array
# ------------------------------------------------------------------------------

set region {X X  VOUT VOUT  XG XG  NM NM  FA FA  VCM VCM.c4  VSSA VSSA.c4  VIN VIN  SKD -}
foreach net $shared { lappend region $net $net.r }
set left $array_left

# sink from the IFB line: 18 diodes with the mirror output amid them, and
# its cascode above it in four fingers of the unit's height
set copy    {nfet_01v8 2 16 IFB IFB VCM}
set dummy   {nfet_01v8 2 16 VSSA VSSA VSSA}
set sink    {nfet_01v8 2.06 16 SKD IFB VCM}
set cascode {nfet_01v8 2 4 PG IFB SKD 4}

# The centre cells of the lower lines move right until the sink's drain lies
# under the cascode's middle source, which keeps SKD short and straight and
# every copy's stub clear of the cascode's strips.
set drain  [lindex [cell_of $sink] 3 2 1]
set middle [lindex [cell_of $cascode] 3 4 1]
set shift  [list space [expr {[half_cell [list $dummy]] + $middle - $drain}]]
set side   [list $dummy $copy $copy $copy]
set other  [list $copy $copy $copy $dummy]

# The cascode widens the upper line; starting the sink rows 0.1 um left of the
# array keeps their ring's implant inside the finger rows' right edge.
set left [expr {$array_left - 0.1}]
row VSSA [concat $side [list $shift $dummy $shift] $other]
row VSSA [concat $side [list $shift $sink $shift] $other] \
         [concat $side [list {space 0} $cascode] $other]
set left $array_left

# input pair in four-finger cells that share their sources, AABB BBAA
set plus  {pfet_01v8 10 1 NM VCM TAIL 4 bare}
set minus {pfet_01v8 10 1 VOUT XG TAIL 4 bare}
set dummy {pfet_01v8 10 1 TAIL TAIL TAIL}
set cells [list $dummy]
for {set k 0} {$k < 4} {incr k} {
    lappend cells {*}[expr {$k % 2 ? [list $minus $minus $plus $plus] : [list $plus $plus $minus $minus]}]
}
set pair_y $y
set upside 1
tight_row 0.0 0.3 TAIL [lappend cells $dummy]
set upside 0
bridge VCM VCM.c4 [expr {$y - 4.0}]

# mirror load, each side in two halves across the diagonal
set diode  {nfet_01v8 4 16 NM NM VSSA 1 bare}
set output {nfet_01v8 4 16 VOUT NM VSSA 1 bare}
set dummy  {nfet_01v8 4 16 VSSA VSSA VSSA}
row VSSA [list $dummy $diode $output $dummy] [list $dummy $output $diode $dummy]
bridge VSSA VSSA.c4 [expr {$y - 4.0}]

# feedback mirror ABBA in half-width cells below, loop break and power-up
# switches above, with the X pins of both lines at the X riser
set dummy      [list nfet_01v8 0.5 16 VSSA VSSA VSSA]
set loop_break {res_high_po_0p35 0.35 0.7 XG X turned}
set width      [lindex [cell_of $dummy] 1]
set tap        [lindex [lsearch -index 0 -inline [lindex [cell_of $loop_break] 3] b] 1]
set offset     [expr {(3 * $width + 1.5 * $gap - $tap + 0.3) / 1.5}]
set left       [expr {[riser_x X] - $ring_band - $clearance - 3 * $width - 2.5 * $gap}]

# The mirror's FA and VSSA lines span the row under the VOUT track, so the
# quiet tracks go to the top of the shared channel, away from them.
set quiet_last 1
row VSSA [list $dummy {nfet_01v8 0.5 16 FA FA VSSA} {nfet_01v8 0.5 16 X FA VSSA} \
               {nfet_01v8 0.5 16 VSSA FA X} {nfet_01v8 0.5 16 VSSA FA FA} $dummy] \
         [list [list space $offset] $loop_break {space 0.3} \
               {nfet_01v8 0.42 4 VOUT NRSX X} {nfet_01v8 0.42 4 VCM NRST VOUT}]
set quiet_last 0

# feedback pair ABBA, each cell facing its neighbour with the same net
set dummy {pfet_01v8 8 1 S S S}
set left [expr {[riser_x X] - 9.0}]
tight_row 0.3 0.8 S [list $dummy {pfet_01v8 8 1 S VOUT FA 1 bare} {pfet_01v8 8 1 X X S 1 bare} \
                          {pfet_01v8 8 1 S X X 1 bare} {pfet_01v8 8 1 FA VOUT S 1 bare} $dummy]

# ------------------------------------------------------------------------------
# C1, C2, CL and Crep with a ring of dummies
# ------------------------------------------------------------------------------

mim_array {
    C1 {15.6  X    VIN}
    C2 {15.6  X    VOUT}
    CL {15.6  VOUT VSSA}
    CR {15.75 CREP VSSA}
    CP {15.6  PG   VSSA}
    RX {8.5   NRSX VSSA}
    D  {15.6  VSSA VSSA}
} {
    {D D  D  D  D  D  D}
    {D CL C2 C1 C1 D  D}
    {D CR CR CR CR CR D}
    {D D  C1 C1 C2 CL D}
    {RX CP CP D  D  D  D}
} {VOUT PG}
set right_top $y

# ------------------------------------------------------------------------------
# DAC switches, buffers and bias diode, replica switches
# ------------------------------------------------------------------------------

set region {TAIL TAIL IFB IFB CREP CREP PG PG NRST NRST NRSX NRSX S S PDD - PTD -}
set left 2.0
set y 0.0

# logic-level buffers, and the replica's CHG inverter
set pfets {{pfet_01v8 0.42 1 CHGB REP_CHG VDDA}}
set nfets {}
foreach bit {D4 D3 D2 D1 D0 REP_ON REP_HALF} {
    lappend pfets [list pfet_01v8 1 0.5 ${bit}_N $bit VDDA] [list pfet_01v8 1 0.5 ${bit}_P ${bit}_N VDDA]
    lappend nfets [list nfet_01v8 0.5 0.5 ${bit}_N $bit VSSA] [list nfet_01v8 0.5 0.5 ${bit}_P ${bit}_N VSSA]
}
lappend nfets {nfet_01v8 1 2 NBIAS NBIAS VSSA} {nfet_01v8 1 2 VCAS NBIAS VSSA}
row VSSA $nfets
row VDDA $pfets

# steering switches beside the pair: replica, feedback, then tail nearest
# the seam
set switches {
    {pfet_01v8 0.42 1 RSUM REP_HALF_P RH}
    {pfet_01v8 0.42 1 VSSA REP_HALF_N RH}
    {pfet_01v8 0.42 1 IREP REP_ON_N   RSUM}
    {pfet_01v8 0.42 1 VSSA REP_ON_P   RSUM}
}
foreach {group out} {R RSUM F IFB T TAIL} {
    lappend switches [list pfet_01v8 0.42 1 $out VSSA ${group}K]
    foreach bit {0 1 2 3 4} {
        lappend switches [list pfet_01v8 0.42 1 $out D${bit}_N $group$bit]
        lappend switches [list pfet_01v8 0.42 1 VSSA D${bit}_P $group$bit]
    }
}
set y [expr {max($y, $pair_y)}]
set row_right $left_end
row VDDA $switches
set row_right ""

# bias line diode and its half copy for the cascode bias, in fingers of a
# quarter of the drawn width
set dummy {pfet_01v8 10.125 0.5 VDDA VDDA VDDA}
row VDDA [concat [list $dummy] [lrepeat 32 {pfet_01v8 10.125 0.5 IBAND IBAND VDDA}] \
              [lrepeat 16 {pfet_01v8 10.125 0.5 NBIAS IBAND VDDA}] [list $dummy]]

# group cascodes, each as wide as its group, and the cascode bias diode
proc cascodes {groups} {
    set cells {}
    foreach {group fingers} $groups {
        while {$fingers > 0} {
            set count [expr {min($fingers, 32)}]
            lappend cells [list pfet_01v8 7.5 0.5 $group VCAS U$group $count]
            incr fingers -$count
        }
    }
    return $cells
}
set row_right $left_end
row VDDA [cascodes {TK 30 T0 1 T1 2 T2 4 T3 8 T4 16 FK 30 F0 1 F1 2 F2 4 F3 8 F4 16}]
row VDDA [concat [cascodes {RK 118}] [list {pfet_01v8 7.5 0.5 VCAS VCAS VDDA 8}]]
row VDDA [cascodes {R4 64 R3 32 R2 16 R1 8 R0 4 RH 2}]
set row_right ""

# C4 reset pull-downs, then the cascodes, and the diode and tail mirrors on
# PG in half-width cells ABBA between the reset pull-ups; the cascodes have
# two fingers so that the row keeps the height of the mirror cells
set row_right $left_end
set dummy {nfet_01v8 8 16 VSSA VSSA VSSA}
row VSSA [list $dummy {nfet_01v8 8 16 NRST IFB VCM} {nfet_01v8 8 16 NRSX IFB VCM} $dummy]
row VDDA {
    {pfet_01v8 4 1  PG   VCAS PDD 2}
    {pfet_01v8 4 1  S    VCAS PTD 2}
    {pfet_01v8 2 16 NRST PG   VDDA}
    {pfet_01v8 4 16 VDDA PG   PDD}
    {pfet_01v8 4 16 PTD  PG   VDDA}
    {pfet_01v8 4 16 VDDA PG   PTD}
    {pfet_01v8 4 16 PDD  PG   VDDA}
    {pfet_01v8 2 16 VDDA PG   NRSX}
}

# replica switches beside the Crep row
set y [expr {max($y, [lindex $span(CREP.r) 0] - 6.0)}]
row VSSA {
    {nfet_01v8 0.42 4    IREP CHGB    VSSA}
    {nfet_01v8 0.42 0.15 CHGB REP_CHG VSSA}
    {nfet_01v8 0.42 0.5  IREP REP_CHG CREP}
    {nfet_01v8 0.42 4    VREP SEL     CREP}
    {nfet_01v8 0.42 4    CREP REP_RST VSSA}
}
set row_right ""

# ------------------------------------------------------------------------------
# Trim DAC unit fingers: tail, feedback and replica groups on one bias line,
# each group's drains on its own line to the group's cascode
# ------------------------------------------------------------------------------

set region {}
set y [expr {max($y, $right_top) + $row_space}]

lassign [interleave {
    TK 30  T0 1  T1 2  T2 4   T3 8   T4 16
    FK 30  F0 1  F1 2  F2 4   F3 8   F4 16
    RK 118 R0 4  R1 8  R2 16  R3 32  R4 64  RH 2
}] first middle
set per_row 23
set dummy {pfet_01v8 7.5 10.6 VDDA VDDA VDDA}
set line [concat $first - $middle - [lreverse $first]]
set lines {}
for {set k 0} {$k < [llength $line]} {incr k $per_row} {
    set fingers [list $dummy]
    foreach drain [lrange $line $k [expr {$k + $per_row - 1}]] {
        lappend fingers [expr {$drain eq "-" ? $dummy : [list pfet_01v8 7.5 10.6 U$drain IBAND VDDA]}]
    }
    lappend lines [lappend fingers $dummy]
}
foreach {lower upper} $lines { row VDDA $lower $upper }

# ------------------------------------------------------------------------------
# Spine, risers, ports and output
# ------------------------------------------------------------------------------

foreach net $shared { link $net $net.r }
draw_lines {VIN VCM IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF REP_RST REP_CHG SEL VREP VOUT VDDA VSSA}
select top cell
puts "band [box size] internal units"
gds write $top.gds
quit -noprompt
