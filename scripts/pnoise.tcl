# ---- pnoise.tcl: fratail's phase-noise bench (signoff command bench, cells of fratail_vco) ----
#
#   tclsh scripts/pnoise.tcl      from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                 SIGNOFF_VDD and SIGNOFF_DIR set (signoff sets them);
#                                 PNOISE_STEP overrides the fixed step (2e-12 s) and
#                                 PNOISE_SETTLE_STEP the settling passes' own, for step checks
#
# Prints `name = number`: l1m_dbc f0_mhz code worst_mismatch_pct gamma_rms_tp gamma_rms_cs
# gamma_mean_tp gamma_mean_cs white_dbc flicker_dbc fm_dbc fm_<node>_dbc k_<node>_mhz_per_v
# i2f_pct itail_ma amp_v qmax_fc cnode_pf lin_pct n_unsigned bias_offset_mv amp_drift_pct
# slow_drift_mv settle_passes settle_drift_pct cpu_s, and as comments each settling pass, each K
# run, the settled state and the slow nets' averages over the ISF window. The method is in
# doc/benches.md (pnoise).
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] isf.tcl]

namespace eval pn {
    variable target_mhz 2440.0
    variable vtune 0.75
    variable cpu0 0
    # ports of the macro's level above the cells, and the bench's net on each
    variable vco_ports {TP TN VDD VSS B3 B2 B1 B0 VTUNE IBIAS OUTP OUTN EN ENB FC FCB}
    variable bench_nets {tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb}
    variable slow_nodes {G1 G2 V1 V2}
    # the amplitude's drift allowed over the ISF window (%): the ISF's linearity needs it
    # (a 0.5% amplitude step moves q_max and Gamma by 0.5%)
    variable amp_tol_pct 0.5
    # the fixed step of the settling passes, the ISF runs and the K_n runs (doc/benches.md: the
    # check at half of it); every run at this step takes the same time points as its reference
    variable step [expr {[info exists ::env(PNOISE_STEP)] ? $::env(PNOISE_STEP) : 2e-12}]
    # the settling passes' step (the same unless a step check asks otherwise)
    variable settle_step [expr {[info exists ::env(PNOISE_SETTLE_STEP)] ? $::env(PNOISE_SETTLE_STEP) : $step}]
    # the ISF runs: the first slot after 18 periods, then 32 slots of 10 periods
    variable isf_start_periods 18
    variable isf_len_periods 338
    # the maximum step of pn::frequency's runs (5 ps; the model bench's step check sets it)
    variable freq_step 5e-12
    # the bench that a failure names (the model and shaping benches source this file)
    variable bench pnoise
}

proc pn::fail {msg} {
    variable bench
    puts stderr "$bench: FAILED: $msg"
    exit 1
}

proc pn::cpu {} {
    # own and waited-for children's CPU seconds (Linux /proc)
    set fh [open /proc/self/stat]; set s [read $fh]; close $fh
    set f [lrange [string range $s [expr {[string last ")" $s] + 2}] end] 0 end]
    set tck 100.0
    return [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / $tck}]
}

# ---------------------------------------------------------------------------- netlists

proc pn::logical_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[regexp {^\s*\*} $line]} continue
        if {[string match "+*" [string trimleft $line]] && [llength $out]} {
            lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# subckts TEXT: dict name (lower) -> {ports lines}
proc pn::subckts {text} {
    set d [dict create]
    set cur {}
    foreach line [logical_lines $text] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports [string tolower $p] } }
            dict set d $cur [list $ports {}]
        } elseif {$k eq ".ends"} {
            set cur {}
        } elseif {$cur ne {}} {
            set e [dict get $d $cur]
            lset e 1 end+1 $line
            dict set d $cur $e
        }
    }
    return $d
}

# instance WORDS: {name nodes model} of an X line (nodes up to the first word with '=')
proc pn::xline {w} {
    set pos [llength $w]
    for {set i 1} {$i < [llength $w]} {incr i} {
        if {[string first = [lindex $w $i]] >= 0} { set pos $i; break }
    }
    set nodes [string tolower [lrange $w 1 [expr {$pos - 2}]]]
    return [list [string tolower [lindex $w 0]] $nodes [string tolower [lindex $w [expr {$pos - 1}]]]]
}

proc pn::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc pn::writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# model CTX: parses the cells and the top level; fills ctx with the instances, the MOSFETs
# (hierarchical [id] names, terminals as bench nets) and the core's capacitor-held nodes.
proc pn::model {ctx} {
    variable vco_ports
    variable bench_nets
    set cells [subckts [readfile [dict get $ctx netlist]]]
    set top [subckts [readfile [dict get $ctx top]]]
    if {![dict exists $top fratail_vco]} { fail "[dict get $ctx top] has no .subckt fratail_vco" }
    lassign [dict get $top fratail_vco] vports vlines
    if {[string toupper $vports] ne $vco_ports} { fail "fratail_vco ports are '$vports', not '$vco_ports'" }
    set vmap [dict create]
    foreach p $vports b $bench_nets { dict set vmap $p $b }
    set insts {}
    set mos {}
    set core {}
    set held {}
    set cellres {}
    foreach line $vlines {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]]} continue
        lassign [xline $w] iname inodes icell
        if {![dict exists $cells $icell]} continue
        lappend insts $iname $icell
        lassign [dict get $cells $icell] cports clines
        set cmap [dict create]
        foreach cp $cports vn $inodes {
            dict set cmap $cp [expr {[dict exists $vmap $vn] ? [dict get $vmap $vn] : "xdut.$vn"}]
        }
        set resolve [list apply {{cmap iname n} {
            if {$n in {0 gnd}} { return 0 }
            if {[dict exists $cmap $n]} { return [dict get $cmap $n] }
            return "xdut.$iname.$n"
        }} $cmap $iname]
        set clist $cports
        if {$icell eq "fratail_core"} {
            set core [dict create inst $iname map $cmap capnodes {} caps {}]
        }
        foreach cl $clines {
            set w [regexp -all -inline {\S+} $cl]
            if {![llength $w]} continue
            set first [string tolower [lindex $w 0]]
            # every node of the cell: the core's internal ones are DC-fed in the freeze, the
            # other cells' are forced plain (below)
            if {[string match x* $first]} {
                set allnodes [lindex [xline $w] 1]
            } elseif {[regexp {^[rclvidbeghfj]} $first]} {
                set allnodes [string tolower [lrange $w 1 2]]
            } else {
                set allnodes {}
            }
            foreach n $allnodes {
                if {$icell eq "fratail_core"} {
                    if {$n ni $clist} { dict lappend core capnodes $n }
                } else {
                    lappend held [{*}$resolve $n]
                }
            }
            if {([string match x* $first] && [regexp {res_} [lindex [xline $w] 2]]) || [string match r* $first]} {
                if {$icell eq "fratail_core"} {
                    dict lappend core res [lrange $allnodes 0 1]
                } else {
                    lappend cellres [list [{*}$resolve [lindex $allnodes 0]] [{*}$resolve [lindex $allnodes 1]]]
                }
            }
            if {[string match x* $first]} {
                lassign [xline $w] dname dnodes dmodel
                if {[regexp {[np]fet} $dmodel] && ![regexp {cap_var} $dmodel]} {
                    set term {}
                    foreach n [lrange $dnodes 0 3] { lappend term [{*}$resolve $n] }
                    set base "@m.xdut.$iname.$dname.m$dmodel"
                    lappend mos [dict create name "$iname.$dname" cell $icell dev $dname \
                        vec "$base\[id\]" vgs "$base\[vgs\]" vds "$base\[vds\]" vbs "$base\[vbs\]" \
                        type [expr {[string match *pfet* $dmodel] ? -1 : 1}] \
                        d [lindex $term 0] g [lindex $term 1] s [lindex $term 2] b [lindex $term 3]]
                }
                if {[regexp {cap_mim|cap_var|cap_vpp} $dmodel]} {
                    if {$icell eq "fratail_core"} {
                        foreach n $dnodes { dict lappend core capnodes $n; dict lappend core caps $n }
                    } else {
                        foreach n $dnodes { lappend held [{*}$resolve $n] }
                    }
                }
            } elseif {[string match c* $first]} {
                set ns [string tolower [lrange $w 1 2]]
                if {$icell eq "fratail_core"} {
                    # a plain capacitor (a wire load, or the extraction's parasitics) holds a net
                    # for the freeze, but makes no slow net for the settling passes
                    dict lappend core capnodes {*}$ns
                } else {
                    foreach n $ns { lappend held [{*}$resolve $n] }
                }
            }
        }
    }
    if {$core eq {}} { fail "no fratail_core instance in fratail_vco" }
    if {![llength $mos]} { fail "no MOSFETs found in the cells" }
    set cports [lindex [dict get $cells fratail_core] 0]
    set inst [dict get $core inst]
    # the core's nets by name, as bench nets
    set net [dict create]
    foreach n {tp tn cs g1 g2 v1 v2 vbn vdc vvb} {
        if {[dict exists $core map $n]} { dict set net $n [dict get $core map $n] } else { dict set net $n "xdut.$inst.$n" }
    }
    set forced [list tp tn cs g1 g2 v1 v2 vbn]
    set fed {}
    foreach n [lsort -unique [dict get $core capnodes]] {
        if {$n in $cports || $n in $forced || $n in {0 gnd vss vdd}} continue
        lappend fed "xdut.$inst.$n"
    }
    foreach n [split [expr {[info exists ::env(PNOISE_FEED_EXTRA)] ? $::env(PNOISE_FEED_EXTRA) : ""}] ,] {
        if {$n ne ""} { lappend fed $n }
    }
    # every net of the other cells (the bias's filtered outputs and inner nets, the buffer's)
    # and the bench's loaded outputs, forced plain: they are DC levels or the buffer, whose noise
    # reaches the phase only through the slow nodes (FM term) or not at all
    set plain {}
    foreach n [concat $held {outp outn}] {
        if {$n in {0 vdd en enb fc fcb b3 b2 b1 b0 vtune ibias tp tn} || $n in $plain} continue
        set base 0
        foreach b {cs g1 g2 v1 v2 vbn} { if {$n eq [dict get $net $b]} { set base 1 } }
        if {$base} continue
        lappend plain $n
    }
    # the core's inner nets on a capacitor device (the bank's MIM nodes, NF1 NF2): slow nodes
    # with a DC path (Ra, Rb, Rdn) or floating with V1 V2, moved by settle
    set capheld {}
    foreach n [lsort -unique [expr {[dict exists $core caps] ? [dict get $core caps] : {}}]] {
        if {$n in $cports || $n in $forced || $n in {0 gnd vss vdd}} continue
        lappend capheld "xdut.$inst.$n"
    }
    dict set ctx capheld $capheld
    # the nets that a core resistor alone ties to V1 or V2 (the fast-charge path's NF1 NF2): they
    # float with them (pn::settle)
    set flpart {}
    if {[dict exists $core res]} {
        foreach rr [dict get $core res] {
            lassign $rr a b
            foreach {x y} [list $a $b $b $a] {
                if {$x in {v1 v2} && $y ni $cports && $y ni {0 gnd vss vdd}} { lappend flpart [dict get $net $x] "xdut.$inst.$y" }
            }
        }
    }
    dict set ctx flpart $flpart
    # the core nets that a core resistor ties to a bias output (G1 G2 through Rdc to VDC)
    set followers {}
    if {[dict exists $core res]} {
        foreach rr [dict get $core res] {
            lassign $rr a b
            foreach {x y} [list $a $b $b $a] {
                if {$x in {g1 g2} && $y in {vdc vvb vbn}} { lappend followers [dict get $net $x] [dict get $net $y] }
            }
        }
    }
    dict set ctx followers $followers
    # the bias's filtered outputs and the one resistor of the other cells that feeds each: with no
    # other DC path into the node once the core's gates have settled, its average tends to the
    # average of that resistor's far end (pn::settle); the VTUNE pin's is the loop filter's source
    set feeds [dict create vtune vtune_s]
    foreach n {vbn vdc vvb} {
        set hn [dict get $net $n]
        set far {}
        foreach rr $cellres {
            lassign $rr a b
            if {$a eq $hn && $b ne $hn} { lappend far $b }
            if {$b eq $hn && $a ne $hn} { lappend far $a }
        }
        if {[llength $far] == 1 && [lindex $far 0] ne "0"} { dict set feeds $hn [lindex $far 0] }
    }
    dict set ctx feeds $feeds
    dict set ctx plain $plain
    dict set ctx mos $mos
    dict set ctx net $net
    dict set ctx fed $fed
    return $ctx
}

