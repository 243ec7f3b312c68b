#!/usr/bin/env tclsh
# wake.tcl: the wake bench, a sign-off command bench (signoff/fratail.toml).
#
# Runs two plain ngspice decks at the sign-off's corner, code and VTUNE and combines them:
#   benches/wake_ref.sp    fratail_vco held awake (EN high, FC low), slow nodes started at
#                          their running averages: the steady amplitude, frequency and power;
#   benches/wake_woken.sp  the macro with the sequencer's RTL (d_cosim), woken from sleep.
# Two decks, because Icarus's VVP runs once in an ngspice session: a deck with the reference's
# passes and the woken run would have to run the co-simulation again, which d_cosim refuses.
# Prints (name = number): amp_err_pct = |A_woken(1 us) / A_ref - 1| * 100,
# df_mhz = |f_woken(2.0-2.1 us) - f_ref|, stress_v = the larger of the two runs' worst
# |vgs|, |vgd|, |vds| over every 1.8 V device, power_mw, f_mhz, amp_mv, idd_ma (the reference),
# ready_ns and ready_amp_err_pct = |A_woken(10 ns before READY rises) / A_ref - 1| * 100 (S4),
# the residuals at FC release against the reference's running averages (R8), and every other
# figure that the two decks print. At tt's nominal points (no mismatch) the woken run also leaves
# wake_envelope.txt in the run's folder: the envelope, FC and READY each nanosecond, for the
# datasheet. Exits non-zero, printing no row figure, if either run
# reports an ngspice error or a failed measure, or if FC sat mid-rail for over 1 ns (R6).

set bench wake
source [file join [file dirname [info script]] decks.tcl]
stress_probes
sequencer_view

deck ref benches/wake_ref.sp
deck woken benches/wake_woken.sp
# The wake envelope for the datasheet: at tt without mismatch only (a 210,000-point waveform a
# run, reduced here to one line a nanosecond and then deleted).
set envelope [expr {$::env(SIGNOFF_CORNER) eq "tt" && ![regexp -line {^\.param MC_MM_SWITCH=1} [slurp $::env(SIGNOFF_HEADER)]]}]
if {$envelope} {
    set t [slurp $dir/woken.sp]
    set at [string last "\n.endc" $t]
    set t "[string range $t 0 $at]wrdata woken_wave.txt v(vd) v(xdut.fc) v(ready)\n[string range $t [expr {$at + 1}] end]"
    set ch [open $dir/woken.sp w]; puts -nonewline $ch $t; close $ch
}
lassign [run ref] ref refnotes
lassign [run woken] wok woknotes
if {$envelope} { write_envelope $dir/woken_wave.txt $dir/wake_envelope.txt }

# READY (S4): low until FC falls, and not before the amplitude is within 10% of its steady value.
set rlow [need $wok ready_low_v woken]
if {$rlow > 0.1 * $vdd} { fail "READY rose to $rlow V before FC fell" }

# R6: FC mid-rail.
set mid [need $wok fc_mid_ns woken]
if {$mid > 1.0} { fail "FC sat between 10% and 90% of VDD for $mid ns (over 1 ns)" }

# Everything each run printed, under its run's prefix where the names would clash.
dict for {k v} $ref { if {$k ni {stress_v stress_t_ns}} { puts "$k = $v" } }
puts "ref_stress_v = [need $ref stress_v ref]"
dict for {k v} $wok {
    if {[string match fc?_* $k]} continue
    if {$k in {stress_v stress_t_ns}} { puts "woken_$k = $v"; continue }
    puts "$k = $v"
}
foreach n [concat $refnotes] { puts "ref $n" }
foreach n [concat $woknotes] { puts "woken $n" }

# R8: residuals at FC release against the reference's running averages.
foreach n {vbn vdc vvb g1 g2 v1 v2} {
    set r [need $ref avg_$n ref]
    set b [need $wok fcb_$n woken]
    set a [need $wok fca_$n woken]
    puts [format "res_%s_before_mv = %.4f" $n [expr {1000.0 * ($b - $r)}]]
    puts [format "res_%s_after_mv = %.4f" $n [expr {1000.0 * ($a - $r)}]]
    if {$r != 0} { puts [format "res_%s_after_pct = %.4f" $n [expr {100.0 * ($a - $r) / $r}]] }
}

# The rows' figures.
set aref [need $ref amp_mv ref]
set fref [need $ref f_mhz ref]
if {$aref <= 0} { fail "the reference does not oscillate (amp_mv = $aref)" }
set amp_err [expr {100.0 * abs([need $wok amp_woken_mv woken] / $aref - 1.0)}]
set df [expr {abs([need $wok f_woken_mhz woken] - $fref)}]
set sref [need $ref stress_v ref]
set swok [need $wok stress_v woken]
puts [format "ready_amp_err_pct = %.4f" [expr {100.0 * abs([need $wok amp_ready_mv woken] / $aref - 1.0)}]]
puts [format "amp_err_pct = %.4f" $amp_err]
puts [format "df_mhz = %.4f" $df]
puts [format "stress_v = %.4f" [expr {max($sref, $swok)}]]
puts "stress_run = [expr {$swok >= $sref ? 1 : 0}]"
puts "cpu_s = [cpu_s]"
