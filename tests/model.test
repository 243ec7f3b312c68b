# ---- model.test: the model bench's fitting and its refusal of a missing model (scripts/model.tcl) ----
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::root scripts model.tcl]

# a known S-shaped law (the kind the transistors show at tt: 2356 to 2528 MHz, steepest near 0.73 V)
set ::known [dict create code 9 l_tank 2e-9 c_fix 1.64e-12 c_b0 36e-15 c_b1 71e-15 c_b2 143e-15 \
    c_b3 285e-15 c_var 0.315e-12 v_c 0.73 v_w 0.245 amp 0.41 vcm 1.6 tau 1.1e-9]
# the fit's inputs: band edges, mid-range and the Kvco runs, from the law itself
proc fit_inputs {p} {
    set out [dict create]
    foreach {k v} {lo 0.3 mid 0.75 hi 1.2 km 0.7 kp 0.8} { dict set out $k [md::law $p $v] }
    return $out
}
proc rel {a b} { return [expr {abs($a / $b - 1.0)}] }

test model-f.1 {fit: the S law recovers known parameters from its own five frequencies} -body {
    set f [md::fit [fit_inputs $::known] 2e-9]
    set c0 [expr {[dict get $::known c_fix] + 321e-15}]
    list [expr {[rel [dict get $f c0] $c0] < 1e-6}] [expr {[rel [dict get $f c_var] 0.315e-12] < 1e-6}] \
        [expr {abs([dict get $f v_c] - 0.73) < 1e-6}] [expr {[rel [dict get $f v_w] 0.245] < 1e-6}]
} -result {1 1 1 1}

test model-f.2 {fit: on an S-shaped curve the fitted law meets the quarter points, a linear law misses them by more than the limit} -body {
    set f [md::fit [fit_inputs $::known] 2e-9]
    set p [dict merge $::known [dict create c_fix [dict get $f c0] c_b0 0 c_b1 0 c_b2 0 c_b3 0 c_var [dict get $f c_var] v_c [dict get $f v_c] v_w [dict get $f v_w]]]
    set worst 0.0
    set curve [dict create]
    foreach v {0.3 0.525 0.75 0.975 1.2} {
        set ft [md::law $::known $v]
        dict set curve $v $ft
        set worst [expr {max($worst, 100.0 * [rel [md::law $p $v 0] $ft])}]
    }
    list [expr {$worst < 1e-4}] [expr {[md::linear_err $curve] > 0.5}]
} -result {1 1}

test model-f.3 {fit: a curve that falls with VTUNE is refused} -body {
    set f [fit_inputs $::known]
    set lo [dict get $f lo]
    dict set f lo [dict get $f hi]
    dict set f hi $lo
    md::fit $f 2e-9
} -returnCodes error -match glob -result {*does not rise*}

test model-f.4 {fit: a missing point is refused} -body {
    md::fit [dict remove [fit_inputs $::known] kp] 2e-9
} -returnCodes error -match glob -result {*no frequency 'kp'*}

test model-b.1 {bank: each branch from code 0 and each bit alone, and they add up at the code} -body {
    set f [dict create]
    foreach c {0 1 2 4 8} { dict set f $c [md::law $::known 0.75 $c] }
    set b [md::bank $f 2e-9]
    set ok {}
    foreach k {0 1 2 3} { lappend ok [expr {[rel [dict get $b c_b$k] [dict get $::known c_b$k]] < 1e-9}] }
    lappend ok [expr {[rel [md::bank_sum $b 9] 321e-15] < 1e-9}]
} -result {1 1 1 1 1}

test model-b.2 {bank: a bit that adds no capacitance is refused} -body {
    set f [dict create]
    foreach c {0 1 2 4 8} { dict set f $c [md::law $::known 0.75 $c] }
    dict set f 4 [dict get $f 0]
    md::bank $f 2e-9
} -returnCodes error -match glob -result {*bit 2 adds no capacitance*}

test model-g.1 {growth: the time constant of an exponential start-up, from its half-cycle peaks} -body {
    # 2.44 GHz sampled every 5 ps, growing as exp(t / 1.1 ns) from 1 mV, limited at 0.5 V
    set t {}; set s {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i * 5e-12}]
        lappend t $x
        lappend s [expr {min(1e-3 * exp($x / 1.1e-9), 0.5) * sin(2 * acos(-1) * 2.44e9 * $x + 0.3)}]
    }
    expr {[rel [md::growth_tau $t $s 0.5] 1.1e-9] < 0.01}
} -result 1

test model-g.2 {growth: a record that starts above the fitted band is refused} -body {
    set t {}; set s {}
    for {set i 0} {$i <= 2000} {incr i} {
        set x [expr {$i * 5e-12}]
        lappend t $x
        lappend s [expr {0.5 * sin(2 * acos(-1) * 2.44e9 * $x + 0.3)}]
    }
    md::growth_tau $t $s 0.5
} -returnCodes error -match glob -result {*half-cycle peaks*}

test model-d.1 {model deck: a missing compiled model is refused} -body {
    md::model_run [file join [temporaryDirectory] no_such.osdi] $::known 1.8 {{9 0.75}} [temporaryDirectory] md_missing
} -returnCodes error -match glob -result {*no compiled model*}

test model-d.2 {model deck: a file that is no compiled model fails in ngspice} -body {
    set bad [makeFile "" not_a_model.osdi]
    set rc [catch {md::model_run $bad $::known 1.8 {{9 0.75}} [temporaryDirectory] md_bad} err]
    removeFile not_a_model.osdi
    foreach f {md_bad.sp md_bad.log md_bad.txt} { file delete [file join [temporaryDirectory] $f] }
    list $rc [string match "*model deck*" $err]
} -result {1 1}

test model-d.3 {the bench: without its compiled model it exits non-zero and prints no freq_err_pct} -body {
    set here [pwd]
    cd $::root
    set rc [catch {exec env MODEL_OSDI=[file join [temporaryDirectory] no_such.osdi] tclsh scripts/model.tcl 2>@1} out]
    cd $here
    list $rc [string match "*freq_err_pct*" $out] [string match "*model: FAILED*no compiled model*" $out]
} -result {1 0 1}

testConstraint osdi [file isfile [file join $::root build model fratail_vco.osdi]]
test model-d.4 {model deck: the compiled model runs at its law's frequency (crossings of OUTP - OUTN)} -constraints osdi -body {
    set f [md::model_run [file join $::root build model fratail_vco.osdi] $::known 1.8 {{9 0.525} {3 1.0}} [temporaryDirectory] md_law]
    foreach x {md_law.sp md_law.log md_law.txt} { file delete [file join [temporaryDirectory] $x] }
    list [expr {[rel [lindex $f 0] [md::law $::known 0.525 9]] < 1e-5}] [expr {[rel [lindex $f 1] [md::law $::known 1.0 3]] < 1e-5}]
} -result {1 1}

cleanupTests
