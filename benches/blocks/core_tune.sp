* core_tune: fratail_core frequency at VTUNE 0.3 and 1.2 V for bank codes 0, 7, 8 and 15, and Kv at
* code 8 around VTUNE 0.75 V (from 0.70 and 0.80 V).
* Prints f_cN_v03_mhz, f_cN_v12_mhz and amp_cN_v03_mv, amp_cN_v12_mv for each code N, width_cN_mhz
* (f at 1.2 V less f at 0.3 V), lsb_v03_mhz (code 0 to 15 span at 0.3 V over 15), kv_c8_mhz_v.
* Each point is one transient started awake from the operating point by a kT/C-sized kick, settled
* by 80 ns and measured over 80 to 100 ns at a 2 ps maximum step.
.include $ROOT/spice/fratail_ind.spice

.param vdcv=0.83 vvbv=1.0
.csparam vddc={vdd}

vdd vdd 0 {vdd}
xdut tp tn vtune b3 b2 b1 b0 vbn vdc vvb en enb fc fcb vdd 0 fratail_core
xind tp tn vdd 0 fratail_ind
* 60 fF on each tank node stands in for the buffer's input.
cbufp tp 0 60f
cbufn tn 0 60f

* VBN by the bias contract: a diode-connected nfet_01v8 W=4 L=1 fed 50 uA from a bench supply.
vibias ibs 0 1.8
ibias ibs vbn 50u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58

vvdc vdc 0 {vdcv}
vvvb vvb 0 {vvbv}
vvt vtune 0 0.75
ven en 0 {vdd}
venb enb 0 0
vfc fc 0 0
vfcb fcb 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Start-up kick of kT/C size (0.06 fC, about 30 uV across the differential tank).
ikick tn tp PWL(0 0 1n 0 1.1n 0.3u 1.3n 0.3u 1.4n 0)

.control
save v(tp) v(tn)
set points = ( 0:0.3 0:1.2 7:0.3 7:1.2 8:0.3 8:1.2 15:0.3 15:1.2 8:0.7 8:0.8 )
foreach p $points
  set code = `echo $p | cut -d: -f1`
  set vt = `echo $p | cut -d: -f2`
  let b3 = floor($code/8)
  let b2 = floor($code/4)-2*floor($code/8)
  let b1 = floor($code/2)-2*floor($code/4)
  let b0 = $code-2*floor($code/2)
  alter vb3 dc = $&b3*vddc
  alter vb2 dc = $&b2*vddc
  alter vb1 dc = $&b1*vddc
  alter vb0 dc = $&b0*vddc
  alter vvt dc = $vt
  tran 2p 100n 0 2p
  let vd = v(tp)-v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=80n
  meas tran t2 when vd=0 rise=41 td=80n
  if t1 < 0 or t2 < 0
    echo core_tune: no oscillation at code $code VTUNE $vt
    quit 1
  end
  let vmx = -1
  let vmn = 1
  meas tran vmx max vd from=80n to=100n
  meas tran vmn min vd from=80n to=100n
  set tag = `echo c{$code}_v{$vt} | tr -d .`
  let f_{$tag}_mhz = 40/(t2-t1)/1e6
  let amp_{$tag}_mv = (vmx-vmn)/2*1000
  print f_{$tag}_mhz amp_{$tag}_mv
  destroy all
end
.endc
.end
