# Magic generator of tr_comp, the master and slave comparators with their zeroing levels:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tr_comp.tcl </dev/null

namespace eval tr_comp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top tr_comp
    source [file join $root layout common.tcl]

    # Spacings of this cell's floorplan, in um
    variable rules [dict merge $rules [dict create \
        cell_gap     0.6  \
        track_w      0.4  \
        track_pitch  0.7  \
        track_gap    0.6  \
        chan_clear   0.5  \
        row_clear    0.5  \
        spine_gap    1.0  \
        spine_pitch  0.6  \
        link_pitch   0.8  \
        link_w       0.3  \
        ring_w       0.8  \
        ring_gap     1.2  \
        band_gap     2.0  \
        bus_pitch    0.8  \
        bus_clear    1.0  \
        res_gap      1.0  \
        mim_gap      0.64 \
        mim_clear    1.6  \
        mim_stub_w   0.5  \
        pin_len      0.8  \
    ]]

    variable ports {VDD VSS NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S OUT_M OUT_S}

    # Rows of each comparator, bottom to top, by device name without the side; a row holds
    # nfets on a VSS rail or pfets on a VDD rail. The bias diode joins the master's tails.
    # o1's pfets (XM6, XP1B) stand side by side; of row 2 only XFH stands among o1's nfets.
    variable rows {
        {XZF XZC XTM XT1 XT2 XT3 XT4 XT5 XT6 XT7 XT8}
        {XM1 XM2 XM7 XM8_1 XM8_2 XF XFH XN1A XN1B XI2N XI3N XO3 XO4 XO6}
        {XTI1 XTI2 XM3 XM4 XM5 XM6_1 XM6_2 XP1B XP1A XI2P XI3P XO1 XO2 XO5}
        {XFP2 XFP1}
    }

    # Nets whose tracks keep moving nets off the levels beside them, and the nets that do
    # not move while the comparator decides
    variable quiet {o1}
    variable static {VSS VDD NB COARSE level}

    # Nets that leave a comparator for the bus above it
    variable exits {NB COARSE level g2}

    # Bus above the comparators, top to bottom; VSS joins the MIM sheet
    variable bus {VSS VDD NB COARSE level_m g2_m level_s g2_s}

    # Segments of each divider half, drawn side by side and joined in series
    variable segments {XR1 16 XR2 16 XR3 8 XR4 8}

    variable devices [dict create]   ;# name -> {kind nets sizes}
    variable labels {}               ;# inner nets labelled for the benches: {net layer x y}
    variable risers {}               ;# met2 risers to the bus: {x y1 y2}
}

# DEVICES

proc tr_comp::kit {kind} {
    return sky130_fd_pr__$kind
}

proc tr_comp::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        return -code error "the design has no device $name"
    }
    return [dict get $devices $name]
}

# Width, origin offset, pad offset and ring height of one MOSFET's cell
proc tr_comp::footprint {name} {
    variable footprints
    lassign [device $name] kind nets sizes
    set key [list $kind [dict get $sizes w] [dict get $sizes l]]
    if {![info exists footprints($key)]} {
        lassign [mos_origin [kit $kind] [dict get $sizes w] [dict get $sizes l] 0 0] ox oy width sdx
        set footprints($key) [dict create ox $ox oy $oy width $width sdx $sdx \
            ring_top [expr {2.0 * $oy + [rule ring_tap]}]]
    }
    return $footprints($key)
}

# The gate's riser: over the gate where the pads leave room, else half a um past the source pad
proc tr_comp::gate_offset {sdx} {
    set s [rule via_sur]
    if {$sdx - [rule m2w] / 2.0 - [rule via1] / 2.0 - $s >= 0.14} {
        return 0.0
    }
    return [expr {$sdx + 0.5}]
}

# COMPARATOR BLOCK
# Rows, each with its channel of met3 tracks above it. Every terminal rises on met2
# to its net's track in that channel; a pad on the body net drops to the device's ring.
# Nets in more than one channel, and those that leave the block, meet on met2 spines
# beyond the rows' right end. A closed tap ring on VSS surrounds it all.

