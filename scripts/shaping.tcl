# shaping.tcl: what the tail shaping gains (signoff command bench, cell fratail_core; tt only).
#
#   tclsh scripts/shaping.tcl     from the project's root, signoff's environment as for pnoise
#
# The same estimate as scripts/pnoise.tcl, twice:
#  - shaped: the core as it is in $SIGNOFF_NETLIST (its code found as pnoise finds it);
#  - plain:  a copy of that same netlist, written by this bench into $SIGNOFF_DIR, in which
#            the shaping devices Mc1, Mc2 (every MOSFET whose drain is CS, source VSS and gate
#            G1 or G2) have their gates moved to the core's VDC port: the Mc gates sit at their
#            DC level with no swing, while Cdc, G1, G2, Rdc and the peak clamps Mcl1, Mcl2
#            (diodes from G1, G2 to VDC, left as they are) stay in place, so the tank keeps its
#            load but for Mc's gate capacitance seen through Cdc. (Moving Cdc's gate end to VSS instead, tried first on the stand-in,
#            added all of Cdc to the tank and moved f0 by -79 MHz.) VBN is then raised, by a DC current into it
#            from the bench (noiseless; the bias's own noise stays), until the tail's DC current
#            (the MOSFETs between CS and VSS, averaged over 30 ns of a running oscillator
#            started at its slow nodes' running averages, pn::settle; the shaped one from the
#            shaped estimate's own settled start)
#            equals the shaped one within 0.5%. Same bank code as the shaped run (same tank).
#            The product never holds a switch for this; only the bench's copy differs.
# Prints gain_db = L_plain - L_shaped at 1 MHz (positive: shaping helps), l1m_shaped_dbc,
# l1m_plain_dbc, the tail currents, and each estimate's figures prefixed shaped_ and plain_.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] pnoise.tcl]

namespace eval sh {}

# plain NETLIST OUT: the copy with the Mc gates on VDC; returns how many moved.
proc sh::plain {netlist out} {
    set text [pn::readfile $netlist]
    set lines [split $text \n]
    set incore 0
    set moved 0
    set vdc {}
    set res {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [string tolower [lindex $w 1]] eq "fratail_core"} {
            set incore 1
            foreach p [lrange $w 2 end] { if {[string tolower $p] eq "vdc"} { set vdc $p } }
            if {$vdc eq {}} { pn::fail "fratail_core has no VDC port" }
        } elseif {$k eq ".ends"} {
            set incore 0
        } elseif {$incore && [string match x* $k] && [llength $w] > 5
                  && [regexp -nocase {[np]fet} [lindex $w 5]] && ![regexp -nocase {cap_var} [lindex $w 5]]} {
            # a shaping device (X name d g s b model ...): drain CS, gate G1 or G2, source VSS;
            # its gate goes to VDC. The peak clamps (Mcl1, Mcl2: diodes from G1, G2 to VDC) and
            # anything else on the gates stay as they are.
            lassign [string tolower [lrange $w 1 3]] nd ng ns
            if {$nd eq "cs" && $ng in {g1 g2} && $ns in {vss 0 gnd}} {
                lset w 2 $vdc
                set line [join $w " "]
                incr moved
            }
        }
        lappend res $line
    }
    if {$moved < 2} { pn::fail "found $moved shaping MOSFETs (drain CS, gate G1/G2, source VSS) in fratail_core, expected 2 or more" }
    pn::writefile $out [join $res \n]
    return $moved
}

# tail CTX CODE NAME: the tail's DC current (A) once the slow nodes have settled: the settling
# start of pnoise (pn::settle, benches/wake_ref.sp's method), the MOSFETs between CS and VSS
# averaged over 60..90 ns of its last pass. Each step settles from its own operating point: VBN
# is held by the bias's MOS capacitor XMCBN (W 720, L 4) behind RFBN: microseconds, so a warm start from the
# last step's settle kept the last step's VBN and made the tail current depend on the history
# (sh4, first try: no convergence in 8 steps). FROM stays for a caller's warm start. Returns {current settle-result}: the last plain
# settle is reused by the plain estimate (same circuit, same VBN raise).
proc sh::tail {ctx code name {from {}}} {
    set ctx [pn::model $ctx]
    set st [pn::settle $ctx $code {} $name $from]
    if {[dict get $st tail] == 0} { pn::fail "no tail MOSFETs between CS and VSS" }
    return [list [dict get $st tail] $st]
}

# Two parts run in a process of their own, beside the main one (two ngspice runs at a time,
# one thread each), since the shaped estimate and the plain tail's search are independent once
# the shaped tail current is known: `tclsh scripts/shaping.tcl --part NAME IN OUT`, IN holding
# the part's context and arguments, OUT its result (Tcl lists). Its printed lines go to
# NAME.out in the run's folder and are copied into the bench's output when it ends.
set sh::self [file normalize [info script]]
# the parts running now (their channels); a failure of the bench ends them first, so that no part
# goes on simulating after the bench has failed
set sh::running {}
rename pn::fail pn::fail_now
set pn::bench shaping
proc pn::fail {msg} {
    foreach ch $sh::running {
        foreach p [pid $ch] { catch {exec pkill -P $p}; catch {exec kill $p} }
    }
    pn::fail_now $msg
}

# spawn CTX NAME ARGS: start part NAME; returns the handle that await waits on.
proc sh::spawn {ctx name args} {
    variable self
    set dir [dict get $ctx dir]
    pn::writefile [file join $dir $name.in] [list $ctx {*}$args]
    set log [file join $dir $name.out]
    set ch [open |[list [info nameofexecutable] $self --part $name [file join $dir $name.in] [file join $dir $name.res] >& $log] w]
    lappend sh::running $ch
    return [list $ch $dir $name]
}

