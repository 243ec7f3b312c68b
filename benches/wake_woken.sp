* ---- fratail wake bench: the macro woken from sleep at its shortest fast-charge window ----
* Run and combined with benches/wake_ref.sp by scripts/wake.tcl; method in doc/benches.md.
* Prints amp_woken_mv (1 us after PD falls), f_woken_mhz (2 us after), stress_v over the whole
* run, fc_mid_ns, fc_window_ns, ready_ns and amp_ready_mv (READY's rise after PD falls, and the
* amplitude over the 10 ns before it), the slow nodes' averages around FC release, sleep figures.

.param code=8 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}

.include $ROOT/spice/fratail.spice
.include $ROOT/spice/fratail_seq_cosim.spice

xdut vdd 0 pd refclk b3 b2 b1 b0 vtune ibias outp outn ready fratail
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
* Pins as the plan's section 2 drives them: CMOS inputs through 1 kohm with 100 ps edges,
* VTUNE through the loop filter's last section (10 kohm, 5 pF at the pin).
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
* PD falls 1.06 ns before a REFCLK rising edge (38.263 ns): the clock gate passes that edge, so
* the window is the shortest the sequencer makes (11 cycles, 344 ns; plan section 5).
vpd pds 0 pwl(0 {vdd} 37.15n {vdd} 37.25n 0)
rpd pds pd 1k
vclk refclks 0 pulse(0 {vdd} 7.013n 0.1n 0.1n 15.525n 31.25n)
rclk refclks refclk 1k
cop outp 0 50f
con outn 0 50f
* READY into the synthesiser's logic: 10 fF (plan, section 2)
crdy ready 0 10f
* start-up noise: the tank's 4kT/R (250 ohm differential) as a seeded staircase of 1 ns steps,
* 1.42 uA rms, the same density as 4kT/R at 2.45 GHz (doc/benches.md); 1 ns, not 100 ps, since
* ngspice cuts its time step at every step of the source
inoise xdut.tp xdut.tn dc 0 trrandom(2 1n 0 1.42u 0)
bvd vd 0 v=v(xdut.tp)-v(xdut.tn)
* The operating point is the sleep state; Newton is started at its levels (tank at VDD, varactor
* and bank nodes at VSS): from ngspice's own start it fails at ff_cold with a bank bit on, and a
* trial of its gmin stepping overflows cosh() in the kit's varactor model (issue 6, item 6).
.nodeset v(xdut.tp)={vdd} v(xdut.tn)={vdd} v(xdut.xvco.xcore.v1)=0 v(xdut.xvco.xcore.v2)=0
.nodeset v(xdut.xvco.xcore.na0)=0 v(xdut.xvco.xcore.nb0)=0 v(xdut.xvco.xcore.nm0)=0 v(xdut.xvco.xcore.na1)=0 v(xdut.xvco.xcore.nb1)=0 v(xdut.xvco.xcore.nm1)=0 v(xdut.xvco.xcore.na2)=0 v(xdut.xvco.xcore.nb2)=0 v(xdut.xvco.xcore.nm2)=0 v(xdut.xvco.xcore.na3)=0 v(xdut.xvco.xcore.nb3)=0 v(xdut.xvco.xcore.nm3)=0

* KLU, the faster of ngspice's two sparse solvers: the same figures for a transient (it is not
* used where a deck runs .noise, which it breaks)
.option klu
.control
tran 10p 2105n 0 10p
let vddv = mean(v(vdd))

* R5: the stress over the whole run: asleep, waking and running (sleep entry: the sequences
* bench).
let last = length(time) - 1
set stress_i1 = "$&last"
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
* PD crosses mid-supply at 37.2 ns: amplitude over the 10 ns that end 1 us later, frequency
* over 150 cycles from 2 us later.
meas tran w_tfc when v(xdut.fc)=$&fc_half fall=1 from=40n
meas tran w_max max v(vd) from=1027.2n to=1037.2n
meas tran w_min min v(vd) from=1027.2n to=1037.2n
meas tran w_t0 when v(vd)=0 rise=1 from=2037.2n
meas tran w_t1 when v(vd)=0 rise=151 from=2037.2n
meas tran w_ib avg v(ibias) from=20n to=35n
meas tran w_isl avg i(vdd) from=20n to=35n
let f_woken_mhz = 150/(w_t1 - w_t0)/1e6
let amp_woken_mv = 1000*(w_max - w_min)/2
let fc_window_ns = 1e9*(w_tfc - 37.2n)
let idd_sleep_ua = -1e6*w_isl
echo "f_woken_mhz = $&f_woken_mhz"
echo "amp_woken_mv = $&amp_woken_mv"
echo "fc_window_ns = $&fc_window_ns"
echo "ibias_sleep_v = $&w_ib"
echo "idd_sleep_ua = $&idd_sleep_ua"

* READY (review S4): low through sleep and the window, its first rise after PD falls, and the
* amplitude over the 10 ns before that rise (wake.tcl compares it with the reference's).
let w_rdy = 0
let r_max = 0
let r_min = 0
let r_sl = 0
meas tran w_rdy when v(ready)=$&fc_half rise=1 from=40n
meas tran r_sl max v(ready) from=0 to=$&w_tfc
let r_t0 = w_rdy - 10n
meas tran r_max max v(vd) from=$&r_t0 to=$&w_rdy
meas tran r_min min v(vd) from=$&r_t0 to=$&w_rdy
let ready_ns = 1e9*(w_rdy - 37.2n)
let amp_ready_mv = 1000*(r_max - r_min)/2
let ready_low_v = r_sl
echo "ready_ns = $&ready_ns"
echo "amp_ready_mv = $&amp_ready_mv"
echo "ready_low_v = $&ready_low_v"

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
