# ==============================================================================
# merge_fingers.tcl -- extracted fingers back into multi-finger devices
# ==============================================================================

# Magic writes every finger as its own device, which makes the band six times
# slower to simulate than its schematic. Fingers on the same four nets with the
# same size become one device of nf fingers and summed junctions, as the
# schematic draws them, so each group keeps one mismatch draw scaled by its area.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# SPICE scale suffixes that Magic writes
set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 "" 1}

proc parameters {words} {
    global scales
    set values [dict create]
    foreach word $words {
        if {![regexp -nocase {^([a-z]+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)$} $word -> key number suffix]} {
            fail "cannot read parameter '$word'"
        }
        dict set values $key [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $values $key]} { fail "device parameter $key missing" }
    }
    return $values
}

if {[llength $argv] != 2} { fail "usage: tclsh merge_fingers.tcl IN OUT" }
lassign $argv input output
if {[catch {open $input} handle]} { fail "cannot open $input" }
set lines [split [read $handle] "\n"]
close $handle

# ------------------------------------------------------------------------------
# Group fingers
# ------------------------------------------------------------------------------

set order   {}
set devices [dict create]
set other   {}
set fingers 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {X*} $line] && [llength $words] == 12
            && [string match {sky130_fd_pr__[pn]fet*} [lindex $words 5]]} {
        lassign $words name drain gate source body model
        set values [parameters [lrange $words 6 end]]
        set ends [lsort [list $drain $source]]
        set key [list $gate $body $model [dict get $values w] [dict get $values l] $ends]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create name $name drain $drain source $source \
                nf 0 ad 0.0 pd 0.0 as 0.0 ps 0.0]
        }
        set group [dict get $devices $key]

        # a finger drawn the other way round brings its drain junction to the source side
        if {$drain eq [dict get $group drain]} {
            set near {ad pd as ps}
        } else {
            set near {as ps ad pd}
        }
        foreach key_out {ad pd as ps} key_in $near {
            dict set group $key_out [expr {[dict get $group $key_out] + [dict get $values $key_in]}]
        }
        dict set group nf [expr {[dict get $group nf] + 1}]
        dict set devices $key $group
        incr fingers
    } elseif {[string match {.ends*} $line]} {
        set tail $line
    } else {
        lappend other $line
    }
}
if {$fingers == 0 || ![info exists tail]} { fail "$input holds no MOS finger or no .ends" }

# ------------------------------------------------------------------------------
# Write merged netlist
# ------------------------------------------------------------------------------

set out [open $output w]
puts $out "* [file tail $output] -- written by layout/merge_fingers.tcl from [file tail $input]"
foreach line $other {
    if {$line ne ""} { puts $out $line }
}
foreach key $order {
    lassign $key gate body model width length
    set group [dict get $devices $key]
    set nf [dict get $group nf]
    puts $out [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
        [dict get $group name] [dict get $group drain] $gate [dict get $group source] $body $model \
        [dict get $group ad] [dict get $group pd] [dict get $group as] [dict get $group ps] \
        [expr {$width * $nf}] $length $nf]
}
puts $out $tail
close $out
puts "merge_fingers: $fingers fingers into [llength $order] devices"
