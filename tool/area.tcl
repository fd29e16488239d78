namespace eval kuslope::area {
    namespace export read_netlist cell footprint estimate report

    # MOSFET RULES
    # One finger in its own guard ring, as sky130::mos_draw draws it with guard 1 and as
    # layout/tr_regs.tcl places it. Values from the ruleset at the top of sky130A.tcl.
    variable contact 0.17               ;# contact_size (licon.1)
    variable diff_extension 0.29        ;# diff_extension: diffusion beyond the gate
    variable gate_to_diffcont 0.145     ;# gate_to_diffcont: gate edge to contact centre
    variable diff_surround 0.06         ;# diff_surround: diffusion around a contact
    variable poly_surround 0.08         ;# poly_surround: poly around a contact
    variable gate_extension 0.13        ;# gate_extension: poly endcap (poly.8)
    variable gate_to_polycont {n 0.275 p 0.32}  ;# gate_to_polycont; the pfets' is set in sky130_fd_pr__pfet_01v8_draw
    variable diff_tap_space 0.28        ;# diff_spacing, mos_draw's diff_tap_space to the ring
    variable diff_gate_space 0.20       ;# diff_gate_space: poly contact to the ring
    variable sub_surround 0.18          ;# sub_surround: psub, or a pfet's nwell, around the ring

    # Wrappers of doc/studies/comparator/devices.spice and the kit's own names:
    # {device polarity lmin}, with wmin 0.42 (sky130_fd_pr__*fet_01v8*_defaults)
    variable transistors {
        nfet                        {sky130_fd_pr__nfet_01v8 n 0.15}
        pfet                        {sky130_fd_pr__pfet_01v8 p 0.15}
        nlvt                        {sky130_fd_pr__nfet_01v8_lvt n 0.15}
        plvt                        {sky130_fd_pr__pfet_01v8_lvt p 0.35}
        sky130_fd_pr__nfet_01v8     {sky130_fd_pr__nfet_01v8 n 0.15}
        sky130_fd_pr__pfet_01v8     {sky130_fd_pr__pfet_01v8 p 0.15}
        sky130_fd_pr__nfet_01v8_lvt {sky130_fd_pr__nfet_01v8_lvt n 0.15}
        sky130_fd_pr__pfet_01v8_lvt {sky130_fd_pr__pfet_01v8_lvt p 0.35}
    }
    variable transistor_wmin 0.42

    # XHIGH_PO RULES
    # sky130::sky130_fd_pr__res_xhigh_po_*_draw with its psub guard ring (guard 1, n_guard 0)
    variable resistor_widths {
        sky130_fd_pr__res_xhigh_po_0p35 0.35
        sky130_fd_pr__res_xhigh_po_0p69 0.69
        sky130_fd_pr__res_xhigh_po_1p41 1.41
        sky130_fd_pr__res_xhigh_po_2p85 2.85
        sky130_fd_pr__res_xhigh_po_5p73 5.73
    }
    variable resistor_lmin 0.50         ;# lmin, *_defaults
    variable head_reach 1.985           ;# res_to_endcont: body end to head contact centre
    variable head_contact 0.19          ;# end_contact_size
    variable head_surround 0.08         ;# end_surround, the ruleset's poly_surround
    variable length_delta -0.08         ;# l_delta: a straight body is drawn 0.16 short
    variable mask_clearance 0.52        ;# body added before each head of a snake
    variable leg_spacing 0.48           ;# res_spacing between legs (poly.9 in sky130A.tech)
    variable ring_space 0.48            ;# gresdiff_spacing and gresdiff_end for the psub ring
    variable psdm_enclosure 0.11        ;# basePSDM grows 0.11 around xpres and xpc, cifoutput of sky130A.tech
    variable urpm_enclosure 0.20        ;# URPM grows 0.2 around xpres and xpc, cifoutput of sky130A.tech
    variable urpm_width 1.27            ;# URPM grow-min, cifoutput of sky130A.tech
    variable npc_enclosure 0.095        ;# NPC grows 0.095 around xpc, cifoutput of sky130A.tech
    # A long resistor is folded as the kit's snake (snake 1, nx legs). Legs of at most 40 um
    # make a 1.41 by 800 um half a square block of 20 legs; the count is rounded up to an
    # even number so that both heads sit at one end, on one strap.
    variable leg_max 40.0

    # MIM RULES
    # sky130::sky130_fd_pr__cap_mim_m3_1_draw and cap_draw
    variable mim_bottom_surround 0.2    ;# bot_surround: met3 around the cap (capm.3 asks 0.14)
    variable mim_end_spacing 1.2        ;# end_spacing: cap's met3 to the bottom plate's via3 strip
    variable mim_contact 0.32           ;# contact_size of that via3
    variable mim_end_surround 0.1       ;# end_surround: met3 around that via3
    variable mim_spacing 1.2            ;# cap_spacing and end_spacing of an array (capm.2a asks 0.84)
    variable mim_min 2.0                ;# lmin and wmin, sky130_fd_pr__cap_mim_m3_1_defaults
    variable mim_max 30.0               ;# lmax and wmax

    # PLACEMENT
    variable row_gap 0.6                ;# cell_gap between ring cells in a row, layout/tr_regs.tcl
    # Resistor blocks need a strap channel along their heads (under 10 %) and transistor rows
    # a met2 channel as tall as the row (2x, as in tr_regs); a comparator's mix gives 1.2, taken up
    variable placement 1.25
}

