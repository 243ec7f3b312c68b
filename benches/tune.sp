* ---- fratail tune bench: the bank code that covers 2400 to 2480 MHz over VTUNE 0.3 to 1.2 V ----
* Method in doc/benches.md. Prints margin_mhz (least margin beyond the band at the chosen code),
* code, f_lo_mhz, f_hi_mhz, buf_mvpp (least buffer swing at the chosen code's two ends).

.param code=8 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}
.param g1ic=1 g2ic=1 v1ic=0.75 v2ic=0.75

.include $ROOT/spice/fratail.spice

xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
* Pins as the plan's section 2 drives them (S6): CMOS inputs through 1 kohm, VTUNE through the
* loop filter's last section (10 kohm, 5 pF at the pin); the sequencer's four controls held
* awake, each through 1 kohm as the sequencer's view drives them.
vb3 b3s 0 {b3v}
vb2 b2s 0 {b2v}
vb1 b1s 0 {b1v}
vb0 b0s 0 {b0v}
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
vtun vtunes 0 {vtune}
rtun vtunes vtune 10k
ctun vtune 0 5p
ven ens 0 {vdd}
venb enbs 0 0
vfc fcs 0 0
vfcb fcbs 0 {vdd}
ren ens en 1k
renb enbs enb 1k
rfc fcs fc 1k
rfcb fcbs fcb 1k
cop outp 0 50f
con outn 0 50f
* start-up noise: the tank's 4kT/R (250 ohm differential) as a seeded staircase of 1 ns steps,
* 1.42 uA rms, the same density as 4kT/R at 2.45 GHz (doc/benches.md)
inoise tp tn dc 0 trrandom(2 1n 0 1.42u 0)
bvd vd 0 v=v(tp)-v(tn)
bvo vo 0 v=v(outp)-v(outn)
.ic v(xdut.xcore.g1)={g1ic} v(xdut.xcore.g2)={g2ic} v(xdut.xcore.v1)={v1ic} v(xdut.xcore.v2)={v2ic}

