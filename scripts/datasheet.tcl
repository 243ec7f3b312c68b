#!/usr/bin/env tclsh
# ---- datasheet.tcl: fratail's datasheet from one sign-off run ----------------------------------
# tclsh scripts/datasheet.tcl RUN NAME
#   RUN   the macro's sign-off folder of one run of `signoff run signoff/fratail.toml`
#         (build/signoff/fratail of that run's checkout); the drawn core's sign-off and the
#         crossings' of the same run are read beside it (RUN/../fratail_core, RUN/../fratail_cross)
#   NAME  the run's name, as the datasheet states it under every table and figure
# Writes doc/datasheet.md and doc/img/*.png of this checkout; limits, corners, pins and the
# reasons for open rows (signoff/pending) are read from the run's own checkout (RUN/../../..),
# so that they are those of the run. What cannot be read or checked stops it with an error,
# before it writes.
package require Tcl 8.6
package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts isf.tcl]

proc fail {msg} {
    global tmp
    if {[info exists tmp]} { file delete -force $tmp }
    puts stderr "datasheet: $msg"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh scripts/datasheet.tcl RUN NAME" }
lassign $argv run_arg name
set run [file normalize $run_arg]
if {$name eq ""} { fail "the run's name is empty" }
set run_root [file dirname [file dirname [file dirname $run]]]
set core_run [file join [file dirname $run] fratail_core]
set cross_run [file join [file dirname $run] fratail_cross]
set gl_run [file join [file dirname $run] fratail_gl]

# ---------------------------------------------------------------------------- reading

proc slurp {path} {
    if {![file isfile $path]} { fail "missing file: $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { fail "empty file: $path" }
    return $text
}

# figs PATH: the "name = number" lines of a bench's log, as a dict (a later line wins)
proc figs {path} {
    set d [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> k v] && [string is double -strict $v]} {
            dict set d $k $v
        }
    }
    return $d
}

# fig D KEY WHERE: one figure, or an error naming where it was looked for
proc fig {d key where} {
    if {![dict exists $d $key]} { fail "no figure $key in $where" }
    return [dict get $d $key]
}

# toml_blocks PATH KIND: the [[KIND]] tables of a TOML file (flat keys only: strings,
# numbers, booleans; lists and inline tables kept as their text)
proc toml_blocks {path kind} {
    set out {}
    set cur {}
    set in 0
    foreach line [split [slurp $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> k]} {
            if {$in} { lappend out $cur }
            set in [expr {$k eq $kind}]
            set cur [dict create]
            continue
        }
        if {[regexp {^\[} $line]} { if {$in} { lappend out $cur }; set in 0; continue }
        if {!$in || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> k v]} { fail "$path: cannot read '$line'" }
        if {[regexp {^"(.*)"$} $v -> s]} { set v $s }
        dict set cur $k $v
    }
    if {$in} { lappend out $cur }
    return $out
}

# pending PATH: key -> reason, from signoff/pending
proc read_pending {path} {
    set d [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.*)$} $line -> k r]} { fail "$path: cannot read '$line'" }
        dict set d $k [string trim $r]
    }
    return $d
}

proc fmt {v} {
    if {![string is double -strict $v]} { fail "not a number: '$v'" }
    return [format %.5g $v]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "≥ [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "≤ [dict get $row max]" }
    if {![llength $parts]} { fail "row [dict get $row name] has no limit" }
    set u [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $parts { and }]$u"
}

# signoff's own wording of a limit, as table.md prints it
proc limit_words {row} {
    set parts {}
    foreach {k w} {min least max most} {
        if {[dict exists $row $k]} { lappend parts "at $w [format %.7g [dict get $row $k]]" }
    }
    return [join $parts ", "]
}

