#!/usr/bin/env tclsh
# known_misses.tcl LOG LIST: exits 1 if the tcltest log LOG shows a failed test that is not
# named in LIST (lines "NAME  reason"; # starts a comment), or if the log has no closing
# "N passed, N failed" line; prints each listed miss with its reason.
lassign $argv log list
if {[catch {open $log} ch]} { puts "known_misses: cannot read $log"; exit 1 }
set text [read $ch]; close $ch
set known [dict create]
if {![catch {open $list} ch]} {
    foreach line [split [read $ch] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set known [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $ch
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> np nf]} {
    puts "known_misses: the test log has no closing 'N passed, N failed' line"; exit 1
}
set failed [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text]
set bad 0
foreach {- name} $failed {
    if {[dict exists $known $name]} {
        puts "known miss: $name ([dict get $known $name])"
    } else {
        puts "unlisted failure: $name"; incr bad
    }
}
if {$nf > 0 && [llength $failed] == 0} { puts "known_misses: $nf failed but no test was named"; exit 1 }
exit [expr {$bad > 0}]
