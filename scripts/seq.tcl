#!/usr/bin/env tclsh
# ---- seq.tcl: the sequencer's bench and reset test in Icarus, a sign-off command bench --------
# Run from the project's root: tclsh scripts/seq.tcl. Builds into $SIGNOFF_DIR when signoff sets
# it, else into build/seq-bench. Prints failures and reset_unknowns (name = number); exits
# non-zero, printing neither, if a bench does not compile, does not finish, or prints no result.

set bench seq
proc fail {msg} { puts "$::bench: $msg"; exit 1 }

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build seq-bench]
}
file mkdir $dir

# Icarus 13 from PATH (the one in /usr/bin is older); a run longer than this is a failure.
set timeout_s 300

proc slurp {path} {
    if {[catch {open $path} ch]} { fail "cannot read $path" }
    set t [read $ch]; close $ch; return $t
}

# Compiles and runs one bench; returns its log. Any compile error, non-zero exit or time-out fails.
proc run_bench {name top sources} {
    global root dir timeout_s
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    file delete -force $vvp $log
    set srcs {}
    foreach s $sources { lappend srcs [file join $root $s] }
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$srcs >& [file join $dir $name.compile.log]}]} {
        fail "$name: iverilog failed (see [file join $dir $name.compile.log])"
    }
    if {![file exists $vvp]} { fail "$name: iverilog wrote no $vvp" }
    if {[catch {exec timeout $timeout_s vvp -n $vvp >& $log} err opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        if {$code eq "124"} { fail "$name: no result in $timeout_s s (see $log)" }
        fail "$name: vvp failed: $err (see $log)"
    }
    return [slurp $log]
}

# The one value of `key = N` in a log, which must also say how many checks it made.
proc result {name text key countre} {
    set hits [regexp -all -inline -line "^$key = (\[0-9\]+)\$" $text]
    if {[llength $hits] != 2} { fail "$name: expected one line '$key = N', found [expr {[llength $hits] / 2}]" }
    if {![regexp -line $countre $text -> n] || $n <= 0} { fail "$name: no checks were counted" }
    return [lindex $hits 1]
}

# The benches' own `timescale comes first, so the RTL takes theirs.
set blog [run_bench fratail_seq_tb fratail_seq_tb {tb/fratail_seq_tb.sv rtl/fratail_seq.sv}]
set rlog [run_bench fratail_seq_reset_tb fratail_seq_reset_tb \
              {tb/fratail_seq_reset_tb.sv rtl/fratail_seq.sv rtl/fratail_seq_sim.sv}]
set failures [result fratail_seq_tb $blog failures {^seq_bench: ([0-9]+) checks}]
set unknowns [result fratail_seq_reset_tb $rlog reset_unknowns {^seq_reset: ([0-9]+) samples}]

# The benches' per-case lines and their first failures, for the log (the rest in the logs);
# then the figures.
proc echo {prefix text keep first} {
    set n 0
    foreach line [split $text \n] {
        if {[string match $keep $line]} { puts "$prefix $line" }
        if {[string match $first $line] && [incr n] <= 10} { puts "$prefix $line" }
    }
}
echo seq_bench $blog "case *" "FAIL *"
echo seq_reset $rlog "power-on *" "UNKNOWN *"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
