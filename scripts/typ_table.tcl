#!/usr/bin/env tclsh
# typ_table.tcl DIR: prints the `make typ` table, a row per bank code, from the wake bench's
# runs that `signoff sim ... wake --corner tt --at code=...` left under DIR
# (DIR/spec/wake/tt_code_N_vtune_V/command.log, lines "name = number").
# Fails if no run is found or any run lacks a figure.
lassign $argv dir
set logs [glob -nocomplain $dir/spec/wake/tt_code_*/command.log]
if {[llength $logs] == 0} { puts stderr "typ_table: no wake runs under $dir/spec/wake"; exit 1 }
set figs {f_mhz amp_mv idd_ma power_mw amp_err_pct df_mhz}
set rows {}
set bad 0
foreach log $logs {
    if {![regexp {tt_code_(\d+)} $log -> code]} continue
    set ch [open $log]; set text [read $ch]; close $ch
    set row [list $code]
    foreach f $figs {
        if {[regexp -line "^$f = (\\S+)$" $text -> v]} { lappend row $v } else { lappend row missing; incr bad }
    }
    lappend rows $row
}
puts [format "%-5s %10s %10s %10s %10s %12s %10s" code f_MHz amp_mV idd_mA power_mW amp_err_pct df_MHz]
foreach row [lsort -integer -index 0 $rows] { puts [format "%-5s %10s %10s %10s %10s %12s %10s" {*}$row] }
if {$bad} { puts stderr "typ_table: $bad figures missing (a failed run prints none; see its command.log)" }
exit [expr {$bad > 0}]
