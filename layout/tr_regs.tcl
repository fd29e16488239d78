# Magic generator of tr_regs, the master and slave time registers:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tr_regs.tcl </dev/null

namespace eval tr_regs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top tr_regs
    source [file join $root layout common.tcl]

    # Spacings of this cell's floorplan, in um
    variable rules [dict merge $rules [dict create \
        dev_x0      3.0   \
        rail_gap    0.3   \
        cell_gap    0.6   \
        group_gap   2.0   \
        vcap_w      0.3   \
        strap_w     0.3   \
        low_pitch   0.8   \
        track_pitch 1.0   \
        register_gap 2.4  \
        gate_pitch  0.8   \
        chan_clear  0.7   \
        row_clear   0.8   \
        stack_clear 0.3   \
        halo        8.0   \
        mim_gap     0.64  \
        mim_left    1.0   \
        mim_sheet_x 0.5   \
        mim_sheet_down 0.5 \
        mim_clear   1.5   \
        mim_stub_w  0.5   \
        mim_stub_in 0.5   \
        bar_w       0.4   \
        wide_m4_space 0.4 \
        pin_len     0.8   \
    ]]

    # Ports of tr_regs in order (signoff/kuslope.toml); SINK_M and SINK_S are labelled too
    variable ports {VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S}

    variable shift 0.0      ;# row 1 moved right to make room for the slave's groups
}

# A VSS tie from a rail at (x, yrail) up to the MIM sheet at ysheet
proc tr_regs::tie_up {x yrail ysheet what} {
    via1_free VSS $x $yrail "$what via1"
    vwire m2 VSS $x $yrail $ysheet [expr {[rule via1] + 2.0 * [rule via_sur]}] $what
    via2_at VSS $x $ysheet "$what via2"
}

# GROUPS

# Row 1: the M3 row D M M S M M D, the right half and the slave unit mirrored so that
# every master drain faces away from the slave's
proc tr_regs::m3_row {regs ystrip} {
    variable geom
    variable shift
    set device sky130_fd_pr__nfet_01v8
    set gap [rule cell_gap]
    set row [list \
        XMD1 $device m3_unit  0 {VSS VSS VSS VSS} 0 \
        XM3A $device m3_unit  0 {SINK_M CTRL VSS VSS} $gap \
        XM3B $device m3_unit  0 {SINK_M CTRL VSS VSS} $gap \
        XM3S $device m3_slave 1 {SINK_S CTRL_S VSS VSS} $gap \
        XM3C $device m3_unit  1 {SINK_M CTRL VSS VSS} $gap \
        XM3D $device m3_unit  1 {SINK_M CTRL VSS VSS} $gap \
        XMD2 $device m3_unit  1 {VSS VSS VSS VSS} $gap]
    set right [place_row $regs $row [expr {[rule dev_x0] + $shift}] $ystrip]
    dict set geom row1 right $right
    dict set geom row1 strip $ystrip
    dict set geom row1 cells {XMD1 XM3A XM3B XM3S XM3C XM3D XMD2}
}

# Row 1 wiring: dummies and sources to their rings; the slave's drain and gate up, the
# master's gates down to CTRL. Of the master drains, only those left of the slave go
# down, and XM3D's joins the two SINK_M tracks beyond the end of CTRL.
proc tr_regs::m3_wires {} {
    variable geom
    foreach inst {XMD1 XMD2} {
        pad_to_ring $inst d
        pad_to_ring $inst s
        gate_to_ring $inst
    }
    foreach inst {XM3A XM3B XM3C XM3D XM3S} {
        lassign [dict get $geom $inst nets] nd
        pad_to_ring $inst s
        lassign [dict get $geom $inst d] dx dy
        via1_on $nd $dx $dy y "$inst d via"
        if {$inst eq "XM3S"} {
            to_track SINK_S $dx $dy
            lassign [gate_up $inst [gate_jog $inst]] gx gy
            to_track CTRL_S $gx $gy
            continue
        }
        if {$inst ne "XM3C"} {
            to_track SINK_M $dx $dy
        }
        if {$inst in {XM3C XM3D}} {
            to_track SINK_M_UP $dx $dy
        }
        # A short gate has no room for a via between its pads: it rises, jogs and drops
        if {[gate_jog $inst] == 0} {
            lassign [gate_down $inst] gx gy
        } else {
            lassign [gate_up $inst [gate_jog $inst]] gx gy
        }
        to_track CTRL $gx $gy
    }
}

