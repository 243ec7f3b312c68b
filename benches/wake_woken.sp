* fratail wake bench, the woken run: the macro woken from a settled sleep
*
* Run by scripts/wake.tcl (the wake bench) with the reference, benches/wake_ref.sp; the
* script writes {vdd}, {code} and {vtune} as parameters and combines the two runs' figures.
* The macro (spice/fratail.spice: fratail_vco and the sequencer's RTL through d_cosim, with
* its simulation-only power-on wrapper) sleeps from t = 0 (PD high, REFCLK running) and PD
* falls at 50 ns. Prints the amplitude (TP-TN peak) over 1040-1050 ns, 1 us after PD falls,
* and the frequency over 150 cycles from 2050 ns, 2.0 us after it. PD rises again at 2150 ns
* from the running oscillator with FC low (second review, case 3) and the run goes on to
* 2350 ns, so that the stress covers asleep, waking, running and going to sleep; the stress
* of the sleep entry alone is printed too (entry_stress_v).
* Also prints: the time FC sits between 10% and 90% of VDD (R6; the bench fails over 1 ns),
* the FC window, the averages of VBN VDC VVB G1 G2 V1 V2 over 10 whole cycles from 6 ns before
* FC falls and 20 whole cycles from 4 ns after it (R8; the script subtracts the reference's running averages), the IBIAS
* pin and the supply current asleep (R10), and the supply current 100 ns after PD rises (R7).
* Maximum step 5 ps, as in the reference (R14).
* Start-up: the tank's own thermal noise as a seeded gaussian current (see wake_ref.sp).

.param code=8 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}

.include $ROOT/spice/fratail.spice
.include $ROOT/spice/fratail_seq_cosim.spice

xdut vdd 0 pd refclk b3 b2 b1 b0 vtune ibias outp outn fratail
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
vb3 b3 0 {b3v}
vb2 b2 0 {b2v}
vb1 b1 0 {b1v}
vb0 b0 0 {b0v}
vtun vtune 0 {vtune}
vpd pd 0 pwl(0 {vdd} 50.05n {vdd} 50.15n 0 2150.05n 0 2150.15n {vdd})
vclk refclk 0 pulse(0 {vdd} 7.013n 0.1n 0.1n 15.525n 31.25n)
cop outp 0 50f
con outn 0 50f
inoise xdut.tp xdut.tn dc 0 trrandom(2 100p 0 0.58u 0)
bvd vd 0 v=v(xdut.tp)-v(xdut.tn)

.control
tran 5p 2350n 0 5p
let vddv = mean(v(vdd))

* R5 and second review, case 3: the stress of going to sleep alone (from PD rising at
* 2150 ns), then over the whole run.
let last = length(time) - 1
let first_entry = floor(mean(time lt 2150n)*length(time))
set stress_i0 = "$&first_entry"
set stress_i1 = "$&last"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let entry_stress_v = stress_v
let entry_stress_t_ns = 1e9*stress_t
echo "entry_stress_v = $&entry_stress_v"
echo "entry_stress_t_ns = $&entry_stress_t_ns"
echo "entry stress set by $stress_at"
set stress_i0 = 0
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let stress_t_ns = 1e9*stress_t
echo "stress_v = $&stress_v"
echo "stress_t_ns = $&stress_t_ns"
echo "stress set by $stress_at"

* R6: FC never sits between 10% and 90% of VDD for over 1 ns.
let fc_mid = (v(xdut.fc) gt 0.1*vddv) * (v(xdut.fc) lt 0.9*vddv)
let fc_mid_int = integ(fc_mid)
let fc_mid_ns = 1e9*fc_mid_int[length(fc_mid_int)-1]
echo "fc_mid_ns = $&fc_mid_ns"

