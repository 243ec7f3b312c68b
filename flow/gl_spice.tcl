#!/usr/bin/env tclsh
# ---- gl_spice.tcl: a structural Verilog netlist of kit cells as a SPICE subcircuit ----
# tclsh flow/gl_spice.tcl NETLIST.v CELLS.spice OUT.spice TOP "vport=PORT ..." "SUPPLY GROUND"
# Sourced, it defines gl::convert (tests/gl_spice.test). Any construct it does not read, a cell
# that CELLS.spice lacks or a pin that the cell lacks is an error, and no file is written.

namespace eval gl {}

proc gl::slurp {path} {
    set ch [open $path]; set t [read $ch]; close $ch; return $t
}

# {cell {ports PORTS devices N}} for every .subckt of a SPICE library (continuations joined).
proc gl::cells {text} {
    set cells {}
    set cur ""
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
            dict set cells $cur [dict create ports $ports devices 0]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index $k 0] ne "."} {
            dict set cells $cur devices [expr {[dict get $cells $cur devices] + 1}]
        }
    }
    return $cells
}

# A SPICE node or instance name from a Verilog identifier (escaped ones included).
proc gl::name {id} {
    set n [regsub -all {[^A-Za-z0-9_]} [string trimleft $id \\] _]
    return [expr {$n eq "" ? "_" : $n}]
}

# The top module's instances: a list of {cell instance {pin net ...}}. Nets are Verilog names.
proc gl::instances {text top} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    if {![regexp -indices "(^|\\s)module\\s+$top\\s*\\(" $text at]} { error "no module $top" }
    set from [expr {[lindex $at 1] + 1}]
    set close [string first ")" $text $from]
    set end [string first "endmodule" $text $close]
    if {$close < 0 || $end < 0} { error "module $top has no end" }
    set ports [regexp -inline -all {[^\s,]+} [string range $text $from [expr {$close - 1}]]]
    set body " [string range $text [expr {$close + 1}] [expr {$end - 1}]]"
    set found {}
    # statements end at ';' outside escaped names (an escaped name ends at white space)
    set stmts {}
    set cur ""
    foreach tok [regexp -inline -all {\\\S+\s|[^\\;]+|;} $body] {
        if {$tok eq ";"} { lappend stmts [string trim $cur]; set cur "" } else { append cur $tok }
    }
    if {[string trim $cur] ne ""} { error "statement without ';' in $top" }
    foreach s $stmts {
        if {$s eq ""} continue
        set kw [lindex [regexp -inline {^\S+} $s] 0]
        if {$kw in {input output inout wire}} continue
        if {![regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $s -> cell inst pins]} {
            error "cannot read '[string range $s 0 60]'"
        }
        set conn {}
        foreach {- pin net} [regexp -inline -all {\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)} $pins] {
            if {[regexp {^[0-9]} $net]} { error "$inst: constant $net on pin $pin" }
            dict set conn $pin [string trim $net]
        }
        set left [regsub -all {\.\w+\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)} $pins ""]
        if {[string trim [string map {, ""} $left]] ne ""} {
            error "$inst: cannot read its connections '[string trim $left]'"
        }
        lappend found [list $cell [string trim $inst] $conn]
    }
    return [list $ports $found]
}

# Writes OUT: .subckt TOP with ports in the order of portmap ({vport PORT ...}), then supply
# and ground; kit pins VPWR/VPB to supply, VGND/VNB to ground. Cells with no device (fill, tap)
# are left out. Returns {instances written, cells left out}.
proc gl::convert {vfile libfile outfile top portmap supplies generator source} {
    lassign $supplies vdd vss
    set cells [gl::cells [gl::slurp $libfile]]
    lassign [gl::instances [gl::slurp $vfile] $top] vports insts
    if {[lsort $vports] ne [lsort [dict keys $portmap]]} {
        error "$top has ports [lsort $vports], the map names [lsort [dict keys $portmap]]"
    }
    set nodes [dict create]
    dict for {v p} $portmap { dict set nodes $v $p }
    set used [dict create $vdd 1 $vss 1]
    dict for {v p} $portmap { dict set used $p 1 }
    set lines {}
    set reached {}
    set empty 0
    foreach i $insts {
        lassign $i cell inst conn
        if {![dict exists $cells $cell]} { error "$inst: cell $cell is not in [file tail $libfile]" }
        dict for {pin net} $conn {
            if {$pin ni [dict get $cells $cell ports]} { error "$inst: $cell has no pin $pin" }
        }
        if {[dict get $cells $cell devices] == 0} { incr empty; continue }
        set row [list X[gl::name $inst]]
        foreach pin [dict get $cells $cell ports] {
            if {$pin in {VPWR VPB}} { lappend row $vdd; continue }
            if {$pin in {VGND VNB}} { lappend row $vss; continue }
            set net [expr {[dict exists $conn $pin] ? [dict get $conn $pin] : ""}]
            dict set reached $net 1
            if {$net eq ""} { set net "nc.$inst.$pin" }
            if {![dict exists $nodes $net]} {
                set n [gl::name $net]
                while {[dict exists $used $n]} { append n _ }
                dict set used $n 1
                dict set nodes $net $n
            }
            lappend row [dict get $nodes $net]
        }
        lappend row $cell
        lappend lines [join $row]
    }
    set body [list "* ---- $top, gate-level view: the flow's final netlist on the kit's transistor cells ----" \
        "* Generated by $generator from $source; do not edit." \
        "* [llength $lines] cells with devices; $empty fill and tap cells, which have none, left out." \
        ".include \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".subckt $top [join [concat [dict values $portmap] $vdd $vss]]" {*}$lines ".ends $top"]
    foreach v $vports {
        if {![dict exists $reached $v]} {
            error "port $v reaches no cell"
        }
    }
    set ch [open $outfile w]; puts $ch [join $body \n]; close $ch
    return [list [llength $lines] $empty]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh flow/gl_spice.tcl NETLIST.v CELLS.spice OUT.spice TOP \"vport=PORT ...\" \"SUPPLY GROUND\""
        exit 2
    }
    lassign $argv vfile lib out top ports supplies
    set map {}
    foreach p $ports { lassign [split $p =] v s; dict set map $v $s }
    if {[catch {gl::convert $vfile $lib $out $top $map $supplies flow/gl_spice.tcl [file tail $vfile]} r]} {
        puts stderr "gl_spice: $r"; exit 1
    }
    puts "gl_spice: [lindex $r 0] cells written, [lindex $r 1] without devices left out"
}