# frozen_cells CTX OFFSETS FILE: a copy of the cells in which every MOSFET's drain, gate and
# body reach their nets through noiseless DC sources (an AC short each), OFFSETS a dict
# "inst.device" -> {drain gate body} in volts (the device's terminal less its net).
proc pn::frozen_cells {ctx offsets file} {
    set insts [dict create]
    foreach line [logical_lines [readfile [dict get $ctx top]]] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]]} {
            lassign [xline $w] iname inodes icell
            dict set insts $icell $iname
        }
    }
    set out {}
    set cur {}
    foreach line [logical_lines [readfile [dict get $ctx netlist]]] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set cur [string tolower [lindex $w 1]] }
        if {$k eq ".ends"} { set cur {} }
        if {$cur ne {} && [string match x* $k] && [dict exists $insts $cur]} {
            lassign [xline $w] dname dnodes dmodel
            set key "[dict get $insts $cur].$dname"
            if {[regexp {[np]fet} $dmodel] && ![regexp {cap_var} $dmodel] && [dict exists $offsets $key]} {
                lassign [dict get $offsets $key] od og ob
                lassign [lrange $w 1 4] nd ng ns nb
                lappend out [join [concat [list [lindex $w 0] ${dname}__od ${dname}__og $ns ${dname}__ob] [lrange $w 5 end]] " "]
                lappend out "Vod_$dname ${dname}__od $nd DC [format %.12e $od]"
                lappend out "Vog_$dname ${dname}__og $ng DC [format %.12e $og]"
                lappend out "Vob_$dname ${dname}__ob $nb DC [format %.12e $ob]"
                continue
            }
        }
        lappend out $line
    }
    writefile $file "[join $out \n]\n"
}

# ---------------------------------------------------------------------------- decks

# circuit CTX CODE ?KICK?: the bench around the macro (running: EN=VDD ENB=0 FC=0 FCB=VDD;
# IBIAS 50 uA from its own 1.8 V supply; 50 fF on OUTP, OUTN), with the corner's header.
proc pn::circuit {ctx code {kick 1} {tran 0}} {
    variable vtune
    set vdd [dict get $ctx vdd]
    set c "* fratail pnoise bench\n.include [dict get $ctx header]\n.include [dict get $ctx netlist]\n"
    foreach f [dict get $ctx extra_includes] { append c ".include $f\n" }
    append c ".include [dict get $ctx top]\n"
    append c "xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco\n"
    # Newton starts at the awake levels, as the tune and wake benches' (a start from zero sent
    # the kit's varactor out of range for cosh on the way at tt and ff_cold): the tank at VDD, the
    # varactor nodes at 1 V, each bank bit's nets at 0.31 V on and VDD/2 off
    if {[dict exists $ctx net]} {
        set ns ".nodeset v(tp)=$vdd v(tn)=$vdd v([dict get $ctx net v1])=1 v([dict get $ctx net v2])=1"
        foreach k {0 1 2 3} {
            set na [lsearch -inline -glob [dict get $ctx capheld] *.na$k]
            if {$na eq {}} continue
            set pre [string range $na 0 end-3]
            set lv [expr {(($code >> $k) & 1) ? 0.31 : 0.5 * $vdd}]
            foreach x {na nb nm} { append ns " v($pre$x$k)=$lv" }
        }
        append c "$ns\n"
    }
    # the pins as the plan's section 2 drives them (S6): the controls and the bank code through
    # 1 kohm; VTUNE through the loop filter's last section, 10 kohm and 5 pF at the pin, its
    # resistor noiseless (the loop filter's noise belongs to the synthesiser; S8)
    append c "Vdd vdd 0 $vdd\n"
    foreach {n v} [list en $vdd enb 0 fc 0 fcb $vdd] {
        append c "V$n ${n}_s 0 $v\nR$n ${n}_s $n 1k\n"
    }
    foreach b {3 2 1 0} {
        append c "Vb$b b${b}_s 0 [expr {(($code >> $b) & 1) ? $vdd : 0}]\nRb$b b${b}_s b$b 1k\n"
    }
    append c "Vtune vtune_s 0 $vtune\nRtune vtune_s vtune 10k noisy=0\nCtune vtune 0 5p\n"
    append c "Vbias vbsup 0 1.8\nIbias vbsup ibias 50u\n"
    append c "Coutp outp 0 50f\nCoutn outn 0 50f\n"
    if {$kick && [dict exists $ctx start] && [dict get $ctx start] eq "ktc"} {
        # start-up at the tank's kT/C noise, no larger (a bench other than pnoise and shaping may
        # not kick the tank harder): 94 aC from TN to TP, 44 uV across the tank's 2.13 pF
        # differential (2 nH at 2.44 GHz), sqrt(kT/C) at 300 K; a charge, not a running noise
        # source, so that the measured window carries no added noise
        append c "Ikick tn tp PWL(0 0 10p 0.9u 100p 0.9u 110p 0)\n"
    } elseif {$kick} {
        # start-up: 0.5 pC from TN to TP, near the running swing (pnoise judges no wake time)
        append c "Ikick tn tp PWL(0 0 10p 5m 100p 5m 110p 0)\n"
    }
    foreach l [dict get $ctx extra_lines] { append c "$l\n" }
    # a transient deck (TRAN 1) solves with KLU, the faster of ngspice's two sparse solvers; the
    # .noise decks keep the default one, since KLU breaks .noise
    if {$tran} { append c ".option klu\n" }
    return $c
}

