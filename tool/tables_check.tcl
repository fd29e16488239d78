namespace eval kuslope::tables_check {
    namespace export direct compare

    # OFF-GRID POINTS
    # Each lies between grid nodes in L, W, VGS and VDS; VSB is 0 or the
    # grid's body-biased value. VGS magnitudes follow each device's VT.
    variable points {
        nfet_01v8     {saturation {l 3 w 2.5 vgs 1.005 vds 0.75 vsb 0}
                       moderate   {l 0.6 w 0.7 vgs 0.655 vds 1.05 vsb 0}
                       triode     {l 0.3 w 0.7 vgs 1.705 vds 0.075 vsb 0}
                       stacked    {l 12 w 1.8 vgs 0.905 vds 0.53 vsb 0.4}}
        pfet_01v8     {saturation {l 3 w 2.5 vgs 1.405 vds 0.75 vsb 0}
                       moderate   {l 0.6 w 0.7 vgs 1.105 vds 1.05 vsb 0}
                       triode     {l 0.3 w 0.7 vgs 1.705 vds 0.075 vsb 0}
                       stacked    {l 12 w 1.8 vgs 1.305 vds 0.53 vsb 0.4}}
        nfet_01v8_lvt {saturation {l 3 w 2.5 vgs 0.805 vds 0.75 vsb 0}
                       moderate   {l 0.6 w 0.7 vgs 0.455 vds 1.05 vsb 0}
                       triode     {l 0.3 w 0.7 vgs 1.705 vds 0.075 vsb 0}
                       stacked    {l 12 w 1.8 vgs 0.705 vds 0.53 vsb 0.4}}
        pfet_01v8_lvt {saturation {l 3 w 2.5 vgs 1.005 vds 0.75 vsb 0}
                       moderate   {l 0.6 w 0.7 vgs 0.655 vds 1.05 vsb 0}
                       triode     {l 0.42 w 0.7 vgs 1.705 vds 0.075 vsb 0}
                       stacked    {l 12 w 1.8 vgs 0.905 vds 0.53 vsb 0.4}}
    }

    # Limits of the comparison: ID and gm relative, VT in V
    variable limits {id 0.02 gm 0.05 vth 0.005}
}

# Direct ngspice operating points, written apart from the table deck: every
# device on sources of its own, the pfets biased below their source. ID is the
# drain source's current, so a sign or scale slip in the tables shows.
proc kuslope::tables_check::direct {device corner temps points folder {ngspice ngspice}} {
    kuslope::tables::check_device $device
    kuslope::tables::check_corner $corner
    set pfet [string match p* $device]
    set sign [expr {$pfet ? -1 : 1}]

    set deck [list "direct operating points of $device at $corner, written by tool/tables_check.tcl" \
        ".lib [kuslope::tables::library] $corner"]
    set prints {}
    set index 0
    foreach {name point} $points {
        incr index
        dict with point {}
        lappend deck \
            "vd$index d$index 0 [expr {$sign * $vds}]" \
            "vg$index g$index 0 [expr {$sign * $vgs}]" \
            "vb$index b$index 0 [expr {-$sign * $vsb}]" \
            "x$index d$index g$index 0 b$index sky130_fd_pr__$device l=$l w=$w"
        set inner "@m.x$index.msky130_fd_pr__$device"
        lappend prints "vd$index#branch" "$inner\[gm\]" "$inner\[vth\]"
    }
    lappend deck ".control" "set num_threads=1"
    lappend deck "save [join $prints { }]"
    foreach temp $temps {
        lappend deck "option temp=$temp" "op" "echo temperature $temp" "print [join $prints { }]" "destroy all"
    }
    lappend deck "quit" ".endc" ".end"

    file mkdir $folder
    set path [file join $folder direct_${device}_$corner.sp]
    kuslope::tables::spill $path [join $deck \n]\n
    kuslope::tables::spiceinit $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 $ngspice -b [file tail $path] 2>@1} output]
    cd $here
    if {$failed} {
        return -code error "tables_check: ngspice failed on $path: [string range $output end-400 end]"
    }

    # The printed values, one block a temperature
    set results {}
    set temp {}
    foreach line [split $output \n] {
        if {[regexp {^temperature (\S+)$} [string trim $line] -> temp]} {
            continue
        }
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value] && $temp ne ""} {
            dict set values $temp [string tolower $name] $value
        }
    }
    foreach temp $temps {
        set index 0
        foreach {name point} $points {
            incr index
            set inner "@m.x$index.msky130_fd_pr__$device"
            foreach {key vector} [list id "vd$index#branch" gm "$inner\[gm\]" vth "$inner\[vth\]"] {
                if {![info exists values] || ![dict exists $values $temp [string tolower $vector]]} {
                    return -code error "tables_check: ngspice printed no $vector at $temp C for $path"
                }
                set value [dict get $values $temp [string tolower $vector]]
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    return -code error "tables_check: $vector at $temp C is '$value', not a number"
                }
                # The drain source delivers the nfet's current, so it reads negative
                dict set results $temp $name $key [expr {$key eq "id" ? -$sign * $value : $value}]
            }
        }
    }
    return $results
}

