* buf_swing: fratail_buf driven as the tank drives it; swing, current, input capacitance, stress
* TP/TN: 2.44 GHz differential sine around VDD, {amp} peak per side (0.25 V, then 0.2 V).
* VBB from fratail_bias (awake, FC low) on a supply of its own, so idd_ma is the buffer alone.
* Load: 50 fF from each output to VSS (the divider input).
* Cin per side = fundamental of the TP current in quadrature with the drive / (amp * w).
.param amp=0.25 f0=2.44g
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VTP tp 0 sin({vdd} {amp} {f0} 0 0 0)
VTN tn 0 sin({vdd} {amp} {f0} 0 0 180)
VBS vbs 0 1.8
IB vbs ibias 50u
VEN en 0 {vdd}
VENB enb 0 0
VFC fc 0 0
VFCB fcb 0 {vdd}
xbias ibias en enb fc fcb vbn vdc vvb vbb vddb vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
CBN vbn 0 10p
CDC vdc 0 4p
CVB vvb 0 10p
xdut tp tn vbb outp outn vdd vss fratail_buf
COP outp 0 50f
CON outn 0 50f
.control
let w0 = 2*pi*2.44e9
let tper = 1/2.44e9
let t1 = 2e-9
let t2 = 2e-9 + 8*tper
foreach a 0.25 0.2
  alterparam amp=$a
  reset
  tran 0.5p 5.4n 0 1p
  let vod = v(outp) - v(outn)
  let iin = -i(VTP)
  let qc = iin * cos(w0 * time)
  let idd = -i(VDD)
  let m1gs = abs(v(tp) - v(xdut.csb))
  let m1gd = abs(v(tp) - v(outn))
  let m1ds = abs(v(outn) - v(xdut.csb))
  let m2gs = abs(v(tn) - v(xdut.csb))
  let m2gd = abs(v(tn) - v(outp))
  let m2ds = abs(v(outp) - v(xdut.csb))
  let mtgd = abs(v(vbb) - v(xdut.csb))
  let mtds = abs(v(xdut.csb))
  meas tran m_vmax max vod from=$&t1 to=$&t2
  meas tran m_vmin min vod from=$&t1 to=$&t2
  meas tran m_idd avg idd from=$&t1 to=$&t2
  meas tran m_qc integ qc from=$&t1 to=$&t2
  meas tran m_cm max v(outp) from=$&t1 to=$&t2
  meas tran m_cn min v(outp) from=$&t1 to=$&t2
  let pp = (m_vmax - m_vmin) * 1e3
  let idd_ma = m_idd * 1e3
  let cin_ff = 1e15 * (2 / (8*tper)) * m_qc / ($a * w0)
  let p_mw = idd_ma * {vdd}
  if $a = 0.25
    echo out_mvpp = $&pp
    echo idd_ma = $&idd_ma
    echo p_buf_mw = $&p_mw
    echo cin_ff = $&cin_ff
    let smax = 0
    foreach d m1gs m1gd m1ds m2gs m2gd m2ds mtgd mtds
      meas tran m_s max $d from=0.5n to=5.4n
      if m_s > smax
        let smax = m_s
        set sdev = $d
      end
    end
    echo stress_v = $&smax
    echo stress_set_by $sdev
  else
    echo out_mvpp_a200 = $&pp
    echo cin_ff_a200 = $&cin_ff
  end
end
.endc
.end
