# ---- isf.tcl: the arithmetic of fratail's phase-noise estimate (Hajimiri's ISF) ---------------
# Shared by scripts/pnoise.tcl, scripts/shaping.tcl and the tcltest cases.
#
#   reading    read_table (ngspice wrdata, rejected when cut short), read_raw (ascii rawfile)
#   waveforms  crossings, window_phase, period, interp, sample
#   ISF        schedule, pwl, run_isf (the injection runs), gammas, slot_phases
#   sums       pmean, prms, pinterp, white_term, flicker_term, fm_term, db
#   corners    worst
#
# Phase convention: phi = 0 at a rising crossing of the oscillation signal (v(p) - v(n))
# through zero; Gamma(phi) is the phase advance (rad) per unit charge injected INTO the node,
# times q_max: Gamma = dphi * q_max / dq.
package require Tcl 8.6

namespace eval isf {
    variable pi [expr {acos(-1.0)}]
    # Crossings needed in each phase window; a record with fewer is too short.
    variable min_crossings 6
}

# ---------------------------------------------------------------------------- reading

# read_table FILE: an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: column name (lower case) -> list of numbers. A file cut mid-record (a last
# line without its newline, a short row, a non-number) or with no rows is an error.
proc isf::read_table {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {$text eq ""} { error "waveform $file: empty" }
    if {[string index $text end] ne "\n"} { error "waveform $file: truncated (last record cut)" }
    set lines [split [string trimright $text "\n"] "\n"]
    set names [string tolower [lindex $lines 0]]
    set n [llength $names]
    if {$n < 2} { error "waveform $file: no columns" }
    set cols [lrepeat $n {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $n} { error "waveform $file: truncated (row $row has [llength $line] of $n fields)" }
        set i 0
        foreach x $line {
            if {![string is double -strict $x]} { error "waveform $file: row $row: '$x' is not a number" }
            lset cols $i end+1 $x
            incr i
        }
    }
    if {$row < 2} { error "waveform $file: truncated (fewer than two rows)" }
    set t [lindex $cols 0]
    set prev -Inf
    foreach x $t {
        if {$x < $prev} { error "waveform $file: time runs backwards" }
        set prev $x
    }
    set d [dict create]
    foreach name $names col $cols { dict set d $name $col }
    return $d
}

# read_raw FILE: an ngspice ascii rawfile (set filetype=ascii; write FILE). Returns a dict of
# its plots' last set: name (lower case) -> list of real numbers (complex ones: the real part).
proc isf::read_raw {file} {
    set fh [open $file r]
    set lines [split [read $fh] "\n"]
    close $fh
    set names {}
    set nvar 0
    set mode head
    set values {}
    set d [dict create]
    foreach line $lines {
        switch -- $mode {
            head {
                if {[regexp {^No\. Variables:\s+(\d+)} $line -> nvar]} continue
                if {[string match Variables:* $line]} { set mode vars; set names {}; continue }
            }
            vars {
                if {[string match Values:* $line]} { set mode values; set values {}; continue }
                set w [regexp -all -inline {\S+} $line]
                if {[llength $w] >= 2} { lappend names [string tolower [lindex $w 1]] }
            }
            values {
                if {[string match Title:* $line] || [string match Plotname:* $line]} {
                    set mode head; continue
                }
                set w [regexp -all -inline {\S+} $line]
                if {[llength $w] == 0} continue
                # the first value of a point carries its index
                if {[llength $values] % $nvar == 0 && [llength $w] == 2} { set w [lrange $w 1 end] }
                lappend values [lindex [split [lindex $w 0] ,] 0]
                if {[llength $values] % $nvar == 0} {
                    set i 0
                    foreach name $names {
                        dict lappend d $name [lindex $values end-[expr {$nvar - 1 - $i}]]
                        incr i
                    }
                }
            }
        }
    }
    if {[dict size $d] == 0} { error "rawfile $file: no values" }
    return $d
}

# ---------------------------------------------------------------------------- waveforms

