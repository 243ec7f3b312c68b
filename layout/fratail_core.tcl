# ---- fratail_core: drawn core (Magic Tcl, sky130A) ------------------------------------------
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/fratail_core.tcl       (writes build/layout/fratail_core.{mag,gds})
# Units are um; the core's vertical axis is x = 0, the A side (TP) is x < 0, the B side (TN) x > 0.
# Devices come from the kit's own generators; wires are drawn by explicit coordinates.

set out  [file normalize [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]]
set gdir $out/gen
file mkdir $gdir

# ---- device sizes (one line a device group; W and L in um, W per finger) ----------------------
# name        generator                  w     l     nf  units   why
array set dev {
  pair   {nfet_01v8        5.0  0.15  2  16}
  tail   {nfet_g5v0d10v5   8.5  0.50  2  16}
  quies  {nfet_01v8        8.0  1.00  2   8}
  var    {cap_var_lvt     10.0  0.18 12   7}
  rvb    {res_high_po_0p35 0.35 38.71 31  1}
  rdc    {res_high_po_0p35 0.35 20.0  1   1}
  mcl    {nfet_03v3_nvt    2.0  0.50  2   1}
  rfv    {res_high_po      1.0 10.0   1   1}
  mfvp   {pfet_01v8_lvt    4.0  0.35  4   1}
  mfv    {nfet_01v8_lvt    4.0  0.15  1   0}
  mfvdn  {nfet_01v8_lvt    2.0  0.15  1   0}
  cnf    {cap_mim_m3_1    16.0 16.0   1   1}
  cvq    {cap_mim_m3_1     2.6  2.6   1   1}
  sw     {nfet_01v8        7.5  0.15  2   1}
  mpl    {pfet_g5v0d10v5   1.0  0.5   1   1}
  mof    {pfet_g5v0d10v5   4.0  0.5   1   1}
}
# bank resistors {segment length, segments}: Ra/Rb for bits 0-3, then Rup, Rdn, Rof
set dev(ra)  {{33.335 3} {33.335 3} {16.667 3} {25.0 1}}
set dev(rup) {30.0 5}
set dev(rdn) {30.0 1}
set dev(rof) {27.0 1}
set ytop 137.3
# pair:  M1/M2 80/0.15 each, 8 units of 2 x 5 um a side: fully switched by 0.5 V of swing at 1.5 mA.
# tail:  Mc1/Mc2 136/0.5 each, thick oxide for a threshold near 0.85 V, 8 units a side.
# quies: Mb1+Mb2 128/1 on VBN, long for mirror accuracy, 4 units each.
# var:   Xv 840/0.18 a side (schematic 420 x 2/0.18) as 12 x 7 fingers of 10 um: same area.
# rvb:   Rvb 1200 um as 31 segments in series (Rvb*C >= 5 us for noise); units is nx there.
# rdc:   Rdc 20 um (Rdc*C about 40 ns); mcl: the native peak clamp, 2 fingers of 2 um.
# rfv, mfvp, mfv, mfvdn: the varactor nodes' fast-charge path: Rfv 1 x 10, the low-threshold
#        gate on the VVB side (Mfvp 16/0.35 as 4 x 4 um); an nfet half (Mfv, Mfvdn) is drawn when
#        its units are 1.
# cvq:   VVB's charge return, a MIM from FC (bottom plate) to VVB beside Cnf on the A side (no pfet
#        on FC: one sat at VDD gate to channel in sleep).
# cnf:   NF's AC ground (MIM, bottom plate on VSS).
# sw:    bank switches Msw0-3, 15/30/60/120 um at 0.15 as 1/2/4/8 units of 2 x 7.5 um.
# mpl, mof: the bank's lift pfets, thick oxide (B on the other rail from ENB and EN in sleep): Mpl
#        1/0.5 from ENB, Mof 4/0.5 from EN.
# Ra/Rb 100/100/50/25 um, Rup 150, Rdn 30, Rof 27 (0.35 um wide); MIM units 6.2 x 6.2.

# ---- drawing primitives --------------------------------------------------------------------------
proc iu {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
  box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
             [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
  paint $layer
}
# A via area with its two metals grown by g around it (Magic writes the cut array).
array set vialyr {v1 {metal1 via1 metal2 0.06 0.06} v2 {metal2 via2 metal3 0.06 0.06}
                  v3 {metal3 via3 metal4 0.06 0.03}}
# gx, when given, is the lower metal's growth across x (a via on a narrow strip grows along it).
proc via {kind x1 y1 x2 y2 {gx ""}} {
  lassign $::vialyr($kind) lo cut hi glo ghi
  set gxl [expr {$gx eq "" ? $glo : $gx}]
  rect $lo [expr {$x1-$gxl}] [expr {$y1-$glo}] [expr {$x2+$gxl}] [expr {$y2+$glo}]
  rect $hi [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}]
  rect $cut $x1 $y1 $x2 $y2
}
proc label_port {name layer x1 y1 x2 y2 idx} {
  box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
  label $name c $layer
  select area label; port make $idx; select clear
}

# ---- generated devices ---------------------------------------------------------------------------
# gen makes one kit cell and reads back its layers (contacts give the terminals); place puts an
# instance with its origin at (x, y), mirrored left-right when flip is 1.
proc gen {device args} {
  set c [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
  if {![info exists ::geom($c)]} {
    cellname filepath $c $::gdir; writeall force $c
    set f [open $::gdir/$c.mag]; set layer ""; set g [dict create]
    foreach line [split [read $f] \n] {
      if {[regexp {^<< (\S+) >>} $line -> layer]} continue
      if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b cc d]} {
        dict lappend g $layer [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$cc/200.0}] [expr {$d/200.0}]]
      }
      if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b cc d]} {
        dict set g bbox [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$cc/200.0}] [expr {$d/200.0}]]
      }
    }
    close $f; set ::geom($c) $g
  }
  return $c
}
proc place {inst c x y {flip 0}} {
  box values 0 0 0 0
  if {$flip} { getcell $c h child 0 0 parent ${x}um ${y}um } else { getcell $c child 0 0 parent ${x}um ${y}um }
  identify $inst
  set ::inst($inst) [list $c $x $y $flip]
}
# The rects of one layer of an instance, in the parent's um, sorted by x.
proc pins {inst layer} {
  lassign $::inst($inst) c x y flip
  set r {}
  if {![dict exists $::geom($c) $layer]} { return {} }
  foreach q [dict get $::geom($c) $layer] {
    lassign $q a b cc d
    if {$flip} { set a2 [expr {$x-$cc}]; set cc [expr {$x-$a}]; set a $a2 } else { set a [expr {$x+$a}]; set cc [expr {$x+$cc}] }
    lappend r [list $a [expr {$y+$b}] $cc [expr {$y+$d}]]
  }
  return [lsort -real -index 0 $r]
}
proc sdl {c} { foreach l {ndiffc mvndiffc pdiffc mvpdiffc} { if {[dict exists $::geom($c) $l]} { return $l } } }
proc bbox {c} { return [dict get $::geom($c) bbox] }
proc cx {r} { return [expr {([lindex $r 0]+[lindex $r 2])/2.0}] }
proc cy {r} { return [expr {([lindex $r 1]+[lindex $r 3])/2.0}] }

