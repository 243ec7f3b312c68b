# pnoise.tcl: fratail's phase-noise bench (signoff command bench, cell fratail_core).
#
#   tclsh scripts/pnoise.tcl      from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                                 SIGNOFF_VDD and SIGNOFF_DIR set (signoff sets them)
#
# Prints `name = number`: l1m_dbc f0_mhz code worst_mismatch_pct gamma_rms_tp gamma_rms_cs
# gamma_mean_tp gamma_mean_cs white_dbc flicker_dbc fm_dbc fm_<node>_dbc k_<node>_mhz_per_v
# i2f_pct lin_pct qmax_fc bias_offset_mv amp_drift_pct slow_drift_mv settle_passes
# settle_drift_pct cpu_s, and as comments the settled start and the slow nodes' averages over
# the ISF window. Any failed simulation or check exits non-zero with no l1m_dbc.
#
# The method (Hajimiri's impulse-sensitivity model, architecture.md "pnoise"):
#  0. Settling start (pn::settle, the wake reference's method, benches/wake_ref.sp): from the
#     awake operating point a 150 ns pass finds where each slow node's running average goes once
#     the tank swings (extrapolated along the slow mode: the clamps' start-up charge on VDC
#     relaxes with about 150 ns); the nodes with a DC path that settles within the run (G1 G2
#     through Rdc and the clamps, VBN VDC VVB, the bank's MIM nodes) start there, V1 V2 (no DC
#     path) mirrored about their DC level by the shift the pass found (charge conservation),
#     by .ic; 90 ns check passes correct the start until the amplitude's drift carried over the
#     ISF window is under 0.25%. 5 ps step.
#     Code: 40 ns runs at VTUNE 0.75 V from the awake operating point find the bank code whose
#     frequency is nearest 2440 MHz; that code alone is then settled.
#  1. Gamma: one transient with 16 charges on TP then 16 on CS (each slot 10 periods, so the
#     amplitude settles), a reference run with the same sources at zero amplitude, and a run at
#     half charge on TP (linearity); 1 ps maximum step, from the settled start, first slot at
#     32 ns. The run fails if TP's amplitude before the first slot and after the last differ by
#     more than 0.5% (amp_drift_pct; a 0.5% amplitude step is a 0.5% error of q_max and Gamma);
#     the slow nodes' averages over the 16 periods before the first slot and the last 16 are
#     printed, the largest change as slow_drift_mv. Gamma = dphi q_max / dq, q_max = C_TP A_TP.
#  2. Densities: at the 16 TP phases, an operating point frozen from the reference run.
#     Forced by ideal sources (AC shorts): TP, TN, CS (the ISF nodes), G1, G2, V1, V2, VBN
#     (the slow nodes, whose noise goes to the FM term), every net of the bias and the buffer
#     (the bias's filtered VDC, VVB; the buffer's tail, which its device capacitance holds at
#     2f0) and the loaded buffer outputs (noise weight 0). Every other capacitor-held node of the
#     core (the bank's MIM-switch nodes; in fact every inner core net) is forced through a 1 kH
#     feed: held for the operating point, free for .noise, so its devices' noise reaches TP and
#     TN by its real path. The values are the reference run's own at its time point on the
#     slot, printed by that run (12 digits), not read back from a waveform file.
#     Internal bias: the kit's MOSFETs have inner nodes behind their diffusion resistance
#     (rsh x nrd, nrs) and body network (rbodymod = 1). In the transient the junction and
#     overlap charge currents flow through them and move each device's internal Vgs, Vds, Vbs
#     by up to a few mV from what its frozen nets give. So each MOSFET's drain, gate and body
#     reach their nets through noiseless DC offsets (a copy of the cells per run), set from a
#     first operating point so that the internal Vgs, Vds, Vbs equal the transient's
#     (@m[vgs], [vds], [vbs] at the slot); a second correction if a current is still 0.2% off.
#     A phase passes only if every MOSFET's conduction current (BSIM [id], no charge current)
#     matches the transient's within 2% (floor 10 uA); one miss fails the run. The largest
#     offset is printed (bias_offset_mv).
#     Noise sanity: .noise runs with sqrnoise (power densities); any source at any phase, or in
#     the FM deck, whose density is negative or not a number fails the run (the kit's fully-on
#     nfet_g5v0d10v5, which Mc is, can compute a negative thermal noise).
#     Referral: each forced ISF node's source current I_n is the short-circuit noise current
#     that would have charged that node. The .noise output is W = G_TP I_TP + G_TN I_TN +
#     G_CS I_CS at that phase (CCVS, noiseless), so a device that pushes into two nodes (the
#     pair, drain on TP, source on CS) is weighted by its own effective ISF with its
#     correlation kept, and each source is counted once. G_TN(phi) = G_TP(phi + pi) (the
#     tank's symmetry). Noise into G1 G2 V1 V2 VBN (Rdc, Rvb, the bias) is absorbed by their
#     sources, weight 0 here: it is counted once, in the FM term.
#  3. L = white + flicker + FM:
#     white   = (1/2pi) int S_W(f0) dphi / (2 q_max^2 dw^2), S_W the density at the weighted
#               output at f0 (well above every flicker corner; the inductor's series-R noise
#               reaches the forced tank nodes at f0 as 4kT/Rp).
#     flicker = sum over MOSFETs of [mean_phi sgn(h) sqrt(E)]^2 / (2 q_max^2 dw^2), E the
#               device's excess of weighted density at 1 MHz over f0, sgn(h) the sign of its
#               effective ISF: G(source node) - G(drain node) for a channel current drain to
#               source. Devices with no terminal on an ISF node give no sign; they are counted
#               as if of one sign at every phase (the worst case) and reported in n_unsigned.
#               Resistors and the inductor are not in it (their baseband noise into a forced
#               tank node is a DC shift the inductor carries, not a charge on the tank).
#     FM      = S_F(1 MHz) / (2 df^2), S_F the density of F = sum_n K_n v(n) over the slow
#               nodes V1 V2 G1 G2 VBN (VCVS, noiseless) at the DC point with TP TN CS forced
#               to their cycle averages, so the core's own devices cannot reach them; VVB and
#               VDC reach V1 V2 and G1 G2 through Rvb and Rdc and are counted there. K_n
#               (Hz/V): a 24 ns run (2 ps step) from the settled start with the node moved
#               +10 mV by a DC current into it (and its start with it), against one baseline
#               run from the settled start.
#  Settling start (pn::settle, as benches/wake_ref.sp): the ISF and K_n runs start with the slow
#     nodes at their running averages (.ic); the ISF slots begin at 32 ns, after the start's
#     own overshoot, and the run fails if the amplitude moves more than 0.5% over the slots.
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
}

