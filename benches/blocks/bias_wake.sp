* bias_wake: fratail_bias woken as the sequencer does it, residuals at fast-charge release
* Sleep (EN low, FC high) from t = 0; EN rises at 50 ns (FC stays high); FC falls at 394 ns, the
* shortest window (344 ns after PD falls: the 12th gated REFCLK edge);
* run to 60 us. Residual = output just after FC falls (charge injection included) less its
* settled running value at 60 us (VBN's filter is 250 k with 20 pF + 10 pF: 7.5 us, 8 time constants).
* Limits (R8): VBN, VDC within 0.5 %, VVB within 2 mV.
* Loads: VBN 10 pF (Mb gates); VDC 2 pF plus 2 pF of Mc gates through a closed bypass (2 k);
* VVB 10 pF of varactor nodes through a closed bypass (1 k); VBB 1 pF (buffer tail gate).
VDD vdd 0 {vdd}
VSS vss 0 0
VBS vbs 0 1.8
IB vbs ibias 50u
VEN en 0 pwl(0 0 50n 0 50.1n {vdd})
VENB enb 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
VFC fc 0 pwl(0 {vdd} 394n {vdd} 394.1n 0)
VFCB fcb 0 pwl(0 0 394n 0 394.1n {vdd})
xdut ibias en enb fc fcb vbn vdc vvb vbb vdd vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
CBN vbn 0 10p
CDC1 vdc 0 2p
RDCB vdc g1 2k
CDC2 g1 0 2p
RVBB vvb v1 1k
CVB v1 0 10p
CBB vbb 0 1p
.control
tran 0.1n 60u 0 1n
let ivdd = -i(VDD)
meas tran m_bn_pre find v(vbn) at=393.9n
meas tran m_bn_rel find v(vbn) at=396n
meas tran m_bn_fin find v(vbn) at=60u
meas tran m_dc_rel find v(vdc) at=396n
meas tran m_dc_fin find v(vdc) at=60u
meas tran m_g1_rel find v(g1) at=396n
meas tran m_g1_fin find v(g1) at=60u
meas tran m_vb_pre find v(vvb) at=393.9n
meas tran m_vb_rel find v(vvb) at=396n
meas tran m_vb_fin find v(vvb) at=60u
meas tran m_v1_rel find v(v1) at=396n
meas tran m_v1_fin find v(v1) at=60u
meas tran m_bb_fin find v(vbb) at=60u
meas tran m_ib_fin find v(ibias) at=60u
meas tran m_ifc avg ivdd from=300n to=393n
let bbx = 0.99 * m_bb_fin
meas tran m_t_bb when v(vbb)=bbx rise=1
let bnx = 0.995 * m_bn_fin
meas tran m_t_bn when v(vbn)=bnx rise=1
let vbn_res_mv = (m_bn_rel - m_bn_fin) * 1e3
let vbn_res_pct = 100 * (m_bn_rel - m_bn_fin) / m_bn_fin
let vdc_res_mv = (m_dc_rel - m_dc_fin) * 1e3
let vdc_res_pct = 100 * (m_dc_rel - m_dc_fin) / m_dc_fin
let g1_res_pct = 100 * (m_g1_rel - m_g1_fin) / m_g1_fin
let vvb_res_mv = (m_vb_rel - m_vb_fin) * 1e3
let v1_res_mv = (m_v1_rel - m_v1_fin) * 1e3
let vvb_inj_mv = (m_vb_rel - m_vb_pre) * 1e3
let vbn_inj_mv = (m_bn_rel - m_bn_pre) * 1e3
let vbn_leak_mv = (m_bn_fin - m_ib_fin) * 1e3
let vbb_settle_ns = (m_t_bb - 50n) * 1e9
let vbn_settle_ns = (m_t_bn - 50n) * 1e9
let idd_fc_ma = m_ifc * 1e3
echo vbn_res_mv = $&vbn_res_mv
echo vbn_res_pct = $&vbn_res_pct
echo vdc_res_mv = $&vdc_res_mv
echo vdc_res_pct = $&vdc_res_pct
echo mc_gate_res_pct = $&g1_res_pct
echo vvb_res_mv = $&vvb_res_mv
echo varactor_node_res_mv = $&v1_res_mv
echo vbn_inj_mv = $&vbn_inj_mv
echo vbn_leak_mv = $&vbn_leak_mv
echo vvb_inj_mv = $&vvb_inj_mv
echo vbb_settle_ns = $&vbb_settle_ns
echo vbn_settle_ns = $&vbn_settle_ns
echo idd_fc_ma = $&idd_fc_ma
.endc
.end
