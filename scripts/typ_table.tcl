#!/usr/bin/env tclsh
# typ_table.tcl VALUES.CSV: prints the `make typ` table, a row per bank code, from the values
# that `signoff sim ... wake --at code=...` wrote (build/signoff/typ/spec/values.csv).
# Fails if the file is missing or any code lacks a figure.
package require csv
lassign $argv path
if {[catch {open $path} ch]} { puts stderr "typ_table: cannot read $path"; exit 1 }
set rows [split [string trim [read $ch]] \n]; close $ch
set head [csv::split [lindex $rows 0]]
set table [dict create]
foreach row [lrange $rows 1 end] {
    set r [dict create]
    foreach k $head v [csv::split $row] { dict set r $k $v }
    set text [join [dict values $r] ,]
    if {![regexp {code=(\d+)} $text -> code]} continue
    foreach fig {f_mhz amp_mv idd_ma power_mw amp_err_pct df_mhz} {
        if {[dict exists $r figure] && [string match "*$fig" [dict get $r figure]]} {
            dict set table $code $fig [dict get $r value]
        }
    }
}
if {[dict size $table] == 0} { puts stderr "typ_table: no wake figures by code in $path (columns: $head)"; exit 1 }
puts [format "%-5s %10s %10s %10s %10s" code f_MHz amp_mV idd_mA power_mW]
set bad 0
foreach code [lsort -integer [dict keys $table]] {
    set out [list $code]
    foreach fig {f_mhz amp_mv idd_ma power_mw} {
        if {[dict exists $table $code $fig]} { lappend out [dict get $table $code $fig] } else { lappend out missing; incr bad }
    }
    puts [format "%-5s %10s %10s %10s %10s" {*}$out]
}
exit [expr {$bad > 0}]