proc tr_comp::block_plan {side x0} {
    variable rows
    variable exits
    set S [string toupper $side]
    set inner [expr {$x0 + [rule ring_w] + [rule ring_gap]}]
    set plan [dict create side $side x0 $x0 rows {} terminals {}]
    set right $inner
    set index 0
    foreach row $rows {
        incr index
        set names {}
        foreach base $row {
            lappend names ${base}_$S
        }
        if {$side eq "m" && $index == 1} {
            lappend names XB
        }
        set x $inner
        set placed {}
        foreach name $names {
            set fp [footprint $name]
            lassign [device $name] kind nets
            lassign $nets nd ng ns nb
            set ox [expr {$x + [dict get $fp ox]}]
            set sdx [dict get $fp sdx]
            lappend placed [dict create name $name kind $kind ox $ox fp $fp]
            foreach {term net tx} [list d $nd [expr {$ox - $sdx}] s $ns [expr {$ox + $sdx}] \
                    g $ng [expr {$ox + [gate_offset $sdx]}]] {
                if {$term ne "g" && $net eq $nb} continue
                dict lappend plan terminals [list $index $net $tx $name $term]
            }
            set x [expr {$x + [dict get $fp width] + [rule cell_gap]}]
        }
        dict lappend plan rows $placed
        set right [expr {max($right, $x - [rule cell_gap])}]
    }
    dict set plan row_right $right

    # Nets per channel, and the spines
    set channels [dict create]
    foreach terminal [dict get $plan terminals] {
        lassign $terminal channel net
        dict set channels $net $channel 1
    }
    # Nets that leave go up on met2 spines beyond the rows' right end; the other nets of
    # more than one channel join on a met4 link over the rows, near their terminals' middle
    set spines {}
    set links {}
    dict for {net seen} $channels {
        set base [string map [list _$side {}] $net]
        if {$base in $exits} {
            lappend spines $net
        } elseif {[dict size $seen] > 1} {
            set xs {}
            foreach terminal [dict get $plan terminals] {
                if {[lindex $terminal 1] eq $net} {
                    lappend xs [lindex $terminal 2]
                }
            }
            set xs [lsort -real $xs]
            lappend links [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
        }
    }
    set last -1e9
    foreach link [lsort -real -index 1 $links] {
        lassign $link net x
        set x [expr {max($x, $last + [rule link_pitch])}]
        dict set plan link $net $x
        set last $x
    }
    dict set plan links [lsort [dict keys [expr {[dict exists $plan link] ? [dict get $plan link] : {}}]]]
    set right [expr {max($right, $last)}]
    set spines [lsort $spines]
    lappend spines VDD
    set x [expr {$right + [rule spine_gap]}]
    foreach net $spines {
        dict set plan spine $net $x
        set x [expr {$x + [rule spine_pitch]}]
    }
    dict set plan spines $spines
    dict set plan channels $channels
    dict set plan right [expr {$x - [rule spine_pitch] + [rule ring_gap] + [rule ring_w]}]
    return $plan
}

# Tracks of one channel by the left-edge rule: each net one track from its leftmost to its
# rightmost point, on the lowest level where it clears the tracks already there. Quiet nets
# take their levels first, and no moving net lies on a level next to a quiet net's track
# over its span: only static nets, or nothing.
proc tr_comp::channel_levels {spans} {
    set quiet {}
    set others {}
    foreach span [lsort -real -index 1 $spans] {
        if {[net_kind [lindex $span 0]] eq "quiet"} {
            lappend quiet $span
        } else {
            lappend others $span
        }
    }
    set levels {}
    set result {}
    foreach span [concat $quiet $others] {
        lassign $span net x1 x2
        set kind [net_kind $net]
        set level 0
        while {![level_fits $levels $level $kind $x1 $x2]} {
            incr level
        }
        while {$level >= [llength $levels]} {
            lappend levels {}
        }
        lset levels $level [concat [lindex $levels $level] [list [list $kind $x1 $x2]]]
        dict set result $net $level
    }
    return [list [llength $levels] $result]
}

# Quiet, static or moving, by the net's name without the side
proc tr_comp::net_kind {net} {
    variable quiet
    variable static
    set base [regsub {_[ms]$} $net {}]
    if {$base in $quiet} {
        return quiet
    }
    if {$base in $static} {
        return static
    }
    return moving
}

# Whether a track of the kind from x1 to x2 may lie on the level: it clears the level's
# tracks by the track gap, and no quiet track and moving track overlap on next levels
proc tr_comp::level_fits {levels level kind x1 x2} {
    set gap [rule track_gap]
    foreach index [list $level [expr {$level - 1}] [expr {$level + 1}]] {
        if {$index < 0 || $index >= [llength $levels]} continue
        set near [expr {$index == $level ? $gap : 0.0}]
        foreach track [lindex $levels $index] {
            lassign $track other t1 t2
            if {$t1 >= $x2 + $near || $t2 <= $x1 - $near} continue
            if {$index == $level} {
                return 0
            }
            if {($kind eq "quiet" && $other ne "static") || ($other eq "quiet" && $kind ne "static")} {
                return 0
            }
        }
    }
    return 1
}

proc tr_comp::block_draw {plan y0 port_x} {
    variable geom
    variable tracks
    variable exits
    variable labels
    set side [dict get $plan side]
    set S [string toupper $side]
    set x0 [dict get $plan x0]
    set ports [list VCAP_$S ZC_$S ZF_$S OUT_$S]
    if {$side eq "m"} {
        lappend ports NB
    }

    # Spans of each channel's tracks
    set spans [dict create]
    foreach terminal [dict get $plan terminals] {
        lassign $terminal channel net x
        dict lappend spans $channel,$net $x
    }
    foreach net [dict get $plan spines] {
        if {$net eq "VDD"} continue
        foreach channel [dict keys [dict get $plan channels $net]] {
            dict lappend spans $channel,$net [dict get $plan spine $net]
        }
    }
    foreach net [dict get $plan links] {
        foreach channel [dict keys [dict get $plan channels $net]] {
            dict lappend spans $channel,$net [dict get $plan link $net]
        }
    }
    # A port's track reaches the cell's edge in the highest channel that has it
    foreach net $ports {
        set channel [lindex [lsort -integer [dict keys [dict get $plan channels $net]]] end]
        dict lappend spans $channel,$net $port_x
        dict set plan port_channel $net $channel
    }
    set per_channel [dict create]
    dict for {key xs} $spans {
        lassign [split $key ,] channel net
        set xs [lsort -real $xs]
        # A track is at least 0.8 um long, for met3's least area
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 0.8)}]
        dict lappend per_channel $channel [list $net $x1 $x2]
    }

    # Rows and channels, bottom up
    set y [expr {$y0 + [rule ring_w] + [rule ring_gap]}]
    set index 0
    set rails {}
    foreach placed [dict get $plan rows] {
        incr index
        set pfet [string match pfet* [dict get [lindex $placed 0] kind]]
        set body [expr {$pfet ? "VDD" : "VSS"}]
        set ystrip [expr {$y + [rule rail_h] - 0.115}]
        set top -1e9
        set left 1e9
        set right -1e9
        foreach device $placed {
            set name [dict get $device name]
            set fp [dict get $device fp]
            lassign [device $name] kind nets sizes
            set oy [expr {$ystrip + [dict get $fp oy]}]
            set g [mos $name [kit $kind] [dict get $sizes w] [dict get $sizes l] [dict get $device ox] $oy 0 $nets]
            set top [expr {max($top, [dict get $g ring_top] + [rule gate_via_up] + 0.18)}]
            set left [expr {min($left, [dict get $g cell_left])}]
            set right [expr {max($right, [dict get $g cell_right])}]
        }
        # One well over the whole pfet row: the devices' own wells lie closer than the well spacing
        if {$pfet} {
            set bot 1e9
            set high -1e9
            foreach device $placed {
                set g [dict get $geom [dict get $device name]]
                set bot [expr {min($bot, [dict get $g cell_bot])}]
                set high [expr {max($high, [dict get $g cell_top])}]
            }
            setbox $left $bot $right $high
            paint nwell
        }
        lappend rails [list $body $ystrip $left $right]

        # Channel above the row
        lassign [channel_levels [dict get $per_channel $index]] count levels
        set base [expr {$top + [rule chan_clear] + [rule track_w] / 2.0}]
        dict for {net level} $levels {
            track $side$index,$net $net m3 [expr {$base + $level * [rule track_pitch]}] [rule track_w] 0
        }
        set y [expr {$base + ($count - 1) * [rule track_pitch] + [rule track_w] / 2.0 + 0.19 + [rule row_clear]}]

        # Risers
        foreach device $placed {
            set name [dict get $device name]
            set g [dict get $geom $name]
            lassign [dict get $g nets] nd ng ns nb
            foreach term {d s} net [list $nd $ns] {
                if {$net eq $nb} {
                    pad_to_ring $name $term
                } else {
                    lassign [dict get $g $term] px py
                    via1_on $net $px $py y "$name $term via"
                    to_track $side$index,$net $px $py
                }
            }
            lassign [gate_up $name [gate_offset [dict get $g sd_x]]] gx gy
            to_track $side$index,$ng $gx $gy
        }
    }
    set inner_top $y
    set ytop [expr {$inner_top - [rule row_clear] + [rule ring_gap] + [rule ring_w]}]
    dict set plan top $ytop

    # Rails: VSS rails end in the ring's left side, the VDD rail at its spine
    set xr [dict get $plan right]
    set ring_in [expr {$x0 + [rule ring_w]}]
    foreach rail $rails {
        lassign $rail net ystrip left right
        if {$net eq "VSS"} {
            rail VSS $ystrip [expr {$x0 + 0.1}] $right
        } else {
            set xs [dict get $plan spine VDD]
            rail VDD $ystrip [expr {$left - 0.2}] [expr {$xs + 0.3}]
            set ry [expr {$ystrip + 0.115 - [rule rail_h] / 2.0}]
            via1_free VDD $xs $ry "VDD rail via1"
            # The VDD riser starts at the lowest pfet row and passes the others' vias
            if {![dict exists $plan vdd_from]} {
                dict set plan vdd_from $ry
            }
        }
    }

    # Spines across the channels; a net that leaves goes on from its highest point to the bus
    foreach net [dict get $plan spines] {
        set xs [dict get $plan spine $net]
        set base [string map [list _$side {}] $net]
        if {$net eq "VDD"} {
            dict set plan exit VDD [list $xs [dict get $plan vdd_from]]
            continue
        }
        set ys {}
        foreach channel [dict keys [dict get $plan channels $net]] {
            lappend ys [track_y $side$channel,$net]
            via2_at $net $xs [track_y $side$channel,$net] "$net spine via"
            track_reach $side$channel,$net $xs
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$high > $low} {
            vwire m2 $net $xs $low $high [rule m2w] "$net spine"
        }
        if {$base in $exits} {
            dict set plan exit $net [list $xs $high]
        }
    }

    foreach net [dict get $plan links] {
        set xl [dict get $plan link $net]
        set ys {}
        foreach channel [dict keys [dict get $plan channels $net]] {
            set yt [track_y $side$channel,$net]
            lappend ys $yt
            via via3 $net $xl $yt m3 [list [rule via_sur] 0] m4 [list [rule via_sur] [rule via_sur]] "$net link via3"
            track_reach $side$channel,$net $xl
        }
        vwire m4 $net $xl [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [rule link_w] "$net link"
    }

    dict for {name info} $tracks {
        if {[string match $side\[0-9\],* $name] && [dict get $info xmax] - [dict get $info xmin] < 0.3} {
            track_reach $name [expr {[dict get $info xmin] + 0.3}]
        }
    }

    # Ports reach the cell's edge; inner nets that the benches probe are labelled
    foreach net $ports {
        set name $side[dict get $plan port_channel $net],$net
        track_reach $name $port_x
        dict set plan port $net [list m3 $port_x [track_y $name]]
    }
    foreach base {g2 o1 level g1 d2} {
        set net ${base}_$side
        set channel [lindex [lsort -integer [dict keys [dict get $plan channels $net]]] 0]
        set name $side$channel,$net
        lappend labels [list $net m3 [dict get $tracks $name xmin] [track_y $name]]
    }

    # Guard ring
    guard_ring $x0 $y0 $xr $ytop
    dict set plan ring [list $x0 $y0 $xr $ytop]
    return $plan
}