# MIM row M M S M M with the slave's cap centred on x, from ybot; records the units
proc tr_regs::mim_row {regs xcentre ybot} {
    variable geom
    set device sky130_fd_pr__cap_mim_m3_1
    set params [list w [dict get $regs cap_unit w] l [dict get $regs cap_unit l] nx 1 ny 1]
    set units {XC1 VCAP_M XC2 VCAP_M XC3 VCAP_S XC4 VCAP_M XC5 VCAP_M}
    set x ""
    foreach {inst net} $units {
        set cell [gencell $inst $device $params 0 0 0]
        lassign [measure $cell {cell mimcap}] cb capb
        set width [expr {[lindex $cb 2] - [lindex $cb 0]}]
        set pitch [expr {$width + [rule mim_gap]}]
        if {$x eq ""} {
            set x [expr {$xcentre - 2.0 * $pitch - ([lindex $capb 0] + [lindex $capb 2]) / 2.0 \
                + [lindex $cb 0]}]
            set x [expr {max($x, [rule mim_left] + [rule mim_sheet_x])}]
            dict set geom mim left $x
        }
        # Drawn at the origin, then placed by its lower left corner
        set ox [expr {$x - [lindex $cb 0]}]
        set oy [expr {$ybot - [lindex $cb 1]}]
        select cell $inst
        move to [q $x] [q $ybot]
        select clear
        set cap [list [expr {$ox + [lindex $capb 0]}] [expr {$oy + [lindex $capb 1]}] \
            [expr {$ox + [lindex $capb 2]}] [expr {$oy + [lindex $capb 3]}]]
        set right [expr {$x + $width}]
        # The unit's own met4: the top plate over the cap, 0.195 inside it, and the
        # bottom plate's contact strip at the right of the cell (VSS)
        lassign $cap c1 c2 c3 c4
        set plate [list [expr {$c1 + 0.195}] [expr {$c2 + 0.195}] [expr {$c3 - 0.195}] \
            [expr {$c4 - 0.195}]]
        note m4 $net {*}$plate "$inst top plate"
        note m4 VSS [expr {$c3 + 0.9}] $c2 $right $c4 "$inst bottom contact"
        dict set geom $inst [dict create net $net cap $cap plate $plate left $x right $right \
            strip [list [expr {$c3 + 0.9}] $right] bot $ybot \
            top [expr {$ybot + [lindex $cb 3] - [lindex $cb 1]}]]
        set x [expr {$right + [rule mim_gap]}]
    }
    dict set geom mim right [expr {$x - [rule mim_gap]}]
    dict set geom mim bot $ybot
    dict set geom mim top [dict get $geom XC1 top]
}

# A met4 stub from a top plate at x, starting inside the plate's bottom or top edge,
# to height y; the via3 where it lands on a met3 track
proc tr_regs::plate_stub {inst x y} {
    variable geom
    set net [dict get $geom $inst net]
    lassign [dict get $geom $inst plate] p1 p2 p3 p4
    set h [expr {[rule mim_stub_w] / 2.0}]
    if {$x - $h < $p1 || $x + $h > $p3} {
        return -code error "$inst: a stub at x = [format %.3f $x] leaves the top plate"
    }
    set inside [rule mim_stub_in]
    set from [expr {$y < $p2 ? $p2 + $inside : $p4 - $inside}]
    vwire m4 $net $x $from $y [rule mim_stub_w] "$inst stub"
}


