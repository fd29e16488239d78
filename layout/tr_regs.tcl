# Magic generator of tr_regs, the master and slave time registers.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tr_regs.tcl </dev/null
#
# Run from anywhere; the paths are the project's. KUSLOPE_DESIGN names another design
# file (default design/tile.tcl), KUSLOPE_BUILD another output folder (default build):
# the GDS goes to $KUSLOPE_BUILD/gds/tr_regs.gds, Magic's cells to $KUSLOPE_BUILD/mag.
# Any error prints "layout: <message>", removes that folder's old tr_regs.gds (no stale
# layout to sign off) and quits Magic with status 1; a design that does not load stops
# the run before anything is written.
#
# Floorplan, bottom to top (sizes in um; the generator's rules are the dict below):
#   row 1      M3 row D M M S M M D (right half mirrored) on a VSS rail (met1), M3T beside
#   channel 1  met3 tracks CTRL CTRL_S TRIM_S SINK_S SINK_M, VSS shield, VCAP_S, VSS
#              shield, VCAP_M, all across the width
#   left       row 2: M2M M2BM M2S M2BS on a VSS rail, XPM XPS in one n-well on a VDD
#              rail; above it channel 2: DIS_M DIS_MB DIS_S DIS_SB PRE_MB PRE_SB DUMP_S VDD
#   right      MIM row M M S M M on one met3 sheet (VSS, every bottom plate), each top
#              plate on a met4 stub down to its VCAP track
# Device terminals go up or down on met2 to the met3 tracks; every track starts at the
# cell's left edge, where the ports are labelled (VSS on the row 1 rail). A met2 spine at
# the left joins the VSS rails; met2 risers in row 1's gaps join the rail to the sheet.
# Every device has its kit guard ring (p tap on VSS, n tap on VDD), tied through the
# ring's bottom met1 strip. The script checks its own met1 to met4 for shorts and
# spacing between nets before it writes anything.

namespace eval tr_regs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Rules and spacings of this generator, in um. The kit's own rules stay in
    # $sky130::ruleset; these are the generous ones the routing keeps.
    variable rules [dict create \
        grid        0.005 \
        dev_x0      3.0   \
        spine_x     1.2   \
        spine_w     0.6   \
        rail_x0     0.7   \
        rail_h      0.6   \
        row1_rail_y 0.0   \
        cell_gap    0.6   \
        trim_gap    1.0   \
        group_gap   2.0   \
        ring_tap    0.085 \
        gate_via_up 0.35  \
        gate_jog    0.7   \
        m1w         0.26  \
        m2w         0.26  \
        m3w         0.4   \
        track_pitch 1.0   \
        chan_clear  0.7   \
        rail_clear  0.8   \
        via1        0.26  \
        via2        0.28  \
        via3        0.32  \
        via_sur     0.05  \
        mim_gap     0.64  \
        mim_sheet_x 0.5   \
        mim_sheet_down 0.7 \
        mim_above   1.3   \
        mim_clear   1.6   \
        mim_stub_w  0.5   \
        mim_stub_in 0.5   \
        pin_len     0.8   \
        m1_area     0.095 \
        riser_clear 0.6   \
        space       {m1 0.14 m2 0.14 m3 0.3 m4 0.3} \
    ]

    # Ports of tr_regs in order (signoff/kuslope.toml); SINK_M and SINK_S are labelled too
    variable ports {VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S}

    variable shapes {}      ;# drawn and known metal: {layer net x1 y1 x2 y2 what}
    variable geom [dict create]
    variable cellbox [dict create]
    variable tracks [dict create]
}

# GEOMETRY HELPERS

proc tr_regs::rule {key} {
    variable rules
    return [dict get $rules $key]
}

# A value on Magic's internal grid, as text
proc tr_regs::q {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc tr_regs::setbox {x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
}

# Record a metal shape for the spacing and short check at the end
proc tr_regs::note {layer net x1 y1 x2 y2 what} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $what]
}

proc tr_regs::rect {layer net x1 y1 x2 y2 what} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    if {$layer in {m1 m2 m3 m4}} {
        note $layer $net $x1 $y1 $x2 $y2 $what
    }
}

proc tr_regs::hwire {layer net y x1 x2 width what} {
    set h [expr {$width / 2.0}]
    rect $layer $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] $what
}

