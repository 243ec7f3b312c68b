* core_shape: fratail_core's tail shaping at code 8, VTUNE 0.75 V, for Csh as drawn and for Csh
* set to 0.5, 2 and 4 pF (the MIM's capacitance altered in place).
* 2f0 components are taken against the phase of TP-TN, so that "in phase" is a current that peaks at
* the swing's extremes, where the impulse sensitivity is least. Prints for each case:
*   i2f_pct       tail current (Mc1+Mc2+Mb1+Mb2): 2f0 magnitude, % of its DC
*   tail_inph_pct tail current: 2f0 component in phase with the extremes, % of its DC
*   pair_inph_pct pair current (M1+M2): the same, % of the tail's DC (the shaping that reaches the tank)
*   pair_quad_pct pair current: the 2f0 component in quadrature (CS charging Csh), % of the tail's DC
*   zcsh_ohm      Csh's impedance at 2f0
*   zsrc_ohm      the pair's source impedance, 1/(gm+gmbs) of M1 and M2 averaged over the cycle
*   amp_mv, itail_ma, f_mhz
* Names carry _05p, _2p, _4p for the altered Csh; the design's are plain.
.include $ROOT/spice/fratail_ind.spice

.param vdcv=0.93 vvbv=1.0 vtune=0.75

vdd vdd 0 {vdd}
xdut tp tn vtune b3 b2 b1 b0 vbn vdc vvb en enb fc fcb vdd 0 fratail_core
xind tp tn vdd 0 fratail_ind
* 60 fF on each tank node stands in for the buffer's input.
cbufp tp 0 60f
cbufn tn 0 60f

* VBN by the bias contract: a diode-connected nfet_01v8 W=4 L=1 fed 50 uA from a bench supply.
vibias ibs 0 1.8
ibias ibs vbn 50u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

vvdc vdc 0 {vdcv}
vvvb vvb 0 {vvbv}
vvt vtune 0 {vtune}
ven en 0 {vdd}
venb enb 0 0
vfc fc 0 0
vfcb fcb 0 {vdd}
* Code 8: B3 high.
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Start-up kick of kT/C size: 0.2 uA for 0.3 ns (ramps included) is 0.06 fC, 28 uV across the
* 2.1 pF differential tank. Nothing larger.
ikick tn tp PWL(0 0 1n 0 1.1n 0.2u 1.3n 0.2u 1.4n 0)

.control
let csh0 = @c.xdut.xcsh.c1[capacitance]
set cases = ( 0 0.5p 2p 4p )
set tags = ( _d _05p _2p _4p )
let i = 1
foreach c $cases
  set tag = $tags[$&i]
  let design = 0
  if i = 1
    let design = 1
  end
  let i = i + 1
* reset, then alter: a transient after an alter alone kept the varactors' charge state.
  reset
* reset forgets the save list, so it is given again after each.
  save v(tp) v(tn) v(xdut.cs)
  save @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
  save @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
  save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs]
  if design
    let cnow = csh0
  else
    let cnow = $c
    alter @c.xdut.xcsh.c1[capacitance] = $c
  end
  tran 2p 120n 0 2p
  let vd = v(tp)-v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=100n
  meas tran t2 when vd=0 rise=41 td=100n
  if t1 < 0 or t2 < 0
    echo core_shape: no oscillation with Csh $c
    quit 1
  end
  let fv = 40/(t2-t1)/1e6
  let vmx = -1
  let vmn = 1
  meas tran vmx max vd from=100n to=120n
  meas tran vmn min vd from=100n to=120n
  if vmx < 0 or vmn > 0
    echo core_shape: no amplitude with Csh $c
    quit 1
  end
  let itail = @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]+@m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]+@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]
  let ipair = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
  let gsum = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]+@m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]+@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]+@m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs]
  let w1 = 2*pi*fv*1e6
* The phase of TP-TN's fundamental.
  let xa = vd*cos(w1*time)
  let xb = vd*sin(w1*time)
  let a1 = 0
  let b1 = 0
  meas tran a1 avg xa from=t1 to=t2
  meas tran b1 avg xb from=t1 to=t2
  if abs(a1) + abs(b1) = 0
    echo core_shape: the phase measure failed with Csh $c
    quit 1
  end
* 2*atan(b1/a1) is twice that phase modulo 2*pi, which is all the 2f0 reference needs.
  let ph = 2*atan(b1/a1)
  let c2 = cos(2*w1*time - ph)
  let s2 = sin(2*w1*time - ph)
  let xtc = itail*c2
  let xts = itail*s2
  let xpc = ipair*c2
  let xps = ipair*s2
  let itdc = -1
  let gav = -1
  meas tran itdc avg itail from=t1 to=t2
  meas tran gav avg gsum from=t1 to=t2
  let tc = 0
  let ts = 0
  let pc = 0
  let ps = 0
  meas tran tc avg xtc from=t1 to=t2
  meas tran ts avg xts from=t1 to=t2
  meas tran pc avg xpc from=t1 to=t2
  meas tran ps avg xps from=t1 to=t2
  if itdc <= 0 or gav <= 0
    echo core_shape: the current measures failed with Csh $c
    quit 1
  end
  let r1 = 2*sqrt(tc^2+ts^2)/itdc*100
  let r2 = 2*tc/itdc*100
  let r3 = 2*pc/itdc*100
  let r4 = abs(2*ps/itdc*100)
  let r5 = 1/(2*w1*cnow)
  let r6 = 1/gav
  let r7 = (vmx-vmn)/2*1000
  let r8 = itdc*1000
* The design's Csh prints plain names; the altered ones carry their tag.
  if design
    let i2f_pct = r1
    let tail_inph_pct = r2
    let pair_inph_pct = r3
    let pair_quad_pct = r4
    let zcsh_ohm = r5
    let zsrc_ohm = r6
    let amp_mv = r7
    let itail_ma = r8
    let f_mhz = fv
    print i2f_pct tail_inph_pct pair_inph_pct pair_quad_pct zcsh_ohm zsrc_ohm amp_mv itail_ma f_mhz
  else
    let i2f_pct{$tag} = r1
    let tail_inph_pct{$tag} = r2
    let pair_inph_pct{$tag} = r3
    let pair_quad_pct{$tag} = r4
    let zcsh_ohm{$tag} = r5
    let zsrc_ohm{$tag} = r6
    let amp_mv{$tag} = r7
    let itail_ma{$tag} = r8
    let f_mhz{$tag} = fv
    print i2f_pct{$tag} tail_inph_pct{$tag} pair_inph_pct{$tag} pair_quad_pct{$tag} zcsh_ohm{$tag} zsrc_ohm{$tag} amp_mv{$tag} itail_ma{$tag} f_mhz{$tag}
  end
  destroy all
end
.endc
.end
