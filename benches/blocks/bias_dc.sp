* bias_dc: fratail_bias alone; output levels running, supply current running and asleep
* Sleep (EN low, FC high) from t = 0 to 2 us, then EN high, FC low from 2.4 us, run to 12 us.
* IBIAS: 50 uA into the pin from a bench supply of its own (VBS), not VDD.
* Loads as in the core: VBN 10 pF (Mb gates), VDC 4 pF (Mc gates through bypass), VVB 10 pF.
VDD vdd 0 {vdd}
VSS vss 0 0
VBS vbs 0 1.8
IB vbs ibias 50u
VEN en 0 pwl(0 0 2u 0 2.0001u {vdd})
VENB enb 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
VFC fc 0 pwl(0 {vdd} 2.4u {vdd} 2.4001u 0)
VFCB fcb 0 pwl(0 0 2.4u 0 2.4001u {vdd})
xdut ibias en enb fc fcb vbn vdc vvb vbb vdd vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
CBN vbn 0 10p
CDC vdc 0 4p
CVB vvb 0 10p
CBB vbb 0 1p
.control
set pl0 = $curplot
op
strcmp opsame $curplot $pl0
if $opsame = 0
  echo op_converged = 0
else
  echo op_converged = 1
end
tran 2n 12u
let ivdd = -i(VDD)
meas tran m_idd_sleep_ua avg ivdd from=1u to=2u
meas tran m_idd_run_ua avg ivdd from=11u to=12u
meas tran m_v_ibias_sleep find v(ibias) at=1.9u
meas tran m_vbn_v find v(vbn) at=12u
meas tran m_vdc_v find v(vdc) at=12u
meas tran m_vvb_v find v(vvb) at=12u
meas tran m_vbb_v find v(vbb) at=12u
meas tran m_vbn_sleep find v(vbn) at=1.9u
meas tran m_vdc_sleep find v(vdc) at=1.9u
meas tran m_vvb_sleep find v(vvb) at=1.9u
meas tran m_vbb_sleep find v(vbb) at=1.9u
let m_idd_sleep_ua = m_idd_sleep_ua * 1e6
let m_idd_run_ua = m_idd_run_ua * 1e6
let p_run_mw = m_idd_run_ua * 1e-3 * {vdd}
echo vbn_v = $&m_vbn_v
echo vdc_v = $&m_vdc_v
echo vvb_v = $&m_vvb_v
echo vbb_v = $&m_vbb_v
echo idd_run_ua = $&m_idd_run_ua
echo p_run_mw = $&p_run_mw
echo idd_sleep_ua = $&m_idd_sleep_ua
echo v_ibias_sleep = $&m_v_ibias_sleep
echo vbn_sleep = $&m_vbn_sleep
echo vdc_sleep = $&m_vdc_sleep
echo vvb_sleep = $&m_vvb_sleep
echo vbb_sleep = $&m_vbb_sleep
.endc
.end
