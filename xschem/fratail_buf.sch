v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VBB}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {fratail_buf: NMOS pair DC-coupled to the tank (gates at VDD DC: most headroom for the tail, no MIM or bias R on the tank), poly loads to VDD, tail mirrored from VBB} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=CSB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {pair: switches with 0.5 V peak differential; small W keeps Cin low} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 230 0 0 {name=l6 sig_type=std_logic lab=CSB}
C {devices/lab_pin.sym} 500 200 0 0 {name=l7 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pair, matched to M1} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 200 0 0 {name=RL1 W=5.73 L=2.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 230 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {load: I x R sets the swing, R C sets the 2.4 GHz roll-off} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 200 0 0 {name=RL2 W=5.73 L=2.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {load, matched to RL1} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MT L=0.5 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l15 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l17 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {tail: 40 x MNBB of the bias (2/0.5, 50 uA), 2 mA; off when VBB is at VSS} 1420 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MTC L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l19 sig_type=std_logic lab=CSB}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l21 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {tail cascode, gate on VDD, 80/0.15: in sleep CSB floats near VDD - Vt and VBB edges couple into it; MT then keeps XT, below VDD - Vt} 1740 250 0 0 0.2 0.2 {}