# ---- model.tcl: fratail's Verilog-A model against its transistors (signoff command bench) ----
#
#   tclsh scripts/model.tcl       from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                 SIGNOFF_VDD, SIGNOFF_CORNER and SIGNOFF_DIR set (signoff sets
#                                 them); MODEL_OSDI names the compiled model
#                                 (build/model/fratail_vco.osdi), MODEL_STEP the transistor runs'
#                                 maximum step (5e-12 s), for checks
#
# Prints `name = number`: freq_err_pct (the row's figure), code, each point's transistor and
# model frequencies (f_tr_<mV>mv_mhz, f_md_<mV>mv_mhz, err_<mV>mv_pct), the fitted parameters
# (c_fix_ff c_b0_ff..c_b3_ff c_var_ff v_c_v v_w_v l_tank_nh amp_v vcm_v tau_ns), the figures they
# come from (f_lo_mhz f_mid_mhz f_hi_mhz kvco_mhz_per_v tank_amp_v), lin_err_pct, settle_df_pct,
# law_dev_pct, bank_err_pct and cpu_s; writes model_curves.txt (every code's curve) into
# SIGNOFF_DIR.
# The method is in doc/benches.md (model).
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] pnoise.tcl]

namespace eval md {
    # the row's five VTUNE points, the band edges and mid-range among them (V)
    variable points {0.3 0.525 0.75 0.975 1.2}
    variable vlo 0.3
    variable vmid 0.75
    variable vhi 1.2
    # Kvco at mid-range: transistor runs at vmid -+ kstep (V)
    variable kstep 0.05
    # the tank's inductance, as designed (H): the law's capacitances are fitted with it
    variable l_tank 2e-9
    # pass 1 (averages of the slow nets): step, and the window at its end (s)
    variable p1_step 10e-12
    variable p1_avg 10e-9
    # the runs' lengths (s): pass 1 (p1_len); pass 2 (pn::frequency) 2 TW long, measured over
    # TW..2 TW, the bias's outputs held at their feeds until `release`; the same for every code
    # (shorter runs for the bank's codes read 0.03% low at ss_cold: doc/failures.md)
    variable lens {p1_len 40e-9 tw 30e-9 release 20e-9}
    # the bank's codes: none and each bit alone, at mid-range
    variable bank_codes {0 1 2 4 8}
    # settled: the frequency over the window's two halves within this (%)
    variable settle_tol_pct 0.01
    # the growth run: from the awake operating point and a kT/C-sized start; the envelope's
    # half-cycle peaks from 2% to 20% of the running amplitude are fitted
    variable grow_len 25e-9
    variable grow_band {0.02 0.2}
    # the model's runs: step, length, window (s); its frequency must match its law within this (%)
    variable md_step 5e-12
    variable md_len 20e-9
    variable md_win {5e-9 20e-9}
    variable law_tol_pct 0.001
    # every code's curve: VTUNE points
    variable curve_vt {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable osdi [expr {[info exists ::env(MODEL_OSDI)] ? $::env(MODEL_OSDI) : "build/model/fratail_vco.osdi"}]
}
set pn::bench model
if {[info exists ::env(MODEL_STEP)]} { set pn::freq_step $::env(MODEL_STEP) }

# ---------------------------------------------------------------------------- the law

# shape V VC W: the varactors' share of their swing at VTUNE V, 1 far below VC, 0 far above
proc md::shape {v vc w} { return [expr {0.5 * (1.0 - tanh(($v - $vc) / $w))}] }

# cap F L: the tank capacitance that resonates with L at F (Hz); freq C L: the inverse
proc md::cap {f l} { return [expr {1.0 / ($l * pow(2.0 * acos(-1.0) * $f, 2))}] }
proc md::freq {c l} { return [expr {1.0 / (2.0 * acos(-1.0) * sqrt($l * $c))}] }

# law P V ?CODE?: the model's frequency (Hz) at VTUNE V for the parameter dict P (c_fix c_b0..c_b3
# c_var v_c v_w l_tank), at CODE or at P's own code
proc md::law {p v {code ""}} {
    if {$code eq ""} { set code [dict get $p code] }
    set c [expr {[dict get $p c_fix] + [bank_sum $p $code] + [dict get $p c_var] * [shape $v [dict get $p v_c] [dict get $p v_w]]}]
    return [freq $c [dict get $p l_tank]]
}

# fit F L: the S-shaped C-V law through the transistor frequencies F (Hz), a dict with keys
# lo mid hi (at vlo vmid vhi), km kp (at vmid -+ kstep). The law is linear in its two
# capacitances once v_c and v_w are set: the band edges give those two, and v_c, v_w solve the
# two equations left, the capacitance at mid-range and its central difference over the Kvco
# runs (the law's own difference, so the step's curvature does not enter). A coarse grid
# starts Newton's method; no solution, or one with the varactors' swing not falling with VTUNE,
# is an error. Returns a dict: c0 (the capacitance at the code, varactors at their least),
# c_var, v_c, v_w.
proc md::fit {f l} {
    variable vlo; variable vmid; variable vhi; variable kstep
    foreach k {lo mid hi km kp} {
        if {![dict exists $f $k] || !([dict get $f $k] > 0)} { error "fit: no frequency '$k'" }
        set C($k) [cap [dict get $f $k] $l]
    }
    set span [expr {$C(lo) - $C(hi)}]
    if {!($span > 0)} { error "fit: the frequency does not rise from VTUNE $vlo to $vhi V" }
    set r1 [expr {($C(mid) - $C(hi)) / $span}]
    set r2 [expr {($C(kp) - $C(km)) / $span}]
    set vkm [expr {$vmid - $kstep}]; set vkp [expr {$vmid + $kstep}]
    # residuals of (v_c, ln v_w), in units of the band's capacitance span
    set res [list apply {{vlo vmid vhi vkm vkp r1 r2 vc lw} {
        set w [expr {exp($lw)}]
        set d [expr {[md::shape $vlo $vc $w] - [md::shape $vhi $vc $w]}]
        if {!($d > 1e-9)} { return {1e9 1e9} }
        return [list [expr {([md::shape $vmid $vc $w] - [md::shape $vhi $vc $w]) / $d - $r1}] \
                     [expr {([md::shape $vkp $vc $w] - [md::shape $vkm $vc $w]) / $d - $r2}]]
    }} $vlo $vmid $vhi $vkm $vkp $r1 $r2]
    set best {}
    for {set vc [expr {$vlo - 0.3}]} {$vc <= $vhi + 0.3} {set vc [expr {$vc + 0.025}]} {
        for {set lw [expr {log(0.02)}]} {$lw <= log(2.0)} {set lw [expr {$lw + 0.1}]} {
            lassign [{*}$res $vc $lw] e1 e2
            set n [expr {hypot($e1, $e2)}]
            if {$best eq {} || $n < [lindex $best 0]} { set best [list $n $vc $lw] }
        }
    }
    lassign $best n vc lw
    for {set it 0} {$it < 60 && $n > 1e-12} {incr it} {
        lassign [{*}$res $vc $lw] e1 e2
        set h 1e-7
        lassign [{*}$res [expr {$vc + $h}] $lw] a1 a2
        lassign [{*}$res $vc [expr {$lw + $h}]] b1 b2
        set j11 [expr {($a1 - $e1) / $h}]; set j21 [expr {($a2 - $e2) / $h}]
        set j12 [expr {($b1 - $e1) / $h}]; set j22 [expr {($b2 - $e2) / $h}]
        set det [expr {$j11 * $j22 - $j12 * $j21}]
        if {$det == 0} break
        set dvc [expr {-($j22 * $e1 - $j12 * $e2) / $det}]
        set dlw [expr {-($j11 * $e2 - $j21 * $e1) / $det}]
        # halve the step until the residual falls
        set lam 1.0
        while {$lam > 1e-6} {
            lassign [{*}$res [expr {$vc + $lam * $dvc}] [expr {$lw + $lam * $dlw}]] c1 c2
            if {hypot($c1, $c2) < $n} break
            set lam [expr {$lam / 2}]
        }
        if {$lam <= 1e-6} break
        set vc [expr {$vc + $lam * $dvc}]; set lw [expr {$lw + $lam * $dlw}]
        set n [expr {hypot($c1, $c2)}]
    }
    if {!($n < 1e-9)} { error "fit: the S law does not pass through the five transistor points (residual [format %.3g $n] of the band's span)" }
    set w [expr {exp($lw)}]
    set cvar [expr {$span / ([shape $vlo $vc $w] - [shape $vhi $vc $w])}]
    set c0 [expr {$C(hi) - $cvar * [shape $vhi $vc $w]}]
    if {!($c0 > 0)} { error "fit: the law's fixed capacitance is not positive ([format %.4g $c0] F)" }
    return [dict create c0 $c0 c_var $cvar v_c $vc v_w $w]
}

# bank F L: the bank's four branches from the settled frequencies F (dict code -> Hz) at
# mid-range of code 0 and of each bit alone: each bit's capacitance c_bK = C(2^K) - C(0). Returns
# a dict c_b0..c_b3 (F); an error unless every bit adds capacitance.
proc md::bank {f l} {
    foreach c {0 1 2 4 8} {
        if {![dict exists $f $c]} { error "bank: no frequency at code $c" }
    }
    set c0 [cap [dict get $f 0] $l]
    set out [dict create]
    foreach k {0 1 2 3} {
        set cb [expr {[cap [dict get $f [expr {1 << $k}]] $l] - $c0}]
        if {!($cb > 0)} { error "bank: bit $k adds no capacitance ([format %.4g $cb] F)" }
        dict set out c_b$k $cb
    }
    return $out
}

# bank_sum P CODE: the bank's capacitance at CODE (F), from P's c_b0..c_b3
proc md::bank_sum {p code} {
    set c 0.0
    foreach k {0 1 2 3} { if {($code >> $k) & 1} { set c [expr {$c + [dict get $p c_b$k]}] } }
    return $c
}

# linear_err F: the worst error (%) against F (dict vtune -> Hz) of the straight line through
# F's outermost points (a linear law fitted to the band edges)
proc md::linear_err {f} {
    set vs [lsort -real [dict keys $f]]
    set vl [lindex $vs 0]; set vh [lindex $vs end]
    set fl [dict get $f $vl]; set fh [dict get $f $vh]
    set worst 0.0
    foreach v $vs {
        set x [expr {$fl + ($fh - $fl) * ($v - $vl) / ($vh - $vl)}]
        set e [expr {100.0 * abs($x - [dict get $f $v]) / [dict get $f $v]}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# tau T S A: the envelope's growth time constant (s) from a start-up record (times T, the
# differential signal S): the peaks of |S| between its crossings, those between the grow_band
# fractions of the running amplitude A, fitted as exp(t / tau) by least squares on their log
proc md::growth_tau {t s a} {
    variable grow_band
    lassign $grow_band lo hi
    set pts {}
    set prev [lindex $t 0]
    foreach c [isf::crossings $t $s] {
        set tc [lindex $c 0]
        set pk 0.0; set tpk {}
        foreach ti $t si $s {
            if {$ti <= $prev} continue
            if {$ti > $tc} break
            if {abs($si) > $pk} { set pk [expr {abs($si)}]; set tpk $ti }
        }
        if {$pk >= $lo * $a && $pk <= $hi * $a} { lappend pts $tpk $pk }
        if {$pk > $hi * $a} break
        set prev $tc
    }
    set n [expr {[llength $pts] / 2}]
    if {$n < 4} { error "growth: $n half-cycle peaks between [expr {100 * $lo}]% and [expr {100 * $hi}]% of the running amplitude, 4 needed" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x pk} $pts {
        set y [expr {log($pk)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set k [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {!($k > 0)} { error "growth: the envelope does not grow" }
    return [expr {1.0 / $k}]
}

# ---------------------------------------------------------------------------- transistors

# hold CTX RELEASE: each of the bias's filtered outputs, and the VTUNE pin behind the loop
# filter's 10 kohm and 5 pF, held at its feed's level by 10 mS from 1 ps, the hold gone by
# RELEASE (s) (pn::settle's pass 0 holds them so)
proc md::hold {ctx release} {
    set l {}
    set k 0
    dict for {n f} [dict get $ctx feeds] {
        lappend l "Bhold_$k $n $f I = v($n,$f) * 0.01 * min(time * 1e12, 1) * max(0, min(1, ([format %.4e $release] - time) / 1e-9))"
        incr k
    }
    return [join $l \n]
}

# point CTX CODE VT NAME: the transistors' settled frequency at VTUNE VT. Pass 1 from the awake
# operating point and the phase-noise bench's kick, the bias's outputs and VTUNE held, gives the slow nets' averages;
# pass 2 (pn::frequency) starts G1 G2 and VDC there and V1 V2 as far the other way about their
# operating point, as the tune bench does. Returns a dict: f (Hz), a (tank peak, V), aout and vcm
# (OUTP - OUTN peak, their mean, V), df_pct (frequency over the window's two halves).
proc md::point {ctx code vt name} {
    variable p1_step; variable p1_avg; variable lens
    set p1_len [dict get $lens p1_len]; set tw [dict get $lens tw]; set release [dict get $lens release]
    set pn::vtune $vt
    set net [dict get $ctx net]
    set slow {}
    foreach n {g1 g2 v1 v2 vdc} { lappend slow [dict get $net $n] }
    set vecs [list v(tp) v(tn)]
    foreach n $slow { lappend vecs "v($n)" }
    set deck "[pn::circuit $ctx $code 1 1][hold $ctx 1.0]\n.control\nset num_threads=1\nsave [join $vecs { }]\n"
    append deck "tran [format %.3e $p1_step] [format %.4e $p1_len] 0 [format %.3e $p1_step]\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata ${name}_p1.txt [join $vecs { }]\n.endc\n.end\n"
    pn::run $ctx $deck ${name}_p1
    set w [isf::read_table [file join [dict get $ctx dir] ${name}_p1.txt]]
    set t [dict get $w time]
    if {abs([lindex $t end] - $p1_len) > 1e-12} { error "$name pass 1 ends at [lindex $t end] s" }
    set ic ".ic"
    foreach n $slow {
        set col [dict get $w v($n)]
        set av [isf::average $t $col [expr {$p1_len - $p1_avg}] $p1_len]
        # V1 V2 have no DC path but Rvb (microseconds): charge conservation
        if {$n eq [dict get $net v1] || $n eq [dict get $net v2]} { set av [expr {2.0 * [lindex $col 0] - $av}] }
        append ic " v($n)=[format %.9e $av]"
    }
    lassign [pn::frequency $ctx $code [list [hold $ctx $release]] ${name}_p2 $ic $tw 1 {v(outp) v(outn)}] f a
    set w [isf::read_table [file join [dict get $ctx dir] ${name}_p2.txt]]
    set t [dict get $w time]
    set s [isf::signal $w tp tn]
    set x [isf::crossings $t $s]
    set t1 [expr {1.5 * $tw}]; set t2 [expr {2.0 * $tw}]
    set df [expr {100.0 * abs([isf::period $x $tw $t1] / [isf::period $x $t1 $t2] - 1.0)}]
    set so [isf::signal $w outp outn]
    set cm {}
    foreach p [dict get $w v(outp)] n [dict get $w v(outn)] { lappend cm [expr {0.5 * ($p + $n)}] }
    return [dict create f $f a $a aout [isf::amplitude $t $so $t1 $t2] vcm [isf::average $t $cm $tw $t2] df_pct $df]
}

# growth CTX CODE A: the envelope's growth time constant (s) at mid-range, from the awake
# operating point and a kT/C-sized start; A the running tank amplitude
proc md::growth {ctx code a} {
    variable vmid; variable grow_len
    set pn::vtune $vmid
    # the start at the tank's kT/C noise, no larger: the growth is measured from where a wake
    # starts it (the frequency runs keep the phase-noise bench's kick: doc/benches.md, model)
    dict set ctx start ktc
    set deck "[pn::circuit $ctx $code 1 1].control\nset num_threads=1\nsave v(tp) v(tn)\n"
    append deck "tran 1.000e-11 [format %.4e $grow_len] 0 1.000e-11\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata growth.txt v(tp) v(tn)\n.endc\n.end\n"
    pn::run $ctx $deck growth
    set w [isf::read_table [file join [dict get $ctx dir] growth.txt]]
    return [growth_tau [dict get $w time] [isf::signal $w tp tn] $a]
}

# ---------------------------------------------------------------------------- the model

# instance_params P: the Verilog-A model's instance parameters P, as an instance line ends
proc md::instance_params {p} {
    set c ""
    foreach k {l_tank c_fix c_b0 c_b1 c_b2 c_b3 c_var v_c v_w amp vcm tau} { append c " $k=[format %.9e [dict get $p $k]]" }
    return [string trim $c]
}

# model_run OSDI P VDD POINTS DIR NAME: the compiled model (OSDI, loaded by the deck itself)
# with the parameters P, one instance at each {code vtune} of POINTS, the pins driven ideally
# (PD low, B3..B0 at VDD or 0); returns each instance's frequency (Hz) from the crossings of
# OUTP - OUTN over md_win. A missing or unloadable model is an error.
proc md::model_run {osdi p vdd points dir name} {
    variable md_step; variable md_len; variable md_win
    if {![file isfile $osdi]} { error "no compiled model $osdi (make model builds it)" }
    set osdi [file normalize $osdi]
    set d "* fratail_vco Verilog-A model: [llength $points] instances\n.control\npre_osdi $osdi\n.endc\n"
    append d ".model fvco fratail_vco\nVdd vdd 0 $vdd\nVpd pd 0 0\n"
    set ip [instance_params $p]
    set vecs {}
    set k 0
    foreach pt $points {
        lassign $pt code vt
        set b {}
        foreach i {3 2 1 0} { lappend b [expr {(($code >> $i) & 1) ? "vdd" : "0"}] }
        append d "Vt$k vt$k 0 $vt\nNvco$k op$k on$k vt$k [join $b { }] pd vdd 0 fvco $ip\nBd$k vd$k 0 V = v(op$k) - v(on$k)\n"
        lappend vecs "v(vd$k)"
        incr k
    }
    append d ".control\nset num_threads=1\nsave [join $vecs { }]\ntran [format %.3e $md_step] [format %.4e $md_len] 0 [format %.3e $md_step]\n"
    append d "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata $name.txt [join $vecs { }]\n.endc\n.end\n"
    set here [pwd]
    cd $dir
    set rc [catch {isf::ngspice $d $name} log]
    cd $here
    if {$rc} { error "model deck: $log" }
    set w [isf::read_table [file join $dir $name.txt]]
    set t [dict get $w time]
    lassign $md_win t0 t1
    set out {}
    foreach v $vecs {
        lappend out [expr {1.0 / [isf::period [isf::crossings $t [dict get $w $v]] $t0 $t1]}]
    }
    return $out
}

# curves P FILE CORNER: every code's model curve over curve_vt, as a table in FILE
proc md::curves {osdi p vdd dir corner} {
    variable curve_vt
    set pts {}
    for {set c 0} {$c < 16} {incr c} { foreach v $curve_vt { lappend pts [list $c $v] } }
    set f [model_run $osdi $p $vdd $pts $dir curves_run]
    set txt "# fratail_vco: frequency against VTUNE for every bank code, from the Verilog-A model\n"
    append txt "# (model/fratail_vco.va) fitted at corner $corner at code [dict get $p code]; written by scripts/model.tcl.\n"
    append txt "# Checked against the transistors at code [dict get $p code] over VTUNE; the other codes through the bank's four branches,\n"
    append txt "# each fitted at VTUNE 0.75 V, with code [dict get $p code]'s C-V.\n"
    append txt "# code vtune_v f_mhz\n"
    foreach pt $pts fi $f { append txt "[lindex $pt 0] [lindex $pt 1] [format %.3f [expr {$fi / 1e6}]]\n" }
    pn::writefile [file join $dir model_curves.txt] $txt
}

# ---------------------------------------------------------------------------- the bench

proc md::mv {v} { return [format %.0fmv [expr {1000.0 * $v}]] }

proc md::figure {name value} {
    puts [format "%s = %.8g" $name $value]
    flush stdout
}

proc md::main {} {
    variable points; variable vlo; variable vmid; variable vhi; variable kstep; variable l_tank
    variable osdi; variable settle_tol_pct; variable law_tol_pct
    variable bank_codes
    # the compiled model first: a bench that cannot run it fails before any transistor run
    if {![file isfile $osdi]} { error "no compiled model $osdi (make model builds it)" }
    set ctx [pn::model [pn::context]]
    set dir [dict get $ctx dir]
    set vdd [dict get $ctx vdd]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]

    # the cells simulated: those of fratail_vco that signoff's netlist defines
    set cells [pn::subckts [pn::readfile [dict get $ctx netlist]]]
    set used {}
    foreach line [lindex [dict get [pn::subckts [pn::readfile [dict get $ctx top]]] fratail_vco] 1] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]]} {
            set c [lindex [pn::xline $w] 2]
            if {[dict exists $cells $c]} { lappend used $c }
        }
    }
    puts "# corner $corner, cells [join $used { }] from $::env(SIGNOFF_NETLIST)"

    # the code: nearest 2440 MHz at mid-range, as the phase-noise bench finds it
    set pn::vtune $vmid
    lassign [pn::search $ctx "" 20e-9] code fcode tried
    puts "# code search at VTUNE $vmid V (code MHz): [join [lmap {c m} $tried {format "%d %.2f" $c $m}] {, }]"

    # the transistors at the five points and the Kvco runs
    set key [list apply {{v} { format %.3f $v }}]
    set vts [lsort -real -unique [lmap v [concat $points [list [expr {$vmid - $kstep}] [expr {$vmid + $kstep}]]] {{*}$key $v}]]
    set tr [dict create]
    set worstdf 0.0
    set runs {}
    foreach v $vts { lappend runs $code $v }
    # and the bank: code 0 and each bit alone at mid-range (the code itself is among the above)
    foreach c $bank_codes { if {$c != $code} { lappend runs $c $vmid } }
    set fbank [dict create]
    foreach {c v} $runs {
        set v [{*}$key $v]
        set r [point $ctx $c $v [expr {$c == $code ? "p[mv $v]" : "b$c"}]]
        if {$c == $code} { dict set tr $v $r }
        if {$v == [{*}$key $vmid]} { dict set fbank $c [dict get $r f] }
        puts [format "# transistors at code %d, VTUNE %s V: f %.4f MHz, tank %.4f V, OUTP-OUTN %.4f V about %.4f V, halves %.5f%% apart" \
            $c $v [expr {[dict get $r f] / 1e6}] [dict get $r a] [dict get $r aout] [dict get $r vcm] [dict get $r df_pct]]
        if {[dict get $r df_pct] > $worstdf} { set worstdf [dict get $r df_pct] }
        if {[dict get $r df_pct] > $settle_tol_pct} {
            error "transistors at code $c, VTUNE $v V not settled: the frequency over the window's halves differs by [format %.4f [dict get $r df_pct]]% (limit $settle_tol_pct%)"
        }
    }
    set mid [dict get $tr [{*}$key $vmid]]

    # the model's parameters, all from these runs
    set tau [growth $ctx $code [dict get $mid a]]
    set fx [dict create]
    foreach {k v} [list lo $vlo mid $vmid hi $vhi km [expr {$vmid - $kstep}] kp [expr {$vmid + $kstep}]] {
        dict set fx $k [dict get $tr [{*}$key $v] f]
    }
    set law [fit $fx $l_tank]
    set p [dict merge [dict create code $code l_tank $l_tank] [bank $fbank $l_tank]]
    # the fixed capacitance: the law's at the code, less the code's bank branches
    set cfix [expr {[dict get $law c0] - [bank_sum $p $code]}]
    if {!($cfix > 0)} { error "the bank's branches ([format %.4g [bank_sum $p $code]] F at code $code) leave no capacitance at code 0" }
    set p [dict merge $p [dict create c_fix $cfix c_var [dict get $law c_var] v_c [dict get $law v_c] \
        v_w [dict get $law v_w] amp [dict get $mid aout] vcm [dict get $mid vcm] tau $tau]]
    puts "# the model's instance parameters: [instance_params $p]"

    # the model at the five points, through the osdi, measured as the transistors are; and at
    # the bank's codes at mid-range (it meets them where the branches add up: bank_err_pct)
    set pts [lmap v $points {list $code $v}]
    set bcodes [lsort -integer [dict keys $fbank]]
    foreach c $bcodes { lappend pts [list $c $vmid] }
    set fm [model_run $osdi $p $vdd $pts $dir model_check]
    set fb [lrange $fm [llength $points] end]
    set fm [lrange $fm 0 [expr {[llength $points] - 1}]]
    set bank_err 0.0
    foreach c $bcodes f $fb {
        set e [expr {100.0 * abs($f / [dict get $fbank $c] - 1.0)}]
        if {$e > $bank_err} { set bank_err $e }
    }
    puts "# model and transistors at VTUNE $vmid V, the bank's codes (MHz): [join [lmap c $bcodes f $fb {format "%d: %.2f, %.2f" $c [expr {$f / 1e6}] [expr {[dict get $fbank $c] / 1e6}]}] {; }]"
    set worst 0.0
    set lawdev 0.0
    set ftr [dict create]
    set rows {}
    foreach v $points f $fm {
        set v [{*}$key $v]
        set ft [dict get $tr $v f]
        dict set ftr $v $ft
        set dev [expr {100.0 * abs($f / [law $p $v] - 1.0)}]
        if {$dev > $lawdev} { set lawdev $dev }
        set e [expr {100.0 * ($f - $ft) / $ft}]
        if {abs($e) > $worst} { set worst [expr {abs($e)}] }
        lappend rows $v $ft $f $e
    }
    if {$lawdev > $law_tol_pct} { error "the model deck's frequency differs from its own law by [format %.5f $lawdev]% (limit $law_tol_pct%)" }
    # every code's curve, for the datasheet
    curves $osdi $p $vdd $dir $corner

    figure freq_err_pct $worst
    figure code $code
    foreach {v ft f e} $rows {
        figure f_tr_[mv $v]_mhz [expr {$ft / 1e6}]
        figure f_md_[mv $v]_mhz [expr {$f / 1e6}]
        figure err_[mv $v]_pct $e
    }
    figure f_lo_mhz [expr {[dict get $fx lo] / 1e6}]
    figure f_mid_mhz [expr {[dict get $fx mid] / 1e6}]
    figure f_hi_mhz [expr {[dict get $fx hi] / 1e6}]
    figure kvco_mhz_per_v [expr {([dict get $fx kp] - [dict get $fx km]) / (2e6 * $kstep)}]
    figure c_fix_ff [expr {$cfix * 1e15}]
    foreach k {0 1 2 3} { figure c_b${k}_ff [expr {[dict get $p c_b$k] * 1e15}] }
    figure c_var_ff [expr {[dict get $p c_var] * 1e15}]
    figure v_c_v [dict get $p v_c]
    figure v_w_v [dict get $p v_w]
    figure l_tank_nh [expr {$l_tank * 1e9}]
    figure amp_v [dict get $p amp]
    figure vcm_v [dict get $p vcm]
    figure tau_ns [expr {$tau * 1e9}]
    figure tank_amp_v [dict get $mid a]
    figure lin_err_pct [linear_err $ftr]
    figure settle_df_pct $worstdf
    figure law_dev_pct $lawdev
    figure bank_err_pct $bank_err
    figure cpu_s [pn::cpu]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {md::main} err]} { pn::fail $err }
}
