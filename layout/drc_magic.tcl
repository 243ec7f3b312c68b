# ---- Magic's full DRC on the core's GDS: DRCCOUNT, VARTAP, OTHER and a WHY line a rule --------
# The kit's deck counts a varactor's channel (Magic type varactor) among the n taps, so every
# cap_var_lvt finger, the kit's own generator cell alone included, reads "All taps must be
# contacted (licon.16)"; KLayout's deck passes the same fingers. Each licon.16 box is therefore
# looked up in a flat copy: one that is exactly a varactor channel is counted in VARTAP (a rule-deck
# item, reported as unmet by make core), any other box in OTHER with every other rule's errors.
gds read $env(GDS)
load fratail_core
select top cell
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
set res [drc listall why]
snap internal
flatten fratail_core_flat
load fratail_core_flat
drc off
set vartap 0; set other 0
foreach {why boxes} $res {
  set nv 0
  foreach b $boxes {
    set isvar 0
    if {[string match "*(licon.16)*" $why]} {
      box values {*}$b
      select clear
      select area varactor
      set isvar [expr {[select bbox] eq $b}]
      select clear
    }
    if {$isvar} { incr nv } else { incr other }
  }
  incr vartap $nv
  puts "WHY [llength $boxes] ($nv on varactor channels) $why  at [lmap v [lindex $boxes 0] {expr {$v/200.0}}] um"
}
puts "DRCCOUNT $total"
puts "VARTAP $vartap"
puts "OTHER $other"
quit -noprompt
