* Stand-in leaf cells for developing the pnoise and shaping benches before the real cells
* exist in build/. Same ports and inner net names as the planned fratail_core (CS, G1, G2, V1,
* V2), deliberately simple; not product IP and never signed off.
.subckt fratail_core TP TN VTUNE B3 B2 B1 B0 VBN VDC VVB EN ENB FC FCB VDD VSS
* cross-coupled pair
XM1 TP TN CS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12
XM2 TN TP CS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12
* shaping tail: gates from the tank through Cdc, DC from VDC through Rdc
XMc1 CS G1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2
XMc2 CS G2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2
Cdc1 TP G1 300f
Cdc2 TN G2 300f
Rdc1 G1 VDC 40k
Rdc2 G2 VDC 40k
* quiescent tail
XMb1 CS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5
XMb2 CS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5
Csh CS VSS 1p
* varactors, MIM-coupled, biased from VVB through Rvb
XCc1 TP V1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCc2 TN V2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCv1 V1 VTUNE VSS sky130_fd_pr__cap_var_lvt W=10 L=1 vm=20
XCv2 V2 VTUNE VSS sky130_fd_pr__cap_var_lvt W=10 L=1 vm=20
Rvb1 V1 VVB 200k
Rvb2 V2 VVB 200k
* 4-bit bank: MIM pairs joined by an NMOS switch, bit i weight 2^i
XCbp0 TP BP0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XCbn0 TN BN0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XS0 BP0 B0 BN0 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15
XCbp1 TP BP1 sky130_fd_pr__cap_mim_m3_1 W=8 L=16
XCbn1 TN BN1 sky130_fd_pr__cap_mim_m3_1 W=8 L=16
XS1 BP1 B1 BN1 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15
XCbp2 TP BP2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCbn2 TN BN2 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XS2 BP2 B2 BN2 VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15
XCbp3 TP BP3 sky130_fd_pr__cap_mim_m3_1 W=16 L=32
XCbn3 TN BN3 sky130_fd_pr__cap_mim_m3_1 W=16 L=32
XS3 BP3 B3 BN3 VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15
Rbp0 BP0 VSS 100k
Rbn0 BN0 VSS 100k
Rbp1 BP1 VSS 100k
Rbn1 BN1 VSS 100k
Rbp2 BP2 VSS 100k
Rbn2 BN2 VSS 100k
Rbp3 BP3 VSS 100k
Rbn3 BN3 VSS 100k
* fixed tank capacitance (wire loads and the rest)
Cfp TP VSS 2.75p
Cfn TN VSS 2.75p
.ends fratail_core

.subckt fratail_bias IBIAS EN ENB FC FCB VBN VDC VVB VBB VDD VSS
XMd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
Rf IBIAS VBN 20k
Cf VBN VSS 5p
Rd1 VDD VDC 100k
Rd2 VDC VSS 60k
Cd VDC VSS 5p
Rv1 VDD VVB 100k
Rv2 VVB VSS 100k
Cv VVB VSS 5p
Rbb VBB VSS 1meg
.ends fratail_bias

.subckt fratail_buf TP TN VBB OUTP OUTN VDD VSS
Rop OUTP VDD 10k
Ron OUTN VDD 10k
.ends fratail_buf