proc pn::run {ctx deck name} {
    set here [pwd]
    cd [dict get $ctx dir]
    set rc [catch {isf::ngspice $deck $name} log]
    cd $here
    if {$rc} { fail $log }
    return $log
}

# frequency CTX CODE EXTRA NAME ?IC? ?TW? ?SETTLED? ?MORE?: f0 (Hz) and amplitude from a run of
# 2 TW from the awake operating point and the kick, measured over TW..2 TW; EXTRA are more lines,
# MORE more vectors written beside v(tp) v(tn) to NAME.txt in the run's folder.
# SETTLED 0 drops the check that the amplitude has settled (the code search wants only the
# nearest code, and at the slow corners another code's amplitude still grows). At most 5 ps a
# step, the frequency corrected for the trapezoidal rule's (wh)^2/12 (1.2 MHz there): the search
# compares codes about 20 MHz apart, and the estimate measures f0 itself at 2 ps.
proc pn::frequency {ctx code extra name {ic ""} {tw 20e-9} {settled 1} {more {}}} {
    variable freq_step
    set h $freq_step
    set vecs [concat [list v(tp) v(tn)] $more]
    set deck [circuit $ctx $code 1 1]
    append deck [join $extra \n] "\n$ic\n.control\nset num_threads=1\nsave [join $vecs { }]\n"
    append deck "tran [format %.3e $h] [format %.4e [expr {2 * $tw}]] 0 [format %.3e $h]\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata $name.txt [join $vecs { }]\n.endc\n.end\n"
    run $ctx $deck $name
    if {[catch {
        set w [isf::read_table [file join [dict get $ctx dir] $name.txt]]
        set t [dict get $w time]
        set s [isf::signal $w tp tn]
        set x [isf::crossings $t $s]
        set T [isf::period $x $tw [expr {2 * $tw}]]
        set a0 [isf::amplitude $t $s $tw [expr {1.5 * $tw}]]
        set a1 [isf::amplitude $t $s [expr {1.5 * $tw}] [expr {2 * $tw}]]
    } err]} { fail "$name: $err" }
    if {$a1 < 0.05} { fail "$name: no oscillation (amplitude $a1 V)" }
    if {$settled && abs($a1 - $a0) > 0.03 * $a1} { fail "$name: amplitude not settled by [format %.0f [expr {$tw * 1e9}]] ns ($a0, $a1 V)" }
    set wh [expr {2.0 * acos(-1.0) * $h / $T}]
    return [list [expr {(1.0 + $wh * $wh / 12.0) / $T}] $a1]
}

# kfreq CTX CODE EXTRA NAME LINES NODES: f0 (Hz), amplitude and NODES' averages (dict) of a run
# of 16 ns at the fixed step from the state that LINES start (state_start), measured over 4..16
# ns, the averages over the whole periods that end at 16 ns (the K_n runs).
proc pn::kfreq {ctx code extra name lines nodes} {
    variable step
    set vecs [list v(tp) v(tn)]
    foreach n $nodes { if {"v($n)" ni $vecs} { lappend vecs "v($n)" } }
    set deck "[circuit $ctx $code 0 1][join $extra \n]\n$lines.control\nset num_threads=1\noption trtol=1e6\nsave [join $vecs { }]\n"
    append deck "tran [format %.3e $step] 16e-9 0 [format %.3e $step]\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata $name.txt [join $vecs { }]\n.endc\n.end\n"
    run $ctx $deck $name
    if {[catch {
        set w [isf::read_table [file join [dict get $ctx dir] $name.txt]]
        set t [dict get $w time]
        if {abs([lindex $t end] - 16e-9) > 1e-12} { error "the run ends at [lindex $t end] s" }
        set sg [isf::signal $w tp tn]
        set T [isf::period [isf::crossings $t $sg] 4e-9 16e-9]
        set a [isf::amplitude $t $sg 4e-9 16e-9]
        set t0 [expr {16e-9 - floor(12e-9 / $T) * $T}]
        set x [dict create]
        foreach n $nodes { dict set x $n [isf::average $t [dict get $w v($n)] $t0 16e-9] }
    } err]} { fail "$name: $err" }
    if {$a < 0.05} { fail "$name: no oscillation (amplitude $a V)" }
    return [list [expr {1.0 / $T}] $a $x]
}

# ---------------------------------------------------------------------------- the running state
# A run's state at its last time point is carried into the next run whole (doc/benches.md,
# pnoise): the voltage of every net but those an ideal source drives, the inductors' inner nets
# (set through their currents) and the devices' own inner nodes, which the operating point
# solves; and the current of every inductor. ngspice holds the nets at their .ic values for the
# transient's operating point, where an inductor is a short: its current there is set by the
# circuit around it, not by the run. So a source across each inductor carries the difference for
# that operating point alone and falls to zero in 0.1 ps (PWL), leaving the inductor's current
# at the run's value at t = 0; from there the run goes on as the one it continues.