# Error of a lookup against ngspice, its limit and whether it holds: VT in V,
# ID and gm relative to ngspice
proc kuslope::tables_check::judge {quantity table direct} {
    variable limits
    if {![dict exists $limits $quantity]} {
        return -code error "tables_check: no limit for $quantity"
    }
    foreach value [list $table $direct] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "tables_check: '$value' is not a number"
        }
    }
    if {$quantity eq "vth"} {
        set error [expr {$table - $direct}]
    } elseif {$direct == 0} {
        return -code error "tables_check: ngspice gives $quantity = 0, so no relative error"
    } else {
        set error [expr {($table - $direct) / double($direct)}]
    }
    set limit [dict get $limits $quantity]
    return [list $error $limit [expr {abs($error) <= $limit}]]
}

# Rows {device corner temp name quantity table direct error limit pass} of the
# lookups against the direct operating points
proc kuslope::tables_check::compare {devices corners temps folder {ngspice ngspice}} {
    variable points
    variable limits
    set rows {}
    foreach device $devices {
        foreach corner $corners {
            set direct [direct $device $corner $temps [dict get $points $device] $folder $ngspice]
            foreach temp $temps {
                foreach {name point} [dict get $points $device] {
                    set where [dict merge $point [dict create device $device corner $corner temp $temp]]
                    foreach quantity {id gm vth} {
                        set table [kuslope::tables::lookup $where $quantity]
                        set simulated [dict get $direct $temp $name $quantity]
                        lappend rows [list $device $corner $temp $name $quantity $table $simulated \
                            {*}[judge $quantity $table $simulated]]
                    }
                }
            }
        }
    }
    return $rows
}

# The comparison as a Markdown table, misses marked
proc kuslope::tables_check::report {rows} {
    set lines [list "| device | corner | temp | point | quantity | table | ngspice | error | limit |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set misses 0
    foreach row $rows {
        lassign $row device corner temp name quantity table direct error limit pass
        if {$quantity eq "vth"} {
            set shown [format "%+.1f mV" [expr {$error * 1000}]]
            set bound [format "%.0f mV" [expr {$limit * 1000}]]
        } else {
            set shown [format "%+.2f %%" [expr {$error * 100}]]
            set bound [format "%.0f %%" [expr {$limit * 100}]]
        }
        if {!$pass} {
            append shown " (miss)"
            incr misses
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %.4g | %.4g | %s | %s |" \
            $device $corner $temp $name $quantity $table $direct $shown $bound]
    }
    lappend lines "" "$misses of [llength $rows] comparisons outside their limits"
    return [join $lines \n]
}

# Time per lookup of ID and per vgs_for_id over count points drawn with a
# fixed seed inside the grid of nfet_01v8 at tt. Each timing starts from
# fresh caches with the table opened before the clock starts, and
# vgs_for_id is asked for the ID that the lookup gives at the same point.
proc kuslope::tables_check::time_lookups {count} {
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "tables_check: -count is '$count', not a count"
    }
    set folder $kuslope::tables::folder
    set table [kuslope::tables::load nfet_01v8 tt]
    expr {srand(1)}
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set point [dict create device nfet_01v8 corner tt]
        foreach axis {temp vsb vds vgs l w} {
            set values [dict get $table $axis]
            set low [lindex $values 0]
            set high [lindex $values end]
            dict set point $axis [expr {$low + rand() * ($high - $low)}]
        }
        lappend points $point
    }
    set currents [lmap point $points {kuslope::tables::lookup $point id}]

    kuslope::tables::use $folder
    kuslope::tables::load nfet_01v8 tt
    set started [clock microseconds]
    foreach point $points {
        kuslope::tables::lookup $point id
    }
    set lookups [expr {[clock microseconds] - $started}]

    kuslope::tables::use $folder
    kuslope::tables::load nfet_01v8 tt
    set started [clock microseconds]
    foreach point $points current $currents {
        kuslope::tables::vgs_for_id $point $current
    }
    set inverses [expr {[clock microseconds] - $started}]
    return [format "%d lookups of ID in %.2f s, %.1f us each\n%d vgs_for_id in %.2f s, %.1f us each" \
        $count [expr {$lookups / 1e6}] [expr {double($lookups) / $count}] \
        $count [expr {$inverses / 1e6}] [expr {double($inverses) / $count}]]
}
