* stability: phase margin of every feedback amplifier of the macro (today the bias's VBN buffer)
*
* The whole macro below the sequencer (fratail_vco: core, bias, buffer, inductor) held in the
* fast-charge window (EN high, FC high), bank code 8, VTUNE 0.75 V, so that the VBN buffer sees
* its real load: the output TG, VBN's filter (RFBN, the 20 pF MCBN), the core's Mb gates, and
* the slow second path VBN - RFBN - M0 - input TG - MBA.
* Loop break (Tian's double injection, no approximation for the impedances either side): the
* bias's RFB, a metal square from the amplifier's drains (VBO) to everything they drive (VBF:
* MBB's gate, the output TG, MPK), is opened by `alter` (1e15 ohm) and replaced by a 0 V source
* VINJ (VBF - VBO = injected voltage) and a current source IINJ into VBO. Run 1 injects the
* voltage (Tv = -V(VBO)/V(VBF)), run 2 the current (Ti = -I(driver)/I(load)); the return ratio is
* T = (Tv*Ti - 1)/(Tv + Ti + 2). Both the feedback through MBB and the one through RFBN and M0
* pass through this wire, so both are broken there.
* Figures: pm_deg, the least phase margin at any 0 dB crossing of T, over two loads: the macro as
* it is, and with 10 pF more on VBN (the bias benches' bound on the Mb gates); ugf_mhz at the
* macro's own load (the datasheet's). With FC low the buffer's tail is off (GA to VSS), so there
* is no loop: the deck checks that state on a second fratail_bias (xbl, EN high, FC low, 10 pF on
* VBN), broken and injected in the same way, and prints its largest |T| (fclow_t_max_db, which
* must stay far below 0 dB); pm_deg is set to -1 if T crosses 0 dB there. (The whole macro's
* operating point with FC low at -40 C meets an out-of-range varactor evaluation in the core,
* which voids the run; the buffer's loop lies inside the bias alone.)
VDD vdd 0 {vdd}
VBS vbs 0 1.8
IB vbs ibias 50u
VEN en 0 {vdd}
VENB enb 0 0
VFC fc 0 {vdd}
VFCB fcb 0 0
VB3 b3 0 {vdd}
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VTUN vtune 0 0.75
.include $ROOT/spice/fratail.spice
xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco
COP outp 0 50f
CON outn 0 50f
CX xdut.vbn 0 1e-18
* a starting point for the core's operating point at its own levels (tank at VDD, varactor and
* fast-charge nodes near VVB, code 8's on bank channels near 0.31 V, the off ones near VDD/2), as
* the tune and wake benches start: from all-zero the varactor model's first iterations went out
* of range ("out of range for cosh"), which voids a run
.nodeset v(tp)={vdd} v(tn)={vdd} v(xdut.xcore.v1)=1.0 v(xdut.xcore.v2)=1.0 v(xdut.xcore.nf1)=1.0 v(xdut.xcore.nf2)=1.0
.nodeset v(xdut.xcore.na3)=0.31 v(xdut.xcore.nb3)=0.31 v(xdut.xcore.nm3)=0.31
.nodeset v(xdut.xcore.na2)={vdd/2} v(xdut.xcore.nb2)={vdd/2} v(xdut.xcore.nm2)={vdd/2}
.nodeset v(xdut.xcore.na1)={vdd/2} v(xdut.xcore.nb1)={vdd/2} v(xdut.xcore.nm1)={vdd/2}
.nodeset v(xdut.xcore.na0)={vdd/2} v(xdut.xcore.nb0)={vdd/2} v(xdut.xcore.nm0)={vdd/2}
* And the buffer's nodes near their levels (from ff_hot): the amplifier, its cascodes and the
* mirror at work in xdut's bias (FC high), at rest in xbl (FC low); from ngspice's own start source
* stepping failed at ff_cold and the transient stand-in ran past the bench's time
.nodeset v(ibias)=0.88 v(xdut.vbn)=0.88 v(xdut.vvb)=0.93 v(xdut.vdc)=0.83 v(xdut.vbb)=0.93
.nodeset v(xdut.xbias.pg)=0.96 v(xdut.xbias.ga)=0.88 v(xdut.xbias.tl)=0.38 v(xdut.xbias.pa)=0.57
.nodeset v(xdut.xbias.pb)=0.57 v(xdut.xbias.vcg)=1.14 v(xdut.xbias.vcp)=1.23 v(xdut.xbias.voa)=1.93
.nodeset v(xdut.xbias.voh)=1.96 v(xdut.xbias.sa)=1.61 v(xdut.xbias.sb)=1.59 v(xdut.xbias.da)=1.41
.nodeset v(xdut.xbias.vbo)=0.88 v(xdut.xbias.nvb)=0.93 v(xdut.xbias.ndc)=0.83 v(xdut.xbuf.csb)=0.98
.nodeset v(ibl)=0.88 v(vbnl)=0.88 v(vvbl)=0.93 v(vdcl)=0.83 v(vbbl)=0.93 v(xbl.pg)=0.96
.nodeset v(xbl.ga)=0 v(xbl.tl)=0 v(xbl.vcg)=0 v(xbl.vcp)=0.93 v(xbl.voa)=0 v(xbl.voh)=0.48
.nodeset v(xbl.sa)=0.05 v(xbl.sb)=0.28 v(xbl.da)=0 v(xbl.vbo)=0.93 v(xbl.gsp)=1.62
* With these starting levels ngspice's own gmin stepping converges at all five corners on the
* extracted core (plain Newton does not; source stepping fails at ff_cold, and its transient
* stand-in ran past the bench's time there).
VINJ xdut.xbias.vbf xdut.xbias.vbo dc 0 ac 1
IINJ 0 xdut.xbias.vbo dc 0 ac 0
* the FC-low check: a second bias on its own, in the running state
IBL vbs ibl 50u
VFCL fcl 0 0
VFCBL fcbl 0 {vdd}
xbl ibl en enb fcl fcbl vbnl vdcl vvbl vbbl vdd 0 0 0 0 0 bgl3 bgl2 bgl1 bgl0 fratail_bias
CBNL vbnl 0 10p
VINL xbl.vbf xbl.vbo dc 0 ac 0
IINL 0 xbl.vbo dc 0 ac 0
.control
alter @r.xdut.xbias.rfb[resistance] = 1e15
alter @r.xbl.rfb[resistance] = 1e15
set vx = xdut.xbias.vbo
set vy = xdut.xbias.vbf
let pm_deg = 1000
let ugf_mhz = -1
let fclow_t_max_db = -1000
let ncase = 0
while ncase < 3
  if ncase = 1
    alter @cx[capacitance] = 10e-12
  end
  if ncase = 2
    alter @cx[capacitance] = 1e-18
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 0
    set vx = xbl.vbo
    set vy = xbl.vbf
  end
  op
  if ncase < 2
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
  else
    alter @vinl[acmag] = 1
    alter @iinl[acmag] = 0
  end
  ac dec 40 1k 10g
  let v1x = v($vx)
  let v1y = v($vy)
  set p1 = $curplot
  if ncase < 2
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
  else
    alter @vinl[acmag] = 0
    alter @iinl[acmag] = 1
  end
  ac dec 40 1k 10g
  if ncase < 2
    let jj = -i(vinj)
  else
    let jj = -i(vinl)
  end
  let tv = -{$p1}.v1x / {$p1}.v1y
  let ti = (1 - jj) / jj
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let fr = real(frequency)
  let n = length(tdb)
  let k = 1
  let pmc = 1000
  let fu = -1
  while k < n
    let a = tdb[k - 1]
    let b = tdb[k]
    if a * b le 0
      let w = a / (a - b)
      let ph = tph[k - 1] + w * (tph[k] - tph[k - 1])
      let pmx = 180 + ph
      if pmx < pmc
        let pmc = pmx
        let fu = fr[k - 1] * exp(w * ln(fr[k] / fr[k - 1]))
      end
    end
    let k = k + 1
  end
  if ncase < 2
    let t0 = tdb[0]
    echo case $&ncase: low-frequency T $&t0 dB, least margin $&pmc deg at $&fu Hz
    if pmc < pm_deg
      let pm_deg = pmc
    end
    if ncase = 0
      let ugf_mhz = fu / 1e6
    end
  else
    let fclow_t_max_db = vecmax(tdb)
    if pmc < 1000
      echo FC low: T crosses 0 dB
      let pm_deg = -1
    end
  end
  let ncase = ncase + 1
end
echo pm_deg = $&pm_deg
echo ugf_mhz = $&ugf_mhz
echo fclow_t_max_db = $&fclow_t_max_db
.endc
.end
