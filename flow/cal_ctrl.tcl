#!/usr/bin/env tclsh
# Calibration controller flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing $path"
    }
    return $path
}

# Locate the project, the stock flow and the run folder
set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
file delete -force $work
file mkdir $work

# Run the stock flow to the final database
set env(TMPDIR) /tmp
set log [file join $work flow.log]
puts "flow: synthesis to routing in $work"
set started [clock seconds]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
                 FLOW_HOME=$flow_home NUM_CORES=2 finish >& $log}]} {
    catch {exec tail -n 30 $log} tail
    puts stderr $tail
    fail "the stock flow stopped, see $log"
}
puts "flow: stock flow done in [expr {[clock seconds] - $started}] s"

set results [file join $work results sky130hd cal_ctrl base]
set logs [file join $work logs sky130hd cal_ctrl base]
set odb [need [file join $results 6_final.odb]]
set spef [need [file join $results 6_final.spef]]
need [file join $results 6_final.gds]
set route_log [need [file join $logs 5_2_route.log]]

# Read the violations left by the last detailed routing iteration
set violations ""
set handle [open $route_log]
foreach line [split [read $handle] \n] {
    if {[regexp {DRT-0199\]\s+Number of violations = (\d+)} $line -> count]} {
        set violations $count
    }
}
close $handle
if {$violations eq ""} {
    fail "no violation count in $route_log"
}

# Time the routed database at both corners with the project's constraints and extracted parasitics.
# The two libraries must stay those of SLOW_LIB_FILES and FAST_LIB_FILES in config.mk.
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set timing_script [file join $work timing.tcl]
set handle [open $timing_script w]
puts $handle [string map [list @LIBERTY@ $liberty @ODB@ $odb @SDC@ $root/flow/cal_ctrl.sdc @SPEF@ $spef] {
define_corners slow fast
read_liberty -corner slow @LIBERTY@/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast @LIBERTY@/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@
if {![check_setup -verbose -no_clock -no_input_delay -no_output_delay -unconstrained_endpoints -loops]} {
    error "the constraints leave part of the design untimed"
}
foreach corner {slow fast} {
    puts [format "timing: %s setup %.3f" $corner [sta::worst_slack -scene $corner -max]]
    puts [format "timing: %s hold %.3f" $corner [sta::worst_slack -scene $corner -min]]
}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}
puts "timing: cells $cells"
report_design_area
}]
close $handle
set timing_log [file join $work timing.log]
if {[catch {exec openroad -no_init -exit $timing_script >& $timing_log}]} {
    catch {exec tail -n 20 $timing_log} tail
    puts stderr $tail
    fail "timing stopped, see $timing_log"
}

# Collect slack at both corners, the cell count and the area
set handle [open $timing_log]
set text [read $handle]
close $handle
set worst ""
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![regexp "timing: $corner $check (-?\[0-9.\]+)\n" $text -> slack]} {
            fail "no $check slack at the $corner corner in $timing_log"
        }
        puts "flow: $corner $check slack $slack ns"
        if {$slack >= 31.25} {
            fail "$check slack at the $corner corner exceeds the clock period, so nothing was timed"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
}
if {![regexp {timing: cells (\d+)} $text -> cells]} {
    fail "no cell count in $timing_log"
}
if {![regexp {Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} $text -> area utilization]} {
    fail "no design area in $timing_log"
}
puts "flow: $cells cells, $area um2 at $utilization% utilization"

puts "slack_ns = $worst"
puts "violations = $violations"
