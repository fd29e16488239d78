package require tcltest 2
namespace import ::tcltest::*

namespace eval tables_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable excerpt [file join $root tests cases tables]
    variable scratch [file join [temporaryDirectory] tables_test]
}
source [file join $tables_test::root tool tables.tcl]
source [file join $tables_test::root tool tables_check.tcl]

# HELPERS

proc tables_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tables_test::fresh {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A copy of the excerpt's tt tables with one table's text changed
proc tables_test::broken {name device map} {
    variable excerpt
    set folder [fresh $name]
    file mkdir [file join $folder tt]
    set text [slurp [file join $excerpt tt $device.tcl]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the change to $device left the table as it was"
    }
    kuslope::tables::spill [file join $folder tt $device.tcl] $changed
    kuslope::tables::use $folder
    return $folder
}

proc tables_test::line_of {path pattern} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string match $pattern $line]} {
            return $number
        }
    }
    error "no line of $path matches $pattern"
}

proc tables_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)}
}

# A small table with unequal spacings. VT is linear and ln(ID x L) is linear
# in the interpolation coordinates (vgs, ln vds, 1/L, 1/W, temp, vsb), so the
# interpolation must give them exactly.
proc tables_test::planted {axes} {
    set order {temp vsb vds vgs l w}
    set table [dict create device nfet_01v8 corner tt order $order units {} source planted]
    dict for {axis values} $axes {
        dict set table $axis $values
    }
    foreach quantity {id gm gds vth} {
        dict set table $quantity {}
    }
    set ids {}
    set vths {}
    foreach temp [dict get $axes temp] {
        foreach vsb [dict get $axes vsb] {
            foreach vds [dict get $axes vds] {
                foreach vgs [dict get $axes vgs] {
                    foreach l [dict get $axes l] {
                        foreach w [dict get $axes w] {
                            lappend vths [planted_vth $temp $vsb $vds $vgs $l $w]
                            lappend ids [expr {[planted_id $temp $vsb $vds $vgs $l $w] / $w}]
                        }
                    }
                }
            }
        }
    }
    set width [expr {[llength [dict get $axes l]] * [llength [dict get $axes w]]}]
    foreach {quantity values} [list id $ids gm [lmap id $ids {expr {$id * 20}}] \
            gds [lmap id $ids {expr {$id * 0.5}}] vth $vths] {
        set lines {}
        for {set i 0} {$i < [llength $values]} {incr i $width} {
            lappend lines [lrange $values $i [expr {$i + $width - 1}]]
        }
        dict set table $quantity $lines
    }
    return $table
}

proc tables_test::planted_vth {temp vsb vds vgs l w} {
    expr {0.5 - 0.001 * $temp + 0.2 * $vsb + 0.01 * log($vds) + 0.05 * $vgs + 0.02 / $l + 0.03 / $w}
}

proc tables_test::planted_id {temp vsb vds vgs l w} {
    expr {$w / $l * exp(-20 + 0.01 * $temp - $vsb + 0.3 * log($vds) + 12 * $vgs + 0.1 / $l - 0.05 / $w)}
}

proc tables_test::write_planted {name axes} {
    set folder [fresh $name]
    kuslope::tables::spill [file join $folder tt nfet_01v8.tcl] \
        [kuslope::tables::format_table [planted $axes]]
    kuslope::tables::use $folder
}

proc tables_test::axes {rising} {
    set axes {
        temp {-40 10 125}
        vsb  {0 0.1 0.4}
        vds  {0.05 0.2 0.3 1.98}
        vgs  {0 0.3 0.35 0.9 1.98}
        l    {0.15 0.5 0.6 16}
        w    {0.42 0.5 7}
    }
    if {!$rising} {
        dict for {axis values} $axes {
            dict set axes $axis [lreverse $values]
        }
    }
    return $axes
}

proc tables_test::point {args} {
    dict merge {device nfet_01v8 corner tt temp 27 l 1 w 1 vgs 0.9 vds 0.9 vsb 0} $args
}

# A grid of one node a device and a few VGS points, for the deck and the
# conversion without a long run
proc tables_test::small_grid {script} {
    set saved {}
    foreach name {devices widths temps vsbs vdss vgs_count} {
        dict set saved $name [set kuslope::tables::$name]
    }
    set kuslope::tables::devices {
        nfet_01v8     {polarity n lengths {0.5}}
        pfet_01v8     {polarity p lengths {0.5 1}}
        nfet_01v8_lvt {polarity n lengths {0.5}}
        pfet_01v8_lvt {polarity p lengths {0.5}}
    }
    set kuslope::tables::widths {0.42 2}
    set kuslope::tables::temps {27}
    set kuslope::tables::vsbs {0 0.4}
    set kuslope::tables::vdss {0.9}
    set kuslope::tables::vgs_count 3
    set failed [catch {uplevel 1 $script} result options]
    dict for {name value} $saved {
        set kuslope::tables::$name $value
    }
    return -options $options $result
}