# Where a stub from a unit's plate meets the pads it serves: their mean, kept on the plate
proc tr_regs::stub_x {inst xs} {
    variable geom
    lassign [dict get $geom $inst plate] p1 - p3
    set margin [expr {[rule mim_stub_w] / 2.0 + 0.05}]
    set mean [mean $xs]
    return [expr {min(max($mean, $p1 + $margin), $p3 - $margin)}]
}

# Ports: a label at the left end of each port's track (VSS on the row 1 rail), as Magic
# ports in the order of the list; the internal SINK_M and SINK_S are labelled too
proc tr_regs::pins {} {
    variable ports
    variable tracks
    variable geom
    set index 0
    set len [rule pin_len]
    foreach net [concat $ports {SINK_M SINK_S}] {
        if {$net eq "VSS"} {
            set top [expr {[dict get $geom row1 strip] + 0.115}]
            setbox 0 [expr {$top - [rule rail_h]}] $len $top
            label $net c m1
        } else {
            set info [dict get $tracks $net]
            set x1 [expr {[dict get $info port] ? 0 : [dict get $info xmin]}]
            set h [expr {[dict get $info width] / 2.0}]
            set y [dict get $info y]
            setbox $x1 [expr {$y - $h}] [expr {$x1 + $len}] [expr {$y + $h}]
            label $net c [dict get $info layer]
        }
        if {$net in $ports} {
            port make [incr index]
            port class inout
            switch -- $net {
                VDD     { port use power }
                VSS     { port use ground }
                default { port use signal }
            }
        }
    }
}


# The size of one MIM unit cell and how far its cap sits above the cell's bottom edge
proc tr_regs::mim_probe {regs} {
    set params [list w [dict get $regs cap_unit w] l [dict get $regs cap_unit l] nx 1 ny 1]
    variable probes
    set probe probe_[incr probes]
    set cell [gencell $probe sky130_fd_pr__cap_mim_m3_1 $params 0 0 0]
    select cell $probe
    delete
    lassign [measure $cell {cell mimcap}] cb capb
    return [list [expr {[lindex $capb 1] - [lindex $cb 1]}] [expr {[lindex $cb 3] - [lindex $cb 1]}]]
}

# THE CELL

