* ---- fratail gate-level edges bench, start 1: the analog blocks asleep, held by sources ----
* Run by scripts/gl_edges.tcl before benches/gl_edges.sp: the operating point of fratail_vco in
* the sleep state (EN 0, ENB 1, FC 1, FCB 0 through 1 kohm) with the pins of gl_edges.sp. Its node
* voltages, with those of gl_edges_seq.sp, are where Newton starts in gl_edges.sp (doc/benches.md).

.param code=15 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}

.include $ROOT/spice/fratail.spice

xdut tp tn vdd 0 b3 b2 b1 b0 vtune ibias outp outn en enb fc fcb fratail_vco
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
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
ven ens 0 0
venb enbs 0 {vdd}
vfc fcs 0 {vdd}
vfcb fcbs 0 0
ren ens en 1k
renb enbs enb 1k
rfc fcs fc 1k
rfcb fcbs fcb 1k
cop outp 0 50f
con outn 0 50f
.nodeset v(tp)={vdd} v(tn)={vdd} v(xdut.xcore.v1)=0 v(xdut.xcore.v2)=0
.nodeset v(xdut.xcore.na0)=0 v(xdut.xcore.nb0)=0 v(xdut.xcore.nm0)=0 v(xdut.xcore.na1)=0 v(xdut.xcore.nb1)=0 v(xdut.xcore.nm1)=0 v(xdut.xcore.na2)=0 v(xdut.xcore.nb2)=0 v(xdut.xcore.nm2)=0 v(xdut.xcore.na3)=0 v(xdut.xcore.nb3)=0 v(xdut.xcore.nm3)=0
.option klu
.control
op
set width=300
print all > sleep_vco.txt
echo "sleep_vco_fc = $&v(fc)"
.endc
.end