proc margin {row v} {
    set m {}
    if {[dict exists $row min]} { lappend m [expr {$v - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend m [expr {[dict get $row max] - $v}] }
    return [tcl::mathfunc::min {*}$m]
}

# ---------------------------------------------------------------------------- the run

foreach f [list $run/spec/values.csv $run/spec/table.md $run/report.json $core_run/report.json \
           $core_run/spec/values.csv $run_root/signoff/fratail.limits.toml $run_root/signoff/fratail.toml \
           $run_root/spice/fratail.spice $run_root/signoff/pending $cross_run/report.json \
           $cross_run/spec/values.csv $run_root/signoff/fratail_cross.toml $gl_run/report.json \
           $gl_run/spec/values.csv $run_root/signoff/fratail_gl.toml] {
    if {![file isfile $f]} { fail "missing file: $f" }
}

set report [json::json2dict [slurp $run/report.json]]
set core_report [json::json2dict [slurp $core_run/report.json]]
foreach r [list $report $core_report] f [list $run $core_run] {
    if {![dict exists $r verdict]} { fail "$f/report.json has no verdict" }
}
set verdict [dict get $report verdict]
set core_verdict [dict get $core_report verdict]
set cross_report [json::json2dict [slurp $cross_run/report.json]]
if {![dict exists $cross_report verdict]} { fail "$cross_run/report.json has no verdict" }
set cross_verdict [dict get $cross_report verdict]
set gl_report [json::json2dict [slurp $gl_run/report.json]]
if {![dict exists $gl_report verdict]} { fail "$gl_run/report.json has no verdict" }
set gl_verdict [dict get $gl_report verdict]

# rows: the specification's (locked) then the project's, in the configuration's order
set rows {}
foreach f {fratail.limits.toml fratail.toml} who {spec project} {
    foreach b [toml_blocks $run_root/signoff/$f spec] {
        dict set b who $who
        lappend rows $b
    }
}
set rowd [dict create]
foreach r $rows { dict set rowd [dict get $r name] $r }
set corners {}
set cornerd [dict create]
foreach c [toml_blocks $run_root/signoff/fratail.limits.toml corner] {
    lappend corners [dict get $c name]
    dict set cornerd [dict get $c name] $c
}
if {"tt" ni $corners} { fail "no tt corner in fratail.limits.toml" }

# values.csv: row -> list of {where value unit netlist}
proc read_values {path} {
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "$path: columns are not row,where,value,unit,netlist"
    }
    set d [dict create]
    foreach line [lrange $lines 1 end] {
        set f [csv::split $line]
        if {[llength $f] != 5} { fail "$path: cannot read '$line'" }
        lassign $f r w v u n
        if {![string is double -strict $v]} { fail "$path: row $r at $w: '$v' is not a number" }
        dict lappend d $r [list $w $v $u $n]
    }
    return $d
}
set values [read_values $run/spec/values.csv]
set core_values [read_values $core_run/spec/values.csv]

# table.md: about -> {limit status}
proc read_table_md {path} {
    set d [dict create]
    foreach line [lrange [split [string trimright [slurp $path] "\n"] "\n"] 2 end] {
        set cells {}
        foreach c [split [string map {\\| \x01} [string trim $line "| "]] |] {
            lappend cells [string map {\x01 |} [string trim $c]]
        }
        if {[llength $cells] != 8} { fail "$path: cannot read '$line'" }
        dict set d [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $d
}
set tablemd [read_table_md $run/spec/table.md]

# each row's status as the run states it, checked against the limits and values it holds
set status [dict create]
foreach r $rows {
    set n [dict get $r name]
    set about [expr {[dict exists $r about] ? [dict get $r about] : $n}]
    if {![dict exists $tablemd $about]} { fail "row $n is not in $run/spec/table.md" }
    lassign [dict get $tablemd $about] lim st
    if {$lim ne [limit_words $r]} { fail "row $n: the run's limit '$lim' is not the configuration's '[limit_words $r]'" }
    regsub { on the schematic} $st {} word
    regsub { \(stretch\)} $word {} word
    if {$word ni {met missed {not measured}}} { fail "row $n: status '$st' not understood" }
    if {$word eq "not measured"} {
        if {[dict exists $values $n]} { fail "row $n: not measured, yet values.csv holds it" }
    } else {
        if {![dict exists $values $n]} { fail "row $n: $word, yet values.csv has no value" }
        set worst Inf
        foreach p [dict get $values $n] { set worst [expr {min($worst, [margin $r [lindex $p 1]])}] }
        if {($worst >= 0) != ($word eq "met")} { fail "row $n: the run says $word, its values say otherwise" }
    }
    dict set status $n $word
}
foreach n [dict keys $values] {
    if {![dict exists $rowd $n]} { fail "values.csv holds row $n, which no configuration lists" }
}

# what the run simulated: RUN/netlists, NAME.spice (a layout's extraction) or NAME.schematic.spice
set netl {}
foreach f [lsort [glob -nocomplain -directory $run/netlists *.spice]] {
    set cell [lindex [split [file tail $f] .] 0]
    if {[string match *.schematic.spice $f]} {
        lappend netl [list $cell schematic]
    } else {
        set first [lindex [split [slurp $f] "\n"] 0]
        if {![string match -nocase *extracted* $first]} { fail "$f: neither a schematic nor an extraction ('$first')" }
        lappend netl [list $cell extracted]
    }
}
set extracted {}
set schematic {}
foreach p $netl { if {[lindex $p 1] eq "extracted"} { lappend extracted [lindex $p 0] } else { lappend schematic [lindex $p 0] } }
if {"fratail_core" ni $extracted} { fail "the run did not simulate the core's extraction ($run/netlists)" }
set view "extracted core"
set viewlong "the drawn core's capacitance extraction with [join $schematic { and }] as schematics and the sequencer's RTL"

# the pins: the macro's subcircuit in the run's checkout
if {![regexp -line {^\.subckt\s+fratail\s+(.*)$} [slurp $run_root/spice/fratail.spice] -> subpins]} {
    fail "no .subckt fratail in $run_root/spice/fratail.spice"
}
set subpins [string toupper $subpins]

set pending [read_pending $run_root/signoff/pending]

proc where_corner {w} { return [lindex [split $w " "] 0] }
proc where_code {w} { if {[regexp {code=(\d+)} $w -> c]} { return $c }; return "" }

# ---------------------------------------------------------------------------- bench folders

proc bench_dir {bench args} {
    global run
    set d [file join $run spec $bench {*}$args]
    if {![file isdirectory $d]} { fail "missing run folder: $d" }
    return $d
}

# tune: per corner, the points (code vtune f buf), the codes' margins and the chosen code
set tune [dict create]
foreach c $corners {
    set log [file join [bench_dir tune $c] run.log]
    set text [slurp $log]
    set pts {}
    foreach {- code vt f b} [regexp -all -inline -line {^tune point: code (\d+) vtune (\S+) f (\S+) MHz, buffer (\S+) mVpp} $text] {
        lappend pts [list $code $vt $f $b]
    }
    if {[llength $pts] < 2} { fail "$log: fewer than two tune points" }
    set marg [dict create]
    foreach {- code lo hi m} [regexp -all -inline -line {^tune code (\d+): f_lo (\S+) f_hi (\S+) margin (\S+)} $text] {
        dict set marg $code [list $lo $hi $m]
    }
    set fd [figs $log]
    set chosen [fig $fd code $log]
    if {![dict exists $marg [format %d $chosen]]} { fail "$log: the chosen code $chosen has no margin line" }
    dict set tune $c [dict create pts $pts marg $marg code [format %d $chosen] margin [fig $fd margin_mhz $log]]
}

# the crossings' configuration: its corners, and per corner the tune bench's chosen code and band
set xcorners {}
set xcornerd [dict create]
foreach c [toml_blocks $run_root/signoff/fratail_cross.toml corner] {
    lappend xcorners [dict get $c name]
    dict set xcornerd [dict get $c name] $c
}
if {[llength $xcorners] == 0} { fail "no corner in fratail_cross.toml" }
set xtune [dict create]
foreach c $xcorners {
    set d [file join $cross_run spec tune $c]
    if {![file isdirectory $d]} { fail "missing run folder: $d" }
    set log [file join $d run.log]
    set text [slurp $log]
    set marg [dict create]
    foreach {- code lo hi m} [regexp -all -inline -line {^tune code (\d+): f_lo (\S+) f_hi (\S+) margin (\S+)} $text] {
        dict set marg $code [list $lo $hi $m]
    }
    set fd [figs $log]
    set chosen [format %d [fig $fd code $log]]
    if {![dict exists $marg $chosen]} { fail "$log: the chosen code $chosen has no margin line" }
    dict set xtune $c [dict create code $chosen band [dict get $marg $chosen] margin [fig $fd margin_mhz $log] codes [llength [dict keys $marg]]]
}
set cross_values [read_values $cross_run/spec/values.csv]

# the gate-level sequencer's configuration: per corner, the gl_edges bench's stress of the wake and
# of the sleep entry, with the device that set each
set glrows [toml_blocks $run_root/signoff/fratail_gl.toml spec]
if {[llength $glrows] != 1 || [dict get [lindex $glrows 0] name] ne "gl_edge_stress"} { fail "fratail_gl.toml: not the one row gl_edge_stress" }
set gl_max [dict get [lindex $glrows 0] max]
set gl_values [read_values $gl_run/spec/values.csv]
if {![dict exists $gl_values gl_edge_stress]} { fail "$gl_run/spec/values.csv has no gl_edge_stress" }
set gl [dict create]
foreach c [lmap b [toml_blocks $run_root/signoff/fratail_gl.toml corner] {dict get $b name}] {
    set d [file join $gl_run spec gl_edges ${c}_code_15_vtune_0.75]
    if {![file isdirectory $d]} { fail "missing run folder: $d" }
    set log [file join $d command.log]
    set fd [figs $log]
    set text [slurp $log]
    set o [dict create]
    foreach k {wake_stress_v wake_stress_t_ns entry_stress_v entry_stress_t_ns stress_v en_min_mv b3_over_vdd_mv} { dict set o $k [fig $fd $k $log] }
    foreach part {wake entry} {
        if {![regexp -line "^$part stress set by (\\S+)" $text -> at]} { fail "$log: no device for the $part stress" }
        dict set o ${part}_at $at
    }
    dict set gl $c $o
}

# model: per corner, the check against the transistors and every code's curve (model_curves.txt)
set mkeys {freq_err_pct code kvco_mhz_per_v tau_ns amp_v f_lo_mhz f_mid_mhz f_hi_mhz lin_err_pct bank_err_pct}
set model [dict create]
foreach c $corners {
    set d [bench_dir model $c]
    set log [file join $d command.log]
    set fd [figs $log]
    set one [dict create]
    foreach k $mkeys { dict set one $k [fig $fd $k $log] }
    foreach v {300 525 750 975 1200} {
        foreach k [list f_tr_${v}mv_mhz f_md_${v}mv_mhz err_${v}mv_pct] { dict set one $k [fig $fd $k $log] }
    }
    set f [file join $d model_curves.txt]
    set curves [dict create]
    foreach line [split [slurp $f] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 3} { fail "$f: unread line '$line'" }
        foreach x $line { if {![string is double -strict $x]} { fail "$f: unread line '$line'" } }
        dict lappend curves [lindex $line 0] [lrange $line 1 2]
    }
    if {[dict size $curves] != 16} { fail "$f: [dict size $curves] codes, not 16" }
    dict set one curves $curves
    dict set model $c $one
}

# pnoise: per corner, the estimate and its terms
set pnkeys {l1m_dbc f0_mhz code white_dbc flicker_dbc fm_dbc fm_v1_dbc fm_v2_dbc fm_g1_dbc fm_g2_dbc
    fm_vbn_dbc fm_vdc_dbc fm_vvb_dbc fm_vtune_dbc gamma_rms_tp gamma_rms_cs qmax_fc amp_v itail_ma worst_mismatch_pct}
set pn [dict create]
foreach c $corners {
    set log [file join [bench_dir pnoise $c] command.log]
    set fd [figs $log]
    set one [dict create]
    foreach k $pnkeys { dict set one $k [fig $fd $k $log] }
    # the terms must add up to the estimate (powers)
    set sum 0.0
    foreach k {white_dbc flicker_dbc fm_dbc} { set sum [expr {$sum + 10 ** ([dict get $one $k] / 10.0)}] }
    if {abs(10 * log10($sum) - [dict get $one l1m_dbc]) > 0.05} {
        fail "$log: white, flicker and FM make [format %.2f [expr {10 * log10($sum)}]] dBc/Hz, not l1m_dbc [dict get $one l1m_dbc]"
    }
    dict set pn $c $one
}
# shaping: shaped against plain tail, at its corners
set shaping [dict create]
foreach d [lsort [glob -nocomplain -type d [file join $run spec shaping *]]] {
    set log [file join $d command.log]
    set fd [figs $log]
    set one [dict create]
    foreach k {gain_db l1m_shaped_dbc l1m_plain_dbc itail_shaped_ma itail_plain_ma plain_white_dbc plain_flicker_dbc plain_fm_dbc plain_gamma_rms_tp plain_f0_mhz} {
        dict set one $k [fig $fd $k $log]
    }
    dict set shaping [file tail $d] $one
}
if {![dict size $shaping]} { fail "no shaping run folder under $run/spec/shaping" }

# wake: per point (corner code), the combined figures
set wkeys {f_mhz amp_mv idd_ma power_mw amp_err_pct df_mhz stress_v fc_window_ns res_vvb_after_mv res_v1_before_mv ready_ns ready_amp_err_pct}
set wake [dict create]
foreach r {wake_amplitude} {
    if {![dict exists $values $r]} { fail "values.csv has no $r" }
    foreach p [dict get $values $r] {
        set w [lindex $p 0]
        set dir [bench_dir wake [string map {" " _ = _} $w]]
        set log [file join $dir command.log]
        set fd [figs $log]
        set one [dict create]
        foreach k $wkeys { dict set one $k [fig $fd $k $log] }
        if {[format %.4f [dict get $one amp_err_pct]] ne [format %.4f [lindex $p 1]]} {
            fail "$log: amp_err_pct [dict get $one amp_err_pct] is not the value in values.csv ([lindex $p 1])"
        }
        dict set wake [list [where_corner $w] [where_code $w]] $one
    }
}

# the wake envelope that the wake bench leaves at tt's nominal points (scripts/decks.tcl,
# write_envelope): t_ns peak_vd fc ready, a line a nanosecond
set envelope [dict create]
foreach code {0 15} {
    set f [file join [bench_dir wake tt_code_${code}_vtune_0.75] wake_envelope.txt]
    set erows {}
    foreach line [split [slurp $f] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 4} { fail "$f: unread line '$line'" }
        foreach x $line { if {![string is double -strict $x]} { fail "$f: unread line '$line'" } }
        lappend erows $line
    }
    if {[llength $erows] < 2000} { fail "$f: [llength $erows] lines, not the run's 2 us" }
    dict set envelope $code $erows
}

# the ISF from the pnoise runs' tables: gamma at each slot, recomputed with scripts/isf.tcl from
# the reference and full-charge runs, checked against the rms that the bench printed
proc read_cols {path names} {
    set fh [open $path r]
    if {[gets $fh head] < 0} { close $fh; fail "$path: empty" }
    set head [string tolower $head]
    set idx {}
    foreach n $names {
        set i [lsearch -exact $head $n]
        if {$i < 0} { close $fh; fail "$path: no column $n" }
        lappend idx $i
    }
    set cols [lrepeat [llength $names] {}]
    set rowsn 0
    while {[gets $fh line] >= 0} {
        set w [regexp -inline -all {\S+} $line]
        set k 0
        foreach i $idx { lset cols $k end+1 [lindex $w $i]; incr k }
        incr rowsn
    }
    close $fh
    if {$rowsn < 100} { fail "$path: $rowsn rows" }
    set d [dict create]
    foreach n $names c $cols { dict set d $n $c }
    return $d
}

proc isf_of {dir qmax_fc rms_tp rms_cs} {
    set sp [slurp [file join $dir isf_full.sp]]
    set times {}
    set width {}
    set ipk {}
    foreach src {Iinj0 Iinj1} {
        if {![regexp -line "^$src \\S+ \\S+ PWL\\((.*)\\)\\s*\$" $sp -> body]} { fail "$dir/isf_full.sp: no $src" }
        set prev {}
        foreach {t i} $body {
            if {$i != 0} {
                lappend times $t
                set width [expr {$t - [lindex $prev 0]}]
                set ipk $i
            }
            set prev [list $t $i]
        }
    }
    if {[llength $times] != 32} { fail "$dir/isf_full.sp: [llength $times] slots, not 32" }
    set dq [expr {$ipk * $width}]
    set nper 10
    set T [expr {([lindex $times 1] - [lindex $times 0]) / ($nper + 1.0 / 16)}]
    set t_end [expr {[lindex $times end] + $nper * $T}]
    set qmax [expr {$qmax_fc * 1e-15}]
    set ref [read_cols [file join $dir isf_ref.txt] {time v(tp) v(tn)}]
    set full [read_cols [file join $dir isf_full.txt] {time v(tp) v(tn)}]
    set t0 [lindex $times 0]
    set xref [isf::crossings [dict get $ref time] [isf::signal $ref tp tn]]
    set xfull [isf::crossings [dict get $full time] [isf::signal $full tp tn]]
    set per [isf::period $xref [expr {max($T, $t0 - 20 * $T)}] [expr {$t0 - $T}]]
    set g [isf::gammas $xref $xfull $times $t_end $per $width $dq $qmax]
    set ph [isf::slot_phases $xref $times $per]
    set out [dict create]
    foreach node {tp cs} k {0 16} rms [list $rms_tp $rms_cs] {
        set p [lrange $ph $k [expr {$k + 15}]]
        set gg [lrange $g $k [expr {$k + 15}]]
        set r [isf::prms $p $gg]
        if {abs($r / $rms - 1) > 0.005} {
            fail "$dir: the ISF of $node read again has rms [format %.5g $r], the bench printed [format %.5g $rms]"
        }
        dict set out $node [isf::sorted $p $gg]
    }
    return $out
}

set isf [dict create]
foreach c $corners {
    set one [dict get $pn $c]
    dict set isf $c [isf_of [bench_dir pnoise $c] [dict get $one qmax_fc] [dict get $one gamma_rms_tp] [dict get $one gamma_rms_cs]]
}

# the core's own sign-off: its rows and its checks
set core_rows [toml_blocks $run_root/signoff/fratail_core.toml spec]
if {![dict exists $core_report checks]} { fail "$core_run/report.json has no checks" }
set core_checks [dict get $core_report checks]

# the layout picture: committed, and drawn from the core's script as the run's checkout has it
set layout_png [file join $root doc fratail_core_layout.png]
if {![file isfile $layout_png]} { fail "missing file: $layout_png" }
proc git {args} {
    global root
    if {[catch {exec git -C $root {*}$args} out]} { fail "git $args: $out" }
    return $out
}
set png_commit [git log -1 --format=%h -- doc/fratail_core_layout.png]
set lay_commit [git log -1 --format=%h -- layout/fratail_core.tcl]
if {$png_commit eq "" || $lay_commit eq ""} { fail "the layout picture or the core's script has no commit" }
if {[catch {exec git -C $root merge-base --is-ancestor $lay_commit $png_commit}]} {
    fail "doc/fratail_core_layout.png ($png_commit) is older than layout/fratail_core.tcl ($lay_commit): run make core-plot"
}

# ---------------------------------------------------------------------------- plots

if {[catch {exec gnuplot --version} gv]} { fail "gnuplot not found (apt-get install -y gnuplot-nox)" }
# plots are made in a scratch folder and copied beside the datasheet once all of it is made
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet.[pid]]
set img [file join $tmp img]
file mkdir $img