# NETLIST

proc kuslope::area::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "area: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trim $raw]
        if {$raw eq "" || [string index $raw 0] eq "*"} continue
        # ngspice's inline comments
        regsub {\s[$;].*$} $raw "" raw
        if {[string index $raw 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error "area: $path line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $raw 1 end]"
            continue
        }
        lappend lines [list $number $raw]
    }
    return $lines
}

# Every .subckt as {ports lines}, its name in lower case
proc kuslope::area::subckts {path} {
    set found [dict create]
    set name ""
    set skip 0
    foreach line [lines $path] {
        lassign $line number text
        set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set word [string tolower [lindex $tokens 0]]
        if {$skip} {
            if {$word eq ".endc"} { set skip 0 }
            continue
        }
        switch -- $word {
            .control { set skip 1 }
            .subckt {
                if {$name ne ""} {
                    return -code error "area: $path line $number opens a .subckt inside $name"
                }
                set name [string tolower [lindex $tokens 1]]
                if {$name eq ""} {
                    return -code error "area: $path line $number: a .subckt with no name"
                }
                if {[dict exists $found $name]} {
                    return -code error "area: $path line $number defines $name again"
                }
                set ports [lsearch -all -inline -not -regexp [lrange $tokens 2 end] {=|:$}]
                dict set found $name [dict create ports $ports lines {}]
            }
            .ends {
                if {$name eq ""} {
                    return -code error "area: $path line $number: .ends with no .subckt"
                }
                set name ""
            }
            default {
                if {$name ne "" && [string index $word 0] ne "."} {
                    dict update found $name entry {
                        dict lappend entry lines [list $number $text]
                    }
                }
            }
        }
    }
    if {$name ne ""} {
        return -code error "area: $path: .subckt $name has no .ends"
    }
    return $found
}

proc kuslope::area::size {where key value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        return -code error "area: $where: $key = '$value' is not a positive number in um"
    }
    return [expr {double($value)}]
}

# One X line as {name model nodes params}
proc kuslope::area::split_line {where text} {
    set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
    set name [lindex $tokens 0]
    if {![string match -nocase x* $name]} {
        return -code error "area: $where: '$name' is not a subckt or device instance; only X lines count"
    }
    set positional {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 2} {
        return -code error "area: $where: $name has no nodes and model"
    }
    return [list $name [string tolower [lindex $positional end]] [lrange $positional 0 end-1] $params]
}

# A device of a known model as an element dict; "" if the model is not a device
proc kuslope::area::device {where name model nodes params} {
    variable transistors
    variable transistor_wmin
    variable resistor_widths
    variable resistor_lmin
    variable mim_min
    variable mim_max
    set element [dict create name $name model $model where $where]
    if {[dict exists $transistors $model]} {
        lassign [dict get $transistors $model] kit polarity lmin
        set expected 4
        dict set element kind transistor
        dict set element model $kit
        dict set element polarity $polarity
        set limits [list w $transistor_wmin "" l $lmin ""]
        if {[dict exists $params nf] && [dict get $params nf] ne "1"} {
            return -code error "area: $where: $name has nf = [dict get $params nf]; one finger only"
        }
    } elseif {[dict exists $resistor_widths $model]} {
        set expected 3
        set width [dict get $resistor_widths $model]
        dict set element kind resistor
        dict set element w $width
        set limits [list l $resistor_lmin ""]
        if {[dict exists $params w] && abs([size $where w [dict get $params w]] - $width) > 1e-6} {
            return -code error "area: $where: $name is $model, which the kit draws $width um wide, not [dict get $params w]"
        }
    } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        set expected 2
        dict set element kind mim
        set limits [list w $mim_min $mim_max l $mim_min $mim_max]
    } elseif {[string match sky130_fd_pr__* $model]} {
        return -code error "area: $where: $name has the unknown model $model"
    } else {
        return ""
    }
    if {[llength $nodes] != $expected} {
        return -code error "area: $where: $name ($model) has [llength $nodes] nodes, not $expected"
    }
    foreach {key low high} $limits {
        if {![dict exists $params $key]} {
            return -code error "area: $where: $name ($model) has no $key"
        }
        set value [size $where $key [dict get $params $key]]
        if {$value < $low - 1e-9 || ($high ne "" && $value > $high + 1e-9)} {
            set range [expr {$high eq "" ? "at least $low" : "from $low to $high"}]
            return -code error "area: $where: $name ($model) has $key = $value; the kit draws $range um"
        }
        dict set element $key $value
    }
    return $element
}