# ---- a row of two-finger units -------------------------------------------------------------------
# pattern: one letter a unit (D = dummy). kinds: letter -> {gate drain source} (drain = middle
# strip). tracks: net -> {y width} over the diffusion (met2). buses: {net y width} above or below,
# joined by met1 from each gate contact on that side. ends: net -> {xleft xright} for the met2.
# Units right of the axis are mirrored. Dummies are shorted to their guard ring by met1.
proc row {name c pattern kinds y0 tracks buses ends {gap 0}} {
  lassign [bbox $c] bx1 by1 bx2 by2
  set p [expr {$bx2 - $bx1 + $gap}]
  set n [string length $pattern]
  set sd [sdl $c]
  set span [dict create]
  set dums {}
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {($i - ($n-1)/2.0) * $p}]
    set k [string index $pattern $i]
    set u ${name}_$i
    place $u $c $x $y0 [expr {$x > 0}]
    set strips [pins $u $sd]
    set pads [pins $u polycont]
    if {$k eq "D"} {
      foreach side {1 -1} {
        set sp [lmap q $pads { if {[cy $q]*$side > $y0*$side} {set q} else continue }]
        set ya [expr {[tcl::mathfunc::min {*}[lmap q $sp {lindex $q 1}]]-0.03}]
        set yb [expr {[tcl::mathfunc::max {*}[lmap q $sp {lindex $q 3}]]+0.03}]
        rect metal1 [expr {$x+$bx1+0.05}] $ya [expr {$x+$bx2-0.05}] $yb
        set yt($side) [expr {$side > 0 ? $yb : $ya}]
      }
      foreach q $strips { rect metal1 [expr {[lindex $q 0]-0.03}] $yt(-1) [expr {[lindex $q 2]+0.03}] $yt(1) }
      # tied on met2 only where the row has a VSS track or VSS ends (else its ring alone holds it)
      if {[dict exists $tracks VSS] || [dict exists $ends VSS]} {
        set vy [expr {[dict exists $tracks VSS] ? [lindex [dict get $tracks VSS] 0] : 0}]
        via v1 [expr {$x-0.13}] [expr {$y0+$vy-0.3}] [expr {$x+0.13}] [expr {$y0+$vy+0.3}]
      }
      dict lappend span VSS [expr {$x-0.5}] [expr {$x+0.5}]
      lappend dums $x
      continue
    }
    lassign [dict get $kinds $k] g d s
    set j 0
    foreach q $strips {
      set net [expr {$j % 2 ? $d : $s}]; incr j
      lassign [dict get $tracks $net] ty tw
      set xc [cx $q]
      via v1 [expr {$xc-0.13}] [expr {$y0+$ty-$tw/2+0.06}] [expr {$xc+0.13}] [expr {$y0+$ty+$tw/2-0.06}]
      dict lappend span $net [expr {$xc-0.3}] [expr {$xc+0.3}]
    }
    foreach side {1 -1} {
      set sp [lmap q $pads { if {[cy $q]*$side > $y0*$side} {set q} else continue }]
      if {![llength $sp]} continue
      set x1 [expr {[tcl::mathfunc::min {*}[lmap q $sp {lindex $q 0}]]-0.06}]
      set x2 [expr {[tcl::mathfunc::max {*}[lmap q $sp {lindex $q 2}]]+0.06}]
      set xm [expr {($x1+$x2)/2}]
      foreach b $buses {
        lassign $b bn by bw
        if {$bn ne $g || $by*$side < 0} continue
        rect metal1 $x1 [cy [lindex $sp 0]] $x2 [expr {$y0 + $by + $side*$bw/2}]
        via v1 [expr {min($x1,$xm-0.13)}] [expr {$y0+$by-$bw/2+0.06}] [expr {max($x2,$xm+0.13)}] [expr {$y0+$by+$bw/2-0.06}]
        dict lappend span "bus$bn$by" [expr {$xm-0.3}] [expr {$xm+0.3}]
      }
    }
  }
  # met2 tracks and buses over their whole span (and out to their ends)
  foreach {net t} $tracks {
    lassign $t ty tw
    set xs [dict get $span $net]
    if {[dict exists $ends $net]} { lappend xs {*}[dict get $ends $net] }
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y0+$ty-$tw/2}] [tcl::mathfunc::max {*}$xs] [expr {$y0+$ty+$tw/2}]
  }
  foreach b $buses {
    lassign $b bn by bw
    set xs [dict get $span "bus$bn$by"]
    if {[dict exists $ends $bn]} { lappend xs {*}[dict get $ends $bn] }
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y0+$by-$bw/2}] [tcl::mathfunc::max {*}$xs] [expr {$y0+$by+$bw/2}]
  }
  # dummies' ring ties to VSS on met2, out to the VSS ends
  if {[llength $dums] && ![dict exists $tracks VSS] && [dict exists $ends VSS]} {
    lassign [dict get $ends VSS] el er
    rect metal2 $el [expr {$y0-0.4}] [expr {[lindex $dums 0]+0.5}] [expr {$y0+0.4}]
    rect metal2 [expr {[lindex $dums end]-0.5}] [expr {$y0-0.4}] $er [expr {$y0+0.4}]
  }
  return [list [expr {-$n*$p/2.0}] [expr {$y0+$by1}] [expr {$n*$p/2.0}] [expr {$y0+$by2}]]
}

# ==== the core ======================================================================================
# a fresh cell in memory, whatever lies on disk
cellname create fratail_core
load fratail_core
snap internal

