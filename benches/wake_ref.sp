* ---- fratail wake bench: the reference, fratail_vco held awake at its running averages ----
* Run and combined with benches/wake_woken.sp by scripts/wake.tcl; method in doc/benches.md.
* Prints f_mhz, amp_mv, idd_ma, power_mw, the running averages avg_* of the slow nodes, the
* drift of the second pass (ref_drift_mhz, ref_*_drift_mv) and stress_v.

.param code=8 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}
.param g1ic=1 g2ic=1 v1ic=0.75 v2ic=0.75 vdcic=1 vvbic=0.75 vbnic=0.6

.include $ROOT/spice/fratail.spice

xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco
* The sequencer's four controls held awake, each through 1 kohm as the sequencer's view drives
* them; the pins as the plan's section 2 drives them (S6).
ven  ens  0 {vdd}
venb enbs 0 0
vfc  fcs  0 0
vfcb fcbs 0 {vdd}
ren  ens  en  1k
renb enbs enb 1k
rfc  fcs  fc  1k
rfcb fcbs fcb 1k
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
vb3 b3s 0 {b3v}
vb2 b2s 0 {b2v}
vb1 b1s 0 {b1v}
vb0 b0s 0 {b0v}
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
vtun vtunes 0 {vtune}
rtun vtunes vtune 10k
ctun vtune 0 5p
cop outp 0 50f
con outn 0 50f
* start-up noise: the tank's 4kT/R (250 ohm differential) as a seeded staircase of 1 ns steps,
* 1.42 uA rms, the same density as 4kT/R at 2.45 GHz (doc/benches.md); 1 ns, not 100 ps, since
* ngspice cuts its time step at every step of the source
inoise tp tn dc 0 trrandom(2 1n 0 1.42u 0)
bvd vd 0 v=v(tp)-v(tn)
.ic v(xdut.xcore.g1)={g1ic} v(xdut.xcore.g2)={g2ic} v(xdut.xcore.v1)={v1ic} v(xdut.xcore.v2)={v2ic}
.ic v(xdut.vdc)={vdcic} v(xdut.vvb)={vvbic} v(xdut.vbn)={vbnic}

* Newton starts at the awake levels (tank at VDD, varactor nodes near VVB, on bank channels near
* 0.31 V, off ones near VDD/2): from ngspice's own start the operating point failed at ff_cold
* with bank bits on (issue 6, item 6).
.nodeset v(tp)={vdd} v(tn)={vdd} v(xdut.xcore.v1)=1 v(xdut.xcore.v2)=1
.nodeset v(xdut.xcore.na0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.nb0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.nm0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.na1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.nb1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.nm1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.na2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.nb2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.nm2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.na3)={0.31*b3v/vdd+0.5*(vdd-b3v)} v(xdut.xcore.nb3)={0.31*b3v/vdd+0.5*(vdd-b3v)} v(xdut.xcore.nm3)={0.31*b3v/vdd+0.5*(vdd-b3v)}
* KLU, the faster of ngspice's two sparse solvers: the same figures for a transient (it is not
* used where a deck runs .noise, which it breaks)
.option klu
.control
* Values carried from one run to the next are kept in variables (set), not vectors, since
* each transient makes a new plot.
let stress_v = 0
let stress_t = 0
set stress_at = "none"

* The awake operating point (R10): scripts/wake.tcl prints whether it converged by itself.
op
set op_g1 = "$&v(xdut.xcore.g1)"
set op_g2 = "$&v(xdut.xcore.g2)"
set op_v1 = "$&v(xdut.xcore.v1)"
set op_v2 = "$&v(xdut.xcore.v2)"
set op_vdc = "$&v(xdut.vdc)"
set op_vvb = "$&v(xdut.vvb)"
set op_vbn = "$&v(xdut.vbn)"