proc kuslope::area::multiplier {where name params} {
    set count 1
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            if {![string is integer -strict $value] || $value < 1} {
                return -code error "area: $where: $name has $key = '$value', not a whole number of at least 1"
            }
            set count [expr {$count * $value}]
        }
    }
    return $count
}

proc kuslope::area::expand {path subckts name prefix count stack} {
    if {$name in $stack} {
        return -code error "area: $path: $name instantiates itself ([join [concat $stack $name] { > }])"
    }
    lappend stack $name
    set elements {}
    foreach line [dict get $subckts $name lines] {
        lassign $line number text
        set where "$path line $number"
        lassign [split_line $where $text] instance model nodes params
        set times [expr {$count * [multiplier $where $instance $params]}]
        set element [device $where $prefix$instance $model $nodes $params]
        if {$element ne ""} {
            dict set element count $times
            lappend elements $element
            continue
        }
        if {![dict exists $subckts $model]} {
            return -code error "area: $where: $instance calls $model, which is no model and no subckt in $path"
        }
        # ngspice can drop m= on a subckt instance, so the project repeats the instance instead
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                return -code error "area: $where: $instance has $key= on the subckt $model; repeat the instance instead"
            }
        }
        set ports [dict get $subckts $model ports]
        if {[llength $nodes] != [llength $ports]} {
            return -code error "area: $where: $instance has [llength $nodes] nodes where $model has [llength $ports] ports"
        }
        lappend elements {*}[expand $path $subckts $model $prefix$instance. $times $stack]
    }
    return $elements
}

# The devices, resistors and MIMs under a top subckt, with instance paths as names
proc kuslope::area::read_netlist {path top} {
    set subckts [subckts $path]
    set name [string tolower $top]
    if {![dict exists $subckts $name]} {
        return -code error "area: $path has no subckt $top"
    }
    set elements [expand $path $subckts $name "" 1 {}]
    if {[llength $elements] == 0} {
        return -code error "area: $top in $path holds no device"
    }
    return $elements
}

# FOOTPRINTS

