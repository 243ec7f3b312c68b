* ---- fratail gate-level edges bench, start 2: the sequencer's gate-level netlist asleep ----
* Run by scripts/gl_edges.tcl before benches/gl_edges.sp: the operating point of the sequencer's
* cells with PD high and REFCLK low, as gl_edges.sp starts them. Its node voltages, with those of
* gl_edges_vco.sp, are where Newton starts in gl_edges.sp (doc/benches.md).

.include $ROOT/spice/fratail_seq_gl.spice

xdut pd refclk en enb fc fcb ready vdd 0 fratail_seq
vdd vdd 0 {vdd}
vpd pds 0 {vdd}
rpd pds pd 1k
vclk refclks 0 0
rclk refclks refclk 1k
cen en 0 50f
cenb enb 0 80f
cfc fc 0 30f
cfcb fcb 0 500f
cready ready 0 10f
.option klu
.control
op
set width=300
print all > sleep_seq.txt
echo "sleep_seq_enb = $&v(enb)"
.endc
.end