# A closed ring of substrate tap on VSS, contacted to li and met1 along its whole length:
# the licon row on the inner half of each side, the mcon row on the outer half
proc tr_comp::guard_ring {x1 y1 x2 y2} {
    set w [rule ring_w]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}] 1 0] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2 -1 0] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2 0 1] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2 0 -1]]
    foreach side $sides {
        lassign $side a b c d
        setbox $a $b $c $d
        paint psd
        paint li
        rect m1 VSS $a $b $c $d "guard ring"
    }
    foreach side $sides {
        lassign $side a b c d up right
        foreach layer {psc mcon} from {0.1 0.45} {
            set to [expr {$from + 0.17}]
            if {$up != 0} {
                set base [expr {$up > 0 ? $d : $b}]
                set lo [expr {$base - $up * $to}]
                set hi [expr {$base - $up * $from}]
                setbox [expr {$a + $w + 0.2}] $lo [expr {$c - $w - 0.2}] $hi
            } else {
                set base [expr {$right > 0 ? $c : $a}]
                set lo [expr {$base - $right * $to}]
                set hi [expr {$base - $right * $from}]
                setbox $lo [expr {$b + $w + 0.2}] $hi [expr {$d - $w - 0.2}]
            }
            paint $layer
        }
    }
}

# RESISTORS
# The kit's generator draws nx separate segments; we join them in series, alternately
# at the top and at the bottom, so that both ends of an even count lie on the bottom.