proc tr_regs::vwire {layer net x y1 y2 width what} {
    set h [expr {$width / 2.0}]
    rect $layer $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 $what
}

# A via at (x, y): the contact square and each metal grown by {dx dy}. Magic's contact
# area already holds the kit's least enclosure; the growth gives the rest.
proc tr_regs::via {kind net x y lower lgrow upper ugrow what} {
    set h [expr {[rule $kind] / 2.0}]
    lassign $lgrow ldx ldy
    lassign $ugrow udx udy
    if {$ldx > 0 || $ldy > 0} {
        rect $lower $net [expr {$x - $h - $ldx}] [expr {$y - $h - $ldy}] \
            [expr {$x + $h + $ldx}] [expr {$y + $h + $ldy}] $what
    } else {
        note $lower $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $what
    }
    if {$udx > 0 || $udy > 0} {
        rect $upper $net [expr {$x - $h - $udx}] [expr {$y - $h - $udy}] \
            [expr {$x + $h + $udx}] [expr {$y + $h + $udy}] $what
    } else {
        note $upper $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $what
    }
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint $kind
}

# via1 on a device pad (along y) or a ring strip (along x): its met1 grows only along
# the pad or strip, so that no edge of the pad comes nearer its neighbours
proc tr_regs::via1_on {net x y along what} {
    set s [rule via_sur]
    set grow [expr {$along eq "y" ? [list 0 $s] : [list $s 0]}]
    via via1 $net $x $y m1 $grow m2 [list 0 $s] $what
}

proc tr_regs::via1_free {net x y what} {
    set s [rule via_sur]
    via via1 $net $x $y m1 [list $s $s] m2 [list $s $s] $what
}

# via2 on a vertical met2 wire: its met2 grows only along the wire
proc tr_regs::via2_at {net x y what} {
    set s [rule via_sur]
    via via2 $net $x $y m2 [list 0 $s] m3 [list $s $s] $what
}

proc tr_regs::via3_at {net x y what} {
    set s [rule via_sur]
    via via3 $net $x $y m3 [list $s $s] m4 [list $s $s] $what
}

# The bounding boxes of some layers in a generated cell, in the cell's own um
proc tr_regs::measure {cell layers} {
    variable cellbox
    if {![dict exists $cellbox $cell]} {
        load $cell -silent
        select top cell
        set found [dict create cell [box values]]
        foreach layer {pc ndc pdc psc nsc mimcap m3} {
            select top cell
            select area $layer
            set b [select bbox]
            set any [llength [lindex [what -list] 0]]
            select clear
            if {$any > 0} {
                dict set found $layer $b
            }
        }
        dict set cellbox $cell $found
        load tr_regs -silent
    }
    set result {}
    foreach layer $layers {
        if {![dict exists $cellbox $cell $layer]} {
            return -code error "device cell $cell has no $layer"
        }
        lappend result [dict get $cellbox $cell $layer]
    }
    return $result
}