# ---- pair, shaping tail and quiescent tail: common-centroid rows on the axis ----------------------
# ABBAABBA BAABBAAB: A's centroid is B's, and the mirror about the axis swaps A and B (M1 <-> M2).
set cc16 ABBAABBABAABBAAB
set Cpair [gen nfet_01v8 w [lindex $dev(pair) 1] l [lindex $dev(pair) 2] nf 2 guard 1 viagl 100 viagr 100]
set Ctail [gen nfet_g5v0d10v5 w [lindex $dev(tail) 1] l [lindex $dev(tail) 2] nf 2 guard 1 viagl 100 viagr 100]
set Cquie [gen nfet_01v8 w [lindex $dev(quies) 1] l [lindex $dev(quies) 2] nf 2 guard 1 viagl 100 viagr 100]

set yq 8.0;  set yt 25.0;  set yp 42.0
set xvss 30.0   ;# VSS straps at +-xvss
set xtk  22.0   ;# TP strap at -xtk, TN strap at +xtk
set rq [row Q $Cquie D[string range $cc16 0 7]D {A {VBN CS VSS} B {VBN CS VSS}} $yq \
  {CS {2.0 1.5} VSS {-2.0 1.5}} {{VBN 6.0 0.8} {VBN -6.0 0.8}} \
  [dict create VSS [list -$xvss $xvss] VBN [list [expr {-$xvss-2.5}]]]]
set rt [row T $Ctail D${cc16}D {A {G1 CS VSS} B {G2 CS VSS}} $yt \
  {CS {2.0 1.5} VSS {-2.0 1.5}} {{G1 6.2 0.6} {G2 7.2 0.6} {G2 -6.2 0.6} {G1 -7.2 0.6}} \
  [dict create VSS [list -$xvss $xvss] G1 [list [expr {-$xvss-2.5}]] G2 [list [expr {$xvss+2.5}]]] 0.72]
set rp [row P $Cpair D${cc16}D {A {TN TP CS} B {TP TN CS}} $yp \
  {TP {1.5 0.9} CS {0 0.9} TN {-1.5 0.9}} {{TN 4.1 0.6} {TP 5.1 0.6} {TP -4.1 0.6} {TN -5.1 0.6}} \
  [dict create VSS [list -$xvss $xvss] TP [list -$xtk] TN [list $xtk]]]

# CS on the axis (met3), VSS and tank straps at the rows' ends (met3)
rect metal3 -1.0 [expr {$yq+1.0}] 1.0 [expr {$yp+0.6}]
foreach y [list [expr {$yq+2.0}] [expr {$yt+2.0}] $yp] { via v2 -0.9 [expr {$y-0.35}] 0.9 [expr {$y+0.35}] }
foreach s {-1 1} {
  set x [expr {$s*$xvss}]
  rect metal3 [expr {$x-1.0}] [expr {$yq-3.0}] [expr {$x+1.0}] [expr {$yp+1.0}]
  foreach y [list [expr {$yq-2.0}] [expr {$yt-2.0}] $yp] { via v2 [expr {$x-0.9}] [expr {$y-0.4}] [expr {$x+0.9}] [expr {$y+0.4}] }
}
foreach {net s} {TP -1 TN 1} {
  set x [expr {$s*$xtk}]
  rect metal3 [expr {$x-0.8}] [expr {$yp-5.6}] [expr {$x+0.8}] [expr {$yp+8.0}]
  foreach y {1.5 -1.5 4.1 5.1 -4.1 -5.1} {
    if {($net eq "TP") == ($y == 1.5 || $y == 5.1 || $y == -4.1)} {
      via v2 [expr {$x-0.7}] [expr {$yp+$y-0.2}] [expr {$x+0.7}] [expr {$yp+$y+0.2}]
    }
  }
}

