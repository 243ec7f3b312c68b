* ---- fratail sequences bench: sleep entries from running and inside the fast-charge window ----
* Run by scripts/sequences.tcl; method in doc/benches.md. Prints stress_v (the worst over the
* run) and its parts: entry_run_stress_v, entry_early_stress_v, entry_late_stress_v,
* glitch_awake_stress_v.

.param code=0 vtune=0.75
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
* PD: a 10 ns glitch low while asleep (10-20 ns, REFCLK high: no gated edge); wake 1 ns before
* the REFCLK edge at 38.263 ns (shortest window, FC falls near 382 ns); sleep entry from the
* running oscillator at 520 ns (FC low); wake at 599.7 ns and sleep again 20 ns later (inside
* the window); wake at 662.2 ns and sleep again 300 ns later (inside the window, which would
* close near 1007 ns); wake at 1007.2 ns (FC falls near 1352 ns) and a 10 ns glitch high while
* running with FC low (1450.1-1460.1 ns, shorter than a REFCLK cycle): EN falls and FC rises at
* once, and the sequencer opens a new window when PD falls again.
vpd pds 0 pwl(0 {vdd} 10.0n {vdd} 10.1n 0 20.0n 0 20.1n {vdd} 37.15n {vdd} 37.25n 0
+ 520.05n 0 520.15n {vdd} 599.65n {vdd} 599.75n 0 619.65n 0 619.75n {vdd}
+ 662.15n {vdd} 662.25n 0 962.15n 0 962.25n {vdd} 1007.15n {vdd} 1007.25n 0
+ 1450.05n 0 1450.15n {vdd} 1460.05n {vdd} 1460.15n 0)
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
tran 10p 1560n 0 10p
let vddv = mean(v(vdd))
let last = length(time) - 1

* The stress of each part, then of the whole run (R5, S2).
let i_run = floor(mean(time lt 520n)*length(time))
let i_early = floor(mean(time lt 599.7n)*length(time))
let i_late = floor(mean(time lt 662.2n)*length(time))
let i_wake = floor(mean(time lt 1007.2n)*length(time))
let i_glitch = floor(mean(time lt 1440n)*length(time))
let e_run = i_early - 1
let e_early = i_late - 1
let e_late = i_wake - 1

set stress_i0 = "$&i_run"
set stress_i1 = "$&e_run"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let entry_run_stress_v = stress_v
let entry_run_stress_t_ns = 1e9*stress_t
echo "entry_run_stress_v = $&entry_run_stress_v"
echo "entry_run_stress_t_ns = $&entry_run_stress_t_ns"
echo "entry_run stress set by $stress_at"

set stress_i0 = "$&i_early"
set stress_i1 = "$&e_early"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let entry_early_stress_v = stress_v
let entry_early_stress_t_ns = 1e9*stress_t
echo "entry_early_stress_v = $&entry_early_stress_v"
echo "entry_early_stress_t_ns = $&entry_early_stress_t_ns"
echo "entry_early stress set by $stress_at"

set stress_i0 = "$&i_late"
set stress_i1 = "$&e_late"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let entry_late_stress_v = stress_v
let entry_late_stress_t_ns = 1e9*stress_t
echo "entry_late_stress_v = $&entry_late_stress_v"
echo "entry_late_stress_t_ns = $&entry_late_stress_t_ns"
echo "entry_late stress set by $stress_at"

set stress_i0 = "$&i_glitch"
set stress_i1 = "$&last"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let glitch_awake_stress_v = stress_v
let glitch_awake_stress_t_ns = 1e9*stress_t
echo "glitch_awake_stress_v = $&glitch_awake_stress_v"
echo "glitch_awake_stress_t_ns = $&glitch_awake_stress_t_ns"
echo "glitch_awake stress set by $stress_at"

set stress_i0 = 0
set stress_i1 = "$&last"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let stress_t_ns = 1e9*stress_t
echo "stress_v = $&stress_v"
echo "stress_t_ns = $&stress_t_ns"
echo "stress set by $stress_at"

* The sequence did what it is meant to: FC low and the tank swinging before the entry from
* running; FC high through both entries inside the window; FC low and the tank swinging before
* the awake glitch, FC high from it on (a new window), and the tank swinging at the run's end.
let fc_half = 0.5*vddv
let s_fc_run = 0
let s_amp = 0
let s_fc_early = 0
let s_fc_late = 0
let s_tfc = 0
meas tran s_fc_run find v(xdut.fc) at=518n
meas tran s_amp pp v(vd) from=500n to=518n
meas tran s_fc_early min v(xdut.fc) from=600n to=640n
meas tran s_fc_late min v(xdut.fc) from=663n to=980n
meas tran s_tfc when v(xdut.fc)=$&fc_half fall=1 from=40n
let s_fc_g0 = 0
let s_fc_g1 = 0
let s_amp_g0 = 0
let s_amp_g1 = 0
meas tran s_fc_g0 find v(xdut.fc) at=1448n
meas tran s_fc_g1 min v(xdut.fc) from=1452n to=1560n
meas tran s_amp_g0 pp v(vd) from=1430n to=1448n
meas tran s_amp_g1 pp v(vd) from=1540n to=1560n
let fc_low_before_glitch = s_fc_g0 lt 0.1*vddv
let fc_high_after_glitch = s_fc_g1 gt 0.9*vddv
let amp_before_glitch_mv = 1000*s_amp_g0/2
let amp_after_glitch_mv = 1000*s_amp_g1/2
echo "fc_low_before_glitch = $&fc_low_before_glitch"
echo "fc_high_after_glitch = $&fc_high_after_glitch"
echo "amp_before_glitch_mv = $&amp_before_glitch_mv"
echo "amp_after_glitch_mv = $&amp_after_glitch_mv"
let fc_low_at_entry = s_fc_run lt 0.1*vddv
let fc_high_inside = (s_fc_early gt 0.9*vddv) * (s_fc_late gt 0.9*vddv)
let amp_at_entry_mv = 1000*s_amp/2
let fc_window_ns = 1e9*(s_tfc - 37.2n)
let fc_mid = (v(xdut.fc) gt 0.1*vddv) * (v(xdut.fc) lt 0.9*vddv)
let fc_mid_int = integ(fc_mid)
let fc_mid_ns = 1e9*fc_mid_int[length(fc_mid_int)-1]
echo "fc_low_at_entry = $&fc_low_at_entry"
echo "fc_high_inside = $&fc_high_inside"
echo "amp_at_entry_mv = $&amp_at_entry_mv"
echo "fc_window_ns = $&fc_window_ns"
echo "fc_mid_ns = $&fc_mid_ns"
.endc
.end
