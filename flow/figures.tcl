# ==============================================================================
# figures.tcl -- slack and violation counts from flow reports
# ==============================================================================

proc read_report {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack over the paths of an OpenSTA report_checks text, every one of
# which must be timed at the named corner
proc worst_slack {text corner} {
    set paths [lrange [split [string map {"\nStartpoint:" \x01} "\n$text"] \x01] 1 end]
    if {![llength $paths]} { error "no path in the timing report" }
    set worst ""
    foreach path $paths {
        if {![regexp -line {^Corner: (\S+)\s*$} $path -> seen]} {
            error "a path names no corner, corner $corner is missing"
        }
        if {$seen ne $corner} { error "a path is timed at corner $seen, not $corner" }
        set lines [regexp -all -inline -line {^.*\mslack\M.*$} $path]
        if {[llength $lines] != 1
                || ![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} [lindex $lines 0] -> slack status]} {
            error "unreadable slack in a path at corner $corner"
        }
        if {($status eq "MET" && $slack < 0) || ($status eq "VIOLATED" && $slack > 0)} {
            error "slack $slack is marked $status"
        }
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return $worst
}

# Violations left after the last pass of the detailed router
proc route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (.*)$} $text]
    if {![llength $counts]} { error "the detailed-route log has no violation count" }
    if {![regexp {^(\d+)\.$} [lindex $counts end] -> count]} {
        error "unreadable violation count '[lindex $counts end]'"
    }
    return $count
}
