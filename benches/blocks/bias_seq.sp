* bias_seq: fratail_bias through the sequences of the plan's section 5; device stress and rails
* The controls come from the sequencer's drivers (100 ps edges through 1 kohm). Power-on: VDD,
* IBIAS and the sleep levels (EN 0, ENB 1, FC 1, FCB 0) ramp up together over 200 ns. Then, in ns:
*   600 wake (EN, ENB); 944 FC falls (shortest window, 344 ns)
*  1600 sleep entry from running: EN falls as FC rises
*  2000 wake; 2020 sleep inside the FC window (FC stays high); 2220 wake; 2564 FC falls
*  3200 sleep entry from running
*  3600 wake; 3900 sleep inside the FC window; 3920 wake; 4264 FC falls
*  4800 sleep entry from running; asleep to 5200
* Prints stress_v: the largest |vgs|, |vgd|, |vds| of any 1.8 V device over the whole run (the
* thick-oxide g5v0d10v5 devices are 5 V devices and left out), with the device, pair and
* time; rail_over_mv and rail_under_mv: how far any node of the bias goes above VDD or below VSS,
* with the node and time; entry_run_stress_v and entry_fc_stress_v: the same stress over the 150 ns
* after each sleep entry from running, and after each sleep entry inside the FC window (to the
* next wake). Every pair over VDD is echoed as a line 'over vdd: DEVICE PAIR V at T ns'
* (not a figure). The device list below is the schematic's, in netlist order: add a device there
* when the schematic gains one.
* Loads as in bias_wake: VBN 10 pF; VDC 2 pF + 2 k + 2 pF; VVB 1 k + 10 pF; VBB 1 pF.
* IBIAS: 50 uA with 0.2 V of compliance from a bench supply that ramps with VDD (an ideal source
* lifted the pin above VDD while VDD ramped).
VDD vdd 0 pwl(0 0 200n {vdd})
VSS vss 0 0
VBS vbs 0 pwl(0 0 200n {vdd})
BIB vbs ibias i = 50u * min(1, max(0, (v(vbs) - v(ibias)) / 0.2))
VENS ens 0 pwl(0 0 600n 0 600.1n {vdd} 1600n {vdd} 1600.1n 0 2000n 0 2000.1n {vdd} 2020n {vdd}
+ 2020.1n 0 2220n 0 2220.1n {vdd} 3200n {vdd} 3200.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd}
+ 3900.1n 0 3920n 0 3920.1n {vdd} 4800n {vdd} 4800.1n 0)
VENBS enbs 0 pwl(0 0 200n {vdd} 600n {vdd} 600.1n 0 1600n 0 1600.1n {vdd} 2000n {vdd} 2000.1n 0
+ 2020n 0 2020.1n {vdd} 2220n {vdd} 2220.1n 0 3200n 0 3200.1n {vdd} 3600n {vdd} 3600.1n 0
+ 3900n 0 3900.1n {vdd} 3920n {vdd} 3920.1n 0 4800n 0 4800.1n {vdd})
VFCS fcs 0 pwl(0 0 200n {vdd} 944n {vdd} 944.1n 0 1600n 0 1600.1n {vdd} 2564n {vdd} 2564.1n 0
+ 3200n 0 3200.1n {vdd} 4264n {vdd} 4264.1n 0 4800n 0 4800.1n {vdd})
VFCBS fcbs 0 pwl(0 0 944n 0 944.1n {vdd} 1600n {vdd} 1600.1n 0 2564n 0 2564.1n {vdd}
+ 3200n {vdd} 3200.1n 0 4264n 0 4264.1n {vdd} 4800n {vdd} 4800.1n 0)
REN ens en 1k
RENB enbs enb 1k
RFC fcs fc 1k
RFCB fcbs fcb 1k
xdut ibias en enb fc fcb vbn vdc vvb vbb vdd vss 0 0 0 0 bg3 bg2 bg1 bg0 fratail_bias
CBN vbn 0 10p
CDC1 vdc 0 2p
RDCB vdc g1 2k
CDC2 g1 0 2p
RVBB vvb v1 1k
CVB v1 0 10p
CBB vbb 0 1p
.control
set devs = (
+ xm0 ibias ibias vss
+ xmnr xdut.znr ibias vss
+ xmpr xdut.pg xdut.pg vdd
+ xmcbn vss vbn vss
+ xmba xdut.pa xdut.ga xdut.tl
+ xmbb xdut.pb xdut.vbf xdut.tl
+ xmoa xdut.sa xdut.da xdut.voa
+ xmob xdut.sb xdut.da xdut.voa
+ xmpdc xdut.ydc xdut.pg vdd
+ xmtdcp vdc fcb xdut.ndc
+ xmpvb xdut.yvb xdut.pg vdd
+ xmtvbp vvb fcb xdut.nvb
+ xmpbb xdut.ybb xdut.pg vdd
+ xmnbb vbb vbb vss
+ xmtl xdut.tl xdut.ga vss
+ xmtgsn xdut.ga xdut.fci ibias
+ xmtbnp vbn fcb xdut.vbf
+ xmca xdut.da xdut.vcg xdut.pa
+ xmcb xdut.vbo xdut.vcg xdut.pb
+ xmpcb xdut.ycb xdut.pg vdd
+ xmcr xdut.vcg xdut.vcg xdut.tl
+ xmpbc vbb vss xdut.ybb
+ xmpvc xdut.nvb vss xdut.yvb
+ xmpdcc xdut.ndc vss xdut.ydc
+ xmnrc xdut.pg vdd xdut.znr
+ xmqa xdut.da xdut.vcp xdut.sa
+ xmqb xdut.vbo xdut.vcp xdut.sb
+ xmqd xdut.vcp xdut.vcp xdut.voa
+ xmqs xdut.vcp xdut.ga vss
+ xmtgsp xdut.ga xdut.gsp ibias
+ )
set nodes = ( ibias vbn vdc vvb vbb en enb fc fcb
+ xdut.da xdut.enbh xdut.fcbd xdut.fci xdut.ga xdut.gsp xdut.ndc xdut.nvb xdut.pa xdut.pb xdut.pg xdut.sa xdut.sb xdut.tl xdut.vbf xdut.vbo xdut.vcg xdut.vcp xdut.voa xdut.voh xdut.ybb xdut.ycb xdut.ydc xdut.yvb xdut.znr )
tran 0.05n 5200n 0 0.5n
let vddmax = vecmax(v(vdd))
* windows: sleep entry from running (150 ns from each entry), sleep entry inside the FC window
let wrun = (time ge 1599n) * (time le 1750n) + (time ge 3199n) * (time le 3350n) + (time ge 4799n) * (time le 4950n)
let wfc = (time ge 2019n) * (time le 2170n) + (time ge 3899n) * (time le 3920n)
let entry_run_stress_v = 0
let entry_fc_stress_v = 0
let stress_v = 0
let stress_t = 0
set stress_at = none
let k = 0
foreach tok $devs
  if k eq 0
    set dnm = $tok
  end
  if k eq 1
    set dd = $tok
  end
  if k eq 2
    set dg = $tok
  end
  if k eq 3
    set ds = $tok
    let s = abs(v($dg) - v($ds))
    let m = vecmax(s)
    if m gt stress_v
      let stress_v = m
      let stress_t = vecmax(time * (s ge m - 1e-9))
      set stress_at = "$dnm:gs"
    end
    let mr = vecmax(s * wrun)
    if mr gt entry_run_stress_v
      let entry_run_stress_v = mr
      set entry_run_at = "$dnm:gs"
    end
    let mf = vecmax(s * wfc)
    if mf gt entry_fc_stress_v
      let entry_fc_stress_v = mf
      set entry_fc_at = "$dnm:gs"
    end
    if m gt vddmax
      let tt = 1e9 * vecmax(time * (s ge m - 1e-9))
      echo over vdd: $dnm gs $&m at $&tt ns
    end
    let s = abs(v($dg) - v($dd))
    let m = vecmax(s)
    if m gt stress_v
      let stress_v = m
      let stress_t = vecmax(time * (s ge m - 1e-9))
      set stress_at = "$dnm:gd"
    end
    let mr = vecmax(s * wrun)
    if mr gt entry_run_stress_v
      let entry_run_stress_v = mr
      set entry_run_at = "$dnm:gd"
    end
    let mf = vecmax(s * wfc)
    if mf gt entry_fc_stress_v
      let entry_fc_stress_v = mf
      set entry_fc_at = "$dnm:gd"
    end
    if m gt vddmax
      let tt = 1e9 * vecmax(time * (s ge m - 1e-9))
      echo over vdd: $dnm gd $&m at $&tt ns
    end
    let s = abs(v($dd) - v($ds))
    let m = vecmax(s)
    if m gt stress_v
      let stress_v = m
      let stress_t = vecmax(time * (s ge m - 1e-9))
      set stress_at = "$dnm:ds"
    end
    let mr = vecmax(s * wrun)
    if mr gt entry_run_stress_v
      let entry_run_stress_v = mr
      set entry_run_at = "$dnm:ds"
    end
    let mf = vecmax(s * wfc)
    if mf gt entry_fc_stress_v
      let entry_fc_stress_v = mf
      set entry_fc_at = "$dnm:ds"
    end
    if m gt vddmax
      let tt = 1e9 * vecmax(time * (s ge m - 1e-9))
      echo over vdd: $dnm ds $&m at $&tt ns
    end
  end
  let k = k + 1
  if k eq 4
    let k = 0
  end
