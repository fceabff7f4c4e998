# ==============================================================================
# godet_cal.tcl -- OpenROAD flow of the calibration sequencer
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source $here/figures.tcl

foreach {name value} {PDK_ROOT /opt/pdk FLOW_HOME /opt/orfs/flow} {
    if {![info exists env($name)]} { set env($name) $value }
}

set work    $root/build/flow
set place   sky130hd/godet_cal/base
set log     $work/flow.log
set started [clock seconds]

# ------------------------------------------------------------------------------
# Stock flow, synthesis to the final GDS
# ------------------------------------------------------------------------------

# Every run starts from an empty folder, because ORFS does not rebuild a stage
# when only its settings have changed
file delete -force $work
file mkdir $work
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$here/config.mk \
                WORK_HOME=$work NUM_CORES=2 >& $log}]} {
    puts stderr "godet_cal flow failed, see $log"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures of the routed block
# ------------------------------------------------------------------------------

if {[catch {
    set setup      [worst_slack [read_report $work/reports/$place/godet_cal_setup.rpt] slow]
    set hold       [worst_slack [read_report $work/reports/$place/godet_cal_hold.rpt] fast]
    set violations [route_violations [read_report $work/logs/$place/5_2_route.log]]
} message]} {
    puts stderr "godet_cal flow: $message"
    exit 1
}

puts stderr "godet_cal flow: [expr {[clock seconds] - $started}] s, log in $log"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
