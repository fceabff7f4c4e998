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

set pitch      0.8     ;# m3 tracks and m4 spine lines
set wide_slot  2.4     ;# spine slot of a net that takes a via4
set ring_band  0.5
set clearance  0.8     ;# device to guard ring
set gap        0.6     ;# between devices in a row
set row_space  1.2
set left       2.0     ;# rows start here, the spine lies at negative x
set wide_nets  {X VOUT CREP VSSA}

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
# Spine: one m4 line for each net, left of the rows
# ------------------------------------------------------------------------------

set spine_edge 0.0
array set spine {}
array set span  {}

proc spine_x {net} {
    global spine spine_edge pitch wide_slot wide_nets
    if {![info exists spine($net)]} {
        set slot [expr {$net in $wide_nets ? $wide_slot : $pitch}]
        set spine($net) [expr {$spine_edge - $slot / 2.0}]
        set spine_edge [expr {$spine_edge - $slot}]
    }
    return $spine($net)
}

proc reach {net y} {
    global span
    if {![info exists span($net)]} { set span($net) [list $y $y] }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# A horizontal track from the spine to x_end, on m2, m3 or m5
proc track {net y x_end {metal 3}} {
    set x [spine_x $net]
    switch $metal {
        2 {
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
            centred metal3 $x $y 0.4 0.7
            via $x $y 2 4
        }
        3 { rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]; via $x $y 3 4 }
        5 { rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] $x_end [expr {$y + 0.8}]; via $x $y 4 5 }
    }
    reach $net $y
}