proc writefile {path text} { set fh [open $path w]; puts -nonewline $fh $text; close $fh }
proc gnuplot {script} {
    global tmp
    writefile $tmp/plot.gp $script
    if {[catch {exec gnuplot $tmp/plot.gp} out]} { fail "gnuplot: $out" }
}
set term "set terminal png size %s font ',9' noenhanced\n"
set colours {tt "#000000" ss_cold "#1f5fbf" ss_hot "#7f3fbf" ff_cold "#bf3f1f" ff_hot "#df8f00"}

# Figure: frequency against VTUNE for every code from the model (lines), the tune bench's
# points on the transistors (dots), a panel per corner
set gp [format $term 1000,380]
append gp "set output '$img/tune_points.png'\nset multiplot layout 1,[llength $corners]\n"
set fmin Inf; set fmax -Inf
foreach c $corners {
    foreach p [dict get $tune $c pts] { set fmin [expr {min($fmin, [lindex $p 2])}]; set fmax [expr {max($fmax, [lindex $p 2])}] }
    dict for {code pts} [dict get $model $c curves] { foreach p $pts { set fmin [expr {min($fmin, [lindex $p 1])}]; set fmax [expr {max($fmax, [lindex $p 1])}] } }
}
set ylo [expr {50 * floor(min($fmin, 2400) / 50.0)}]
set yhi [expr {50 * ceil(max($fmax, 2480) / 50.0)}]
set k 0
foreach c $corners {
    set dat $tmp/tune_$c.dat
    set text ""
    set codes [lsort -integer -unique [lmap p [dict get $tune $c pts] {lindex $p 0}]]
    foreach code $codes {
        append text "# code $code\n"
        foreach p [lsort -real -index 1 [dict get $tune $c pts]] {
            if {[lindex $p 0] == $code} { append text "[lindex $p 1] [lindex $p 2]\n" }
        }
        append text "\n\n"
    }
    writefile $dat $text
    set mtext ""
    dict for {code pts} [dict get $model $c curves] {
        append mtext "# code $code\n"
        foreach p $pts { append mtext "[join $p { }]\n" }
        append mtext "\n\n"
    }
    writefile $tmp/model_$c.dat $mtext
    append gp "set title '$c'\nset xrange \[0.2:1.3\]\nset yrange \[$ylo:$yhi\]\nset xtics 0.3,0.3,1.2\n"
    append gp "set xlabel 'VTUNE (V)'\n"
    append gp [expr {$k == 0 ? "set ylabel 'f (MHz)'\n" : "unset ylabel\n"}]
    append gp "set key bottom right samplen 1 spacing 0.9\n"
    append gp "set object 1 rect from 0.3,2400 to 1.2,2480 fc rgb '#e8e8e8' fs solid noborder behind\n"
    set plots {}
    set i 0
    dict for {code pts} [dict get $model $c curves] {
        set chosen [expr {$code == [dict get $tune $c code]}]
        lappend plots "'$tmp/model_$c.dat' index $i using 1:2 with lines lw [expr {$chosen ? 2 : 1}] lc rgb '[expr {$chosen ? "#000000" : "#a0a0a0"}]' notitle"
        incr i
    }
    set i 0
    foreach code $codes {
        set chosen [expr {$code == [dict get $tune $c code]}]
        lappend plots "'$dat' index $i using 1:2 with points pt 7 ps [expr {$chosen ? 0.9 : 0.6}] title 'code $code[expr {$chosen ? "*" : ""}]'"
        incr i
    }
    append gp "plot [join $plots {, }]\n"
    incr k
}
append gp "unset multiplot\n"
gnuplot $gp

