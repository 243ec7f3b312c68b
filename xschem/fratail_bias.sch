v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=FC}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=FCB}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDC}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VVB}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VBB}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {fratail_bias: NMOS mirror from IBIAS; one standard-Vt PMOS mirror (gate PG) feeds every running branch and, through the FC gate switch, every fast-charge replica, so that a running branch and its fast twin share gate, finger geometry and drain voltage. PMOS finger 2/0.5 at 5 uA. Standard Vt, not lvt: at ff_hot an off lvt PMOS leaks about 2 nA/um, a standard-Vt one 0.6 pA/um (simulated, L = 1), and no header is needed. Power-down by EN/ENB, FC/FCB from the sequencer, no logic gate.} -400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {contract diode: VBN = Vgs of 4/1 at 50 uA} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MDIV L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sleep: diverts IBIAS to VSS, pin near 0 (R10)} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MNR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l9 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 860 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {copy of M0: 50 uA into the PMOS reference. Its drain (PG, 0.38 V ss_cold to
0.96 V ff_hot) is not at VBN: the VBN fast replica inherits that error (open)} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MPR L=0.5 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS reference, 10 fingers of 2/0.5 at 5 uA: L = 0.5 keeps the gate area (and PG's charge time) small} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {sleep: PG to VDD, every PMOS branch off. No header: a header gated by ENB let its drain float,
and ENB's edge lifted it above VDD (2.1 V across MPBB at sleep entry)} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MTGN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l21 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l23 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {TG n: PGF follows PG while FC high (no DC current: PGF = PG exactly)} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=MTGP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l25 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l27 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {TG p half} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 200 0 0 {name=MPUF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 230 0 0 {name=l29 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 2460 170 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l31 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {FC low: PGF to VDD, fast sources off} 2380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=RFBN W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l33 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 200 490 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 460 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {VBN filter, 100 k with CFBN and the 10 pF Mb gates} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 460 0 0 {name=CFBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 490 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {VBN filter cap, 1 pF} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MSBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 460 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {sleep pull-down} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 460 0 0 {name=MPFBN L=0.5 W=200 nf=100 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 490 0 0 {name=l42 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l44 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {fast VBN source: 100 reference fingers, 500 uA (10x)} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=MNFBN L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l46 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l48 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {fast replica of M0: 10 fingers of 4/1, 50 uA each} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 460 0 0 {name=MTBNN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l50 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l52 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 460 0 0 {name=MTBNP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l55 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l56 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {fast bypass TG p (R9), lvt: passes 0.9 V at ss_cold} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPDC L=0.5 W=14.4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l58 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 220 690 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 720 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {VDC branch: 8 fingers of 1.8/0.5 (0.9 of a reference finger), 36 uA by width ratio (branch current not probed)} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 720 0 0 {name=MNDC L=0.5 W=8.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l62 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 540 750 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 720 0 0 {name=l64 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 540 720 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {replica of one finger of the core's Mc, diode at 36 uA, no series R: VDC tracks Mc's Vt} 460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 720 0 0 {name=RFDC W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 690 0 0 {name=l66 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 840 750 0 0 {name=l67 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 820 720 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {VDC filter 50 k} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 720 0 0 {name=CFDC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 690 0 0 {name=l69 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {VDC filter cap, 1.8 pF} 1100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=MSDC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l71 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {sleep pull-down} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPFDC L=0.5 W=144 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l75 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l77 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {fast VDC source: MPDC x10 in the same fingers, 360 uA} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 720 0 0 {name=MNFDC L=0.5 W=85 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l79 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l81 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {MNDC x10 in fingers of 8.5/0.5 (the kit reads 0.13% lower or higher than one finger at ss/ff)} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 720 0 0 {name=MTDCN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 690 0 0 {name=l83 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 2460 750 0 0 {name=l84 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l85 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2460 720 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 2380 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=MTDCP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l87 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 220 950 0 0 {name=l88 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 180 980 0 0 {name=l89 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 220 980 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {fast bypass TG p, lvt: passes 1.04 V at ss_cold} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 980 0 0 {name=MPVB L=0.5 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l91 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 540 950 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 980 0 0 {name=l93 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 540 980 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {VVB branch, 10 reference fingers, 50 uA} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 980 0 0 {name=RV1 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 950 0 0 {name=l95 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l96 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 820 980 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {VVB = 50 uA x 4 units of 1/14.9 in series, 1.00 V at tt (RV1 to RV4)} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 980 0 0 {name=RV2 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l98 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l99 sig_type=std_logic lab=NV2}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {VVB unit 2} 1100 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 980 0 0 {name=RV3 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l101 sig_type=std_logic lab=NV2}
C {devices/lab_pin.sym} 1480 1010 0 0 {name=l102 sig_type=std_logic lab=NV3}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {VVB unit 3} 1420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 980 0 0 {name=RV4 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 950 0 0 {name=l104 sig_type=std_logic lab=NV3}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {VVB unit 4} 1740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 980 0 0 {name=RFVB W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l107 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l108 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {VVB filter 50 k} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 980 0 0 {name=CFVB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 950 0 0 {name=l110 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {VVB filter cap, 1.8 pF} 2380 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MSVB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l112 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l114 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {sleep pull-down} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1240 0 0 {name=MPFVB L=0.5 W=320 nf=160 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l116 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l118 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {fast VVB source: MPVB x16, 800 uA} 460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1240 0 0 {name=RF1 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l120 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {fast VVB load: the same unit, 4 in parallel (RF1 to RF4) = RV/16 at every corner;
W=16 against W=1 read 15.80 to 16.13 across corners (dW)} 780 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1240 0 0 {name=RF2 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l123 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1240 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {fast unit 2} 1100 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1240 0 0 {name=RF3 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1210 0 0 {name=l126 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 1480 1270 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {fast unit 3} 1420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1240 0 0 {name=RF4 W=1 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1210 0 0 {name=l129 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1240 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {fast unit 4} 1740 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1240 0 0 {name=MTVBN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1210 0 0 {name=l132 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 2140 1270 0 0 {name=l133 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=l134 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2140 1240 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 2060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1240 0 0 {name=MTVBP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l136 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2460 1210 0 0 {name=l137 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l138 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 2460 1240 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {fast bypass TG p, lvt: passes 1.03 V at ss_cold} 2380 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPBB L=0.5 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l140 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l142 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {buffer bias, 10 reference fingers, 50 uA} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNBB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l144 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l146 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {buffer tail reference, tail is 40x} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MSBB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l148 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l150 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {sleep pull-down, buffer off} 780 1550 0 0 0.2 0.2 {}