# statesetup CTX CODE: CTX with st_nodes (the nets carried), st_inds (inductors: vec, n+, n-),
# from the cells' text and a listing of the bench's vectors at the operating point.
proc pn::statesetup {ctx code} {
    if {[dict exists $ctx st_nodes]} { return $ctx }
    variable vco_ports
    variable bench_nets
    set files [list [dict get $ctx top] {*}[dict get $ctx extra_includes] [dict get $ctx netlist]]
    foreach line [logical_lines [readfile [dict get $ctx top]]] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> f]} { lappend files [string trim $f {"'}] }
    }
    set all ""
    foreach f [lsort -unique $files] {
        if {![file exists $f]} { fail "state: no $f" }
        append all [readfile $f] "\n"
    }
    set subs [subckts $all]
    lassign [dict get $subs fratail_vco] vports vlines
    set vmap [dict create]
    foreach p $vports b $bench_nets { dict set vmap $p $b }
    set inds {}
    set inner {}
    foreach line $vlines {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase l* [lindex $w 0]]} { fail "state: an inductor at the level of fratail_vco ([lindex $w 0]) has no inner net to set its current" }
        if {![string match -nocase x* [lindex $w 0]]} continue
        lassign [xline $w] iname inodes icell
        if {![dict exists $subs $icell]} continue
        lassign [dict get $subs $icell] cports clines
        set cmap [dict create]
        foreach cp $cports vn $inodes {
            if {$vn in {0 gnd}} { dict set cmap $cp 0; continue }
            dict set cmap $cp [expr {[dict exists $vmap $vn] ? [dict get $vmap $vn] : "xdut.$vn"}]
        }
        foreach cl $clines {
            set cw [regexp -all -inline {\S+} $cl]
            if {![string match -nocase l* [lindex $cw 0]]} continue
            set ends {}
            set inn {}
            foreach n [string tolower [lrange $cw 1 2]] {
                if {[dict exists $cmap $n]} { lappend ends [dict get $cmap $n] } else { lappend ends "xdut.$iname.$n"; lappend inn "xdut.$iname.$n" }
            }
            if {[llength $inn] != 1} { fail "state: inductor [lindex $cw 0] of $icell has [llength $inn] inner nets, not one" }
            lappend inds [dict create vec "i(l.xdut.$iname.[string tolower [lindex $cw 0]])" a [lindex $ends 0] b [lindex $ends 1]]
            lappend inner {*}$inn
        }
    }
    if {![llength $inds]} { fail "state: no inductor found in the cells of fratail_vco" }
    # the nets an ideal voltage source of the bench drives
    set circ [circuit $ctx $code 0]
    set driven {0}
    foreach line [split $circ \n] {
        if {[regexp -nocase {^v\S*\s+(\S+)\s+(\S+)} $line -> a b]} { lappend driven [string tolower $a] [string tolower $b] }
    }
    run $ctx "$circ.control\nset num_threads=1\nop\nset filetype=ascii\nwrite st_names[dict get $ctx tag].raw all\n.endc\n.end\n" st_names[dict get $ctx tag]
    set raw [isf::read_raw [file join [dict get $ctx dir] st_names[dict get $ctx tag].raw]]
    set nodes {}
    foreach k [dict keys $raw] {
        if {![regexp {^v\((.*)\)$} $k -> n]} continue
        # devices' inner nodes (n#body) and the charge-defined capacitors' inner nodes of the kit's
        # varactor (cg_int): the operating point solves them from the nets around
        if {[string first # $n] >= 0 || [string match *cg_int* $n]} continue
        if {$n in $driven || $n in $inner} continue
        lappend nodes $n
    }
    foreach d $inds {
        if {![dict exists $raw [dict get $d vec]]} { fail "state: no vector [dict get $d vec]" }
    }
    foreach n {tp tn} { if {$n ni $nodes} { fail "state: $n is not among the nets carried" } }
    dict set ctx st_nodes $nodes
    dict set ctx st_inds $inds
    return $ctx
}

# state_save CTX: vectors a run must save to report its state
proc pn::state_save {ctx} {
    set v {}
    foreach n [dict get $ctx st_nodes] { lappend v "v($n)" }
    foreach d [dict get $ctx st_inds] { lappend v [dict get $d vec] }
    return $v
}

# state_control CTX: .control lines that print the state at the run's last time point (12 digits)
proc pn::state_control {ctx} {
    set c "set numdgt=12\nlet st_n = length(time) - 1\nlet st_t = time\[st_n\]\nprint st_t\n"
    set j 0
    foreach v [state_save $ctx] {
        append c "let st_$j = $v\[st_n\]\nprint st_$j\n"
        incr j
    }
    return $c
}

# state_read CTX LOG: the state printed by state_control: dict t, v (net -> V), i (vec -> A).
proc pn::state_read {ctx log} {
    set got [dict create]
    foreach line [split $log \n] {
        if {[regexp {^st_(t|\d+)\s*=\s*(\S+)\s*$} $line -> k x]} { dict set got $k $x }
    }
    set st [dict create t {} v [dict create] i [dict create]]
    if {![dict exists $got t]} { fail "state: the run printed no state" }
    dict set st t [dict get $got t]
    set j 0
    foreach v [state_save $ctx] {
        if {![dict exists $got $j] || ![string is double -strict [dict get $got $j]]} { fail "state: no value of $v" }
        if {[regexp {^v\((.*)\)$} $v -> n]} { dict set st v $n [dict get $got $j] } else { dict set st i $v [dict get $got $j] }
        incr j
    }
    return $st
}

# state_start CTX CODE STATE NAME ?EXTRA?: the lines that start a run at STATE (.ic of every net
# carried, and the sources across the inductors), from a first operating point of the same lines.
proc pn::state_start {ctx code state name {extra {}}} {
    set ic ".ic"
    dict for {n v} [dict get $state v] { append ic " v($n)=[format %.12e $v]" }
    set deck "[circuit $ctx $code 0 1][join $extra \n]\n$ic\n.control\nset num_threads=1\ntran 1e-15 2e-15 0 1e-15\nset numdgt=12\n"
    set k 0
    foreach d [dict get $ctx st_inds] { append deck "let so_$k = [dict get $d vec]\[0\]\nprint so_$k\n"; incr k }
    append deck ".endc\n.end\n"
    set log [run $ctx $deck $name]
    set lines $ic
    set k 0
    foreach d [dict get $ctx st_inds] {
        if {![regexp -line "^so_$k\\s*=\\s*(\\S+)" $log -> o] || ![string is double -strict $o]} { fail "state: no operating current of [dict get $d vec]" }
        set x [expr {$o - [dict get $state i [dict get $d vec]]}]
        append lines "\nIst_$k [dict get $d a] [dict get $d b] PWL(0 [format %.12e $x] 0.1p 0)"
        incr k
    }
    return "$lines\n"
}

# pairs NETS: the bank's NAk NBk nets among NETS, as a flat list of pairs.
proc pn::pairs {nets} {
    set out {}
    foreach n $nets {
        if {[regexp {^(.*\.)na(\d+)$} $n -> pre k] && "${pre}nb$k" in $nets} { lappend out $n "${pre}nb$k" }
    }
    return $out
}

# settle CTX CODE ?EXTRA? ?NAME? ?FROM?: the settled running state (doc/benches.md, pnoise):
# pass 0 from the operating point with the filtered outputs held, then passes that each start at
# the last one's state with the slow nets moved to where they tend, until the amplitude's drift
# carried over the ISF runs is under half the tolerance (the sixth pass up to the whole; else the
# bench fails). Returns a dict: ic (the lines that start a run at the final state), state,
# period, amp, drift_pct, passes, tail (the MOSFETs between CS and VSS over the last window, A),
# start (net -> value at the final state), avg (net -> average over the last window), op, r.
# FROM, a result of an earlier call on a near circuit, replaces pass 0 with its state.
proc pn::settle {ctx code {extra {}} {name settle} {from {}}} {
    variable amp_tol_pct
    variable settle_step
    variable isf_len_periods
    set ctx [statesetup $ctx $code]
    set net [dict get $ctx net]
    set vvb [dict get $net vvb]
    # floating groups: V1, V2 and the nets a core resistor alone ties to them
    set groups [dict create]
    foreach n {v1 v2} { dict set groups [dict get $net $n] [list [dict get $net $n]] }
    foreach {lead p} [dict get $ctx flpart] { dict lappend groups $lead $p }
    set flall [concat {*}[dict values $groups]]
    set dcn {}
    foreach n {g1 g2 vbn vdc vvb} { lappend dcn [dict get $net $n] }
    lappend dcn vtune
    foreach n [dict get $ctx capheld] { if {$n ni $dcn && $n ni $flall} { lappend dcn $n } }
    set tail {}
    foreach m [dict get $ctx mos] {
        set ds [list [dict get $m d] [dict get $m s]]
        if {[dict get $net cs] in $ds && "0" in $ds} { lappend tail [dict get $m vec] }
    }
    # a node that a bench line drives as well (the shaping bench's current into VBN) has no feed
    # level to tend to: it is extrapolated like the others
    set feeds [dict create]
    set more [string tolower [join [concat $extra [dict get $ctx extra_lines]] " "]]
    dict for {n f} [dict get $ctx feeds] {
        if {[lsearch -exact [regexp -all -inline {\S+} $more] $n] < 0} { dict set feeds $n $f }
    }
    set vecs [list v(tp) v(tn)]
    foreach n [lsort -unique [concat $dcn $flall [dict values $feeds]]] { lappend vecs "v($n)" }
    set vecs [concat $vecs $tail]
    set save [lsort -unique [concat $vecs [state_save $ctx]]]
    set op [dict create]
    set r 0.0
    set state {}
    set lines {}
    set pass0 0
    if {$from ne {}} {
        set state [dict get $from state]
        set op [dict get $from op]
        set pass0 1
        set lines [state_start $ctx $code $state "${name}_s1" $extra]
    }
    set lastdrift {}
    for {set pass $pass0} {$pass <= 6} {incr pass} {
        if {$pass == 0} {
            # each filtered output held at its feed's level while the swing builds and the core's
            # gates settle: 10 mS across its resistor from 1 ps on (a behavioural source, which
            # leaves the operating point as it is: a 0 V source there sent the kit's varactor
            # out of range on the way at ss_cold)
            set len 150e-9; set h 5e-12; set win {60e-9 90e-9 120e-9 150e-9}
            set hold {}
            set k 0
            dict for {n f} $feeds { lappend hold "Bhold_$k $n $f I = v($n,$f) * 0.01 * min(time * 1e12, 1)"; incr k }
            set deck "[circuit $ctx $code 1 1][join $extra \n]\n[join $hold \n]\n.control\nset num_threads=1\n"
        } else {
            set len 80e-9; set h $settle_step; set win {20e-9 40e-9 60e-9 80e-9}
            set deck "[circuit $ctx $code 0 1][join $extra \n]\n$lines.control\nset num_threads=1\noption trtol=1e6\n"
        }
        append deck "save [join $save { }]\ntran [format %.3e $h] [format %.4e $len] 0 [format %.3e $h]\n"
        append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata ${name}_$pass.txt [join $vecs { }]\n"
        append deck [state_control $ctx] ".endc\n.end\n"
        set log [run $ctx $deck "${name}_$pass"]
        set end [state_read $ctx $log]
        if {[catch {
            set w [isf::read_table [file join [dict get $ctx dir] ${name}_$pass.txt]]
            set t [dict get $w time]
            if {abs([lindex $t end] - $len) > 1e-12} { error "the run ends at [lindex $t end] s, not $len s" }
            set sig [isf::signal $w tp tn]
            set sq {}
            foreach x $sig { lappend sq [expr {$x * $x}] }
            set per [isf::period [isf::crossings $t $sig] [lindex $win 1] [lindex $win end]]
            # each window a whole number of periods ending at its end
            set ws {}
            foreach a [lrange $win 0 end-1] b [lrange $win 1 end] {
                lappend ws [list [expr {$b - floor(($b - $a) / $per) * $per}] $b]
            }
            set A {}
            foreach ab $ws { lappend A [expr {sqrt(2.0 * [isf::average $t $sq {*}$ab])}] }
            set x [dict create]
            set xe [dict create]
            foreach n [lsort -unique [concat $dcn $flall [dict values $feeds]]] {
                set col [dict get $w v($n)]
                if {$pass == 0} { dict set op $n [lindex $col 0] }
                foreach ab $ws { dict lappend x $n [isf::average $t $col {*}$ab] }
                # its level at the run's end: the average over the last two periods
                dict set xe $n [isf::average $t $col [expr {$len - 2 * $per}] $len]
            }
            set it 0.0
            foreach v $tail { set it [expr {$it + [isf::average $t [dict get $w [string tolower $v]] {*}[lindex $ws end]]}] }
        } err]} { fail "$name pass $pass: $err" }
        foreach a $A { if {!($a >= 0.05)} { fail "$name pass $pass: no oscillation (amplitude $a V)" } }
        lassign $A a1 a2 a3
        # the slow mode's ratio per window, from the amplitude
        set r 0.0
        if {$a2 != $a1} { set r [expr {($a3 - $a2) / ($a2 - $a1)}] }
        if {!($r > 0.0 && $r < 0.95)} { set r 0.0 }
        set wlen [expr {[lindex $win 2] - [lindex $win 1]}]
        set lastdrift [expr {100.0 * abs($a3 - $a2) / $a3 * ($isf_len_periods * $per) / $wlen}]
        puts "# $name pass $pass: amplitude [format %.5f $a1] [format %.5f $a2] [format %.5f $a3] V over [join [lmap v $win {format %.0f [expr {$v * 1e9}]}] -] ns, [format %.3f $lastdrift]% carried over the ISF runs"
        set state $end
        if {$pass > 0 && ($lastdrift <= 0.5 * $amp_tol_pct || ($pass == 6 && $lastdrift <= $amp_tol_pct))} break
        if {$pass == 6} { fail "$name: the slow nodes do not settle: amplitude drifts [format %.2f $lastdrift]% over the ISF runs after $pass passes" }
        # the next start: this state, each slow node moved to where its average tends. A pair
        # (G1 G2, the bank's NAk NBk) is extrapolated on its mean, where a slow differential
        # swap of the halves (seen at 1 ps at ff_cold, +-4 mV) cancels
        set prs0 [concat [list [dict get $net g1] [dict get $net g2]] [pairs $dcn]]
        foreach {a b} $prs0 {
            if {![dict exists $x $a] || ![dict exists $x $b]} continue
            set m {}
            foreach u [dict get $x $a] v [dict get $x $b] { lappend m [expr {0.5 * ($u + $v)}] }
            dict set x $a $m; dict set x $b $m
            set me [expr {0.5 * ([dict get $xe $a] + [dict get $xe $b])}]
            dict set xe $a $me; dict set xe $b $me
        }
        set d [dict create]
        set inf [dict create]
        foreach n $dcn {
            lassign [dict get $x $n] x1 x2 x3
            if {[dict exists $feeds $n] && $pass == 0} {
                # a filtered output released from its hold: its far end's average
                dict set inf $n [lindex [dict get $x [dict get $feeds $n]] end]
            } else {
                # geometric, on its own ratio; none when its averages show no decaying mode
                set rn 0.0
                if {abs($x2 - $x1) > 2e-6} {
                    set q [expr {($x3 - $x2) / ($x2 - $x1)}]
                    if {$q > 0.0 && $q < 0.95} { set rn $q }
                }
                dict set inf $n [expr {$x3 + ($x3 - $x2) * $rn / (1.0 - $rn)}]
            }
            dict set d $n [expr {[dict get $inf $n] - [dict get $xe $n]}]
        }
        # a core net that a resistor ties to a filtered output (G1 G2 through Rdc to VDC): the
        # clamps hold its peaks to that output within nanoseconds, so it moves with it and keeps
        # its present offset, which the swing sets (extrapolating the offset fed the amplitude's
        # own drift back: ss_cold stalled at 0.6%)
        foreach {n p} [dict get $ctx followers] {
            if {![dict exists $d $n] || ![dict exists $feeds $p]} continue
            dict set inf $n [expr {[dict get $xe $n] + [dict get $d $p]}]
            dict set d $n [dict get $d $p]
        }
        # the floating groups: their average to VVB's
        dict for {lead members} $groups {
            set dl [expr {[dict get $inf $vvb] - [dict get $xe $lead]}]
            foreach m $members { dict set d $m $dl }
        }
        # the pairs (G1 G2, V1 V2 and their groups, the bank's NAk NBk) to one level, their mean
        set prs [concat [list [dict get $net g1] [dict get $net g2]] [pairs [dict keys $d]]]
        foreach a [dict get $groups [dict get $net v1]] b [dict get $groups [dict get $net v2]] { lappend prs $a $b }
        foreach {a b} $prs {
            if {[dict exists $d $a] && [dict exists $d $b]} {
                set m [expr {0.5 * ([dict get $xe $a] + [dict get $d $a] + [dict get $xe $b] + [dict get $d $b])}]
                dict set d $a [expr {$m - [dict get $xe $a]}]
                dict set d $b [expr {$m - [dict get $xe $b]}]
            }
        }
        set big [lrange [lsort -stride 2 -index 1 -real -decreasing [concat {*}[lmap {n dv} $d {list $n [expr {abs($dv)}]}]]] 0 7]
        puts "# $name pass $pass: the next start moves [join [lmap {n dv} $big {format "%s %+.2f mV" [string map {xdut. {}} $n] [expr {1e3 * [dict get $d $n]}]}] {, }]"
        set next $state
        dict for {n dv} $d {
            if {![dict exists $next v $n]} { fail "$name: slow node $n is not in the state" }
            dict set next v $n [expr {[dict get $next v $n] + $dv}]
        }
        set lines [state_start $ctx $code $next "${name}_s[expr {$pass + 1}]" $extra]
    }
    set lines [state_start $ctx $code $state "${name}_end" $extra]
    set avg [dict create]
    foreach n [concat $dcn $flall] { dict set avg $n [lindex [dict get $x $n] end] }
    return [dict create ic $lines state $state period $per amp $a3 drift_pct $lastdrift passes $pass tail $it start [dict get $state v] avg $avg op $op r $r]
}

# search CTX: the code whose frequency is nearest the target, from a few short runs.
# IC, TW: as for frequency.
proc pn::search {ctx {ic ""} {tw 20e-9}} {
    variable target_mhz
    set f [dict create]
    set code 8
    for {set iter 0} {$iter < 8} {incr iter} {
        if {![dict exists $f $code]} {
            dict set f $code [expr {[lindex [frequency $ctx $code {} "code$code" $ic $tw 0] 0] / 1e6}]
        }
        # step from the nearest code found so far towards the target, by the local slope
        set best {}
        dict for {c v} $f { if {$best eq {} || abs($v - $target_mhz) < abs([dict get $f $best] - $target_mhz)} { set best $c } }
        set nb [expr {[dict get $f $best] > $target_mhz ? $best + 1 : $best - 1}]
        # frequency falls as the code adds capacitance; check the assumption on the way
        if {$nb < 0 || $nb > 15} { return [list $best [dict get $f $best] $f] }
        if {[dict exists $f $nb]} {
            set other [expr {2 * $best - $nb}]
            if {$other < 0 || $other > 15 || [dict exists $f $other] ||
                abs([dict get $f $nb] - $target_mhz) >= abs([dict get $f $best] - $target_mhz)} {
                return [list $best [dict get $f $best] $f]
            }
        }
        if {[dict size $f] >= 2} {
            set cs [lsort -integer [dict keys $f]]
            set c0 [lindex $cs 0]; set c1 [lindex $cs end]
            set slope [expr {([dict get $f $c1] - [dict get $f $c0]) / ($c1 - $c0)}]
            if {$slope >= 0} { fail "frequency does not fall with the bank code ($f)" }
            set guess [expr {round($best + ($target_mhz - [dict get $f $best]) / $slope)}]
            set guess [expr {max(0, min(15, $guess))}]
            set code [expr {[dict exists $f $guess] ? $nb : $guess}]
        } else {
            set code $nb
        }
    }
    fail "code search did not settle ($f)"
}

# ---------------------------------------------------------------------------- the estimate

proc pn::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# estimate CTX: every step; returns a dict of figures (and prints nothing itself).
proc pn::estimate {ctx} {
    variable target_mhz
    variable slow_nodes
    variable amp_tol_pct
    variable step
    variable isf_start_periods
    set ctx [model $ctx]
    set net [dict get $ctx net]
    set mos [dict get $ctx mos]
    set dir [dict get $ctx dir]
    set out [dict create]

    # 0. code
    # the code search runs from the awake operating point: it wants only the nearest code (an
    # amplitude still drifting moves f0 by far less than the 20 MHz between codes), and the
    # settled state is then made once, at the code found
    if {[dict exists $ctx code]} {
        set code [dict get $ctx code]
    } else {
        lassign [search $ctx "" 20e-9] code fmhz tried
    }
    dict set out code $code

    # the settled running state (settle); a caller that has settled this very circuit (the
    # shaping bench's plain copy) passes it
    set ctx [statesetup $ctx $code]
    if {[dict exists $ctx settled]} {
        set st [dict get $ctx settled]
    } else {
        set st [settle $ctx $code {} "settle[dict get $ctx tag]"]
    }
    set T [dict get $st period]
    dict set out settle_passes [dict get $st passes]
    dict set out settle_drift_pct [dict get $st drift_pct]
    dict set out settle [dict get $st]

    # 1. ISF: TP then CS, reference / full / half charge
    set cs [dict get $net cs]
    # written over the whole reference run: the ISF nodes (crossings, amplitude, the FM point's
    # averages) and the tail's currents (2f0 content); every other value the freeze needs is
    # probed at the 16 phases alone (the forced and fed nets, each MOSFET's current and its
    # internal Vgs, Vds, Vbs)
    set save [list "v(tp)" "v(tn)" "v($cs)"]
    set slowv [dict keys [dict get $st avg]]
    foreach n $slowv { if {"v($n)" ni $save} { lappend save "v($n)" } }
    foreach m $mos {
        set ds [list [dict get $m d] [dict get $m s]]
        if {$cs in $ds && "0" in $ds} { lappend save [dict get $m vec] }
    }
    set probe {}
    foreach n [concat [dict values $net] [dict get $ctx fed] [dict get $ctx plain]] { lappend probe "v($n)" }
    foreach m $mos { foreach q {vec vgs vds vbs} { lappend probe [dict get $m $q] } }
    set probe [lsort -unique $probe]
    # dq: 0.5% of q_max for a node of 2 pF at 0.25 V (half the planned 4.25 pF, so under 1%
    # for any tank near plan; run_isf checks dq <= 1% of the measured q_max)
    set dq [expr {0.005 * 2e-12 * 0.25}]
    # the runs start at the settled state itself (no kick): the first slot after 18 periods, so
    # that the windows before it (period, amplitude, the tail's 2f0 content over 16 periods)
    # hold no slot; the fixed step gives every run the reference's time points (checked)
    set tstart [expr {$isf_start_periods * $T}]
    if {[catch {
        isf::run_isf "[circuit $ctx $code 0 1][dict get $st ic]\n" tp tn [list tp $cs] $T $dq -dir $dir -tstart $tstart \
            -nper 10 -save $save -probe $probe -ngspice [list pn::run $ctx] -tag "isf[dict get $ctx tag]" \
            -amp_tol [expr {$amp_tol_pct / 100.0}] -maxstep $step -opts "option trtol=1e6" -same_steps 1
    } r]} { fail "ISF: $r" }
    dict set out amp_drift_pct [dict get $r amp_drift_pct]
    set qmax [dict get $r qmax]
    set per [dict get $r period]
    set f0 [expr {1.0 / $per}]
    dict set out f0_mhz [expr {$f0 / 1e6}]
    dict set out qmax_fc [expr {$qmax * 1e15}]
    dict set out cnode_pf [expr {[dict get $r cnode] * 1e12}]
    dict set out amp_v [dict get $r amp]
    dict set out lin_pct [dict get $r lin_pct]
    if {!([dict get $r lin_pct] <= 10.0)} { fail "ISF not linear: half charge differs by [format %.1f [dict get $r lin_pct]]%" }
    set ptp [dict get $r phase tp]
    set gtp [dict get $r gamma tp]
    set pcs [dict get $r phase $cs]
    set gcs [dict get $r gamma $cs]
    dict set out gamma_rms_tp [isf::prms $ptp $gtp]
    dict set out gamma_rms_cs [isf::prms $pcs $gcs]
    dict set out gamma_mean_tp [isf::pmean $ptp $gtp]
    dict set out gamma_mean_cs [isf::pmean $pcs $gcs]
    set ref [dict get $r ref]
    set t [dict get $ref time]
    set times [lrange [dict get $r times] 0 15]

    # tail current's 2f0 content (R1): the MOSFETs between CS and VSS, over 16 periods
    set tail {}
    foreach m $mos {
        set ds [list [dict get $m d] [dict get $m s]]
        if {$cs in $ds && "0" in $ds} { lappend tail [dict get $m vec] }
    }
    if {[llength $tail]} {
        set itail {}
        set cols {}
        foreach v $tail { lappend cols [dict get $ref [string tolower $v]] }
        for {set i 0} {$i < [llength $t]} {incr i} {
            set s 0.0
            foreach c $cols { set s [expr {$s + [lindex $c $i]}] }
            lappend itail $s
        }
        set w0 [expr {$tstart - 17 * $per}]; set w1 [expr {$tstart - $per}]
        set idc [isf::average $t $itail $w0 $w1]
        dict set out itail_ma [expr {$idc * 1e3}]
        dict set out i2f_pct [expr {100.0 * [isf::harmonic $t $itail $w0 $w1 [expr {2 * $f0}]] / $idc}]
    }

    # the slow nodes' running averages over the ISF window: 16 periods before the first slot
    # against the last 16 periods of the last slot (printed; the amplitude's drift is the check)
    set t_end [dict get $r t_end]
    set sdrift 0.0; set sdrift_at {}
    set lines {}
    foreach n $slowv {
        set col [dict get $ref v($n)]
        set b0 [isf::average $t $col [expr {$tstart - 17 * $per}] [expr {$tstart - $per}]]
        set b1 [isf::average $t $col [expr {$t_end - 16 * $per}] $t_end]
        lappend lines "[string map {xdut. {}} $n] [format %.4f $b0]->[format %.4f $b1]"
        if {abs($b1 - $b0) >= $sdrift} { set sdrift [expr {abs($b1 - $b0)}]; set sdrift_at $n }
    }
    dict set out slow_avgs [join $lines {, }]
    dict set out slow_drift_mv [expr {1e3 * $sdrift}]
    dict set out slow_drift_at $sdrift_at

    # 2. frozen operating points and .noise at the 16 TP phases
    set forced {}
    foreach n {tp tn cs g1 g2 v1 v2 vbn} { lappend forced $n [dict get $net $n] }
    set i 0
    foreach hn [dict get $ctx plain] { lappend forced "x$i" $hn; incr i }
    set worst 0.0; set worst_at {}
    set offmax 0.0; set offmax_at {}
    set sw {}
    set excess [dict create]
    set sign [dict create]
    set pi [expr {acos(-1.0)}]
    set ptp0 $ptp
    set tag [dict get $ctx tag]
    for {set k 0} {$k < 16} {incr k} {
        # freeze at the reference run's own time point at the slot (the probe), so that node
        # voltages and currents are the simulator's values, not interpolated ones
        set pr [lindex [dict get $r probe] $k]
        set tk [dict get $pr time]
        set phi [expr {[lindex $ptp $k] + 2 * $pi * $f0 * ($tk - [lindex $times $k])}]
        lset ptp $k $phi
        set G(tp) [isf::pinterp $ptp0 $gtp $phi]
        set G(tn) [isf::pinterp $ptp0 $gtp [expr {$phi + $pi}]]
        set G(cs) [isf::pinterp $pcs $gcs $phi]
        set body ""
        foreach {n hn} $forced {
            append body "Vf_$n $hn 0 DC [format %.12e [dict get $pr v($hn)]]\n"
        }
        set i 0
        foreach hn [dict get $ctx fed] {
            append body "Vd_$i vd_$i 0 DC [format %.12e [dict get $pr v($hn)]]\nLd_$i vd_$i $hn 1k\n"
            incr i
        }
        append body "Hw_tp w1 0 Vf_tp [format %.9e $G(tp)]\nHw_tn w2 w1 Vf_tn [format %.9e $G(tn)]\n"
        append body "Hw_cs wout w2 Vf_cs [format %.9e $G(cs)]\nVnin nin 0 DC 0 AC 1\nRnin nin 0 1k\n"
        # Every net is frozen, yet each MOSFET's internal bias is not: the kit's devices carry
        # a diffusion resistance (rsh x nrd, nrs) and a body network (rbodymod = 1), and in the
        # transient the junction and overlap charge currents flow through them, a few mV that
        # the operating point lacks (an off bank switch pulled 0.58 V below VSS read 2.2% low
        # on that alone). So each MOSFET gets noiseless DC offsets in series with its drain,
        # gate and body in this deck's copy of the cells, set from an operating point without
        # them so that its internal Vds, Vgs, Vbs equal the transient's at this time point; more
        # corrections, up to five, while any current is still over 0.2% off (an on bank switch
        # at -24 uV drain-source closed its gap by about half a pass at ff_cold: 2.88, 3.68,
        # 4.03 against 4.29 uA). The 2% check is then made.
        set off [dict create]
        foreach m $mos { dict set off [dict get $m name] {0.0 0.0 0.0} }
        for {set pass 0} {$pass < 6} {incr pass} {
            set final [expr {$pass > 0}]
            set name "phase$k${tag}_$pass"
            set cells [file join $dir "cells_$name.spice"]
            frozen_cells $ctx $off $cells
            set c $ctx
            dict set c netlist $cells
            set deck "[circuit $c $code 0]$body.control\nset num_threads=1\nset numdgt=12\nop\n"
            foreach m $mos { foreach q {vec vgs vds vbs} { append deck "print [dict get $m $q]\n" } }
            if {$final} {
                append deck "set sqrnoise\nnoise v(wout) Vnin lin 2 1e6 [format %.6e $f0] 1\nsetplot noise1\nset filetype=ascii\n"
                append deck "write $name.raw all\n"
            }
            append deck ".endc\n.end\n"
            set log [string tolower [run $ctx $deck $name]]
            set pworst 0.0
            set pworst_at {}
            set pmiss {}
            set next [dict create]
            foreach m $mos {
                set got {}
                foreach q {vec vgs vds vbs} {
                    set v [string tolower [dict get $m $q]]
                    if {![regexp -line "^\\s*[string map {\[ \\\[ \] \\\] . \\.} $v]\\s*=\\s*(\\S+)" $log -> x]
                        || ![string is double -strict $x]} {
                        fail "phase $k: no operating value of $v"
                    }
                    lappend got $x
                }
                lassign $got iop vgs vds vbs
                set itr [dict get $pr [dict get $m vec]]
                set mm [expr {100.0 * abs($iop - $itr) / max(abs($itr), 10e-6)}]
                if {!($mm <= 2.0) && $pmiss eq {}} {
                    set pmiss "phase $k: [dict get $m name] conduction current [format %.4g $iop] A frozen against [format %.4g $itr] A in the transient ([format %.2f $mm]% > 2%)"
                }
                if {$mm >= $pworst} {
                    set pworst $mm
                    set pworst_at "phase $k, [dict get $m name]: op [format %.6g $iop] A, transient [format %.6g $itr] A"
                }
                # the next offsets: drain, gate, body move by the internal bias still missing
                # (BSIM4 reports type x voltage, so a pfet's offsets take the other sign)
                set ty [dict get $m type]
                lassign [dict get $off [dict get $m name]] od og ob
                set od [expr {$od + $ty * ([dict get $pr [dict get $m vds]] - $vds)}]
                set og [expr {$og + $ty * ([dict get $pr [dict get $m vgs]] - $vgs)}]
                set ob [expr {$ob + $ty * ([dict get $pr [dict get $m vbs]] - $vbs)}]
                dict set next [dict get $m name] [list $od $og $ob]
            }
            if {$final && ($pworst <= 0.2 || $pass == 5)} break
            set off $next
        }
        if {$pmiss ne {}} { fail $pmiss }
        if {$pworst > $worst} { set worst $pworst; set worst_at $pworst_at }
        dict for {nm o} $off {
            foreach x $o term {drain gate body} {
                if {abs($x) > $offmax} { set offmax [expr {abs($x)}]; set offmax_at "phase $k, $nm $term" }
            }
        }
        set raw [isf::read_raw [file join $dir $name.raw]]
        set bad [isf::noise_bad $raw]
        if {[llength $bad]} {
            fail "phase $k: [llength $bad] noise sources not a density >= 0 (first: [lindex $bad 0]; the kit's fully-on nfet_g5v0d10v5 computes negative thermal noise)"
        }
        set tot [dict get $raw onoise_spectrum]
        lappend sw [lindex $tot 1]
        foreach m $mos {
            set key "onoise.[string range [string tolower [dict get $m vec]] 1 end-4]"
            if {![dict exists $raw $key]} { fail "phase $k: no noise of $key" }
            lassign [dict get $raw $key] s1 sf
            dict lappend excess [dict get $m name] [expr {max(0.0, $s1 - $sf)}]
            # sign of the device's effective ISF: channel current drain -> source
            set gd 0.0; set gs 0.0; set known 0
            foreach n {tp tn cs} {
                if {[dict get $m d] eq [dict get $net $n]} { set gd $G($n); set known 1 }
                if {[dict get $m s] eq [dict get $net $n]} { set gs $G($n); set known 1 }
            }
            dict lappend sign [dict get $m name] [expr {$known ? ($gs - $gd >= 0 ? 1 : -1) : 0}]
        }
    }
    dict set out bias_offset_mv [expr {1e3 * $offmax}]
    dict set out bias_offset_at $offmax_at
    dict set out worst_mismatch_pct $worst
    dict set out worst_mismatch_at $worst_at
    set df 1e6
    set white [isf::white_term $ptp $sw $qmax $df]
    set flick 0.0
    set unsigned 0
    foreach m $mos {
        set nm [dict get $m name]
        set ge {}
        set sg [dict get $sign $nm]
        if {0 in $sg} { incr unsigned; set sg [lrepeat 16 1] }
        foreach e [dict get $excess $nm] s $sg { lappend ge [expr {$s * sqrt($e)}] }
        set flick [expr {$flick + [isf::flicker_term $ptp $ge $qmax $df]}]
    }
    dict set out n_unsigned $unsigned
    dict set out white_dbc [isf::db $white]
    dict set out flicker_dbc [isf::db $flick]

    # 3. FM of the slow nodes: K_n from +-10 mV, densities at the DC point
    # every slow node of the plan's section 6 (S8): the core's G1 G2 V1 V2, the bias's outputs
    # VBN VDC VVB, and the VTUNE pin behind its noiseless 10 kohm. VDC and VVB also reach G1 G2 and
    # V1 V2 through Rdc and Rvb, whose densities carry that path already; their own K_n runs let
    # part of it in again (G1 G2 follow VDC within the run), which can only overstate the term.
    set fmnodes {}
    foreach n [concat $slow_nodes VBN VDC VVB VTUNE [expr {[dict exists $ctx fm_extra] ? [dict get $ctx fm_extra] : ""}]] {
        if {$n ni $fmnodes} { lappend fmnodes $n }
    }
    dict set net vtune vtune
    set avg [dict create]
    foreach n {tp tn cs} {
        dict set avg $n [isf::average $t [dict get $ref v([dict get $net $n])] [expr {$tstart - 16 * $per}] [expr {$tstart - $per}]]
    }
    # node resistances, for the currents that move each node 10 mV
    set deck [circuit $ctx $code 0]
    foreach n $fmnodes { append deck "Itst_$n 0 [dict get $net [string tolower $n]] DC 0\n" }
    append deck ".control\nset num_threads=1\n"
    foreach n $fmnodes {
        set hn [dict get $net [string tolower $n]]
        append deck "op\nlet a_$n = v($hn)\nprint a_$n\nalter Itst_$n dc = 1e-6\nop\nlet b_$n = v($hn)\nprint b_$n\nalter Itst_$n dc = 0\n"
    }
    append deck ".endc\n.end\n"
    set log [run $ctx $deck "fm_r[dict get $ctx tag]"]
    set fmtotal_k {}
    set hns {}
    foreach n $fmnodes { lappend hns [dict get $net [string tolower $n]] }
    lassign [kfreq $ctx $code {} "k_base[dict get $ctx tag]" [dict get $st ic] $hns] fbase abase xbase
    set groups [dict create]
    foreach {lead p} [dict get $ctx flpart] { dict lappend groups $lead $p }
    foreach n $fmnodes {
        set ln [string tolower $n]
        if {![regexp -line "^a_$ln\\s*=\\s*(\\S+)" $log -> va] || ![regexp -line "^b_$ln\\s*=\\s*(\\S+)" $log -> vb]} {
            fail "FM: no DC resistance of $n"
        }
        set rn [expr {($vb - $va) / 1e-6}]
        if {$rn <= 0} { fail "FM: node $n does not move with current ($rn ohm)" }
        set in [expr {0.010 / $rn}]
        # from the settled state, this node (and the nets that float with it) moved by the 10 mV
        # that its DC current holds; one run per node against the settled state itself, at the
        # same fixed step (kfreq)
        set hn [dict get $net $ln]
        set extra [list "Itst 0 $hn DC [format %.6e $in]"]
        set sx [dict get $st state]
        if {![dict exists $sx v $hn]} { fail "FM: $hn is not in the settled state" }
        set moved [concat [list $hn] [expr {[dict exists $groups $hn] ? [dict get $groups $hn] : ""}]]
        foreach mn $moved { dict set sx v $mn [expr {[dict get $sx v $mn] + 0.010}] }
        set lines [state_start $ctx $code $sx "k_${ln}_s[dict get $ctx tag]" $extra]
        lassign [kfreq $ctx $code $extra "k_${ln}_p[dict get $ctx tag]" $lines $hns] fx ax xx
        # per unit of the current that holds the node 10 mV off at the DC point: under the swing
        # the node settles where the running circuit puts it (G1 G2 nearer, the clamps conduct)
        set kn [expr {($fx - $fbase) / ($in * $rn)}]
        dict set out k_${ln}_mhz_per_v [expr {$kn / 1e6}]
        lappend fmtotal_k $n $kn
        # the slow nodes' shifts over the run's window (printed: which nodes follow which)
        set sh {}
        foreach h $hns { lappend sh "[string map {xdut. {} xcore. {}} $h] [format %+.2f [expr {1e3 * ([dict get $xx $h] - [dict get $xbase $h])}]]" }
        puts "# K run $n: f [format %+.4f [expr {($fx - $fbase) / 1e6}]] MHz, slow nodes (mV): [join $sh {, }]"
    }
    # densities: one .noise for the weighted sum and one per node
    set deck [circuit $ctx $code 0]
    foreach n {tp tn cs} { append deck "Vf_$n [dict get $net $n] 0 DC [format %.9e [dict get $avg $n]]\n" }
    set prev 0
    set i 0
    foreach {n kn} $fmtotal_k {
        append deck "Efm_$i efm_$i $prev [dict get $net [string tolower $n]] 0 [format %.9e $kn]\n"
        set prev efm_$i
        incr i
    }
    append deck "Vnin nin 0 DC 0 AC 1\nRnin nin 0 1k\n.control\nset num_threads=1\nset filetype=ascii\nset sqrnoise\n"
    append deck "noise v($prev) Vnin lin 2 1e6 2e6\nsetplot noise1\nwrite fm_all[dict get $ctx tag].raw all\n"
    set j 3
    foreach {n kn} $fmtotal_k {
        append deck "noise v([dict get $net [string tolower $n]]) Vnin lin 2 1e6 2e6\nsetplot noise$j\nwrite fm_$n[dict get $ctx tag].raw onoise_spectrum\n"
        incr j 2
    }
    append deck ".endc\n.end\n"
    run $ctx $deck "fm_noise[dict get $ctx tag]"
    set raw [isf::read_raw [file join $dir fm_all[dict get $ctx tag].raw]]
    set bad [isf::noise_bad $raw]
    if {[llength $bad]} { fail "FM: [llength $bad] noise sources not a density >= 0 (first: [lindex $bad 0])" }
    set s [lindex [dict get $raw onoise_spectrum] 0]
    set fm [isf::fm_term 1.0 $s $df]
    foreach {n kn} $fmtotal_k {
        set sn [lindex [dict get [isf::read_raw [file join $dir fm_$n[dict get $ctx tag].raw]] onoise_spectrum] 0]
        if {![string is double -strict $sn] || $sn < 0} { fail "FM: density of $n is $sn" }
        dict set out fm_[string tolower $n]_dbc [isf::db [isf::fm_term $kn $sn $df]]
    }
    dict set out fm_dbc [isf::db $fm]
    dict set out l1m_dbc [isf::db [expr {$white + $flick + $fm}]]
    return $out
}

# context: the signoff environment (a bench that cannot read it fails)
proc pn::context {} {
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DIR} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    }
    set root [pwd]
    set top [expr {[info exists ::env(FRATAIL_TOP)] ? $::env(FRATAIL_TOP) : "spice/fratail.spice"}]
    if {![file exists $top]} { fail "no $top (the macro's levels above the cells)" }
    file mkdir $::env(SIGNOFF_DIR)
    # the top level names files from $ROOT (signoff's deck variable): write a copy with the
    # project's root in its place, in the work folder
    set text [string map [list {$ROOT} $root {${ROOT}} $root] [readfile $top]]
    set top [file join [file normalize $::env(SIGNOFF_DIR)] fratail_top.spice]
    writefile $top $text
    set extra {}
    # the inductor model, unless the top level or the cells bring it
    set toptext [string tolower [readfile $top]]
    set celltext [string tolower [readfile $::env(SIGNOFF_NETLIST)]]
    if {![regexp {\.subckt\s+fratail_ind\s} "$toptext $celltext"] && ![string match *fratail_ind.spice* $toptext]} {
        lappend extra [file normalize spice/fratail_ind.spice]
    }
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] top $top extra_includes $extra \
        extra_lines {} vdd $::env(SIGNOFF_VDD) dir [file normalize $::env(SIGNOFF_DIR)] tag ""]
}

