* bias_noise: fratail_bias running (EN high, FC low); output noise density of VBN, VDC, VVB
* at 1 MHz (and 100 kHz), in V/rtHz, every device's thermal and flicker noise included.
* IBIAS: 50 uA from an ideal (noiseless) bench source, so the figures are the block's own.
* No external loads: the core's Mb gates (about 1.3 pF), Rdc with the Mc gates and Rvb with
* the varactor nodes only filter further, so these densities are upper bounds at the outputs.
* Budget (R4): S_VBN(1 MHz) <= 3e-17 V^2/Hz, 5.5 nV/rtHz, for -122 dBc/Hz at K = 197 MHz/V.
VDD vdd 0 {vdd}
VSS vss 0 0
VBS vbs 0 1.8
IB vbs ibias dc 50u ac 1
VEN en 0 {vdd}
VENB enb 0 0
VFC fc 0 0
VFCB fcb 0 {vdd}
xdut ibias en enb fc fcb vbn vdc vvb vbb vdd vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
.control
set pl0 = $curplot
op
strcmp opsame $curplot $pl0
if $opsame = 0
  echo op_converged = 0
else
  echo op_converged = 1
end
let m_vbn_v = v(vbn)
let m_vdc_v = v(vdc)
let m_vvb_v = v(vvb)
echo vbn_v = $&m_vbn_v
echo vdc_v = $&m_vdc_v
echo vvb_v = $&m_vvb_v
noise v(vbn) IB lin 2 1e5 1e6
setplot noise1
let n_vbn_100k = onoise_spectrum[0] * 1e9
let n_vbn_1m = onoise_spectrum[1] * 1e9
let s_vbn_1m = onoise_spectrum[1]^2
echo vbn_nv_rthz_100k = $&n_vbn_100k
echo vbn_nv_rthz_1m = $&n_vbn_1m
echo vbn_s_1m = $&s_vbn_1m
let fm_vbn_dbc = 10 * log10((197e6)^2 * s_vbn_1m / (2 * (1e6)^2))
echo vbn_fm_dbc_1m = $&fm_vbn_dbc
setplot $pl0
noise v(vdc) IB lin 2 1e5 1e6
setplot noise3
let n_vdc_100k = onoise_spectrum[0] * 1e9
let n_vdc_1m = onoise_spectrum[1] * 1e9
echo vdc_nv_rthz_100k = $&n_vdc_100k
echo vdc_nv_rthz_1m = $&n_vdc_1m
setplot $pl0
noise v(vvb) IB lin 2 1e5 1e6
setplot noise5
let n_vvb_100k = onoise_spectrum[0] * 1e9
let n_vvb_1m = onoise_spectrum[1] * 1e9
echo vvb_nv_rthz_100k = $&n_vvb_100k
echo vvb_nv_rthz_1m = $&n_vvb_1m
.endc
.end