# Figure: phase-noise breakdown, white, flicker and FM at 1 MHz, a group per corner and the
# shaping bench's plain tail
set bars {}
foreach c $corners {
    set o [dict get $pn $c]
    lappend bars [list $c [dict get $o white_dbc] [dict get $o flicker_dbc] [dict get $o fm_dbc] [dict get $o l1m_dbc]]
}
foreach s [dict keys $shaping] {
    set o [dict get $shaping $s]
    set tot [expr {10 * log10(10 ** ([dict get $o plain_white_dbc] / 10.0) + 10 ** ([dict get $o plain_flicker_dbc] / 10.0) + 10 ** ([dict get $o plain_fm_dbc] / 10.0))}]
    if {abs($tot - [dict get $o l1m_plain_dbc]) > 0.05} { fail "shaping $s: the plain tail's terms make [format %.2f $tot], not [dict get $o l1m_plain_dbc] dBc/Hz" }
    lappend bars [list "$s plain tail" [dict get $o plain_white_dbc] [dict get $o plain_flicker_dbc] [dict get $o plain_fm_dbc] [dict get $o l1m_plain_dbc]]
}
set text ""
set i 0
set base -150
foreach b $bars {
    lassign $b lab w fl fm tot
    foreach v [list $w $fl $fm $tot] { if {$v < $base + 5} { set base [expr {10 * floor(($v - 5) / 10.0)}] } }
    append text "$i \"$lab\" $w $fl $fm $tot\n"
    incr i
}
writefile $tmp/pn.dat $text
set gp [format $term 720,360]
append gp "set output '$img/pnoise_breakdown.png'\nset yrange \[$base:-100\]\nset xrange \[-0.6:[expr {$i - 0.4}]\]\n"
append gp "set ylabel 'L(1 MHz) (dBc/Hz)'\nset key top left horizontal samplen 1\nset style fill solid 0.8 noborder\nset grid ytics\n"
append gp "set xtics scale 0\nset arrow 1 from -0.6,-110 to [expr {$i - 0.4}],-110 nohead dt 2 lc rgb '#bf0000'\n"
append gp "set label 1 'limit -110' at [expr {$i - 0.45}],-109 right tc rgb '#bf0000'\n"
append gp "plot '$tmp/pn.dat' using (\$1-0.25):3:(\$1-0.35):(\$1-0.15):($base):3:xtic(2) with boxxyerror lc rgb '#4f81bd' title 'white', \\\n"
append gp "  '' using (\$1):4:(\$1-0.1):(\$1+0.1):($base):4 with boxxyerror lc rgb '#9bbb59' title 'flicker', \\\n"
append gp "  '' using (\$1+0.25):5:(\$1+0.15):(\$1+0.35):($base):5 with boxxyerror lc rgb '#c0504d' title 'FM (slow nodes)', \\\n"
append gp "  '' using 1:6 with points pt 13 ps 1.6 lc rgb '#000000' title 'total'\n"
gnuplot $gp