# crossings T V ?LEVEL?: times (linear interpolation) where V crosses LEVEL; each as {time dir}
# with dir +1 rising, -1 falling.
proc isf::crossings {t v {level 0.0}} {
    set out {}
    set n [llength $t]
    set t0 [lindex $t 0]
    set v0 [expr {[lindex $v 0] - $level}]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        set v1 [expr {[lindex $v $i] - $level}]
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            if {$v1 != $v0} {
                set tc [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
                lappend out [list $tc [expr {$v1 > $v0 ? 1 : -1}]]
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# signal WAVE P N: the list v(P) - v(N) from a table dict (N may be 0).
proc isf::signal {wave p n} {
    set vp [dict get $wave "v($p)"]
    if {$n eq "0"} { return $vp }
    set out {}
    foreach a $vp b [dict get $wave "v($n)"] { lappend out [expr {$a - $b}] }
    return $out
}

proc isf::in_window {xs t0 t1} {
    set out {}
    foreach x $xs {
        set tc [lindex $x 0]
        if {$tc >= $t0 && $tc <= $t1} { lappend out $x }
    }
    return $out
}

# window_phase XREF XINJ T0 T1 W0: the phase (rad) by which the injected run leads the
# reference, averaged over the crossings of both runs in [T0, T1]. W0 = 2 pi f0. A window with
# too few crossings (a record cut short) is an error.
proc isf::window_phase {xref xinj t0 t1 w0} {
    variable min_crossings
    set a [in_window $xref $t0 $t1]
    if {[llength $a] < $min_crossings} {
        error "waveform too short: [llength $a] crossings in [format %.4g $t0]..[format %.4g $t1] s, $min_crossings needed"
    }
    set sum 0.0
    set k 0
    foreach x $a {
        lassign $x tr dir
        # the injected run's crossing of the same direction nearest to this one
        set best {}
        foreach y $xinj {
            lassign $y ti di
            if {$di != $dir} continue
            if {$best eq {} || abs($ti - $tr) < abs($best - $tr)} { set best $ti }
            if {$ti > $tr + 1e-9} break
        }
        if {$best eq {}} { error "waveform too short: injected run has no crossing near [format %.4g $tr] s" }
        set sum [expr {$sum + $w0 * ($tr - $best)}]
        incr k
    }
    return [expr {$sum / $k}]
}

# period XS T0 T1: the mean period from the rising crossings in [T0, T1] (least squares).
proc isf::period {xs t0 t1} {
    set r {}
    foreach x [in_window $xs $t0 $t1] { if {[lindex $x 1] > 0} { lappend r [lindex $x 0] } }
    set n [llength $r]
    if {$n < 4} { error "waveform too short: $n rising crossings in [format %.4g $t0]..[format %.4g $t1] s" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set i 0
    foreach y $r {
        set sx [expr {$sx + $i}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $i * $i}]; set sxy [expr {$sxy + $i * $y}]
        incr i
    }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# interp T V TX: V at time TX (linear). TX outside the record is an error.
proc isf::interp {t v tx} {
    set n [llength $t]
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} {
        error "waveform too short: [format %.6g $tx] s is outside the record"
    }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    if {$tb == $ta} { return [lindex $v $lo] }
    set f [expr {($tx - $ta) / ($tb - $ta)}]
    return [expr {[lindex $v $lo] * (1 - $f) + [lindex $v $hi] * $f}]
}

# nearest T TX: the time point of T nearest to TX.
proc isf::nearest {t tx} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$tx <= [lindex $t 0]} { return [lindex $t 0] }
    if {$tx >= [lindex $t end]} { return [lindex $t end] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set a [lindex $t $lo]; set b [lindex $t $hi]
    return [expr {($tx - $a) <= ($b - $tx) ? $a : $b}]
}

# average T V T0 T1: time average of V over [T0, T1], the record taken as linear between its
# points (each segment clipped at the window's ends, so a short window is not biased by the
# part of a step it would otherwise leave out). A window outside the record is an error.
proc isf::average {t v t0 t1} {
    if {!($t1 > $t0) || $t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "waveform too short: nothing in [format %.4g $t0]..[format %.4g $t1] s"
    }
    set s 0.0
    set tp {}; set vp {}
    foreach ti $t vi $v {
        if {$tp ne {} && $ti > $t0 && $tp < $t1 && $ti > $tp} {
            set a [expr {max($tp, $t0)}]
            set b [expr {min($ti, $t1)}]
            set k [expr {($vi - $vp) / ($ti - $tp)}]
            set va [expr {$vp + $k * ($a - $tp)}]
            set vb [expr {$vp + $k * ($b - $tp)}]
            set s [expr {$s + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        if {$ti >= $t1} break
        set tp $ti; set vp $vi
    }
    return [expr {$s / ($t1 - $t0)}]
}

# harmonic T V T0 T1 F: magnitude of V's component at frequency F over [T0, T1] (peak).
proc isf::harmonic {t v t0 t1 f} {
    variable pi
    set re 0.0; set im 0.0
    set tp {}; set vp {}
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} continue
        if {$tp ne {}} {
            set tm [expr {0.5 * ($ti + $tp)}]
            set vm [expr {0.5 * ($vi + $vp)}]
            set dt [expr {$ti - $tp}]
            set re [expr {$re + $vm * cos(2 * $pi * $f * $tm) * $dt}]
            set im [expr {$im + $vm * sin(2 * $pi * $f * $tm) * $dt}]
        }
        set tp $ti; set vp $vi
    }
    return [expr {2.0 * hypot($re, $im) / ($t1 - $t0)}]
}

# ---------------------------------------------------------------------------- injection

# schedule T0 PERIOD NPER NSLOTS: injection times. Slot j sits NPER periods after slot j-1,
# plus 1/16 of a period when it starts a new phase, so slots k and 16+k (a second node) share
# a phase and the 16 phases walk once round the cycle. Returns {times t_end}.
proc isf::schedule {t0 period nper nslots} {
    set times {}
    for {set j 0} {$j < $nslots} {incr j} {
        lappend times [expr {$t0 + $j * $nper * $period + ($j % 16) * $period / 16.0}]
    }
    return [list $times [expr {[lindex $times end] + $nper * $period}]]
}

# pwl NAME NODE TIMES Q WIDTH: a current source pushing charge Q into NODE at each time, as
# triangles of base 2*WIDTH (peak Q/WIDTH). Q = 0 gives the reference run's source: the same
# breakpoints at zero amplitude.
proc isf::pwl {name node times q width} {
    set ipk [expr {double($q) / $width}]
    set pts [list 0 0]
    foreach t $times {
        lappend pts [format %.6e [expr {$t - $width}]] 0 [format %.6e $t] [format %.6e $ipk] \
            [format %.6e [expr {$t + $width}]] 0
    }
    set body [join $pts " "]
    return "$name 0 $node PWL($body)"
}

# windows TIMES T_END PERIOD: the phase windows, one before each injection and one at the end:
# each 4 periods long, ending a quarter period (plus the pulse) before the injection.
proc isf::windows {times t_end period width} {
    set w {}
    foreach t [concat $times [list $t_end]] {
        set e [expr {$t - 0.25 * $period - 2 * $width}]
        lappend w [list [expr {$e - 4 * $period}] $e]
    }
    return $w
}

# gammas XREF XINJ TIMES T_END PERIOD WIDTH Q QMAX: Gamma at each slot, from the phase step
# across it (the phase difference in the window after the slot less the one before it).
proc isf::gammas {xref xinj times t_end period width q qmax} {
    variable pi
    set w0 [expr {2 * $pi / $period}]
    set phis {}
    foreach win [windows $times $t_end $period $width] {
        lappend phis [window_phase $xref $xinj {*}$win $w0]
    }
    set g {}
    for {set j 0} {$j < [llength $times]} {incr j} {
        set dphi [expr {[lindex $phis [expr {$j + 1}]] - [lindex $phis $j]}]
        lappend g [expr {$dphi * $qmax / $q}]
    }
    return $g
}

# slot_phases XREF TIMES PERIOD: the phase (0..2pi) of the reference oscillation at each time.
proc isf::slot_phases {xref times period} {
    variable pi
    set out {}
    foreach t $times {
        set last {}
        foreach x $xref {
            lassign $x tc dir
            if {$tc > $t} break
            if {$dir > 0} { set last $tc }
        }
        if {$last eq {}} { error "waveform too short: no rising crossing before [format %.4g $t] s" }
        set frac [expr {fmod(($t - $last) / $period, 1.0)}]
        lappend out [expr {2 * $pi * $frac}]
    }
    return $out
}

# run_isf: the injection runs. CIRCUIT is the deck's body (models, circuit, supplies, start-up
# kick); P N the oscillation signal's nodes; NODES the nodes injected, one set of 16 slots
# each; PERIOD an estimate of the period; DQ the charge (C), at most 1% of q_max (checked).
# The maximum step is 1 ps: at 2 ps the trapezoidal rule's phase error, which differs where
# the two runs' steps differ, scattered Gamma by about 5% and broke the linearity check.
# Three runs: reference (zero-amplitude sources), full charge, half charge on the first
# node (linearity).
# Options: -dir, -tstart, -nper, -width, -save (more vectors written for the reference run),
# -probe (vectors the reference run prints at its time point nearest each of the first 16
# slots, written to no file: a frozen operating point needs them at those points alone),
# -ngspice (a command prefix that runs a deck and returns its log), -tag, -amp_tol (the largest
# change of the first node's amplitude from before the first slot to the end of the last, as a
# fraction; 2% unless given: pnoise asks 0.5%), -opts (.control lines before each tran, such as
# a fixed step), -same_steps (1: the full and half runs must take the reference run's time
# points, else an error: their phase then differs by the charge alone).
# Returns also amp_end (the amplitude at the end) and amp_drift_pct (its change, %).
# Returns a dict: gamma (node -> list), phase (node -> list), qmax, cnode, amp, period,
# lin_pct, times, ref (table of the reference run), probe (16 dicts: time, and vector -> value).
proc isf::run_isf {circuit p n nodes period dq args} {
    variable pi
    array set o {-dir . -tstart 40e-9 -nper 16 -width 3e-12 -maxstep 1e-12 -save {} -probe {} -ngspice isf::ngspice -tag isf -amp_tol 0.02 -opts {} -same_steps 0}
    array set o $args
    set nslots [expr {16 * [llength $nodes]}]
    lassign [schedule $o(-tstart) $period $o(-nper) $nslots] times t_end
    set tstop [expr {$t_end + 2 * $period}]
    set vecs [list "v($p)"]
    if {$n ne "0"} { lappend vecs "v($n)" }
    foreach nd $nodes { if {"v($nd)" ni $vecs} { lappend vecs "v($nd)" } }
    set result [dict create]
    # the half-charge run checks the first node's 16 slots only, so it stops after them
    set t_half [expr {[llength $nodes] > 1 ? [lindex $times 16] : $t_end}]
    foreach run {ref full half} scale {0.0 1.0 0.5} {
        set src {}
        set k 0
        foreach nd $nodes {
            set ts [lrange $times [expr {16 * $k}] [expr {16 * $k + 15}]]
            if {$run ne "half" || $k == 0} {
                lappend src [pwl "Iinj$k" $nd $ts [expr {$scale * $dq}] $o(-width)]
            }
            incr k
        }
        set save $vecs
        set probe {}
        if {$run eq "ref"} {
            set save [concat $vecs $o(-save)]
            foreach v $o(-probe) { if {$v ni $save && $v ni $probe} { lappend probe $v } }
        }
        set stop [expr {$run eq "half" ? $t_half + 2 * $period : $tstop}]
        set file [file join $o(-dir) "$o(-tag)_$run.txt"]
        set deck "* fratail ISF run: $run\n$circuit\n[join $src \n]\n.control\nset num_threads=1\n"
        if {$o(-opts) ne ""} { append deck "$o(-opts)\n" }
        append deck "save [join [concat $save $probe] { }]\n"
        append deck "tran [format %.3e $o(-maxstep)] [format %.6e $stop] 0 [format %.3e $o(-maxstep)]\n"
        append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
        append deck "wrdata $file [join $save { }]\n"
        if {[llength $probe]} { append deck [probe_control [lrange $times 0 15] [concat $save $probe]] }
        append deck ".endc\n.end\n"
        set log [{*}$o(-ngspice) $deck "$o(-tag)_$run"]
        dict set result wave $run [read_table $file]
        if {[llength $probe]} { dict set result probe [probe_values $log 16 [concat $save $probe]] }
    }
    set ref [dict get $result wave ref]
    set t [dict get $ref time]
    if {[lindex $t end] < $t_end - 0.25 * $period} { error "waveform too short: run ends at [lindex $t end] s" }
    if {$o(-same_steps)} {
        # the half run up to its last slot's window (it has no sources on the other nodes, whose
        # breakpoints the reference run takes after it)
        foreach run {full half} tl [list $t_end [expr {$t_half - 2 * $o(-width)}]] {
            set ti [dict get $result wave $run time]
            set nn [llength $ti]
            while {$nn > 0 && [lindex $ti [expr {$nn - 1}]] > $tl} { incr nn -1 }
            if {$nn < 3 || $nn > [llength $t] || [lrange $t 0 [expr {$nn - 1}]] ne [lrange $ti 0 [expr {$nn - 1}]]} {
                error "the $run run did not take the reference run's time points"
            }
        }
    }
    set xref [crossings $t [signal $ref $p $n]]
    # period and amplitude from the reference run, before the first slot and at the end
    set per [period $xref [expr {max($period, $o(-tstart) - 20 * $period)}] [expr {$o(-tstart) - $period}]]
    set sp [dict get $ref "v([lindex $nodes 0])"]
    set a0 [amplitude $t $sp [expr {$o(-tstart) - 8 * $per}] [expr {$o(-tstart) - $per}]]
    set a1 [amplitude $t $sp [expr {$t_end - 8 * $per}] $t_end]
    set drift [expr {100.0 * ($a1 - $a0) / $a0}]
    if {!(abs($a1 - $a0) <= $o(-amp_tol) * $a0)} {
        error "oscillation not settled: amplitude [format %.5g $a0] V before the slots, [format %.5g $a1] V after ([format %+.3f $drift]%, more than [format %.3g [expr {100.0 * $o(-amp_tol)}]]%)"
    }
    dict set result amp_end $a1
    dict set result amp_drift_pct $drift
    # q_max = C x A of the first node: C from the voltage step that the first charge makes
    # across its pulse (no earlier slot has moved the phase yet), A its peak swing about its mean.
    set full [dict get $result wave full]
    set tf [dict get $full time]
    set vf [dict get $full "v([lindex $nodes 0])"]
    set tj [lindex $times 0]
    set t1 [expr {$tj + $o(-width)}]
    set t0 [expr {$tj - $o(-width)}]
    set step [expr {([interp $tf $vf $t1] - [interp $t $sp $t1]) - ([interp $tf $vf $t0] - [interp $t $sp $t0])}]
    set cs [list [expr {$dq / $step}]]
    set cnode [lindex $cs 0]
    set qmax [expr {$cnode * $a0}]
    if {$dq > 0.01 * $qmax * 1.0000001} {
        error "injected charge [format %.3g $dq] C is over 1% of q_max [format %.3g $qmax] C"
    }
    set xfull [crossings $tf [signal $full $p $n]]
    set half [dict get $result wave half]
    set xhalf [crossings [dict get $half time] [signal $half $p $n]]
    set gf [gammas $xref $xfull $times $t_end $per $o(-width) $dq $qmax]
    set gh [gammas $xref $xhalf [lrange $times 0 15] $t_half $per $o(-width) [expr {0.5 * $dq}] $qmax]
    set ph [slot_phases $xref $times $per]
    set num 0.0; set den 0.0
    foreach a [lrange $gf 0 15] b $gh { set num [expr {$num + ($a - $b) ** 2}]; set den [expr {$den + $a * $a}] }
    dict set result lin_pct [expr {100.0 * sqrt($num / $den)}]
    set k 0
    foreach nd $nodes {
        set i0 [expr {16 * $k}]; set i1 [expr {$i0 + 15}]
        dict set result gamma $nd [lrange $gf $i0 $i1]
        dict set result phase $nd [lrange $ph $i0 $i1]
        if {$k == 0} { dict set result gamma_half $nd $gh }
        incr k
    }
    dict set result qmax $qmax
    dict set result cnode $cnode
    dict set result amp $a0
    dict set result period $per
    dict set result times $times
    dict set result t_end $t_end
    dict set result ref $ref
    dict unset result wave
    return $result
}

# probe_control TIMES VECS: .control lines that print each of VECS at the run's own time point
# nearest each of TIMES (the slots sit on the injection sources' breakpoints, so the point is
# the slot itself), 12 digits: the time as "pk_K_t = value" (K the time), then every vector in
# one print, as "VEC[pk_i] = value". Node voltages and device values are the simulator's own,
# not interpolated. (One print a time point: a let and a print a value made about 7,600 new
# vectors in the plot, which took ngspice 19 s a run against 6 s for this.)
proc isf::probe_control {times vecs} {
    set c "set numdgt=12\n"
    set idx {}
    foreach v $vecs { lappend idx "$v\[pk_i\]" }
    set k 0
    foreach tk $times {
        set tk [format %.12e $tk]
        append c "let pk_i = nint(mean(time lt $tk) * length(time))\n"
        append c "if pk_i > 0\nif ($tk - time\[pk_i - 1\]) lt (time\[pk_i\] - $tk)\nlet pk_i = pk_i - 1\nend\nend\n"
        append c "let pk_${k}_t = time\[pk_i\]\nprint pk_${k}_t\n"
        append c "print [join $idx { }]\n"
        incr k
    }
    return $c
}

# probe_values LOG N VECS: the values that probe_control printed: a list of N dicts, each with
# time and every vector of VECS (matched without regard to case: ngspice prints names in lower
# case). A value missing from the log is an error.
proc isf::probe_values {log n vecs} {
    set got [dict create]
    set k {}
    foreach line [split $log \n] {
        if {[regexp {^pk_(\d+)_t\s*=\s*(\S+)\s*$} $line -> kk x]} {
            set k $kk
            dict set got $k,t $x
        } elseif {$k ne {} && [regexp {^(\S+)\[pk_i\]\s*=\s*(\S+)\s*$} $line -> v x]} {
            dict set got $k,[string tolower $v] $x
        }
    }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $got $k,t]} { error "probe: no time point for slot $k" }
        set d [dict create time [dict get $got $k,t]]
        foreach v $vecs {
            set key $k,[string tolower $v]
            if {![dict exists $got $key] || ![string is double -strict [dict get $got $key]]} {
                error "probe: no value of $v at slot $k"
            }
            dict set d $v [dict get $got $key]
        }
        lappend out $d
    }
    return $out
}

