#!/usr/bin/env tclsh

set kuslope_root [file dirname [file dirname [file normalize [info script]]]]
foreach module {design xschem bench} {
    set path [file join $kuslope_root tool $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}

proc kuslope::usage {} {
    return "usage: tclsh tool/kuslope.tcl schematic CELL | bench NAME \[-design FILE\] \[-out DIR\]"
}

proc kuslope::main {argv} {
    global kuslope_root
    if {[llength $argv] < 2} {
        return -code error [usage]
    }
    lassign $argv step name
    set options [dict create -design [file join $kuslope_root design tile.tcl] -out [file join $kuslope_root build]]
    foreach {option value} [lrange $argv 2 end] {
        if {![dict exists $options $option] || $value eq ""} {
            return -code error [usage]
        }
        dict set options $option $value
    }
    set design [kuslope::design::load [dict get $options -design]]
    switch -- $step {
        schematic { kuslope::xschem::emit $design $name [file join [dict get $options -out] xschem] }
        bench     { kuslope::bench::emit $design $name [file join [dict get $options -out] benches] }
        default   { return -code error [usage] }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kuslope::main $argv} message]} {
        puts stderr "kuslope: $message"
        exit 1
    }
}