# Figure: the ISF of TP and CS at each corner
set gp [format $term 800,300]
append gp "set output '$img/isf.png'\nset multiplot layout 1,2\nset xrange \[0:360\]\nset xtics 0,90,360\nset grid\n"
append gp "set xlabel 'phase (deg; 0 at a rising zero crossing of TP-TN)'\nset key top center horizontal samplen 1\n"
foreach node {tp cs} title {"Gamma, charge into TP" "Gamma, charge into CS"} {
    set plots {}
    foreach c $corners {
        set text ""
        set pairs [dict get $isf $c $node]
        foreach p [concat $pairs [list [list [expr {[lindex $pairs 0 0] + 2 * acos(-1)}] [lindex $pairs 0 1]]]] {
            append text "[expr {[lindex $p 0] * 180 / acos(-1)}] [lindex $p 1]\n"
        }
        writefile $tmp/isf_${node}_$c.dat $text
        lappend plots "'$tmp/isf_${node}_$c.dat' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '[dict get $colours $c]' title '$c'"
    }
    append gp "set title '$title'\nset ylabel 'Gamma'\nset offsets 0,0,0.06,0\nplot [join $plots {, }]\nunset key\n"
}
append gp "unset multiplot\n"
gnuplot $gp
# Figure: the wake envelope at tt, codes 0 and 15, with FC and READY
set gp [format $term 800,320]
append gp "set output '$img/wake_envelope.png'\nset multiplot layout 1,2\nset xrange \[0:2100\]\nset grid\n"
append gp "set xlabel 'time (ns; PD falls at 37.2 ns)'\nset ytics nomirror\nset y2tics 0,0.5,2\nset y2range \[-0.1:2.2\]\n"
append gp "set key bottom right samplen 1\n"
dict for {code erows} $envelope {
    set text ""
    foreach r $erows { append text "[join $r { }]\n" }
    writefile $tmp/env_$code.dat $text
    append gp "set title 'tt, code $code'\nset ylabel 'peak |TP - TN| (V)'\nset y2label 'FC, READY (V)'\nset yrange \[0:1.0\]\n"
    append gp "plot '$tmp/env_$code.dat' using 1:2 with lines lw 2 lc rgb '#000000' title 'envelope', "
    append gp "'' using 1:3 axes x1y2 with lines lc rgb '#1f5fbf' title 'FC', '' using 1:4 axes x1y2 with lines lc rgb '#bf3f1f' title 'READY'\n"
}
append gp "unset multiplot\n"
gnuplot $gp
set pngs {tune_points.png pnoise_breakdown.png isf.png wake_envelope.png}
foreach f $pngs {
    if {[file size $img/$f] > 80000} { fail "$f is [file size $img/$f] bytes, over 80 kB" }
}

# ---------------------------------------------------------------------------- the datasheet

set md ""
proc out {args} { global md; append md [join $args ""] "\n" }
proc tab {head rows} {
    out "| [join $head { | }] |"
    out "|[string repeat ---| [llength $head]]"
    foreach r $rows {
        if {[llength $r] != [llength $head]} { fail "table row of [llength $r] cells under [llength $head] heads" }
        out "| [join $r { | }] |"
    }
    out ""
}
set cmd "tclsh scripts/datasheet.tcl $run_arg \"$name\""
set src "run \"$name\""
set kw {tt typical ss_cold "slow, cold" ss_hot "slow, hot" ff_cold "fast, cold" ff_hot "fast, hot"}

out "# fratail: 2.4 GHz LC VCO hard macro on SKY130, datasheet"
out ""
out "Generated, not written by hand: `$cmd` (`make datasheet`) wrote this page and its plots from"
out "the sign-off run \"$name\" (its `spec/values.csv`, `spec/table.md`, `report.json` and the"
out "benches' run folders). Change the generator, not this page."
out ""
out "Every number and plot below but the layout picture is from that run, which simulated $viewlong: \"$view\" below. The"
out "sign-off's own table calls these figures \"on the schematic\", for the bias and the buffer."
out "The sign-off's verdict on the macro was SIGNOFF $verdict, on the drawn core alone SIGNOFF $core_verdict,"
out "with the sequencer's gate-level view (signoff/fratail_gl.toml) SIGNOFF $gl_verdict, at the crossings"
out "(signoff/fratail_cross.toml) SIGNOFF $cross_verdict."
out ""

# 1
out "## 1. The macro and its pins"
out ""
out "fratail is the 2.4 GHz LC VCO of the synthesiser of an IEEE 802.15.4 and Bluetooth radio that"
out "sleeps between packets: an NMOS cross-coupled pair with sinusoidal tail-current shaping on a"
out "centre-tapped 2 nH tank (Q 10, outside the drawn core), MIM-coupled MOS varactors for VTUNE and a"
out "4-bit binary MIM bank for the code, a bias mirror with power-down and fast-charge paths, a"
out "differential buffer into the divider, and a sequencer that wakes it from PD. The pins are those"
out "of section 2 of fratail — architecture and budgets; the table marks those that"
out "the macro's netlist has today."
out ""
set pins {
    {VDD supply "1.62 to 1.98 V; the inductor's centre tap"}
    {VSS supply "ground"}
    {PD "1.8 V CMOS in" "1 = sleep; asynchronous, powers down without a clock; must be 1 while VDD rises (no power-on reset)"}
    {REFCLK "1.8 V CMOS in" "32 MHz reference; stopped at the first gate in sleep"}
    {"B3 B2 B1 B0" "1.8 V CMOS in" "bank code, B3 the MSB (8 units); static while awake"}
    {VTUNE "analog in" "0.3 to 1.2 V; higher VTUNE, higher frequency"}
    {IBIAS "current in" "50 uA into the pin"}
    {"OUTP OUTN" "analog out" "buffer outputs to the divider's input"}
    {READY "1.8 V CMOS out" "1 once the output is usable (31st gated REFCLK edge after PD falls); 0 at once when PD rises"}
}
set prow {}
foreach p $pins {
    lassign $p pin kind meaning
    set built yes
    foreach one $pin { if {$one ni $subpins} { set built "not built yet" } }
    lappend prow [list $pin $kind $meaning $built]
}
tab {Pin Kind Meaning Built} $prow