# noise_bad RAW: the noise outputs of a .noise plot (read_raw of a rawfile written with
# `set sqrnoise`, so each is a power density) that are not a finite number >= 0 at some
# frequency, as a list of {name value}. A negative density (the kit's thick-oxide nfet when
# fully on computes a negative thermal noise) or nan can never be a noise.
proc isf::noise_bad {raw} {
    set bad {}
    dict for {name vals} $raw {
        if {$name eq "frequency"} continue
        foreach x $vals {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x] || $x < 0} {
                lappend bad [list $name $x]
                break
            }
        }
    }
    return $bad
}

# amplitude T V T0 T1: half the peak-to-peak of V in [T0, T1].
proc isf::amplitude {t v t0 t1} {
    set mx -Inf; set mn Inf
    foreach ti $t vi $v {
        if {$ti < $t0 || $ti > $t1} continue
        if {$vi > $mx} { set mx $vi }
        if {$vi < $mn} { set mn $vi }
    }
    if {$mx == -Inf} { error "waveform too short: nothing in [format %.4g $t0]..[format %.4g $t1] s" }
    return [expr {0.5 * ($mx - $mn)}]
}

# ngspice DECK NAME: run DECK in batch in the current folder; returns the log. A non-zero exit,
# or an error line from the simulator, is an error.
proc isf::ngspice {deck name} {
    set f "$name.sp"
    set fh [open $f w]; puts -nonewline $fh $deck; close $fh
    if {[catch {exec ngspice -b $f 2>@1} log opts]} {
        set fh [open "$name.log" w]; puts $fh $log; close $fh
        error "ngspice $f failed: [lrange [split $log \n] end-8 end]"
    }
    set fh [open "$name.log" w]; puts $fh $log; close $fh
    foreach line [split $log \n] {
        if {[regexp {^(Error|error):} $line] || [string match "*simulation(s) aborted*" $line]
            || [string match "*Timestep too small*" $line]} {
            error "ngspice $f: $line"
        }
    }
    return $log
}