# Run data of the small grid as ngspice writes it: every column's value is
# planted as -(column number) * 1e-6, so a slip of column or sign shows
proc tables_test::run_data {folder {edit {}}} {
    foreach {number temp vsb vds} [kuslope::tables::runs] {
        set columns [kuslope::tables::columns]
        set lines [list " v-sweep       dn            bn            [join $columns { }]"]
        foreach vgs [kuslope::tables::vgs_axis] {
            set row [list $vgs $vds [expr {-$vsb}]]
            set index 0
            foreach column $columns {
                lappend row [format %.6e [expr {-1e-6 * ([incr index] + 100 * $number)}]]
            }
            lappend lines " [join $row {  }]"
        }
        set text [join $lines \n]\n
        if {$edit ne "" && [lindex $edit 0] == $number} {
            set text [string map [lindex $edit 1] $text]
        }
        kuslope::tables::spill [file join $folder run$number.data] $text
    }
}

# DECK
test tables-1.0 {the deck loads the combined library at its corner once} -body {
    set deck [kuslope::tables::deck ss]
    list [regexp -all -line {^\.lib } $deck] \
        [regexp -line {^\.lib \S+/libs\.tech/combined/sky130\.lib\.spice ss$} $deck]
} -result {1 1}

test tables-1.1 {the deck holds every device at every L and W, and a run for every temp, vsb and vds} -body {
    set deck [kuslope::tables::deck tt]
    set instances [regexp -all -line {^x\S+ } $deck]
    set expected 0
    dict for {device info} $kuslope::tables::devices {
        incr expected [expr {[llength [dict get $info lengths]] * [llength $kuslope::tables::widths]}]
    }
    list [expr {$instances == $expected}] [regexp -all -line {^dc VGS 0 1\.98 0\.01$} $deck] \
        [expr {[llength $kuslope::tables::temps] * [llength $kuslope::tables::vsbs] * [llength $kuslope::tables::vdss]}]
} -result {1 60 60}

test tables-1.2 {the pfets sit on the turned biases and the bulk source takes minus vsb} -body {
    set deck [kuslope::tables::deck tt]
    list [regexp -line {^xpfet_01v8_l0_w0 dp gp 0 bp sky130_fd_pr__pfet_01v8 l=0\.15 w=0\.42$} $deck] \
        [regexp -line {^xnfet_01v8_lvt_l0_w0 dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt l=0\.15 w=0\.42$} $deck] \
        [regexp -line {^EGP gp 0 gn 0 -1$} $deck] [regexp -line {^EDP dp 0 dn 0 -1$} $deck] \
        [regexp -line {^EBP bp 0 bn 0 -1$} $deck] [regexp -line {^alter VBS dc=-0\.4$} $deck]
} -result {1 1 1 1 1 1}

test tables-1.3 {a deck for an unknown corner fails} -body {
    kuslope::tables::deck nokit
} -returnCodes error -result "tables: unknown corner nokit (known: tt ff ss sf fs)"

# CONVERSION
test tables-2.0 {run data becomes one table a device, per um of W and as magnitudes} -body {
    tables_test::small_grid {
        set run [tables_test::fresh convert]
        tables_test::run_data $run
        kuslope::tables::convert tt $run $run
        set table [kuslope::tables::read_table [file join $run tt pfet_01v8.tcl]]
        # pfet_01v8 comes after nfet_01v8 (2 columns a quantity): its id
        # columns are 9 to 12, its vth columns 21 to 24, run 1 is +100
        list [dict get $table l] [dict get $table w] [lrange [dict get $table id] 0 3] \
            [lrange [dict get $table vth] 0 3] [llength [dict get $table id]]
    }
} -result {{0.5 1} {0.42 2} {0.000259524 5.5e-05 0.000264286 5.6e-05} {-1.210000e-04 -1.220000e-04 -1.230000e-04 -1.240000e-04} 24}

test tables-2.1 {a garbled number in the run data fails, naming the line} -body {
    tables_test::small_grid {
        set run [tables_test::fresh garbled_run]
        tables_test::run_data $run {2 {-2.010000e-04 -2.01x000e-04}}
        kuslope::tables::convert tt $run $run
    }
} -returnCodes error -match glob -result "*run2.data line 2 has a field that is not a number"

test tables-2.2 {run data with a field too few fails} -body {
    tables_test::small_grid {
        set run [tables_test::fresh short_run]
        tables_test::run_data $run {1 {"  -1.010000e-04  " "  "}}
        kuslope::tables::convert tt $run $run
    }
} -returnCodes error -match glob -result "*run1.data line 2 has not 43 fields"

test tables-2.3 {run data that is not at the grid's bias fails} -body {
    tables_test::small_grid {
        set run [tables_test::fresh bias_run]
        tables_test::run_data $run {2 {" 0.9  -0.4 " " 0.9  0.4 "}}
        kuslope::tables::convert tt $run $run
    }
} -returnCodes error -match glob -result "*run2.data line 2 is at vgs 0.00, vds 0.9, vbs 0.4, not at the grid's point"

test tables-2.4 {a missing run file fails} -body {
    tables_test::small_grid {
        set run [tables_test::fresh missing_run]
        tables_test::run_data $run
        file delete [file join $run run2.data]
        kuslope::tables::convert tt $run $run
    }
} -returnCodes error -match glob -result "tables: cannot read *run2.data"