# ---- one side of the tank (A: s = -1, nets TP G1 V1; B: s = 1, mirrored) ------------------------
# Coordinates are written for the A side; mx mirrors them onto the B side.
proc mx {x} { return [expr {-$::s * $x}] }
proc r {layer x1 y1 x2 y2} { rect $layer [mx $x1] $y1 [mx $x2] $y2 }
proc vr {kind x1 y1 x2 y2} { via $kind [expr {min([mx $x1],[mx $x2])}] $y1 [expr {max([mx $x1],[mx $x2])}] $y2 }
# one via1 (or via2, via3) of minimum width centred on a point
proc vp {kind x y} { set h [expr {$kind eq "v3" ? 0.17 : 0.15}]; vr $kind [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

set Cdc  [gen cap_mim_m3_1 w 30 l 30]
set Ccc  [gen cap_mim_m3_1 w 30 l 30]
set Cfx  [gen cap_mim_m3_1 w 14.5 l 14.5]
set Csh  [gen cap_mim_m3_1 w 22 l 22]
set Cvar [gen cap_var_lvt w [lindex $dev(var) 1] l [lindex $dev(var) 2] nf [lindex $dev(var) 3] m [lindex $dev(var) 4] guard 0]
set Crvb [gen res_high_po_0p35 w 0.35 l [lindex $dev(rvb) 2] nx [lindex $dev(rvb) 3]]
set Crdc [gen res_high_po_0p35 w 0.35 l [lindex $dev(rdc) 2] nx 1]
set Cmcl [gen nfet_03v3_nvt w [lindex $dev(mcl) 1] l [lindex $dev(mcl) 2] nf 2 guard 1]
set Crfv [gen res_high_po_0p35 w [lindex $dev(rfv) 1] l [lindex $dev(rfv) 2] nx 1]
set Cmfv [gen [lindex $dev(mfv) 0] w [lindex $dev(mfv) 1] l [lindex $dev(mfv) 2] nf [lindex $dev(mfv) 3] guard 1]
set Cmfp [gen [lindex $dev(mfvp) 0] w [lindex $dev(mfvp) 1] l [lindex $dev(mfvp) 2] nf [lindex $dev(mfvp) 3] guard 1 viagl 100]
set Cmfvd [gen [lindex $dev(mfvdn) 0] w [lindex $dev(mfvdn) 1] l [lindex $dev(mfvdn) 2] nf [lindex $dev(mfvdn) 3] guard 1]
set Cnfc [gen cap_mim_m3_1 w [lindex $dev(cnf) 1] l [lindex $dev(cnf) 2]]
set Ccvq [gen cap_mim_m3_1 w [lindex $dev(cvq) 1] l [lindex $dev(cvq) 2]]

# a resistor's segments in series: met1 bars join segment ends, alternately at top and bottom;
# returns the free end pads {first last}, first at the top of segment 0.
proc chain {inst {rev 0}} {
  set e [pins $inst xpolycontact]
  set o [expr {$rev ? "-decreasing" : "-increasing"}]
  set top [lsort -real $o -index 0 [lmap q $e { if {[cy $q] > [lindex $::inst($inst) 2]} {set q} else continue }]]
  set bot [lsort -real $o -index 0 [lmap q $e { if {[cy $q] < [lindex $::inst($inst) 2]} {set q} else continue }]]
  set n [llength $top]
  for {set k 0} {$k < $n-1} {incr k} {
    set a [lindex [expr {$k % 2 ? $top : $bot}] $k]; set b [lindex [expr {$k % 2 ? $top : $bot}] [expr {$k+1}]]
    rect metal1 [expr {min([lindex $a 0],[lindex $b 0])+0.05}] [expr {[lindex $a 1]+0.03}] \
                [expr {max([lindex $a 2],[lindex $b 2])-0.05}] [expr {[lindex $a 3]-0.03}]
  }
  return [list [lindex $top 0] [lindex [expr {($n-1) % 2 ? $top : $bot}] end]]
}

foreach {s T G V Rd Mc Cd Cc Xv Rv Rf Mn Mp Mnd Cn} {
    -1 TP G1 V1 Rdc1 Mcl1 Cdc1 Cc1 Xv1 Rvb1 Rfv1 Mfv1 Mfvp1 Mfvdn1 Cnf1
     1 TN G2 V2 Rdc2 Mcl2 Cdc2 Cc2 Xv2 Rvb2 Rfv2 Mfv2 Mfvp2 Mfvdn2 Cnf2} {
  set f [expr {$s > 0}]
  # tank plane (met3): bottom plate of every MIM on this side, fed by the pair's strap
  r metal3 -74 50 -6.5 [expr {$ytop}]
  # Cdc (G top, T bottom) over the plane; G comes up from the shaping-tail buses on met4
  place $Cd $Cdc [mx -42.5] 67 $f
  set gb [expr {$s < 0 ? {17.8 31.2} : {18.8 32.2}}]
  r metal3 -32.9 [expr {[lindex $gb 0]-0.4}] -32.1 [expr {[lindex $gb 1]+0.4}]
  foreach y $gb { vr v2 -32.85 [expr {$y-0.22}] -32.15 [expr {$y+0.22}] }
  vr v3 -32.9 [expr {[lindex $gb 1]-1.2}] -32.1 [expr {[lindex $gb 1]+0.4}]
  r metal4 -33.5 [expr {[lindex $gb 1]-1.3}] -31.5 55
  # Cc in two halves (V top, T bottom), their top plates joined above them
  place ${Cc}a $Ccc [mx -57] 104 $f
  place ${Cc}b $Ccc [mx -23] 104 $f
  r metal4 -61 118 -59 121.4; r metal4 -26 118 -24 121.4; r metal4 -61 120 -24 121.4
  # varactors under the plane: gate bars (met1) to the V spine at the left, wells to the VTUNE spine
  place $Xv $Cvar [mx -57.67] 94.3 $f
  # the kit's cell leaves each finger's well 0.015 um past its gate poly (varac.5 asks 0.15):
  # one well per column of fingers, 0.16 um past the end rows' poly
  set nw [pins $Xv nwell]
  foreach q $nw { lappend col([format %.3f [lindex $q 0]]) $q }
  foreach x0 [array names col] {
    set ys2 [concat [lmap q $col($x0) {lindex $q 1}] [lmap q $col($x0) {lindex $q 3}]]
    rect nwell [lindex [lindex $col($x0) 0] 0] [expr {[tcl::mathfunc::min {*}$ys2]-0.16}] \
               [lindex [lindex $col($x0) 0] 2] [expr {[tcl::mathfunc::max {*}$ys2]+0.16}]
  }
  array unset col
  r metal2 -74.95 46.2 -74.35 137
  foreach q [pins $Xv polycont] { lappend gy([format %.3f [cy $q]]) 1 }
  foreach y [array names gy] {
    r metal1 -74.95 [expr {$y-0.115}] -41.6 [expr {$y+0.115}]
    vr v1 -74.88 [expr {$y-0.13}] -74.42 [expr {$y+0.13}]
  }
  array unset gy
  set taps [pins $Xv nsubdiffcont]
  foreach q $taps { lappend ty([format %.3f [cy $q]]) [cx $q] }
  foreach y [array names ty] {
    foreach x $ty($y) { via v1 [expr {$x-0.13}] [expr {$y-0.6}] [expr {$x+0.13}] [expr {$y+0.6}] }
    r metal2 -73.8 [expr {$y-0.66}] -40.2 [expr {$y+0.66}]
  }
  array unset ty
  r metal2 -41 48.3 -40.2 137
  # V: spine up to met4, into Cc's top plate
  vr v2 -74.85 46.3 -74.45 47.1; r metal3 -74.95 46.0 -74.35 47.6
  vr v3 -74.85 46.1 -74.45 47.5
  r metal4 -74.95 45.9 -74.35 106; r metal4 -74.95 102 -70 106
  # Rvb in series segments beside the pair rows (V at the top of segment 0, VVB at the far end)
  place $Rv $Crvb [mx -61.5] 23.0 $f
  lassign [chain $Rv $f] ra rb
  rect metal1 [expr {[cx $ra]-0.17}] [lindex $ra 1] [expr {[cx $ra]+0.17}] 46.8
  set xa [expr {[cx $ra]}]
  rect metal2 [expr {min($xa-0.2,[mx -74.95],[mx -74.35])}] 46.2 [expr {max($xa+0.2,[mx -74.35],[mx -74.95])}] 47.0
  via v1 [expr {$xa-0.13}] 46.3 [expr {$xa+0.13}] 46.9
  set xb [cx $rb]
  rect metal1 [expr {$xb-0.17}] -6.1 [expr {$xb+0.17}] [lindex $rb 3]
  via v1 [expr {$xb-0.13}] -6.1 [expr {$xb+0.13}] -5.5
  set gt [lindex $gb 1]
  # Rdc from G (top) to VDC (bottom), and the peak clamp Mcl (gate and drain G, source VDC)
  place $Rd $Crdc [mx -35.5] 25.0 $f
  lassign [chain $Rd] ra rb
  set x [cx $ra]
  rect metal1 [expr {$x-0.17}] [expr {$gt-0.2}] [expr {$x+0.17}] [lindex $ra 3]
  via v1 [expr {$x-0.13}] [expr {$gt-0.2}] [expr {$x+0.13}] [expr {$gt+0.2}]
  r metal2 -36.3 [expr {$gt-0.3}] -32.1 [expr {$gt+0.3}]
  set x [cx $rb]
  rect metal1 [expr {$x-0.17}] -2.2 [expr {$x+0.17}] [lindex $rb 3]
  via v1 [expr {$x-0.13}] -2.1 [expr {$x+0.13}] -1.5
  place $Mc $Cmcl [mx -39.5] 25.0 $f
  set st [pins $Mc [sdl $Cmcl]]
  set pd [pins $Mc polycont]
  # gate pads (top) and drain (middle strip) on met1 to G; sources (outer strips) to VDC
  set x1 [expr {[lindex [lindex $pd 0] 0]-0.06}]; set x2 [expr {[lindex [lindex $pd end] 2]+0.06}]
  set ytp [tcl::mathfunc::max {*}[lmap q $pd {lindex $q 3}]]
  rect metal1 $x1 [expr {$ytp-0.2}] $x2 [expr {$ytp+0.03}]
  set md [lindex $st 1]
  rect metal1 [expr {[lindex $md 0]-0.03}] [lindex $md 1] [expr {[lindex $md 2]+0.03}] [expr {$ytp}]
  rect metal1 [expr {[cx $md]-0.17}] $ytp [expr {[cx $md]+0.17}] [expr {$gt+0.3}]
  via v1 [expr {[cx $md]-0.13}] [expr {$gt-0.25}] [expr {[cx $md]+0.13}] [expr {$gt+0.25}]
  r metal2 -39.8 [expr {$gt-0.3}] -36.0 [expr {$gt+0.3}]
  foreach q [list [lindex $st 0] [lindex $st 2]] {
    via v1 [expr {[cx $q]-0.13}] 24.6 [expr {[cx $q]+0.13}] 25.0
  }
  r metal2 -40.6 24.4 -38.4 25.2
  r metal2 -40.6 24.4 -39.8 25.2
  set x [mx -41.2]
  rect metal2 [expr {$x-0.4}] 24.4 [expr {$x+0.4}] 25.2
  r metal2 -41.6 24.4 -39.5 25.2
  r metal2 -41.6 -2.3 -40.8 25.2
  # fast-charge path (NF node): from the bottom up Mfvp (FCB), Mfv (FC) and its dummy Mfvdn
  # (FCB), then Rfv to V; Cnf (NF to VSS) over Rvb, on the A side Cvq (FC to VVB) beside it, above
  # Csh. Verticals: VVB (met2) and FC (met1) outside the column, NF and FCB (met2) inside it.
  # the devices present in the table (units > 0): instance, cell, gate net, strips all on NF
  set fcl {}
  foreach {key M C g dum} [list mfvp $Mp $Cmfp FCB 0 mfv $Mn $Cmfv FC 0 mfvdn $Mnd $Cmfvd FCB 1] {
    if {[lindex $dev($key) 4] > 0} { lappend fcl $M $C $g $dum }
  }
  set yc 0.8
  foreach {M C} [concat {*}[lmap {M C g dum} $fcl {list $M $C}] [list $Rf $Crfv]] {
    lassign [bbox $C] - by1 - by2
    place $M $C [mx -45.5] [expr {$yc-$by1}] $f
    set yc [expr {$yc-$by1+$by2+0.8}]
  }
  lassign [chain $Rf $f] ra rb
  set x [cx $ra]
  rect metal1 [expr {$x-0.17}] [lindex $ra 1] [expr {$x+0.17}] 46.8
  via v1 [expr {$x-0.13}] 46.3 [expr {$x+0.13}] 46.9
  r metal2 -74.95 46.2 -45.0 47.0
  via v1 [expr {[cx $rb]-0.13}] [expr {[cy $rb]-0.3}] [expr {[cx $rb]+0.13}] [expr {[cy $rb]+0.3}]
  rect metal2 [cx $rb] [expr {[cy $rb]-0.36}] [mx -43.3] [expr {[cy $rb]+0.36}]
  # strips: a gate's even strips (from the outside) on VVB, odd on NF; a dummy's all on NF.
  # gates: FC on met1 out to the left (a met1 vertical down to the FC line), FCB on met1 in to
  # the FCB vertical (met2)
  set yv {}; set yfc 0; set yfcb 0
  foreach {M C g dum} $fcl {
    set st [pins $M [sdl $C]]; if {$f} { set st [lreverse $st] }
    set y0 [lindex $::inst($M) 2]
    set k 0
    foreach q $st {
      set nf [expr {$dum == 1 || ($dum == 0 && $k % 2)}]
      set y [expr {$dum ? $y0 : ($nf ? $y0+0.8 : $y0-0.8)}]
      via v1 [expr {[cx $q]-0.13}] [expr {$y-0.3}] [expr {[cx $q]+0.13}] [expr {$y+0.3}] 0
      rect metal2 [cx $q] [expr {$y-0.36}] [mx [expr {$nf ? -43.3 : -48.55}]] [expr {$y+0.36}]
      if {!$nf} { lappend yv $y }
      incr k
    }
    foreach q [pins $M polycont] {
      # as tall as the contact, so that the stub clears the strips' ends
      if {$g eq "FC"} {
        rect metal1 [mx -47.95] [lindex $q 1] [cx $q] [lindex $q 3]
        set yfc [expr {max($yfc,[lindex $q 3])}]
      } else {
        rect metal1 [cx $q] [lindex $q 1] [mx -42.4] [lindex $q 3]
        vr v1 -42.73 [expr {[cy $q]-0.13}] -42.47 [expr {[cy $q]+0.13}]
        set yfcb [expr {max($yfcb,[cy $q]+0.3)}]
      }
    }
  }
  r metal2 -48.8 -6.2 -48.3 [expr {max([tcl::mathfunc::max {*}$yv]+0.36,$s < 0 ? 26.2 : 0)}]
  r metal2 -43.5 [expr {[lindex $::inst($Mp) 2]+0.4}] -43.1 [expr {max([cy $rb]+0.4,32.5)}]
  r metal2 -42.8 -3.6 -42.4 $yfcb
  # FC: a met1 vertical from the FC line past the column's FC gates (on the A side up to Cvq)
  set yft [expr {$s < 0 ? max($yfc,25.8) : $yfc}]
  if {$yft > 0} {
    r metal1 -47.95 -4.8 -47.7 $yft
    vr v1 -47.96 -4.8 -47.69 -4.2
  }
  # Mfvp's n-ring straight down to VDD
  set bar [lindex [lsort -real -index 0 [pins $Mp nsubdiffcont]] [expr {$f ? "end" : 0}]]
  rect metal1 [expr {[cx $bar]-0.12}] -7.5 [expr {[cx $bar]+0.12}] [expr {[lindex $bar 1]+0.5}]
  via v1 [expr {[cx $bar]-0.13}] -7.5 [expr {[cx $bar]+0.13}] -6.9
  # Cnf over Rvb: bottom plate joined to Csh's (VSS), top plate to NF through a stack on its vertical
  place $Cn $Cnfc [mx -58.0] 35.8 [expr {!$f}]
  set ys3 32.0
  vr v2 -43.44 [expr {$ys3-0.2}] -43.16 [expr {$ys3+0.2}]
  vr v3 -43.46 [expr {$ys3-0.2}] -43.14 [expr {$ys3+0.2}]
  set p [lindex [pins $Cn mimcapcontact] 0]
  rect metal4 [expr {[cx $p]}] [expr {$ys3-0.4}] [mx -43.0] [expr {$ys3+0.4}]
  r metal3 -43.55 [expr {$ys3-0.35}] -43.05 [expr {$ys3+0.35}]
  r metal3 -50.0 40.0 -30.0 41.0
  # A side: Cvq (FC to VVB) beside Cnf, above Csh, its bottom plate (FC) fed from the FC vertical,
  # its top plate to a stack on the VVB vertical (met3 of another net keeps 1.34 um from a MIM: the
  # FC feed and the VVB stack sit between Csh and Cnf)
  if {$s < 0} {
    place Cvq $Ccvq [mx -39.6] 27.0 $f
    vr v1 -47.96 25.2 -47.69 25.8
    r metal2 -48.02 25.14 -46.86 25.86
    vr v2 -47.2 25.45 -46.92 25.75
    r metal3 -47.3 25.4 -41.1 26.4
    set p [lindex [pins Cvq mimcapcontact] 0]
    rect metal4 [cx $p] 25.55 [mx -48.64] 26.35
    vr v2 -48.59 25.65 -48.31 26.05
    vr v3 -48.61 25.65 -48.29 26.05
    r metal3 -48.70 25.5 -48.20 26.2
  }
}
# bottom lines across the core, top to bottom VDC FCB FC VVB VDD (each line spans no further than
# its own verticals, so no vertical crosses a line it does not meet); VTUNE above the pair row
rect metal2 -41.6 -2.3 41.6 -1.3
rect metal2 -42.8 -3.6 42.8 -2.8
rect metal2 -48.0 -4.9 48.0 -4.1
rect metal2 -50.3 -6.2 50.3 -5.4
rect metal2 -47.7 -7.6 47.7 -6.8
rect metal2 -41 48.3 41 49.0
# Csh (CS top, VSS bottom) over the A side's Rvb; its top plate to the CS strap on met4
place Csh $Csh -48.0 13.0 1
rect metal3 -37.0 3.0 -29.0 5.0
rect metal4 -40.0 10.0 1.0 12.0
via v3 -0.8 10.1 0.8 11.9
# Cfix: Cfix1 (TP top) on the TN plane, Cfix2 (TN top) on the TP plane, each plate taken across
# the axis on met4 to the other plane (point-symmetric, so the two routes never cross)
place Cfix2 $Cfx -17.0 60.0 1
place Cfix1 $Cfx 17.0 77.0 0
rect metal4 -12.0 56.0 12.0 64.0
via v3 8.5 57.0 11.5 63.0
rect metal4 -12.0 73.0 12.0 81.0
via v3 -11.5 74.0 -8.5 80.0

# ---- bank: switches on the axis, their resistors and pfets under the planes, MIM columns on them --
# Nets of bit k: NA (A side, on TP's MIMs), NB (B side), NM (the resistors' common node), NL (Rup to
# Mpl), NO (Rof to Mof), Bk (the port). NA and NB rise in the channel between the planes on met3.
set ys 66.0
set Csw [gen nfet_01v8 w [lindex $dev(sw) 1] l [lindex $dev(sw) 2] nf 2 guard 1 viagl 100 viagr 100]
# 3333 22 1 0 1 22 3333: mirror-symmetric about the axis, each bit's centroid on it
set kinds {}; set tracks {}; set buses {}; set ends [dict create]
foreach k {0 1 2 3} {
  dict set kinds $k [list B$k NA$k NB$k]
  lappend tracks NA$k [list [expr {0.6+0.9*$k}] 0.6] NB$k [list [expr {-0.6-0.9*$k}] 0.6]
  lappend buses [list B$k [expr {5.3+0.8*$k}] 0.5] [list B$k [expr {-5.3-0.8*$k}] 0.5]
  dict set ends NA$k {-19.5 -2.6}; dict set ends NB$k {2.6 19.5}; dict set ends B$k {-38.0 38.0}
}
row S $Csw D333322101223333D $kinds $ys $tracks $buses $ends
# each bit's top and bottom gate buses joined left of the row (met1), clear of the tracks
foreach k {0 1 2 3} {
  set x [expr {-20.2-0.8*$k}]; set b [expr {5.3+0.8*$k}]
  rect metal1 [expr {$x-0.17}] [expr {$ys-$b-0.2}] [expr {$x+0.17}] [expr {$ys+$b+0.2}]
  foreach y [list [expr {$ys-$b}] [expr {$ys+$b}]] { via v1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
}
# lines above the row: VDD (n-wells), ENB (Mpl gates), EN (Mof sources)
set yvdd 74.55; set yenb 75.35; set yen 76.15
rect metal2 -38.0 [expr {$yvdd-0.25}] 38.0 [expr {$yvdd+0.25}]
rect metal2 -38.0 [expr {$yenb-0.25}] -2.0 [expr {$yenb+0.25}]
rect metal2 2.0 [expr {$yen-0.25}] 38.0 [expr {$yen+0.25}]
# VDD reaches the bottom line through the channel (met3) and beside the CS strap (met4)
rect metal3 1.6 [expr {$yvdd+0.3}] 2.2 50.6
via v2 1.65 [expr {$yvdd-0.2}] 2.15 [expr {$yvdd+0.2}]
via v3 1.6 49.6 2.2 50.6
rect metal4 1.5 -7.6 2.3 50.7
via v3 1.6 -7.5 2.2 -6.9
via v2 1.65 -7.5 2.15 -6.9
rect metal3 1.55 -7.6 2.25 -6.8

# resistors: every bank resistor in series segments, NM at the top of its first segment; cells abut
# (their guard rings shared) with their bottoms on one line. A side: Ra, Rup; B side: Rb, Rdn, Rof.
set yrb 84.0
set rlist {}
foreach k {0 1 2 3} {
  lassign [lindex $dev(ra) $k] l n
  set C [gen res_high_po_0p35 w 0.35 l $l nx $n]; lappend rlist A Ra$k $C NA$k
  lappend rlist B Rb$k $C NB$k
}
foreach k {0 1 2 3} {
  lassign $dev(rup) l n
  lappend rlist A Rup$k [gen res_high_po_0p35 w 0.35 l $l nx $n] NL$k
}
foreach k {0 1 2 3} {
  lassign $dev(rdn) l n
  lappend rlist B Rdn$k [gen res_high_po_0p35 w 0.35 l $l nx $n viagb 100] VSS
}
foreach k {0 1 2 3} {
  lassign $dev(rof) l n
  lappend rlist B Rof$k [gen res_high_po_0p35 w 0.35 l $l nx $n] NO$k
}
set xe(A) -1.0; set xe(B) 1.0
foreach {sd name C net} $rlist {
  lassign [bbox $C] bx1 by1 bx2 by2
  set w [expr {$bx2-$bx1}]
  # the Rof cells spread to the pitch of the pfets under them
  # cells stand 0.6 um apart (rings of unequal height must not overlap), Rof at the pfets' pitch
  set w [expr {[string match Rof* $name] ? max($w+0.6,3.3) : $w+0.6}]
  set x [expr {$sd eq "A" ? $xe(A)-$w/2 : $xe(B)+$w/2}]
  set xe($sd) [expr {$sd eq "A" ? $xe(A)-$w : $xe(B)+$w}]
  place $name $C $x [expr {$yrb-$by1}] [expr {$sd eq "B"}]
  set rterm($name) [chain $name [expr {$sd eq "B"}]]
}
# NM lines above the block; each first segment's top reaches its bit's line on met1
set ynm0 [expr {$yrb + 38.9}]
foreach k {0 1 2 3} {
  set y [expr {$ynm0+0.8*$k}]
  set xs {}
  foreach name [list Ra$k Rb$k Rup$k Rdn$k Rof$k] {
    set q [lindex $rterm($name) 0]; set x [cx $q]; lappend xs $x
    rect metal1 [expr {$x-0.17}] [lindex $q 1] [expr {$x+0.17}] [expr {$y+0.25}]
    via v1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
  }
  rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$y-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$y+0.25}]
}
# Rdn's far end to its own guard ring (the substrate, VSS)
foreach k {0 1 2 3} {
  set q [lindex $rterm(Rdn$k) 1]; set x [cx $q]
  rect metal1 [expr {$x-0.17}] [expr {$yrb+0.05}] [expr {$x+0.17}] [lindex $q 3]
}
# Ra and Rb far ends: met2 stubs into the channel, one level a bit
array set xch {0 5.5 1 4.6 2 3.7 3 2.8}
foreach k {0 1 2 3} {
  set y [expr {81.0+0.8*$k}]
  foreach {name s} [list Ra$k -1 Rb$k 1] {
    set q [lindex $rterm($name) 1]; set x [cx $q]
    rect metal1 [expr {$x-0.17}] [expr {$y-0.2}] [expr {$x+0.17}] [lindex $q 3]
    via v1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    set xc [expr {$s*$xch($k)}]
    rect metal2 [expr {min($x,$xc)-0.3}] [expr {$y-0.25}] [expr {max($x,$xc)+0.3}] [expr {$y+0.25}]
    via v2 [expr {$xc-0.14}] [expr {$y-0.19}] [expr {$xc+0.14}] [expr {$y+0.19}]
  }
}
# pfets under Rup (Mpl: NL, gate ENB, source Bk) and Rof (Mof: NO, gate Bk, source EN), drain (left
# strip) straight up to the resistor, source via met2 to a drop on the right, n-ring down to VDD
set ypf 78.0
foreach k {0 1 2 3} {
  foreach {M R C gnet snet} [list Mpl$k Rup$k [gen [lindex $dev(mpl) 0] w [lindex $dev(mpl) 1] l [lindex $dev(mpl) 2] nf 1 guard 1 topc 0 viagl 100] ENB B$k \
                                  Mof$k Rof$k [gen [lindex $dev(mof) 0] w [lindex $dev(mof) 1] l [lindex $dev(mof) 2] nf 1 guard 1 topc 0 viagl 100] B$k EN] {
    set q [lindex $rterm($R) 1]
    set xd [cx $q]
    # the drain strip sits under the resistor's far end
    set dx [cx [lindex [lsort -real -index 0 [dict get $::geom($C) [sdl $C]]] 0]]
    place $M $C [expr {$xd-$dx}] $ypf 0
    lassign [pins $M [sdl $C]] sdr ssr
    rect metal1 [expr {[lindex $sdr 0]-0.03}] [lindex $sdr 1] [expr {[lindex $sdr 2]+0.03}] [expr {[lindex $q 1]+0.3}]
    rect metal1 [expr {$xd-0.17}] [lindex $sdr 3] [expr {$xd+0.17}] [expr {[lindex $q 1]+0.3}]
    set xs [expr {[lindex $ssr 0]+0.11}]
    via v1 $xs [expr {$ypf+0.05}] [expr {$xs+0.26}] [expr {$ypf+0.31}]
    set xr [expr {[lindex $::inst($M) 1]+1.45}]
    rect metal2 $xs [expr {$ypf-0.01}] [expr {$xr+0.19}] [expr {$ypf+0.37}]
    set yt [expr {$snet eq "EN" ? $yen : $ys+5.3+0.8*$k}]
    rect metal1 [expr {$xr-0.17}] [expr {$yt-0.2}] [expr {$xr+0.17}] [expr {$ypf+0.37}]
    via v1 [expr {$xr-0.13}] [expr {$ypf+0.05}] [expr {$xr+0.13}] [expr {$ypf+0.31}]
    via v1 [expr {$xr-0.13}] [expr {$yt-0.13}] [expr {$xr+0.13}] [expr {$yt+0.13}]
    set pg [lindex [pins $M polycont] 0]
    set yg [expr {$gnet eq "ENB" ? $yenb : $ys+5.3+0.8*$k}]
    rect metal1 [expr {[lindex $pg 0]-0.06}] [expr {$yg-0.2}] [expr {[lindex $pg 2]+0.06}] [lindex $pg 3]
    via v1 [expr {[cx $pg]-0.13}] [expr {$yg-0.13}] [expr {[cx $pg]+0.13}] [expr {$yg+0.13}]
    set nc [expr {[dict exists $::geom($C) nsubdiffcont] ? "nsubdiffcont" : "mvnsubdiffcont"}]
    set bar [lindex [pins $M $nc] 0]
    foreach q2 [pins $M $nc] { if {[lindex $q2 0] < [lindex $bar 0]} { set bar $q2 } }
    rect metal1 [expr {[cx $bar]-0.13}] [expr {$yvdd-0.2}] [expr {[cx $bar]+0.13}] [lindex $bar 3]
    via v1 [expr {[cx $bar]-0.13}] [expr {$yvdd-0.13}] [expr {[cx $bar]+0.13}] [expr {$yvdd+0.13}]
  }
}

# one n-well over each side's pfets (all on VDD), so that neighbours keep no well spacing
foreach grp {Mpl Mof} {
  set xs {}; set ys2 {}
  foreach k {0 1 2 3} { foreach q [pins $grp$k nwell] { lappend xs [lindex $q 0] [lindex $q 2]; lappend ys2 [lindex $q 1] [lindex $q 3] } }
  rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys2] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys2]
}

