package require tcltest 2
namespace import ::tcltest::*

namespace eval xschem_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]

    # Instance, kit symbol, nets in pin order, design key of tr_regs
    variable expected {
        C1   cap_mim_m3_1 {VCAP_M VSS}                cap_unit
        C2   cap_mim_m3_1 {VCAP_M VSS}                cap_unit
        C3   cap_mim_m3_1 {VCAP_S VSS}                cap_unit
        C4   cap_mim_m3_1 {VCAP_M VSS}                cap_unit
        C5   cap_mim_m3_1 {VCAP_M VSS}                cap_unit
        MD1  nfet_01v8    {VSS VSS VSS VSS}           m3_unit
        M3A  nfet_01v8    {SINK_M CTRL VSS VSS}       m3_unit
        M3B  nfet_01v8    {SINK_M CTRL VSS VSS}       m3_unit
        M3S  nfet_01v8    {SINK_S CTRL_S VSS VSS}     m3_slave
        M3C  nfet_01v8    {SINK_M CTRL VSS VSS}       m3_unit
        M3D  nfet_01v8    {SINK_M CTRL VSS VSS}       m3_unit
        MD2  nfet_01v8    {VSS VSS VSS VSS}           m3_unit
        M3T  nfet_01v8    {SINK_S TRIM_S VSS VSS}     m3_trim
        M2M  nfet_01v8    {VCAP_M DIS_M SINK_M VSS}   m2_master
        M2BM nfet_01v8    {VDD DIS_MB SINK_M VSS}     m2_master
        M2S  nfet_01v8    {VCAP_S DIS_S SINK_S VSS}   m2_slave
        M2BS nfet_01v8    {DUMP_S DIS_SB SINK_S VSS}  m2_slave
        PM   pfet_01v8    {VCAP_M PRE_MB VDD VDD}     pre_master
        PS   pfet_01v8    {VCAP_S PRE_SB VDD VDD}     pre_slave
    }

    # Port order and directions of tr_comp, as the benches wire it
    variable comparator_ports {
        VDD inout VSS inout NB in VCAP_M in VCAP_S in ZC_M in ZF_M in ZC_S in ZF_S in OUT_M out OUT_S out
    }
}

# HELPERS

# The default design, loaded inside each test so that a broken file fails the tests
proc xschem_test::tile {} {
    variable root
    kuslope::design::load [file join $root design tile.tcl]
}

proc xschem_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Port order of tr_regs as signoff reads it
proc xschem_test::ports {} {
    variable root
    set text [slurp [file join $root signoff kuslope.toml]]
    if {![regexp {name = "tr_regs"\s*\nports = "([^"]*)"} $text -> ports]} {
        error "signoff/kuslope.toml holds no ports of tr_regs"
    }
    return $ports
}

proc xschem_test::fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

proc xschem_test::emit_into {design name} {
    set folder [fresh $name]
    kuslope::xschem::emit $design tr_regs $folder
    return $folder
}

