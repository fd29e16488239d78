# Helpers of the Magic layout generators. A generator sources this file inside its own
# namespace, so that each cell keeps its own shapes, geometry and tracks.

variable shapes {}      ;# drawn and known metal: {layer net x1 y1 x2 y2 what}
variable geom [dict create]
variable cellbox [dict create]
variable tracks [dict create]
variable probes 0

# Rules and spacings that every generator keeps, in um. The kit's own rules stay in
# $sky130::ruleset; these are the generous ones the routing keeps.
variable rules [dict create \
    grid        0.005 \
    rail_h      0.6   \
    ring_tap    0.085 \
    gate_via_up 0.35  \
    gate_jog    0.7   \
    m1w         0.26  \
    m2w         0.26  \
    m3w         0.4   \
    via1        0.26  \
    via2        0.28  \
    via3        0.32  \
    via_sur     0.05  \
    m1_area     0.095 \
    space       {m1 0.14 m2 0.14 m3 0.3 m4 0.3} \
]

# GEOMETRY HELPERS

proc rule {key} {
    variable rules
    return [dict get $rules $key]
}

# A value on Magic's internal grid, as text
proc q {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
}

# Record a metal shape for the spacing and short check at the end
proc note {layer net x1 y1 x2 y2 what} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $what]
}

proc rect {layer net x1 y1 x2 y2 what} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    if {$layer in {m1 m2 m3 m4}} {
        note $layer $net $x1 $y1 $x2 $y2 $what
    }
}

proc hwire {layer net y x1 x2 width what} {
    set h [expr {$width / 2.0}]
    rect $layer $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] $what
}

proc vwire {layer net x y1 y2 width what} {
    set h [expr {$width / 2.0}]
    rect $layer $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 $what
}