let fc_half = 0.5*vddv
let w_tfc = 0
let w_max = 0
let w_min = 0
let w_t0 = 0
let w_t1 = 0
let w_ib = 0
let w_isl = 0
let w_ient = 0
meas tran w_tfc when v(xdut.fc)=$&fc_half fall=1 from=55n
meas tran w_max max v(vd) from=1040n to=1050n
meas tran w_min min v(vd) from=1040n to=1050n
meas tran w_t0 when v(vd)=0 rise=1 from=2050n
meas tran w_t1 when v(vd)=0 rise=151 from=2050n
meas tran w_ib avg v(ibias) from=30n to=45n
meas tran w_isl avg i(vdd) from=30n to=45n
meas tran w_ient avg i(vdd) from=2245n to=2250n
let f_woken_mhz = 150/(w_t1 - w_t0)/1e6
let amp_woken_mv = 1000*(w_max - w_min)/2
let fc_window_ns = 1e9*(w_tfc - 50n)
let idd_sleep_ua = -1e6*w_isl
let idd_entry_ua = -1e6*w_ient
echo "f_woken_mhz = $&f_woken_mhz"
echo "amp_woken_mv = $&amp_woken_mv"
echo "fc_window_ns = $&fc_window_ns"
echo "ibias_sleep_v = $&w_ib"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "idd_entry_ua = $&idd_entry_ua"

* R8: the slow nodes' averages just before FC falls and just after (with FC's charge
* injection); wake.tcl subtracts the reference's running averages.
* Windows of whole cycles: 10 cycles from 6 ns before FC falls, 20 cycles from 4 ns after.
let tb_s = w_tfc - 6n
let ta_s = w_tfc + 4n
let tb0 = 0
let tb1 = 0
let ta0 = 0
let ta1 = 0
meas tran tb0 when v(vd)=0 rise=1 from=$&tb_s
meas tran tb1 when v(vd)=0 rise=11 from=$&tb_s
meas tran ta0 when v(vd)=0 rise=1 from=$&ta_s
meas tran ta1 when v(vd)=0 rise=21 from=$&ta_s
let fcb_vbn = 0
let fca_vbn = 0
meas tran fcb_vbn avg v(xdut.xvco.vbn) from=$&tb0 to=$&tb1
meas tran fca_vbn avg v(xdut.xvco.vbn) from=$&ta0 to=$&ta1
echo "fcb_vbn = $&fcb_vbn"
echo "fca_vbn = $&fca_vbn"
let fcb_vdc = 0
let fca_vdc = 0
meas tran fcb_vdc avg v(xdut.xvco.vdc) from=$&tb0 to=$&tb1
meas tran fca_vdc avg v(xdut.xvco.vdc) from=$&ta0 to=$&ta1
echo "fcb_vdc = $&fcb_vdc"
echo "fca_vdc = $&fca_vdc"
let fcb_vvb = 0
let fca_vvb = 0
meas tran fcb_vvb avg v(xdut.xvco.vvb) from=$&tb0 to=$&tb1
meas tran fca_vvb avg v(xdut.xvco.vvb) from=$&ta0 to=$&ta1
echo "fcb_vvb = $&fcb_vvb"
echo "fca_vvb = $&fca_vvb"
let fcb_g1 = 0
let fca_g1 = 0
meas tran fcb_g1 avg v(xdut.xvco.xcore.g1) from=$&tb0 to=$&tb1
meas tran fca_g1 avg v(xdut.xvco.xcore.g1) from=$&ta0 to=$&ta1
echo "fcb_g1 = $&fcb_g1"
echo "fca_g1 = $&fca_g1"
let fcb_g2 = 0
let fca_g2 = 0
meas tran fcb_g2 avg v(xdut.xvco.xcore.g2) from=$&tb0 to=$&tb1
meas tran fca_g2 avg v(xdut.xvco.xcore.g2) from=$&ta0 to=$&ta1
echo "fcb_g2 = $&fcb_g2"
echo "fca_g2 = $&fca_g2"
let fcb_v1 = 0
let fca_v1 = 0
meas tran fcb_v1 avg v(xdut.xvco.xcore.v1) from=$&tb0 to=$&tb1
meas tran fca_v1 avg v(xdut.xvco.xcore.v1) from=$&ta0 to=$&ta1
echo "fcb_v1 = $&fcb_v1"
echo "fca_v1 = $&fca_v1"
let fcb_v2 = 0
let fca_v2 = 0
meas tran fcb_v2 avg v(xdut.xvco.xcore.v2) from=$&tb0 to=$&tb1
meas tran fca_v2 avg v(xdut.xvco.xcore.v2) from=$&ta0 to=$&ta1
echo "fcb_v2 = $&fcb_v2"
echo "fca_v2 = $&fca_v2"
.endc
.end
