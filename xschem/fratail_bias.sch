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
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=B3}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=B2}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=B1}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=B0}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=BG3}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=BG2}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=BG1}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=BG0}
T {fratail_bias (fifth cut): the macro's bias. NMOS mirror from IBIAS; one standard-Vt PMOS mirror (gate PG) for the VDC, VVB and VBB branches; VBN from the contract diode M0 through a 250 k / 20 pF filter. While FC is high each filter is bypassed by its node's own source: VDC and VVB by their running branches through bypass gates, a thick n half on FCI and an lvt p half on FCB (no scaled copies), VBN by a unity buffer of M0's node (on only while EN and FC are high). Sleep (EN/ENB, FC/FCB from the sequencer, no logic gate): every branch off and every node at a rail or tied to one. Every switch on a control whose channel can sit at the other rail is thick oxide, and the PMOS branches and MNR reach their loads through cascodes, so no 1.8 V device holds the whole supply across two terminals (R5, S2). The bank code passes a gate here (B3-B0 in, BG3-BG0 to the core): the pins while awake, VSS in sleep.} -400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {contract diode: VBN = Vgs of 4/1 at 50 uA} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MDIV L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sleep: diverts IBIAS to VSS (R10); thick oxide (its gate at VDD over IBIAS near VSS in sleep), 4/0.5: IBIAS near 0.1 V asleep (at 2/1 it sat at 0.6 V at ss_hot and M0 copied 1.9 uA into the sleep current); GA is held off it by FCI at sleep entry} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MNR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l9 sig_type=std_logic lab=ZNR}
C {devices/lab_pin.sym} 860 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {copy of M0: 50 uA into the PMOS reference PG (VDC, VVB, VBB, the cascode bias); its drain reaches PG through the cascode MNRC} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MPR L=0.5 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS reference, 10 fingers of 2/0.5 at 5 uA: L = 0.5 keeps the gate area (and PG's charge time) small} 1100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 200 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 460 0 0 {name=MSBN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 460 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {sleep pull-down of VBN, thick oxide (gate at VDD over VBN at VSS); 4/0.5 empties the filter C in tens of ns} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 460 0 0 {name=MBA L=1 W=480 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l42 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1180 490 0 0 {name=l43 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l44 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {buffer input, lvt 480/1 in 48 fingers: its Vt mismatch is nearly all of the offset, 0.27 mV sigma at this area (0.46 mV at 160/1); lvt for headroom above the tail} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 460 0 0 {name=MBB L=1 W=480 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l47 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l48 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {pair, feedback side: gate on the buffer output (VBF, through RFB), drain through MCB} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MOA L=2 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l50 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l51 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l52 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {mirror load, diode side, lvt 320/2: Vsg 0.87 V at ss_cold and 200 uA; its drain SA reaches DA through the cascode MQA} 1740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 460 0 0 {name=MOB L=2 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l54 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l55 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l56 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {mirror load, output side, matched to MOA; drain SB through MQB} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 460 0 0 {name=MPUA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 490 0 0 {name=l202 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2460 430 0 0 {name=l203 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l204 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 2460 460 0 0 {name=l205 sig_type=std_logic lab=VDD}
T {FC low: DA to VOA (thick 0.42/0.5, gate on FCI): the loads go off with VOA} 2380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPDC L=0.5 W=14.4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l58 sig_type=std_logic lab=YDC}
C {devices/lab_pin.sym} 220 690 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 720 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {VDC branch, 8 fingers of 1.8/0.5, 36 uA, drain through the cascode MPDCC} 140 770 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 720 0 0 {name=MSDC L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l71 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {sleep pull-down of VDC, thick oxide 1/0.5} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=MTDCP L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l87 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 220 950 0 0 {name=l88 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 180 980 0 0 {name=l89 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 220 980 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {VDC bypass, lvt PMOS alone 16/0.35 (passes 0.85 to 1.05 V with 0.3 V of overdrive at every corner); no n half on FC, whose channel would sit at VSS in sleep under FC at VDD} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 980 0 0 {name=MPVB L=0.5 W=240 nf=120 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l91 sig_type=std_logic lab=YVB}
C {devices/lab_pin.sym} 540 950 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 980 0 0 {name=l93 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 540 980 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {VVB branch, 120 reference fingers, 600 uA into the diode MVB, drain through the cascode MPVC} 460 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 980 0 0 {name=RFVB W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l107 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l108 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {VVB filter 50 k} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 980 0 0 {name=CFVB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 950 0 0 {name=l110 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {VVB filter cap, 1.8 pF} 2380 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1240 0 0 {name=MSVB L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l112 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l114 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {sleep pull-down on NVB, thick oxide 1/0.5: VVB follows through the bypass and RFVB, so ENB edges reach VVB only through the 50 k filter} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1240 0 0 {name=MVB L=8 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l120 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l122 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 860 1240 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {VVB load: a diode, 16 fingers of 10/8 at the branch's 600 uA, so VVB is a Vgs (0.977 to 1.059 V at every corner and crossing, bias_dc) and not a current through a resistor, which followed the resistors' absolute value (0.76 to 1.14 V); near its zero-temperature-coefficient point; about 0.4 kohm for the fast charge; flicker at 1 MHz 1.3e-17 V^2/Hz at ff_cold (the resistor string's 1.9e-17); 200/8 gave VVB 0.949 V at ss_cold and too little band at x_ss_cold_rclow} 780 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1240 0 0 {name=MTVBP L=0.35 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l136 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 2460 1210 0 0 {name=l137 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l138 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 2460 1240 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {VVB bypass p half, lvt 40/0.35: passes 1.0 to 1.1 V at ss with 0.4 V of overdrive, where the thick n half (MTVBN) has none; wide for the load of the varactor nodes still charging through the core at the end of the window (at 20/0.35 VVB ended the window 7.6 mV low at ss_cold, at 40/0.35 4.9 mV); it leaves more charge on VVB at release (open)} 2380 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPBB L=0.5 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l140 sig_type=std_logic lab=YBB}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l142 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {buffer bias, 10 reference fingers, 50 uA, drain through the cascode MPBC} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNBB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l144 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l146 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {buffer tail reference, tail is 40x} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1500 0 0 {name=MSBB L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l148 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l150 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {sleep pull-down of VBB (buffer off), thick oxide 1/0.5} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MTL L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l206 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l208 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {buffer tail: 8 fingers of M0 (4/1) at M0's gate, up to 400 uA while FC is high} 140 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=MTGSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l210 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l211 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l212 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {input TG n half, lvt 4/0.15 on FCI: GA = M0 gate while FC high (no DC current)} 460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1760 0 0 {name=MTGD L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1730 0 0 {name=l218 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1180 1790 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1760 0 0 {name=l220 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {FC low: GA to VSS slowly (thick 0.42/4, tens of ns), so TL, PA, PB follow down through the pair instead of being coupled below VSS} 1100 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1760 0 0 {name=MTBNP L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l227 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l228 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l229 sig_type=std_logic lab=VDD}
T {buffer output bypass, lvt PMOS alone 48/0.35 (R9): VBN is 0.88 to 0.92 V at every corner, 0.4 V over the lvt threshold; while running both ends sit near VBN (VBF parked by MPK); no n half on FC, whose channel would sit at VSS in sleep} 1740 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 1760 0 0 {name=MHO L=0.5 W=240 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1790 0 0 {name=l230 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2140 1730 0 0 {name=l231 sig_type=std_logic lab=VOH}
C {devices/lab_pin.sym} 2100 1760 0 0 {name=l232 sig_type=std_logic lab=ENBH}
C {devices/lab_pin.sym} 2140 1760 0 0 {name=l233 sig_type=std_logic lab=VDD}
T {buffer header, EN half (gate ENBH), thick oxide 240/0.5: with MHF, under 70 mV at 400 uA at ss_cold, so DA keeps its headroom over the cascodes} 2060 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1760 0 0 {name=MNO L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1730 0 0 {name=l234 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2460 1790 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2460 1760 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {sleep: VOA to VSS, thick oxide 1/1, weak: VOA falls over tens of ns} 2380 1810 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 2310 0 0 {name=l254 sig_type=std_logic lab=YCB}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l256 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l257 sig_type=std_logic lab=VDD}
T {cascode bias current, one reference finger on PG, 5 uA; switched by MPCS in its drain} 140 2330 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 200 2540 0 0 {name=RHO W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l300 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l301 sig_type=std_logic lab=ENBH}
C {devices/lab_pin.sym} 180 2540 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {header gate RC, about 40 k with MHO's 0.3 pF: MHO lets go of VOA only while MNO already pulls it down, so ENB's edge cannot lift VOA above VDD (20 mV over with no RC)} 140 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2540 0 0 {name=MPDA L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 2510 0 0 {name=l304 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 540 2570 0 0 {name=l305 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 500 2540 0 0 {name=l306 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 2540 0 0 {name=l307 sig_type=std_logic lab=VDD}
T {EN low: DA to VOA (thick 0.42/0.5): the loads gate rides down with VOA into sleep} 460 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2540 0 0 {name=RTL W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2510 0 0 {name=l310 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 840 2570 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2540 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {tail keeper, 100 k: TL (and through MCR the cascode gate VCG) at VSS when the buffer is off, with no gate on the node for its dips to stress; 3 uA of 400 uA while on} 780 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1160 2540 0 0 {name=RFB W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 1160 2510 0 0 {name=l322 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 1160 2570 0 0 {name=l323 sig_type=std_logic lab=VBF}
T {the amplifier's output wire, a marked metal-1 square (0.1 ohm) from its drains (VBO) to all it drives (VBF: MBB's gate, the output TG, MSBO): the stability bench opens it and injects there, which breaks the feedback through MBB and the slow one through RFBN and M0 at once} 1100 2590 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 2850 0 0 {name=MPBC L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2880 0 0 {name=l348 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2820 0 0 {name=l350 sig_type=std_logic lab=YBB}
C {devices/lab_pin.sym} 220 2850 0 0 {name=l351 sig_type=std_logic lab=VDD}
T {VBB branch cascode, gate on VSS: in sleep MPBB keeps about 1.5 V (YBB near |Vtp|, not VSS), so PG at VDD over VBB at VSS is never across one device; 20/0.15, 40 mV at 50 uA} 140 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2850 0 0 {name=MPVC L=0.15 W=120 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2880 0 0 {name=l352 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 500 2850 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2820 0 0 {name=l354 sig_type=std_logic lab=YVB}
C {devices/lab_pin.sym} 540 2850 0 0 {name=l355 sig_type=std_logic lab=VDD}
T {VVB branch cascode, gate on VSS: keeps MPVB off the full supply in sleep and PG edges off NVB; 120/0.15 drops about 40 mV at 600 uA} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2850 0 0 {name=MPDCC L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2880 0 0 {name=l356 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 2820 0 0 {name=l358 sig_type=std_logic lab=YDC}
C {devices/lab_pin.sym} 860 2850 0 0 {name=l359 sig_type=std_logic lab=VDD}
T {VDC branch cascode, gate on VSS (as MPBC)} 780 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2850 0 0 {name=MNRC L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2820 0 0 {name=l360 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1140 2850 0 0 {name=l361 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l362 sig_type=std_logic lab=ZNR}
C {devices/lab_pin.sym} 1180 2850 0 0 {name=l363 sig_type=std_logic lab=VSS}
T {MNR cascode, gate on VDD: in sleep PG is at VDD and MNR keeps VDD - Vt, not the full supply} 1100 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 2850 0 0 {name=MPCS L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2880 0 0 {name=l364 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 1460 2850 0 0 {name=l365 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 1500 2820 0 0 {name=l366 sig_type=std_logic lab=YCB}
C {devices/lab_pin.sym} 1500 2850 0 0 {name=l367 sig_type=std_logic lab=VDD}
T {cascode-bias switch, thick oxide, on while FC is high: VCG and the cascodes are off while running} 1420 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2850 0 0 {name=MPK L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2820 0 0 {name=l368 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1780 2850 0 0 {name=l369 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 1820 2880 0 0 {name=l370 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1820 2850 0 0 {name=l371 sig_type=std_logic lab=VSS}
T {FC low: parks the buffer output VBF at VBB (about 0.93 V, near VBN), so the output TG sees about VBN at both ends while running; VBB, the buffer tail diode, takes the current of the amplifier as it turns off (parked on M0 node it pulled IBIAS 116 mV down at FC release); thick 1/0.5} 1740 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 2850 0 0 {name=MHF L=0.5 W=240 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2880 0 0 {name=l372 sig_type=std_logic lab=VOH}
C {devices/lab_pin.sym} 2100 2850 0 0 {name=l373 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 2140 2820 0 0 {name=l374 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 2850 0 0 {name=l375 sig_type=std_logic lab=VDD}
T {header, FC half, thick oxide 80/0.5: VOA (and DA, VBO) off while running} 2060 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 2850 0 0 {name=MNF L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 2820 0 0 {name=l376 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 2420 2850 0 0 {name=l377 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 2460 2880 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 2850 0 0 {name=l379 sig_type=std_logic lab=VSS}
T {FC low: VOA to VSS (as MNO)} 2380 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3110 0 0 {name=CYVB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3080 0 0 {name=l380 sig_type=std_logic lab=YVB}
C {devices/lab_pin.sym} 200 3140 0 0 {name=l381 sig_type=std_logic lab=VSS}
T {YVB hold, 1 pF: PG falling 1 V at wake couples through MPVB (about 0.1 pF) into YVB, which floats near |Vtp| in sleep; bare, it went to -0.2 V} 140 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3110 0 0 {name=CYDC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 3080 0 0 {name=l382 sig_type=std_logic lab=YDC}
C {devices/lab_pin.sym} 520 3140 0 0 {name=l383 sig_type=std_logic lab=VSS}
T {YDC hold, 0.25 pF (as CYVB, for MPDC)} 460 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3110 0 0 {name=CYBB model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3080 0 0 {name=l384 sig_type=std_logic lab=YBB}
C {devices/lab_pin.sym} 840 3140 0 0 {name=l385 sig_type=std_logic lab=VSS}
T {YBB hold, 0.25 pF (as CYVB, for MPBB)} 780 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 2850 0 0 {name=RFCI W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 2820 0 0 {name=l386 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2760 2880 0 0 {name=l387 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 2740 2850 0 0 {name=l388 sig_type=std_logic lab=VSS}
T {FCI: FC through 100 k with CFCI (1 pF) for the gates of MTGSN and MPUA: the kick of GA and IBIAS rising at wake (through MTGSN, 5 fF) lands on FCI and reaches the FC net, which the core shares, spread over 100 ns (0.03 mV through its 1 k driver instead of 0.5 mV)} 2700 2900 0 0 0.2 0.2 {}
T {sleep: PG to VDD, every PMOS branch off; thick oxide (gate at VSS against PG at VDD), 1/0.5 with no DC current} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 2850 0 0 {name=CFCI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3080 2820 0 0 {name=l389 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 3080 2880 0 0 {name=l390 sig_type=std_logic lab=VSS}
T {FCI hold, 1 pF (with RFCI, 100 ns)} 3020 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3370 0 0 {name=MQA L=0.5 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l391 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 180 3370 0 0 {name=l392 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 3340 0 0 {name=l393 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 220 3370 0 0 {name=l394 sig_type=std_logic lab=VDD}
T {mirror cascode, diode side, lvt 320/0.5 (S10): with MQB on the same gate, MOA and MOB see equal Vsd (VOA - SA = VOA - SB) whatever DA and VBO do} 140 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3370 0 0 {name=MQB L=0.5 W=320 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3400 0 0 {name=l395 sig_type=std_logic lab=VBO}
C {devices/lab_pin.sym} 500 3370 0 0 {name=l396 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 540 3340 0 0 {name=l397 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 540 3370 0 0 {name=l398 sig_type=std_logic lab=VDD}
T {mirror cascode, output side, matched to MQA} 460 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 3370 0 0 {name=MQD L=0.5 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 3400 0 0 {name=l399 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l400 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 860 3340 0 0 {name=l401 sig_type=std_logic lab=VOA}
C {devices/lab_pin.sym} 860 3370 0 0 {name=l402 sig_type=std_logic lab=VDD}
T {cascode gate: diode 5/0.5 at 50 uA, an overdrive about 0.3 V above the mirror loads, so VOA - SA stays near 0.2 to 0.35 V at every corner and both cascodes stay saturated (VBO near 0.9 V at ss_cold)} 780 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3370 0 0 {name=MQS L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3340 0 0 {name=l403 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1140 3370 0 0 {name=l404 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l405 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 3370 0 0 {name=l406 sig_type=std_logic lab=VSS}
T {cascode gate current: a copy of M0 (4/1, 50 uA) on GA, so it flows only while the buffer is on} 1100 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3630 0 0 {name=MPV L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l411 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 3630 0 0 {name=l412 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 540 3660 0 0 {name=l413 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l414 sig_type=std_logic lab=VSS}
T {FC low: parks the mirror cascodes gate VCP at VBB (about 0.93 V, the buffer tail diode, which can take the kick), so MQB is off and no current leaves M0 node through VBO (parked there by MPK), MQB, MOB to VOA at VSS; parked at M0 node it dumped its 1.8 pF of gates there at FC release; thick 1/0.5} 460 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 3630 0 0 {name=RFCBD W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 3600 0 0 {name=l418 sig_type=std_logic lab=FCB}
C {devices/lab_pin.sym} 1160 3660 0 0 {name=l419 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 1140 3630 0 0 {name=l420 sig_type=std_logic lab=VSS}
T {FCBD: FCB through 100 k with CFCBD (1 pF), as FCI: the buffer turns off after its output TG (MTBNP, on FCB) has opened and after its input n half (MTGSN, on FCI) has let go of M0 node, so MTGD pulling GA down never loads IBIAS (it pulled IBIAS 80 mV down at FC release)} 1100 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 3630 0 0 {name=CFCBD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3600 0 0 {name=l421 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 1480 3660 0 0 {name=l422 sig_type=std_logic lab=VSS}
T {FCBD hold, 1 pF} 1420 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3890 0 0 {name=MTGSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3920 0 0 {name=l425 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 180 3890 0 0 {name=l426 sig_type=std_logic lab=GSP}
C {devices/lab_pin.sym} 220 3860 0 0 {name=l427 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 3890 0 0 {name=l428 sig_type=std_logic lab=VDD}
T {input TG p half, lvt 4/0.35: at ss_cold the n half sits at its threshold and TL rising at wake lifted GA 0.17 V over IBIAS through the pair; its gate GSP is VSS while FC is high and FCBD - Vt (about 1.3 V) while running, never VDD over GA at VSS} 140 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3890 0 0 {name=MGD L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 3860 0 0 {name=l429 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 500 3890 0 0 {name=l430 sig_type=std_logic lab=FCBD}
C {devices/lab_pin.sym} 540 3920 0 0 {name=l431 sig_type=std_logic lab=GSP}
C {devices/lab_pin.sym} 540 3890 0 0 {name=l432 sig_type=std_logic lab=VSS}
T {GSP while running: a thick diode from FCBD, no DC current, so GSP sits a threshold below FCBD} 460 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 3890 0 0 {name=MGP L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 3860 0 0 {name=l433 sig_type=std_logic lab=GSP}
C {devices/lab_pin.sym} 820 3890 0 0 {name=l434 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 860 3920 0 0 {name=l435 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 3890 0 0 {name=l436 sig_type=std_logic lab=VSS}
T {GSP to VSS while FC is high (thick 0.42/1)} 780 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 3890 0 0 {name=MTVBN L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3860 0 0 {name=l437 sig_type=std_logic lab=NVB}
C {devices/lab_pin.sym} 1140 3890 0 0 {name=l438 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 1180 3920 0 0 {name=l439 sig_type=std_logic lab=VVB}
C {devices/lab_pin.sym} 1180 3890 0 0 {name=l440 sig_type=std_logic lab=VSS}
T {VVB bypass n half, thick oxide 16/0.5 on FCI: carries VVB from 0 up to about 0.8 V at wake, where the lvt p half has no overdrive (alone, VVB lagged NVB by 0.6 V at ss_cold and the varactor nodes ended the window 10 mV low); opens about 40 ns after FC, with NVB quiet, so its charge drains to NVB} 1100 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 3890 0 0 {name=MTDCN L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3860 0 0 {name=l441 sig_type=std_logic lab=NDC}
C {devices/lab_pin.sym} 1460 3890 0 0 {name=l442 sig_type=std_logic lab=FCI}
C {devices/lab_pin.sym} 1500 3920 0 0 {name=l443 sig_type=std_logic lab=VDC}
C {devices/lab_pin.sym} 1500 3890 0 0 {name=l444 sig_type=std_logic lab=VSS}
T {VDC bypass n half, thick oxide 8/0.5 on FCI (as MTVBN)} 1420 3940 0 0 0.2 0.2 {}
T {The bank code's gate (issue 14): B3-B0 reach the core as BG3-BG0, passed by a thick pfet while awake and held at VSS by a resistor otherwise, so that no 1.8 V device holds a bank pin: with the pins on the bank switches' gates (Msw, nfet_01v8), a high bit held gate to channel at exactly VDD in sleep, and a 0.18 mV bump on B0 (the sequencer's ENB overshooting VDD through Mpl's gate) read 1.9801 V at ff (gl_edges). Each bit is a thick pfet and a poly resistor; neither carries current in sleep.} 200 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 4150 0 0 {name=MBGP3 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 4120 0 0 {name=l601 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 220 4180 0 0 {name=l602 sig_type=std_logic lab=BG3}
C {devices/lab_pin.sym} 180 4150 0 0 {name=l603 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 4150 0 0 {name=l604 sig_type=std_logic lab=VDD}
T {B3's gate, thick pfet 8/0.5 on ENB: passes a high bit while awake; its on-resistance with the lift's and RBG3's current leaves BG 23 to 25 mV under B (tt, ss_cold, ff_hot)} 140 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4150 0 0 {name=MBGP2 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 4120 0 0 {name=l613 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 540 4180 0 0 {name=l614 sig_type=std_logic lab=BG2}
C {devices/lab_pin.sym} 500 4150 0 0 {name=l615 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 4150 0 0 {name=l616 sig_type=std_logic lab=VDD}
T {B2's gate, thick pfet 8/0.5 on ENB: passes a high bit while awake; its on-resistance with the lift's and RBG2's current leaves BG 23 to 25 mV under B (tt, ss_cold, ff_hot)} 460 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 4150 0 0 {name=MBGP1 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 4120 0 0 {name=l625 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 860 4180 0 0 {name=l626 sig_type=std_logic lab=BG1}
C {devices/lab_pin.sym} 820 4150 0 0 {name=l627 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 860 4150 0 0 {name=l628 sig_type=std_logic lab=VDD}
T {B1's gate, thick pfet 8/0.5 on ENB: passes a high bit while awake; its on-resistance with the lift's and RBG1's current leaves BG 23 to 25 mV under B (tt, ss_cold, ff_hot)} 780 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 4150 0 0 {name=MBGP0 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4120 0 0 {name=l637 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1180 4180 0 0 {name=l638 sig_type=std_logic lab=BG0}
C {devices/lab_pin.sym} 1140 4150 0 0 {name=l639 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 4150 0 0 {name=l640 sig_type=std_logic lab=VDD}
T {B0's gate, thick pfet 8/0.5 on ENB: passes a high bit while awake; its on-resistance with the lift's and RBG0's current leaves BG 23 to 25 mV under B (tt, ss_cold, ff_hot)} 1100 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 4410 0 0 {name=RBG3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 4380 0 0 {name=l701 sig_type=std_logic lab=BG3}
C {devices/lab_pin.sym} 200 4440 0 0 {name=l702 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 4410 0 0 {name=l703 sig_type=std_logic lab=VSS}
T {BG3 to VSS, 500 kohm: holds a low bit's gate (the p half passes no low level) and empties BG in sleep, with no current there; 4 uA from a high pin while awake. A thick nfet half and pull-down in its place were fully on with no drain voltage, where the kit gives a negative thermal noise (pnoise, ff_cold)} 140 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 4410 0 0 {name=RBG2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 4380 0 0 {name=l704 sig_type=std_logic lab=BG2}
C {devices/lab_pin.sym} 520 4440 0 0 {name=l705 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 4410 0 0 {name=l706 sig_type=std_logic lab=VSS}
T {BG2 to VSS, 500 kohm: holds a low bit's gate (the p half passes no low level) and empties BG in sleep, with no current there; 4 uA from a high pin while awake. A thick nfet half and pull-down in its place were fully on with no drain voltage, where the kit gives a negative thermal noise (pnoise, ff_cold)} 460 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 4410 0 0 {name=RBG1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 4380 0 0 {name=l707 sig_type=std_logic lab=BG1}
C {devices/lab_pin.sym} 840 4440 0 0 {name=l708 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 4410 0 0 {name=l709 sig_type=std_logic lab=VSS}
T {BG1 to VSS, 500 kohm: holds a low bit's gate (the p half passes no low level) and empties BG in sleep, with no current there; 4 uA from a high pin while awake. A thick nfet half and pull-down in its place were fully on with no drain voltage, where the kit gives a negative thermal noise (pnoise, ff_cold)} 780 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 4410 0 0 {name=RBG0 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 4380 0 0 {name=l710 sig_type=std_logic lab=BG0}
C {devices/lab_pin.sym} 1160 4440 0 0 {name=l711 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 4410 0 0 {name=l712 sig_type=std_logic lab=VSS}
T {BG0 to VSS, 500 kohm: holds a low bit's gate (the p half passes no low level) and empties BG in sleep, with no current there; 4 uA from a high pin while awake. A thick nfet half and pull-down in its place were fully on with no drain voltage, where the kit gives a negative thermal noise (pnoise, ff_cold)} 1100 4460 0 0 0.2 0.2 {}