# NA and NB up the channel on met3: from the switch row's tracks past the resistor stubs
foreach k {0 1 2 3} {
  foreach {s pre} {-1 NA 1 NB} {
    set x [expr {$s*$xch($k)}]
    set yt [expr {$ys + $s*(-0.6-0.9*$k)}]
    set ytop3 [expr {$k == 0 ? ($s < 0 ? 85.6 : 81.5) : 121.6}]
    rect metal3 [expr {$x-0.2}] [expr {$yt-0.3}] [expr {$x+0.2}] $ytop3
    via v2 [expr {$x-0.14}] [expr {$yt-0.2}] [expr {$x+0.14}] [expr {$yt+0.2}]
  }
}
# bit 0's units: NA0 on the TP plane above Cfix2, NB0 on the TN plane beside Cfix2's landing
set Cu1 [gen cap_mim_m3_1 w 6.2 l 6.2 nx 1 ny 1]
set Cu2 [gen cap_mim_m3_1 w 6.2 l 6.2 nx 1 ny 2]
place Ca0 $Cu1 -19.0 78.0 0
place Cb0 $Cu1 19.5 60.0 1
via v3 -5.66 84.8 -5.34 85.5
set p [lindex [pins Ca0 mimcapcontact] 0]
rect metal4 [expr {[cx $p]-0.6}] 84.7 -5.3 85.6
rect metal4 [expr {[cx $p]-0.6}] [expr {[lindex $p 3]-0.5}] [expr {[cx $p]+0.6}] 85.6
via v3 5.34 66.0 5.66 66.8
set p [lindex [pins Cb0 mimcapcontact] 0]
rect metal4 5.3 65.9 [expr {[cx $p]+0.6}] 66.9
rect metal4 [expr {[cx $p]-0.6}] [expr {[lindex $p 3]-0.5}] [expr {[cx $p]+0.6}] 66.9
# bits 1-3: columns of two units in the band above Cc, joined by met4 bars over the columns
set colbits {1 2 2 3 3 3 3}
foreach {s pre C T} {-1 a Ca TP 1 b Cb TN} {
  set j 0
  foreach k $colbits {
    set xc [expr {-$s*(-7.0-4.5-9.3*$j)}]
    place ${C}${k}_$j $Cu2 $xc 129.7 [expr {$s > 0}]
    set p [lindex [lsort -real -index 3 [pins ${C}${k}_$j mimcapcontact]] end]
    set yb [expr {138.4+0.9*($k-1)}]
    rect metal4 [expr {[cx $p]-0.3}] [expr {[lindex $p 3]-0.5}] [expr {[cx $p]+0.3}] [expr {$yb+0.25}]
    lappend bx($s,$k) [cx $p]
    incr j
  }
  foreach k {1 2 3} {
    set yb [expr {138.4+0.9*($k-1)}]
    set x [expr {$s*$xch($k)}]
    set xs [concat $bx($s,$k) $x]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$yb-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [expr {$yb+0.25}]
    via v3 [expr {$x-0.16}] 120.9 [expr {$x+0.16}] 121.6
    rect metal4 [expr {$x-0.25}] 120.8 [expr {$x+0.25}] [expr {$yb+0.25}]
  }
}