# ---------------------------------------------------------------------------- sums

# The phases PHIS (rad, any order, one cycle) carry VALS; pmean and prms integrate them over the
# cycle with the periodic trapezoid rule, so unevenly spaced phases are weighted by their span.
proc isf::sorted {phis vals} {
    variable pi
    set pairs {}
    foreach p $phis v $vals { lappend pairs [list [expr {fmod(fmod($p, 2 * $pi) + 2 * $pi, 2 * $pi)}] $v] }
    return [lsort -real -index 0 $pairs]
}

proc isf::pmean {phis vals} {
    variable pi
    set s [sorted $phis $vals]
    set n [llength $s]
    if {$n < 2} { error "pmean: fewer than two phases" }
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $s $i] pa va
        lassign [lindex $s [expr {($i + 1) % $n}]] pb vb
        if {$i == $n - 1} { set pb [expr {$pb + 2 * $pi}] }
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($pb - $pa)}]
    }
    return [expr {$sum / (2 * $pi)}]
}

proc isf::prms {phis vals} {
    set sq {}
    foreach v $vals { lappend sq [expr {$v * $v}] }
    return [expr {sqrt([pmean $phis $sq])}]
}

# pinterp PHIS VALS PHI: periodic linear interpolation.
proc isf::pinterp {phis vals phi} {
    variable pi
    set s [sorted $phis $vals]
    set phi [expr {fmod(fmod($phi, 2 * $pi) + 2 * $pi, 2 * $pi)}]
    set n [llength $s]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $s $i] pa va
        lassign [lindex $s [expr {($i + 1) % $n}]] pb vb
        if {$i == $n - 1} { set pb [expr {$pb + 2 * $pi}] }
        set x $phi
        if {$x < $pa} { set x [expr {$x + 2 * $pi}] }
        if {$x >= $pa && $x <= $pb} {
            return [expr {$va + ($vb - $va) * ($x - $pa) / ($pb - $pa)}]
        }
    }
    error "pinterp: phase $phi not bracketed"
}

