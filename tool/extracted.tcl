namespace eval kuslope::extracted {}

# MIM units of an extracted netlist as a list of {name top bottom w l}
proc kuslope::extracted::mim_units {path} {
    if {![file readable $path]} {
        return -code error "extracted: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set units {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*x\S*\s.*sky130_fd_pr__cap_mim_m3_1\y} $line]} continue
        if {![regexp -nocase {^\s*(x\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> name top bottom rest]} {
            return -code error "extracted: $path: cannot read '$line'"
        }
        set sizes {}
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set sizes [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                return -code error "extracted: $path: no number $key in '$line'"
            }
        }
        lappend units [list $name $top $bottom [dict get $sizes w] [dict get $sizes l]]
    }
    if {[llength $units] == 0} {
        return -code error "extracted: $path holds no cap_mim_m3_1"
    }
    return $units
}

# Capacitance of each unit in fF from an ngspice AC run on the kit's own model
proc kuslope::extracted::simulate_mims {units folder {corner tt}} {
    file mkdir $folder
    set lines [list "* MIM units of the extracted netlist" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"]
    set prints {}
    set index 0
    foreach unit $units {
        lassign $unit name top bottom w l
        incr index
        lappend lines "V$index n$index 0 dc 0 ac 1" "X$index n$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        lappend prints "let c$index = -imag(i(V$index)) / (2 * pi * 1e6) * 1e15" "print c$index"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e6 1e6" {*}$prints ".endc" ".end"
    set deck [file join $folder mims.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        return -code error "extracted: ngspice failed on $deck: [string range $output 0 400]"
    }
    set values {}
    for {set unit 1} {$unit <= $index} {incr unit} {
        if {![regexp -line "^c$unit\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            return -code error "extracted: no value c$unit in the output of $deck"
        }
        lappend values $value
    }
    return $values
}

# COMPARATOR TABLE
# What the drawn tr_comp adds to the schematic: each inner node's wiring capacitance from
# the extracted netlist, and the trip bench's delays and slave trips on the schematic and on
# the extracted cell at the locked corners, with the level offset that they were run with.
# The sizing step centres the level offset on the extracted trips and sizes the zeroing
# loop with the wiring.

namespace eval kuslope::extracted {
    variable nodes {d1 d2 d5 o1 g1 g2 t}
    variable figures {delay_master_ns delay_slave_ns slave_pct}
}

# Wiring capacitance in fF on each of some nets, from the Cw lines of an extracted netlist
proc kuslope::extracted::wiring {path nets} {
    if {![file readable $path]} {
        return -code error "extracted: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sums [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    set found 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*cw} $line]} continue
        if {[llength $line] < 4 || ![string is double -strict [lindex $line 3]]} {
            return -code error "extracted: $path: cannot read the capacitor '$line'"
        }
        incr found
        foreach net [lrange $line 1 2] {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + [lindex $line 3] * 1e15}]
            }
        }
    }
    if {$found == 0} {
        return -code error "extracted: $path holds no wiring capacitor"
    }
    return $sums
}

# The larger of the master's and the slave's wiring on each inner node of tr_comp
proc kuslope::extracted::node_wiring {path} {
    variable nodes
    set nets {}
    foreach node $nodes {
        lappend nets ${node}_m ${node}_s
    }
    set sums [wiring $path $nets]
    set result [dict create]
    foreach node $nodes {
        set master [dict get $sums ${node}_m]
        set slave [dict get $sums ${node}_s]
        if {$master == 0.0 || $slave == 0.0} {
            return -code error "extracted: $path has no wiring on ${node}_m or ${node}_s"
        }
        dict set result $node [format %.2f [expr {max($master, $slave)}]]
    }
    return $result
}

# Figures of one bench per corner from what `signoff sim` printed: corner -> {name value ...}
proc kuslope::extracted::sim_figures {text bench corners} {
    variable figures
    set runs [kuslope::check_sizing::parse_values $text "the $bench run" $bench]
    set result [dict create]
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            return -code error "extracted: the $bench bench printed no figures at $corner"
        }
        if {[dict exists $runs $corner fault]} {
            return -code error "extracted: the $bench bench gave no figures at $corner: [dict get $runs $corner fault]"
        }
        set values [dict get $runs $corner values]
        foreach name $figures {
            if {![dict exists $values $name]} {
                return -code error "extracted: the $bench bench printed no $name at $corner"
            }
            if {![kuslope::check_sizing::number [dict get $values $name]]} {
                return -code error "extracted: the $bench bench printed $name = '[dict get $values $name]' at $corner"
            }
        }
        dict set result $corner $values
    }
    return $result
}

proc kuslope::extracted::table_text {offset schematic extracted wiring corners} {
    variable figures
    set lines [list \
        "# Generated by tclsh tool/kuslope.tcl comparator-table from signoff sim of the trip bench on the" \
        "# schematic and on the extracted tr_comp, and from signoff extract. Do not edit: rebuild with" \
        "# make comparator-table." "" "level_offset_pct $offset" "" "points \{"]
    foreach corner $corners {
        set row {}
        foreach {view source} [list schematic $schematic extracted $extracted] {
            set values {}
            foreach name $figures {
                lappend values $name [dict get $source $corner $name]
            }
            lappend row $view $values
        }
        lappend lines [format "    %-13s \{%s\}" $corner $row]
    }
    lappend lines "\}" "" "wiring_ff \{$wiring\}"
    return [join $lines \n]\n
}

# The table as the sizing step reads it, every entry checked
proc kuslope::extracted::read_table {path} {
    variable figures
    variable nodes
    set table [kuslope::design::read_text $path]
    if {[catch {dict size $table}]} {
        return -code error "extracted: $path is not a Tcl dict"
    }
    foreach key {level_offset_pct points wiring_ff} {
        if {![dict exists $table $key]} {
            return -code error "extracted: $path has no entry $key"
        }
    }
    if {![string is double -strict [dict get $table level_offset_pct]]} {
        return -code error "extracted: $path: level_offset_pct is not a number"
    }
    if {[catch {dict size [dict get $table points]}] || [dict size [dict get $table points]] == 0} {
        return -code error "extracted: $path lists no points"
    }
    dict for {corner views} [dict get $table points] {
        foreach view {schematic extracted} {
            foreach name $figures {
                if {[catch {dict get $views $view $name} value] || ![string is double -strict $value]} {
                    return -code error "extracted: $path has no number $view $name at $corner"
                }
            }
        }
    }
    foreach node $nodes {
        if {[catch {dict get [dict get $table wiring_ff] $node} value] || ![string is double -strict $value] || $value < 0} {
            return -code error "extracted: $path has no wiring on $node"
        }
    }
    return $table
}

# The level offset that centres the extracted slave trips: the trip's slope equivalent
# moves one for one with the offset, so the middle of their range is added to it
proc kuslope::extracted::centred_offset {table} {
    set trips {}
    dict for {corner views} [dict get $table points] {
        lappend trips [dict get $views extracted slave_pct]
    }
    set low [tcl::mathfunc::min {*}$trips]
    set high [tcl::mathfunc::max {*}$trips]
    format %.2f [expr {[dict get $table level_offset_pct] + ($low + $high) / 2.0}]
}
