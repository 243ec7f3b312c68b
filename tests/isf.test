# isf.test: the phase-noise arithmetic of scripts/isf.tcl (cases a to e of the plan).
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts isf.tcl]

# (a) An ideal sinusoidal oscillator: 1 nH, 4.25 pF (2.44 GHz), 250 ohm, and a smooth van der
# Pol negative conductance -8 mS + 21.3 mS/V^2 v^2 (amplitude 0.5 V). Its ISF is cos(phi) of
# rms 1/sqrt(2); the same injection runs and ISF code as the pnoise bench must recover it.
set ::ideal {* ideal LC oscillator with an amplitude-limiting negative conductance
Ct x 0 4.25p
Lt x 0 1n
Rt x 0 250
Bneg x 0 I = -8m*v(x) + 0.021333*v(x)*v(x)*v(x)
Ik 0 x PWL(0 0 5p 20m 50p 20m 55p 0)
.options reltol=1e-5 abstol=1e-14 vntol=1e-9
}
proc ideal_isf {} {
    if {[info exists ::ideal_result]} { return $::ideal_result }
    set dir [file join [tcltest::temporaryDirectory] ideal]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set T [expr {2 * acos(-1) * sqrt(1e-9 * 4.25e-12)}]
    # 0.5% of q_max = 4.25 pF x 0.5 V
    set rc [catch {isf::run_isf $::ideal x 0 {x} $T [expr {0.005 * 4.25e-12 * 0.5}] \
        -dir $dir -tstart 20e-9 -nper 12 -tag ideal} r]
    cd $here
    if {$rc} { error $r }
    set ::ideal_result $r
    return $r
}
test isf-a.1 {ideal oscillator: rms ISF is 1/sqrt(2) within 3%} -body {
    set r [ideal_isf]
    set rms [isf::prms [dict get $r phase x] [dict get $r gamma x]]
    set err [expr {abs($rms * sqrt(2.0) - 1.0)}]
    if {$err > 0.03} {
        puts "isf-a.1: ISF rms [format %.4f $rms], not 1/sqrt(2) within 3%"
        error "ISF rms [format %.4f $rms], not 1/sqrt(2) within 3% (off by [format %.1f [expr {100 * $err}]]%)"
    }
    list ok
} -result ok

test isf-a.2 {ideal oscillator: q_max is the tank's C times the amplitude} -body {
    set r [ideal_isf]
    expr {abs([dict get $r cnode] / 4.25e-12 - 1) < 0.03 && abs([dict get $r amp] / 0.5 - 1) < 0.02}
} -result 1

# (c) the worst corner: the highest phase noise, given in either order
test isf-c.1 {worst corner, one order} -body {
    isf::worst {tt -118.2 ss_hot -112.5 ff_cold -115.0}
} -result {ss_hot -112.5}
test isf-c.2 {worst corner, the other order} -body {
    isf::worst {ff_cold -115.0 ss_hot -112.5 tt -118.2}
} -result {ss_hot -112.5}
test isf-c.3 {worst corner: a corner without a number is an error} -body {
    isf::worst {tt -118.2 ss_hot {}}
} -returnCodes error -match glob -result {*no number*}