# The cell the kit's generator draws, {x y} in um with x along the rows; resistors add
# their legs and leg length
proc kuslope::area::cell {element} {
    foreach name {contact diff_extension gate_to_diffcont diff_surround poly_surround gate_extension \
            gate_to_polycont diff_tap_space diff_gate_space sub_surround head_reach head_contact \
            head_surround length_delta mask_clearance leg_spacing ring_space psdm_enclosure \
            urpm_enclosure urpm_width npc_enclosure leg_max mim_bottom_surround mim_end_spacing \
            mim_contact mim_end_surround} {
        variable $name
    }
    foreach key {kind w l} {
        if {![dict exists $element $key]} {
            return -code error "area: an element with no $key: $element"
        }
    }
    set w [dict get $element w]
    set l [dict get $element l]
    switch -- [dict get $element kind] {
        transistor {
            # Diffusion along x, gate along y with a poly contact at each end
            set diffusion [expr {$l + 2.0 * max($diff_extension, $gate_to_diffcont + $contact / 2.0 + $diff_surround)}]
            set reach [dict get $gate_to_polycont [dict get $element polarity]]
            set poly [expr {$w + 2.0 * max($gate_extension, $reach + $contact / 2.0 + $poly_surround)}]
            # Ring centre lines, then the tap strip and its psub or nwell
            set x [expr {$diffusion + 2.0 * ($diff_tap_space + $diff_surround) + $contact}]
            set y [expr {$poly + 2.0 * ($diff_gate_space + $diff_surround) + $contact}]
            set edge [expr {$contact + 2.0 * $sub_surround}]
            return [dict create x [expr {$x + $edge}] y [expr {$y + $edge}]]
        }
        resistor {
            set head [expr {$head_reach + $head_contact / 2.0 + $head_surround}]
            if {$l <= $leg_max} {
                set legs 1
                set leg $l
                set core_x [expr {max($w, $head_contact + 2.0 * $head_surround)}]
                set core_y [expr {$l + 2.0 * $length_delta + 2.0 * $head}]
            } else {
                # Each turn of the snake counts one square (res_check)
                set legs [expr {int(ceil(($l + $w) / ($leg_max + $w) - 1e-9))}]
                incr legs [expr {$legs % 2}]
                set leg [expr {($l - ($legs - 1) * $w) / $legs}]
                set core_x [expr {$legs * $w + ($legs - 1) * $leg_spacing}]
                set core_y [expr {$leg + (1 + $legs % 2) * ($mask_clearance + $head)}]
            }
            # The markers stay inside the ring's clearance unless they outgrow it
            set side [expr {max($ring_space, $psdm_enclosure, $urpm_enclosure, $npc_enclosure, \
                ($urpm_width - $core_x) / 2.0)}]
            set end [expr {max($ring_space, $psdm_enclosure, $urpm_enclosure, $npc_enclosure)}]
            set edge [expr {$contact + $sub_surround}]
            return [dict create x [expr {$core_x + 2.0 * ($side + $edge)}] \
                y [expr {$core_y + 2.0 * ($end + $edge)}] legs $legs leg $leg]
        }
        mim {
            set x [expr {$w + 2.0 * $mim_bottom_surround + $mim_end_spacing + $mim_contact / 2.0 + $mim_end_surround}]
            return [dict create x $x y [expr {$l + 2.0 * $mim_bottom_surround}]]
        }
        default {
            return -code error "area: no footprint for a [dict get $element kind]"
        }
    }
}

# Drawn area in um2 of one element with its share of the spacing: ring cells keep the
# row gap along x, MIMs the kit's array spacing both ways
proc kuslope::area::footprint {element} {
    variable row_gap
    variable mim_spacing
    set size [cell $element]
    if {[dict get $element kind] eq "mim"} {
        lassign [list $mim_spacing $mim_spacing] gap_x gap_y
    } else {
        lassign [list $row_gap 0.0] gap_x gap_y
    }
    return [expr {([dict get $size x] + $gap_x) * ([dict get $size y] + $gap_y)}]
}

# ESTIMATE

# Sums per kind and the cell: the MIMs sit on met3 and met4 above the rest
proc kuslope::area::estimate {elements} {
    variable placement
    set result [dict create]
    foreach kind {transistor resistor mim} {
        dict set result $kind [dict create count 0 um2 0.0]
    }
    set body 0.0
    foreach element $elements {
        set kind [dict get $element kind]
        set times [expr {[dict exists $element count] ? [dict get $element count] : 1}]
        dict set result $kind count [expr {[dict get $result $kind count] + $times}]
        dict set result $kind um2 [expr {[dict get $result $kind um2] + $times * [footprint $element]}]
        if {$kind eq "resistor"} {
            set body [expr {$body + $times * [dict get $element w] * [dict get $element l]}]
        }
    }
    set under [expr {[dict get $result transistor um2] + [dict get $result resistor um2]}]
    dict set result resistor body $body
    dict set result under $under
    dict set result placement $placement
    dict set result total [expr {max($under, [dict get $result mim um2]) * $placement}]
    return $result
}

proc kuslope::area::report {estimate {budget ""}} {
    set lines {}
    foreach {kind label} {transistor transistors resistor resistors mim MIMs} {
        set line [format "%-12s %3d %9.0f um2" $label [dict get $estimate $kind count] \
            [dict get $estimate $kind um2]]
        if {$kind eq "resistor"} {
            append line [format " (body %.0f um2)" [dict get $estimate resistor body]]
        }
        lappend lines $line
    }
    if {[dict get $estimate mim um2] > [dict get $estimate under]} {
        lappend lines [format "MIMs %.0f um2 over devices and resistors of %.0f um2" \
            [dict get $estimate mim um2] [dict get $estimate under]]
    } else {
        lappend lines [format "devices and resistors %.0f um2, MIMs above them" [dict get $estimate under]]
    }
    set line [format "cell at placement %.2f: %.0f um2" [dict get $estimate placement] [dict get $estimate total]]
    if {$budget ne ""} {
        append line [format ", %.2f times the %.0f um2 budget" \
            [expr {[dict get $estimate total] / $budget}] $budget]
    }
    lappend lines $line
    return $lines
}