proc tr_comp::segment_length {name} {
    variable segments
    lassign [device $name] kind nets sizes
    set count [dict get $segments [regsub {_[MS]$} $name {}]]
    set total [dict get $sizes l]
    set l [expr {round($total / $count / [rule grid]) * [rule grid]}]
    if {abs($l * $count - $total) > 0.05} {
        return -code error "$name: $total um does not split into $count segments on the grid"
    }
    return [list $count $l]
}

# Outline, pads and ring strip of one divider half, from a draft at the origin
proc tr_comp::resistor_shape {name} {
    variable probes
    lassign [device $name] kind nets sizes
    lassign [segment_length $name] count l
    set w [dict get $sizes w]
    set params [list w $w l $l nx $count m 1 guard 1 viagb 100]
    set probe probe_[incr probes]
    set cell [gencell $probe [kit $kind] $params 0 0 0]
    select cell $probe
    delete
    load $cell -silent
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select area xpc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    box values $px1 $py1 [expr {$px1 + $w}] [expr {$py1 + 3.0}]
    select area m1
    lassign [select bbox] mx1 my1 mx2 my2
    select clear
    box values [expr {$cx1 + 1.0}] $cy1 [expr {$cx2 - 1.0}] [expr {$cy1 + 0.6}]
    select area m1
    lassign [select bbox] sx1 sy1 sx2 sy2
    select clear
    load tr_comp -silent
    set pitch [expr {$count > 1 ? ($px2 - $px1 - $w) / ($count - 1) : 0}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$px1 + $w / 2.0 + $k * $pitch - $cx1}]
    }
    dict create count $count params $params width [expr {$cx2 - $cx1}] height [expr {$cy2 - $cy1}] \
        pads $xs pad_y [expr {($my1 + $my2) / 2.0 - $cy1}] pad_h [expr {$my2 - $my1}] \
        pad_half [expr {($mx2 - $mx1) / 2.0}] strip_y [expr {($sy1 + $sy2) / 2.0 - $cy1}]
}