# white_term PHIS SOUT QMAX DF: (1/2pi) integral of S_out(phi) dphi / (2 qmax^2 dw^2), where
# S_out (A^2/Hz) is the white density at the ISF-weighted output, sum over sources of
# Gamma_eff^2 S_white at that phase.
proc isf::white_term {phis sout qmax df} {
    variable pi
    set dw [expr {2 * $pi * $df}]
    return [expr {[pmean $phis $sout] / (2.0 * $qmax * $qmax * $dw * $dw)}]
}

# flicker_term PHIS GEFF QMAX DF: Hajimiri's 1/f^3 term of one source, whose signed
# Gamma_eff(phi) * sqrt(excess density at DF over white) (A/rtHz) is GEFF at each phase:
# mean^2 / (2 qmax^2 dw^2). A source with zero-mean Gamma_eff gives nothing.
proc isf::flicker_term {phis geff qmax df} {
    variable pi
    set dw [expr {2 * $pi * $df}]
    set m [pmean $phis $geff]
    return [expr {$m * $m / (2.0 * $qmax * $qmax * $dw * $dw)}]
}

# fm_term K S DF: narrow-band FM of a slow node: K (Hz/V), S its voltage density (V^2/Hz).
proc isf::fm_term {k s df} {
    return [expr {$k * $k * $s / (2.0 * $df * $df)}]
}

proc isf::db {x} {
    if {$x <= 0} { return -999.0 }
    return [expr {10.0 * log10($x)}]
}

# ---------------------------------------------------------------------------- corners

# worst VALUES: VALUES is a dict corner -> phase noise (dBc/Hz); the worst is the highest.
# Returns {corner value}. A non-number is an error, not a pick.
proc isf::worst {values} {
    if {[dict size $values] == 0} { error "worst: no corners" }
    set best {}
    dict for {c v} $values {
        if {![string is double -strict $v]} { error "worst: corner $c has no number ($v)" }
        if {$best eq {} || $v > [lindex $best 1]} { set best [list $c $v] }
    }
    return $best
}
