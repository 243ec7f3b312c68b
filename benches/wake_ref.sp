* fratail wake bench, the reference: fratail_vco held awake (EN high, FC low throughout)
*
* Run by scripts/wake.tcl (the wake bench) with the woken run, benches/wake_woken.sp; the
* script writes {vdd}, {code} and {vtune} as parameters and combines the two runs' figures.
* Second review, case 1: the reference carries no fast-charge error. Its slow capacitor-held
* nodes (Mc gates G1 G2 behind Rdc, varactor nodes V1 V2 behind Rvb) start at their running
* averages: pass 1 (400 ns from the awake operating point; averages over 100 whole cycles
* from 340 ns, once the amplitude has settled) finds where each average goes once the tank
* swings; pass 2 starts G1 G2 there (they have a DC path, Rdc and the peak clamps, that
* settles within the run) and V1 V2 as far the other way about their DC level (they have
* none: the swing moves their average by charge conservation), so that each runs at its
* running average; the deck prints how far the averages and the frequency still drift in pass 2
* (ref_drift_mhz compares 300-360 ns with 400-460 ns).
* Prints, over 150 whole cycles from 400 ns of pass 2: f_mhz, idd_ma and power_mw (VDD times
* the average I(VDD); the bench's IBIAS has its own supply), the running averages
* of VBN VDC VVB G1 G2 V1 V2 (avg_*); amp_mv (TP-TN peak over 480-500 ns); the stress over
* pass 2 (R5).
* Maximum step 5 ps, as in the woken run, so that the trapezoidal rule's frequency error
* cancels in df_mhz (R14).
* Start-up: the tank's own thermal noise, 4kT/R with R = 250 ohm differential, as a seeded
* gaussian current across TP-TN (trrandom, 100 ps samples: 0.58 uA rms); never a larger kick.

.param code=8 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}
.param g1ic=1 g2ic=1 v1ic=0.75 v2ic=0.75

.include $ROOT/spice/fratail.spice

xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco
ven  en  0 {vdd}
venb enb 0 0
vfc  fc  0 0
vfcb fcb 0 {vdd}
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
vb3 b3 0 {b3v}
vb2 b2 0 {b2v}
vb1 b1 0 {b1v}
vb0 b0 0 {b0v}
vtun vtune 0 {vtune}
cop outp 0 50f
con outn 0 50f
inoise tp tn dc 0 trrandom(2 100p 0 0.58u 0)
bvd vd 0 v=v(tp)-v(tn)
.ic v(xdut.xcore.g1)={g1ic} v(xdut.xcore.g2)={g2ic} v(xdut.xcore.v1)={v1ic} v(xdut.xcore.v2)={v2ic}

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

* ---- reference, pass 1: where the slow nodes' averages go once the tank swings
alterparam g1ic = $op_g1
alterparam g2ic = $op_g2
alterparam v1ic = $op_v1
alterparam v2ic = $op_v2
reset
tran 5p 400n 0 5p
* averages over 100 whole cycles from 340 ns, once the amplitude has settled
let p_c0 = 0
let p_c1 = 0
meas tran p_c0 when v(vd)=0 rise=1 from=340n
meas tran p_c1 when v(vd)=0 rise=101 from=340n
let a_g1 = 0
let a_g2 = 0
let a_v1 = 0
let a_v2 = 0
meas tran a_g1 avg v(xdut.xcore.g1) from=$&p_c0 to=$&p_c1
meas tran a_g2 avg v(xdut.xcore.g2) from=$&p_c0 to=$&p_c1
meas tran a_v1 avg v(xdut.xcore.v1) from=$&p_c0 to=$&p_c1
meas tran a_v2 avg v(xdut.xcore.v2) from=$&p_c0 to=$&p_c1
* G1 G2 have a DC path (Rdc, and the peak clamps to VDC) that settles within the run: they
* start at their running average. V1 V2 have none (the varactor and the MIM pass no DC): the
* swing moves their average by charge conservation, so they start mirrored about their DC level.
let i_g1 = a_g1
let i_g2 = a_g2
let i_v1 = 2*$op_v1 - a_v1
let i_v2 = 2*$op_v2 - a_v2
set i_g1 = "$&i_g1"
set i_g2 = "$&i_g2"
set i_v1 = "$&i_v1"
set i_v2 = "$&i_v2"
destroy all

* ---- reference, pass 2: started at the running averages, held awake
alterparam g1ic = $i_g1
alterparam g2ic = $i_g2
alterparam v1ic = $i_v1
alterparam v2ic = $i_v2
reset
tran 5p 500n 0 5p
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