proc draw_spine {ports} {
    global spine span
    foreach net [array names spine] {
        lassign $span($net) low high
        set high [expr {max($high, $low + 0.6)}]
        set span($net) [list $low $high]
        rect metal4 [expr {$spine($net) - 0.2}] [expr {$low - 0.2}] [expr {$spine($net) + 0.2}] [expr {$high + 0.2}]
    }
    foreach net $ports {
        lassign $span($net) low high
        centred metal4 $spine($net) [expr {$high - 0.1}] 0.4 0.2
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

# Returns {cell width height terminals}; terminals are {x y} from the lower left
proc device {model w l} {
    global made top
    set key $model/$w/$l
    if {[info exists made($key)]} { return $made($key) }
    load scratch[array size made]
    box values 0 0 0 0
    if {[string match res_* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model r w $w l $l guard 0
    } elseif {[string match cap_* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model c w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$model m w $w l $l nf 1 guard 0 botc 0
    }
    set cell [cellname list self]
    load scratch[array size made]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set mid [expr {($x1 + $x2) / 2}]
    set half [expr {($y1 + $y2) / 2}]
    if {[string match res_* $model]} {
        set pins [list [measure xpc $x1 $half $x2 $y2] [measure xpc $x1 $y1 $x2 $half]]
    } elseif {[string match cap_* $model]} {
        set pins [list [measure mimcap $x1 $y1 $x2 $y2] [measure m3 $x1 $y1 $x2 $y2]]
    } else {
        set pins [list [measure ndc,pdc $mid $y1 $x2 $y2] [measure pc $x1 $y1 $x2 $y2] [measure ndc,pdc $x1 $y1 $mid $y2]]
    }
    load $top
    set made($key) [list $cell [u [expr {$x2 - $x1}]] [u [expr {$y2 - $y1}]] $pins]
    return $made($key)
}

proc place {cell x y {flip 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    if {$flip} { getcell $cell v } else { getcell $cell }
}

# ------------------------------------------------------------------------------
# Guard ring: tap band with contacts, li and m1
# ------------------------------------------------------------------------------

proc ring {x1 y1 x2 y2 kind} {
    global ring_band
    set b $ring_band
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] tap cont
    foreach {a c d e} [list $x1 $y1 $x2 [expr {$y1 + $b}]  $x1 [expr {$y2 - $b}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $b}] $y2  [expr {$x2 - $b}] $y1 $x2 $y2] {
        rect $tap $a $c $d $e
        rect m1 $a $c $d $e
        rect li $a $c $d $e
        set inset [expr {($b - 0.25) / 2}]
        rect $cont [expr {$a + $inset}] [expr {$c + $inset}] [expr {$d - $inset}] [expr {$e - $inset}]
        rect mcon [expr {$a + $inset}] [expr {$c + $inset}] [expr {$d - $inset}] [expr {$e - $inset}]
    }
}

# ------------------------------------------------------------------------------
# Row of devices in one guard ring
# ------------------------------------------------------------------------------
# Each device is {model w l drain gate source}, or {model w l top bottom} for
# a resistor. Gates and resistor tops go to m3 tracks above the ring, sources,
# drains, resistor bottoms and the body to tracks below it. A row of two lines
# has its lower line upside down, and both lines share one channel for
# sources and drains inside the ring.

set y 0.0

proc row {body args} {
    global y gap clearance ring_band row_space left pitch
    set well [expr {[string match pfet* [lindex $args 0 0 0]] ? "n" : "p"}]
    set two [expr {[llength $args] == 2}]
    set diffusion [expr {$two ? 1 : 0}]
    set flips     [expr {$two ? {1 0} : {0}}]

    # channel of each net: 0 below the ring, 1 between the lines, 2 above
    set nets [dict create 0 {} 1 {} 2 {}]
    dict lappend nets $diffusion $body
    set heights {}
    foreach line $args flip $flips {
        set gates [expr {$flip ? 0 : 2}]
        set height 0
        foreach dev $line {
            lassign [device {*}[lrange $dev 0 2]] cell width tall
            set height [expr {max($height, $tall)}]
            set channels [expr {[llength $dev] == 5 ? [list $gates $diffusion] : [list $diffusion $gates $diffusion]}]
            foreach net [lrange $dev 3 end] channel $channels { dict lappend nets $channel $net }
        }
        lappend heights $height
    }
    foreach channel {0 1 2} { dict set nets $channel [lsort -unique [dict get $nets $channel]] }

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
    set x_end $left
    set index 0
    foreach line $args flip $flips {
        set x [expr {$left + $ring_band + $clearance}]
        if {$index == 1} { set x [expr {$x + round([lindex [device {*}[lrange [lindex $line 0] 0 2]] 1] * 100) / 200.0}] }
        set gates [expr {$flip ? 0 : 2}]
        foreach dev $line {
            lassign [device {*}[lrange $dev 0 2]] cell width tall pins
            place $cell $x $base($index) $flip
            set channels [expr {[llength $dev] == 5 ? [list $gates $diffusion] : [list $diffusion $gates $diffusion]}]
            foreach pin $pins net [lrange $dev 3 end] channel $channels {
                lassign $pin px py
                if {$flip} { set py [expr {$tall - $py}] }
                set px [expr {$x + $px}]
                set py [expr {$base($index) + $py}]
                set ty [expr {$track($channel) + [lsearch [dict get $nets $channel] $net] * $pitch}]
                if {$channel == $diffusion} { via $px $py 1 2 0.26 0.32 } else { via $px $py 1 2 0.32 0.26 }
                rect m2 [expr {$px - 0.1}] [expr {min($py, $ty)}] [expr {$px + 0.1}] [expr {max($py, $ty)}]
                via $px $ty 2 3 0.32 0.4
                set far $px
                if {[dict exists $ends $net/$channel]} { set far [expr {max($far, [lindex [dict get $ends $net/$channel] 1])}] }
                dict set ends $net/$channel [list $ty $far]
            }
            set x [expr {$x + $width + $gap}]
        }
        set x_end [expr {max($x_end, $x - $gap)}]
        incr index
    }
    set x2 [expr {$x_end + $clearance + $ring_band}]

    # ring, well and body strap
    ring $left $ring_y1 $x2 $ring_y2 $well
    if {$well eq "n"} {
        rect nwell [expr {$left - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }
    set bx [expr {$left + $ring_band / 2}]
    set by [expr {$track($diffusion) + [lsearch [dict get $nets $diffusion] $body] * $pitch}]
    if {$two} {
        via $bx $by 1 2 0.26 0.32
    } else {
        via $bx [expr {$ring_y1 + $ring_band / 2}] 1 2 0.26 0.32
        rect m2 [expr {$bx - 0.1}] $by [expr {$bx + 0.1}] [expr {$ring_y1 + $ring_band / 2}]
    }
    via $bx $by 2 3 0.32 0.4
    if {![dict exists $ends $body/$diffusion]} { dict set ends $body/$diffusion [list $by $bx] }

    # tracks, each as far as its last stub
    dict for {key end} $ends {
        lassign $end ty far
        track [lindex [split $key /] 0] $ty [expr {$far + 0.2}]
    }
    set y [expr {$track(2) + [llength [dict get $nets 2]] * $pitch + $row_space}]
}

# ------------------------------------------------------------------------------
# MIM array: units centred on one grid, bottom plates to m2 tracks below each
# row, top plates to m5 tracks across it
# ------------------------------------------------------------------------------

proc mim_array {units rows} {
    global y left
    set px 18.8
    set py 16.6
    foreach line [lreverse $rows] {
        set tops {}
        set bottoms {}
        foreach code $line {
            lassign [dict get $units $code] w top bottom
            lappend tops $top
            lappend bottoms $bottom
        }
        set tops [lsort -unique $tops]
        set bottoms [lsort -unique $bottoms]
        set channel_y [expr {$y + 1.6}]
        set cy [expr {$channel_y + [llength $bottoms] * 0.8 + 1.2 + $py / 2}]

        set far_top {}
        set far_bottom {}
        set column 0
        foreach code $line {
            lassign [dict get $units $code] w top bottom
            lassign [device cap_mim_m3_1 $w $w] cell width height pins
            lassign [lindex $pins 0] ox oy
            set cx [expr {$left + ($column + 0.5) * $px}]
            place $cell [expr {$cx - $ox}] [expr {$cy - $oy}]

            set ty [expr {$channel_y + [lsearch $bottoms $bottom] * 0.8}]
            rect m3 [expr {$cx - 0.2}] $ty [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - 0.1}]
            via $cx $ty 2 3
            dict set far_bottom $bottom [list $ty $cx]

            set ty [expr {$cy + ([lsearch $tops $top] - ([llength $tops] - 1) / 2.0) * 3.2}]
            via $cx $ty 4 5
            dict set far_top $top [list $ty $cx]
            incr column
        }
        dict for {net end} $far_bottom { lassign $end ty x; track $net $ty [expr {$x + 0.2}] 2 }
        dict for {net end} $far_top    { lassign $end ty x; track $net $ty [expr {$x + 0.8}] 5 }
        set y [expr {$cy + $py / 2}]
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

load $top

# ------------------------------------------------------------------------------
# C1, C2, CL and Crep with a ring of dummies
# ------------------------------------------------------------------------------

mim_array {
    C1 {15.6  X    VIN}
    C2 {15.6  X    VOUT}
    CL {15.6  VOUT VSSA}
    CR {15.75 CREP VSSA}
    D  {15.6  VSSA VSSA}
} {
    {D D  D  D  D  D  D}
    {D CL CR C1 C2 D  D}
    {D CR C1 CR C1 CR D}
    {D D  C2 C1 CR CL D}
    {D D  D  D  D  D  D}
}

# ------------------------------------------------------------------------------
# Replica switches
# ------------------------------------------------------------------------------

row VSSA {
    {nfet_01v8 0.42 0.5  IREP REP_CHG CREP}
    {nfet_01v8 0.42 4    IREP CHGB    VSSA}
    {nfet_01v8 0.42 4    CREP REP_RST VSSA}
    {nfet_01v8 0.42 4    VREP SEL     CREP}
    {nfet_01v8 0.42 0.15 CHGB REP_CHG VSSA}
}

# ------------------------------------------------------------------------------
# C4 stage
# ------------------------------------------------------------------------------

# power-up switches, each in its own well
row VOUT {{pfet_01v8_lvt 1 4 X IFB VOUT}}
row VCM  {{pfet_01v8_lvt 1 4 VOUT IFB VCM}}

# loop break
row VSSA {{res_high_po_0p35 0.35 0.7 XG X}}

# feedback element amid its 48 copies
set copy  {nfet_01v8 2 16 IFB IFB VCM}
set dummy {nfet_01v8 2 16 VSSA VSSA VSSA}
for {set r 0} {$r < 7} {incr r} {
    set fingers [list $dummy $copy $copy $copy]
    lappend fingers [expr {$r == 3 ? {nfet_01v8 2 16 VOUT IFB X} : $copy}]
    row VSSA [lappend fingers $copy $copy $copy $dummy]
}

# input pair, ABBA
set plus  {pfet_01v8 10 1 NM VCM TAIL}
set minus {pfet_01v8 10 1 VOUT XG TAIL}
set dummy {pfet_01v8 10 1 TAIL TAIL TAIL}
set fingers [list $dummy]
for {set k 0} {$k < 16} {incr k} { lappend fingers $plus $minus $minus $plus }
row TAIL [lappend fingers $dummy]

# mirror load
set dummy {nfet_01v8 8 16 VSSA VSSA VSSA}
row VSSA [list $dummy {nfet_01v8 8 16 NM NM VSSA} {nfet_01v8 8 16 VOUT NM VSSA} $dummy]

# ------------------------------------------------------------------------------
# Trim DAC
# ------------------------------------------------------------------------------

# logic-level buffers, and the replica's CHG inverter
set pfets {{pfet_01v8 0.42 1 CHGB REP_CHG VDDA}}
set nfets {}
foreach bit {D4 D3 D2 D1 D0 REP_ON REP_HALF} {
    lappend pfets [list pfet_01v8 1 0.5 ${bit}_N $bit VDDA] [list pfet_01v8 1 0.5 ${bit}_P ${bit}_N VDDA]
    lappend nfets [list nfet_01v8 0.5 0.5 ${bit}_N $bit VSSA] [list nfet_01v8 0.5 0.5 ${bit}_P ${bit}_N VSSA]
}
row VSSA $nfets
row VDDA $pfets

# steering switches
set switches {
    {pfet_01v8 0.42 1 TAIL VSSA       TK}
    {pfet_01v8 0.42 1 IFB  VSSA       FK}
    {pfet_01v8 0.42 1 RSUM VSSA       RK}
    {pfet_01v8 0.42 1 RSUM REP_HALF_P RH}
    {pfet_01v8 0.42 1 VSSA REP_HALF_N RH}
    {pfet_01v8 0.42 1 IREP REP_ON_N   RSUM}
    {pfet_01v8 0.42 1 VSSA REP_ON_P   RSUM}
}
foreach bit {0 1 2 3 4} {
    foreach {group out} {T TAIL F IFB R RSUM} {
        lappend switches [list pfet_01v8 0.42 1 $out D${bit}_N $group$bit]
        lappend switches [list pfet_01v8 0.42 1 VSSA D${bit}_P $group$bit]
    }
}
row VDDA $switches

# bias line diode
set dummy {pfet_01v8 51.5 0.5 VDDA VDDA VDDA}
row VDDA [concat [list $dummy] [lrepeat 8 {pfet_01v8 51.5 0.5 IBAND IBAND VDDA}] [list $dummy]]

# unit fingers: tail, feedback and replica groups on one bias line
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
        lappend fingers [expr {$drain eq "-" ? $dummy : [list pfet_01v8 7.5 10.6 $drain IBAND VDDA]}]
    }
    lappend lines [lappend fingers $dummy]
}
foreach {lower upper} $lines { row VDDA $lower $upper }

# ------------------------------------------------------------------------------
# Spine, ports and output
# ------------------------------------------------------------------------------

draw_spine {VIN VCM IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF REP_RST REP_CHG SEL VREP VOUT VDDA VSSA}
select top cell
puts "band [box size] internal units"
gds write $top.gds
quit -noprompt