* ---- reference, pass 1: where the slow nodes' averages go once the tank swings
alterparam g1ic = $op_g1
alterparam g2ic = $op_g2
alterparam v1ic = $op_v1
alterparam v2ic = $op_v2
alterparam vdcic = $op_vdc
alterparam vvbic = $op_vvb
alterparam vbnic = $op_vbn
reset
tran 10p 400n 0 10p
* averages over 100 whole cycles from 160, 250 and 340 ns. VDC settles with a time constant
* of about 120 ns once the tank swings (the peak clamps load it), and G1 G2 follow it through
* Rdc, so each of these nodes starts pass 2 at the limit of its three averages (Aitken's
* extrapolation of a decaying exponential; the last average where the steps do not shrink).
let p_c0 = 0
let p_c1 = 0
meas tran p_c0 when v(vd)=0 rise=1 from=160n
meas tran p_c1 when v(vd)=0 rise=101 from=160n
let a1_g1 = 0
meas tran a1_g1 avg v(xdut.xcore.g1) from=$&p_c0 to=$&p_c1
let a1_g2 = 0
meas tran a1_g2 avg v(xdut.xcore.g2) from=$&p_c0 to=$&p_c1
let a1_vdc = 0
meas tran a1_vdc avg v(xdut.vdc) from=$&p_c0 to=$&p_c1
let a1_vvb = 0
meas tran a1_vvb avg v(xdut.vvb) from=$&p_c0 to=$&p_c1
let a1_vbn = 0
meas tran a1_vbn avg v(xdut.vbn) from=$&p_c0 to=$&p_c1
let a1_v1 = 0
meas tran a1_v1 avg v(xdut.xcore.v1) from=$&p_c0 to=$&p_c1
let a1_v2 = 0
meas tran a1_v2 avg v(xdut.xcore.v2) from=$&p_c0 to=$&p_c1
let p_c0 = 0
let p_c1 = 0
meas tran p_c0 when v(vd)=0 rise=1 from=250n
meas tran p_c1 when v(vd)=0 rise=101 from=250n
let a2_g1 = 0
meas tran a2_g1 avg v(xdut.xcore.g1) from=$&p_c0 to=$&p_c1
let a2_g2 = 0
meas tran a2_g2 avg v(xdut.xcore.g2) from=$&p_c0 to=$&p_c1
let a2_vdc = 0
meas tran a2_vdc avg v(xdut.vdc) from=$&p_c0 to=$&p_c1
let a2_vvb = 0
meas tran a2_vvb avg v(xdut.vvb) from=$&p_c0 to=$&p_c1
let a2_vbn = 0
meas tran a2_vbn avg v(xdut.vbn) from=$&p_c0 to=$&p_c1
let a2_v1 = 0
meas tran a2_v1 avg v(xdut.xcore.v1) from=$&p_c0 to=$&p_c1
let a2_v2 = 0
meas tran a2_v2 avg v(xdut.xcore.v2) from=$&p_c0 to=$&p_c1
let p_c0 = 0
let p_c1 = 0
meas tran p_c0 when v(vd)=0 rise=1 from=340n
meas tran p_c1 when v(vd)=0 rise=101 from=340n
let a3_g1 = 0
meas tran a3_g1 avg v(xdut.xcore.g1) from=$&p_c0 to=$&p_c1
let a3_g2 = 0
meas tran a3_g2 avg v(xdut.xcore.g2) from=$&p_c0 to=$&p_c1
let a3_vdc = 0
meas tran a3_vdc avg v(xdut.vdc) from=$&p_c0 to=$&p_c1
let a3_vvb = 0
meas tran a3_vvb avg v(xdut.vvb) from=$&p_c0 to=$&p_c1
let a3_vbn = 0
meas tran a3_vbn avg v(xdut.vbn) from=$&p_c0 to=$&p_c1
let a3_v1 = 0
meas tran a3_v1 avg v(xdut.xcore.v1) from=$&p_c0 to=$&p_c1
let a3_v2 = 0
meas tran a3_v2 avg v(xdut.xcore.v2) from=$&p_c0 to=$&p_c1
let d1 = a2_g1 - a1_g1
let d2 = a3_g1 - a2_g1
let i_g1 = a3_g1
if d1*d2 > 0 and abs(d2) < 0.9*abs(d1)
  let i_g1 = a3_g1 + d2*d2/(d1 - d2)
end
let d1 = a2_g2 - a1_g2
let d2 = a3_g2 - a2_g2
let i_g2 = a3_g2
if d1*d2 > 0 and abs(d2) < 0.9*abs(d1)
  let i_g2 = a3_g2 + d2*d2/(d1 - d2)
end
let d1 = a2_vdc - a1_vdc
let d2 = a3_vdc - a2_vdc
let i_vdc = a3_vdc
if d1*d2 > 0 and abs(d2) < 0.9*abs(d1)
  let i_vdc = a3_vdc + d2*d2/(d1 - d2)
end
let d1 = a2_vvb - a1_vvb
let d2 = a3_vvb - a2_vvb
let i_vvb = a3_vvb
if d1*d2 > 0 and abs(d2) < 0.9*abs(d1)
  let i_vvb = a3_vvb + d2*d2/(d1 - d2)