# 2
out "## 2. Operating conditions"
out ""
set nw [dict get {1 one 2 two 3 three 4 four 5 five 6 six 7 seven 8 eight} [llength $corners]]
out "The macro is specified from 1.62 to 1.98 V and from -40 to 85 C. Every row is judged at the $nw"
out "corners below (or those of them that the row names), which the specification locks."
out ""
set crow {}
foreach c $corners {
    set d [dict get $cornerd $c]
    set rc [expr {[dict exists $d res] ? "[dict get $d res] / [dict get $d cap]" : "typical"}]
    lappend crow [list $c [dict get $d process] "[dict get $d vdd] V" "[dict get $d temp] C" $rc]
}
tab {Corner Devices VDD Temperature "Resistors / capacitors"} $crow
out "The benches drive the pins as a chip would (fratail — architecture and budgets, section 2), and the figures hold with"
out "these sources and loads."
out ""
tab {Pin "Source or load"} {
    {"PD, REFCLK, B3-B0" "CMOS driver: 1 kohm, 100 ps edges; REFCLK 32 MHz"}
    {VTUNE "the loop filter's last section: 10 kohm in series, 5 pF at the pin"}
    {IBIAS "50 uA from the bench's own 1.8 V supply (not VDD; supply currents exclude it)"}
    {"OUTP, OUTN" "50 fF each to VSS (the divider's input)"}
}

# 3
out "## 3. Main figures against the specification"
out ""
out "The table gives each row's worst value at each corner (over the bank codes and VTUNE points the"
out "row names), from $src, $view; the status is the run's own, over every corner and point."
out ""
set head [concat [list Row Limit] $corners [list Status]]
set trow {}
set misses {}
set notmeas {}
foreach r $rows {
    set n [dict get $r name]
    if {[dict get $r who] ne "spec" || [dict exists $r samples]} continue
    set st [dict get $status $n]
    if {$st eq "not measured"} { lappend notmeas $n; continue }
    set cells [list $n [limit_text $r]]
    foreach c $corners {
        set best {}
        foreach p [dict get $values $n] {
            lassign $p w v
            if {[where_corner $w] ne $c} continue
            if {$best eq {} || [margin $r $v] < [margin $r [lindex $best 1]]} { set best [list $w $v] }
        }
        if {$best eq {}} { lappend cells "" ; continue }
        lassign $best w v
        set code [where_code $w]
        set cell [fmt $v]
        if {$code ne ""} { append cell " (code $code)" }
        if {[margin $r $v] < 0} { append cell ", missed" }
        lappend cells $cell
    }
    set stretch [expr {[dict exists $r stretch] && [dict get $r stretch] eq "true"}]
    lappend cells "$st[expr {$stretch ? " (stretch)" : ""}]"
    lappend trow $cells
    if {$st eq "missed"} { lappend misses $n }
}
tab $head $trow
out "A blank cell is a corner that the row does not name. The mismatch rows, at the typical corner"
out "(power-down current at ff_hot), over fixed seeds:"
out ""
set mrow {}
foreach r $rows {
    set n [dict get $r name]
    if {[dict get $r who] ne "spec" || ![dict exists $r samples]} continue
    set st [dict get $status $n]
    if {$st eq "not measured"} { lappend notmeas $n; continue }
    set vs [lmap p [dict get $values $n] {lindex $p 1}]
    set worst [lindex [lsort -command [list apply {{r a b} {expr {[margin $r $a] < [margin $r $b] ? -1 : 1}}} $r] $vs] 0]
    set stat [expr {[dict exists $r statistic] ? "mean ± 3 sigma, worst end" : "worst sample"}]
    set at [expr {[dict exists $r at] ? [dict get $r at] : ""}]
    set each [expr {[regexp {code\s*=\s*\[([^\]]*)\]} $at -> cl] ? " at each of codes [string map {, " and"} $cl]" : ""}]
    lappend mrow [list $n [limit_text $r] "[dict get $r samples] samples$each" $stat [fmt $worst] $st]
    if {$st eq "missed"} { lappend misses $n }
}
tab {Row Limit Samples Figure Value Status} $mrow
out "The project's own rows, each a check on a bench's method (fratail — architecture and budgets, and"
out "its design review), from the same run:"
out ""
set orow {}
foreach r $rows {
    set n [dict get $r name]
    if {[dict get $r who] ne "project"} continue
    set st [dict get $status $n]
    if {$st eq "not measured"} { lappend notmeas $n; continue }
    set worst {}
    foreach p [dict get $values $n] {
        if {$worst eq {} || [margin $r [lindex $p 1]] < [margin $r [lindex $worst 1]]} { set worst $p }
    }
    lappend orow [list $n [limit_text $r] "[fmt [lindex $worst 1]] at [lindex $worst 0]" $st]
    if {$st eq "missed"} { lappend misses $n }
}
tab {Row Limit Worst Status} $orow
if {[llength $misses]} {
    out "Rows missed, with the reason that the pending list of the run's checkout gives:"
    out ""
    foreach n $misses {
        set key fratail:spec:$n
        set r [dict get $rowd $n]
        if {[dict exists $r stretch] && [dict get $r stretch] eq "true"} {
            out "- $n: a stretch row, which gates nothing and has no pending reason."
            continue
        }
        if {![dict exists $pending $key]} { fail "row $n is missed but $key is not in the run's signoff/pending" }
        out "- $n: [dict get $pending $key]"
    }
    out ""
}
if {[llength $notmeas]} {
    out "Rows not measured in this run (section 9): [join $notmeas {, }]."
} else {
    out "Every row of the specification was measured in this run."
}
out ""

