# ---- decks.tcl: writing and running the macro's plain decks from a sign-off command bench ------
# Sourced by scripts/wake.tcl and scripts/sequences.tcl; set ::bench to the bench's name first.
# A deck is written into the run's folder with the corner's header and netlist, the sequencer's
# view inlined (its compiled RTL named from the run's folder), $ROOT filled in, and the point's
# parameters after the bench's own. A run fails on any ngspice error or failed measure.

proc fail {msg} { puts "$::bench: $msg"; exit 1 }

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

# The stress probes, from the very netlist that this run simulates: stress_vco.inc for a deck
# whose xdut is fratail_vco, stress_macro.inc for one whose xdut is the macro.
proc stress_probes {} {
    global root dir
    set nets [list $::env(SIGNOFF_NETLIST) $root/spice/fratail.spice $root/spice/fratail_ind.spice]
    foreach {top inc} {fratail_vco stress_vco.inc fratail stress_macro.inc} {
        if {[catch {exec tclsh $root/scripts/stress_probes.tcl $top $dir/$inc {*}$nets} err]} {
            fail "stress probes for $top: $err"
        }
    }
}

# d_cosim reads the compiled sequencer from the run's own folder.
proc sequencer_view {} {
    global root dir
    set vvp $root/build/seq/fratail_seq_sim.vvp
    if {![file exists $vvp]} { fail "$vvp is missing (make netlist builds it)" }
    file copy -force $vvp $dir/fratail_seq_sim.vvp
}

# Write a deck: the title, the corner's header and the cells, the bench's own lines with $ROOT
# and the sequencer's path filled in, and the point's parameters last (the last .param wins).
proc deck {name template} {
    global root dir code vtune
    set body [slurp $root/$template]
    set title [lindex [split $body \n] 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    # The sequencer's view goes in whole: ngspice fills in no environment variable inside a
    # model's string (and lower-cases it).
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

# Run a deck; any error or failed measure fails the bench. Returns {values notes}: a dict of
# name = number, and the lines that say which device set a stress figure.
proc run {name} {
    global dir
    # ngspice runs in the run's folder, where d_cosim finds ./fratail_seq_sim.vvp. Its exit
    # code alone is not trusted either way: the log decides below.
    catch {exec sh -c "cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1"}
    set log [slurp $dir/$name.log]
    # ngspice's own "gmin stepping failed" notes on the way to an operating point are not
    # errors; whether the operating point converged is printed (op_converged).
    set bad [regexp -all -inline -line {^.*(?:Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted|out of interval|mismatched|can not be reused|upper limit|lower limit|no such vector|is not available).*$} $log]
    if {[llength $bad] > 0} { fail "$name run: [lindex $bad 0] (see $dir/$name.log)" }
    set values [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $log] { dict set values $k $v }
    if {[dict size $values] == 0} { fail "$name run printed no figure (see $dir/$name.log)" }
    set notes [regexp -all -inline -line {^(?:\w+ )?stress set by .*$} $log]
    # R10: a failed operating point silently becomes a transient one; say whether it did.
    dict set values ${name}_op_converged [expr {[string first "Transient op started" $log] < 0 ? 1 : 0}]
    return [list $values $notes]
}

# The woken run's waveform (wrdata: time v(vd) time v(fc) time v(ready)) reduced to one line a
# nanosecond: the window's peak |TP - TN|, and FC and READY at its end; the waveform is deleted.
proc write_envelope {wave out} {
    if {[catch {open $wave} in]} { fail "no waveform $wave" }
    set ch [open $out w]
    puts $ch "# the wake envelope: generated by scripts/wake.tcl (decks.tcl, write_envelope) from one woken run"
    puts $ch "# $::env(SIGNOFF_CORNER), code [expr {int($::code)}], VTUNE $::vtune; PD falls at 37.2 ns"
    puts $ch "# t_ns  peak_vd_v  fc_v  ready_v"
    set bin 0; set peak 0.0; set fc 0.0; set rdy 0.0; set n 0
    while {[gets $in line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 6 || ![string is double -strict [lindex $w 0]]} continue
        lassign $w t vd - fc - rdy
        set b [expr {int(floor($t * 1e9))}]
        if {$b != $bin} {
            puts $ch [format "%d %.5f %.4f %.4f" $bin $peak $fc $rdy]
            set bin $b; set peak 0.0
        }
        if {abs($vd) > $peak} { set peak [expr {abs($vd)}] }
        incr n
    }
    close $in
    puts $ch [format "%d %.5f %.4f %.4f" $bin $peak $fc $rdy]
    close $ch
    if {$n < 1000} { fail "the waveform $wave has $n points" }
    file delete $wave
}

proc need {d k who} {
    if {![dict exists $d $k]} { fail "the $who run printed no $k" }
    return [dict get $d $k]
}

# CPU seconds of this script and the simulators it has waited for (Linux /proc).
proc cpu_s {} {
    set fh [open /proc/self/stat]; set s [read $fh]; close $fh
    set f [string range $s [expr {[string last ")" $s] + 2}] end]
    return [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / 100.0}]
}
