#!/usr/bin/env tclsh
# ---- pd.tcl: the power-down bench (signoff/fratail.toml), a sign-off command bench ----
# Runs benches/pd.sp and benches/pd_seq.sp at the sign-off's point and prints every figure of
# both, idd_ua the sum of their sleep currents (doc/benches.md); fails, printing no idd_ua, if
# either run does.
set bench pd
source [file join [file dirname [info script]] decks.tcl]
sequencer_view
deck pd benches/pd.sp
deck pd_seq benches/pd_seq.sp
lassign [run pd] mac -
lassign [run pd_seq] seq -
set idd_macro [need $mac idd_ua pd]
set idd_seq [need $seq idd_seq_ua pd_seq]
if {[need $seq seq_sleep_ok pd_seq] != 1} { fail "the sequencer is not in its sleep state" }
dict for {k x} $mac { if {$k ne "idd_ua"} { puts "$k = $x" } }
dict for {k x} $seq { puts "$k = $x" }
puts "idd_macro_ua = $idd_macro"
puts "cpu_s = [cpu_s]"
puts [format "idd_ua = %.6g" [expr {$idd_macro + $idd_seq}]]