# Draw one device with the kit's generator and put its origin at (x, y). The kit's
# check runs first: a size that it would change is an error here, not a silent clamp.
proc tr_regs::gencell {inst device params x y flip} {
    set merged [dict merge [sky130::${device}_defaults] $params]
    set checked [sky130::${device}_check $merged]
    foreach key {w l} {
        if {abs([dict get $checked $key] - [dict get $params $key]) > 1e-6} {
            return -code error "$inst: the kit draws $device with $key [dict get $params $key] as\
                $key [dict get $checked $key]"
        }
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $inst {*}$params
    set cell [instance list celldef $inst]
    if {$cell eq ""} {
        return -code error "$inst: the kit's generator drew no $device"
    }
    lassign [lindex [measure $cell cell] 0] cx1 cy1 cx2 cy2
    if {$cx2 - $cx1 <= 0 || $cy2 - $cy1 <= 0} {
        return -code error "$inst: the kit's generator drew an empty $device"
    }
    select cell $inst
    if {$flip} {
        sideways
        set lx [expr {-$cx2}]
    } else {
        set lx $cx1
    }
    select cell $inst
    move to [q [expr {$x + $lx}]] [q [expr {$y + $cy1}]]
    select clear
    return $cell
}

# One MOSFET with its guard ring, its origin at (x, y), drain on the left unless
# flipped. nets: {d g s b}. Returns its geometry; the ring's bottom met1 strip holds b.
proc tr_regs::mos {inst device w l x y flip nets} {
    variable geom
    set params [list w $w l $l nf 1 m 1 guard 1 viagb 100]
    set cell [gencell $inst $device $params $x $y $flip]
    set diffc [expr {[string match *pfet* $device] ? "pdc" : "ndc"}]
    set tapc [expr {[string match *pfet* $device] ? "nsc" : "psc"}]
    lassign [measure $cell [list cell pc $diffc $tapc]] cb pcb dcb tcb
    set t [rule ring_tap]
    set gate_y [expr {[lindex $pcb 3] - $t}]
    set gate_hx [expr {[lindex $pcb 2] + 0.06}]
    set sd_x [expr {[lindex $dcb 2] - $t}]
    set pad_hy [expr {[lindex $dcb 3] + 0.06}]
    set ring_x [expr {[lindex $tcb 2] - $t}]
    set ring_y [expr {[lindex $tcb 3] - $t}]
    lassign $nets nd ng ns nb
    set dx [expr {$flip ? $x + $sd_x : $x - $sd_x}]
    set sx [expr {$flip ? $x - $sd_x : $x + $sd_x}]
    set g [dict create x $x y $y w $w l $l flip $flip sd_x $sd_x \
        d [list $dx $y] s [list $sx $y] \
        gate_top [list $x [expr {$y + $gate_y}]] gate_bot [list $x [expr {$y - $gate_y}]] \
        gate_hx $gate_hx pad_hy $pad_hy \
        ring_bot [expr {$y - $ring_y}] ring_top [expr {$y + $ring_y + $t}] \
        ring_left [expr {$x - $ring_x - $t}] ring_right [expr {$x + $ring_x + $t}] \
        cell_left [expr {$x + [lindex $cb 0]}] cell_right [expr {$x + [lindex $cb 2]}] \
        cell_bot [expr {$y + [lindex $cb 1]}] cell_top [expr {$y + [lindex $cb 3]}] \
        nets $nets]
    dict set geom $inst $g
    # The device's own metal, for the short check
    foreach {side net} [list $dx $nd $sx $ns] {
        note m1 $net [expr {$side - 0.115}] [expr {$y - $pad_hy}] [expr {$side + 0.115}] \
            [expr {$y + $pad_hy}] "$inst pad"
    }
    foreach sign {1 -1} {
        set gy [expr {$y + $sign * $gate_y}]
        note m1 $ng [expr {$x - $gate_hx}] [expr {$gy - 0.115}] [expr {$x + $gate_hx}] \
            [expr {$gy + 0.115}] "$inst gate contact"
    }
    # A short gate's contact is too small a met1 on its own (met1.6) where nothing
    # joins it: widen both along the gate, where the pads stay as far
    if {2.0 * $gate_hx * 0.23 < [rule m1_area]} {
        set hx [expr {[rule m1_area] / 0.23 / 2.0}]
        foreach sign {1 -1} {
            set gy [expr {$y + $sign * $gate_y}]
            rect m1 $ng [expr {$x - $hx}] [expr {$gy - 0.115}] [expr {$x + $hx}] \
                [expr {$gy + 0.115}] "$inst gate contact"
        }
    }
    set rb [expr {$y - $ring_y}]
    note m1 $nb [expr {$x - $ring_x + 0.025}] [expr {$rb - 0.115}] [expr {$x + $ring_x - 0.025}] \
        [expr {$rb + 0.115}] "$inst ring strip"
    return $g
}

# The origin of a MOSFET whose cell's left edge is at x and whose ring strip is at y
proc tr_regs::mos_origin {device w l xleft ystrip} {
    set params [list w $w l $l nf 1 m 1 guard 1 viagb 100]
    # Same parameters as mos, so the same cell: draw once at the origin, measure, delete
    set probe probe_[incr ::tr_regs::probes]
    set cell [gencell $probe $device $params 0 0 0]
    select cell $probe
    delete
    set pfet [string match *pfet* $device]
    lassign [measure $cell [list cell [expr {$pfet ? "nsc" : "psc"}] \
        [expr {$pfet ? "pdc" : "ndc"}]]] cb tcb dcb
    set ring_y [expr {[lindex $tcb 3] - [rule ring_tap]}]
    return [list [expr {$xleft - [lindex $cb 0]}] [expr {$ystrip + $ring_y}] \
        [expr {[lindex $cb 2] - [lindex $cb 0]}] [expr {[lindex $dcb 2] - [rule ring_tap]}]]
}
set tr_regs::probes 0

# Terminal routes of one MOSFET
# Drain or source pad: via1 on the pad, met2 to y_to (up or down)
proc tr_regs::pad_route {inst term yto} {
    variable geom
    lassign [dict get $geom $inst $term] px py
    set net [lindex [dict get $geom $inst nets] [expr {$term eq "d" ? 0 : 2}]]
    via1_on $net $px $py y "$inst $term via"
    vwire m2 $net $px $py $yto [rule m2w] "$inst $term met2"
    return $px
}

# Source or drain to the device's own ring strip (the body net)
proc tr_regs::pad_to_ring {inst term} {
    variable geom
    set rb [dict get $geom $inst ring_bot]
    set px [pad_route $inst $term $rb]
    set net [lindex [dict get $geom $inst nets] 3]
    via1_on $net $px $rb x "$inst $term ring via"
}

# Gate: met1 up from the top contact over the ring, a jog of dx, via1; returns the via
proc tr_regs::gate_up {inst dx} {
    variable geom
    lassign [dict get $geom $inst gate_top] gx gy
    set net [lindex [dict get $geom $inst nets] 1]
    set vy [expr {[dict get $geom $inst ring_top] + [rule gate_via_up]}]
    set w [rule m1w]
    vwire m1 $net $gx $gy $vy $w "$inst gate met1"
    if {$dx != 0} {
        hwire m1 $net $vy $gx [expr {$gx + $dx}] $w "$inst gate jog"
    }
    via1_free $net [expr {$gx + $dx}] $vy "$inst gate via"
    return [list [expr {$gx + $dx}] $vy]
}

# The gate via's jog: none where the drain's riser is far from the gate, else away
# from the drain
proc tr_regs::gate_jog {inst} {
    variable geom
    set jog [rule gate_jog]
    if {[dict get $geom $inst sd_x] > $jog + 0.3} {
        return 0
    }
    return [expr {[dict get $geom $inst flip] ? -$jog : $jog}]
}

# Dummy gate: met1 from the bottom contact down to the ring strip
proc tr_regs::gate_to_ring {inst} {
    variable geom
    lassign [dict get $geom $inst gate_bot] gx gy
    vwire m1 [lindex [dict get $geom $inst nets] 1] $gx $gy [dict get $geom $inst ring_bot] \
        [rule m1w] "$inst gate tie"
}

# GROUPS

# Row 1: the M3 row D M M S M M D (the right half mirrored), M3T beside it
proc tr_regs::m3_row {regs} {
    variable geom
    set device sky130_fd_pr__nfet_01v8
    set ystrip [expr {[rule row1_rail_y] + [rule rail_h] - 0.115}]
    set x [rule dev_x0]
    set row {
        XMD1 m3_unit  0 {VSS VSS VSS VSS}
        XM3A m3_unit  0 {SINK_M CTRL VSS VSS}
        XM3B m3_unit  0 {SINK_M CTRL VSS VSS}
        XM3S m3_slave 0 {SINK_S CTRL_S VSS VSS}
        XM3C m3_unit  1 {SINK_M CTRL VSS VSS}
        XM3D m3_unit  1 {SINK_M CTRL VSS VSS}
        XMD2 m3_unit  1 {VSS VSS VSS VSS}
        XM3T m3_trim  0 {SINK_S TRIM_S VSS VSS}
    }
    foreach {inst key flip nets} $row {
        set w [dict get $regs $key w]
        set l [dict get $regs $key l]
        if {$inst eq "XM3T"} {
            set x [expr {$x - [rule cell_gap] + [rule trim_gap]}]
        }
        lassign [mos_origin $device $w $l $x $ystrip] ox oy width
        mos $inst $device $w $l $ox $oy $flip $nets
        set x [expr {$x + $width + [rule cell_gap]}]
    }
    dict set geom row1 right [expr {$x - [rule cell_gap]}]
    dict set geom row1 strip $ystrip
    dict set geom row1 cells [lmap {inst key flip nets} $row {set inst}]
}

# Row 2: the steering pairs on a VSS rail, then the precharge PMOS in one n-well
proc tr_regs::row2 {regs ystrip} {
    variable geom
    set row {
        XM2M  sky130_fd_pr__nfet_01v8 m2_master  {VCAP_M DIS_M SINK_M VSS}
        XM2BM sky130_fd_pr__nfet_01v8 m2_master  {VDD DIS_MB SINK_M VSS}
        XM2S  sky130_fd_pr__nfet_01v8 m2_slave   {VCAP_S DIS_S SINK_S VSS}
        XM2BS sky130_fd_pr__nfet_01v8 m2_slave   {DUMP_S DIS_SB SINK_S VSS}
        XPM   sky130_fd_pr__pfet_01v8 pre_master {VCAP_M PRE_MB VDD VDD}
        XPS   sky130_fd_pr__pfet_01v8 pre_slave  {VCAP_S PRE_SB VDD VDD}
    }
    # Lay the row out from 0 first: its pads that go down to channel 1 must keep clear
    # of the drain risers that row 1 brings up into the same tracks
    set x 0
    set places {}
    set drops {}
    foreach {inst device key nets} $row {
        set w [dict get $regs $key w]
        set l [dict get $regs $key l]
        if {$inst eq "XPM"} {
            set nright [expr {$x - [rule cell_gap]}]
            set x [expr {$x - [rule cell_gap] + [rule group_gap]}]
            set pleft $x
        }
        lassign [mos_origin $device $w $l $x $ystrip] ox oy width sdx
        lappend places $inst $device $w $l $ox $oy $nets
        lassign $nets nd ng ns
        if {$nd in {SINK_M SINK_S VCAP_M VCAP_S}} { lappend drops [expr {$ox - $sdx}] }
        if {$ns in {SINK_M SINK_S VCAP_M VCAP_S}} { lappend drops [expr {$ox + $sdx}] }
        set x [expr {$x + $width + [rule cell_gap]}]
    }
    set risers {}
    foreach inst [dict get $geom row1 cells] {
        if {[lindex [dict get $geom $inst nets] 0] ne "VSS"} {
            lappend risers [lindex [dict get $geom $inst d] 0]
        }
    }
    set start [rule dev_x0]
    set clear [rule riser_clear]
    for {set tries 0} {$tries < 1000} {incr tries} {
        set hit 0
        foreach a $drops {
            foreach b $risers {
                if {abs($start + $a - $b) < $clear} { set hit 1 }
            }
        }
        if {!$hit} break
        set start [expr {$start + 0.1}]
    }
    foreach {inst device w l ox oy nets} $places {
        mos $inst $device $w $l [expr {$start + $ox}] $oy 0 $nets
    }
    dict set geom row2 nright [expr {$start + $nright}]
    dict set geom row2 pleft [expr {$start + $pleft}]
    dict set geom row2 pright [expr {$start + $x - [rule cell_gap]}]
    dict set geom row2 strip $ystrip
    # One n-well over both PMOS
    set top 0
    set bot 1e9
    foreach inst {XPM XPS} {
        set top [expr {max($top, [dict get $geom $inst cell_top])}]
        set bot [expr {min($bot, [dict get $geom $inst cell_bot])}]
    }
    setbox [dict get $geom XPM cell_left] $bot [dict get $geom XPS cell_right] $top
    paint nwell
}

# The met3 tracks of a channel, bottom to top, from the left edge to xmax of each
proc tr_regs::channel {names ybase} {
    variable tracks
    set pitch [rule track_pitch]
    set y [expr {$ybase + [rule m3w] / 2.0}]
    foreach net $names {
        dict set tracks $net y $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + [rule m3w] / 2.0}]
}