proc tr_regs::draw {design} {
    variable geom
    variable tracks
    set regs [dict get $design regs]
    cellname create tr_regs
    load tr_regs -silent
    units microns
    snap internal
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set gap [rule cell_gap]
    set group [rule group_gap]

    # LOW CHANNEL
    # The master's switching tracks, SINK_M and CTRL, all below row 1. SINK_M swings
    # every cycle, so a shield keeps it off CTRL over the whole run.
    set pitch [rule low_pitch]
    set y [expr {[rule m3w] / 2.0}]
    set slots {}
    foreach slot {1 2 3} {
        lappend slots $y
        set y [expr {$y + $pitch}]
    }
    track SHIELD_LOW VSS m3 $y
    track SINK_M SINK_M m3 [set y [expr {$y + $pitch}]] "" 0
    track SHIELD_MID VSS m3 [set y [expr {$y + $pitch}]]
    track CTRL CTRL m3 [set y [expr {$y + $pitch}]]
    set rail_bot [expr {$y + [rule m3w] / 2.0 + [rule rail_gap]}]
    set ystrip1 [expr {$rail_bot + [rule rail_h] - 0.115}]

    # ROW 1 AND THE CHANNEL ABOVE IT
    # Only slave tracks and the master's short local ones lie here; the register track
    # keeps a wide space on both sides
    m3_row $regs $ystrip1
    set y [expr {[via_top [dict get $geom row1 cells]] + [rule chan_clear] + [rule m3w] / 2.0}]
    track SHIELD_ROW VSS m3 $y
    set y [expr {$y + [rule track_pitch]}]
    track CTRL_S CTRL_S m3 $y
    track SINK_M_UP SINK_M m3 $y "" 0
    track VDD VDD m3 [set y [expr {$y + [rule track_pitch]}]]
    track VCAP_S VCAP_S m3 [set y [expr {$y + [rule register_gap]}]] [rule vcap_w]
    set ytop [expr {$y + [rule register_gap]}]
    track SINK_S SINK_S m3 $ytop "" 0
    track VCAP_M_UP VCAP_M m3 $ytop "" 0

    # STEERING AND PRECHARGE
    # The slave's group sits over its M3 unit with the gap between its steering pair on
    # the unit's drain. The master's group keeps 8 um to its right, the side halo of
    # the kit's extraction, beyond which Magic couples nothing.
    set xd [lindex [dict get $geom XM3S d] 0]
    set ystrip2 [expr {$ytop + [rule m3w] / 2.0 + [rule row_clear] + 0.115}]
    # A register's dummy switch sits beside its M2, in the same orientation
    set slave_row [list \
        XPS   $pfet pre_slave 1 {VCAP_S PRE_SB VDD VDD} 0 \
        XM2S  $nfet m2_slave  0 {VCAP_S DIS_S SINK_S VSS} $group]
    set slave_group {XPS XM2S XM2BS}
    if {[dict exists $regs m2d_slave]} {
        lappend slave_row XM2DS $nfet m2d_slave 0 {VCAP_S DIS_SB VCAP_S VSS} $gap
        set slave_group {XPS XM2S XM2DS XM2BS}
    }
    set left [expr {$xd - $gap / 2.0 - [row_width $regs $slave_row]}]
    lappend slave_row XM2BS $nfet m2_slave  1 {DUMP_S DIS_SB SINK_S VSS} $gap
    if {$left < [rule dev_x0]} {
        return -code error -errorcode [list TR_REGS ROOM [expr {[rule dev_x0] - $left}]] \
            "the slave's precharge and steering find no room left of its M3 drain"
    }
    set slave_right [place_row $regs $slave_row $left $ystrip2]
    set master_row [list XM2BM $nfet m2_master  0 {VDD DIS_MB SINK_M VSS} 0]
    set master_group {XM2BM XM2M XPM}
    if {[dict exists $regs m2d_master]} {
        lappend master_row XM2DM $nfet m2d_master 1 {VCAP_M DIS_MB VCAP_M VSS} $gap
        set master_group {XM2BM XM2DM XM2M XPM}
    }
    lappend master_row \
        XM2M  $nfet m2_master  1 {VCAP_M DIS_M SINK_M VSS} $gap \
        XPM   $pfet pre_master 0 {VCAP_M PRE_MB VDD VDD} $group
    set master_left [expr {$slave_right + [rule halo]}]
    set master_right [place_row $regs $master_row $master_left $ystrip2]
    foreach inst {XPS XPM} {
        setbox [dict get $geom $inst cell_left] [dict get $geom $inst cell_bot] \
            [dict get $geom $inst cell_right] [dict get $geom $inst cell_top]
        paint nwell
    }

    # The trim device above the slave's group, its drain over the slave unit's. A short
    # one would meet the group's gate risers there, so it goes left of the group.
    set ystrip3 [expr {[via_top $slave_group] + [rule stack_clear] + 0.115}]
    set key m3_trim
    set w [dict get $regs $key w]
    set l [dict get $regs $key l]
    lassign [mos_origin $nfet $w $l 0 $ystrip3] ox oy width sdx
    set jog [expr {$sdx > [rule gate_jog] + 0.3 ? 0 : -[rule gate_jog]}]
    set x [expr {$xd - $sdx}]
    set clash 0
    foreach inst $slave_group {
        set gx [expr {[lindex [dict get $geom $inst gate_top] 0] + [gate_jog $inst]}]
        foreach mx [list [expr {$x - $sdx}] [expr {$x + $jog}]] {
            if {abs($gx - $mx) < 0.7} { set clash 1 }
        }
    }
    if {$clash} {
        set x [expr {[dict get $geom XPS cell_left] - $group - $width + $ox}]
    }
    if {$x - $ox < [rule dev_x0]} {
        return -code error -errorcode [list TR_REGS ROOM [expr {[rule dev_x0] - $x + $ox}]] \
            "the trim device finds no room left of the slave's M3 drain"
    }
    mos XM3T $nfet $w $l $x $oy 1 {SINK_S TRIM_S VSS VSS}

    # GATE CHANNEL
    # met2 under the MIM sheet. The slave's gates run left in order of x, so that no
    # riser crosses a track; the master's go right, then down over XMD2 to the low
    # channel, nested the same way.
    set ygate [expr {max([via_top XM3T], [via_top $master_group]) + \
        [rule stack_clear] + [rule m2w] / 2.0 + 0.1}]
    set risers {}
    foreach inst $slave_group {
        lassign [gate_up $inst [gate_jog $inst]] gx gy
        lappend risers [list [lindex [dict get $geom $inst nets] 1] $gx $gy]
    }
    lassign [dict get $geom XM2BS d] px py
    via1_on DUMP_S $px $py y "XM2BS d via"
    lappend risers [list DUMP_S $px $py]
    lassign [gate_up XM3T [gate_jog XM3T]] gx gy
    lappend risers [list TRIM_S $gx $gy]
    set xtrim $gx

    # TRIM_S holds its level on a small capacitor: shields keep the switching gates'
    # tracks off it
    set order {}
    foreach riser [lsort -real -index 1 $risers] {
        if {[lindex $riser 0] eq "TRIM_S"} {
            if {[llength $order] > 0} {
                lappend order SHIELD_GATE_LOW
            }
            lappend order $riser SHIELD_GATE
        } else {
            lappend order $riser
        }
    }
    if {[lindex $order end] eq "SHIELD_GATE"} {
        set order [lrange $order 0 end-1]
    }
    # A dummy's gate rises next to its M2B's, so both share one track
    set level 0
    set shields {}
    set previous ""
    foreach riser $order {
        if {![string match SHIELD* $riser] && [lindex $riser 0] eq $previous} {
            lassign $riser net x y0
            to_track $net $x $y0
            continue
        }
        set y [expr {$ygate + $level * [rule gate_pitch]}]
        incr level
        if {[string match SHIELD* $riser]} {
            track $riser VSS m2 $y
            lappend shields $riser
            set previous ""
            continue
        }
        lassign $riser net x y0
        if {[dict exists $tracks $net]} {
            return -code error "the gate of $net rises twice apart, across another gate's track"
        }
        track $net $net m2 $y
        to_track $net $x $y0
        set previous $net
    }
    set ygate_top [expr {$ygate + ($level - 1) * [rule gate_pitch]}]

    set risers {}
    foreach inst $master_group {
        lassign [gate_up $inst [gate_jog $inst]] gx gy
        lappend risers [list [lindex [dict get $geom $inst nets] 1] $gx $gy]
    }
    # Neighbouring gates of one net (a dummy's and its M2B's) share one route
    set groups {}
    foreach riser [lsort -real -index 1 $risers] {
        lassign $riser net x y0
        if {[llength $groups] && [lindex $groups end 0] eq $net} {
            lset groups end 1 [concat [lindex $groups end 1] [list [list $x $y0]]]
        } else {
            lappend groups [list $net [list [list $x $y0]]]
        }
    }
    set count [llength $groups]
    set gpitch [rule gate_pitch]
    set dummy_pads [lsort -real [list [lindex [dict get $geom XMD2 d] 0] [lindex [dict get $geom XMD2 s] 0]]]
    set xv0 [expr {max($master_right + 0.8, [lindex $dummy_pads 0] + 0.6)}]
    if {$xv0 + ($count - 1) * $gpitch > [lindex $dummy_pads 1] - 0.6} {
        set xv0 [expr {max($xv0, [dict get $geom row1 right] + 0.6)}]
    }
    set index 0
    set h [expr {[rule m2w] / 2.0}]
    if {$count > [llength $slots]} {
        return -code error "the master's $count gate routes find [llength $slots] slots in the low channel"
    }
    foreach group $groups slot [lrange $slots 0 [expr {$count - 1}]] {
        lassign $group net feet
        set outer [expr {$count - 1 - $index}]
        set yl [expr {$ygate + $outer * $gpitch}]
        set xv [expr {$xv0 + $outer * $gpitch}]
        foreach foot $feet {
            lassign $foot x y0
            vwire m2 $net $x $y0 $yl [rule m2w] "$net riser"
        }
        set x [lindex $feet 0 0]
        hwire m2 $net $yl [expr {$x - $h}] [expr {$xv + $h}] [rule m2w] "$net across"
        vwire m2 $net $xv $yl $slot [rule m2w] "$net down"
        track $net $net m3 $slot
        via2_at $net $xv $slot "$net via"
        track_reach $net $xv
        incr index
    }
    set xv_max [expr {$xv0 + ($count - 1) * $gpitch}]
    set ygate_top [expr {max($ygate_top, $ygate + ($count - 1) * $gpitch)}]

    # MIM ROW
    # Above the channel, clear of its met3 (capm.11), over both groups and the gate
    # channel; the slave's cap centred on its M3 unit
    lassign [mim_probe $regs] inset height
    set ybot [expr {$ytop + [rule m3w] / 2.0 + [rule mim_clear] - $inset}]
    set ybot [expr {max($ybot, $ygate_top + [rule m2w] / 2.0 + 0.3 - $height)}]
    mim_row $regs [dict get $geom XM3S x] $ybot
    # The trim device's ring reaches the sheet clear of the caps (no via2 under one)
    # and of the risers that pass the device
    set rb [dict get $geom XM3T ring_bot]
    set busy [list [lindex [dict get $geom XM3T d] 0] [lindex [dict get $geom XM3T s] 0] $xtrim]
    foreach inst $slave_group {
        lappend busy [expr {[lindex [dict get $geom $inst gate_top] 0] + [gate_jog $inst]}]
    }
    set trim_tie ""
    for {set x [expr {[dict get $geom XM3T ring_right] - 0.5}]} \
            {$x > 0.5} {set x [expr {$x - 0.05}]} {
        set clear 1
        foreach b $busy {
            if {abs($x - $b) < 0.7} { set clear 0 }
        }
        foreach inst {XC1 XC2 XC3 XC4 XC5} {
            lassign [dict get $geom $inst cap] c1 c2 c3 c4
            if {$x > $c1 - 0.5 && $x < $c3 + 0.5 && $rb + 0.5 > $c2 - 0.5 && $rb + 0.5 < $c4 + 0.5} {
                set clear 0
            }
        }
        if {$clear} {
            set trim_tie $x
            break
        }
    }
    if {$trim_tie eq ""} {
        return -code error "the trim device's ring finds no place clear of the caps for its VSS tie"
    }

    # SHEET
    # It covers both groups and that tie too, which join their rings to it
    set sheet_bot [expr {min($ybot - [rule mim_sheet_down], $ytop + [rule m3w] / 2.0 + 0.8)}]
    set sheet_left [expr {min([dict get $geom mim left], [dict get $geom XM3T cell_left], \
        [dict get $geom XPS cell_left], $trim_tie) - [rule mim_sheet_x]}]
    set sheet_right [expr {max([dict get $geom mim right], $master_right) + [rule mim_sheet_x]}]
    rect m3 VSS $sheet_left $sheet_bot $sheet_right [dict get $geom mim top] "MIM sheet"
    set ysheet [expr {$sheet_bot + 0.35}]
    # Outside the caps: no via2 may lie under one
    set x [expr {$sheet_left + 0.25}]
    foreach name $shields {
        via2_at VSS $x [track_y $name] "gate shield tie"
        track_reach $name $x
        track_reach $name [expr {$name eq "SHIELD_GATE" ? $xtrim : $xtrim - 0.7}]
    }

    # REGISTER WIRING
    # Every steering and precharge pad drops to its track; the slave unit's drain and
    # the trim drain meet on the short sink track
    foreach {inst term name} {XPS d VCAP_S XM2S d VCAP_S XM2S s SINK_S XM2BS s SINK_S \
            XM2M s SINK_M_UP XM2M d VCAP_M_UP XPM d VCAP_M_UP XM2BM s SINK_M_UP XM2BM d VDD \
            XM3T d SINK_S XM2DS d VCAP_S XM2DS s VCAP_S XM2DM d VCAP_M_UP XM2DM s VCAP_M_UP} {
        if {![dict exists $geom $inst]} continue
        lassign [dict get $geom $inst $term] px py
        via1_on [dict get $tracks $name net] $px $py y "$inst $term via"
        to_track $name $px $py
    }
    # The precharge rings drop to VDD from the end away from the register's pad
    foreach inst {XPS XPM} {
        set sx [pad_to_ring $inst s]
        set rb [dict get $geom $inst ring_bot]
        if {[dict get $geom $inst flip]} {
            set x [expr {[dict get $geom $inst ring_left] + 0.35}]
        } else {
            set x [expr {[dict get $geom $inst ring_right] - 0.35}]
        }
        if {abs($x - $sx) < 0.7} {
            set x $sx
        } else {
            via1_on VDD $x $rb x "$inst ring via"
        }
        to_track VDD $x $rb
    }
    m3_wires

    # Top plates. The slave's cap drops to its track beside its group; one master cap
    # drops to the master's group, and every master cap rises to the strap above the
    # row, which passes the slave's cap behind a VSS bar joined to the contact strips.
    set x [stub_x XC3 [list [lindex [dict get $geom XPS d] 0] [lindex [dict get $geom XM2S d] 0]]]
    plate_stub XC3 $x [track_y VCAP_S]
    via3_at VCAP_S $x [track_y VCAP_S] "XC3 via3"
    track_reach VCAP_S $x

    set pads [list [lindex [dict get $geom XM2M d] 0] [lindex [dict get $geom XPM d] 0]]
    set mean [mean $pads]
    set near ""
    foreach inst {XC1 XC2 XC4 XC5} {
        lassign [dict get $geom $inst plate] p1 - p3
        set distance [expr {abs(($p1 + $p3) / 2.0 - $mean)}]
        if {$near eq "" || $distance < $best} {
            set near $inst
            set best $distance
        }
    }
    set x [stub_x $near $pads]
    plate_stub $near $x [track_y VCAP_M_UP]
    via3_at VCAP_M $x [track_y VCAP_M_UP] "$near via3"
    track_reach VCAP_M_UP $x

    lassign [dict get $geom XC3 plate] - - - ptop
    set bar_bot [expr {$ptop + [rule wide_m4_space]}]
    set bar_top [expr {$bar_bot + [rule bar_w]}]
    lassign [dict get $geom XC2 strip] s1 s2
    lassign [dict get $geom XC3 strip] s3 s4
    lassign [dict get $geom XC3 cap] - - - ctop
    rect m4 VSS $s1 $bar_bot $s4 $bar_top "bar over XC3"
    rect m4 VSS $s1 [expr {$ctop - 0.2}] $s2 $bar_top "bar leg"
    rect m4 VSS $s3 [expr {$ctop - 0.2}] $s4 $bar_top "bar leg"
    set ystrap [expr {$bar_top + [dict get [rule space] m4] + [rule strap_w] / 2.0}]
    track VCAP_M VCAP_M m4 $ystrap [rule strap_w]
    foreach inst {XC1 XC2 XC4 XC5} {
        lassign [dict get $geom $inst plate] p1 - p3
        set x [expr {($p1 + $p3) / 2.0}]
        plate_stub $inst $x $ystrap
        track_reach VCAP_M $x
    }

    # VSS
    # Row 1's rail, the shields beside it, the MIM sheet, and the steering pairs' rails
    set rail_y [expr {$ystrip1 + 0.115 - [rule rail_h] / 2.0}]
    rail VSS $ystrip1 0 [dict get $geom row1 right]
    set cells [dict get $geom row1 cells]
    foreach a [lrange $cells 0 end-1] b [lrange $cells 1 end] {
        set gx [expr {([dict get $geom $a cell_right] + [dict get $geom $b cell_left]) / 2.0}]
        via1_free VSS $gx $rail_y "VSS tie via1"
        vwire m2 VSS $gx [track_y SHIELD_LOW] [track_y SHIELD_ROW] [rule m2w] "VSS tie"
        foreach name {SHIELD_LOW SHIELD_MID SHIELD_ROW} {
            via2_at VSS $gx [track_y $name] "VSS tie via2"
            track_reach $name $gx
        }
    }
    set ties [list [expr {($slave_right + $master_left) / 2.0}]]
    if {$xv_max + 0.8 < $sheet_right - 0.5} {
        lappend ties [expr {$xv_max + 0.8}]
    }
    foreach gx $ties {
        via2_at VSS $gx [track_y SHIELD_ROW] "sheet tie via2"
        vwire m2 VSS $gx [track_y SHIELD_ROW] $ysheet [rule m2w] "sheet tie"
        via2_at VSS $gx $ysheet "sheet tie via2"
        track_reach SHIELD_ROW $gx
    }
    set tie [expr {[dict get $geom XM2BS cell_right] + 0.35}]
    rail VSS $ystrip2 [dict get $geom XM2S ring_left] [expr {$tie + 0.3}]
    tie_up $tie [expr {$ystrip2 + 0.115 - [rule rail_h] / 2.0}] $ysheet "slave rail tie"
    set tie [expr {[dict get $geom XM2BM cell_left] - 0.35}]
    rail VSS $ystrip2 [expr {$tie - 0.3}] [dict get $geom XM2M ring_right]
    tie_up $tie [expr {$ystrip2 + 0.115 - [rule rail_h] / 2.0}] $ysheet "master rail tie"
    # The trim device's ring ties to the sheet where the search above found room
    pad_to_ring XM3T s
    set rb [dict get $geom XM3T ring_bot]
    # Left of the ring, its strip runs on in met1 to the tie
    set left [dict get $geom XM3T ring_left]
    if {$trim_tie < $left + 0.5} {
        rect m1 VSS [expr {$trim_tie - 0.2}] [expr {$rb - 0.115}] [expr {$left + 0.3}] \
            [expr {$rb + 0.115}] "XM3T strip run"
    }
    via1_on VSS $trim_tie $rb x "XM3T ring tie via1"
    vwire m2 VSS $trim_tie $rb [expr {$rb + 0.5}] [rule m2w] "XM3T ring tie"
    via2_at VSS $trim_tie [expr {$rb + 0.5}] "XM3T ring tie via2"

    draw_tracks
    pins
    check_shapes
    select top cell
    return [box values]
}

proc tr_regs::main {} {
    variable root
    lassign [paths] design_path build
    source [file join $root tool design.tcl]
    # The design first: nothing is written unless it loads
    set design [kuslope::design::load $design_path]

    # Small M3 units leave the slave's groups no room at the left: row 1 then moves
    # right by what was missing, and the cell is drawn again
    if {[catch {draw $design} bbox options]} {
        lassign [dict get $options -errorcode] owner kind missing
        if {$owner ne "TR_REGS" || $kind ne "ROOM"} {
            return -options $options $bbox
        }
        variable shift [expr {ceil($missing * 10.0) / 10.0}]
        variable shapes {}
        variable geom [dict create]
        variable tracks [dict create]
        cellname create tr_regs_first
        load tr_regs_first -silent
        cellname delete tr_regs
        set bbox [draw $design]
    }
    lassign $bbox x1 y1 x2 y2
    puts "tr_regs: spans ($x1, $y1) to ($x2, $y2) um,\
        [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
    write_out $build {tr_regs_first}
}

tr_regs::run