# 4
out "## 4. Tuning"
out ""
out "At each corner the tune bench searches the bank for the code whose band, VTUNE 0.3 to 1.2 V,"
out "covers 2400 to 2480 MHz with the most margin; it measures each code it tries at the two ends of"
out "VTUNE alone. The table lists every code tried ($src, $view; * the chosen code):"
out ""
set trow {}
foreach c $corners {
    set t [dict get $tune $c]
    foreach code [lsort -integer [dict keys [dict get $t marg]]] {
        lassign [dict get $t marg $code] lo hi m
        set b {}
        foreach p [dict get $t pts] { if {[lindex $p 0] == $code} { lappend b [fmt [lindex $p 3]] } }
        lappend trow [list $c "$code[expr {$code == [dict get $t code] ? "*" : ""}]" [fmt $lo] [fmt $hi] [fmt $m] [join $b " / "]]
    }
    set chosen_m [lindex [dict get $t marg [dict get $t code]] 2]
    if {[format %.2f $chosen_m] ne [format %.2f [dict get $t margin]]} { fail "tune $c: margin_mhz [dict get $t margin] is not the chosen code's $chosen_m" }
}
tab {Corner Code "f at 0.3 V (MHz)" "f at 1.2 V (MHz)" "Margin (MHz)" "Buffer at 0.3 / 1.2 V (mVpp)"} $trow
out "The same bench runs at the crossings that the five corners do not pair (signoff/fratail_cross.toml,"
out "row tune_cover_crossings, the specification's tune_cover limit; $src, $view):"
out ""
set xrow {}
foreach c $xcorners {
    set d [dict get $xcornerd $c]
    set t [dict get $xtune $c]
    lassign [dict get $t band] lo hi m
    if {[format %.2f $m] ne [format %.2f [dict get $t margin]]} { fail "crossing $c: margin_mhz [dict get $t margin] is not the chosen code's $m" }
    set found 0
    foreach p [expr {[dict exists $cross_values tune_cover_crossings] ? [dict get $cross_values tune_cover_crossings] : {}}] {
        if {[where_corner [lindex $p 0]] eq $c} { set found 1 }
    }
    if {!$found} { fail "$cross_run/spec/values.csv has no tune_cover_crossings at $c" }
    lappend xrow [list $c "[dict get $d process], [dict get $d vdd] V, [dict get $d temp] C, [dict get $d res] / [dict get $d cap]" \
        [dict get $t code] [fmt $lo] [fmt $hi] "[fmt $m][expr {$m < 0 ? ", missed" : ""}]"]
}
tab {Crossing "Devices, VDD, temperature, resistors / capacitors" Code "f at 0.3 V (MHz)" "f at 1.2 V (MHz)" "Margin (MHz)"} $xrow
out {![Frequency against VTUNE](img/tune_points.png)}
out ""
out "Figure 1: frequency against VTUNE at each corner, $src. Lines: the Verilog-A model (model, fitted"
out "to the $view at that corner; the table below) for all 16 codes, code 0 on top, the code the tune"
out "bench chose in black; dots: the tune bench's points on the $view, the two ends of VTUNE for"
out "each code it tried (* the chosen code). Grey box: the band and the VTUNE range. The model's"
out "curves at codes other than its fitted one take that code's C-V and the bank's four branches"
out "fitted at VTUNE 0.75 V (bank_err_pct below)."
out ""
out "The model, model/fratail_vco.va (OpenVAF), is fitted at each corner inside the model bench, at the"
out "code nearest 2440 MHz, to the band edges, the mid-range frequency and Kvco and the bank's four"
out "branches of the $view, and checked against it at five VTUNE points (row model_agreement):"
out ""
set mrow {}
foreach c $corners {
    set o [dict get $model $c]
    set pts {}
    foreach v {300 525 750 975 1200} { lappend pts "[fmt [dict get $o f_tr_${v}mv_mhz]] / [fmt [dict get $o f_md_${v}mv_mhz]]" }
    lappend mrow [list $c [format %d [dict get $o code]] {*}$pts [fmt [dict get $o freq_err_pct]] [fmt [dict get $o lin_err_pct]] \
        [fmt [dict get $o kvco_mhz_per_v]] [fmt [dict get $o tau_ns]] [fmt [dict get $o bank_err_pct]]]
}
tab {Corner Code "0.3 V (MHz)" "0.525 V" "0.75 V" "0.975 V" "1.2 V" "Worst error (%)" "A linear law's (%)" "Kvco at 0.75 V (MHz/V)" "Growth time constant (ns)" "Bank's worst at 0.75 V (%)"} $mrow
out "Each point reads transistors / model. The worst error is model_agreement's figure (limit 0.5%);"
out "a straight line through the band edges would miss by the next column's; the growth time"
out "constant is the envelope's, from a kicked start-up on the $view; the last column is the"
out "model's worst miss at the bank's fitted codes (0, 1, 2, 4, 8)."
out ""

# 5
out "## 5. Wake"
out ""
out "PD falls with the macro asleep at its sleep state; the wake bench compares the woken macro with a"
out "run held awake at the same corner, code and VTUNE 0.75 V ($src, $view):"
out ""
set wrow {}
foreach c $corners {
    foreach code {0 15} {
        if {![dict exists $wake [list $c $code]]} { fail "no wake run at $c code $code" }
        set o [dict get $wake [list $c $code]]
        lappend wrow [list $c $code [fmt [dict get $o f_mhz]] [fmt [dict get $o amp_mv]] [fmt [dict get $o amp_err_pct]] \
            [fmt [dict get $o df_mhz]] [fmt [dict get $o stress_v]] [fmt [dict get $o fc_window_ns]] \
            [fmt [dict get $o res_vvb_after_mv]] [fmt [dict get $o res_v1_before_mv]] \
            [fmt [dict get $o ready_ns]] [fmt [dict get $o ready_amp_err_pct]]]
    }
}
tab {Corner Code "f awake (MHz)" "Amplitude awake (mV peak diff.)" "Amplitude error at 1 us (%)" "Frequency error at 2 us (MHz)" "Stress (V)" "FC window (ns)" "VVB after FC falls (mV)" "V1 before FC falls (mV)" "READY (ns after PD falls)" "Amplitude error at READY (%)"} $wrow
out "The two residual columns are against the awake run's running averages: the varactors' bias VVB"
out "just after the fast-charge window closes, and the varactor node V1 just before; they set the"
out "frequency error at 2 us. The last two columns: when READY rose (10 fF on the pin), and how far the"
out "amplitude over the 10 ns before it was from the awake run's."
out ""
out "With the sequencer's gate-level netlist on the kit's cells driving EN, ENB, FC and FCB (its own"
out "output cells' skews and strengths; signoff/fratail_gl.toml, bench gl_edges, row gl_edge_stress,"
out "at most $gl_max V), the macro at code 15 is woken at its shortest window and put to sleep again"
out "420 ns later, the oscillator running ($src, $view):"
out ""
set grow {}
dict for {c o} $gl {
    set t_wake [expr {[dict get $o wake_stress_t_ns] - 37.25}]
    set t_entry [expr {[dict get $o entry_stress_t_ns] - 457.25}]
    lappend grow [list $c [fmt [dict get $o wake_stress_v]] "[dict get $o wake_at], [format %.2f $t_wake] ns after PD falls" \
        [fmt [dict get $o entry_stress_v]] "[dict get $o entry_at], [format %.2f $t_entry] ns after PD rises" \
        [fmt [dict get $o en_min_mv]] [fmt [dict get $o b3_over_vdd_mv]]]
}
tab {Corner "Stress waking (V)" "Set by" "Stress at the sleep entry (V)" "Set by" "EN's lowest (mV)" "B3 over VDD (mV)"} $grow
out "Devices are named as in the simulated netlist, the terminal pair after the colon: xdut.xvco.xbias.xNAME"
out "a bias device by its schematic name, xdut.xvco.xcore.xN an instance of the extracted core."
out ""
out {![The wake envelope](img/wake_envelope.png)}
out ""
out "Figure 2: the wake at tt, codes 0 and 15, $view, $src: the peak of TP - TN in each nanosecond"
out "(left axis), FC and READY (right axis), from the wake bench's woken run (the tank grows from its"
out "own noise inside the fast-charge window; READY rises on the 31st gated REFCLK edge)."
out ""

