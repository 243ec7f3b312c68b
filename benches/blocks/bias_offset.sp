* bias_offset: the VBN fast-charge buffer's input offset and its mirror's drain voltages
* The bias held in the fast-charge window (EN high, FC high), operating point only. The buffer
* copies the contract diode's node (IBIAS, M0's gate and drain) onto VBN; its offset is
* VBN - IBIAS (RFBN carries no current then). The mirror loads' source-drain voltages are
* printed for both sides (MOA, the diode side, to SA; MOB, the output side, to SB; S10 wants them
* equal) and their difference, and the cascodes' (MQA: SA to DA; MQB: SB to VBO).
* Run with --samples N for the mismatch spread (each sample one seed), or --samples 0.
VDD vdd 0 {vdd}
VSS vss 0 0
VBS vbs 0 1.8
IB vbs ibias 50u
VEN en 0 {vdd}
VENB enb 0 0
VFC fc 0 {vdd}
VFCB fcb 0 0
xdut ibias en enb fc fcb vbn vdc vvb vbb vdd vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
CBN vbn 0 10p
.control
set pl0 = $curplot
op
strcmp opsame $curplot $pl0
if $opsame = 0
  echo op_converged = 0
else
  echo op_converged = 1
end
let buf_offset_mv = (v(vbn) - v(ibias)) * 1e3
let vsd_diode_v = v(xdut.voa) - v(xdut.sa)
let vsd_out_v = v(xdut.voa) - v(xdut.sb)
let vsd_casc_diode_v = v(xdut.sa) - v(xdut.da)
let vsd_casc_out_v = v(xdut.sb) - v(xdut.vbo)
let vsd_diff_mv = (vsd_out_v - vsd_diode_v) * 1e3
let vbn_v = v(vbn)
let tl_v = v(xdut.tl)
let vds_tail_v = v(xdut.tl)
echo buf_offset_mv = $&buf_offset_mv
echo vbn_v = $&vbn_v
echo vsd_diode_v = $&vsd_diode_v
echo vsd_out_v = $&vsd_out_v
echo vsd_diff_mv = $&vsd_diff_mv
echo vsd_casc_diode_v = $&vsd_casc_diode_v
echo vsd_casc_out_v = $&vsd_casc_out_v
echo vds_tail_v = $&vds_tail_v
.endc
.end