# Place a divider half with its lower left corner at (x, y); returns its geometry
proc tr_comp::resistor {name x y} {
    variable geom
    lassign [device $name] kind nets sizes
    set shape [resistor_shape $name]
    gencell $name [kit $kind] [dict get $shape params] 0 0 0
    set cell [instance list celldef $name]
    lassign [lindex [measure $cell cell] 0] cx1 cy1
    select cell $name
    move to [q $x] [q $y]
    select clear
    set height [dict get $shape height]
    set ypad [dict get $shape pad_y]
    set ytop [expr {$height - $ypad}]
    set ystrip [dict get $shape strip_y]
    set pads {}
    foreach xr [dict get $shape pads] {
        lappend pads [expr {$x + $xr}]
    }
    set h [expr {[dict get $shape pad_h] / 2.0}]
    set half [dict get $shape pad_half]
    set count [dict get $shape count]
    for {set k 0} {$k < $count - 1} {incr k} {
        set yj [expr {$y + ($k % 2 == 0 ? $ytop : $ypad)}]
        rect m1 "$name.$k" [expr {[lindex $pads $k] - $half}] [expr {$yj - $h}] \
            [expr {[lindex $pads [expr {$k + 1}]] + $half}] [expr {$yj + $h}] "$name join"
    }
    # Each pad's own metal, for the short check
    lassign $nets n1 n2
    set ends [list [list $n1 [lindex $pads 0] [expr {$y + $ypad}]] [list $n2 [lindex $pads end] [expr {$y + $ypad}]]]
    set g [dict create ends $ends box [list $x $y [expr {$x + [dict get $shape width]}] [expr {$y + $height}]] \
        strip [expr {$y + $ystrip}] right [expr {$x + [dict get $shape width]}]]
    dict set geom $name $g
    return $g
}

# A met2 riser from (x, y0) to a bus track, with its via2
proc tr_comp::to_bus {net x y0} {
    variable risers
    to_track bus,$net $x $y0
    set y [track_y bus,$net]
    lappend risers [list $x [expr {min($y, $y0)}] [expr {max($y, $y0)}]]
}