# A track's name is its net, but for the shields (SHIELD*), which are VSS
proc tr_regs::track_net {name} {
    return [expr {[string match SHIELD* $name] ? "VSS" : $name}]
}

proc tr_regs::draw_tracks {} {
    variable tracks
    dict for {name info} $tracks {
        set xmax [dict get $info xmax]
        hwire m3 [track_net $name] [dict get $info y] 0 [expr {$xmax + 0.4}] [rule m3w] "track $name"
    }
}

# A met2 riser from (x, y0) to the track of net, with its via2
proc tr_regs::to_track {net x y0} {
    variable tracks
    set ty [dict get $tracks $net y]
    vwire m2 $net $x $y0 $ty [rule m2w] "$net riser"
    via2_at $net $x $ty "$net track via"
    track_reach $net $x
}

proc tr_regs::track_reach {net x} {
    variable tracks
    if {![dict exists $tracks $net xmax] || [dict get $tracks $net xmax] < $x} {
        dict set tracks $net xmax $x
    }
}

# Row 1 wiring: dummies and sources to their rings, drains and gates to channel 1
proc tr_regs::m3_wires {} {
    variable geom
    foreach inst {XMD1 XMD2} {
        pad_to_ring $inst d
        pad_to_ring $inst s
        gate_to_ring $inst
    }
    foreach inst {XM3A XM3B XM3S XM3C XM3D XM3T} {
        lassign [dict get $geom $inst nets] nd ng
        pad_to_ring $inst s
        lassign [dict get $geom $inst d] dx dy
        via1_on $nd $dx $dy y "$inst d via"
        to_track $nd $dx $dy
        lassign [gate_up $inst [gate_jog $inst]] gx gy
        to_track $ng $gx $gy
    }
}