proc pn::report {out {prefix ""}} {
    foreach k {l1m_dbc f0_mhz code worst_mismatch_pct gamma_rms_tp gamma_rms_cs gamma_mean_tp
               gamma_mean_cs white_dbc flicker_dbc fm_dbc fm_v1_dbc fm_v2_dbc fm_g1_dbc fm_g2_dbc
               fm_vbn_dbc fm_vdc_dbc k_v1_mhz_per_v k_v2_mhz_per_v k_g1_mhz_per_v k_g2_mhz_per_v
               fm_vvb_dbc fm_vtune_dbc k_vbn_mhz_per_v k_vdc_mhz_per_v k_vvb_mhz_per_v
               k_vtune_mhz_per_v i2f_pct itail_ma amp_v qmax_fc cnode_pf lin_pct n_unsigned
               bias_offset_mv amp_drift_pct slow_drift_mv settle_passes settle_drift_pct} {
        if {[dict exists $out $k]} { figure $prefix$k [dict get $out $k] }
    }
}

proc pn::main {} {
    set ctx [context]
    set out [estimate $ctx]
    puts "# worst current mismatch: [dict get $out worst_mismatch_at]"
    puts "# largest internal-bias offset: [dict get $out bias_offset_at]"
    set sv {}
    dict for {n v} [dict get $out settle avg] { lappend sv "[string map {xdut. {}} $n] [format %.4f [dict get $out settle start $n]]" }
    puts "# settled state (t = [dict get $out settle state t] s of the last pass), slow nets (V): [join $sv {, }]"
    puts "# slow nodes' averages over the ISF window (V): [dict get $out slow_avgs]"
    puts "# largest slow-node drift: [dict get $out slow_drift_at]"
    report $out
    figure cpu_s [cpu]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pn::main} err]} { pn::fail $err }
}
