#!/usr/bin/env tclsh
# ---- sequences.tcl: the sequences bench (signoff/fratail.toml), a sign-off command bench ----
# Runs benches/sequences.sp on the macro with the sequencer's RTL and prints its figures; fails
# unless the sequence ran as meant (FC low at the entry from running, high through both entries
# inside the window, low before the awake glitch and high after it, the tank swinging before and
# after it, never mid-rail for over 1 ns).
set bench sequences
source [file join [file dirname [info script]] decks.tcl]
stress_probes
sequencer_view
deck seq benches/sequences.sp
lassign [run seq] v notes
foreach k {fc_low_at_entry fc_high_inside fc_mid_ns stress_v fc_low_before_glitch fc_high_after_glitch amp_before_glitch_mv amp_after_glitch_mv} { need $v $k seq }
if {[dict get $v fc_low_at_entry] != 1} { fail "FC was not low before the entry from running" }
if {[dict get $v fc_high_inside] != 1} { fail "FC fell inside a window that the bench meant to cut short" }
if {[dict get $v fc_low_before_glitch] != 1} { fail "FC was not low before the awake glitch" }
if {[dict get $v fc_high_after_glitch] != 1} { fail "FC did not stay high after the awake glitch (no new window)" }
if {[dict get $v amp_before_glitch_mv] < 100} { fail "the oscillator was not running before the awake glitch" }
if {[dict get $v amp_after_glitch_mv] < 100} { fail "the oscillator did not run again after the awake glitch" }
if {[dict get $v fc_mid_ns] > 1.0} { fail "FC sat between 10% and 90% of VDD for [dict get $v fc_mid_ns] ns" }
dict for {k x} $v { puts "$k = $x" }
foreach n $notes { puts $n }
puts "cpu_s = [cpu_s]"