end
let over = -1
let under = -1
set over_at = none
set under_at = none
foreach nd $nodes
  let s = v($nd) - v(vdd)
  let m = vecmax(s)
  if m gt over
    let over = m
    let over_t = vecmax(time * (s ge m - 1e-12))
    set over_at = $nd
  end
  let s = -v($nd)
  let m = vecmax(s)
  if m gt under
    let under = m
    let under_t = vecmax(time * (s ge m - 1e-12))
    set under_at = $nd
  end
end
let stress_t_ns = stress_t * 1e9
let rail_over_mv = over * 1e3
let rail_under_mv = under * 1e3
let over_t_ns = over_t * 1e9
let under_t_ns = under_t * 1e9
echo stress_v = $&stress_v
echo stress_t_ns = $&stress_t_ns
echo stress set by $stress_at
echo entry_run_stress_v = $&entry_run_stress_v
echo entry from running set by $entry_run_at
echo entry_fc_stress_v = $&entry_fc_stress_v
echo entry in the FC window set by $entry_fc_at
echo rail_over_mv = $&rail_over_mv
echo rail_over_t_ns = $&over_t_ns
echo rail over at $over_at
echo rail_under_mv = $&rail_under_mv
echo rail_under_t_ns = $&under_t_ns
echo rail under at $under_at




.endc
.end
