package require tcltest 2
namespace import ::tcltest::*

# layout/tr_regs.tcl run by Magic on broken and good designs. The generator takes its
# design from KUSLOPE_DESIGN and writes under KUSLOPE_BUILD, so nothing here touches build/.
namespace eval layout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech magic sky130A.magicrc]
    variable magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
}
testConstraint magic [expr {[auto_execok $layout_test::magic] ne "" && [file exists $layout_test::rc]}]

# An empty output folder of this name
proc layout_test::fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

# Run the generator on a design into a folder: {exit status, all it printed}
proc layout_test::run {design out} {
    variable root
    variable rc
    variable magic
    set saved [array get ::env KUSLOPE_*]
    set ::env(KUSLOPE_DESIGN) $design
    set ::env(KUSLOPE_BUILD) $out
    set status 0
    if {[catch {exec $magic -dnull -noconsole -rcfile $rc [file join $root layout tr_regs.tcl] \
            </dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset -nocomplain ::env(KUSLOPE_DESIGN) ::env(KUSLOPE_BUILD)
    array set ::env $saved
    return [list $status $output]
}

proc layout_test::case {name} {
    variable root
    return [file join $root tests cases $name]
}

# Every file the run left in its folder
proc layout_test::written {out} {
    set found {}
    foreach sub {{} gds mag} {
        foreach path [glob -nocomplain -directory [file join $out {*}$sub] -types f *] {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

proc layout_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test layout-1.1 {a design without an entry stops the generator, which names the entry} -constraints magic -body {
    set out [layout_test::fresh layout_missing]
    lassign [layout_test::run [layout_test::case design_layout_missing.tcl] $out] status output
    list $status [regexp {layout: design: \S+ has no entry regs m3_slave} $output] [layout_test::written $out]
} -result {1 1 {}}

test layout-1.2 {a garbled entry stops the generator, which names the entry} -constraints magic -body {
    set out [layout_test::fresh layout_garbled]
    lassign [layout_test::run [layout_test::case design_layout_garbled.tcl] $out] status output
    list $status [regexp {layout: design: \S+: regs pre_slave w is 'abc', not a number} $output] \
        [layout_test::written $out]
} -result {1 1 {}}

test layout-1.3 {a failed run leaves no old GDS to sign off} -constraints magic -body {
    set out [layout_test::fresh layout_stale]
    file mkdir [file join $out gds]
    set channel [open [file join $out gds tr_regs.gds] w]
    puts $channel "an old layout"
    close $channel
    lassign [layout_test::run [layout_test::case design_layout_garbled.tcl] $out] status output
    list $status [file exists [file join $out gds tr_regs.gds]]
} -result {1 0}

test layout-2.1 {the design draws a GDS and a .mag whose 14 ports follow the port list} -constraints magic -body {
    variable layout_test::root
    set out [layout_test::fresh layout_good]
    lassign [layout_test::run [file join $layout_test::root design tile.tcl] $out] status output
    set mag [layout_test::slurp [file join $out mag tr_regs.mag]]
    set names {}
    foreach {- name index} [regexp -all -inline {rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+)} $mag] {
        lappend names $index $name
    }
    set ordered {}
    foreach {index name} [lsort -integer -stride 2 -index 0 $names] {
        lappend ordered $name
    }
    list $status [expr {[file size [file join $out gds tr_regs.gds]] > 0}] $ordered
} -result {0 1 {VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S}}

cleanupTests
