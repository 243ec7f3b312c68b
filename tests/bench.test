# bench.test: the pnoise and shaping benches' own checks, on small inputs (no simulation):
# the noise sanity check, the probe read-back, the frozen cells' offsets, the plain-tail copy.
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts shaping.tcl]

proc write_tmp {name text} {
    set f [file join [tcltest::temporaryDirectory] $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

# an ascii .noise rawfile (set sqrnoise: power densities) with three sources
proc noise_raw {a b c} {
    return "Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 5\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n\t2\tonoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8\tvoltage-density\n\t3\tonoise.m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5.id\tvoltage-density\n\t4\tonoise.r.xdut.xcore.xrdc1.rsky130_fd_pr__res_high_po\tvoltage-density\nValues:\n0\t1e6\n\t1e-20\n\t$a\n\t$b\n\t$c\n1\t2.44e9\n\t1e-21\n\t$a\n\t$b\n\t$c\n"
}
test bench-n.1 {noise check: sound densities pass} -body {
    isf::noise_bad [isf::read_raw [write_tmp ok.raw [noise_raw 1e-22 3e-23 4e-24]]]
} -result {}
test bench-n.2 {noise check: a negative thermal noise (thick-oxide nfet fully on) is caught} -body {
    lindex [isf::noise_bad [isf::read_raw [write_tmp neg.raw [noise_raw 1e-22 -3e-23 4e-24]]]] 0 0
} -result onoise.m.xdut.xcore.xmc1.msky130_fd_pr__nfet_g5v0d10v5.id
test bench-n.3 {noise check: nan is caught} -body {
    lindex [isf::noise_bad [isf::read_raw [write_tmp nan.raw [noise_raw 1e-22 3e-23 nan]]]] 0 0
} -result onoise.r.xdut.xcore.xrdc1.rsky130_fd_pr__res_high_po

test bench-p.1 {probe read-back: values by slot and vector} -body {
    set log "pk_0_t = 2.5e-08\nv(tp)\[pk_i\] = 1.25e+00\n@m.x\[id\]\[pk_i\] = -3.0e-04\npk_1_t = 2.6e-08\nv(tp)\[pk_i\] = 1.5e+00\n@m.x\[id\]\[pk_i\] = 2.0e-04\n"
    set p [isf::probe_values $log 2 {v(tp) @m.x[id]}]
    list [dict get [lindex $p 1] time] [dict get [lindex $p 0] @m.x\[id\]]
} -result {2.6e-08 -3.0e-04}
test bench-p.2 {probe read-back: a missing value is an error, not a number} -body {
    isf::probe_values "pk_0_t = 2.5e-08\nv(tp)\[pk_i\] = 1.25e+00\n" 1 {v(tp) v(tn)}
} -returnCodes error -match glob -result {*no value of v(tn)*}

set ::cells {.subckt fratail_core TP TN CS_ G1_ VDC VSS
XMc1 CS G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=136 nf=16
+ mult=1 m=1
XMcl1 G1 G1 VDC VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1
XMc2 CS G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=136 nf=16
XMcl2 G2 G2 VDC VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=2 nf=1
XMfd1 VDC FC G1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XCdc1 G1 TP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
}
test bench-s.1 {plain tail: only Mc1 and Mc2 have their gates moved to VDC, never the clamps} -body {
    set out [file join [tcltest::temporaryDirectory] plain.spice]
    set n [sh::plain [write_tmp cells.spice $::cells] $out]
    set got {}
    foreach line [split [pn::readfile $out] \n] {
        if {[regexp {^XM(c|cl)\d} $line]} { lappend got [lrange $line 0 4] }
    }
    list $n $got
} -result {2 {{XMc1 CS VDC VSS VSS} {XMcl1 G1 G1 VDC VSS} {XMc2 CS VDC VSS VSS} {XMcl2 G2 G2 VDC VSS}}}

test bench-f.1 {frozen cells: drain, gate and body of each MOSFET through their offsets} -body {
    set top [write_tmp top.spice ".subckt fratail_vco TP TN VDD VSS\nxcore TP TN CS G1 VDC VSS fratail_core\n.ends\n"]
    set out [file join [tcltest::temporaryDirectory] frozen.spice]
    pn::frozen_cells [dict create top $top netlist [write_tmp cells2.spice $::cells]] \
        [dict create xcore.xmcl1 {0.001 -0.002 0.003}] $out
    set got {}
    foreach line [split [pn::readfile $out] \n] {
        if {[regexp -nocase {^(XMcl1|Vo[dgb]_xmcl1) } $line]} { lappend got [lrange $line 0 4] }
    }
    set got
} -result {{XMcl1 xmcl1__od xmcl1__og VDC xmcl1__ob} {Vod_xmcl1 xmcl1__od G1 DC 1.000000000000e-03} {Vog_xmcl1 xmcl1__og G1 DC -2.000000000000e-03} {Vob_xmcl1 xmcl1__ob VSS DC 3.000000000000e-03}}

foreach f {ok.raw neg.raw nan.raw cells.spice cells2.spice top.spice plain.spice frozen.spice} {
    file delete [file join [tcltest::temporaryDirectory] $f]
}
cleanupTests
