* core_tune: fratail_core frequency at VTUNE 0.3 and 1.2 V for bank codes 0, 7, 8 and 15, and Kv at
* code 8 around VTUNE 0.75 V (from 0.70 and 0.80 V).
* Prints f_cN_v03_mhz, f_cN_v12_mhz and amp_cN_v03_mv, amp_cN_v12_mv for each code N, width_cN_mhz
* (f at 1.2 V less f at 0.3 V), lsb_v03_mhz (code 0 to 15 span at 0.3 V over 15), kv_c8_mhz_v.
* Each point is one transient started awake from the operating point by a kT/C-sized kick, settled
* by 80 ns and measured over 80 to 100 ns at a 2 ps maximum step.
.include $ROOT/spice/fratail_ind.spice

.param vdcv=0.93 vvbv=1.0
* The point's code bits and VTUNE, set by alterparam in the loop below.
.param k3=0 k2=0 k1=0 k0=0 vt=0.75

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
vvt vtune 0 {vt}
ven en 0 {vdd}
venb enb 0 0
vfc fc 0 0
vfcb fcb 0 {vdd}
vb3 b3 0 {k3*vdd}
vb2 b2 0 {k2*vdd}
vb1 b1 0 {k1*vdd}
vb0 b0 0 {k0*vdd}

* Start-up kick of kT/C size: 0.2 uA for 0.3 ns (ramps included) is 0.06 fC, 28 uV across the
* 2.1 pF differential tank. Nothing larger.
ikick tn tp PWL(0 0 1n 0 1.1n 0.2u 1.3n 0.2u 1.4n 0)

.control
save v(tp) v(tn)
set codes = ( 0 0 7 7 8 8 15 15 8 8 )
set vts = ( 0.3 1.2 0.3 1.2 0.3 1.2 0.3 1.2 0.7 0.8 )
set tags = ( c0_v03 c0_v12 c7_v03 c7_v12 c8_v03 c8_v12 c15_v03 c15_v12 c8_v07 c8_v08 )
let i = 1
foreach code $codes
  set vt = $vts[$&i]
  set tag = $tags[$&i]
  let i = i + 1
  let x3 = floor($code/8)
  let x2 = floor($code/4) - 2*floor($code/8)
  let x1 = floor($code/2) - 2*floor($code/4)
  let x0 = $code - 2*floor($code/2)
  alterparam k3 = $&x3
  alterparam k2 = $&x2
  alterparam k1 = $&x1
  alterparam k0 = $&x0
  alterparam vt = $vt
* reset rebuilds the circuit: a second transient after alter kept the varactors' charge state.
  reset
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
  if vmx < 0 or vmn > 0
    echo core_tune: no amplitude at code $code VTUNE $vt
    quit 1
  end
  let fv = 40/(t2-t1)/1e6
  let f_{$tag}_mhz = fv
  let amp_{$tag}_mv = (vmx-vmn)/2*1000
  print f_{$tag}_mhz amp_{$tag}_mv
  set f_{$tag} = "$&fv"
  destroy all
end
* Derived figures, from the values kept as variables.
let width_c0_mhz = $f_c0_v12 - $f_c0_v03
let width_c7_mhz = $f_c7_v12 - $f_c7_v03
let width_c8_mhz = $f_c8_v12 - $f_c8_v03
let width_c15_mhz = $f_c15_v12 - $f_c15_v03
let lsb_v03_mhz = ($f_c0_v03 - $f_c15_v03)/15
let kv_c8_mhz_v = ($f_c8_v08 - $f_c8_v07)/0.1
print width_c0_mhz width_c7_mhz width_c8_mhz width_c15_mhz lsb_v03_mhz kv_c8_mhz_v
.endc
.end