end
let d1 = a2_vbn - a1_vbn
let d2 = a3_vbn - a2_vbn
let i_vbn = a3_vbn
if d1*d2 > 0 and abs(d2) < 0.9*abs(d1)
  let i_vbn = a3_vbn + d2*d2/(d1 - d2)
end
* V1 V2 have no path that settles within the run (Rvb is long): the swing moves their average
* by charge conservation, so they start mirrored about their DC level.
let i_v1 = 2*$op_v1 - a3_v1
let i_v2 = 2*$op_v2 - a3_v2
set i_g1 = "$&i_g1"
set i_g2 = "$&i_g2"
set i_v1 = "$&i_v1"
set i_v2 = "$&i_v2"
set i_vdc = "$&i_vdc"
set i_vvb = "$&i_vvb"
set i_vbn = "$&i_vbn"
destroy all

* ---- reference, pass 2: started at the running averages, held awake
alterparam g1ic = $i_g1
alterparam g2ic = $i_g2
alterparam v1ic = $i_v1
alterparam v2ic = $i_v2
alterparam vdcic = $i_vdc
alterparam vvbic = $i_vvb
alterparam vbnic = $i_vbn
reset
tran 10p 500n 0 10p
let stress_v = 0
let stress_t = 0
set stress_i0 = 0
let last = length(time) - 1
set stress_i1 = "$&last"
.include stress_vco.inc
let r_t0 = 0
let r_t1 = 0
let r_e0 = 0
let r_e1 = 0
let r_max = 0
let r_min = 0
let r_idd = 0
* frequency over 150 whole cycles from 400 ns against 150 from 300 ns (the drift); amplitude
* over the last 20 ns
meas tran r_t0 when v(vd)=0 rise=1 from=400n
meas tran r_t1 when v(vd)=0 rise=151 from=400n
meas tran r_e0 when v(vd)=0 rise=1 from=300n
meas tran r_e1 when v(vd)=0 rise=151 from=300n
meas tran r_max max v(vd) from=480n to=500n
meas tran r_min min v(vd) from=480n to=500n
meas tran r_idd avg i(vdd) from=$&r_t0 to=$&r_t1
let f_ref = 150/(r_t1 - r_t0)/1e6
let f_early = 150/(r_e1 - r_e0)/1e6
let amp_ref = (r_max - r_min)/2
let idd_ref = -r_idd
let r_vbn = 0
let r_vdc = 0
let r_vvb = 0
let r_g1 = 0
let r_g2 = 0
let r_v1 = 0
let r_v2 = 0
meas tran r_vbn avg v(xdut.vbn) from=$&r_t0 to=$&r_t1
meas tran r_vdc avg v(xdut.vdc) from=$&r_t0 to=$&r_t1
meas tran r_vvb avg v(xdut.vvb) from=$&r_t0 to=$&r_t1
meas tran r_g1 avg v(xdut.xcore.g1) from=$&r_t0 to=$&r_t1
meas tran r_g2 avg v(xdut.xcore.g2) from=$&r_t0 to=$&r_t1
meas tran r_v1 avg v(xdut.xcore.v1) from=$&r_t0 to=$&r_t1
meas tran r_v2 avg v(xdut.xcore.v2) from=$&r_t0 to=$&r_t1
let ref_drift_mhz = abs(f_ref - f_early)
let ref_g1_drift_mv = 1000*(r_g1 - $op_g1)
let ref_v1_drift_mv = 1000*(r_v1 - $op_v1)
let ref_v2_drift_mv = 1000*(r_v2 - $op_v2)
let amp_mv = 1000*amp_ref
let idd_ma = 1000*idd_ref
let vddv = mean(v(vdd))
let power_mw = 1000*idd_ref*vddv
echo "f_mhz = $&f_ref"
echo "amp_mv = $&amp_mv"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "ref_drift_mhz = $&ref_drift_mhz"
echo "ref_g1_drift_mv = $&ref_g1_drift_mv"
echo "ref_v1_drift_mv = $&ref_v1_drift_mv"
echo "ref_v2_drift_mv = $&ref_v2_drift_mv"
echo "avg_vbn = $&r_vbn"
echo "avg_vdc = $&r_vdc"
echo "avg_vvb = $&r_vvb"
echo "avg_g1 = $&r_g1"
echo "avg_g2 = $&r_g2"
echo "avg_v1 = $&r_v1"
echo "avg_v2 = $&r_v2"
let stress_t_ns = 1e9*stress_t
echo "stress_v = $&stress_v"
echo "stress_t_ns = $&stress_t_ns"
echo "stress set by $stress_at"
.endc
.end