proc pn::fail {msg} {
    puts stderr "pnoise: FAILED: $msg"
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
                    dict lappend core capnodes {*}$ns
                    dict lappend core caps {*}$ns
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
    # the core's inner nets on a capacitor (the bank's MIM nodes): slow nodes with a DC path
    # (Ra, Rb, Rdn), started at their running averages by settle
    set capheld {}
    foreach n [lsort -unique [dict get $core caps]] {
        if {$n in $cports || $n in $forced || $n in {0 gnd vss vdd}} continue
        lappend capheld "xdut.$inst.$n"
    }
    dict set ctx capheld $capheld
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
proc pn::circuit {ctx code {kick 1}} {
    variable vtune
    set vdd [dict get $ctx vdd]
    set c "* fratail pnoise bench\n.include [dict get $ctx header]\n.include [dict get $ctx netlist]\n"
    foreach f [dict get $ctx extra_includes] { append c ".include $f\n" }
    append c ".include [dict get $ctx top]\n"
    append c "xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco\n"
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
    if {$kick} {
        # start-up: 0.5 pC from TN to TP, near the running swing (pnoise judges no wake time)
        append c "Ikick tn tp PWL(0 0 10p 5m 100p 5m 110p 0)\n"
    }
    foreach l [dict get $ctx extra_lines] { append c "$l\n" }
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

# frequency CTX CODE EXTRA NAME ?IC? ?TW?: f0 (Hz) and amplitude from a run of 2 TW (2 ps
# maximum step), measured over TW..2 TW; EXTRA are more lines (a node's DC current), IC an .ic
# line (the settled start, for the K_n runs: 16 ns suffice from it, 20 for the code search).
# SETTLED 0 drops the check that the amplitude has settled (the code search wants only the
# nearest code, and at the slow corners another code's amplitude still grows from code 8's start).
proc pn::frequency {ctx code extra name {ic ""} {tw 20e-9} {settled 1}} {
    set deck [circuit $ctx $code]
    append deck [join $extra \n] "\n$ic\n.control\nset num_threads=1\nsave v(tp) v(tn)\n"
    append deck "tran 2p [format %.4e [expr {2 * $tw}]] 0 2p\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata $name.txt v(tp) v(tn)\n.endc\n.end\n"
    set log [run $ctx $deck $name]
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
    return [list [expr {1.0 / $T}] $a1]
}

# settle CTX CODE ?EXTRA? ?NAME?: the settling start, as the wake reference's (benches/wake_ref.sp).
# The clamps pump charge into VDC while the swing builds and VDC relaxes through its filter with
# a time constant of about 150 ns, dragging G1 G2 and the amplitude with it; a run started from
# the awake operating point is still drifting when the ISF slots begin (pn3). So:
#  pass 0 (150 ns, from the awake operating point): the slow nodes' running averages and the
#    amplitude over 60-90, 90-120, 120-150 ns; the slow mode's ratio r per 30 ns from the
#    amplitude's three windows; each node with a DC path that settles within the run (G1 G2
#    through Rdc and the clamps, the bias outputs VBN VDC VVB, the bank's MIM nodes through Ra
#    Rb) is started at its extrapolated average x3 + (x3 - x2) r / (1 - r); the nodes with no DC
#    path (V1 V2 behind the varactors and MIMs) are started mirrored about their DC level by the
#    shift that the swing gave their average (charge conservation), the DC level being their
#    operating point moved as far as VVB's average moved (Rvb ties them to VVB over microseconds).
#  check passes (90 ns each, started from those .ic values): the amplitude's drift from 30-60 to
#    60-90 ns, carried over the ISF window; under half the tolerance ends the search, else each
#    DC-path node's start moves by its remaining offset (its 30-60 ns average less its
#    extrapolated one: the start's own step cancels) after the first, by a secant on the
#    amplitude's drift along the last step after the next (the slow mode is one), each floating
#    node's by its new shift; the pairs G1 G2, V1 V2, NAk NBk start at their mean (the core is
#    symmetric); at most four, the last accepted up to the full tolerance. Windows are whole
#    periods. The ISF runs then check the drift themselves (run_isf -amp_tol).
# Maximum step 5 ps (the averages, not a phase, are wanted). Returns a dict: ic (the .ic line),
# period, amp, drift_pct (the last pass's drift carried over the ISF window), passes, tail (the
# MOSFETs between CS and VSS over 60-90 ns, A), start (net -> .ic value), avg (net -> average),
# op, r. FROM, a result of an earlier call on a near circuit, skips pass 0 and starts from its
# start (the shaping bench's VBN steps).
# pairs NETS: the bank's NAk NBk nets among NETS, as a flat list of pairs.
proc pn::pairs {nets} {
    set out {}
    foreach n $nets {
        if {[regexp {^(.*\.)na(\d+)$} $n -> pre k] && "${pre}nb$k" in $nets} { lappend out $n "${pre}nb$k" }
    }
    return $out
}

proc pn::settle {ctx code {extra {}} {name settle} {from {}}} {
    variable amp_tol_pct
    set net [dict get $ctx net]
    set fl [list [dict get $net v1] [dict get $net v2]]
    set dcn {}
    foreach n {g1 g2 vbn vdc vvb} { lappend dcn [dict get $net $n] }
    foreach n [dict get $ctx capheld] { if {$n ni $dcn && $n ni $fl} { lappend dcn $n } }
    set vvb [dict get $net vvb]
    set tail {}
    foreach m [dict get $ctx mos] {
        set ds [list [dict get $m d] [dict get $m s]]
        if {[dict get $net cs] in $ds && "0" in $ds} { lappend tail [dict get $m vec] }
    }
    set vecs [list v(tp) v(tn)]
    foreach n [concat $dcn $fl] { lappend vecs "v($n)" }
    set vecs [concat $vecs $tail]
    set ic {}
    set start [dict create]
    set op [dict create]
    set r 0.0
    set hist {}
    set lastdrift {}
    set pass0 0
    if {$from ne {}} {
        # warm start from a near circuit's settled start (the shaping bench's VBN steps): no pass 0
        set start [dict get $from start]
        set op [dict get $from op]
        set r [dict get $from r]
        set ic [dict get $from ic]
        set pass0 1
    }
    for {set pass $pass0} {$pass <= 4} {incr pass} {
        set len [expr {$pass == 0 ? 150e-9 : 90e-9}]
        set deck "[circuit $ctx $code][join $extra \n]\n$ic\n.control\nset num_threads=1\nsave [join $vecs { }]\n"
        append deck "tran 5p [format %.4e $len] 0 5p\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
        append deck "wrdata ${name}_$pass.txt [join $vecs { }]\n.endc\n.end\n"
        run $ctx $deck "${name}_$pass"
        if {[catch {
            set w [isf::read_table [file join [dict get $ctx dir] ${name}_$pass.txt]]
            set t [dict get $w time]
            set sig [isf::signal $w tp tn]
            set sq {}
            foreach x $sig { lappend sq [expr {$x * $x}] }
            set win [expr {$pass == 0 ? {60e-9 90e-9 120e-9 150e-9} : {30e-9 60e-9 90e-9}}]
            set per [isf::period [isf::crossings $t $sig] [lindex $win end-2] [lindex $win end]]
            # each window a whole number of periods ending at its end: a swinging node's average
            # over a part period is off by up to its swing / (w0 Tw), about 1 mV at G1
            set ws {}
            foreach a [lrange $win 0 end-1] b [lrange $win 1 end] {
                lappend ws [list [expr {$b - floor(($b - $a) / $per) * $per}] $b]
            }
            set A {}
            foreach ab $ws { lappend A [expr {sqrt(2.0 * [isf::average $t $sq {*}$ab])}] }
            set x [dict create]
            foreach n [concat $dcn $fl] {
                set col [dict get $w v($n)]
                if {$pass == 0} { dict set op $n [lindex $col 0]; dict set start $n [lindex $col 0] }
                foreach ab $ws { dict lappend x $n [isf::average $t $col {*}$ab] }
            }
            set it 0.0
            foreach v $tail { set it [expr {$it + [isf::average $t [dict get $w [string tolower $v]] [lindex $win end-1] [lindex $win end]]}] }
        } err]} { fail "$name pass $pass: $err" }
        if {[lindex $A end] < 0.05} { fail "$name pass $pass: no oscillation (amplitude [lindex $A end] V)" }
        if {$pass == 0} {
            lassign $A a1 a2 a3
            if {$a2 != $a1} { set r [expr {($a3 - $a2) / ($a2 - $a1)}] }
            if {!($r > 0.0 && $r < 0.95)} { set r 0.0 }

            puts "# $name pass 0 (from the operating point): amplitude [format %.5f $a1] [format %.5f $a2] [format %.5f $a3] V over 60-90-120-150 ns, slow-mode ratio [format %.3f $r] per 30 ns"
        } else {
            lassign $A a2 a3
            # the drift carried over the ISF window: 2 nodes x 16 slots x 10 periods
            set lastdrift [expr {100.0 * abs($a3 - $a2) / $a3 * (320 * $per) / 30e-9}]
            puts "# $name pass $pass: amplitude [format %.5f $a2] [format %.5f $a3] V over 30-60-90 ns, [format %.3f $lastdrift]% carried over the ISF window"
            if {$lastdrift <= 0.5 * $amp_tol_pct || ($pass == 4 && $lastdrift <= $amp_tol_pct)} break
            if {$pass == 4} { fail "$name: the slow nodes do not settle: amplitude drifts [format %.2f $lastdrift]% over the ISF window after $pass check passes" }
        }
        # the next start
        # r is per 30 ns, the windows of every pass
        set g [expr {$r / (1.0 - $r)}]
        set inf [dict create]
        foreach n $dcn {
            set xs [dict get $x $n]
            dict set inf $n [expr {[lindex $xs end] + ([lindex $xs end] - [lindex $xs end-1]) * $g}]
        }
        set ns [dict create]
        if {$pass > 0} { lappend hist [list $start [expr {[lindex $A end] - [lindex $A end-1]}]] }
        foreach n $dcn {
            if {$pass == 0} {
                dict set ns $n [dict get $inf $n]
            } elseif {$pass == 1} {
                dict set ns $n [expr {[dict get $start $n] - ([lindex [dict get $x $n] 0] - [dict get $inf $n])}]
            } else {
                # the slow mode is one: a secant on the amplitude's drift along the last step
                lassign [lindex $hist end-1] s0 d0
                lassign [lindex $hist end] s1 d1
                set lam [expr {$d1 != $d0 ? $d1 / ($d0 - $d1) : 0.0}]
                # a step along a noisy drift is not stretched more than 3 times
                set lam [expr {max(-0.5, min(3.0, $lam))}]
                dict set ns $n [expr {[dict get $s1 $n] + $lam * ([dict get $s1 $n] - [dict get $s0 $n])}]
            }
        }
        set dvvb [expr {[dict get $inf $vvb] - [dict get $op $vvb]}]
        foreach n $fl {
            set shift [expr {[lindex [dict get $x $n] end] - [dict get $start $n]}]
            dict set ns $n [expr {[dict get $op $n] + $dvvb - $shift}]
        }
        # the core is symmetric: G1 G2, V1 V2 and each bank's NAk NBk start at their pair's
        # mean, so that no differential offset (noise of the averages, stretched by the secant)
        # is started that the run must then lose
        foreach {a b} [concat [list [dict get $net g1] [dict get $net g2] [dict get $net v1] [dict get $net v2]] [pairs [dict keys $ns]]] {
            if {[dict exists $ns $a] && [dict exists $ns $b]} {
                set m [expr {0.5 * ([dict get $ns $a] + [dict get $ns $b])}]
                dict set ns $a $m; dict set ns $b $m
            }
        }
        set start $ns
        set ic ".ic"
        dict for {n v} $start { append ic " v($n)=[format %.6f $v]" }
    }
    set avg [dict create]
    foreach n [concat $dcn $fl] { dict set avg $n [lindex [dict get $x $n] end] }
    return [dict create ic $ic period $per amp [lindex $A end] drift_pct $lastdrift passes $pass tail $it start $start avg $avg op $op r $r]
}

# search CTX: the code whose frequency is nearest the target, from a few short runs.
# IC, TW: as for frequency (the runs start from code 8's settled start, pnoise's estimate).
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
    set ctx [model $ctx]
    set net [dict get $ctx net]
    set mos [dict get $ctx mos]
    set dir [dict get $ctx dir]
    set out [dict create]

    # 0. code
    # the code search runs from the awake operating point: it wants only the nearest code (an
    # amplitude still drifting moves f0 by far less than the 20 MHz between codes), and the
    # settling start is then made once, at the code found
    set st8 {}
    if {[dict exists $ctx code]} {
        set code [dict get $ctx code]
    } else {
        lassign [search $ctx "" 20e-9] code fmhz tried
    }
    dict set out code $code

    # settling start: the slow nodes' running averages (settle); the period from its last pass
    # (a caller that has settled this very circuit, the shaping bench's plain copy, passes it)
    if {[dict exists $ctx settled]} {
        set st [dict get $ctx settled]
    } elseif {$code == 8 && $st8 ne {}} {
        set st $st8
    } else {
        set st [settle $ctx $code {} "settle[dict get $ctx tag]" $st8]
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
    set slowv [dict keys [dict get $st start]]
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
    # the first slot: the settled start's own overshoot (the swing building from the kick) has
    # faded by 30 ns to 1e-4 of the amplitude (pn4: 0.3394 V at 14 ns, 0.3363 V from 30 ns)
    set tstart 32e-9
    if {[catch {
        isf::run_isf "[circuit $ctx $code][dict get $st ic]\n" tp tn [list tp $cs] $T $dq -dir $dir -tstart $tstart \
            -nper 10 -save $save -probe $probe -ngspice [list pn::run $ctx] -tag "isf[dict get $ctx tag]" \
            -amp_tol [expr {$amp_tol_pct / 100.0}]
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
    if {[dict get $r lin_pct] > 10.0} { fail "ISF not linear: half charge differs by [format %.1f [dict get $r lin_pct]]%" }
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
        # them so that its internal Vds, Vgs, Vbs equal the transient's at this time point; a
        # second correction if any current is still over 0.2% off. The 2% check is then made.
        set off [dict create]
        foreach m $mos { dict set off [dict get $m name] {0.0 0.0 0.0} }
        for {set pass 0} {$pass < 3} {incr pass} {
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
                if {$mm > 2.0 && $pmiss eq {}} {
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
            if {$final && ($pworst <= 0.2 || $pass == 2)} break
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
    lassign [frequency $ctx $code {} "k_base[dict get $ctx tag]" [dict get $st ic] 12e-9] fbase
    foreach n $fmnodes {
        set ln [string tolower $n]
        if {![regexp -line "^a_$ln\\s*=\\s*(\\S+)" $log -> va] || ![regexp -line "^b_$ln\\s*=\\s*(\\S+)" $log -> vb]} {
            fail "FM: no DC resistance of $n"
        }
        set rn [expr {($vb - $va) / 1e-6}]
        if {$rn <= 0} { fail "FM: node $n does not move with current ($rn ohm)" }
        set in [expr {0.010 / $rn}]
        # from the settled start (settle), this node's start moved by the 10 mV its current
        # gives: 12 ns settle and 12 ns measure, where 20 and 20 were needed from the operating
        # point; one run per node against the one baseline (the settled start itself)
        set hn [dict get $net $ln]
        set extra [list "Itst 0 $hn DC [format %.6e $in]"]
        set ic ".ic"
        dict for {sn sv} [dict get $st start] {
            if {$sn eq $hn} { set sv [expr {$sv + 0.010}] }
            append ic " v($sn)=[format %.6f $sv]"
        }
        if {![dict exists $st start $hn]} { append ic " v($hn)=[format %.6f [expr {$va + 0.010}]]" }
        lassign [frequency $ctx $code $extra "k_${ln}_p[dict get $ctx tag]" $ic 12e-9] fx
        set kn [expr {($fx - $fbase) / ($in * $rn)}]
        dict set out k_${ln}_mhz_per_v [expr {$kn / 1e6}]
        lappend fmtotal_k $n $kn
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
    puts "# settled start: [dict get $out settle ic]"
    puts "# slow nodes' averages over the ISF window (V): [dict get $out slow_avgs]"
    puts "# largest slow-node drift: [dict get $out slow_drift_at]"
    report $out
    figure cpu_s [cpu]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pn::main} err]} { pn::fail $err }
}
