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
T {fratail_bias (third cut): NMOS mirror from IBIAS; one standard-Vt PMOS mirror (gate PG) feeds the VDC, VVB and VBB branches and, through the FC gate switch, their fast-charge twins (same gate, finger geometry and drain voltage). VBN: the contract diode M0 through a 250 k / 20 pF filter (corner near 30 kHz; the filter R's own noise sets about 2 nV/rtHz at 1 MHz). Fast VBN: a unity buffer of M0's own node, on only while FC and EN are high, so the value at FC release is the contract voltage plus the buffer's offset (below 1 mV), not a replica whose current copies carried the drain-voltage errors of MNR and the PMOS mirror (-1.5 % at ss_cold in the second cut). Power-down by EN/ENB, FC/FCB from the sequencer, no logic gate.} -400 -160 0 0 0.2 0.2 {}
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
T {copy of M0: 50 uA into the PMOS reference PG (VDC, VVB, VBB only; VBN's fast path no longer copies currents)} 780 250 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=RFBN W=0.35 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l33 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 200 490 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 460 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {VBN filter R, 250 k: with MCBN a corner near 30 kHz, so the diode's noise is 30 dB down at 1 MHz and this R's own noise, 4kT/(w^2 R C^2), falls as 1/R} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MCBN L=4 W=720 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 490 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 460 0 0 {name=l200 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 460 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {VBN filter C, MOS gate, about 20 pF in 2900 um2 (a MIM would take 10000 um2): VBN is a diode's Vgs, so this gate is always inverted as far as M0; no drain current, so no flicker} 460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MSBN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 460 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {sleep pull-down: 4/0.5 empties the filter C in tens of ns; L = 0.5 keeps its leak through RFBN off VBN} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 460 0 0 {name=MBA L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l42 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1180 490 0 0 {name=l43 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l44 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {fast VBN: unity buffer of M0's own node (the contract voltage itself), on only while FC and EN are high. Pair 160/1 in 16 fingers: large area for a small offset; lvt for headroom above the tail} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 460 0 0 {name=MBB L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l47 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l48 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {pair, feedback side: gate on the buffer output VBO, drain through MCB} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MOA L=4 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l50 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l51 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l52 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {mirror load, diode side, lvt for headroom at ss_cold (DA above the cascodes); L = 4 keeps the offset from its Vsd against MOB (DA - VBO from -0.38 to +0.29 V) below 1 mV} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 460 0 0 {name=MOB L=4 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l54 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l55 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l56 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {mirror load, output side: sources up to the tail current into VBO} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 460 0 0 {name=MPUA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 490 0 0 {name=l202 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2460 430 0 0 {name=l203 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l204 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2460 460 0 0 {name=l205 sig_type=std_logic lab=VDD}
T {FC low: DA to VOA, loads off} 2380 510 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1240 0 0 {name=MTVBP L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l136 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2460 1210 0 0 {name=l137 sig_type=std_logic lab=NVF}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l138 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 2460 1240 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {fast bypass TG p, lvt: passes 1.03 V at ss_cold. W = 10 (was 16) balances its charge injection against the n half: VVB residual 2.06 mV ss_hot, -2.04 mV ff_cold (at 16: 3.26 mV ss_hot)} 2380 1290 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MTL L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l206 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l208 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {buffer tail: 8 fingers of M0 (4/1) at M0's gate, up to 400 uA while FC is high} 140 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=MTGSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l210 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l211 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l212 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {input TG n, lvt: GA = M0's gate while FC high (gates of MBA, MCA, MCB, MTL; no DC current). It opens at FC's edge, so the buffer's turn-off does not kick M0's node} 460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1760 0 0 {name=MTGSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l214 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l215 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l216 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l217 sig_type=std_logic lab=VDD}
T {tail gate TG p half, lvt} 780 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1760 0 0 {name=MTGD L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1730 0 0 {name=l218 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1180 1790 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1760 0 0 {name=l220 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {FC low: GA to VSS slowly (4/0.42, tens of ns), so TL, PA, PB follow down through the pair instead of being coupled below VSS} 1100 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1760 0 0 {name=MTBNN L=0.35 W=48 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l222 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l223 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1460 1760 0 0 {name=l224 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 1500 1760 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {buffer output TG n, standard Vt: off, with VBO at VSS, it leaks nA-less into VBN (an lvt one put 9 nA through RFBN at ff_hot, -2.3 mV); opens at FC's edge, before the buffer's own nodes move} 1420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1760 0 0 {name=MTBNP L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l227 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l228 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l229 sig_type=std_logic lab=VDD}
T {buffer output TG p (R9), lvt: carries the charge at ss_cold, where the n half barely conducts at 0.9 V; off hard (gate at VDD, both ends below 1 V)} 1740 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1760 0 0 {name=MHO L=0.35 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1790 0 0 {name=l230 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2140 1730 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 1760 0 0 {name=l232 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2140 1760 0 0 {name=l233 sig_type=std_logic lab=VDD}
T {buffer supply header, standard Vt, 80/0.35: in sleep it stops the lvt loads' leak (about 2 nA/um at ff_hot). At L = 0.15 it leaked 1.7 uA itself at ff_hot; at 160/0.5 its channel charge lifted VOA 60 mV over VDD at sleep entry} 2060 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1760 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1730 0 0 {name=l234 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2460 1790 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2460 1760 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {sleep: VOA to VSS, so the header's drain never floats (ENB's edge lifted a floating one before)} 2380 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2020 0 0 {name=MSBO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l238 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l240 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {FC low: VBO to VSS; the lvt output TG then sees its gates at the rail beyond both its ends (off hard)} 140 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2020 0 0 {name=MCA L=0.5 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1990 0 0 {name=l246 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 540 2050 0 0 {name=l247 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 500 2020 0 0 {name=l248 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 540 2020 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {pair cascode, lvt 160/0.5: both pair drains sit at VCG - Vgs, about 0.2 V above TL, equal whatever DA and VBO do} 460 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2020 0 0 {name=MCB L=0.5 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1990 0 0 {name=l250 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 860 2050 0 0 {name=l251 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l252 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 860 2020 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {pair cascode, output side} 780 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=MPCB L=0.5 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2310 0 0 {name=l254 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l256 sig_type=std_logic lab=PGF}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l257 sig_type=std_logic lab=VDD}
T {cascode bias current: one reference finger on PGF, 5 uA while FC and EN are high (taken from DA it deadlocked at start-up: no VCG, no pair current, no DA)} 140 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2280 0 0 {name=MCR L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2250 0 0 {name=l258 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 540 2310 0 0 {name=l259 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 500 2280 0 0 {name=l260 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 540 2280 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {cascode gate: VCG = TL + Vgs of 1/2 lvt at 5 uA, about 0.2 V more than the cascodes' Vgs at 180 uA} 460 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2280 0 0 {name=CVOA model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2250 0 0 {name=l262 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 840 2310 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {VOA decoupling, 6.3 pF MIM (linear in sleep and awake): without it ENB's edges pushed VOA through the header's Cgd to 2.3 V and -0.5 V} 780 2330 0 0 0.2 0.2 {}
