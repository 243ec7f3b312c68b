* core_fc: fratail_core woken from sleep through the shortest fast-charge window (344 ns)
* The core on the tank inductor with the bias contract's sources, at code 0 unless the run sets
* code (--at code=N), VTUNE 0.75 V. From t = 0 it sleeps in the sequencer's sleep state (EN 0,
* ENB 1, FC 1, FCB 0; VBN, VDC and VVB at VSS); at 10 ns EN and ENB turn, IBIAS starts and VDC
* and VVB ramp to their contract levels in 20 ns (the bias's fast copies stand in ideal); FC
* and FCB turn at 354 ns, 344 ns after the wake. Control edges 100 ps through 1 kohm, as the
* sequencer's outputs. Maximum step 5 ps, as in the wake bench.
* Prints, 6 ns before FC falls, the fast-charge switch's overdrive (fvp_od_mv: Mfvp1 |vgs|-|vth|)
* and on-resistance (rtg_ohm); the
* averages of V1, V2 less VVB (res_v1_before_mv, res_v1_after_mv, res_v2_*) over 10 whole
* cycles from 6 ns before FC falls and 20 whole cycles from 4 ns after it, as the wake bench
* takes them; G1, G2 over the same windows against their running average over 20 whole cycles
* from 480 ns (res_g1_after_pct, res_g2_after_pct); the amplitude (TP-TN peak) before and after
* (amp_before_mv, amp_after_mv) and the frequency over 20 cycles just after FC falls and from
* 480 ns (f_after_mhz, f_end_mhz).
.include $ROOT/spice/fratail_ind.spice

.param vdcv=0.93 vvbv=1.0 vtune=0.75
.param code=0
.param twake=10n tfc=354n rvbs=0.001 rvbo=0.001 cvbs=1f

vdd vdd 0 {vdd}
xdut tp tn vtune b3 b2 b1 b0 vbn vdc vvb en enb fc fcb vdd 0 fratail_core
xind tp tn vdd 0 fratail_ind
* 60 fF on each tank node stands in for the buffer's input.
cbufp tp 0 60f
cbufn tn 0 60f

* VBN by the bias contract: a diode-connected nfet_01v8 W=4 L=1, fed 50 uA from the wake on.
vibias ibs 0 1.8
ibias ibs vbn pwl(0 0 {twake} 0 {twake+1n} 50u)
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

vvdc vdc 0 pwl(0 0 {twake} 0 {twake+20n} {vdcv})
vvvb vvbs 0 pwl(0 0 {twake} 0 {twake+20n} {vvbv})
* VVB's source: by default stiff; rvbs (while FC is high), rvbo (after) and cvbs stand in for
* the bias's fast copy, its filter resistor and its capacitor.
svb vvbs vvb fc_s 0 swvb
.model swvb sw(vt={vdd/2} vh=0 ron={rvbs} roff=1e12)
rvbo vvbs vvb {rvbo}
cvbs vvb 0 {cvbs}
vvt vtune 0 {vtune}
* The sequencer's outputs: 100 ps edges through 1 kohm.
ven en_s 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
venb enb_s 0 pwl(0 {vdd} {twake} {vdd} {twake+100p} 0)
vfc fc_s 0 pwl(0 {vdd} {tfc} {vdd} {tfc+100p} 0)
vfcb fcb_s 0 pwl(0 0 {tfc} 0 {tfc+100p} {vdd})
ren en_s en 1k
renb enb_s enb 1k
rfc fc_s fc 1k
rfcb fcb_s fcb 1k
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* Start-up kick of kT/C size at the wake: 0.06 fC, 28 uV across the differential tank.
ikick tn tp PWL(0 0 {twake+1n} 0 {twake+1.1n} 0.2u {twake+1.3n} 0.2u {twake+1.4n} 0)
bvd vd 0 v=v(tp)-v(tn)

.tran 5p 520n 0 5p

.control
save v(tp) v(tn) v(vd) v(vvb) v(fc) v(xdut.v1) v(xdut.v2) v(xdut.g1) v(xdut.g2) v(xdut.nf1)
save @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[gds]
run
let tfcv = 354e-9
let tb_s = tfcv - 6n
let ta_s = tfcv + 4n
let tb0 = -1
let tb1 = -1
let ta0 = -1
let ta1 = -1
let te0 = -1
let te1 = -1
meas tran tb0 when vd=0 rise=1 from=$&tb_s
meas tran tb1 when vd=0 rise=11 from=$&tb_s
meas tran ta0 when vd=0 rise=1 from=$&ta_s
meas tran ta1 when vd=0 rise=21 from=$&ta_s
meas tran te0 when vd=0 rise=1 from=480n
meas tran te1 when vd=0 rise=21 from=480n
if tb0 < 0 or tb1 < 0 or ta0 < 0 or ta1 < 0 or te0 < 0 or te1 < 0
  echo core_fc: no oscillation around FC release or at the end
  quit 1
end
foreach nd v1 v2 g1 g2
  let b_$nd = 0
  let a_$nd = 0
  let e_$nd = 0
  meas tran b_$nd avg v(xdut.$nd) from=$&tb0 to=$&tb1
  meas tran a_$nd avg v(xdut.$nd) from=$&ta0 to=$&ta1
  meas tran e_$nd avg v(xdut.$nd) from=$&te0 to=$&te1
end
* V1's settling: its average over 10 whole cycles from 250 ns, 100 ns before FC falls.
let tm0 = -1
let tm1 = -1
meas tran tm0 when vd=0 rise=1 from=250n
meas tran tm1 when vd=0 rise=11 from=250n
let m_v1 = 0
let m_vvb = 0
meas tran m_v1 avg v(xdut.v1) from=$&tm0 to=$&tm1
meas tran m_vvb avg v(vvb) from=$&tm0 to=$&tm1
let res_v1_250_mv = 1000*(m_v1-m_vvb)
let vvbb = 0
let vvba = 0
meas tran vvbb avg v(vvb) from=$&tb0 to=$&tb1
meas tran vvba avg v(vvb) from=$&ta0 to=$&ta1
let res_v1_before_mv = 1000*(b_v1-vvbb)
let res_v1_after_mv = 1000*(a_v1-vvba)
let res_v2_before_mv = 1000*(b_v2-vvbb)
let res_v2_after_mv = 1000*(a_v2-vvba)
let jump_vvb_mv = 1000*(vvba-vvbb)
let jump_v1_mv = 1000*(a_v1-b_v1)
let jump_v2_mv = 1000*(a_v2-b_v2)
let res_g1_after_pct = 100*(a_g1-e_g1)/e_g1
let res_g2_after_pct = 100*(a_g2-e_g2)/e_g2
let res_g1_before_pct = 100*(b_g1-e_g1)/e_g1
let res_g2_before_pct = 100*(b_g2-e_g2)/e_g2
let f_after_mhz = 20/(ta1-ta0)/1e6
let f_end_mhz = 20/(te1-te0)/1e6
let mxb = 0
let mnb = 0
let mxa = 0
let mna = 0
meas tran mxb max vd from=$&tb0 to=$&tb1
meas tran mnb min vd from=$&tb0 to=$&tb1
meas tran mxa max vd from=$&te0 to=$&te1
meas tran mna min vd from=$&te0 to=$&te1
let amp_before_mv = 1000*(mxb-mnb)/2
let amp_end_mv = 1000*(mxa-mna)/2
* The gate halves 6 ns before FC falls (the channel sits at VVB).
let it = floor(mean(time lt tb_s)*length(time))
let vgsp = @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vthp = @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[vth]
let gdsp = @m.xdut.xmfvp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let fvp_od_mv = 1000*(abs(vgsp[it])-abs(vthp[it]))
let rtg_ohm = 1/gdsp[it]
* DIAG
let tw = 40n
while tw < 470n
  let w0 = -1
  let w1 = -1
  meas tran w0 when vd=0 rise=1 from=$&tw
  meas tran w1 when vd=0 rise=11 from=$&tw
  let dg = 0
  let dv = 0
  let dmx = 0
  meas tran dg avg v(xdut.g1) from=$&w0 to=$&w1
  meas tran dv avg v(xdut.v1) from=$&w0 to=$&w1
  meas tran dmx max vd from=$&w0 to=$&w1
  let dvb = 0
  meas tran dvb avg v(vvb) from=$&w0 to=$&w1
  let dres = 1000*(dv-dvb)
  echo DIAG $&tw $&dg $&dv $&dmx $&dres
  let tw = tw + 20n
end
print fvp_od_mv rtg_ohm
print res_v1_250_mv res_v1_before_mv res_v1_after_mv res_v2_before_mv res_v2_after_mv
print jump_vvb_mv jump_v1_mv jump_v2_mv
print res_g1_before_pct res_g1_after_pct res_g2_before_pct res_g2_after_pct
print amp_before_mv amp_end_mv f_after_mhz f_end_mhz
.endc
.end
