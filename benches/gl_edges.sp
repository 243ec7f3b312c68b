* ---- fratail gate-level edges bench: wake and sleep entry with the sequencer's own cells ----
* Run by scripts/gl_edges.tcl; method in doc/benches.md. The macro with the sequencer's gate-level
* netlist on the kit's transistor cells (spice/fratail_seq_gl.spice), so that its own output cells
* drive EN, ENB, FC and FCB with their real skews and strengths. PD falls at 37.25 ns (the wake
* bench's shortest window) and rises again 420 ns later, with the oscillator running and FC low.
* Prints stress_v (the worst over the run) and its parts: wake_stress_v (from the start to PD's
* rise) and entry_stress_v (from PD's rise to the end), each with its time and device.

.param code=15 vtune=0.75
.param b3v={vdd*floor(code/8)} b2v={vdd*(floor(code/4)-2*floor(code/8))}
.param b1v={vdd*(floor(code/2)-2*floor(code/4))} b0v={vdd*(code-2*floor(code/2))}

.include $ROOT/spice/fratail.spice
.include $ROOT/spice/fratail_seq_gl.spice

xdut vdd 0 pd refclk b3 b2 b1 b0 vtune ibias outp outn ready fratail
vdd vdd 0 {vdd}
vben vbench 0 1.8
ibias vbench ibias 50u
* Pins as the plan's section 2 drives them: CMOS inputs through 1 kohm with 100 ps edges,
* VTUNE through the loop filter's last section (10 kohm, 5 pF at the pin).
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
* PD falls 1.06 ns before a REFCLK rising edge (38.263 ns), as in the wake bench, and rises at
* 457.25 ns, about 75 ns after FC has fallen.
vpd pds 0 pwl(0 {vdd} 37.15n {vdd} 37.25n 0 457.15n 0 457.25n {vdd})
rpd pds pd 1k
vclk refclks 0 pulse(0 {vdd} 7.013n 0.1n 0.1n 15.525n 31.25n)
rclk refclks refclk 1k
cop outp 0 50f
con outn 0 50f
* READY into the synthesiser's logic: 10 fF (plan, section 2)
crdy ready 0 10f
* start-up noise: the tank's 4kT/R (250 ohm differential) as a seeded staircase of 1 ns steps,
* 1.42 uA rms, the same density as 4kT/R at 2.45 GHz (doc/benches.md)
inoise xdut.tp xdut.tn dc 0 trrandom(2 1n 0 1.42u 0)
bvd vd 0 v=v(xdut.tp)-v(xdut.tn)
* The operating point is the sleep state. Newton starts at every node's level in it: the script
* writes a .nodeset line a node here, from the operating points of the two parts alone
* (gl_edges_vco.sp, gl_edges_seq.sp). From the few levels the wake bench gives, ngspice fell back
* to gmin stepping, and at ff_cold one of its trials overflowed cosh() in the kit's varactor model.

.option klu
.control
tran 10p 510n 0 10p
let vddv = mean(v(vdd))
let last = length(time) - 1
let i_entry = floor(mean(time lt 457.2n)*length(time))
let e_wake = i_entry - 1

* R5: the stress of the wake (asleep, PD's fall, the window, FC's fall, running) and of the
* sleep entry, then of the whole run
set stress_i0 = 0
set stress_i1 = "$&e_wake"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let wake_stress_v = stress_v
let wake_stress_t_ns = 1e9*stress_t
echo "wake_stress_v = $&wake_stress_v"
echo "wake_stress_t_ns = $&wake_stress_t_ns"
echo "wake stress set by $stress_at"

set stress_i0 = "$&i_entry"
set stress_i1 = "$&last"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let entry_stress_v = stress_v
let entry_stress_t_ns = 1e9*stress_t
echo "entry_stress_v = $&entry_stress_v"
echo "entry_stress_t_ns = $&entry_stress_t_ns"
echo "entry stress set by $stress_at"

set stress_i0 = 0
set stress_i1 = "$&last"
let stress_v = 0
let stress_t = 0
set stress_at = "none"
.include stress_macro.inc
let stress_t_ns = 1e9*stress_t
echo "stress_v = $&stress_v"
echo "stress_t_ns = $&stress_t_ns"
echo "stress set by $stress_at"

* The sequence did what it is meant to: the sleep state at the start, FC high through the window
* and low before the entry, the tank swinging at the entry, the sleep state again at the end;
* the edges on EN's pin below VSS and on B3's above VDD, for the record.
let s_en0 = 0
let s_enb0 = 0
let s_fc_win = 0
let s_fc_run = 0
let s_amp = 0
let s_en1 = 0
let s_enb1 = 0
let s_fc1 = 0
let s_en_min = 0
let s_b3_max = 0
meas tran s_en0 find v(xdut.en) at=30n
meas tran s_enb0 find v(xdut.enb) at=30n
meas tran s_fc_win min v(xdut.fc) from=40n to=340n
meas tran s_fc_run find v(xdut.fc) at=456n
meas tran s_amp pp v(vd) from=440n to=456n
meas tran s_en1 find v(xdut.en) at=509n
meas tran s_enb1 find v(xdut.enb) at=509n
meas tran s_fc1 find v(xdut.fc) at=509n
meas tran s_en_min min v(xdut.en)
meas tran s_b3_max max v(b3)
let sleep_start_ok = (s_en0 lt 0.1*vddv) * (s_enb0 gt 0.9*vddv)
let fc_high_window = s_fc_win gt 0.9*vddv
let fc_low_at_entry = s_fc_run lt 0.1*vddv
let amp_at_entry_mv = 1000*s_amp/2
let sleep_end_ok = (s_en1 lt 0.1*vddv) * (s_enb1 gt 0.9*vddv) * (s_fc1 gt 0.9*vddv)
let en_min_mv = 1000*s_en_min
let b3_over_vdd_mv = 1000*(s_b3_max - vddv)
echo "sleep_start_ok = $&sleep_start_ok"
echo "fc_high_window = $&fc_high_window"
echo "fc_low_at_entry = $&fc_low_at_entry"
echo "amp_at_entry_mv = $&amp_at_entry_mv"
echo "sleep_end_ok = $&sleep_end_ok"
echo "en_min_mv = $&en_min_mv"
echo "b3_over_vdd_mv = $&b3_over_vdd_mv"
.endc
.end