# (d) truncated waveforms are rejected with an error
proc write_wave {name text} {
    set f [file join [tcltest::temporaryDirectory] $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
test isf-d.1 {a record cut mid-line is rejected} -body {
    isf::read_table [write_wave cut.txt " time v(x)\n 0 0.1\n 1e-12 0.2\n 2e-12 0."]
} -returnCodes error -match glob -result {*truncated*}
test isf-d.2 {a short row is rejected} -body {
    isf::read_table [write_wave short.txt " time v(x) v(y)\n 0 0.1 0.2\n 1e-12 0.2\n"]
} -returnCodes error -match glob -result {*truncated*}
test isf-d.3 {fewer periods than the ISF windows need: an error, not a number} -body {
    # 3 periods of a 1 GHz sine where the windows need four periods each, and slots of 10
    set t {}; set v {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend t [expr {$i * 1e-12}]; lappend v [expr {sin(2 * acos(-1) * 1e9 * $i * 1e-12)}]
    }
    set x [isf::crossings $t $v]
    lassign [isf::schedule 5e-9 1e-9 10 16] times t_end
    isf::gammas $x $x $times $t_end 1e-9 3e-12 1e-15 1e-13
} -returnCodes error -match glob -result {*too short*}
test isf-d.4 {a phase asked for past the end of the record is an error} -body {
    isf::interp {0 1e-12 2e-12} {0 1 2} 5e-12
} -returnCodes error -match glob -result {*too short*}

# (e) R3: a baseband-only source whose effective ISF has zero mean adds nothing to 1/f^3
test isf-e.1 {zero-mean Gamma_eff: no flicker term} -body {
    set ph {}; set ge {}; set sw {}
    for {set k 0} {$k < 16} {incr k} {
        set p [expr {2 * acos(-1) * $k / 16.0}]
        lappend ph $p
        # Gamma_eff = cos(phi) times a baseband excess of 1e-22 A^2/Hz; no white density
        lappend ge [expr {cos($p) * sqrt(1e-22)}]
        lappend sw 0.0
    }
    set fl [isf::flicker_term $ph $ge 1e-12 1e6]
    set wh [isf::white_term $ph $sw 1e-12 1e6]
    expr {$fl < 1e-40 && $wh == 0.0}
} -result 1
test isf-e.2 {the same source with a non-zero mean does add to 1/f^3} -body {
    set ph {}; set ge {}
    for {set k 0} {$k < 16} {incr k} {
        set p [expr {2 * acos(-1) * $k / 16.0}]
        lappend ph $p
        lappend ge [expr {(0.3 + cos($p)) * sqrt(1e-22)}]
    }
    set fl [isf::flicker_term $ph $ge 1e-12 1e6]
    # 0.09 x 1e-22 / (2 x 1e-24 x (2 pi 1e6)^2)
    expr {abs($fl / (0.09e-22 / (2e-24 * (2 * acos(-1) * 1e6) ** 2)) - 1) < 1e-6}
} -result 1

# averages over windows that do not fall on the record's points (the settling passes' two-period
# levels): a 2 ps record of 0.9 V + a ramp, read over 0.811 ns, is not read 2 steps' share low
test isf-s.2 {average over a short window between record points is exact for a linear record} -body {
    set t {}; set v {}
    for {set i 0} {$i <= 1000} {incr i} { lappend t [expr {$i * 2e-12}]; lappend v [expr {0.9 + 1e8 * $i * 2e-12}] }
    set a [isf::average $t $v 1.0003e-9 1.8113e-9]
    # the exact mean: 0.9 + 1e8 * (t0 + t1) / 2
    expr {abs($a - (0.9 + 1e8 * (1.0003e-9 + 1.8113e-9) / 2)) < 1e-12}
} -result 1
test isf-s.3 {average over a window outside the record is an error} -body {
    isf::average {0 1e-12 2e-12} {0 1 2} 1e-12 3e-12
} -returnCodes error -match glob -result {*too short*}

# the periodic integrals on uneven phases
test isf-s.1 {rms of a cosine on unevenly spaced phases} -body {
    set ph {}; set g {}
    foreach p {0.0 0.3 0.9 1.2 1.9 2.5 2.9 3.3 3.9 4.4 4.7 5.3 5.6 6.0 6.2 1.5 3.6 5.0 0.6 2.2} {
        lappend ph $p; lappend g [expr {cos($p)}]
    }
    expr {abs([isf::prms $ph $g] * sqrt(2) - 1) < 0.02}
} -result 1

foreach f {short.txt cut.txt ideal} {
    file delete -force [file join [tcltest::temporaryDirectory] $f]
}
cleanupTests
