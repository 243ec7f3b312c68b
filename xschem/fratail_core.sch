v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fratail_core: NMOS cross-coupled pair with a shaping tail, MIM-coupled varactors and a 4-bit binary MIM bank. tt: 3.0 mA tail, 2f0 content >= 30% (R1).} 0 -400 0 0 0.2 0.2 {}
T {Bias contract: VBN = diode nfet_01v8 W=4 L=1 at 50 uA; VDC = 0.93 V at tt (best made by a diode-connected nfet_g5v0d10v5 replica of Mc, so that it tracks Mc's Vt); VVB = 1.00 V.} 0 -370 0 0 0.2 0.2 {}
T {EN feeds the off bits' channel lift (Mof). ENB gates the on bits' lift (Mpl) off in sleep. FC/FCB: the fast-charge switches (FCB low while FC is high) with Rfv bypass Rvb; a MIM from FC to VVB takes back their charge on VVB at FC's release. The Mc gates need no fast charge (Rdc*C about 42 ns).} 0 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=B3}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=B2}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=B1}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=B0}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=VBN}
C {devices/iopin.sym} 0 -140 0 0 {name=p9 lab=VDC}
C {devices/iopin.sym} 0 -120 0 0 {name=p10 lab=VVB}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=EN}
C {devices/iopin.sym} 0 -80 0 0 {name=p12 lab=ENB}
C {devices/iopin.sym} 0 -60 0 0 {name=p13 lab=FC}
C {devices/iopin.sym} 0 -40 0 0 {name=p14 lab=FCB}
C {devices/iopin.sym} 0 -20 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=0.15
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l2 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Pair, 5 um fingers: switches fully on 0.5 V of swing at 1.5 mA each; CS near 1.0 V at tt. Stress: drain-source about 1.1 V.} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2
L=0.15
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l7 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Pair, twin of M1 (common-centroid in layout).} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=Mc1
L=0.5
W=136
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 0 {name=l9 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l11 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Shaping tail. Thick oxide for its Vt (about 0.85 V): with its gate's peaks clamped near VDC = 0.93 V it conducts only near TP's peaks (R1). Width sets about 1.3 mA of 3.0 at tt.} 360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 450 0 0 {name=Mc2
L=0.5
W=136
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 420 0 0 {name=l13 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 450 0 0 {name=l15 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 320 450 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Shaping tail, gate from TN: the tail current peaks twice a cycle.} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mb1
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 0 {name=l17 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 630 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Quiescent tail: L = 1 as the VBN diode (W=4), W=64 is 16x, so Mb1+Mb2 carry about 1.7 mA at CS = 1 V; starts the oscillator from kT/C.} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=Mb2
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 720 0 0 {name=l21 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 780 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 750 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 750 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Quiescent tail, twin of Mb1.} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Csh model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l25 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 300 930 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Csh about 1 pF: 33 ohm at 2f0, near the pair's source impedance, so it filters CS without swallowing Mc's 2f0 current (R1, core_shape).} 360 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=Cdc1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 sig_type=std_logic lab=TP}
T {Cdc 1.8 pF against about 0.25 pF of Mc gate: 88% of TP's swing reaches G1. Bottom plate (c1) on the tank.} 1160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=Cdc2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l29 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l30 sig_type=std_logic lab=TN}
T {Twin of Cdc1.} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=Rdc1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l31 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l32 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {Rdc 20 kohm, with no bypass: Rdc*C is about 42 ns with Cdc and the Mc gate, so G1 reaches its running level from sleep (VDC and G1 at VSS) inside the FC window by itself, and the peak clamp sets the same level while FC is high as after it (a bypass to VDC held G1 about 0.13 V above its running level, so the amplitude and with it the varactors' average fell at FC release). Loads each tank node with about 20 kohm (under 1% of its loss); returns the clamp's rectified current.} 1160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=Rdc2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l34 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l35 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Twin of Rdc1.} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 1200 0 0 {name=Mcl1
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l37 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l38 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l39 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Peak clamp (native, Vt near 0): pins G1's peaks a little above VDC, so Mc's peak current is set by VDC and its conduction narrows as the swing grows. Without it the shaping feeds the amplitude back on itself (tail 1.8 to 7 mA over corners). W = 4 um (2 fingers), not 2: the 2 um clamp could not follow the swing's growth at start-up, so G1's peaks overshot and CS dipped (core_osc ff_cold code 0: M2 gate-source 2.17 V at 13 ns); at 4 um core_osc reads 1.71 V there and 0.89 V of amplitude (was 1.06 V); the cost is 0.31 V against 0.32 V at ss_cold code 15 and 0.59 V against 0.64 V at tt code 8, tail 3.0 mA at tt. 8 um cut ff_cold to 0.77 V but took 9% off ss_cold.} 1160 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 1350 0 0 {name=Mcl2
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1320 0 0 {name=l41 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1120 1380 0 0 {name=l42 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l43 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1120 1350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Peak clamp for G2, twin of Mcl1. Its rectified current returns through Rdc2, so VDC carries no net current.} 1160 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l61 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l62 sig_type=std_logic lab=TP}
T {Coupling MIM 3.6 pF (2 x 30x30) against about 1.1 pF of varactor: about 3/4 of the swing reaches the varactor. Bottom plate on the tank.} 1960 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 150 0 0 {name=Cc2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l63 sig_type=std_logic lab=V2}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l64 sig_type=std_logic lab=TN}
T {Twin of Cc1.} 1960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1900 300 0 0 {name=Xv1 model=cap_var_lvt W=2 L=0.18 VM=420 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l65 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l66 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1860 320 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {Varactor: gate on V1, well on VTUNE; VM alone multiplies (the symbol also wrote m=VM, which ngspice applies on top).  L = 0.18 for the kit model's best Q (about 14 in the transition); 420 units give about 160 MHz for VTUNE 0.3 to 1.2 V at tt (core_tune); Kv about 330 MHz/V at 0.75 V.} 1960 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1900 450 0 0 {name=Xv2 model=cap_var_lvt W=2 L=0.18 VM=420 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l68 sig_type=std_logic lab=V2}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l69 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1860 470 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {Twin of Xv1.} 1960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 600 0 0 {name=Rvb1
W=0.35
L=1200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l71 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l72 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {Rvb 1.19 Mohm: with 4.7 pF on V1 (Cc and varactor), Rvb*C = 5.7 us >= 5 us, so its noise is filtered well below 1 MHz (R4).} 1960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 750 0 0 {name=Rvb2
W=0.35
L=1200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l74 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l75 sig_type=std_logic lab=V2}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Twin of Rvb1.} 1960 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1050 0 0 {name=Mfvp1
L=0.35
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1080 0 0 {name=l81 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l82 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1880 1050 0 0 {name=l83 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1920 1050 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {Fast-charge switch to Rfv1 (R9, S1), on the VVB side so that its channel stays near VVB: a low-Vt PMOS alone, at the kit's least L (0.35). VVB sits at 0.87 to 1.12 V over the corners, where it keeps 0.32 V of overdrive or more (core_fc; a standard-Vt gate had none at ss_cold); an NMOS half would have none at ss and only add charge. 16 um: 0.76 kohm at ss_cold, a fifth of the path. Off in sleep (VVB at VSS): V1 drains through Rvb.} 1960 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1350 0 0 {name=Mfvp2
L=0.35
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1380 0 0 {name=l89 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 1920 1320 0 0 {name=l90 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1880 1350 0 0 {name=l91 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1920 1350 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {Fast-charge switch to Rfv2, twin of Mfvp1.} 1960 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=Cvq model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l327 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l328 sig_type=std_logic lab=FC}
T {Charge return on VVB, 15 fF from FC (bottom plate), which falls by VDD at FC's release: with the drawn core's 9 fF of wiring from FC to VVB it takes back what Mfvp1/2 leave on VVB (wake tt code 0, extracted: VVB +0.2 mV after release; 12 fF: +2.8 mV). A MIM, not a pfet dummy on FC: that sat at VDD gate to channel in sleep (1.9807 V, sequences ff_hot).} 1560 1470 0 0 0.2 0.2 {}
T {No charge return on NF1/NF2: Mfvp's charge lifts V1 by about 1.5 mV at FC's release, against V1's offset of -2 mV before it. Extracted, wake tt code 0: V1 -0.4 mV after release without one, -2.1 mV with the former 8 um pfet dummy, -5.1 mV with a 13 fF MIM; the kit's smallest MIM (9 fF) is already too much.} 1560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 900 0 0 {name=Rfv1
W=1
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l227 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l228 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {Linear series resistor of V1's fast-charge path, about 3.2 kohm: with the gate and the bias's fast copy, R*C on V1's 4.7 pF is about 25 to 40 ns, so V1 comes from 0 V to within 0.4 mV of VVB in the 344 ns window at every corner, while it leaves V1's swing untouched (1/(w0*C) = 14 ohm). Linear and carrying no DC, it holds V1's average at VVB whatever the varactor's C-V.} 2360 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1050 0 0 {name=Rfv2
W=1
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1020 0 0 {name=l230 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 2300 1080 0 0 {name=l231 sig_type=std_logic lab=V2}
C {devices/lab_pin.sym} 2280 1050 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {Twin of Rfv1.} 2360 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1200 0 0 {name=Cnf1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l301 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {NF1's AC ground, 0.5 pF (under 0.13 kohm at f0, against Rfv's 3.2 kohm): V1 sees the same Rfv to AC ground with FC high or low, so FC's release leaves the tank's loss, the amplitude and V1's average alone; NF1 carries about 2% of V1's swing, so the gate does not rectify it. Bottom plate on VSS.} 2360 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1350 0 0 {name=Cnf2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1320 0 0 {name=l303 sig_type=std_logic lab=NF2}
C {devices/lab_pin.sym} 2300 1380 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {Twin of Cnf1.} 2360 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1500 0 0 {name=Cfix1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l93 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1900 1530 0 0 {name=l94 sig_type=std_logic lab=TN}
T {Fixed tank MIM, TP to TN, 14.5 um square: sets the band centre with the drawn core's wiring (extracted, tt: code 9 covers 2400-2480 MHz).} 1960 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1650 0 0 {name=Cfix2 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1620 0 0 {name=l95 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l96 sig_type=std_logic lab=TP}
T {Its twin, reversed, so each tank node carries one bottom plate.} 1960 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=Ca0 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l97 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l98 sig_type=std_logic lab=TP}
T {Bank bit 0: 1 unit(s) of 6.2x6.2 (77 fF) on each side; LSB about 20 MHz.} 2760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 150 0 0 {name=Cb0 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 120 0 0 {name=l99 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 2700 180 0 0 {name=l100 sig_type=std_logic lab=TN}
T {Its TN-side twin.} 2760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=Msw0
L=0.15
W=15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l101 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l102 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l103 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Switch, 15 um a unit: about 45 ohm at Vgs 1.5 V, so the unit's Q is near 40; off, about 12 fF a node.} 2760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 450 0 0 {name=Ra0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 420 0 0 {name=l105 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 2700 480 0 0 {name=l106 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {Channel bias, 100 kohm: loads an off node lightly; NA0 settles in about 12 ns (Ra0 plus twice the NM0 source on 0.09 pF).} 2760 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 600 0 0 {name=Rb0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l108 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l109 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {Its twin.} 2760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 750 0 0 {name=Rdn0
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 720 0 0 {name=l111 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 2700 780 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {Lower leg of both lifts, 31 kohm: with Rup (B high, awake) it holds the channel near 0.3 V, with Rof (B low, awake) at VDD/2, and in sleep, both lifts open, at VSS, where the idle tank needs nothing else. As the off-state bias alone it held an off channel at VSS, whose swing through the bank MIM took it to -0.58 V: the off switch turned on from that side and its drain junction conducted.} 2760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 900 0 0 {name=Rup0
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l114 sig_type=std_logic lab=NL0}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l115 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {On-state lift, 150 kohm: with Rdn (31 kohm), holds the channel near 0.3 V (0.27 V at tt) so the on switch's Vgs stays below VDD with its ripple (R5); 9 uA from B while awake.} 2760 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1050 0 0 {name=Mpl0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1080 0 0 {name=l117 sig_type=std_logic lab=NL0}
C {devices/lab_pin.sym} 2720 1020 0 0 {name=l118 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2680 1050 0 0 {name=l119 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2720 1050 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {Passes B (the code as the bias gates it: the pin while awake, VSS in sleep) to the lift only while awake (ENB low): no current in sleep. Thick oxide, 1/0.5 (as strong as a thin 0.42/0.15 at ss_cold): in sleep ENB and B sit on opposite rails (thin, with the pin on B: 1.9804 V, sequences ff_hot).} 2760 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 0 0 0 {name=Ca1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l125 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l126 sig_type=std_logic lab=TP}
T {Bank bit 1: 2 unit(s) of 6.2x6.2 (77 fF) on each side; LSB about 20 MHz.} 3560 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 150 0 0 {name=Cb1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l127 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 3500 180 0 0 {name=l128 sig_type=std_logic lab=TN}
T {Its TN-side twin.} 3560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=Msw1
L=0.15
W=30
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l129 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l130 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l131 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Switch, 15 um a unit: about 45 ohm at Vgs 1.5 V, so the unit's Q is near 40; off, about 12 fF a node.} 3560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 450 0 0 {name=Ra1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 420 0 0 {name=l133 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 3500 480 0 0 {name=l134 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {Channel bias, 100 kohm: NA1 settles in about 24 ns (Ra1 plus twice the NM1 source on 0.18 pF).} 3560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 600 0 0 {name=Rb1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 570 0 0 {name=l136 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l137 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {Its twin.} 3560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 750 0 0 {name=Rdn1
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 720 0 0 {name=l139 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 3500 780 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 750 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {Lower leg of both lifts, 31 kohm: with Rup (B high, awake) it holds the channel near 0.3 V, with Rof (B low, awake) at VDD/2, and in sleep, both lifts open, at VSS, where the idle tank needs nothing else. As the off-state bias alone it held an off channel at VSS, whose swing through the bank MIM took it to -0.58 V: the off switch turned on from that side and its drain junction conducted.} 3560 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 900 0 0 {name=Rup1
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 870 0 0 {name=l142 sig_type=std_logic lab=NL1}
C {devices/lab_pin.sym} 3500 930 0 0 {name=l143 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {On-state lift, 150 kohm: with Rdn (31 kohm), holds the channel near 0.3 V (0.27 V at tt) so the on switch's Vgs stays below VDD with its ripple (R5); 9 uA from B while awake.} 3560 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 1050 0 0 {name=Mpl1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1080 0 0 {name=l145 sig_type=std_logic lab=NL1}
C {devices/lab_pin.sym} 3520 1020 0 0 {name=l146 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3480 1050 0 0 {name=l147 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3520 1050 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {Passes B (the code as the bias gates it: the pin while awake, VSS in sleep) to the lift only while awake (ENB low): no current in sleep. Thick oxide, 1/0.5 (as strong as a thin 0.42/0.15 at ss_cold): in sleep ENB and B sit on opposite rails (thin, with the pin on B: 1.9804 V, sequences ff_hot).} 3560 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=Ca2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l153 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l154 sig_type=std_logic lab=TP}
T {Bank bit 2: 4 unit(s) of 6.2x6.2 (77 fF) on each side; LSB about 20 MHz.} 4360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 150 0 0 {name=Cb2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 4300 120 0 0 {name=l155 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 4300 180 0 0 {name=l156 sig_type=std_logic lab=TN}
T {Its TN-side twin.} 4360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 300 0 0 {name=Msw2
L=0.15
W=60
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 270 0 0 {name=l157 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 4320 330 0 0 {name=l158 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l159 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 4320 300 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {Switch, 15 um a unit: about 45 ohm at Vgs 1.5 V, so the unit's Q is near 40; off, about 12 fF a node.} 4360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 450 0 0 {name=Ra2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4300 420 0 0 {name=l161 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 4300 480 0 0 {name=l162 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 4280 450 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {Channel bias, 50 kohm (half of bits 0 and 1, as the bit is twice their C): NA2 reaches the off level about 30 ns after EN rises (Ra2 plus twice the NM2 source, 80 kohm, on 0.36 pF) and leaves it as fast after PD; the bank's eight channel resistors load each tank node with about 12 kohm, about 1.2% of its loss.} 4360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 600 0 0 {name=Rb2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4300 570 0 0 {name=l164 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 4300 630 0 0 {name=l165 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {Its twin.} 4360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 750 0 0 {name=Rdn2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4300 720 0 0 {name=l167 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 4300 780 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 750 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {Lower leg of both lifts, 31 kohm: with Rup (B high, awake) it holds the channel near 0.3 V, with Rof (B low, awake) at VDD/2, and in sleep, both lifts open, at VSS, where the idle tank needs nothing else. As the off-state bias alone it held an off channel at VSS, whose swing through the bank MIM took it to -0.58 V: the off switch turned on from that side and its drain junction conducted.} 4360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 900 0 0 {name=Rup2
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4300 870 0 0 {name=l170 sig_type=std_logic lab=NL2}
C {devices/lab_pin.sym} 4300 930 0 0 {name=l171 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {On-state lift, 150 kohm: with Rdn (31 kohm), holds the channel near 0.3 V (0.27 V at tt) so the on switch's Vgs stays below VDD with its ripple (R5); 9 uA from B while awake.} 4360 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 1050 0 0 {name=Mpl2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 1080 0 0 {name=l173 sig_type=std_logic lab=NL2}
C {devices/lab_pin.sym} 4320 1020 0 0 {name=l174 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 4280 1050 0 0 {name=l175 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 4320 1050 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {Passes B (the code as the bias gates it: the pin while awake, VSS in sleep) to the lift only while awake (ENB low): no current in sleep. Thick oxide, 1/0.5 (as strong as a thin 0.42/0.15 at ss_cold): in sleep ENB and B sit on opposite rails (thin, with the pin on B: 1.9804 V, sequences ff_hot).} 4360 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 0 0 0 {name=Ca3 model=cap_mim_m3_1 W=6.2 L=6.2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -30 0 0 {name=l181 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 5100 30 0 0 {name=l182 sig_type=std_logic lab=TP}
T {Bank bit 3: 8 unit(s) of 6.2x6.2 (77 fF) on each side; LSB about 20 MHz.} 5160 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 150 0 0 {name=Cb3 model=cap_mim_m3_1 W=6.2 L=6.2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 5100 120 0 0 {name=l183 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 5100 180 0 0 {name=l184 sig_type=std_logic lab=TN}
T {Its TN-side twin.} 5160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=Msw3
L=0.15
W=120
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 270 0 0 {name=l185 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 5120 330 0 0 {name=l186 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 5080 300 0 0 {name=l187 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 5120 300 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {Switch, 15 um a unit: about 45 ohm at Vgs 1.5 V, so the unit's Q is near 40; off, about 12 fF a node.} 5160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 450 0 0 {name=Ra3
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 420 0 0 {name=l189 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 5100 480 0 0 {name=l190 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 5080 450 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {Channel bias, 25 kohm (a quarter of bits 0 and 1): NA3 reaches the off level about 40 ns after EN rises (Ra3 plus twice the NM3 source, 56 kohm, on 0.72 pF), well inside the FC window, and leaves it as fast after PD (with 100 kohm it took 94 ns and was 3% short at FC release).} 5160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 600 0 0 {name=Rb3
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 570 0 0 {name=l192 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 5100 630 0 0 {name=l193 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {Its twin.} 5160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 750 0 0 {name=Rdn3
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 720 0 0 {name=l195 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 5100 780 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5080 750 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {Lower leg of both lifts, 31 kohm: with Rup (B high, awake) it holds the channel near 0.3 V, with Rof (B low, awake) at VDD/2, and in sleep, both lifts open, at VSS, where the idle tank needs nothing else. As the off-state bias alone it held an off channel at VSS, whose swing through the bank MIM took it to -0.58 V: the off switch turned on from that side and its drain junction conducted.} 5160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 900 0 0 {name=Rup3
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 870 0 0 {name=l198 sig_type=std_logic lab=NL3}
C {devices/lab_pin.sym} 5100 930 0 0 {name=l199 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 5080 900 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {On-state lift, 150 kohm: with Rdn (31 kohm), holds the channel near 0.3 V (0.27 V at tt) so the on switch's Vgs stays below VDD with its ripple (R5); 9 uA from B while awake.} 5160 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 1050 0 0 {name=Mpl3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1080 0 0 {name=l201 sig_type=std_logic lab=NL3}
C {devices/lab_pin.sym} 5120 1020 0 0 {name=l202 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 5080 1050 0 0 {name=l203 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 5120 1050 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {Passes B (the code as the bias gates it: the pin while awake, VSS in sleep) to the lift only while awake (ENB low): no current in sleep. Thick oxide, 1/0.5 (as strong as a thin 0.42/0.15 at ss_cold): in sleep ENB and B sit on opposite rails (thin, with the pin on B: 1.9804 V, sequences ff_hot).} 5160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1500 0 0 {name=Mof0
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=lo01 sig_type=std_logic lab=NO0}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=lo02 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=lo03 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=lo04 sig_type=std_logic lab=VDD}
T {Off-state lift switch: passes EN (VDD awake, VSS in sleep) to Rof only while B is low, so an off bit's channel sits near VDD/2 awake and at VSS in sleep with no current; it opens by itself when B is high. Thick oxide, as Mpl: its gate (B) and source (EN) move apart at the sequencer's edges, EN dipping 33 to 36 mV below VSS (gl_edges, ff); thin 1/0.15, with the pin itself on B, it read 1.9886 V waking and 2.011 V at the sleep entry (ff, code 15). 4/0.5 sets the off channel within 11 mV of the thin 1/0.15 at every corner.} 2760 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1650 0 0 {name=Rof0
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 1620 0 0 {name=lo05 sig_type=std_logic lab=NO0}
C {devices/lab_pin.sym} 2700 1680 0 0 {name=lo06 sig_type=std_logic lab=NM0}
C {devices/lab_pin.sym} 2680 1650 0 0 {name=lo07 sig_type=std_logic lab=VSS}
T {Off-state lift, about 28 kohm: with Mof against Rdn (31 kohm, same poly, same width) it sets an off channel near VDD/2 (core_osc code 0: 0.87 V at tt, 0.96 V at ff_cold), so the swing through the bank MIM (the off nodes span 0.49 to 1.29 V at tt, 0.49 to 1.47 V at ff_cold) keeps the off switch's junctions reverse biased and its Vgs negative, and the node's peak against the gate (VDD/2 plus the swing) stays under 1.93 V. About 29 uA from VDD a bit, off bits only, awake only.} 2760 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 1500 0 0 {name=Mof1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1530 0 0 {name=lo11 sig_type=std_logic lab=NO1}
C {devices/lab_pin.sym} 3520 1470 0 0 {name=lo12 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3480 1500 0 0 {name=lo13 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3520 1500 0 0 {name=lo14 sig_type=std_logic lab=VDD}
T {Off-state lift switch: passes EN (VDD awake, VSS in sleep) to Rof only while B is low, so an off bit's channel sits near VDD/2 awake and at VSS in sleep with no current; it opens by itself when B is high. Thick oxide, as Mpl: its gate (B) and source (EN) move apart at the sequencer's edges, EN dipping 33 to 36 mV below VSS (gl_edges, ff); thin 1/0.15, with the pin itself on B, it read 1.9886 V waking and 2.011 V at the sleep entry (ff, code 15). 4/0.5 sets the off channel within 11 mV of the thin 1/0.15 at every corner.} 3560 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1650 0 0 {name=Rof1
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 1620 0 0 {name=lo15 sig_type=std_logic lab=NO1}
C {devices/lab_pin.sym} 3500 1680 0 0 {name=lo16 sig_type=std_logic lab=NM1}
C {devices/lab_pin.sym} 3480 1650 0 0 {name=lo17 sig_type=std_logic lab=VSS}
T {Off-state lift, about 28 kohm: with Mof against Rdn (31 kohm, same poly, same width) it sets an off channel near VDD/2 (core_osc code 0: 0.87 V at tt, 0.96 V at ff_cold), so the swing through the bank MIM (the off nodes span 0.49 to 1.29 V at tt, 0.49 to 1.47 V at ff_cold) keeps the off switch's junctions reverse biased and its Vgs negative, and the node's peak against the gate (VDD/2 plus the swing) stays under 1.93 V. About 29 uA from VDD a bit, off bits only, awake only.} 3560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 1500 0 0 {name=Mof2
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 1530 0 0 {name=lo21 sig_type=std_logic lab=NO2}
C {devices/lab_pin.sym} 4320 1470 0 0 {name=lo22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4280 1500 0 0 {name=lo23 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 4320 1500 0 0 {name=lo24 sig_type=std_logic lab=VDD}
T {Off-state lift switch: passes EN (VDD awake, VSS in sleep) to Rof only while B is low, so an off bit's channel sits near VDD/2 awake and at VSS in sleep with no current; it opens by itself when B is high. Thick oxide, as Mpl: its gate (B) and source (EN) move apart at the sequencer's edges, EN dipping 33 to 36 mV below VSS (gl_edges, ff); thin 1/0.15, with the pin itself on B, it read 1.9886 V waking and 2.011 V at the sleep entry (ff, code 15). 4/0.5 sets the off channel within 11 mV of the thin 1/0.15 at every corner.} 4360 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 1650 0 0 {name=Rof2
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4300 1620 0 0 {name=lo25 sig_type=std_logic lab=NO2}
C {devices/lab_pin.sym} 4300 1680 0 0 {name=lo26 sig_type=std_logic lab=NM2}
C {devices/lab_pin.sym} 4280 1650 0 0 {name=lo27 sig_type=std_logic lab=VSS}
T {Off-state lift, about 28 kohm: with Mof against Rdn (31 kohm, same poly, same width) it sets an off channel near VDD/2 (core_osc code 0: 0.87 V at tt, 0.96 V at ff_cold), so the swing through the bank MIM (the off nodes span 0.49 to 1.29 V at tt, 0.49 to 1.47 V at ff_cold) keeps the off switch's junctions reverse biased and its Vgs negative, and the node's peak against the gate (VDD/2 plus the swing) stays under 1.93 V. About 29 uA from VDD a bit, off bits only, awake only.} 4360 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 1500 0 0 {name=Mof3
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1530 0 0 {name=lo31 sig_type=std_logic lab=NO3}
C {devices/lab_pin.sym} 5120 1470 0 0 {name=lo32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 5080 1500 0 0 {name=lo33 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 5120 1500 0 0 {name=lo34 sig_type=std_logic lab=VDD}
T {Off-state lift switch: passes EN (VDD awake, VSS in sleep) to Rof only while B is low, so an off bit's channel sits near VDD/2 awake and at VSS in sleep with no current; it opens by itself when B is high. Thick oxide, as Mpl: its gate (B) and source (EN) move apart at the sequencer's edges, EN dipping 33 to 36 mV below VSS (gl_edges, ff); thin 1/0.15, with the pin itself on B, it read 1.9886 V waking and 2.011 V at the sleep entry (ff, code 15). 4/0.5 sets the off channel within 11 mV of the thin 1/0.15 at every corner.} 5160 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 1650 0 0 {name=Rof3
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5100 1620 0 0 {name=lo35 sig_type=std_logic lab=NO3}
C {devices/lab_pin.sym} 5100 1680 0 0 {name=lo36 sig_type=std_logic lab=NM3}
C {devices/lab_pin.sym} 5080 1650 0 0 {name=lo37 sig_type=std_logic lab=VSS}
T {Off-state lift, about 28 kohm: with Mof against Rdn (31 kohm, same poly, same width) it sets an off channel near VDD/2 (core_osc code 0: 0.87 V at tt, 0.96 V at ff_cold), so the swing through the bank MIM (the off nodes span 0.49 to 1.29 V at tt, 0.49 to 1.47 V at ff_cold) keeps the off switch's junctions reverse biased and its Vgs negative, and the node's peak against the gate (VDD/2 plus the swing) stays under 1.93 V. About 29 uA from VDD a bit, off bits only, awake only.} 5160 1620 0 0 0.2 0.2 {}
