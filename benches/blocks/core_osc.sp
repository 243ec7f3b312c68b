* core_osc: fratail_core oscillating on the tank inductor at code 8, VTUNE 0.75 V
* Prints f_mhz, amp_mv (TP-TN peak), idd_ma, itail_ma (tail DC: Mc1+Mc2+Mb1+Mb2), i2f_pct (the
* tail current's 2f0 content, % of its DC), imc_ma (Mc1+Mc2 DC), and stress_v (largest |vgs|,
* |vgd|, |vds| of any 1.8 V device over the whole run) and stress_swing_v (the same without the
* rail-gated lift switches Mpl0-3 and Mof0-3); the device and pair behind each are echoed beside them.
* Awake: EN = VDD, ENB = 0, FC = 0, FCB = VDD. Started from the operating point by a kT/C-sized kick.
.include $ROOT/spice/fratail_ind.spice

* Bias values chosen for the core (the bias block makes them): VDC sets Mc's class of conduction,
* VVB centres the varactors' C-V on VTUNE 0.75 V. The Mc gates' peaks are clamped near VDC.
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
* Bank code, 8 unless the run sets code (--at code=N): B3 is the MSB.
.param code=8
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Start-up kick of kT/C size: 0.2 uA for 0.3 ns (ramps included) between the tank nodes is 0.06 fC, 28 uV
* across the 2.1 pF differential tank. Nothing larger.
ikick tn tp PWL(0 0 1n 0 1.1n 0.2u 1.3n 0.2u 1.4n 0)

* Maximum step 2 ps: the trapezoidal rule reads f low by (wh)^2/12, 0.2 MHz here.
.tran 2p 120n 0 2p

.control
save v(tp) v(tn) i(vdd) v(vtune) v(en) v(b0) v(b1) v(b2) v(b3) v(enb) v(fc) v(fcb) v(vbn) v(vdc) v(vvb) v(xdut.cs) v(xdut.g1) v(xdut.g2) v(xdut.na0) v(xdut.na1) v(xdut.na2) v(xdut.na3) v(xdut.nb0) v(xdut.nb1) v(xdut.nb2) v(xdut.nb3) v(xdut.nl0) v(xdut.nl1) v(xdut.nl2) v(xdut.nl3) v(xdut.v1) v(xdut.v2) v(xdut.nf1) v(xdut.nf2) v(xdut.nm0) v(xdut.nm1) v(xdut.nm2) v(xdut.nm3) v(xdut.no0) v(xdut.no1) v(xdut.no2) v(xdut.no3)
save @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]
op
let cs_op_v = v(xdut.cs)
let vbn_v = v(vbn)
print cs_op_v vbn_v
run
let vd = v(tp)-v(tn)
* Each name is set before its measure: a failed meas assigns nothing. No measure is named as a
* net (a vector b2 would stand for v(b2) in the stress probes below).
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=100n
meas tran t2 when vd=0 rise=41 td=100n
if t1 < 0 or t2 < 0
  echo core_osc: no oscillation between 100 and 120 ns
  quit 1
end
let f_mhz = 40/(t2-t1)/1e6
let vmx = -1
let vmn = 1
meas tran vmx max vd from=100n to=120n
meas tran vmn min vd from=100n to=120n
let iddav = 1
meas tran iddav avg i(vdd) from=t1 to=t2
if vmx < 0 or vmn > 0 or iddav > 0
  echo core_osc: the amplitude or supply measure failed
  quit 1
end
let amp_mv = (vmx-vmn)/2*1000
let idd_ma = -iddav*1000
let imc = @m.xdut.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]+@m.xdut.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = imc+@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]
let w2 = 4*pi*f_mhz*1e6
let ic2 = itail*cos(w2*time)
let is2 = itail*sin(w2*time)
let itdc = -1
let imcdc = -1
let f2c = 0
let f2s = 0
meas tran itdc avg itail from=t1 to=t2
meas tran imcdc avg imc from=t1 to=t2
meas tran f2c avg ic2 from=t1 to=t2
meas tran f2s avg is2 from=t1 to=t2
if itdc <= 0 or imcdc < 0
  echo core_osc: the tail current measure failed
  quit 1