* Newton starts at the awake levels (tank at VDD, varactor nodes near VVB, on bank channels near
* 0.31 V, off ones near VDD/2): from ngspice's own start the operating point failed at ff_cold
* with bank bits on (issue 6, item 6).
.nodeset v(tp)={vdd} v(tn)={vdd} v(xdut.xcore.v1)=1 v(xdut.xcore.v2)=1
.nodeset v(xdut.xcore.na0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.nb0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.nm0)={0.31*b0v/vdd+0.5*(vdd-b0v)} v(xdut.xcore.na1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.nb1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.nm1)={0.31*b1v/vdd+0.5*(vdd-b1v)} v(xdut.xcore.na2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.nb2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.nm2)={0.31*b2v/vdd+0.5*(vdd-b2v)} v(xdut.xcore.na3)={0.31*b3v/vdd+0.5*(vdd-b3v)} v(xdut.xcore.nb3)={0.31*b3v/vdd+0.5*(vdd-b3v)} v(xdut.xcore.nm3)={0.31*b3v/vdd+0.5*(vdd-b3v)}
* KLU, the faster of ngspice's two sparse solvers: the same figures for a transient (it is not
* used where a deck runs .noise, which it breaks)
.option klu
.control
* The search: code 8, then the code that a step of about 20 MHz a code predicts (at least its
* neighbour towards 2440 MHz), then the code that the two centres' slope predicts, then neighbours of the best code so far until both of its neighbours are
* measured and no better (or are off the bank's ends). At most 8 codes; a search that ends
* there without that proof prints no margin, and the run fails.
let marg = vector(16)*0 - 1e9
let done = vector(16)*0
let flo = vector(16)*0
let fhi = vector(16)*0
let bufv = vector(16)*0
let cen = vector(16)*0
let code_now = 8
let tried = 0
let found = 0
let c_first = 8
let c_second = -1
set vt_list = ( 0.3 1.2 )

while tried lt 8
  let which = 0
  foreach vt $vt_list
    alterparam code = $&code_now
    alterparam vtune = $vt
    alterparam g1ic = 1
    alterparam g2ic = 1
    alterparam v1ic = 0.75
    alterparam v2ic = 0.75
    reset
    op
    set op_g1 = "$&v(xdut.xcore.g1)"
    set op_g2 = "$&v(xdut.xcore.g2)"
    set op_v1 = "$&v(xdut.xcore.v1)"
    set op_v2 = "$&v(xdut.xcore.v2)"
    destroy all
    alterparam g1ic = $op_g1
    alterparam g2ic = $op_g2
    alterparam v1ic = $op_v1
    alterparam v2ic = $op_v2
    reset
    * pass 1 finds averages only: 10 ps (its frequency is not read; 4 ps gave the same points
    * within 0.03 MHz, doc/benches.md)
    tran 10p 50n 0 10p
    let a_g1 = 0
    let a_g2 = 0
    let a_v1 = 0
    let a_v2 = 0
    meas tran a_g1 avg v(xdut.xcore.g1) from=35n to=50n
    meas tran a_g2 avg v(xdut.xcore.g2) from=35n to=50n
    meas tran a_v1 avg v(xdut.xcore.v1) from=35n to=50n
    meas tran a_v2 avg v(xdut.xcore.v2) from=35n to=50n
    * G1 G2 have a DC path (Rdc, the peak clamps) and start at their running average; V1 V2
    * have none and start mirrored about their DC level (charge conservation).
    let i_g1 = a_g1
    let i_g2 = a_g2
    let i_v1 = 2*$op_v1 - a_v1
    let i_v2 = 2*$op_v2 - a_v2
    set i_g1 = "$&i_g1"
    set i_g2 = "$&i_g2"
    set i_v1 = "$&i_v1"
    set i_v2 = "$&i_v2"
    destroy all
    alterparam g1ic = $i_g1
    alterparam g2ic = $i_g2
    alterparam v1ic = $i_v1
    alterparam v2ic = $i_v2
    reset
    * pass 2 measures: 5 ps, the frequency corrected for the trapezoidal rule's (wh)^2/12 (1.2 MHz
    * at 2.44 GHz); against 2 ps uncorrected every point read 0.13-0.22 MHz higher, that run's own
    * uncorrected 0.19 MHz (doc/benches.md, time steps)
    tran 5p 60n 0 5p
    let t0 = 0
    let t1 = 0
    let omax = 0
    let omin = 0
    meas tran t0 when v(vd)=0 rise=1 from=45n
    meas tran t1 when v(vd)=0 rise=21 from=45n
    meas tran omax max v(vo) from=50n to=60n
    meas tran omin min v(vo) from=50n to=60n
    let f_raw = 20/(t1 - t0)
    let wh = 2*pi*f_raw*5p
    let f_pt = f_raw*(1 + wh*wh/12)/1e6
    let buf_pt = 1000*(omax - omin)
    echo "tune point: code $&code_now vtune $vt f $&f_pt MHz, buffer $&buf_pt mVpp"
    set f_pt = "$&f_pt"
    set buf_pt = "$&buf_pt"
    destroy all
    if which eq 0
      let fa = $f_pt
      let bufa = $buf_pt
    else
      let fb = $f_pt
      let bufb = $buf_pt
    end
    let which = which + 1
  end
  let f_lo = fa
  let f_hi = fb
  if fb lt fa
    let f_lo = fb
    let f_hi = fa
  end
  let m = 2400 - f_lo
  if f_hi - 2480 lt m
    let m = f_hi - 2480
  end
  let bufm = bufa
  if bufb lt bufa
    let bufm = bufb
  end
  echo "tune code $&code_now: f_lo $&f_lo f_hi $&f_hi margin $&m"
  let tried = tried + 1
  let marg[code_now] = m
  let done[code_now] = 1
  let flo[code_now] = f_lo
  let fhi[code_now] = f_hi
  let bufv[code_now] = bufm
  let cen[code_now] = (f_lo + f_hi)/2
  * the next code
  let next = -1
  if tried eq 1
    * more bank capacitance (a higher code) lowers the frequency, by about 20 MHz a code
    let next = floor(c_first + (cen[c_first] - 2440)/20 + 0.5)
    if next eq c_first
      let next = c_first - 1
      if cen[c_first] gt 2440
        let next = c_first + 1
      end
    end
    if next lt 0
      let next = 0
    end
    if next gt 15
      let next = 15
    end
    let c_second = next
  end
  if tried eq 2
    let slope = cen[c_second] - cen[c_first]
    if slope lt 0
      let next = floor(c_second + (2440 - cen[c_second])/slope + 0.5)
      if next lt 0
        let next = 0
      end
      if next gt 15
        let next = 15
      end
      if done[next] eq 1
        let next = -1
      end
    end
  end
  if next lt 0
    * neighbours of the best code so far
    let bc = 0
    let k = 0
    while k lt 16
      if marg[k] gt marg[bc]
        let bc = k
      end
      let k = k + 1
    end
    if bc gt 0
      if done[bc - 1] eq 0
        let next = bc - 1
      end
    end
    if next lt 0 and bc lt 15
      if done[bc + 1] eq 0
        let next = bc + 1
      end
    end
    if next lt 0
      let found = 1
      let best_code = bc
      break
    end
  end
  let code_now = next
end

if found eq 1
  let best_margin = marg[best_code]
  let best_lo = flo[best_code]
  let best_hi = fhi[best_code]
  let best_buf = bufv[best_code]
end
if found eq 0
  echo "tune failed: the search ended after $&tried codes without a best code between two worse ones"
else
  echo "code = $&best_code"
  echo "f_lo_mhz = $&best_lo"
  echo "f_hi_mhz = $&best_hi"
  echo "margin_mhz = $&best_margin"
  echo "buf_mvpp = $&best_buf"
end
.endc
.end
