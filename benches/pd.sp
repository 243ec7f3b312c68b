* fratail power-down bench: sleep current after PD rises from a running oscillator
*
* Sign-off parameters: {vdd}, {code}. VTUNE 0.75 V. Prints idd_ua (supply current from VDD,
* the bench's IBIAS current excluded: it comes from its own supply), the current 100 ns after
* PD rises (R7: the core must be off by then) and the IBIAS pin voltage in sleep (R10).
* The macro (spice/fratail.spice, sequencer RTL through d_cosim) starts with PD low: its
* sequencer wakes it at power-on; FC falls at about 0.3 us and the oscillator settles. PD rises
* at 600 ns, from the running oscillator with FC low (second review, case 4): the run fails
* unless FC is low just before PD rises and high just after, and unless the tank swings at
* least 200 mV peak to peak before PD rises. I(VDD) is averaged over the last 200 ns; the bench
* prints the previous 200 ns window too: a current that still falls makes the figure an upper
* bound, one that rises by more than 10% fails the run. The RTL view of the sequencer draws
* no current, so the figure leaves the sequencer out until its gate-level view runs here
* (signoff/pending says so, R11).
* Maximum step 10 ps: this bench needs the oscillator running, not its frequency.
* Start-up: the tank's thermal noise as a seeded gaussian current (see benches/wake_ref.sp).

.param code=0 vtune=0.75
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
vpd pd 0 pwl(0 0 600.05n 0 600.15n {vdd})
vclk refclk 0 pulse(0 {vdd} 7.013n 0.1n 0.1n 15.525n 31.25n)
cop outp 0 50f
con outn 0 50f
inoise xdut.tp xdut.tn dc 0 trrandom(2 100p 0 0.58u 0)

.control
tran 10p 1400n 0 10p
let fc_before = 0
let fc_after = 0
let amp_run = 0
let i_100 = 0
let i_w1 = 0
let i_w2 = 0
let v_ib = 0
meas tran fc_before find v(xdut.fc) at=598n
meas tran fc_after find v(xdut.fc) at=602n
meas tran amp_run pp v(xdut.tp) from=580n to=600n
meas tran i_100 avg i(vdd) from=695n to=705n
meas tran i_w1 avg i(vdd) from=1000n to=1200n
meas tran i_w2 avg i(vdd) from=1200n to=1400n
meas tran v_ib avg v(ibias) from=1200n to=1400n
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
if fc_before gt 0.1*vddv or fc_after lt 0.9*vddv
  echo "pd run failed: FC was not low before PD rose and high after it"
else if idd_ua gt 1.1*idd_prev_ua
  echo "pd run failed: the sleep current still rises (last two windows $&idd_prev_ua, $&idd_ua uA)"
else if swing_before_pd_mv lt 200
  echo "pd run failed: the oscillator was not running when PD rose"
else
  echo "idd_ua = $&idd_ua"
end
.endc
.end
