#!/usr/bin/env tclsh
# ---- gl_edges.tcl: the gate-level edges bench (signoff/fratail.toml), a sign-off command bench ----
# Runs benches/gl_edges.sp on the macro with the sequencer's gate-level netlist on the kit's
# transistor cells, and prints its figures; fails unless the sequence ran as meant (the sleep
# state at the start and the end, FC high through the window and low at the entry, the tank
# swinging at the entry). Newton starts the operating point at the levels of the sleep state that
# the two parts take alone (benches/gl_edges_vco.sp and gl_edges_seq.sp, run first).
set bench gl_edges
source [file join [file dirname [info script]] decks.tcl]
stress_probes

# The two parts asleep: each node's level, named as in gl_edges.sp (the analog blocks are
# xdut.xvco there, the sequencer xdut.xseq, and the macro's inner nets xdut.*).
deck sleep_vco benches/gl_edges_vco.sp
deck sleep_seq benches/gl_edges_seq.sp
foreach part {sleep_vco sleep_seq} {
    lassign [run $part] v -
    if {[need $v ${part}_op_converged $part] != 1} { fail "the $part operating point did not converge" }
}

set levels [dict create]
set pins {b0 b1 b2 b3 b0s b1s b2s b3s vtune vtunes ibias vbench outp outn pd pds refclk refclks ready}
foreach {part inner macro} {sleep_vco xdut.xvco {tp tn en enb fc fcb} sleep_seq xdut.xseq {}} {
    foreach line [split [slurp $dir/$part.txt] \n] {
        if {![regexp {^\s*(\S+) = (\S+)\s*$} $line -> n x]} continue
        if {![string is double -strict $x] || [regexp {[#()]} $n] || [regexp {^[mlb]\.} $n]} continue
        if {[string match xdut.* $n]} {
            dict set levels $inner.[string range $n 5 end] $x
        } elseif {$n in $macro} {
            dict set levels xdut.$n $x
        } elseif {$n in $pins && ![dict exists $levels $n]} {
            dict set levels $n $x
        }
    }
}
if {[dict size $levels] < 100} { fail "only [dict size $levels] node levels read from the two sleep runs" }

deck edges benches/gl_edges.sp
set text [slurp $dir/edges.sp]
set at [string first "\n.control" $text]
set ns ""
dict for {n x} $levels { append ns ".nodeset v($n)=[format %.6g $x]\n" }
set ch [open $dir/edges.sp w]
puts -nonewline $ch "[string range $text 0 $at]$ns[string range $text [expr {$at + 1}] end]"
close $ch
lassign [run edges] v notes
foreach k {stress_v wake_stress_v entry_stress_v sleep_start_ok fc_high_window fc_low_at_entry amp_at_entry_mv sleep_end_ok edges_op_converged} { need $v $k edges }
if {[dict get $v edges_op_converged] != 1} { fail "the operating point did not converge" }
if {[dict get $v sleep_start_ok] != 1} { fail "the sequencer's cells did not start in the sleep state" }
if {[dict get $v fc_high_window] != 1} { fail "FC was not high through the fast-charge window" }
if {[dict get $v fc_low_at_entry] != 1} { fail "FC was not low before the sleep entry" }
if {[dict get $v amp_at_entry_mv] < 100} { fail "the oscillator was not running at the sleep entry" }
if {[dict get $v sleep_end_ok] != 1} { fail "the sequencer's cells did not reach the sleep state after PD rose" }
puts "nodesets = [dict size $levels]"
dict for {k x} $v { puts "$k = $x" }
foreach n $notes { puts $n }
puts "cpu_s = [cpu_s]"