# Whether a riser at x from y1 to y2 keeps clear of those already drawn to the bus
proc tr_comp::riser_clear {x y1 y2} {
    variable risers
    foreach riser $risers {
        lassign $riser rx ry1 ry2
        if {abs($rx - $x) < 0.55 && $y1 < $ry2 + 0.3 && $y2 > $ry1 - 0.3} {
            return 0
        }
    }
    return 1
}

# MIMs
# The bottom plates lie on one met3 sheet, which joins the bus's VSS track; each top
# plate drops on met4 to its net's bus track

proc tr_comp::mim {name x y} {
    variable geom
    lassign [device $name] kind nets sizes
    set params [list w [dict get $sizes w] l [dict get $sizes l] nx 1 ny 1]
    gencell $name [kit $kind] $params 0 0 0
    set cell [instance list celldef $name]
    lassign [measure $cell {cell mimcap}] cb capb
    select cell $name
    move to [q $x] [q $y]
    select clear
    set ox [expr {$x - [lindex $cb 0]}]
    set oy [expr {$y - [lindex $cb 1]}]
    lassign $capb c1 c2 c3 c4
    set cap [list [expr {$ox + $c1}] [expr {$oy + $c2}] [expr {$ox + $c3}] [expr {$oy + $c4}]]
    lassign $cap c1 c2 c3 c4
    set plate [list [expr {$c1 + 0.195}] [expr {$c2 + 0.195}] [expr {$c3 - 0.195}] [expr {$c4 - 0.195}]]
    set right [expr {$x + [lindex $cb 2] - [lindex $cb 0]}]
    note m4 [lindex $nets 0] {*}$plate "$name top plate"
    note m4 VSS [expr {$c3 + 0.9}] $c2 $right $c4 "$name bottom contact"
    set g [dict create cap $cap plate $plate left $x right $right bot $y \
        top [expr {$y + [lindex $cb 3] - [lindex $cb 1]}] net [lindex $nets 0]]
    dict set geom $name $g
    return $g
}

# The height of a MIM's cell and its cap's inset from the cell's bottom
proc tr_comp::mim_shape {name} {
    variable probes
    lassign [device $name] kind nets sizes
    set probe probe_[incr probes]
    set cell [gencell $probe [kit $kind] [list w [dict get $sizes w] l [dict get $sizes l] nx 1 ny 1] 0 0 0]
    select cell $probe
    delete
    lassign [measure $cell {cell mimcap}] cb capb
    list [expr {[lindex $cb 2] - [lindex $cb 0]}] [expr {[lindex $cb 3] - [lindex $cb 1]}] \
        [expr {[lindex $capb 1] - [lindex $cb 1]}]
}

# PORTS AND MARKERS

proc tr_comp::pins {places} {
    variable ports
    variable labels
    set index 0
    set len [rule pin_len]
    set h [expr {[rule track_w] / 2.0}]
    foreach net $ports {
        lassign [dict get $places $net] layer x y side
        set x2 [expr {$side eq "left" ? $x + $len : $x - $len}]
        setbox $x [expr {$y - $h}] $x2 [expr {$y + $h}]
        label $net c $layer
        port make [incr index]
        port class inout
        switch -- $net {
            VDD     { port use power }
            VSS     { port use ground }
            default { port use signal }
        }
    }
    foreach entry $labels {
        lassign $entry net layer x y
        setbox $x [expr {$y - $h}] [expr {$x + 0.3}] [expr {$y + $h}]
        label $net c $layer
    }
}