# 6
out "## 6. Phase noise"
out ""
out "Phase noise at 1 MHz offset is Hajimiri's impulse-sensitivity estimate: the ISF from charge"
out "injected at 16 phases on TP and on CS, the noise densities from .noise at operating points frozen"
out "along the cycle, and the FM of every slow node through its measured frequency sensitivity. At each"
out "corner, at VTUNE 0.75 V and the code nearest 2440 MHz ($src, $view):"
out ""
set prow {}
foreach c $corners {
    set o [dict get $pn $c]
    set fmk {}
    foreach k {v1 v2 g1 g2 vbn vdc vvb vtune} { lappend fmk [list [string toupper $k] [dict get $o fm_${k}_dbc]] }
    set top [lindex [lsort -real -decreasing -index 1 $fmk] 0]
    lappend prow [list $c [format %d [dict get $o code]] [fmt [dict get $o f0_mhz]] [fmt [dict get $o l1m_dbc]] \
        [fmt [dict get $o white_dbc]] [fmt [dict get $o flicker_dbc]] [fmt [dict get $o fm_dbc]] \
        "[lindex $top 0], [fmt [lindex $top 1]]" [fmt [dict get $o gamma_rms_tp]] [fmt [dict get $o gamma_rms_cs]]]
}
tab {Corner Code "f0 (MHz)" "L(1 MHz) (dBc/Hz)" "White" "Flicker" "FM" "Largest FM term" "Gamma rms, TP" "Gamma rms, CS"} $prow
out "The three terms are in dBc/Hz and add as powers to L(1 MHz). The shaping bench runs the same"
out "estimate on a plain tail at equal current ($src, $view):"
out ""
set srow {}
dict for {s o} $shaping {
    lappend srow [list $s [fmt [dict get $o l1m_shaped_dbc]] [fmt [dict get $o l1m_plain_dbc]] [fmt [dict get $o gain_db]] \
        "[fmt [dict get $o itail_shaped_ma]] / [fmt [dict get $o itail_plain_ma]]"]
}
tab {Corner "Shaped tail (dBc/Hz)" "Plain tail (dBc/Hz)" "Gain (dB)" "Tail current, shaped / plain (mA)"} $srow
out {![Phase-noise breakdown](img/pnoise_breakdown.png)}
out ""
out "Figure 3: the phase-noise breakdown at 1 MHz, $view, $src: white, flicker and FM terms at each"
out "corner (pnoise bench) and for the plain tail (shaping bench), with the total (black diamond) and the"
out "specification's limit."
out ""
out {![ISF](img/isf.png)}
out ""
out "Figure 4: the impulse-sensitivity function, $view, $src: Gamma (phase advance times q_max per"
out "unit charge) at the 16 injected phases on TP and on CS at each corner, read again from the pnoise"
out "bench's reference and full-charge runs with the project's ISF arithmetic; their rms values match"
out "the bench's within 0.5%."
out ""

# 7
out "## 7. Power"
out ""
out "Running, the supply current and power come from the wake bench's awake run at VTUNE 0.75 V (IBIAS"
out "from its own supply, not counted); power-down current is the pd bench's, after PD rises from a"
out "running oscillator ($src, $view):"
out ""
set wrow {}
foreach c $corners {
    foreach code {0 15} {
        set o [dict get $wake [list $c $code]]
        lappend wrow [list $c $code [fmt [dict get $o idd_ma]] [fmt [dict get $o power_mw]]]
    }
}
tab {Corner Code "Supply current (mA)" "Power (mW)"} $wrow
set prow {}
foreach n {supply_power pd_current pd_current_mc} {
    set r [dict get $rowd $n]
    if {[dict get $status $n] eq "not measured"} { fail "row $n not measured" }
    set worst {}
    foreach p [dict get $values $n] { if {$worst eq {} || [margin $r [lindex $p 1]] < [margin $r [lindex $worst 1]]} { set worst $p } }
    lappend prow [list $n [limit_text $r] "[fmt [lindex $worst 1]] at [lindex $worst 0]" [dict get $status $n]]
}
tab {Row Limit Worst Status} $prow
if {[dict exists $pending seq-sleep-current]} {
    out "The power-down current leaves out the sequencer: [dict get $pending seq-sleep-current]."
    out ""
} else {
    set srow {}
    foreach code {0 15} {
        set log [file join [bench_dir pd ff_hot_code_$code] command.log]
        set fd [figs $log]
        set tot [fig $fd idd_ua $log]; set mac [fig $fd idd_macro_ua $log]; set sq [fig $fd idd_seq_ua $log]
        if {abs($mac + $sq - $tot) > 1e-4 * max($tot, 1e-3)} { fail "$log: idd_macro_ua + idd_seq_ua is not idd_ua" }
        lappend srow [list ff_hot $code [fmt $mac] [fmt $sq] [fmt $tot]]
    }
    out "The power-down current is the sum of two decks of the pd bench: the macro with the sequencer's RTL,"
    out "asleep after PD rose from the running oscillator, and the sequencer's gate-level netlist from its"
    out "OpenROAD flow on the kit's transistor cells, asleep with REFCLK running ($src, $view):"
    out ""
    tab {Corner Code "Macro (uA)" "Sequencer (uA)" "pd current (uA)"} $srow
}

# 8
out "## 8. The core's layout"
out ""
out "The core (the pair, the shaping tail, Rdc, Cdc, Csh, the fast-charge switches, the varactors and"
out "the bank) is drawn by one Magic Tcl script with a common-centroid pair and symmetric tank nodes."
out "Its own sign-off in the same run, the drawn core alone, checked:"
out ""
set krow {}
dict for {ck cv} $core_checks {
    if {![dict exists $cv status] || ![dict exists $cv items]} { fail "$core_run/report.json: check $ck has no status or items" }
    set st [dict get $cv status]
    if {$st eq "n/a"} continue
    set texts {}
    foreach it [dict get $cv items] {
        if {![dict exists $it text]} { fail "$core_run/report.json: an item of $ck has no text" }
        lappend texts "[dict get $it name]: [string map {| \\| "\n" " "} [dict get $it text]]"
    }
    lappend krow [list $ck $st [join $texts "; "]]
}
tab {Check Status Items} $krow
if {![dict exists $core_report figures fratail_core.area_um2]} { fail "$core_run/report.json has no fratail_core.area_um2" }
out "The drawn core's area is [format %.0f [dict get $core_report figures fratail_core.area_um2]] um2."
out ""
set crow {}
foreach r $core_rows {
    set n [dict get $r name]
    if {![dict exists $core_values $n]} { fail "$core_run/spec/values.csv has no $n" }
    foreach p [dict get $core_values $n] {
        lappend crow [list $n [limit_text $r] [lindex $p 0] [fmt [lindex $p 1]] [expr {[margin $r [lindex $p 1]] >= 0 ? "met" : "missed"}]]
    }
}
out "The core's own bench runs the extracted core alone on the tank inductor, at the corners of the"
out "core's configuration:"
out ""
tab {Row Limit Where Value Status} $crow
foreach k [dict keys $pending fratail_core:*] {
    out "Open on the core: $k, [dict get $pending $k]."
    out ""
}
out {![The core's layout](fratail_core_layout.png)}
out ""
out "Figure 5: the drawn core (layout, not a simulation), as `make core-plot` drew it at commit"
out "$png_commit; the core's script is unchanged since commit $lay_commit, so this is the layout"
out "that $src extracted."
out ""

# 9
out "## 9. Not built yet"
out ""
set items {}
foreach n $notmeas {
    set key fratail:spec:$n
    if {![dict exists $pending $key]} { fail "row $n is not measured but $key is not in the run's signoff/pending" }
    lappend items "- $n: [dict get $pending $key]."
}
# the project's own rows (keys with no colon) that name a part not built
dict for {k r} $pending {
    if {[string first : $k] < 0 && [string match "not built*" $r]} { lappend items "- $k: $r." }
}
if {[llength $items]} {
    out "These parts of the specification are open, each with the reason that the pending list of the"
    out "run's checkout gives:"
    out ""
    foreach i $items { out $i }
} else {
    out "None: every row of the specification was measured in this run, and the pending list of the"
    out "run's checkout names no part not built."
}

# ---------------------------------------------------------------------------- write

file mkdir [file join $root doc img]
foreach f $pngs { file copy -force [file join $img $f] [file join $root doc img $f] }
writefile [file join $root doc datasheet.md] $md
file delete -force $tmp
puts "datasheet: wrote doc/datasheet.md and doc/img/{[join [lmap f $pngs {file rootname $f}] ,]}.png from $src"