# Row 2 wiring: each pad to the channel that holds its net (PMOS sources to their
# ring), gates up to channel 2
proc tr_regs::row2_wires {} {
    variable geom
    variable tracks
    foreach inst {XM2M XM2BM XM2S XM2BS XPM XPS} {
        lassign [dict get $geom $inst nets] nd ng ns
        foreach term {d s} net [list $nd $ns] {
            if {$net eq "VDD" && $term eq "s"} {
                pad_to_ring $inst s
                continue
            }
            lassign [dict get $geom $inst $term] px py
            via1_on $net $px $py y "$inst $term via"
            to_track $net $px $py
        }
        lassign [gate_up $inst [gate_jog $inst]] gx gy
        to_track $ng $gx $gy
    }
}

# A met1 rail under a row, joining the ring strips from x1 to x2
proc tr_regs::rail {net ystrip x1 x2} {
    set top [expr {$ystrip + 0.115}]
    rect m1 $net $x1 [expr {$top - [rule rail_h]}] $x2 $top "$net rail"
}

# MIM row M M S M M from (x, ybot); records the units
proc tr_regs::mim_row {regs x ybot} {
    variable geom
    set device sky130_fd_pr__cap_mim_m3_1
    set w [dict get $regs cap_unit w]
    set l [dict get $regs cap_unit l]
    set params [list w $w l $l nx 1 ny 1]
    dict set geom mim left $x
    set units {XC1 VCAP_M XC2 VCAP_M XC3 VCAP_S XC4 VCAP_M XC5 VCAP_M}
    foreach {inst net} $units {
        # Drawn at the origin, then placed by its lower left corner
        set cell [gencell $inst $device $params 0 0 0]
        lassign [measure $cell {cell mimcap}] cb capb
        set ox [expr {$x - [lindex $cb 0]}]
        set oy [expr {$ybot - [lindex $cb 1]}]
        select cell $inst
        move to [q $x] [q $ybot]
        select clear
        set cap [list [expr {$ox + [lindex $capb 0]}] [expr {$oy + [lindex $capb 1]}] \
            [expr {$ox + [lindex $capb 2]}] [expr {$oy + [lindex $capb 3]}]]
        set right [expr {$x + [lindex $cb 2] - [lindex $cb 0]}]
        dict set geom $inst [dict create net $net cap $cap left $x right $right \
            bot $ybot top [expr {$ybot + [lindex $cb 3] - [lindex $cb 1]}]]
        # The unit's own met4: the top plate over the cap, 0.195 inside it, and the
        # bottom plate's contact strip at the right of the cell (VSS)
        lassign $cap c1 c2 c3 c4
        note m4 $net [expr {$c1 + 0.195}] [expr {$c2 + 0.195}] [expr {$c3 - 0.195}] \
            [expr {$c4 - 0.195}] "$inst top plate"
        note m4 VSS [expr {$c3 + 0.9}] $c2 $right $c4 "$inst bottom contact"
        set x [expr {$right + [rule mim_gap]}]
    }
    dict set geom mim right [expr {$x - [rule mim_gap]}]
    dict set geom mim bot $ybot
    dict set geom mim top [dict get $geom XC1 top]
}