# ---- ports: labels on metal in the top cell, in the schematic's order -----------------------------
set pi 1
foreach {name layer x1 y1 x2 y2} [list \
  TP metal3 [expr {-$xtk-0.8}] 44.0 [expr {-$xtk+0.8}] 46.0 \
  TN metal3 [expr {$xtk-0.8}] 44.0 [expr {$xtk+0.8}] 46.0 \
  VTUNE metal2 -1.0 48.3 1.0 49.0 \
  B3 metal2 -37.5 [expr {$ys+7.45}] -36.5 [expr {$ys+7.95}] \
  B2 metal2 -37.5 [expr {$ys+6.65}] -36.5 [expr {$ys+7.15}] \
  B1 metal2 -37.5 [expr {$ys+5.85}] -36.5 [expr {$ys+6.35}] \
  B0 metal2 -37.5 [expr {$ys+5.05}] -36.5 [expr {$ys+5.55}] \
  VBN metal2 -32.5 [expr {$yq+5.6}] -31.5 [expr {$yq+6.4}] \
  VDC metal2 -1.0 -2.3 1.0 -1.3 \
  VVB metal2 -1.0 -6.2 1.0 -5.4 \
  EN metal2 36.5 [expr {$yen-0.25}] 37.5 [expr {$yen+0.25}] \
  ENB metal2 -37.5 [expr {$yenb-0.25}] -36.5 [expr {$yenb+0.25}] \
  FC metal2 -1.0 -4.9 1.0 -4.1 \
  FCB metal2 -1.0 -3.6 1.0 -2.8 \
  VDD metal2 -1.0 -7.6 1.0 -6.8 \
  VSS metal3 [expr {-$xvss-1.0}] [expr {$yq-3.0}] [expr {-$xvss+1.0}] [expr {$yq-1.0}]] {
  label_port $name $layer $x1 $y1 $x2 $y2 $pi; incr pi
}

# ---- write ----------------------------------------------------------------------------------------
load fratail_core
select top cell
gds write $out/fratail_core.gds
save $out/fratail_core
quit -noprompt