# A via at (x, y): the contact square and each metal grown by {dx dy}. Magic's contact
# area already holds the kit's least enclosure; the growth gives the rest.
proc via {kind net x y lower lgrow upper ugrow what} {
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
proc via1_on {net x y along what} {
    set s [rule via_sur]
    set grow [expr {$along eq "y" ? [list 0 $s] : [list $s 0]}]
    via via1 $net $x $y m1 $grow m2 [list 0 $s] $what
}

proc via1_free {net x y what} {
    set s [rule via_sur]
    via via1 $net $x $y m1 [list $s $s] m2 [list $s $s] $what
}

# via2 on a vertical met2 wire: its met2 grows only along the wire
proc via2_at {net x y what} {
    set s [rule via_sur]
    via via2 $net $x $y m2 [list 0 $s] m3 [list $s $s] $what
}

proc via3_at {net x y what} {
    set s [rule via_sur]
    via via3 $net $x $y m3 [list $s $s] m4 [list $s $s] $what
}

# The bounding boxes of some layers in a generated cell, in the cell's own um
proc measure {cell layers} {
    variable cellbox
    variable top
    if {![dict exists $cellbox $cell]} {
        load $cell -silent
        select top cell
        set found [dict create cell [box values]]
        foreach layer {pc ndc pdc psc nsc mvndc mvpsc mimcap m3} {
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
        load $top -silent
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

# DEVICES

# Diffusion and tap contact layers of a MOSFET; the 3.3 V devices have their own
proc contact_layers {device} {
    set pfet [string match *pfet* $device]
    set prefix [expr {[string match *_03v3* $device] ? "mv" : ""}]
    list $prefix[expr {$pfet ? "pdc" : "ndc"}] $prefix[expr {$pfet ? "nsc" : "psc"}]
}

# Draw one device with the kit's generator and put its origin at (x, y). The kit's
# check runs first: a size that it would change is an error here, not a silent clamp.
proc gencell {inst device params x y flip} {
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
proc mos {inst device w l x y flip nets} {
    variable geom
    set params [list w $w l $l nf 1 m 1 guard 1 viagb 100]
    set cell [gencell $inst $device $params $x $y $flip]
    lassign [contact_layers $device] diffc tapc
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
proc mos_origin {device w l xleft ystrip} {
    set params [list w $w l $l nf 1 m 1 guard 1 viagb 100]
    # Same parameters as mos, so the same cell: draw once at the origin, measure, delete
    variable probes
    set probe probe_[incr probes]
    set cell [gencell $probe $device $params 0 0 0]
    select cell $probe
    delete
    lassign [contact_layers $device] diffc tapc
    lassign [measure $cell [list cell $tapc $diffc]] cb tcb dcb
    set ring_y [expr {[lindex $tcb 3] - [rule ring_tap]}]
    return [list [expr {$xleft - [lindex $cb 0]}] [expr {$ystrip + $ring_y}] \
        [expr {[lindex $cb 2] - [lindex $cb 0]}] [expr {[lindex $dcb 2] - [rule ring_tap]}]]
}

# Terminal routes of one MOSFET
# Drain or source pad: via1 on the pad, met2 to y_to (up or down)
proc pad_route {inst term yto} {
    variable geom
    lassign [dict get $geom $inst $term] px py
    set net [lindex [dict get $geom $inst nets] [expr {$term eq "d" ? 0 : 2}]]
    via1_on $net $px $py y "$inst $term via"
    vwire m2 $net $px $py $yto [rule m2w] "$inst $term met2"
    return $px
}

# Source or drain to the device's own ring strip (the body net)
proc pad_to_ring {inst term} {
    variable geom
    set rb [dict get $geom $inst ring_bot]
    set px [pad_route $inst $term $rb]
    set net [lindex [dict get $geom $inst nets] 3]
    via1_on $net $px $rb x "$inst $term ring via"
    return $px
}

# Gate: met1 up from the top contact over the ring, a jog of dx, via1; returns the via
proc gate_up {inst dx} {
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
proc gate_jog {inst} {
    variable geom
    set jog [rule gate_jog]
    if {[dict get $geom $inst sd_x] > $jog + 0.3} {
        return 0
    }
    return [expr {[dict get $geom $inst flip] ? -$jog : $jog}]
}

# Dummy gate: met1 from the bottom contact down to the ring strip
proc gate_to_ring {inst} {
    variable geom
    lassign [dict get $geom $inst gate_bot] gx gy
    vwire m1 [lindex [dict get $geom $inst nets] 1] $gx $gy [dict get $geom $inst ring_bot] \
        [rule m1w] "$inst gate tie"
}

# Gate of a long device: via1 on the bottom contact, for a riser down; returns the via
proc gate_down {inst} {
    variable geom
    lassign [dict get $geom $inst gate_bot] gx gy
    via1_on [lindex [dict get $geom $inst nets] 1] $gx $gy x "$inst gate via"
    return [list $gx $gy]
}

# A row of MOSFETs from xleft on one ring strip height; returns the right end.
# row: {inst device key flip nets ...}, gap: the space before each cell
proc place_row {regs row xleft ystrip} {
    set x $xleft
    foreach {inst device key flip nets gap} $row {
        set x [expr {$x + $gap}]
        set w [dict get $regs $key w]
        set l [dict get $regs $key l]
        lassign [mos_origin $device $w $l $x $ystrip] ox oy width
        mos $inst $device $w $l $ox $oy $flip $nets
        set x [expr {$x + $width}]
    }
    return $x
}

# The total width of such a row
proc row_width {regs row} {
    set total 0.0
    foreach {inst device key flip nets gap} $row {
        lassign [mos_origin $device [dict get $regs $key w] [dict get $regs $key l] 0 0] - - width
        set total [expr {$total + $gap + $width}]
    }
    return $total
}

# The highest gate via of some placed MOSFETs, with its met1
proc via_top {insts} {
    variable geom
    set top -1e9
    foreach inst $insts {
        set top [expr {max($top, [dict get $geom $inst ring_top] + [rule gate_via_up] + 0.18)}]
    }
    return $top
}

# TRACKS
# A track is a straight wire of one net at height y on met2, met3 or met4. A port's
# track starts at the left edge; a local one spans only what it joins.

proc track {name net layer y {width ""} {port 1}} {
    variable tracks
    if {$width eq ""} {
        set width [expr {$layer eq "m2" ? [rule m2w] : [rule m3w]}]
    }
    dict set tracks $name [dict create net $net layer $layer y $y width $width port $port]
}

proc track_y {name} {
    variable tracks
    return [dict get $tracks $name y]
}

proc track_reach {name x} {
    variable tracks
    foreach {key pick} {xmin min xmax max} {
        if {![dict exists $tracks $name $key]} {
            dict set tracks $name $key $x
        } else {
            dict set tracks $name $key [expr "${pick}([dict get $tracks $name $key], $x)"]
        }
    }
}

# A met2 riser from (x, y0) to a track, with its via2 where the track is met3
proc to_track {name x y0} {
    variable tracks
    set net [dict get $tracks $name net]
    set y [dict get $tracks $name y]
    vwire m2 $net $x $y0 $y [rule m2w] "$name riser"
    if {[dict get $tracks $name layer] eq "m3"} {
        via2_at $net $x $y "$name via"
    }
    track_reach $name $x
}

proc draw_tracks {} {
    variable tracks
    set end 0.25
    dict for {name info} $tracks {
        if {![dict exists $info xmax]} {
            return -code error "track $name joins nothing"
        }
        set x1 [expr {[dict get $info port] ? 0 : [dict get $info xmin] - $end}]
        hwire [dict get $info layer] [dict get $info net] [dict get $info y] $x1 \
            [expr {[dict get $info xmax] + $end}] [dict get $info width] "track $name"
    }
}

# A met1 rail under a row, joining the ring strips from x1 to x2
proc rail {net ystrip x1 x2} {
    set top [expr {$ystrip + 0.115}]
    rect m1 $net $x1 [expr {$top - [rule rail_h]}] $x2 $top "$net rail"
}

# CHECKS AND OUTPUT

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Shorts and spacing between the nets' metal that this script knows of
proc check_shapes {} {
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

# The design file and the build folder, which KUSLOPE_DESIGN and KUSLOPE_BUILD may name
proc paths {} {
    variable root
    variable top
    variable gds_out
    set design_path [file join $root design tile.tcl]
    if {[info exists ::env(KUSLOPE_DESIGN)] && $::env(KUSLOPE_DESIGN) ne ""} {
        set design_path [file normalize $::env(KUSLOPE_DESIGN)]
    }
    set build [file join $root build]
    if {[info exists ::env(KUSLOPE_BUILD)] && $::env(KUSLOPE_BUILD) ne ""} {
        set build [file normalize $::env(KUSLOPE_BUILD)]
    }
    set gds_out [file join $build gds $top.gds]
    return [list $design_path $build]
}

# Magic's cells and the top cell's GDS; the cells named in skip are drafts and stay unwritten
proc write_out {build skip} {
    variable top
    variable gds_out
    set magdir [file join $build mag]
    set gdsdir [file join $build gds]
    file mkdir $magdir $gdsdir
    set here [pwd]
    cd $magdir
    set cells {}
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)" && $cell ni $skip} {
            lappend cells $cell
        }
    }
    if {[catch {writeall force {*}$cells} message]} {
        cd $here
        return -code error "cannot save the cells in $magdir: $message"
    }
    cd $here
    load $top -silent
    gds write $gds_out
    if {![file exists $gds_out] || [file size $gds_out] == 0} {
        return -code error "Magic wrote no $gds_out"
    }
}

# Any failure removes the old GDS, so that no stale layout is signed off
proc run {} {
    variable gds_out
    if {[catch main message]} {
        puts stderr "layout: $message"
        if {[info exists gds_out] && [file exists $gds_out]} {
            catch {file delete $gds_out}
        }
        exit 1
    }
    quit -noprompt
}