# await HANDLE: wait for the part to end; its result, or the bench fails with the part's output.
proc sh::await {h} {
    lassign $h ch dir name
    set rc [catch {close $ch} err]
    set sh::running [lsearch -all -inline -not -exact $sh::running $ch]
    set out [pn::readfile [file join $dir $name.out]]
    puts -nonewline $out
    if {$rc} { pn::fail "part $name failed: [string trim [lindex [split [string trim $out] \n] end]]" }
    set res [file join $dir $name.res]
    if {![file exists $res]} { pn::fail "part $name left no result" }
    return [pn::readfile $res]
}

# part NAME IN OUT: the body of a part, in its own process.
proc sh::part {name in out} {
    set args [lassign [pn::readfile $in] ctx]
    switch -glob -- $name {
        tail_* { lassign $args code; set r [tail $ctx $code $name] }
        estimate_s { set r [pn::estimate $ctx] }
        default { pn::fail "no part $name" }
    }
    pn::writefile $out $r
}

proc sh::main {} {
    set ctx [pn::context]
    set dir [dict get $ctx dir]
    # shaped: the code, as pnoise finds it
    dict set ctx tag _s
    set ctx [pn::model $ctx]
    lassign [pn::search $ctx "" 20e-9] code
    set vbn [dict get $ctx net vbn]
    # plain copy, same code (same tank)
    set p $ctx
    dict set p netlist [file join $dir cells_plain.spice]
    dict set p tag _p
    dict set p code $code
    # the plain Mc gates hang on VDC itself: its noise is FM there (in the shaped core it reaches
    # the gates through Rdc and is counted at G1 and G2)
    dict set p fm_extra VDC
    plain [dict get $ctx netlist] [dict get $p netlist]
    # VBN's DC resistance, to size the first step (50 mV) where the gain below does not serve
    set deck [pn::circuit $p $code 0]
    append deck "Iraise 0 $vbn DC 0\n.control\nset num_threads=1\nop\nlet a = v($vbn)\nprint a\n"
    append deck "alter Iraise dc = 1e-6\nop\nlet b = v($vbn)\nprint b\n.endc\n.end\n"
    set log [pn::run $p $deck vbn_r]
    if {![regexp -line {^a\s*=\s*(\S+)} $log -> va] || ![regexp -line {^b\s*=\s*(\S+)} $log -> vb]} { pn::fail "no VBN resistance" }
    set rv [expr {($vb - $va) / 1e-6}]
    # the plain tail with no raise, beside the shaped settling start
    set i0 0.0
    dict set p extra_lines [list "Iraise 0 $vbn DC 0"]
    set h0 [spawn $p tail_p0 $code]
    set cs [pn::statesetup $ctx $code]
    set st_s [pn::settle $cs $code {} settle_s]
    # the shaped tail current from the shaped estimate's own settled start
    set target [dict get $st_s tail]
    lassign [await $h0] t0
    # the shaped estimate from that start, beside the plain tail's search and estimate
    dict set ctx code $code
    dict set ctx settled $st_s
    set hs [spawn $ctx estimate_s]
    # the first raise from the gain that the settled plain tail showed at tt (issue 6: 2.860 mA
    # with no raise, 2.998 mA at 0.0478 uA, 3.398 mA at 0.199 uA: 2.88 mA per uA near the shaped
    # 2.989 mA), so that its settle can land within 0.5%; the secant corrects it where it does
    # not. A 50 mV step on VBN instead if that gain asks for more than 0.5 uA
    set i1 [expr {($target - $t0) / 2.88e3}]
    if {$i1 == 0.0 || abs($i1) > 0.5e-6} { set i1 [expr {0.05 / $rv}] }
    set ok 0
    for {set it 1} {$it <= 8} {incr it} {
        dict set p extra_lines [list "Iraise 0 $vbn DC [format %.6e $i1]"]
        lassign [tail $p $code tail_p$it] t1 st
        if {abs($t1 - $target) <= 0.005 * $target} { set ok 1; break }
        if {$t1 == $t0} { pn::fail "tail current does not move with VBN" }
        set i2 [expr {$i1 + ($target - $t1) * ($i1 - $i0) / ($t1 - $t0)}]
        set i0 $i1; set t0 $t1; set i1 $i2
    }
    if {!$ok} { pn::fail "plain tail: no VBN raise gives [format %.4g $target] A" }
    dict set p settled $st
    set q [pn::estimate $p]
    set s [await $hs]
    if {[dict get $s code] != $code} { pn::fail "the shaped estimate ran at code [dict get $s code], not $code" }
    puts "# shaped worst current mismatch: [dict get $s worst_mismatch_at]"
    puts "# plain worst current mismatch: [dict get $q worst_mismatch_at]"
    pn::figure gain_db [expr {[dict get $q l1m_dbc] - [dict get $s l1m_dbc]}]
    pn::figure l1m_shaped_dbc [dict get $s l1m_dbc]
    pn::figure l1m_plain_dbc [dict get $q l1m_dbc]
    pn::figure itail_shaped_ma [expr {$target * 1e3}]
    pn::figure itail_plain_ma [expr {$t1 * 1e3}]
    pn::figure vbn_raise_ua [expr {$i1 * 1e6}]
    pn::report $s shaped_
    pn::report $q plain_
    pn::figure cpu_s [pn::cpu]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "--part"} {
        if {[catch {sh::part {*}[lrange $::argv 1 end]} err]} { pn::fail $err }
    } elseif {[catch {sh::main} err]} { pn::fail $err }
}
