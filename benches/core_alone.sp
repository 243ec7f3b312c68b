* ---- core_alone: the drawn core on the tank inductor, at its in-band code, VTUNE 0.75 V ----------
* Prints code (the bank code it ran), f_mhz (oscillation frequency) and amp_v (TP-TN peak,
* differential) over 35-50 ns, with the supply current idd_ma and the bias levels vdc_v, vvb_v, vbn_v.
* The code is the one the macro runs at this corner: the one whose frequency at VTUNE 0.75 V lies
* nearest the band's centre, 2440 MHz. Two short runs at codes 0 and 15 give 1/f^2 against the
* code (a straight line: the bank is binary-weighted MIM), and the nearest code is read from it.
* A fixed code would judge the amplitude off the band at the corners (code 8 runs 2254 MHz at
* ss_cold on the extracted core), where the tank's parallel resistance is lower.
* Bias from stand-ins built as fratail_bias builds each output, so that each tracks the corner as
* the real one does (fixed levels would not: at ss_cold a fixed VDC of 0.93 V leaves the thick-oxide
* Mc nearly off). IBIAS 50 uA from its own supply. VBN: the reference diode, nfet_01v8 4/1 at
* 50 uA (bias M0). VDC: the Mc replica, nfet_g5v0d10v5 8.5/0.5 diode, at 36 uA (bias MPDC/MPR =
* 14.4/20 of 50 uA). VVB: the diode nfet_01v8 160/8 in 16 fingers at 600 uA (bias MVB; MPVB/MPR =
* 240/20). Ideal current sources stand in for the bias's pfet mirrors (their ratio only).
* Awake: EN = VDD, ENB = 0, FC = 0, FCB = VDD.
* The extracted core (about 450 devices, 700 capacitors) runs some 500 steps a second with KLU, so
* the tank starts from 0.6 V across it instead of growing from kT/C noise for 100 ns: the amplitude
* settles in a few tank time constants (2Q/w0 = 1.3 ns); the Mc gates' average (Rdc*C = 40 ns) is
* most of the way by 35 ns. The row judges the running amplitude, not the start-up.
.include $ROOT/spice/fratail_ind.spice

vdd vdd 0 {vdd}
xdut tp tn vtune b3 b2 b1 b0 vbn vdc vvb en enb fc fcb vdd 0 fratail_core
xind tp tn vdd 0 fratail_ind
* the buffer's input, 60 fF a side
cbufp tp 0 60f
cbufn tn 0 60f

vibias ibs 0 1.8
ibias ibs vbn 50u
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58
idc ibs vdc 36u
xmdc vdc vdc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=8.5 L=0.5 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
ivb ibs vvb 600u
xmvb vvb vvb 0 0 sky130_fd_pr__nfet_01v8 W=160 L=8 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
vvt vtune 0 0.75
ven en 0 {vdd}
venb enb 0 0
vfc fc 0 0
vfcb fcb 0 {vdd}
* the bank code, B3 = MSB; set by the search below
.param bcode=8
vb3 b3 0 {vdd*(floor(bcode/8)-2*floor(bcode/16))}
vb2 b2 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
vb1 b1 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
vb0 b0 0 {vdd*(bcode-2*floor(bcode/2))}

.ic v(tp)={vdd+0.3} v(tn)={vdd-0.3}
.option klu

* 5 ps steps: the trapezoidal rule reads f low by (wh)^2/12, 1.2 MHz here (amplitude unaffected);
* the same step in the search, so its error moves both ends alike
.tran 5p 50n 0 5p

.control
* -- the code: 14 ns runs at codes 0 and 15, frequency over 15 cycles from 5 ns
foreach c 0 15
  alterparam bcode = $c
  reset
  save v(tp) v(tn)
  tran 5p 14n 0 5p
  let vd = v(tp)-v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=5n
  meas tran t2 when vd=0 rise=16 td=5n
  if t1 < 0 or t2 < 0
    echo core_alone: no oscillation at code $c in the search
    quit 1
  end
  let fs = 15/(t2-t1)
  set f$c = "$&fs"
  destroy all
end
let ia = 1/($f0)^2
let ib = 1/($f15)^2
let ic = 1/(2440e6)^2
let k = floor(15*(ic-ia)/(ib-ia)+0.5)
if k < 0
  let k = 0
end
if k > 15
  let k = 15
end
let f0_mhz = $f0/1e6
let f15_mhz = $f15/1e6
print f0_mhz f15_mhz
* -- the judged run at that code
alterparam bcode = $&k
reset
save v(tp) v(tn) i(vdd) v(vdc) v(vvb) v(vbn)
tran 5p 50n 0 5p
let vd = v(tp)-v(tn)
* each name is set before its measure: a failed meas assigns nothing
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=35n
meas tran t2 when vd=0 rise=31 td=35n
if t1 < 0 or t2 < 0
  echo core_alone: no oscillation between 35 and 50 ns
  quit 1
end
let vmx = -1
let vmn = 1
meas tran vmx max vd from=35n to=50n
meas tran vmn min vd from=35n to=50n
if vmx < 0 or vmn > 0
  echo core_alone: the amplitude measure failed
  quit 1
end
let idd = 1
meas tran idd avg i(vdd) from=35n to=50n
if idd > 0
  echo core_alone: the supply current measure failed
  quit 1
end
let code = $&k
let f_mhz = 30/(t2-t1)/1e6
let amp_v = (vmx-vmn)/2
let idd_ma = -idd*1e3
let vdc_v = v(vdc)[length(v(vdc))-1]
let vvb_v = v(vvb)[length(v(vvb))-1]
let vbn_v = v(vbn)[length(v(vbn))-1]
print code f_mhz amp_v idd_ma vdc_v vvb_v vbn_v
quit 0
.endc
.end
