* ---- fratail power-down bench: sleep current after PD rises from a running oscillator ----
* Run with benches/pd_seq.sp by scripts/pd.tcl; method in doc/benches.md. Prints idd_ua (VDD
* current 600-800 ns after PD rises, IBIAS excluded; the sequencer's RTL view draws none),
* idd_prev_ua (400-600 ns after), idd_100ns_ua, ibias_sleep_v, fc_order_ok.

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
* Power-on asleep (PD high); PD falls at 37.2 ns, FC falls within 344-375 ns of it; PD rises
* at 500 ns from the running oscillator with FC low.
vpd pds 0 pwl(0 {vdd} 37.15n {vdd} 37.25n 0 500.05n 0 500.15n {vdd})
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

* The operating point is the sleep state; Newton is started at its levels (tank at VDD, varactor
* and bank nodes at VSS): from ngspice's own start it fails at ff_cold with a bank bit on, and a
* trial of its gmin stepping overflows cosh() in the kit's varactor model (issue 6, item 6).
.nodeset v(xdut.tp)={vdd} v(xdut.tn)={vdd} v(xdut.xvco.xcore.v1)=0 v(xdut.xvco.xcore.v2)=0
.nodeset v(xdut.xvco.xcore.na0)=0 v(xdut.xvco.xcore.nb0)=0 v(xdut.xvco.xcore.nm0)=0 v(xdut.xvco.xcore.na1)=0 v(xdut.xvco.xcore.nb1)=0 v(xdut.xvco.xcore.nm1)=0 v(xdut.xvco.xcore.na2)=0 v(xdut.xvco.xcore.nb2)=0 v(xdut.xvco.xcore.nm2)=0 v(xdut.xvco.xcore.na3)=0 v(xdut.xvco.xcore.nb3)=0 v(xdut.xvco.xcore.nm3)=0
* KLU, the faster of ngspice's two sparse solvers: the same figures for a transient (it is not
* used where a deck runs .noise, which it breaks)
.option klu
* only what the measures read (a quarter of the memory of saving every node)
.save v(xdut.fc) v(xdut.tp) i(vdd) v(ibias) v(vdd)
.control
* at most 50 ps a step: the error control sets shorter ones while the tank swings, and asleep the
* current is the same as at 20 ps (doc/benches.md, time steps)
tran 20p 1300n 0 50p
let fc_before = 0
let fc_after = 0
let amp_run = 0
let i_100 = 0
let i_w1 = 0
let i_w2 = 0
let v_ib = 0
meas tran fc_before find v(xdut.fc) at=498n
meas tran fc_after find v(xdut.fc) at=502n
meas tran amp_run pp v(xdut.tp) from=480n to=500n
meas tran i_100 avg i(vdd) from=595n to=605n
meas tran i_w1 avg i(vdd) from=900n to=1100n
meas tran i_w2 avg i(vdd) from=1100n to=1300n
meas tran v_ib avg v(ibias) from=1100n to=1300n
let idd_100ns_ua = -1e6*i_100
let idd_prev_ua = -1e6*i_w1
let idd_ua = -1e6*i_w2
let swing_before_pd_mv = 1000*amp_run
echo "swing_before_pd_mv = $&swing_before_pd_mv"
echo "fc_before_pd_v = $&fc_before"
echo "fc_after_pd_v = $&fc_after"
echo "idd_100ns_ua = $&idd_100ns_ua"
echo "idd_prev_ua = $&idd_prev_ua"
echo "ibias_sleep_v = $&v_ib"
let vddv = mean(v(vdd))
let fc_order_ok = (fc_before lt 0.1*vddv) * (fc_after gt 0.9*vddv)
echo "fc_order_ok = $&fc_order_ok"
* nested: ngspice's control language has no else-if (an "else if" chain falls to its last else)
if fc_before gt 0.1*vddv or fc_after lt 0.9*vddv
  echo "pd run failed: FC was not low before PD rose and high after it"
else
  if idd_ua gt 1.1*idd_prev_ua
    echo "pd run failed: the sleep current still rises (last two windows $&idd_prev_ua, $&idd_ua uA)"
  else
    if swing_before_pd_mv lt 200
      echo "pd run failed: the oscillator was not running when PD rose"
    else
      echo "idd_ua = $&idd_ua"
    end
  end
end
.endc
.end
