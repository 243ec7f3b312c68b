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
T {fratail_bias: NMOS mirror from IBIAS, PMOS lvt mirror bank (unit 4/1 = 25 uA), fast-charge replicas (x16) switched by FC, power-down by EN/ENB} -400 -120 0 0 0.2 0.2 {}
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
T {copy of M0: 50 uA into the PMOS reference; its Vds (PG) sits near VBN} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 200 0 0 {name=MPR L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS reference, 2 units of 4/1 lvt (lvt: headroom at 1.62 V)} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {sleep: PG to VDD, every PMOS branch off. No header: a header gated by ENB let its drain float,
and ENB's edge lifted it above VDD (2.1 V across MPBB at sleep entry)} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 0 {name=MTGN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 0 {name=l29 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 2460 230 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l31 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {TG: PGF follows PG while FC high} 2380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MTGP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 220 430 0 0 {name=l34 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 180 460 0 0 {name=l35 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {TG p half} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=MPUF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l37 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 540 430 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 460 0 0 {name=l39 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 540 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {FC low: fast sources off} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 460 0 0 {name=RFBN W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 430 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 840 490 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 460 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {VBN filter, 100 k with CFBN and the 10 pF Mb gates} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 460 0 0 {name=CFBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {VBN filter cap, 1 pF} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=MSBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {sleep pull-down} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MPFBN L=1 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l50 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l52 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {fast VBN: 16 units, 400 uA} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 460 0 0 {name=MNFBN L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l54 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l56 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {fast replica of M0, 8 fingers of 4/1} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 460 0 0 {name=MTBNN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 430 0 0 {name=l58 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 2460 490 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l60 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2460 460 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 2380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=MTBNP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 690 0 0 {name=l63 sig_type=std_logic lab=NBF}
C {devices/lab_pin.sym} 180 720 0 0 {name=l64 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 220 720 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {fast bypass TG p (R9), lvt: passes 0.9 V at ss_cold} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 720 0 0 {name=MPDC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 0 {name=l66 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 540 690 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 720 0 0 {name=l68 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 540 720 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {VDC branch, 1 unit, 25 uA} 460 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 720 0 0 {name=RDC W=1 L=36.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 690 0 0 {name=l70 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 840 750 0 0 {name=l71 sig_type=std_logic lab=NDCM}
C {devices/lab_pin.sym} 820 720 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {sets VDC: VDC = Vgs(MNDC) + 25 uA x RDC} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 720 0 0 {name=MNDC L=0.5 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 690 0 0 {name=l73 sig_type=std_logic lab=NDCM}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l75 sig_type=std_logic lab=NDCM}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Vth-tracking diode, moderate inversion} 1100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 720 0 0 {name=RFDC W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l77 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l78 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {VDC filter 50 k} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=CFDC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l80 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {VDC filter cap, 1.8 pF} 1740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=MSDC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l82 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {sleep pull-down} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 720 0 0 {name=MPFDC L=1 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 750 0 0 {name=l86 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 2460 690 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l88 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 2460 720 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {fast VDC: 16 units, 400 uA} 2380 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=RDCF W=16 L=36.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l90 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l91 sig_type=std_logic lab=NDFM}
C {devices/lab_pin.sym} 180 980 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {RDC/16: same L, 16x W (ratio within 0.05 %)} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 0 {name=MNFDC L=0.5 W=128.0 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 0 {name=l93 sig_type=std_logic lab=NDFM}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 980 0 0 {name=l95 sig_type=std_logic lab=NDFM}
C {devices/lab_pin.sym} 540 980 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MNDC x16 in fingers} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 980 0 0 {name=MTDCN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 0 {name=l97 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l98 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 820 980 0 0 {name=l99 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 860 980 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 980 0 0 {name=MTDCP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1010 0 0 {name=l101 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l102 sig_type=std_logic lab=NDF}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l103 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {fast bypass TG p, lvt: passes 0.9 V at ss_cold} 1100 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 980 0 0 {name=MPVB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l105 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l107 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {VVB branch, 1 unit, 25 uA} 1420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 980 0 0 {name=RVB W=1 L=90.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 950 0 0 {name=l109 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {sets VVB = 25 uA x RVB} 1740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 980 0 0 {name=RFVB W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l112 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l113 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {VVB filter 50 k} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 980 0 0 {name=CFVB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 950 0 0 {name=l115 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {VVB filter cap, 1.8 pF} 2380 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MSVB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l117 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l119 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {sleep pull-down} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1240 0 0 {name=MPFVB L=1 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l121 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 540 1210 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l123 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {fast VVB: 16 units, 400 uA} 460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1240 0 0 {name=RVBF W=16 L=90.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l125 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {RVB/16: same L, 16x W} 780 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1240 0 0 {name=MTVBN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1210 0 0 {name=l128 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l129 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1140 1240 0 0 {name=l130 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1180 1240 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {fast bypass TG n, lvt} 1100 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1240 0 0 {name=MTVBP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l132 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1500 1210 0 0 {name=l133 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l134 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {fast bypass TG p, lvt: passes 0.9 V at ss_cold} 1420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1240 0 0 {name=MPBB L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l136 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1820 1210 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1240 0 0 {name=l138 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 1240 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {buffer bias, 2 units, 50 uA} 1740 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1240 0 0 {name=MNBB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1210 0 0 {name=l140 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2140 1270 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=l142 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2140 1240 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {buffer tail reference, tail is 40x} 2060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1240 0 0 {name=MSBB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1210 0 0 {name=l144 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l146 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2460 1240 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {sleep pull-down, buffer off} 2380 1290 0 0 0.2 0.2 {}