# A marker cell over each comparator's ring, on the boundary layer that fabrication
# ignores, so that a layout rule finds the comparator without coordinates
proc tr_comp::marker {side box} {
    lassign $box x1 y1 x2 y2
    set cell tr_comp_mark_$side
    cellname create $cell
    load $cell -silent
    units microns
    property FIXED_BBOX [format "0 0 %.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    load tr_comp -silent
    box values [q $x1] [q $y1] [q $x1] [q $y1]
    getcell $cell
}

# THE CELL

proc tr_comp::draw {design} {
    variable devices
    variable geom
    variable bus
    variable labels
    variable tracks
    foreach entry [kuslope::comparator::cell_devices $design] {
        lassign $entry name kind nets sizes
        dict set devices $name [list $kind $nets $sizes]
    }
    cellname create tr_comp
    load tr_comp -silent
    units microns
    snap internal

    # COMPARATORS AND THE COARSE DIVIDER
    # The master on the left with its ports on the left edge, the slave on the right with
    # its ports on the right edge, the coarse divider between them
    set master [block_draw [block_plan m 0] 0 0]
    set x [expr {[dict get $master right] + [rule band_gap]}]
    set coarse {}
    foreach name {XR3 XR4} {
        set g [resistor $name $x 0]
        lappend coarse $name
        set x [expr {[lindex [dict get $g box] 2] + [rule res_gap]}]
    }
    set plan [block_plan s [expr {$x - [rule res_gap] + [rule band_gap]}]]
    set slave [block_draw $plan 0 [dict get $plan right]]
    set band_top [expr {max([dict get $master top], [dict get $slave top])}]
    foreach name $coarse {
        set band_top [expr {max($band_top, [lindex [dict get $geom $name box] 3])}]
    }

    # BUS
    set y [expr {$band_top + [rule bus_clear]}]
    # The VSS track joins the wide MIM sheet, which wants 0.4 um to other met3
    foreach net [lreverse $bus] {
        if {$net eq "VSS"} {
            set y [expr {$y + 0.4}]
        }
        track bus,$net $net m3 $y [rule track_w] 0
        set y [expr {$y + [rule bus_pitch]}]
    }
    set vss_y [track_y bus,VSS]

    # Exits of the comparators, and their rings' ties to VSS
    foreach block [list $master $slave] {
        dict for {net where} [dict get $block exit] {
            lassign $where xs ys
            set base [regsub {_[ms]$} $net {}]
            set bus_net [expr {$base in {NB COARSE} ? $base : $net}]
            to_bus $bus_net $xs $ys
        }
        lassign [dict get $block ring] rx1 ry1 rx2 ry2
        set tx [expr {$rx1 + [rule ring_w] / 2.0}]
        set ty [expr {$ry2 - [rule ring_w] / 2.0}]
        via1_free VSS $tx $ty "ring tie via1"
        to_bus VSS $tx $ty
    }
    foreach name $coarse {
        foreach end [dict get $geom $name ends] {
            lassign $end net xe ye
            via1_free $net $xe $ye "$name end via1"
            to_bus $net $xe $ye
        }
        lassign [dict get $geom $name box] bx1
        set sx [expr {$bx1 + 0.4}]
        via1_free VSS $sx [dict get $geom $name strip] "$name ring via1"
        to_bus VSS $sx [dict get $geom $name strip]
    }

    # FINE DIVIDERS AND MIMS
    # Above the bus, the master's halves on the left, the slave's on the right
    set ydiv [expr {$vss_y + [rule bus_clear] + [rule track_w] / 2.0}]
    set halves {XR1_M XR2_M XR2_S XR1_S}
    set shapes [dict create]
    foreach name $halves {
        dict set shapes $name [resistor_shape $name]
    }
    # The band moves right until its risers clear those from below
    set offset ""
    for {set step 0} {$step <= 100} {incr step} {
        set x [expr {$step * 0.05}]
        set clear 1
        foreach name $halves {
            set shape [dict get $shapes $name]
            set nets [lindex [device $name] 1]
            set ypad [expr {$ydiv + [dict get $shape pad_y]}]
            foreach net [lrange $nets 0 1] xr [list [lindex [dict get $shape pads] 0] [lindex [dict get $shape pads] end]] {
                if {![riser_clear [expr {$x + $xr}] [track_y bus,$net] $ypad]} {
                    set clear 0
                }
            }
            if {![riser_clear [expr {$x + 0.4}] $vss_y [expr {$ydiv + [dict get $shape strip_y]}]]} {
                set clear 0
            }
            set x [expr {$x + [dict get $shape width] + [rule res_gap]}]
        }
        if {$clear} {
            set offset [expr {$step * 0.05}]
            break
        }
    }
    if {$offset eq ""} {
        return -code error "the fine dividers find no place whose risers clear those of the comparators"
    }
    set x $offset
    foreach name $halves {
        set g [resistor $name $x $ydiv]
        foreach end [dict get $g ends] {
            lassign $end net xe ye
            via1_free $net $xe $ye "$name end via1"
            to_bus $net $xe $ye
        }
        lassign [dict get $g box] bx1
        set sx [expr {$bx1 + 0.4}]
        via1_free VSS $sx [dict get $g strip] "$name ring via1"
        to_bus VSS $sx [dict get $g strip]
        set x [expr {[lindex [dict get $g box] 2] + [rule res_gap]}]
    }
    set div_right [expr {$x - [rule res_gap]}]

    lassign [mim_shape XCZ_M] mw mh inset
    set ymim [expr {$vss_y + [rule track_w] / 2.0 + [rule mim_clear] - $inset}]
    set ymim [expr {max($ymim, [track_y bus,VDD] + [rule track_w] / 2.0 + [rule mim_clear] - $inset)}]
    set span [expr {5 * $mw + 4 * [rule mim_gap]}]
    set x [expr {max(1.0, ($div_right - $span) / 2.0)}]
    set mims {}
    foreach name {XCZ_M XCL_M XCC XCL_S XCZ_S} {
        set g [mim $name $x $ymim]
        lappend mims $name
        set x [expr {[dict get $g right] + [rule mim_gap]}]
    }
    set first [dict get $geom XCZ_M]
    set last [dict get $geom XCZ_S]
    rect m3 VSS [expr {[dict get $first left] - 0.3}] [expr {$vss_y - [rule track_w] / 2.0}] \
        [expr {[dict get $last right] + 0.3}] [dict get $first top] "MIM sheet"
    track_reach bus,VSS [expr {[dict get $first left] - 0.3}]
    track_reach bus,VSS [expr {[dict get $last right] + 0.3}]
    foreach name $mims {
        set g [dict get $geom $name]
        set net [dict get $g net]
        lassign [dict get $g plate] p1 p2 p3 p4
        set xm [expr {($p1 + $p3) / 2.0}]
        set yb [track_y bus,$net]
        vwire m4 $net $xm [expr {$p2 + 0.5}] $yb [rule mim_stub_w] "$name stub"
        via3_at $net $xm $yb "$name via3"
        track_reach bus,$net $xm
    }

    # PORTS
    set right [expr {max($div_right, [lindex [dict get $slave ring] 2])}]
    set places [dict create]
    foreach net {VDD VSS} {
        track_reach bus,$net 0
        dict set tracks bus,$net port 1
        dict set places $net [list m3 0 [track_y bus,$net] left]
    }
    dict for {net where} [dict get $master port] {
        lassign $where layer xp yp
        dict set tracks m[dict get $master port_channel $net],$net port 1
        dict set places $net [list $layer 0 $yp left]
    }
    dict for {net where} [dict get $slave port] {
        lassign $where layer xp yp
        set name s[dict get $slave port_channel $net],$net
        track_reach $name [expr {$right - 0.25}]
        dict set places $net [list $layer [expr {$right}] $yp right]
    }
    lappend labels [list COARSE m3 [dict get $tracks bus,COARSE xmin] [track_y bus,COARSE]]

    draw_tracks
    pins $places
    marker m [dict get $master ring]
    marker s [dict get $slave ring]
    check_shapes

    # The parts whose sum makes the outline, for the record
    set parts {}
    foreach {what box} [list "master ring" [dict get $master ring] "slave ring" [dict get $slave ring] \
            "coarse divider" [list [lindex [dict get $geom XR3 box] 0] 0 [lindex [dict get $geom XR4 box] 2] \
                [expr {max([lindex [dict get $geom XR3 box] 3], [lindex [dict get $geom XR4 box] 3])}]] \
            "fine dividers" [list [lindex [dict get $geom XR1_M box] 0] [lindex [dict get $geom XR1_M box] 1] \
                [lindex [dict get $geom XR1_S box] 2] [tcl::mathfunc::max {*}[lmap name {XR1_M XR2_M XR2_S XR1_S} \
                {lindex [dict get $geom $name box] 3}]]]] {
        lassign $box a b c d
        lappend parts [format "%s %.2f x %.2f at (%.2f, %.2f)" $what [expr {$c - $a}] [expr {$d - $b}] $a $b]
    }
    puts "tr_comp: [join $parts {, }]"
    select top cell
    return [box values]
}

proc tr_comp::main {} {
    variable root
    lassign [paths] design_path build
    source [file join $root tool design.tcl]
    source [file join $root tool comparator.tcl]
    # The design first: nothing is written unless it loads
    set design [kuslope::design::load $design_path]
    set bbox [draw $design]
    lassign $bbox x1 y1 x2 y2
    puts "tr_comp: spans ($x1, $y1) to ($x2, $y2) um,\
        [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
    write_out $build {}
}

tr_comp::run
