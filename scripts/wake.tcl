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
# the residuals at FC release against the reference's running averages (R8), and every other
# figure that the two decks print. Exits non-zero, printing no row figure, if either run
# reports an ngspice error or a failed measure, or if FC sat mid-rail for over 1 ns (R6).

proc fail {msg} { puts "wake: $msg"; exit 1 }

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { fail "$v is not set (run through signoff)" }
}
set root [pwd]
# spice/fratail.spice names the inductor's file from $ROOT, which ngspice reads from the
# environment in a nested .include.
set ::env(ROOT) $root
set dir $::env(SIGNOFF_DIR)
set code  [expr {[info exists ::env(SIGNOFF_CODE)]  ? $::env(SIGNOFF_CODE)  : 8}]
set vtune [expr {[info exists ::env(SIGNOFF_VTUNE)] ? $::env(SIGNOFF_VTUNE) : 0.75}]
set vdd $::env(SIGNOFF_VDD)

proc slurp {path} {
    if {[catch {open $path} ch]} { fail "cannot read $path" }
    set t [read $ch]; close $ch; return $t
}

# The stress probes, from the very netlist that this run simulates.
set nets [list $::env(SIGNOFF_NETLIST) $root/spice/fratail.spice $root/spice/fratail_ind.spice]
foreach {top inc} {fratail_vco stress_vco.inc fratail stress_macro.inc} {
    if {[catch {exec tclsh $root/scripts/stress_probes.tcl $top $dir/$inc {*}$nets} err]} {
        fail "stress probes for $top: $err"
    }
}
# d_cosim reads the compiled sequencer from the run's own folder.
set vvp $root/build/seq/fratail_seq_sim.vvp
if {![file exists $vvp]} { fail "$vvp is missing (make netlist builds it)" }
file copy -force $vvp $dir/fratail_seq_sim.vvp

# Write a deck: the title, the corner's header and the cells, the bench's own lines with $ROOT
# and the sequencer's path filled in, and the point's parameters last (the last .param wins).
proc deck {name template} {
    global root dir code vtune
    set body [slurp $root/$template]
    set title [lindex [split $body \n] 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    # The sequencer's view goes in whole, its compiled RTL named from the run's folder:
    # ngspice fills in no environment variable inside a model's string (and lower-cases it).
    set seq [slurp $root/spice/fratail_seq_cosim.spice]
    set seq [string map [list {$ROOT/build/seq/fratail_seq_sim.vvp} ./fratail_seq_sim.vvp] $seq]
    set body [string map [list {.include $ROOT/spice/fratail_seq_cosim.spice} $seq] $body]
    set body [string map [list {$ROOT} $root] $body]
    set at [string first "\n.control" $body]
    if {$at < 0} { fail "$template has no .control section" }
    set params ".param code=$code vtune=$vtune\n"
    set text "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [string range $body 0 $at] $params [string range $body [expr {$at + 1}] end]
    set ch [open $dir/$name.sp w]; puts $ch $text; close $ch
}

# Run a deck; any error or failed measure fails the bench. Returns a dict of name = number.
proc run {name} {
    global dir
    # ngspice runs in the run's folder, where d_cosim finds ./fratail_seq_sim.vvp.
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1"} err]} {
        # ngspice's exit code alone is not trusted either way: the log decides below.
    }
    set log [slurp $dir/$name.log]
    # ngspice's own "gmin stepping failed" notes on the way to an operating point are not
    # errors; whether the operating point converged is printed (op_converged).
    set bad [regexp -all -inline -line {^.*(?:Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted|out of interval|mismatched|can not be reused|upper limit|lower limit|no such vector|is not available).*$} $log]
    if {[llength $bad] > 0} { fail "$name run: [lindex $bad 0] (see $dir/$name.log)" }
    set values [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $log] { dict set values $k $v }
    if {[dict size $values] == 0} { fail "$name run printed no figure (see $dir/$name.log)" }
    set notes [regexp -all -inline -line {^(?:entry )?stress set by .*$} $log]
    # R10: a failed operating point silently becomes a transient one; say whether it did.
    dict set values ${name}_op_converged [expr {[string first "Transient op started" $log] < 0 ? 1 : 0}]
    return [list $values $notes]
}

deck ref benches/wake_ref.sp
deck woken benches/wake_woken.sp
lassign [run ref] ref refnotes
lassign [run woken] wok woknotes

proc need {d k who} {
    if {![dict exists $d $k]} { fail "the $who run printed no $k" }
    return [dict get $d $k]
}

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
puts [format "amp_err_pct = %.4f" $amp_err]
puts [format "df_mhz = %.4f" $df]
puts [format "stress_v = %.4f" [expr {max($sref, $swok)}]]
puts "stress_run = [expr {$swok >= $sref ? 1 : 0}]"
