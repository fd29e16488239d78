package require tcltest 2
namespace import ::tcltest::*

# layout/tr_regs.tcl and layout/tr_comp.tcl run by Magic on broken and good designs. A generator takes its
# design from KUSLOPE_DESIGN and writes under KUSLOPE_BUILD, so nothing here touches build/.
namespace eval layout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech magic sky130A.magicrc]
    variable magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
}
source [file join $layout_test::root tool design.tcl]
testConstraint magic [expr {[auto_execok $layout_test::magic] ne "" && [file exists $layout_test::rc]}]

# An empty output folder of this name
proc layout_test::fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

# Run a cell's generator on a design into a folder: {exit status, all it printed}
proc layout_test::run {design out {cell tr_regs}} {
    variable root
    variable rc
    variable magic
    set saved [array get ::env KUSLOPE_*]
    set ::env(KUSLOPE_DESIGN) $design
    set ::env(KUSLOPE_BUILD) $out
    set status 0
    if {[catch {exec $magic -dnull -noconsole -rcfile $rc [file join $root layout $cell.tcl] \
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

# The port names of a .mag in the order of their port numbers
proc layout_test::port_order {mag} {
    set names {}
    foreach {- name index} [regexp -all -inline {rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+)} $mag] {
        lappend names $index $name
    }
    set ordered {}
    foreach {index name} [lsort -integer -stride 2 -index 0 $names] {
        lappend ordered $name
    }
    return $ordered
}

# The placed box of every instance in a .mag, in um: inst -> {x1 y1 x2 y2}
proc layout_test::instances {mag} {
    set unit 0.005
    set boxes [dict create]
    set pattern {use \S+ +(\S+)\ntimestamp \S+\ntransform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\nbox (\S+) (\S+) (\S+) (\S+)}
    foreach {- inst a b c d e f x1 y1 x2 y2} [regexp -all -inline $pattern $mag] {
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x2 $y2] {
            lappend xs [expr {($a * $x + $b * $y + $c) * $unit}]
            lappend ys [expr {($d * $x + $e * $y + $f) * $unit}]
        }
        dict set boxes $inst [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $boxes
}

# The gap between two boxes, 0 where they overlap
proc layout_test::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# One run on the project's design, shared by the tests that read its views
proc layout_test::good {} {
    variable root
    variable good
    if {![info exists good]} {
        set out [fresh layout_good]
        lassign [run [file join $root design tile.tcl] $out] status output
        set good [list $status $output $out]
    }
    return $good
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
    lassign [layout_test::good] status output out
    set mag [layout_test::slurp [file join $out mag tr_regs.mag]]
    list $status [expr {[file size [file join $out gds tr_regs.gds]] > 0}] [layout_test::port_order $mag]
} -result {0 1 {VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S}}

test layout-2.2 {devices at least size leave the slave's groups no room at first: row 1 moves right and the cell is drawn} -constraints magic -body {
    set out [layout_test::fresh layout_least]
    lassign [layout_test::run [layout_test::case design_layout_least.tcl] $out] status output
    set mag [layout_test::slurp [file join $out mag tr_regs.mag]]
    set left [lindex [dict get [layout_test::instances $mag] XMD1] 0]
    list $status [expr {$left > 3.0}] [llength [layout_test::port_order $mag]] \
        [lsearch -inline [layout_test::written $out] tr_regs_first*]
} -result {0 1 14 {}}

test layout-3.1 {the slave's cap and M3 unit sit in the middle of their rows, the cap over the unit} -constraints magic -body {
    lassign [layout_test::good] status output out
    set boxes [layout_test::instances [layout_test::slurp [file join $out mag tr_regs.mag]]]
    set caps [lsort -real -index 1 [lmap inst {XC1 XC2 XC3 XC4 XC5} {list $inst [lindex [dict get $boxes $inst] 0]}]]
    set units [lsort -real -index 1 [lmap inst {XMD1 XM3A XM3B XM3S XM3C XM3D XMD2} {list $inst [lindex [dict get $boxes $inst] 0]}]]
    lassign [dict get $boxes XC3] c1 - c2
    lassign [dict get $boxes XM3S] m1 - m2
    list [lindex $caps 2 0] [lindex $units 3 0] [expr {$c1 < ($m1 + $m2) / 2.0 && ($m1 + $m2) / 2.0 < $c2}]
} -result {XC3 XM3S 1}

test layout-3.2 {every master steering and precharge device keeps the 8 um extraction halo from every slave one} -constraints magic -body {
    lassign [layout_test::good] status output out
    set boxes [layout_test::instances [layout_test::slurp [file join $out mag tr_regs.mag]]]
    set near {}
    foreach master {XM2M XM2BM XPM} {
        foreach slave {XM2S XM2BS XPS XM3T} {
            set gap [layout_test::gap [dict get $boxes $master] [dict get $boxes $slave]]
            if {$gap < 8.0} {
                lappend near $master $slave [format %.2f $gap]
            }
        }
    }
    set near
} -result {}

test layout-3.3 {the gap measure takes unequal offsets in both orders} -body {
    list [layout_test::gap {0 0 1 1} {4 5 6 6}] [layout_test::gap {4 5 6 6} {0 0 1 1}] \
        [layout_test::gap {0 0 2 2} {1 1 3 3}]
} -result {5.0 5.0 0.0}

# DUMMY SWITCHES
# The project's design with the slave pair widened to 0.84/0.5 um and a dummy switch of
# half M2's width on each register (half_dummy of the step study), written at test time
proc layout_test::dummies {} {
    variable root
    variable dummies
    if {![info exists dummies]} {
        set design [kuslope::design::read_text [file join $root design tile.tcl]]
        dict set design regs m2_slave {w 0.84 l 0.5}
        dict set design regs m2d_master {w 0.42 l 0.5}
        dict set design regs m2d_slave {w 0.42 l 0.5}
        set path [makeFile $design design_dummies.tcl]
        set out [fresh layout_dummies]
        lassign [run $path $out] status output
        set dummies [list $status $output $out]
    }
    return $dummies
}

# The sign of the x scale in an instance's transform: -1 where it is mirrored
proc layout_test::mirrored {mag inst} {
    if {![regexp "use \\S+ +$inst\\ntimestamp \\S+\\ntransform (\\S+)" $mag -> a]} {
        error "no instance $inst"
    }
    return [expr {$a < 0 ? -1 : 1}]
}

test layout-4.1 {each dummy switch sits beside its M2, M2 and dummy in one orientation} -constraints magic -body {
    lassign [layout_test::dummies] status output out
    set mag [layout_test::slurp [file join $out mag tr_regs.mag]]
    set boxes [layout_test::instances $mag]
    set order [lmap inst [lsort -real -index 1 [lmap inst {XPS XM2S XM2DS XM2BS} \
        {list $inst [lindex [dict get $boxes $inst] 0]}]] {lindex $inst 0}]
    set master [lmap inst [lsort -real -index 1 [lmap inst {XM2BM XM2DM XM2M XPM} \
        {list $inst [lindex [dict get $boxes $inst] 0]}]] {lindex $inst 0}]
    list $status $order $master \
        [expr {[layout_test::mirrored $mag XM2DS] == [layout_test::mirrored $mag XM2S]}] \
        [expr {[layout_test::mirrored $mag XM2DM] == [layout_test::mirrored $mag XM2M]}]
} -result {0 {XPS XM2S XM2DS XM2BS} {XM2BM XM2DM XM2M XPM} 1 1}

test layout-4.2 {with the dummy switches the master group still keeps the 8 um halo from the slave's} -constraints magic -body {
    lassign [layout_test::dummies] status output out
    set boxes [layout_test::instances [layout_test::slurp [file join $out mag tr_regs.mag]]]
    set near {}
    foreach master {XM2M XM2DM XM2BM XPM} {
        foreach slave {XM2S XM2DS XM2BS XPS XM3T} {
            set gap [layout_test::gap [dict get $boxes $master] [dict get $boxes $slave]]
            if {$gap < 8.0} {
                lappend near $master $slave [format %.2f $gap]
            }
        }
    }
    list $status $near
} -result {0 {}}

# tr_comp

proc layout_test::comp {} {
    variable root
    variable comp
    if {![info exists comp]} {
        set out [fresh layout_comp]
        lassign [run [file join $root design tile.tcl] $out tr_comp] status output
        set comp [list $status $output $out]
    }
    return $comp
}

# The parts line of a run: what -> {w h x y}
proc layout_test::parts {output} {
    set parts [dict create]
    foreach {- what w h x y} [regexp -all -inline {([a-z ]+) ([0-9.]+) x ([0-9.]+) at \(([0-9.]+), ([0-9.]+)\)} $output] {
        dict set parts [string trim $what] [list $w $h $x $y]
    }
    return $parts
}

# Boxes on the boundary layer in a GDS, by the cell that holds them: cell -> {x1 y1 x2 y2}
proc layout_test::markers {gds} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
index = layout.find_layer(235, 4)
it = top.begin_shapes_rec(index) if index is not None else None
while it is not None and not it.at_end():
    box = it.shape().bbox().transformed(it.trans()).to_dtype(layout.dbu)
    print(it.cell().name, box.left, box.bottom, box.right, box.top)
    it.next()
}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set boxes [dict create]
    foreach line [split [exec $python -c $script $gds] \n] {
        lassign $line cell x1 y1 x2 y2
        dict set boxes $cell [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# The tr_comp generator's procs in a child interpreter of plain Tcl, without its last line,
# which runs Magic
proc layout_test::comp_procs {} {
    variable root
    set path [file join $root layout tr_comp.tcl]
    set text [slurp $path]
    if {![regsub {\ntr_comp::run\s*$} $text "\n" text]} {
        error "layout/tr_comp.tcl does not end in tr_comp::run"
    }
    set child [interp create]
    $child eval [list info script $path]
    $child eval $text
    return $child
}

test layout-5.0 {quiet tracks: o1 takes level 0, a moving net that overlaps it skips the level beside it, a static net or one clear of its span may lie there} -body {
    set child [layout_test::comp_procs]
    set found {}
    foreach spans {
        {{d5_m 0 10} {o1_m 2 12}}
        {{o1_m 0 10} {d5_m 0 10} {level_m 0 10}}
        {{o1_s 0 10} {g1_s 11 20} {d1_s 0 5}}
        {{d5_m 0 10} {d1_m 10.7 20} {d2_m 10.5 20}}
    } {
        lassign [$child eval [list tr_comp::channel_levels $spans]] count levels
        lappend found [list $count [lsort -stride 2 -index 0 $levels]]
    }
    interp delete $child
    set found
} -result {{3 {d5_m 2 o1_m 0}} {3 {d5_m 2 level_m 1 o1_m 0}} {3 {d1_s 2 g1_s 0 o1_s 0}} {2 {d1_m 0 d2_m 1 d5_m 0}}}

test layout-5.1 {a design without the comparator's pair stops the tr_comp generator, which names it, and writes nothing} -constraints magic -body {
    variable root
    set design [kuslope::design::read_text [file join $layout_test::root design tile.tcl]]
    dict unset design comparator pair
    set out [layout_test::fresh layout_comp_missing]
    lassign [layout_test::run [makeFile $design design_comp_missing.tcl] $out tr_comp] status output
    list $status [regexp {layout: comparator: the design has no comparator pair} $output] [layout_test::written $out]
} -result {1 1 {}}

test layout-5.2 {tr_comp draws a GDS and a .mag whose 11 ports follow the port list} -constraints magic -body {
    lassign [layout_test::comp] status output out
    set mag [layout_test::slurp [file join $out mag tr_comp.mag]]
    list $status [expr {[file size [file join $out gds tr_comp.gds]] > 0}] [layout_test::port_order $mag]
} -result {0 1 {VDD VSS NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S OUT_M OUT_S}}

test layout-5.3 {each comparator's marker covers its ring, every one of its MOSFETs and none of the other's} -constraints magic -body {
    lassign [layout_test::comp] status output out
    set parts [layout_test::parts $output]
    set markers [layout_test::markers [file join $out gds tr_comp.gds]]
    set boxes [layout_test::instances [layout_test::slurp [file join $out mag tr_comp.mag]]]
    set wrong {}
    foreach side {m s} ring {{master ring} {slave ring}} {
        lassign [dict get $parts $ring] w h x y
        lassign [dict get $markers tr_comp_mark_$side] x1 y1 x2 y2
        if {abs($x1 - $x) > 0.01 || abs($y1 - $y) > 0.01 || abs($x2 - $x1 - $w) > 0.01 || abs($y2 - $y1 - $h) > 0.01} {
            lappend wrong "marker $side"
        }
        dict for {inst box} $boxes {
            if {![regexp {^X(O|TI|TM|Z|M|T|F|N|P|I)[0-9A-Z_]*_([MS])$} $inst -> - owner]} continue
            lassign $box b1 b2 b3 b4
            set inside [expr {$b1 >= $x1 && $b2 >= $y1 && $b3 <= $x2 && $b4 <= $y2}]
            if {$inside != ([string tolower $owner] eq $side)} {
                lappend wrong "$inst against $side"
            }
        }
    }
    list $status [dict size $boxes] $wrong
} -result {0 96 {}}

# Hand sum of the outline from the generator's rules: above the taller of the rings and the
# coarse divider lie the bus clearance (1.0), seven bus pitches (0.8) and the VSS track's
# extra 0.4, the clearance again and half a track (0.2), then the fine dividers
test layout-5.4 {the printed area is the hand sum of the generator's parts} -constraints magic -body {
    lassign [layout_test::comp] status output out
    set parts [layout_test::parts $output]
    regexp {spans \(0, 0\) to \(([0-9.]+), ([0-9.]+)\) um, ([0-9.]+) um2} $output -> xr yt printed
    lassign [dict get $parts {master ring}] mw mh
    lassign [dict get $parts {slave ring}] sw sh sx
    lassign [dict get $parts {coarse divider}] cw ch cx
    lassign [dict get $parts {fine dividers}] dw dh dx dy
    set base [expr {max($mh, $sh, $ch) + 1.0 + 7 * 0.8 + 0.4 + 1.0 + 0.2}]
    set width [expr {max($sx + $sw, $dx + $dw)}]
    set height [expr {$base + $dh}]
    list $status [expr {abs($dy - $base) < 0.01}] [expr {abs($width * $height - $printed) / $printed < 0.005}] \
        [expr {$mw + 2.0 + $cw + 2.0 + $sw <= $width + 0.01}]
} -result {0 1 1 1}

cleanupTests
