# ---- merge_parallel.tcl IN OUT: the core's extraction with its parallel fingers as one device ----
# Magic writes each finger of the drawn core as its own instance (84 varactor fingers a side,
# the pair's and tail's units), and each cap_var_lvt is a subcircuit of nonlinear behavioural
# elements, so the flat netlist simulated about seven times slower than the schematic. Devices
# of one model and size on the same nets (a MOSFET's drain and source in either order) become
# one instance with m = their count, written with a terminal on the body's net as the source,
# else with the first finger's drain and source; a MOSFET's junction areas and perimeters
# become their mean, so that m times each is the drawn sum. Nothing else changes: wiring capacitance, series
# resistor segments and every net stay as extracted. Run by make (layout/core.mk).
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: tclsh merge_parallel.tcl IN OUT"; exit 2 }
if {[catch {open $in} ch]} { puts stderr "merge_parallel: cannot read $in"; exit 1 }
set lines [split [read $ch] \n]; close $ch

set head {}; set tail {}; set other {}
set order {}; array set group {}
set nx 0
foreach line $lines {
    if {![string match {X*} $line]} {
        if {[llength $order] == 0 && [llength $other] == 0 && ![string match {C*} $line]} {
            lappend head $line
        } elseif {[string match {.ends*} $line]} {
            lappend tail $line
        } else {
            lappend other $line
        }
        continue
    }
    incr nx
    set f [regexp -all -inline {\S+} $line]
    set mi [lsearch -regexp $f {^sky130_}]
    if {$mi < 0} { puts stderr "merge_parallel: no kit model on: $line"; exit 1 }
    set nets [lrange $f 1 [expr {$mi - 1}]]
    set model [lindex $f $mi]
    set p [dict create]
    foreach kv [lrange $f [expr {$mi + 1}] end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $kv -> k v]} {
            puts stderr "merge_parallel: cannot read '$kv' on: $line"; exit 1
        }
        dict set p [string tolower $k] $v
    }
    if {[dict exists $p m] && [dict get $p m] != 1} {
        puts stderr "merge_parallel: a multiplier is already set on: $line"; exit 1
    }
    set fet [string match {*fet*} $model]
    set gnets $nets
    if {$fet} {
        if {[llength $nets] != 4} { puts stderr "merge_parallel: a MOSFET without 4 nets: $line"; exit 1 }
        lassign $nets d g s b
        # grouped by the unordered pair; written in the order of the group's first finger
        set gnets [list [lindex [lsort [list $d $s]] 0] $g [lindex [lsort [list $d $s]] 1] $b]
        if {[info exists first($gnets)] && $first($gnets) ne $nets} {
            set nets [list $s $g $d $b]
            foreach {x y} {ad as pd ps} {
                if {[dict exists $p $x] && [dict exists $p $y]} {
                    set t [dict get $p $x]; dict set p $x [dict get $p $y]; dict set p $y $t
                }
            }
        } elseif {![info exists first($gnets)]} {
            # a terminal on the body's net is the source, as the schematic draws it
            if {$d eq $b && $s ne $b} {
                set nets [list $s $g $d $b]
                foreach {x y} {ad as pd ps} {
                    if {[dict exists $p $x] && [dict exists $p $y]} {
                        set t [dict get $p $x]; dict set p $x [dict get $p $y]; dict set p $y $t
                    }
                }
            }
            set first($gnets) $nets
        }
    }
    set size {}
    foreach k [lsort [dict keys $p]] {
        if {$fet && $k in {ad as pd ps}} continue
        lappend size $k=[dict get $p $k]
    }
    set key [list $gnets $model $size]
    if {![info exists group($key)]} {
        lappend order $key
        set group($key) [list 0 [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]]
    }
    lassign $group($key) n sums
    incr n
    if {$fet} {
        foreach k {ad as pd ps} {
            if {[dict exists $p $k]} { dict set sums $k [expr {[dict get $sums $k] + [dict get $p $k]}] }
        }
    }
    set group($key) [list $n $sums]
}
if {$nx == 0} { puts stderr "merge_parallel: no device in $in"; exit 1 }

set o [open $out w]
puts $o "* Written by layout/merge_parallel.tcl from $in: parallel fingers merged (m); do not edit."
foreach line $head { puts $o $line }
set i 0
foreach key $order {
    lassign $key gnets model size
    lassign $group($key) n sums
    set nets [expr {[info exists first($gnets)] ? $first($gnets) : $gnets}]
    set extra {}
    if {[string match {*fet*} $model]} {
        foreach k {ad as pd ps} {
            lappend extra $k=[format %.6g [expr {[dict get $sums $k] / $n}]]
        }
    }
    puts $o [join [concat X$i $nets $model $extra $size m=$n] " "]
    incr i
}
foreach line $other { puts $o $line }
foreach line $tail { puts $o $line }
close $o
puts "merge_parallel: $nx instances into $i"