# The MIM sheet (met3, VSS, every bottom plate), met4 stubs from the top plates down to
# the VCAP tracks, and met2 risers from the row 1 rail up into the sheet
proc tr_regs::mim_wires {} {
    variable geom
    variable tracks
    set m [rule mim_sheet_x]
    set sheet_bot [expr {[dict get $geom mim bot] - [rule mim_sheet_down]}]
    set sheet_left [expr {[dict get $geom mim left] - $m}]
    set sheet_right [expr {[dict get $geom mim right] + $m}]
    rect m3 VSS $sheet_left $sheet_bot $sheet_right [dict get $geom mim top] "MIM sheet"

    foreach inst {XC1 XC2 XC3 XC4 XC5} {
        set net [dict get $geom $inst net]
        lassign [dict get $geom $inst cap] c1 c2 c3 c4
        set cx [expr {($c1 + $c3) / 2.0}]
        set ty [dict get $tracks $net y]
        vwire m4 $net $cx $ty [expr {$c2 + 0.195 + [rule mim_stub_in]}] [rule mim_stub_w] "$inst stub"
        via3_at $net $cx $ty "$inst via3"
        track_reach $net $cx
    }

    # VSS: a riser in each gap of row 1 under the sheet
    set rail_y [expr {[dict get $geom row1 strip] + 0.115 - [rule rail_h] / 2.0}]
    set via_y [expr {$sheet_bot + 0.4}]
    set cells [dict get $geom row1 cells]
    set gaps {}
    foreach a [lrange $cells 0 end-1] b [lrange $cells 1 end] {
        lappend gaps [expr {([dict get $geom $a cell_right] + [dict get $geom $b cell_left]) / 2.0}]
    }
    # Where the sheet reaches past row 1, one more beyond the row on a longer rail
    set beyond [expr {max([dict get $geom row1 right] + [rule cell_gap], $sheet_left + 0.5)}]
    if {$beyond <= $sheet_right - 0.5} {
        lappend gaps $beyond
        dict set geom row1 rail_right [expr {$beyond + 0.3}]
    }
    foreach gx $gaps {
        if {$gx < $sheet_left + 0.5 || $gx > $sheet_right - 0.5} continue
        via1_free VSS $gx $rail_y "VSS riser via1"
        vwire m2 VSS $gx $rail_y $via_y [rule m2w] "VSS riser"
        via2_at VSS $gx $via_y "VSS riser via2"
        dict lappend geom vss_risers $gx
    }
    if {![dict exists $geom vss_risers]} {
        return -code error "no gap of row 1 lies under the MIM sheet for a VSS riser"
    }
}