end
let itail_ma = itdc*1000
let imc_ma = imcdc*1000
let i2f_pct = 2*sqrt(f2c^2+f2s^2)/itdc*100
* Stress over the whole run, as the wake bench takes it (scripts/stress_probes.tcl): |vgs|, |vgd|,
* |vds| of every 1.8 V device in the core and the varactors' gate to well (Mc1, Mc2 are thick
* oxide, Mcl1, Mcl2 3.3 V devices; the slots of Mfv1, Mfv2, which issue 6 removed, and of Mpl0-3,
* thick oxide since issue 6, read 0). Compare stress_v with wake.stress_v (which adds the bias and
* the buffer and covers waking and going to sleep).
let sv = vector(59)*0
let sv[0] = vecmax(abs(v(tn)-v(xdut.cs)))
let sv[1] = vecmax(abs(v(tn)-v(tp)))
let sv[2] = vecmax(abs(v(tp)-v(xdut.cs)))
let sv[3] = vecmax(abs(v(tp)-v(xdut.cs)))
let sv[4] = vecmax(abs(v(tp)-v(tn)))
let sv[5] = vecmax(abs(v(tn)-v(xdut.cs)))
let sv[6] = vecmax(abs(v(vbn)))
let sv[7] = vecmax(abs(v(vbn)-v(xdut.cs)))
let sv[8] = vecmax(abs(v(xdut.cs)))
let sv[9] = 0
let sv[10] = 0
let sv[11] = 0
let sv[12] = vecmax(abs(v(fcb)-v(vvb)))
let sv[13] = vecmax(abs(v(fcb)-v(xdut.nf1)))
let sv[14] = vecmax(abs(v(xdut.nf1)-v(vvb)))
let sv[15] = 0
let sv[16] = 0
let sv[17] = 0
let sv[18] = vecmax(abs(v(fcb)-v(vvb)))
let sv[19] = vecmax(abs(v(fcb)-v(xdut.nf2)))
let sv[20] = vecmax(abs(v(xdut.nf2)-v(vvb)))
let sv[21] = vecmax(abs(v(xdut.v1)-v(vtune)))
let sv[22] = vecmax(abs(v(xdut.v2)-v(vtune)))
let sv[23] = vecmax(abs(v(b0)-v(xdut.nb0)))
let sv[24] = vecmax(abs(v(b0)-v(xdut.na0)))
let sv[25] = vecmax(abs(v(xdut.na0)-v(xdut.nb0)))
let sv[26] = 0
let sv[27] = 0
let sv[28] = 0
let sv[29] = vecmax(abs(v(b1)-v(xdut.nb1)))
let sv[30] = vecmax(abs(v(b1)-v(xdut.na1)))
let sv[31] = vecmax(abs(v(xdut.na1)-v(xdut.nb1)))
let sv[32] = 0
let sv[33] = 0
let sv[34] = 0
let sv[35] = vecmax(abs(v(b2)-v(xdut.nb2)))
let sv[36] = vecmax(abs(v(b2)-v(xdut.na2)))
let sv[37] = vecmax(abs(v(xdut.na2)-v(xdut.nb2)))
let sv[38] = 0
let sv[39] = 0
let sv[40] = 0
let sv[41] = vecmax(abs(v(b3)-v(xdut.nb3)))
let sv[42] = vecmax(abs(v(b3)-v(xdut.na3)))
let sv[43] = vecmax(abs(v(xdut.na3)-v(xdut.nb3)))
let sv[44] = 0
let sv[45] = 0
let sv[46] = 0
let sv[47] = vecmax(abs(v(b0)-v(en)))
let sv[48] = vecmax(abs(v(b0)-v(xdut.no0)))
let sv[49] = vecmax(abs(v(en)-v(xdut.no0)))
let sv[50] = vecmax(abs(v(b1)-v(en)))
let sv[51] = vecmax(abs(v(b1)-v(xdut.no1)))
let sv[52] = vecmax(abs(v(en)-v(xdut.no1)))
let sv[53] = vecmax(abs(v(b2)-v(en)))
let sv[54] = vecmax(abs(v(b2)-v(xdut.no2)))
let sv[55] = vecmax(abs(v(en)-v(xdut.no2)))
let sv[56] = vecmax(abs(v(b3)-v(en)))
let sv[57] = vecmax(abs(v(b3)-v(xdut.no3)))
let sv[58] = vecmax(abs(v(en)-v(xdut.no3)))
let stress_v = vecmax(sv)
* stress_swing_v leaves out the lift switches Mpl0-3 and Mof0-3, whose gate and source sit on rails (static,
* exactly VDD in one state by design); every other device here carries tank swing (budget 1.93 V).
let sw = sv
let sw[26] = 0
let sw[27] = 0
let sw[28] = 0
let sw[32] = 0
let sw[33] = 0
let sw[34] = 0
let sw[38] = 0
let sw[39] = 0
let sw[40] = 0
let sw[44] = 0
let sw[45] = 0
let sw[46] = 0
let sw[47] = 0
let sw[48] = 0
let sw[49] = 0
let sw[50] = 0
let sw[51] = 0
let sw[52] = 0
let sw[53] = 0
let sw[54] = 0
let sw[55] = 0
let sw[56] = 0
let sw[57] = 0
let sw[58] = 0
let stress_swing_v = vecmax(sw)
set snames = ( M1_vgs M1_vgd M1_vds M2_vgs M2_vgd M2_vds Mb_vgs Mb_vgd Mb_vds Mfv1_vgs Mfv1_vgd Mfv1_vds Mfvp1_vgs Mfvp1_vgd Mfvp1_vds Mfv2_vgs Mfv2_vgd Mfv2_vds Mfvp2_vgs Mfvp2_vgd Mfvp2_vds Xv1_vgw Xv2_vgw Msw0_vgs Msw0_vgd Msw0_vds Mpl0_vgs Mpl0_vgd Mpl0_vds Msw1_vgs Msw1_vgd Msw1_vds Mpl1_vgs Mpl1_vgd Mpl1_vds Msw2_vgs Msw2_vgd Msw2_vds Mpl2_vgs Mpl2_vgd Mpl2_vds Msw3_vgs Msw3_vgd Msw3_vds Mpl3_vgs Mpl3_vgd Mpl3_vds Mof0_vgs Mof0_vgd Mof0_vds Mof1_vgs Mof1_vgd Mof1_vds Mof2_vgs Mof2_vgd Mof2_vds Mof3_vgs Mof3_vgd Mof3_vds )
set stress_at = none
set swing_at = none
let k = 0
foreach nm $snames
  if sv[k] = stress_v
    set stress_at = $nm
  end
  if sw[k] = stress_swing_v
    set swing_at = $nm
  end
  let k = k+1
end
* Bank switch nodes over the last 20 ns: an off switch must keep both nodes above VSS (junctions
* reverse biased, Vgs below zero) and below 1.93 V against its grounded gate.
let nmin = 10
let nmax = -10
let nmdc = 0
foreach nd na0 nb0 na1 nb1 na2 nb2 na3 nb3
  meas tran nlo min v(xdut.$nd) from=100n to=120n
  meas tran nhi max v(xdut.$nd) from=100n to=120n
  if nlo < nmin
    let nmin = nlo
  end
  if nhi > nmax
    let nmax = nhi
  end
end
meas tran nm0_v avg v(xdut.nm0) from=100n to=120n
meas tran nm3_v avg v(xdut.nm3) from=100n to=120n
let bank_min_v = nmin
let bank_max_v = nmax
print bank_min_v bank_max_v nm0_v nm3_v
print f_mhz amp_mv idd_ma itail_ma imc_ma i2f_pct stress_v stress_swing_v
echo stress_v set by $stress_at, stress_swing_v by $swing_at
.endc
.end
