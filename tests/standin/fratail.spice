* Stand-in for spice/fratail.spice (the lead's): the same fratail_vco interface.
.subckt fratail_vco TP TN VDD VSS B3 B2 B1 B0 VTUNE IBIAS OUTP OUTN EN ENB FC FCB
xcore TP TN VTUNE B3 B2 B1 B0 VBN VDC VVB EN ENB FC FCB VDD VSS fratail_core
xind TP TN VDD VSS fratail_ind
xbias IBIAS EN ENB FC FCB VBN VDC VVB VBB VDD VSS fratail_bias
xbuf TP TN VBB OUTP OUTN VDD VSS fratail_buf
.ends fratail_vco