# Ports: a label at the left edge of each track (VSS on the row 1 rail), as Magic ports
# in the order of the list; the internal SINK_M and SINK_S are labelled too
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
            set y [dict get $tracks $net y]
            set h [expr {[rule m3w] / 2.0}]
            setbox 0 [expr {$y - $h}] $len [expr {$y + $h}]
            label $net c m3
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

# Shorts and spacing between the nets' metal that this script knows of
proc tr_regs::check_shapes {} {
    variable shapes
    set space [rule space]
    set bad {}
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na ax1 ay1 ax2 ay2 wa
        set s [dict get $space $la]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb nb bx1 by1 bx2 by2 wb
            if {$la ne $lb || $na eq $nb} continue
            set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$gx < $s - 1e-6 && $gy < $s - 1e-6} {
                lappend bad "$la: $wa ($na) and $wb ($nb) are closer than $s"
            }
        }
    }
    if {[llength $bad] > 0} {
        return -code error "[llength $bad] metal conflicts:\n  [join [lrange $bad 0 19] "\n  "]"
    }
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

    # Row 1 and channel 1 across the whole width
    m3_row $regs
    set top1 0
    foreach inst [dict get $geom row1 cells] {
        set top1 [expr {max($top1, [dict get $geom $inst ring_top] + [rule gate_via_up] + 0.18)}]
    }
    # The registers' tracks lie between VSS shields (and the MIM sheet above), away from
    # the sinks that jump when a discharge starts and from each other
    set ctop [channel {CTRL CTRL_S TRIM_S SINK_S SINK_M SHIELD1 VCAP_S SHIELD2 VCAP_M} \
        [expr {$top1 + [rule chan_clear]}]]

    # Row 2 and channel 2 at the left, above channel 1
    set ystrip2 [expr {$ctop + [rule rail_clear] + [rule rail_h] - 0.115}]
    row2 $regs $ystrip2
    set top2 0
    foreach inst {XM2M XM2BM XM2S XM2BS XPM XPS} {
        set top2 [expr {max($top2, [dict get $geom $inst ring_top] + [rule gate_via_up] + 0.18)}]
    }
    channel {DIS_M DIS_MB DIS_S DIS_SB PRE_MB PRE_SB DUMP_S VDD} [expr {$top2 + [rule chan_clear]}]
    row2_wires

    # Rails: VSS under row 1 and under the steering pairs, VDD under the PMOS; a VSS
    # spine (met2) joins the two VSS rails; the VDD rail rises at its right end
    rail VSS $ystrip2 [rule rail_x0] [dict get $geom row2 nright]
    set sx [rule spine_x]
    set y1 [expr {[dict get $geom row1 strip] - 0.2}]
    set y2 [expr {$ystrip2 - 0.2}]
    via1_free VSS $sx $y1 "VSS spine via1"
    vwire m2 VSS $sx $y1 $y2 [rule spine_w] "VSS spine"
    via1_free VSS $sx $y2 "VSS spine via1"
    set vx [expr {[dict get $geom row2 pright] + 0.6}]
    rail VDD $ystrip2 [dict get $geom row2 pleft] [expr {$vx + 0.3}]
    via1_free VDD $vx $y2 "VDD rail via1"
    to_track VDD $vx $y2

    # MIM row right of channel 2, above channel 1, with no other met3 near a cap
    set left_end $vx
    foreach net {DIS_M DIS_MB DIS_S DIS_SB PRE_MB PRE_SB DUMP_S VDD} {
        set left_end [expr {max($left_end, [dict get $tracks $net xmax] + 0.4)}]
    }
    dict set geom left_end $left_end
    set vcap_top [expr {[dict get $tracks VCAP_M y] + [rule m3w] / 2.0}]
    mim_row $regs [expr {$left_end + [rule mim_clear]}] [expr {$vcap_top + [rule mim_above]}]

    m3_wires
    mim_wires
    set right1 [dict get $geom row1 right]
    if {[dict exists $geom row1 rail_right]} {
        set right1 [expr {max($right1, [dict get $geom row1 rail_right])}]
    }
    rail VSS [dict get $geom row1 strip] 0 $right1

    # The shields run as far as the registers' tracks, tied at the spine and each riser
    set reach [expr {max([dict get $tracks VCAP_M xmax], [dict get $tracks VCAP_S xmax])}]
    foreach name {SHIELD1 SHIELD2} {
        set ty [dict get $tracks $name y]
        track_reach $name $reach
        via2_at VSS $sx $ty "$name spine via2"
        foreach gx [dict get $geom vss_risers] {
            via2_at VSS $gx $ty "$name riser via2"
        }
    }
    draw_tracks
    pins
    check_shapes
    select top cell
    return [box values]
}

