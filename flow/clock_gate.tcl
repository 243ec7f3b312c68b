# ---- fratail_seq: the RTL's clock gate as the kit's integrated clock gate (yosys, ORFS hook) ----
# fratail_cg (a latch open while CLK is low, then an AND) is the function of
# sky130_fd_sc_hd__dlclkp; the kit's cell carries its own gating checks and keeps the latch and
# the AND together. Run as SYNTH_CANONICALIZE_TCL, after the sources are read.
read_verilog -sv [file join [file dirname [info script]] fratail_cg_icg.v]
select -assert-count 1 fratail_seq/t:fratail_cg$*
chtype -set fratail_cg_icg fratail_seq/t:fratail_cg$*
delete fratail_cg$*
hierarchy -check -top $::env(DESIGN_NAME)