proc xschem_test::leftovers {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# Pin centres of a kit or devices symbol, in pinlist order
proc xschem_test::symbol_pins {symbol} {
    variable pdk
    set text [slurp [file join $pdk libs.tech xschem $symbol]]
    set pins {}
    foreach {line x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $text] {
        lappend pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $pins
}

proc xschem_test::point {x y} {
    format %.3f,%.3f $x $y
}

proc xschem_test::property {properties key} {
    if {[regexp "(?:^|\\s)$key=(\\S+)" $properties -> value]} {
        return $value
    }
    return ""
}

# Every instance of the schematic: name -> symbol x y rotation flip properties
proc xschem_test::instances {text} {
    set found {}
    foreach {line symbol x y rotation flip properties} [regexp -all -inline -lineanchor \
            {^C \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        dict set found [property $properties name] \
            [list $symbol $x $y $rotation $flip $properties]
    }
    return $found
}

# Nets of each kit device, traced from its pins along the wires to the labels.
# A pin or label on the point of another counts as a short.
proc xschem_test::trace {text} {
    set instances [instances $text]
    set labels {}
    set used {}
    dict for {name entry} $instances {
        lassign $entry symbol x y rotation flip properties
        if {$symbol eq "devices/lab_pin.sym"} {
            set at [point $x $y]
            if {[dict exists $used $at]} {
                error "label $name lies on [dict get $used $at]"
            }
            dict set used $at "label $name"
            dict set labels $at [property $properties lab]
        }
    }
    set wires {}
    foreach {line x1 y1 x2 y2 net} [regexp -all -inline -line \
            {^N (\S+) (\S+) (\S+) (\S+) \{lab=([^\}]*)\}} $text] {
        lappend wires [point $x1 $y1] [point $x2 $y2] $net
    }

    set nets {}
    dict for {name entry} $instances {
        lassign $entry symbol x y rotation flip
        if {![string match sky130_fd_pr/* $symbol]} continue
        if {"$rotation $flip" ne "0 0"} {
            error "$name is turned ($rotation $flip)"
        }
        set list {}
        foreach {pin offset} [symbol_pins $symbol] {
            set at [point [expr {$x + [lindex $offset 0]}] [expr {$y + [lindex $offset 1]}]]
            if {[dict exists $used $at]} {
                error "pin $name $pin lies on [dict get $used $at]"
            }
            dict set used $at "pin $name $pin"
            set ends [lmap {one two net} $wires {
                if {$one eq $at} {list $two $net} elseif {$two eq $at} {list $one $net} else continue
            }]
            if {[llength $ends] != 1} {
                error "pin $name $pin has [llength $ends] wires"
            }
            lassign [lindex $ends 0] end net
            if {![dict exists $labels $end] || [dict get $labels $end] ne $net} {
                error "wire from $name $pin ends at no label $net"
            }
            lappend list $net
        }
        dict set nets $name $list
    }
    return $nets
}

# Instance lines of a SPICE netlist with the nets, model and sizes only, by instance
proc xschem_test::devices {text} {
    regsub -all {\n\+} $text { } text
    regsub -all {'[^']*'} $text {expression} text
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match .subckt* $line]} {
            lappend lines $line
        } elseif {[string match X* $line]} {
            set words {}
            foreach word $line {
                if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
                    lappend words $word
                } elseif {$key in {W L MF nf m}} {
                    lappend words $key=[expr {double($value)}]
                }
            }
            lappend lines $words
        }
    }
    return [lsort $lines]
}

proc xschem_test::expected_devices {design} {
    variable expected
    set lines [list ".subckt tr_regs [ports]"]
    foreach {name kind nets key} $expected {
        set w [expr {double([dict get $design regs $key w])}]
        set l [expr {double([dict get $design regs $key l])}]
        if {$kind eq "cap_mim_m3_1"} {
            lappend lines [list X$name {*}$nets sky130_fd_pr__$kind W=$w L=$l MF=1.0 m=1.0]
        } else {
            lappend lines [list X$name {*}$nets sky130_fd_pr__$kind L=$l W=$w nf=1.0 m=1.0]
        }
    }
    return [lsort $lines]
}

# Default design with a size of its own for every device, so a swapped key shows
proc xschem_test::distinct {} {
    set design [tile]
    set step 0
    foreach key $kuslope::xschem::devices {
        incr step
        dict set design regs $key w [format %.2f [expr {2.0 + $step / 10.0}]]
        dict set design regs $key l [format %.2f [expr {1.0 + $step / 100.0}]]
    }
    return $design
}

# Netlist of an emitted cell as the Makefile makes it; a missing xschem fails the test
proc xschem_test::netlist {folder cell} {
    variable pdk
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set saved {}
    foreach {name value} [list HOME $home PDK_ROOT [file dirname $pdk] PDK sky130A] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        exec xschem -n -s -q -x --rcfile [file join $pdk libs.tech xschem xschemrc] \
            --tcl {set undo_type memory; set top_is_subckt 1} -o $folder -N $cell.spice \
            [file join $folder $cell.sch] >& [file join $folder xschem.log]
    } finally {
        foreach name {HOME PDK_ROOT PDK} {
            unset ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
    slurp [file join $folder $cell.spice]
}

# A device list of cell_devices in the form of devices above
proc xschem_test::comparator_lines {devices} {
    variable comparator_ports
    set lines [list ".subckt tr_comp [dict keys $comparator_ports]"]
    foreach device $devices {
        lassign $device name kind nets sizes
        set w [expr {double([dict get $sizes w])}]
        set l [expr {double([dict get $sizes l])}]
        switch -glob -- $kind {
            cap_* { lappend lines [list $name {*}$nets sky130_fd_pr__$kind W=$w L=$l MF=1.0 m=1.0] }
            res_* { lappend lines [list $name {*}$nets sky130_fd_pr__$kind L=$l m=1.0] }
            default { lappend lines [list $name {*}$nets sky130_fd_pr__$kind L=$l W=$w nf=1.0 m=1.0] }
        }
    }
    return [lsort $lines]
}

proc xschem_test::difference {actual wanted} {
    if {$actual eq $wanted} {
        return same
    }
    list only_netlist [lmap line $actual {if {$line in $wanted} continue; set line}] \
        only_expected [lmap line $wanted {if {$line in $actual} continue; set line}]
}

proc xschem_test::emit_comparator {design name} {
    set folder [fresh $name]
    kuslope::xschem::emit $design tr_comp $folder
    return $folder
}

# Stands in for cell_devices while body runs
proc xschem_test::with_devices {devices body} {
    rename ::kuslope::comparator::cell_devices ::xschem_test::saved_cell_devices
    proc ::kuslope::comparator::cell_devices {design} [list return $devices]
    try {
        uplevel 1 $body
    } finally {
        rename ::kuslope::comparator::cell_devices {}
        rename ::xschem_test::saved_cell_devices ::kuslope::comparator::cell_devices
    }
}

proc xschem_test::cli {args} {
    variable root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root tool kuslope.tcl] {*}$args 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# TOOL
# Sourced inside a test, so that a file that does not load is counted as a failure
test xschem-0.0 {the loader and the emitter load} -body {
    foreach module {design xschem} {
        uplevel #0 [list source [file join $xschem_test::root tool $module.tcl]]
    }
    info commands ::kuslope::xschem::emit
} -result ::kuslope::xschem::emit

test xschem-0.1 {the comparator's device list loads} -body {
    uplevel #0 [list source [file join $xschem_test::root tool comparator.tcl]]
    info commands ::kuslope::comparator::cell_devices
} -result ::kuslope::comparator::cell_devices

# EMITTED VIEWS
test xschem-1.0 {the default design gives the instances, nets and sizes of tr_regs} -body {
    set tile [xschem_test::tile]
    set folder [xschem_test::emit_into $tile emit]
    set text [xschem_test::slurp [file join $folder tr_regs.sch]]
    set nets [xschem_test::trace $text]
    set instances [xschem_test::instances $text]
    set misses {}
    foreach {name kind wanted key} $xschem_test::expected {
        if {![dict exists $nets $name]} {
            lappend misses "$name missing"
            continue
        }
        lassign [dict get $instances $name] symbol x y rotation flip properties
        if {$symbol ne "sky130_fd_pr/$kind.sym"} {
            lappend misses "$name is $symbol"
        }
        if {[dict get $nets $name] ne $wanted} {
            lappend misses "$name on [dict get $nets $name]"
        }
        foreach {side size} {w W l L} {
            set value [xschem_test::property $properties $size]
            if {$value != [dict get $tile regs $key $side]} {
                lappend misses "$name $size=$value"
            }
        }
        set counts [expr {$kind eq "cap_mim_m3_1" ? {MF} : {nf mult}}]
        foreach count $counts {
            if {[xschem_test::property $properties $count] ne "1"} {
                lappend misses "$name $count=[xschem_test::property $properties $count]"
            }
        }
    }
    if {[dict size $nets] != [llength $xschem_test::expected] / 4} {
        lappend misses "[dict size $nets] devices"
    }
    set misses
} -result {}

test xschem-1.1 {every device takes the size of its own key} -body {
    set design [xschem_test::distinct]
    set folder [xschem_test::emit_into $design distinct]
    set instances [xschem_test::instances [xschem_test::slurp [file join $folder tr_regs.sch]]]
    set misses {}
    foreach {name kind wanted key} $xschem_test::expected {
        set properties [lindex [dict get $instances $name] 5]
        foreach {side size} {w W l L} {
            set value [xschem_test::property $properties $size]
            if {$value ne [dict get $design regs $key $side]} {
                lappend misses "$name $size=$value"
            }
        }
    }
    set misses
} -result {}

test xschem-1.2 {the 14 pins stand in the schematic and in the symbol in signoff's port order} -body {
    set folder [xschem_test::emit_into [xschem_test::tile] pins]
    set schematic [xschem_test::slurp [file join $folder tr_regs.sch]]
    set symbol [xschem_test::slurp [file join $folder tr_regs.sym]]
    set pins {}
    foreach {line kind net} [regexp -all -inline -line \
            {^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=(\S+)\}$} $schematic] {
        lappend pins $net
    }
    set boxes {}
    foreach {line net} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} $symbol] {
        lappend boxes $net
    }
    list [expr {$pins eq [xschem_test::ports]}] [expr {$boxes eq [xschem_test::ports]}] [llength $pins]
} -result {1 1 14}

test xschem-1.3 {both views carry the generated note naming the default design file} -body {
    set folder [xschem_test::fresh note]
    lassign [xschem_test::cli schematic tr_regs -out $folder] status output
    concat $status [lmap name {tr_regs.sch tr_regs.sym} {
        regexp -line {^T \{Generated by tool/kuslope.tcl from design/tile.tcl. Do not edit} \
            [xschem_test::slurp [file join $folder xschem $name]]
    }]
} -result {0 1 1}

test xschem-1.3.1 {the note names the design file that was read} -body {
    set folder [xschem_test::fresh note_case]
    lassign [xschem_test::cli schematic tr_regs \
        -design [file join $xschem_test::root tests cases design_xschem_n8.tcl] -out $folder] status output
    concat $status [lmap name {tr_regs.sch tr_regs.sym} {
        set text [xschem_test::slurp [file join $folder xschem $name]]
        list [regexp -line {^T \{Generated by tool/kuslope.tcl from tests/cases/design_xschem_n8.tcl. Do not edit} $text] \
            [string match *design/tile.tcl* $text]
    }]
} -result {0 {1 0} {1 0}}

test xschem-1.3.2 {a design file outside the project is named in full} -body {
    set folder [xschem_test::fresh note_outside]
    close [file tempfile outside kuslope_design.tcl]
    file copy -force [file join $xschem_test::root tests cases design_xschem_n8.tcl] $outside
    lassign [xschem_test::cli schematic tr_regs -design $outside -out $folder] status output
    list $status [string first "from [file normalize $outside]. Do not edit" \
        [xschem_test::slurp [file join $folder xschem tr_regs.sch]]]
} -cleanup {
    file delete $outside
} -match glob -result {0 [0-9]*}

test xschem-1.3.3 {a dict handed to the emitter alone names no file} -body {
    set folder [xschem_test::emit_into [xschem_test::tile] note_dict]
    regexp -line {^T \{Generated by tool/kuslope.tcl from a design dict that was not read from a file} \
        [xschem_test::slurp [file join $folder tr_regs.sch]]
} -result 1

test xschem-1.4 {two runs give the same bytes} -body {
    set first [xschem_test::emit_into [xschem_test::tile] first]
    set second [xschem_test::emit_into [xschem_test::tile] second]
    lmap name {tr_regs.sch tr_regs.sym} {
        expr {[xschem_test::slurp [file join $first $name]] eq [xschem_test::slurp [file join $second $name]]}
    }
} -result {1 1}

test xschem-1.5 {the returned paths are the two views} -body {
    set folder [xschem_test::fresh paths]
    lmap path [kuslope::xschem::emit [xschem_test::tile] tr_regs $folder] {file tail $path}
} -result {tr_regs.sch tr_regs.sym}

# RATIO LIMITS
test xschem-2.0 {n = 2 puts the slave between two master units} -body {
    set design [xschem_test::tile]
    dict set design n 2
    set folder [xschem_test::emit_into $design ratio2]
    set nets [xschem_test::trace [xschem_test::slurp [file join $folder tr_regs.sch]]]
    list [dict keys $nets] [lindex [dict get $nets C2] 0] [lindex [dict get $nets M3S] 1]
} -result {{C1 C2 C3 MD1 M3A M3S M3B MD2 M3T M2M M2BM M2S M2BS PM PS} VCAP_S CTRL_S}

test xschem-2.1 {n = 16 is the largest row} -body {
    set design [xschem_test::tile]
    dict set design n 16
    set folder [xschem_test::emit_into $design ratio16]
    set nets [xschem_test::trace [xschem_test::slurp [file join $folder tr_regs.sch]]]
    list [llength [lsearch -all -glob [dict keys $nets] C*]] [lindex [dict get $nets C9] 0] \
        [lsearch [dict keys $nets] M3S] [lsearch [dict keys $nets] M3H] [lsearch [dict keys $nets] M3I]
} -result {17 VCAP_S 26 25 27}

test xschem-2.2 {n = 18 fails} -body {
    set design [xschem_test::tile]
    dict set design n 18
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh ratio18]
} -returnCodes error -result "xschem: design entry n is '18', not an even count from 2 to 16"

test xschem-2.3 {n = 0 fails} -body {
    set design [xschem_test::tile]
    dict set design n 0
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh ratio0]
} -returnCodes error -result "xschem: design entry n is '0', not an even count from 2 to 16"

test xschem-2.4 {an odd n handed to the emitter without the loader fails and writes nothing} -body {
    set folder [xschem_test::fresh odd]
    set design [kuslope::design::read_text [file join $xschem_test::root tests cases design_xschem_odd.tcl]]
    list [catch {kuslope::xschem::emit $design tr_regs $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: design entry n is '3', not an even count from 2 to 16} {}}

# SIZES
test xschem-3.0 {the smallest width that the format takes passes} -body {
    set design [xschem_test::tile]
    dict set design regs m3_trim w 0.01
    set folder [xschem_test::emit_into $design small]
    string match "*name=M3T\nL=[dict get $design regs m3_trim l]\nW=0.01\n*" [xschem_test::slurp [file join $folder tr_regs.sch]]
} -result 1

test xschem-3.1 {a zero width fails} -body {
    set design [xschem_test::tile]
    dict set design regs m3_trim w 0.0
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh zero]
} -returnCodes error -result "xschem: design entry regs m3_trim w is '0.0', not a plain positive decimal"

test xschem-3.2 {an exponent, which SPICE would read as a scale, fails} -body {
    set design [xschem_test::tile]
    dict set design regs pre_slave l 1.5e-1
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh exponent]
} -returnCodes error -result "xschem: design entry regs pre_slave l is '1.5e-1', not a plain positive decimal"

test xschem-3.3 {a garbled width fails and writes nothing} -body {
    set folder [xschem_test::fresh garbled]
    set design [xschem_test::tile]
    dict set design regs m2_slave w abc
    list [catch {kuslope::xschem::emit $design tr_regs $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: design entry regs m2_slave w is 'abc', not a plain positive decimal} {}}

# MISSING AND GARBLED ENTRIES
test xschem-4.0 {a missing device fails and writes nothing} -body {
    set folder [xschem_test::fresh missing]
    set design [xschem_test::tile]
    dict unset design regs m3_trim
    list [catch {kuslope::xschem::emit $design tr_regs $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: design has no entry regs m3_trim} {}}

test xschem-4.1 {a missing length is named} -body {
    set design [xschem_test::tile]
    dict unset design regs cap_unit l
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh nolength]
} -returnCodes error -result "xschem: design has no entry regs cap_unit l"

test xschem-4.2 {a device that is no dict is named} -body {
    set design [xschem_test::tile]
    dict set design regs pre_master {w 1.5 l}
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh nodict]
} -returnCodes error -result "xschem: design entry regs pre_master is not a dict"

test xschem-4.3 {regs that is no dict is named and nothing is written} -body {
    set folder [xschem_test::fresh regs]
    set design [xschem_test::tile]
    dict set design regs {cap_unit m3_unit m3_slave}
    list [catch {kuslope::xschem::emit $design tr_regs $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: design entry regs is not a dict} {}}

test xschem-4.4 {a missing n is named} -body {
    set design [xschem_test::tile]
    dict unset design n
    kuslope::xschem::emit $design tr_regs [xschem_test::fresh non]
} -returnCodes error -result "xschem: design has no entry n"

test xschem-4.5 {a design that is no dict fails} -body {
    kuslope::xschem::emit {vdd 1.8 n} tr_regs [xschem_test::fresh nodesign]
} -returnCodes error -result "xschem: design is not a dict"

test xschem-4.6 {an unknown cell fails and writes nothing} -body {
    set folder [xschem_test::fresh unknown]
    list [catch {kuslope::xschem::emit [xschem_test::tile] tr_nothing $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: no schematic for cell 'tr_nothing' (known: tr_regs tr_comp)} {}}

test xschem-4.7 {an output path that is a file fails and leaves no temporary file} -body {
    set folder [xschem_test::fresh blocked]
    set file [makeFile {} taken $folder]
    list [catch {kuslope::xschem::emit [xschem_test::tile] tr_regs $file} message] \
        [string match "xschem: cannot write *" $message] [xschem_test::leftovers $folder]
} -result {1 1 taken}

# COMMAND LINE
test xschem-5.0 {the command line writes both views} -body {
    set folder [xschem_test::fresh cli]
    lassign [xschem_test::cli schematic tr_regs -out $folder] status output
    list $status [lsort [glob -nocomplain -tails -directory [file join $folder xschem] *]]
} -result {0 {tr_regs.sch tr_regs.sym}}

foreach {number file entry} {
    5.1 design_xschem_missing.tcl "has no entry regs m3_trim"
    5.2 design_xschem_garbled.tcl "regs m2_slave w is 'abc', not a number"
    5.3 design_xschem_regs.tcl    "regs is not a dict"
    5.4 design_xschem_odd.tcl     "n = 3 is not an even count from 2 to 16"
} {
    test xschem-$number "the command line stops on $file and writes nothing" -body {
        set folder [xschem_test::fresh cli_$number]
        lassign [xschem_test::cli schematic tr_regs \
            -design [file join $xschem_test::root tests cases $file] -out $folder] status output
        list $status [string match "kuslope: *$entry" $output] \
            [glob -nocomplain -directory $folder */*.sch */*.sym]
    } -result {1 1 {}}
}

test xschem-5.5 {the command line stops on an unknown cell} -body {
    set folder [xschem_test::fresh cli_unknown]
    lassign [xschem_test::cli schematic tr_nothing -out $folder] status output
    list $status $output [glob -nocomplain -directory $folder */*]
} -result {1 {kuslope: xschem: no schematic for cell 'tr_nothing' (known: tr_regs tr_comp)} {}}

# NETLIST
# xschem itself is needed here; a missing xschem fails the test
test xschem-6.0 {xschem netlists the views into the devices, sizes and port order of tr_regs} -body {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set folder [xschem_test::emit_into [xschem_test::tile] netlist]
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set saved {}
    foreach {name value} [list HOME $home PDK_ROOT [file dirname $xschem_test::pdk] PDK sky130A] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        exec xschem -n -s -q -x --rcfile [file join $xschem_test::pdk libs.tech xschem xschemrc] \
            --tcl {set undo_type memory; set top_is_subckt 1} -o $folder -N tr_regs.spice \
            [file join $folder tr_regs.sch] >& [file join $folder xschem.log]
    } finally {
        foreach name {HOME PDK_ROOT PDK} {
            unset ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
    set actual [xschem_test::devices [xschem_test::slurp [file join $folder tr_regs.spice]]]
    set wanted [xschem_test::expected_devices [xschem_test::tile]]
    if {$actual ne $wanted} {
        return [list only_netlist [lmap line $actual {if {$line in $wanted} continue; set line}] \
            only_expected [lmap line $wanted {if {$line in $actual} continue; set line}]]
    }
    return same
} -result same

# DUMMY SWITCHES
test xschem-5.1 {a design with dummy switches puts each on its register with its gate on DIS_xB} -body {
    set design [xschem_test::tile]
    dict set design regs m2_slave {w 0.84 l 0.5}
    dict set design regs m2d_master {w 0.42 l 0.5}
    dict set design regs m2d_slave {w 0.42 l 0.5}
    set folder [xschem_test::emit_into $design dummies]
    set text [xschem_test::slurp [file join $folder tr_regs.sch]]
    set nets [xschem_test::trace $text]
    set instances [xschem_test::instances $text]
    set found {}
    foreach {name key} {M2DM m2d_master M2DS m2d_slave} {
        set properties [lindex [dict get $instances $name] 5]
        lappend found $name [dict get $nets $name] \
            [xschem_test::property $properties W] [xschem_test::property $properties L]
    }
    list $found [dict size $nets]
} -result {{M2DM {VCAP_M DIS_MB VCAP_M VSS} 0.42 0.5 M2DS {VCAP_S DIS_SB VCAP_S VSS} 0.42 0.5} 21}

test xschem-5.2 {a design with one dummy switch draws only that one} -body {
    set design [xschem_test::tile]
    dict set design regs m2d_slave {w 0.42 l 0.15}
    set folder [xschem_test::emit_into $design one_dummy]
    set nets [xschem_test::trace [xschem_test::slurp [file join $folder tr_regs.sch]]]
    list [dict exists $nets M2DS] [dict exists $nets M2DM] [dict size $nets]
} -result {1 0 20}

test xschem-5.3 {a garbled dummy switch handed to the emitter fails and writes nothing} -body {
    set design [xschem_test::tile]
    dict set design regs m2d_master {w abc l 0.5}
    set folder [xschem_test::fresh garbled_dummy]
    set code [catch {kuslope::xschem::emit $design tr_regs $folder} message]
    list $code [string match "*m2d_master w*abc*" $message] [xschem_test::leftovers $folder]
} -result {1 1 {}}

# CELL tr_comp
test xschem-7.0 {xschem netlists tr_comp into exactly the devices of cell_devices, in port order} -body {
    set tile [xschem_test::tile]
    set folder [xschem_test::emit_comparator $tile comparator_netlist]
    set actual [xschem_test::devices [xschem_test::netlist $folder tr_comp]]
    xschem_test::difference $actual [xschem_test::comparator_lines [kuslope::comparator::cell_devices $tile]]
} -result same

test xschem-7.1 {a device list with one net swapped differs from the netlist in that device only} -body {
    set tile [xschem_test::tile]
    set folder [xschem_test::emit_comparator $tile comparator_planted]
    set actual [xschem_test::devices [xschem_test::netlist $folder tr_comp]]
    set planted [lmap device [kuslope::comparator::cell_devices $tile] {
        if {[lindex $device 0] eq "XM1_S"} {
            lset device 2 {t_s g1_s d1_s VSS}
        }
        set device
    }]
    set result [xschem_test::difference $actual [xschem_test::comparator_lines $planted]]
    list [lmap line [dict get $result only_netlist] {lrange $line 0 4}] \
        [lmap line [dict get $result only_expected] {lrange $line 0 4}]
} -result {{{XM1_S d1_s g1_s t_s VSS}} {{XM1_S t_s g1_s d1_s VSS}}}

test xschem-7.2 {every device is drawn with its kit symbol on the nets of cell_devices} -body {
    set tile [xschem_test::tile]
    set folder [xschem_test::emit_comparator $tile comparator_trace]
    set text [xschem_test::slurp [file join $folder tr_comp.sch]]
    set nets [xschem_test::trace $text]
    set instances [xschem_test::instances $text]
    set misses {}
    set devices [kuslope::comparator::cell_devices $tile]
    foreach device $devices {
        lassign $device name kind wanted
        set instance [string range $name 1 end]
        if {![dict exists $nets $instance]} {
            lappend misses "$instance missing"
            continue
        }
        if {[lindex [dict get $instances $instance] 0] ne "sky130_fd_pr/$kind.sym"} {
            lappend misses "$instance is [lindex [dict get $instances $instance] 0]"
        }
        if {[dict get $nets $instance] ne $wanted} {
            lappend misses "$instance on [dict get $nets $instance]"
        }
    }
    if {[dict size $nets] != [llength $devices]} {
        lappend misses "[dict size $nets] devices"
    }
    set misses
} -result {}

test xschem-7.3 {the largest ratio and tail wrap their rows without a short} -body {
    set design [xschem_test::tile]
    dict set design comparator ratio 8
    dict set design comparator tail units 32
    set folder [xschem_test::emit_comparator $design comparator_wide]
    set nets [xschem_test::trace [xschem_test::slurp [file join $folder tr_comp.sch]]]
    list [dict size $nets] [llength [kuslope::comparator::cell_devices $design]]
} -result {166 166}

test xschem-7.4 {the pins stand in the schematic and in the symbol in port order, with their directions} -body {
    set folder [xschem_test::emit_comparator [xschem_test::tile] comparator_pins]
    set schematic [xschem_test::slurp [file join $folder tr_comp.sch]]
    set symbol [xschem_test::slurp [file join $folder tr_comp.sym]]
    set kinds {ipin in opin out iopin inout}
    set wanted [list {*}$xschem_test::comparator_ports]
    set pins {}
    foreach {line kind net} [regexp -all -inline -line \
            {^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=(\S+)\}$} $schematic] {
        lappend pins $net [dict get $kinds $kind]
    }
    set boxes {}
    foreach {line net direction} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=(\S+)\}$} $symbol] {
        lappend boxes $net $direction
    }
    list [expr {$pins eq $wanted}] [expr {$boxes eq $wanted}] \
        [expr {[dict keys $wanted] eq $kuslope::comparator::ports}]
} -result {1 1 1}

test xschem-7.5 {every device takes the sizes that cell_devices gives it} -body {
    set design [xschem_test::tile]
    dict set design comparator pair {w 2.5 l 0.6}
    dict set design stabiliser store {w 12 l 9}
    set folder [xschem_test::emit_comparator $design comparator_sizes]
    set actual [xschem_test::devices [xschem_test::netlist $folder tr_comp]]
    list [xschem_test::difference $actual [xschem_test::comparator_lines [kuslope::comparator::cell_devices $design]]] \
        [llength [lsearch -all -glob $actual {XM[12]_? * L=0.6 W=2.5 *}]] \
        [llength [lsearch -all -glob $actual {XCZ_? * W=12.0 L=9.0 *}]]
} -result {same 4 2}

test xschem-7.6 {a missing comparator entry is named and nothing is written} -body {
    set folder [xschem_test::fresh comparator_missing]
    set design [xschem_test::tile]
    dict unset design comparator pair
    list [catch {kuslope::xschem::emit $design tr_comp $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: comparator: the design has no comparator pair} {}}

test xschem-7.7 {a missing stabiliser entry is named and nothing is written} -body {
    set folder [xschem_test::fresh stabiliser_missing]
    set design [xschem_test::tile]
    dict unset design stabiliser decouple
    list [catch {kuslope::xschem::emit $design tr_comp $folder} message] $message \
        [xschem_test::leftovers $folder]
} -result {1 {xschem: comparator: the design has no stabiliser decouple} {}}

test xschem-7.8 {a resistor whose width is not its model's fails} -body {
    set folder [xschem_test::fresh comparator_width]
    xschem_test::with_devices {{XR1 res_xhigh_po_1p41 {VDD level_m VSS} {w 0.35 l 100}}} {
        list [catch {kuslope::xschem::emit [xschem_test::tile] tr_comp $folder} message] $message \
            [xschem_test::leftovers $folder]
    }
} -result {1 {xschem: tr_comp device XR1 is 0.35 um wide, but res_xhigh_po_1p41 is 1.41 um} {}}

foreach {number device reason} {
    7.9  {XM1 nfet_01v8_hvt {d g s VSS} {w 1 l 1}} "XM1 is a nfet_01v8_hvt, which has no kit symbol here"
    7.10 {XM1 nfet_01v8 {d g s} {w 1 l 1}}         "XM1 has 3 nets, not the 4 pins of nfet_01v8"
    7.11 {XM1 nfet_01v8 {d g s VSS} {w 1e-1 l 1}}  "tr_comp device XM1 w is '1e-1', not a plain positive decimal"
    7.12 {M1 nfet_01v8 {d g s VSS} {w 1 l 1}}      "tr_comp device 'M1' does not begin with X"
} {
    test xschem-$number "a device list that the kit cannot take fails: $reason" -body {
        set folder [xschem_test::fresh comparator_$number]
        xschem_test::with_devices [list $device] {
            list [catch {kuslope::xschem::emit [xschem_test::tile] tr_comp $folder} message] \
                [string match "xschem: *$reason" $message] [xschem_test::leftovers $folder]
        }
    } -result {1 1 {}}
}

test xschem-7.13 {the command line writes both views of tr_comp with the generated note} -body {
    set folder [xschem_test::fresh comparator_cli]
    lassign [xschem_test::cli schematic tr_comp -out $folder] status output
    list $status [lmap name {tr_comp.sch tr_comp.sym} {
        regexp -line {^T \{Generated by tool/kuslope.tcl from design/tile.tcl. Do not edit} \
            [xschem_test::slurp [file join $folder xschem $name]]
    }] [lsort [glob -nocomplain -tails -directory [file join $folder xschem] *]]
} -result {0 {1 1} {tr_comp.sch tr_comp.sym}}

test xschem-7.14 {two runs give the same bytes} -body {
    set first [xschem_test::emit_comparator [xschem_test::tile] comparator_first]
    set second [xschem_test::emit_comparator [xschem_test::tile] comparator_second]
    lmap name {tr_comp.sch tr_comp.sym} {
        expr {[xschem_test::slurp [file join $first $name]] eq [xschem_test::slurp [file join $second $name]]}
    }
} -result {1 1}

cleanupTests
namespace delete xschem_test