proc tr_regs::main {} {
    variable root
    variable gds_out
    set design_path [file join $root design tile.tcl]
    if {[info exists ::env(KUSLOPE_DESIGN)] && $::env(KUSLOPE_DESIGN) ne ""} {
        set design_path [file normalize $::env(KUSLOPE_DESIGN)]
    }
    set build [file join $root build]
    if {[info exists ::env(KUSLOPE_BUILD)] && $::env(KUSLOPE_BUILD) ne ""} {
        set build [file normalize $::env(KUSLOPE_BUILD)]
    }
    set gds_out [file join $build gds tr_regs.gds]
    source [file join $root tool design.tcl]
    # The design first: nothing is written unless it loads
    set design [kuslope::design::load $design_path]

    set bbox [draw $design]
    lassign $bbox x1 y1 x2 y2
    puts "tr_regs: spans ($x1, $y1) to ($x2, $y2) um,\
        [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"

    set magdir [file join $build mag]
    set gdsdir [file join $build gds]
    file mkdir $magdir $gdsdir
    set here [pwd]
    cd $magdir
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    if {[catch {writeall force {*}$cells} message]} {
        cd $here
        return -code error "cannot save the cells in $magdir: $message"
    }
    cd $here
    load tr_regs -silent
    gds write $gds_out
    if {![file exists $gds_out] || [file size $gds_out] == 0} {
        return -code error "Magic wrote no $gds_out"
    }
}

if {[catch {tr_regs::main} message]} {
    puts stderr "layout: $message"
    if {[info exists tr_regs::gds_out] && [file exists $tr_regs::gds_out]} {
        catch {file delete $tr_regs::gds_out}
    }
    exit 1
}
quit -noprompt
