* ---- fratail power-down bench, the sequencer's part: gate level, asleep, REFCLK running ----
* Run with benches/pd.sp by scripts/pd.tcl; method in doc/benches.md. Prints idd_seq_ua (VDD
* current over two whole REFCLK periods), the outputs at the operating point and seq_sleep_ok.

.include $ROOT/spice/fratail_seq_gl.spice

xseq pd refclk en enb fc fcb ready vdd 0 fratail_seq
vdd vdd 0 {vdd}
* PD and REFCLK as the plan's section 2 drives them and benches/pd.sp runs them: 1 kohm, 100 ps
* edges; PD high from the start.
vpd pds 0 {vdd}
rpd pds pd 1k
vclk refclks 0 pulse(0 {vdd} 7.013n 0.1n 0.1n 15.525n 31.25n)
rclk refclks refclk 1k
* The analog blocks' gate loads (flow/constraint.sdc gives the flow the same) and READY's 10 fF.
cen en 0 50f
cenb enb 0 80f
cfc fc 0 30f
cfcb fcb 0 500f
cready ready 0 10f
.option klu
.control
* at most 1 ns a step: the error control sets short ones at each REFCLK edge (doc/benches.md)
tran 50p 92.75n 0 1n
let en_op = 0
let enb_op = 0
let fc_op = 0
let fcb_op = 0
let ready_op = 0
let i_seq = 0
meas tran en_op find v(en) at=0
meas tran enb_op find v(enb) at=0
meas tran fc_op find v(fc) at=0
meas tran fcb_op find v(fcb) at=0
meas tran ready_op find v(ready) at=0
* two whole periods: two rising and two falling REFCLK edges
meas tran i_seq avg i(vdd) from=30.25n to=92.75n
let vddv = mean(v(vdd))
let lo = 0.1*vddv
let hi = 0.9*vddv
let seq_sleep_ok = (en_op lt lo) * (enb_op gt hi) * (fc_op gt hi) * (fcb_op lt lo) * (ready_op lt lo)
let seq_sleep_ok = seq_sleep_ok * (vecmax(v(en)) lt lo) * (vecmin(v(enb)) gt hi)
let seq_sleep_ok = seq_sleep_ok * (vecmin(v(fc)) gt hi) * (vecmax(v(fcb)) lt lo) * (vecmax(v(ready)) lt lo)
let idd_seq_ua = -1e6*i_seq
echo "seq_sleep_ok = $&seq_sleep_ok"
if seq_sleep_ok eq 0
  echo "pd_seq run failed: the sequencer is not in its sleep state (EN 0, ENB 1, FC 1, FCB 0, READY 0)"
else
  echo "idd_seq_ua = $&idd_seq_ua"
end
.endc
.end