test tables-2.5 {run data without the deck's columns fails} -body {
    tables_test::small_grid {
        set run [tables_test::fresh columns_run]
        tables_test::run_data $run {1 {"[gds] @m" "[gm] @m"}}
        kuslope::tables::convert tt $run $run
    }
} -returnCodes error -match glob -result "*run1.data does not start with the header of the deck's columns"

test tables-2.6 {a corner whose ngspice fails leaves no table and names the corner} -body {
    tables_test::small_grid {
        set out [tables_test::fresh failing]
        list [catch {kuslope::tables::build_corner fs $out false} message] \
            [string match "tables: ngspice failed at fs*" $message] [glob -nocomplain -directory $out fs/*]
    }
} -result {1 1 {}}

test tables-2.7 {the parallel build reports a failing corner and fails} -body {
    set out [tables_test::fresh parallel]
    list [catch {kuslope::tables::build {tt sf} $out false 2} message] \
        [string match "tables: 2 of 2 corners failed*" $message]
} -result {1 1}

test tables-2.8 {the build refuses nokit before it starts a run} -body {
    kuslope::tables::build {tt nokit} [tables_test::fresh nokit] false 2
} -returnCodes error -result "tables: unknown corner nokit (known: tt ff ss sf fs)"

# TABLE FILES
test tables-3.0 {every excerpt table loads} -body {
    kuslope::tables::use $tables_test::excerpt
    set loaded 0
    foreach corner $kuslope::tables::corners {
        foreach device [dict keys $kuslope::tables::devices] {
            kuslope::tables::load $device $corner
            incr loaded
        }
    }
    set loaded
} -result 20

test tables-3.1 {a missing table fails with its path} -body {
    kuslope::tables::use [tables_test::fresh empty]
    kuslope::tables::lookup [tables_test::point] id
} -returnCodes error -match glob -result "tables: no table of nfet_01v8 at tt: *tt/nfet_01v8.tcl is missing*"

test tables-3.2 {an unknown corner fails} -body {
    kuslope::tables::use $tables_test::excerpt
    kuslope::tables::lookup [tables_test::point corner nokit] id
} -returnCodes error -result "tables: unknown corner nokit (known: tt ff ss sf fs)"

test tables-3.3 {an unknown device fails} -body {
    kuslope::tables::use $tables_test::excerpt
    kuslope::tables::lookup [tables_test::point device nfet_05v0] id
} -returnCodes error -match glob -result "tables: unknown device nfet_05v0*"

test tables-3.4 {a garbled number fails, naming its line} -body {
    set folder [tables_test::broken garbled nfet_01v8_lvt {"gm \{\n  " "gm \{\n  1.2.3"}]
    set line [expr {[tables_test::line_of [file join $folder tt nfet_01v8_lvt.tcl] "gm \{"] + 1}]
    list [catch {kuslope::tables::load nfet_01v8_lvt tt} message] \
        [string match "*nfet_01v8_lvt.tcl line $line: gm holds a value that is not a number" $message]
} -result {1 1}

test tables-3.5 {a number moved to the next line fails, naming the line, though the count holds} -body {
    set folder [tables_test::broken short pfet_01v8 {"vth \{\n  " "vth \{\n  0.5 "}]
    set path [file join $folder tt pfet_01v8.tcl]
    set lines [split [tables_test::slurp $path] \n]
    set first [tables_test::line_of $path "vth \{"]
    set second [lindex $lines [expr {$first + 1}]]
    lset lines [expr {$first + 1}] "  [join [lrange $second 0 end-1] { }]"
    kuslope::tables::spill $path [join $lines \n]
    kuslope::tables::use $folder
    list [catch {kuslope::tables::load pfet_01v8 tt} message] \
        [string match "*pfet_01v8.tcl line [expr {$first + 1}]: vth wants 8 numbers a line" $message]
} -result {1 1}

test tables-3.11 {a block with a line too few fails} -body {
    set folder [tables_test::broken fewer nfet_01v8 {"gds \{\n  " "gds \{\n"}]
    set path [file join $folder tt nfet_01v8.tcl]
    set lines [split [tables_test::slurp $path] \n]
    set first [tables_test::line_of $path "gds \{"]
    kuslope::tables::spill $path [join [lreplace $lines $first+1 $first+1] \n]
    kuslope::tables::use $folder
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl: gds holds 179 lines, not 180"

test tables-3.6 {nan in a table fails} -body {
    tables_test::broken nan nfet_01v8 {"id \{\n  " "id \{\n  nan "}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl line 14: id wants 8 numbers a line"

test tables-3.12 {nan in place of a number fails} -body {
    set folder [tables_test::broken nan_value nfet_01v8 {"id \{\n  " "id \{\n  nan "}]
    set path [file join $folder tt nfet_01v8.tcl]
    set lines [split [tables_test::slurp $path] \n]
    set first [tables_test::line_of $path "id \{"]
    set line [lindex $lines [expr {$first}]]
    lset lines $first "  [join [lrange $line 0 end-1] { }]"
    kuslope::tables::spill $path [join $lines \n]
    kuslope::tables::use $folder
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl line 14: id holds a value that is not a number"

test tables-3.7 {a table that is no dict fails} -body {
    tables_test::broken brace nfet_01v8 {"gds \{\n" "gds \{\{\n"}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl is not a Tcl dict"

test tables-3.8 {a table without a quantity fails} -body {
    tables_test::broken nogds nfet_01v8 {"gds \{\n" "gdx \{\n"}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl has no entry gds"

test tables-3.9 {an axis that is not monotone fails} -body {
    tables_test::broken order nfet_01v8 {"\ntemp {-40 27 125}" "\ntemp {-40 125 27}"}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl: axis temp is not strictly monotone"

test tables-3.10 {a table of another device at the path fails} -body {
    tables_test::broken other nfet_01v8 {"device nfet_01v8\n" "device pfet_01v8\n"}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "*nfet_01v8.tcl holds pfet_01v8 at tt, not nfet_01v8 at tt"

# BRACKETS
proc tables_test::brackets {axis points} {
    lmap x $points {
        lassign [kuslope::tables::bracket $axis $x] i f
        format "%d %.4f" $i $f
    }
}

test tables-4.0 {unequal spacing, rising: the bracket and the fraction} -body {
    tables_test::brackets {0.1 0.3 1.0 4.0} {0.1 0.2 0.3 0.5 4.0}
} -result {{0 0.0000} {0 0.5000} {1 0.0000} {1 0.2857} {3 0.0000}}

test tables-4.1 {unequal spacing, falling: the same points from the other end} -body {
    tables_test::brackets {4.0 1.0 0.3 0.1} {0.1 0.2 0.3 0.5 4.0}
} -result {{3 0.0000} {2 0.5000} {2 0.0000} {1 0.7143} {0 0.0000}}

test tables-4.2 {a point just past either end of a rising or falling axis fails} -body {
    lmap {axis x} {{0.1 0.3 4.0} 0.0999 {0.1 0.3 4.0} 4.001 {4.0 0.3 0.1} 0.0999 {4.0 0.3 0.1} 4.001} {
        catch {kuslope::tables::bracket $axis $x}
    }
} -result {1 1 1 1}

test tables-4.4 {integer nodes give a fraction, not an integer quotient} -body {
    tables_test::brackets {-40 27 125} {50 -39}
} -result {{1 0.2347} {0 0.0149}}

test tables-4.3 {an axis of one node takes that node only} -body {
    list [kuslope::tables::bracket {0.4} 0.4] [catch {kuslope::tables::bracket {0.4} 0.41}]
} -result {{0 0.0} 1}

# INTERPOLATION
test tables-5.0 {on unequal spacings VT and ID come out exact, with the axes in both orders} -body {
    set results {}
    foreach rising {1 0} {
        tables_test::write_planted planted$rising [tables_test::axes $rising]
        set point [tables_test::point temp 50 vsb 0.25 vds 0.25 vgs 0.32 l 0.55 w 0.45]
        lappend results [tables_test::near [kuslope::tables::lookup $point vth] \
            [tables_test::planted_vth 50 0.25 0.25 0.32 0.55 0.45] 1e-9]
        lappend results [tables_test::near [kuslope::tables::lookup $point id] \
            [tables_test::planted_id 50 0.25 0.25 0.32 0.55 0.45] 1e-9]
    }
    set results
} -result {1 1 1 1}

test tables-5.1 {a node gives its stored value times W, with nothing taken from its neighbours} -body {
    tables_test::write_planted node [tables_test::axes 1]
    set point [tables_test::point temp 10 vsb 0.1 vds 0.3 vgs 0.35 l 0.5 w 0.5]
    list [tables_test::near [kuslope::tables::lookup $point id] [tables_test::planted_id 10 0.1 0.3 0.35 0.5 0.5] 1e-12] \
        [tables_test::near [kuslope::tables::lookup $point gm] [expr {20 * [tables_test::planted_id 10 0.1 0.3 0.35 0.5 0.5]}] 1e-12]
} -result {1 1}

test tables-5.2 {the excerpt's first node against its own file: ID per um times W} -body {
    kuslope::tables::use $tables_test::excerpt
    set table [kuslope::tables::load nfet_01v8 ff]
    lassign [dict get $table temp] temp
    lassign [dict get $table vds] vds
    lassign [dict get $table l] l
    lassign [dict get $table w] w
    set point [tables_test::point corner ff temp $temp vsb 0 vds $vds vgs 0.5 l $l w $w]
    set offset [expr {[lsearch -exact [dict get $table vgs] 0.50] * [dict get $table strides vgs]}]
    list [tables_test::near [kuslope::tables::lookup $point id] [expr {[lindex [dict get $table id] $offset] * $w}] 1e-9] \
        [tables_test::near [kuslope::tables::lookup $point vth] [lindex [dict get $table vth] $offset] 1e-12]
} -result {1 1}

test tables-5.3 {a point outside the grid fails, on each axis} -body {
    kuslope::tables::use $tables_test::excerpt
    set messages {}
    foreach {axis value} {vgs 1.91 vgs -0.01 l 0.14 l 16.1 w 0.41 w 1.01 temp 126 temp -41 vsb 0.01 vds 0.09 vds 1.99} {
        catch {kuslope::tables::lookup [tables_test::point l 1 $axis $value] id} message
        lappend messages [string match "tables: $axis = $value lies outside the grid's *" $message]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1 1 1}

test tables-5.4 {a point without vds, or with a garbled vgs, fails} -body {
    kuslope::tables::use $tables_test::excerpt
    set point [tables_test::point]
    dict unset point vds
    list [catch {kuslope::tables::lookup $point id} first] $first \
        [catch {kuslope::tables::lookup [tables_test::point vgs 0.9x] id} second] $second
} -result {1 {tables: the point has no vds} 1 {tables: vgs is '0.9x', not a number}}

test tables-5.5 {an unknown quantity fails} -body {
    kuslope::tables::use $tables_test::excerpt
    kuslope::tables::lookup [tables_test::point] cgg
} -returnCodes error -result "tables: unknown quantity cgg (known: id gm gds vth)"

# INVERSE LOOKUPS
test tables-6.0 {VGS for an ID gives back the VGS of a forward lookup, with the axes in both orders} -body {
    set results {}
    foreach rising {1 0} {
        tables_test::write_planted inverse$rising [tables_test::axes $rising]
        set point [tables_test::point temp 50 vsb 0.25 vds 0.25 vgs 0.6 l 0.55 w 0.45]
        set id [kuslope::tables::lookup $point id]
        lappend results [format %.9f [kuslope::tables::vgs_for_id $point $id]]
    }
    set results
} -result {0.600000000 0.600000000}

test tables-6.1 {gm/ID at an ID is gm over ID at the VGS that gives it} -body {
    tables_test::write_planted gmid [tables_test::axes 1]
    set point [tables_test::point temp 50 vsb 0.25 vds 0.25 vgs 0.6 l 0.55 w 0.45]
    set id [kuslope::tables::lookup $point id]
    format %.6f [kuslope::tables::gm_over_id $point $id]
} -result 20.000000

test tables-6.2 {on the excerpt, VGS for ID and back agree within 0.1 mV} -body {
    kuslope::tables::use $tables_test::excerpt
    set point [tables_test::point corner ss temp -40 vsb 0 vds 0.9 l 3 w 0.7 vgs 0.83]
    set id [kuslope::tables::lookup $point id]
    expr {abs([kuslope::tables::vgs_for_id $point $id] - 0.83) < 1e-4}
} -result 1

test tables-6.3 {an ID beyond the grid's VGS range fails} -body {
    kuslope::tables::use $tables_test::excerpt
    kuslope::tables::vgs_for_id [tables_test::point] 1.0
} -returnCodes error -match glob -result "tables: id = 1.0 lies outside the grid's * A for nfet_01v8 at tt at this point"

test tables-6.4 {a current that is not positive fails} -body {
    kuslope::tables::use $tables_test::excerpt
    list [catch {kuslope::tables::vgs_for_id [tables_test::point] 0} message] $message
} -result {1 {tables: id = 0 is not a positive current}}

# EXCERPT
test tables-7.0 {an excerpt keeps the wanted nodes of a table, every k-th VGS among them} -body {
    tables_test::write_planted cut [tables_test::axes 1]
    set table [kuslope::tables::load nfet_01v8 tt]
    set cut [kuslope::tables::excerpt $table {temp {10} vsb {0 0.4} vds {0.2 1.98} l {least 16} w {0.5} vgs_every 2}]
    list [dict get $cut l] [dict get $cut vgs] [llength [concat {*}[dict get $cut id]]] \
        [tables_test::near [lindex [concat {*}[dict get $cut id]] end] \
            [expr {[tables_test::planted_id 10 0.4 1.98 1.98 16 0.5] / 0.5}] 1e-9]
} -result {{0.15 16} {0 0.35 1.98} 24 1}

test tables-7.1 {an excerpt that wants a value that is no node fails} -body {
    tables_test::write_planted nonode [tables_test::axes 1]
    kuslope::tables::excerpt [kuslope::tables::load nfet_01v8 tt] {temp {11} vsb {0} vds {0.2} l {1} w {0.5} vgs_every 1}
} -returnCodes error -result "tables: the excerpt wants temp = 11, which is no node of the table"

# TABLE STORE
# Stores of the excerpt's tables, or of some of them, in a fresh folder
proc tables_test::stores {name {corners {tt ss}} {devices {nfet_01v8 pfet_01v8_lvt}}} {
    variable excerpt
    set folder [fresh $name]
    foreach corner $corners {
        foreach device $devices {
            set table [kuslope::tables::read_table [file join $excerpt $corner $device.tcl]]
            kuslope::tables::write_store $table [kuslope::tables::store_path $folder $device $corner]
        }
    }
    return $folder
}

# A store's file cut short or lengthened by a number of bytes
proc tables_test::resize {path bytes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {$bytes < 0} {
        set data [string range $data 0 end-[expr {-$bytes}]]
    } else {
        append data [string repeat \x00 $bytes]
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc tables_test::values_count {path} {
    set table [kuslope::tables::open_store $path]
    dict get $table count
}

test tables-9.0 {a store of the excerpt gives the text form's lookups to the last digit at five points} -body {
    set points {
        {device nfet_01v8 corner tt temp 27 l 1 w 1 vgs 0.9 vds 0.9 vsb 0}
        {device nfet_01v8 corner ss temp -12.5 l 2.7 w 0.55 vgs 0.613 vds 0.37 vsb 0}
        {device nfet_01v8 corner tt temp 125 l 0.15 w 0.42 vgs 1.9 vds 1.98 vsb 0}
        {device pfet_01v8_lvt corner tt temp 80 l 12 w 0.8 vgs 0.455 vds 0.15 vsb 0}
        {device pfet_01v8_lvt corner ss temp -40 l 0.5 w 0.7 vgs 1.234 vds 1.5 vsb 0}
    }
    set forms {}
    foreach folder [list $tables_test::excerpt [tables_test::stores same]] {
        kuslope::tables::use $folder
        set figures {}
        foreach point $points {
            foreach quantity {id gm gds vth} {
                lappend figures [format %.17g [kuslope::tables::lookup $point $quantity]]
            }
            lappend figures [format %.17g [kuslope::tables::vgs_for_id $point \
                [expr {0.8 * [kuslope::tables::lookup $point id]}]]]
        }
        lappend forms $figures
    }
    list [llength [lindex $forms 0]] [expr {[lindex $forms 0] eq [lindex $forms 1]}] \
        [dict get [kuslope::tables::load nfet_01v8 tt] form]
} -result {25 1 store}

test tables-9.1 {a store one value short fails, naming the quantity that is short} -body {
    set folder [tables_test::stores short_vth tt nfet_01v8]
    set path [kuslope::tables::store_path $folder nfet_01v8 tt]
    set count [tables_test::values_count $path]
    tables_test::resize $path -8
    kuslope::tables::use $folder
    list [catch {kuslope::tables::load nfet_01v8 tt} message] \
        [string match "tables: *nfet_01v8.tbl: vth holds [expr {$count - 1}] values, not $count" $message]
} -result {1 1}

test tables-9.2 {a store cut into its third quantity fails, naming that one} -body {
    set folder [tables_test::stores short_gds tt nfet_01v8]
    set path [kuslope::tables::store_path $folder nfet_01v8 tt]
    set count [tables_test::values_count $path]
    tables_test::resize $path [expr {-8 * ($count + 3)}]
    kuslope::tables::use $folder
    list [catch {kuslope::tables::load nfet_01v8 tt} message] \
        [string match "tables: *nfet_01v8.tbl: gds holds [expr {$count - 3}] values, not $count" $message]
} -result {1 1}

test tables-9.3 {a store with a value too many fails} -body {
    set folder [tables_test::stores long tt nfet_01v8]
    tables_test::resize [kuslope::tables::store_path $folder nfet_01v8 tt] 8
    kuslope::tables::use $folder
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "tables: *nfet_01v8.tbl holds * bytes after its header, not *"

test tables-9.4 {a changed byte fails the lookup that reads its slice, naming the quantity and the slice} -body {
    set folder [tables_test::stores flipped tt nfet_01v8]
    set path [kuslope::tables::store_path $folder nfet_01v8 tt]
    set table [kuslope::tables::open_store $path]
    # The first gm value at the second temperature node
    set at [expr {[dict get $table start] + 8 * ([dict get $table count] + [dict get $table slice_size])}]
    set channel [open $path r+b]
    seek $channel $at
    puts -nonewline $channel \x01
    close $channel
    kuslope::tables::use $folder
    list [catch {kuslope::tables::lookup [tables_test::point temp 27] gm} message] $message \
        [catch {kuslope::tables::lookup [tables_test::point temp 27] id}] \
        [catch {kuslope::tables::lookup [tables_test::point temp -40] gm}]
} -match glob -result {1 {tables: *nfet_01v8.tbl: gm at temp = 27 does not match its checksum} 0 0}

test tables-9.5 {a file that is no store, a header that is no dict and a header without an axis fail} -body {
    set folder [tables_test::stores headers tt nfet_01v8]
    set path [kuslope::tables::store_path $folder nfet_01v8 tt]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set messages {}
    foreach {from to} {
        "kuslope-table-store 1" "kuslope-table-store 2"
        "device nfet_01v8" "device \{nfet_01v8"
        "\nvsb 0\n" "\nvsx 0\n"
    } {
        set changed [string map [list $from $to] $data]
        if {$changed eq $data} {
            error "the change $from left the store as it was"
        }
        set channel [open $path wb]
        puts -nonewline $channel $changed
        close $channel
        kuslope::tables::use $folder
        catch {kuslope::tables::load nfet_01v8 tt} message
        lappend messages [string range $message [string first .tbl $message] end]
    }
    set messages
} -result {{.tbl does not start with the line of a table store} {.tbl: its header is not a Tcl dict} {.tbl has no entry vsb}}

test tables-9.6 {a lookup just outside each axis of a store fails as on the text form} -body {
    kuslope::tables::use [tables_test::stores outside tt nfet_01v8]
    set messages {}
    foreach {axis value} {vgs 1.91 vgs -0.01 l 0.14 l 16.1 w 0.41 w 1.01 temp 126 temp -41 vsb 0.01 vds 0.09 vds 1.99} {
        catch {kuslope::tables::lookup [tables_test::point l 1 $axis $value] id} message
        lappend messages [string match "tables: $axis = $value lies outside the grid's *" $message]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1 1 1}

test tables-9.7 {on unequal spacings a store gives VT and ID exactly, with the axes in both orders} -body {
    set results {}
    foreach rising {1 0} {
        set folder [tables_test::fresh planted_store$rising]
        kuslope::tables::write_store [tables_test::planted [tables_test::axes $rising]] \
            [kuslope::tables::store_path $folder nfet_01v8 tt]
        kuslope::tables::use $folder
        set point [tables_test::point temp 50 vsb 0.25 vds 0.25 vgs 0.32 l 0.55 w 0.45]
        lappend results [tables_test::near [kuslope::tables::lookup $point vth] \
            [tables_test::planted_vth 50 0.25 0.25 0.32 0.55 0.45] 1e-9]
        lappend results [tables_test::near [kuslope::tables::lookup $point id] \
            [tables_test::planted_id 50 0.25 0.25 0.32 0.55 0.45] 1e-9]
    }
    set results
} -result {1 1 1 1}

test tables-9.8 {a lookup kept from one folder is not given for another} -body {
    set point [tables_test::point temp 50 vsb 0.25 vds 0.25 vgs 0.32 l 0.55 w 0.45]
    tables_test::write_planted kept [tables_test::axes 1]
    set first [kuslope::tables::lookup $point vth]
    set folder [tables_test::fresh kept_other]
    set table [tables_test::planted [tables_test::axes 1]]
    dict set table vth [lmap line [dict get $table vth] {lmap value $line {expr {$value + 0.1}}}]
    kuslope::tables::spill [file join $folder tt nfet_01v8.tcl] [kuslope::tables::format_table $table]
    kuslope::tables::use $folder
    format %.6f [expr {[kuslope::tables::lookup $point vth] - $first}]
} -result 0.100000

test tables-9.9 {a table whose axes run in another order fails} -body {
    tables_test::broken turned nfet_01v8 {"order {temp vsb vds vgs l w}" "order {vsb temp vds vgs l w}"}
    kuslope::tables::load nfet_01v8 tt
} -returnCodes error -match glob -result "tables: *nfet_01v8.tcl: order is 'vsb temp vds vgs l w', not temp vsb vds vgs l w"

test tables-9.10 {a store is not written from a table with a value that is not a number or a value short} -body {
    set table [kuslope::tables::read_table [file join $tables_test::excerpt tt nfet_01v8.tcl]]
    set folder [tables_test::fresh refused]
    set garbled [dict replace $table gm [lreplace [concat {*}[dict get $table gm]] 5 5 1.0x]]
    set short [dict replace $table gds [lrange [concat {*}[dict get $table gds]] 1 end]]
    list [catch {kuslope::tables::write_store $garbled [file join $folder a.tbl]} first] $first \
        [catch {kuslope::tables::write_store $short [file join $folder b.tbl]} second] $second \
        [glob -nocomplain -directory $folder *]
} -match glob -result {1 {tables: */a.tbl: gm holds a value that is not a number} 1 {tables: */b.tbl: gds has 1439 values, not 1440} {}}

test tables-9.12 {a node of ID at zero makes the lookup blend linearly, and vgs_for_id fail} -body {
    set axes [tables_test::axes 1]
    set table [tables_test::planted $axes]
    # The first node of the first line: temp -40, vsb 0, vds 0.05, vgs 0, l 0.15, w 0.42
    set lines [dict get $table id]
    lset lines 0 0 0.0
    dict set table id $lines
    set folder [tables_test::fresh zero_node]
    kuslope::tables::write_store $table [kuslope::tables::store_path $folder nfet_01v8 tt]
    kuslope::tables::use $folder
    set point [tables_test::point temp -40 vsb 0 vds 0.05 vgs 0.1 l 0.15 w 0.42]
    # Linear in vgs between the zero node and the node at 0.3 V, a third of the way
    set expected [expr {[tables_test::planted_id -40 0 0.05 0.3 0.15 0.42] / 3.0}]
    list [tables_test::near [kuslope::tables::lookup $point id] $expected 1e-9] \
        [catch {kuslope::tables::vgs_for_id $point 1e-12} message] $message
} -result {1 1 {tables: ID of nfet_01v8 at tt is not positive at a grid node}}

# A stand-in ngspice that writes the small grid's run data into its folder
proc tables_test::ngspice_standin {name} {
    set data [fresh ${name}_data]
    run_data $data
    set path [file join [fresh $name] ngspice]
    kuslope::tables::spill $path "#!/bin/sh\ncp [file join $data run]*.data .\n"
    file attributes $path -permissions 0755
    return $path
}

test tables-9.11 {a corner's build leaves its stores, read back, and no run folder or text table} -body {
    tables_test::small_grid {
        set ngspice [tables_test::ngspice_standin standin_build]
        set out [tables_test::fresh build]
        set written [kuslope::tables::build_corner tt $out $ngspice]
        set text [tables_test::fresh build_text]
        tables_test::run_data $text
        kuslope::tables::convert tt $text $text
        set table [kuslope::tables::read_table [file join $text tt pfet_01v8.tcl]]
        set store [kuslope::tables::open_store [kuslope::tables::store_path $out pfet_01v8 tt]]
        set offsets {0 5 23}
        list [lmap path $written {file tail $path}] [file exists [file join $out run tt]] \
            [glob -nocomplain -directory [file join $out tt] *.tcl] \
            [lmap value [kuslope::tables::values $store id $offsets] {format %.6g $value}] \
            [lmap offset $offsets {lindex [dict get $table id] $offset}] [kuslope::tables::values $store vth {0 23}]
    }
} -result {{nfet_01v8.tbl pfet_01v8.tbl nfet_01v8_lvt.tbl pfet_01v8_lvt.tbl} 0 {} {0.000259524 5.5e-05 0.000106} {0.000259524 5.5e-05 0.000106} {-0.000121 -0.000224}}

# COMPARISON WITH NGSPICE
test tables-8.0 {ID 1.99 % off passes and 2.01 % fails, above and below} -body {
    lmap table {1.0199 1.0201 0.9801 0.9799} {lindex [kuslope::tables_check::judge id $table 1.0] 2}
} -result {1 0 1 0}

test tables-8.1 {gm 4.99 % off passes and 5.01 % fails, above and below} -body {
    lmap table {1.0499e-5 1.0501e-5 0.9501e-5 0.9499e-5} {lindex [kuslope::tables_check::judge gm $table 1e-5] 2}
} -result {1 0 1 0}

test tables-8.2 {VT 4.99 mV off passes and 5.01 mV fails, above and below} -body {
    lmap table {0.50499 0.50501 0.49501 0.49499} {lindex [kuslope::tables_check::judge vth $table 0.5] 2}
} -result {1 0 1 0}

test tables-8.3 {the error keeps its sense: a table above ngspice is positive} -body {
    lmap {table direct} {1.1 1.0 1.0 1.1} {format %.4f [lindex [kuslope::tables_check::judge id $table $direct] 0]}
} -result {0.1000 -0.0909}

test tables-8.4 {a garbled figure fails} -body {
    kuslope::tables_check::judge id 1.0 abc
} -returnCodes error -result "tables_check: 'abc' is not a number"

# A stand-in ngspice that prints the given text for every run
proc tables_test::standin {name text} {
    set path [file join [tables_test::fresh $name] ngspice]
    kuslope::tables::spill $path "#!/bin/sh
cat <<'END'
$text
END
"
    file attributes $path -permissions 0755
    return $path
}

test tables-8.5 {a direct run that prints no figure fails} -body {
    set ngspice [tables_test::standin silent "nothing here"]
    kuslope::tables_check::direct nfet_01v8 tt 27 {a {l 1 w 1 vgs 1 vds 1 vsb 0}} \
        [tables_test::fresh silent_run] $ngspice
} -returnCodes error -match glob -result "tables_check: ngspice printed no vd1#branch at 27 C*"

test tables-8.6 {a direct run that prints a garbled figure fails} -body {
    set ngspice [tables_test::standin garbled [join {
        "temperature 27"
        "vd1#branch = -1.0e-05"
        "@m.x1.msky130_fd_pr__nfet_01v8\[gm\] = 1.x"
        "@m.x1.msky130_fd_pr__nfet_01v8\[vth\] = 0.5"} \n]]
    kuslope::tables_check::direct nfet_01v8 tt 27 {a {l 1 w 1 vgs 1 vds 1 vsb 0}} \
        [tables_test::fresh garbled_run] $ngspice
} -returnCodes error -match glob -result "tables_check: *gm* at 27 C is '1.x', not a number"

test tables-8.7 {the drain source's current reads as a positive ID for both polarities} -body {
    set results {}
    foreach {device branch} {nfet_01v8 -1.0e-05 pfet_01v8 1.0e-05} {
        set ngspice [tables_test::standin sense_$device [join [list \
            "temperature 27" \
            "vd1#branch = $branch" \
            "@m.x1.msky130_fd_pr__$device\[gm\] = 2e-5" \
            "@m.x1.msky130_fd_pr__$device\[vth\] = 0.5"] \n]]
        set values [kuslope::tables_check::direct $device tt 27 {a {l 1 w 1 vgs 1 vds 1 vsb 0}} \
            [tables_test::fresh sense_run_$device] $ngspice]
        lappend results [format %.3g [dict get $values 27 a id]]
    }
    set results
} -result {1e-05 1e-05}

file delete -force $tables_test::scratch
kuslope::tables::use [file join $tables_test::root build tables]
cleanupTests
