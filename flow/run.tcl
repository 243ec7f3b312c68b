#!/usr/bin/env tclsh
# ---- run.tcl: the sequencer through the kit's stock OpenROAD flow, a sign-off command bench ----
# Run from the project's root: tclsh flow/run.tcl (make flow). Works in $SIGNOFF_DIR when signoff
# sets it, else in build/flow; NUM_CORES from the environment, 1 without it. Prints violations,
# setup_slack_ns and hold_slack_ns (name = number) and writes fratail_seq_gl.spice there; exits
# non-zero, printing none of them, if a step fails or a report is missing.

set bench flow
proc fail {msg} { puts "$::bench: $msg"; exit 1 }

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}
set cores [expr {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne "" ? $::env(NUM_CORES) : 1}]
if {![string is integer -strict $cores] || $cores < 1} { fail "NUM_CORES is '$cores'" }
foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set libdir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# The sign-off's sky130hd pair, as flow/config.mk gives the flow.
set corners [list slow $libdir/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
                  fast $libdir/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]
set timeout_s 900

proc slurp {path} {
    if {[catch {open $path} ch]} { fail "cannot read $path" }
    set t [read $ch]; close $ch; return $t
}

# Runs a command with its output in a log; a non-zero exit or a time-out fails the bench.
proc step {name log args} {
    global timeout_s
    if {[catch {exec timeout $timeout_s {*}$args >& $log} err opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        if {$code eq "124"} { fail "$name: no result in $timeout_s s (see $log)" }
        fail "$name failed (see $log)"
    }
}

# A fresh run: ORFS's make would keep a step whose inputs are older than its result, and a
# changed setting in config.mk is not among them.
foreach d {logs objects reports results} { file delete -force [file join $dir $d] }
file delete -force $dir/fratail_seq_final.v $dir/fratail_seq_gl.spice
file mkdir $dir
set ::env(TMPDIR) /tmp
set start [clock milliseconds]
step "the flow" $dir/flow.log make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    WORK_HOME=$dir NUM_CORES=$cores finish drc
set flow_s [expr {([clock milliseconds] - $start) / 1000.0}]

set results $dir/results/sky130hd/fratail_seq/base
set reports $dir/reports/sky130hd/fratail_seq/base
set logs    $dir/logs/sky130hd/fratail_seq/base
foreach f [list $results/6_final.odb $results/6_final.v $results/6_final.spef $results/6_final.gds \
               $reports/5_route_drc.rpt $reports/drt_antennas.log $reports/6_drc.lyrdb $logs/5_2_route.log] {
    if {![file exists $f]} { fail "the flow wrote no [file tail $f]" }
}

# Routing: the detailed router's last report, one "violation type" entry a marker.
set routing [llength [regexp -all -inline -line {^\s*violation type} [slurp $reports/5_route_drc.rpt]]]
# Antenna: the last check after detailed routing (its report lists the nets).
set rlog [slurp $logs/5_2_route.log]
set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $rlog]
set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations} $rlog]
if {![llength $nets] || ![llength $pins]} { fail "5_2_route.log has no antenna check" }
set antenna [lindex $pins end]
set listed [regexp -all -line {^\s*Net:} [slurp $reports/drt_antennas.log]]
if {($antenna == 0) != ($listed == 0)} {
    fail "the antenna report lists $listed nets against $antenna pin violations in the log"
}
# DRC: KLayout's sky130hd deck on the final GDS, one <item> a marker.
set lyrdb [slurp $reports/6_drc.lyrdb]
if {![string match *</report-database>* $lyrdb]} { fail "6_drc.lyrdb is not a whole report" }
set drc [regexp -all {<item>} $lyrdb]

# OpenSTA on the final netlist and SPEF, one corner at a time, with the committed SDC (5% derate).
foreach {corner lib} $corners {
    set log $dir/sta_$corner.log
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIB) $lib
    set ::env(FLOW_SDC) $root/flow/constraint.sdc
    step "OpenSTA at the $corner corner" $log sta -no_init -exit $root/flow/sta.tcl
    set t [slurp $log]
    if {[regexp -line {^(Error|Warning)} $t]} { fail "OpenSTA at the $corner corner: [lindex [regexp -inline -line {^(?:Error|Warning).*$} $t] 0] (see $log)" }
    if {![regexp -line {^worst slack max (\S+)$} $t -> setup($corner)] ||
        ![regexp -line {^worst slack min (\S+)$} $t -> hold($corner)]} {
        fail "OpenSTA at the $corner corner printed no worst slack (see $log)"
    }
}

# The gate-level view: every placed cell, fill and tap included (the flow's 6_final.v leaves
# out cells without signal pins), as SPICE on the kit's transistor cells.
set tcl $dir/write_verilog.tcl
set ch [open $tcl w]
puts $ch "read_db $results/6_final.odb\nwrite_verilog $dir/fratail_seq_final.v"
close $ch
step "write_verilog" $dir/write_verilog.log openroad -no_init -exit $tcl
source $root/flow/gl_spice.tcl
if {[catch {gl::convert $dir/fratail_seq_final.v $libdir/spice/sky130_fd_sc_hd.spice \
        $dir/fratail_seq_gl.spice fratail_seq \
        {pd PD clk REFCLK en EN enb ENB fc FC fcb FCB ready READY} {VDD VSS} \
        "flow/gl_spice.tcl (make flow)" "the flow's final layout (flow/run.tcl)"} r]} {
    fail "gate-level view: $r"
}
lassign $r with without

puts "cells = $with"
puts "cells_without_devices = $without"
puts "flow_s = $flow_s"
puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "drc_violations = $drc"
puts "setup_slack_slow_ns = $setup(slow)"
puts "hold_slack_slow_ns = $hold(slow)"
puts "setup_slack_fast_ns = $setup(fast)"
puts "hold_slack_fast_ns = $hold(fast)"
puts "violations = [expr {$routing + $antenna + $drc}]"
puts "setup_slack_ns = $setup(slow)"
puts "hold_slack_ns = $hold(fast)"
