namespace eval kuslope::comparator {
    namespace export netlist check

    # Entries of the comparator and stabiliser sections, each {w l} in um unless named
    variable devices {
        comparator {pair load sink input hold coarse_switch fine_switch}
        stabiliser {store feedback feedback_p decouple level_divider coarse_divider}
    }
}

# DESIGN ENTRIES

proc kuslope::comparator::size {design section name} {
    if {![dict exists $design $section $name]} {
        return -code error "comparator: the design has no $section $name"
    }
    set entry [dict get $design $section $name]
    foreach key {w l} {
        if {[catch {dict get $entry $key} value] || ![string is double -strict $value] || $value <= 0} {
            return -code error "comparator: $section $name has no positive $key"
        }
    }
    return $entry
}

proc kuslope::comparator::count {design section name low high} {
    if {![dict exists $design {*}$section $name]} {
        return -code error "comparator: the design has no $section $name"
    }
    set value [dict get $design {*}$section $name]
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        return -code error "comparator: $section $name = $value is not a whole number from $low to $high"
    }
    return $value
}

proc kuslope::comparator::check {design} {
    variable devices
    dict for {section names} $devices {
        foreach name $names {
            size $design $section $name
        }
    }
    count $design comparator ratio 1 8
    count $design {comparator tail} units 1 32
    size $design comparator tail
    foreach name {level_divider coarse_divider} {
        divider_model [dict get $design stabiliser $name w]
    }
    foreach {section name low high} {comparator bias_ua 0.01 100 stabiliser level_offset_pct -10 10 stabiliser coarse_offset_pct -10 10} {
        if {![dict exists $design $section $name]} {
            return -code error "comparator: the design has no $section $name"
        }
        set value [dict get $design $section $name]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            return -code error "comparator: $section $name = $value is not a number from $low to $high"
        }
    }
    return $design
}

# The kit draws res_xhigh_po in a few widths, each its own model
proc kuslope::comparator::divider_model {w} {
    set models {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {width suffix} $models {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_xhigh_po_$suffix
        }
    }
    return -code error "comparator: no res_xhigh_po of width $w um (the kit has [dict keys $models])"
}

# STUDY NETLIST
# The chosen comparator block in the form the study runs: the same ports as the
# recorded attempts, with the device wrappers of doc/studies/comparator/devices.spice.

proc kuslope::comparator::device_line {name drain gate source body kind sizes} {
    format "%s %s %s %s %s %s w=%s l=%s" $name $drain $gate $source $body $kind \
        [dict get $sizes w] [dict get $sizes l]
}

proc kuslope::comparator::units {prefix count drain gate source body kind sizes} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [device_line $prefix$i $drain $gate $source $body $kind $sizes]
    }
    return $lines
}

# The two halves of a zeroing level that sits offset_pct above VDD/2, each half l long on average
proc kuslope::comparator::level_halves {divider offset_pct} {
    set total [expr {2.0 * [dict get $divider l]}]
    set share [expr {$offset_pct / 100.0}]
    list [format %.1f [expr {$total * (1.0 - $share) / 2.0}]] [format %.1f [expr {$total * (1.0 + $share) / 2.0}]]
}

proc kuslope::comparator::netlist {design} {
    check $design
    set pair [size $design comparator pair]
    set load [size $design comparator load]
    set sink [size $design comparator sink]
    set input [size $design comparator input]
    set hold [size $design comparator hold]
    set coarse_switch [size $design comparator coarse_switch]
    set fine_switch [size $design comparator fine_switch]
    set tail [size $design comparator tail]
    set ratio [dict get $design comparator ratio]
    set store [size $design stabiliser store]
    set feedback [size $design stabiliser feedback]
    set feedback_p [size $design stabiliser feedback_p]
    set decouple [size $design stabiliser decouple]
    set level_divider [size $design stabiliser level_divider]
    set coarse_divider [size $design stabiliser coarse_divider]
    set logic {w 0.42 l 0.15}
    set nor_p {w 0.84 l 0.15}

    set lines [list "* Chosen comparator block, written by tool/comparator.tcl from the design file" ""]
    lappend lines ".subckt zeroed vdd vss in level coarse zc zf out nb g2 g2store"
    lappend lines [device_line XO1 zp1 zc vdd vdd pfet $logic] [device_line XO2 zn zf zp1 vdd pfet $logic]
    lappend lines [device_line XO3 zn zc vss vss nfet $logic] [device_line XO4 zn zf vss vss nfet $logic]
    lappend lines [device_line XO5 zany zn vdd vdd pfet $logic] [device_line XO6 zany zn vss vss nfet $logic]
    lappend lines [device_line XTI1 in zany mid vdd plvt $input] [device_line XTI2 mid zany g1 vdd plvt $input]
    lappend lines [device_line XTM mid zany vss vss nfet $hold]
    lappend lines [device_line XZC coarse zc g1 vss nnvt $coarse_switch] [device_line XZF level zf g1 vss nnvt $fine_switch]
    lappend lines [device_line XM1 d1 g1 t vss nlvt $pair] [device_line XM2 d2 g2 t vss nlvt $pair]
    lappend lines [device_line XM3 d1 d1 vdd vdd plvt $load] [device_line XM4 d2 d2 vdd vdd plvt $load]
    lappend lines [device_line XM5 d5 d2 vdd vdd plvt $load]
    lappend lines {*}[units XM6_ $ratio o1 d1 vdd vdd plvt $load]
    lappend lines [device_line XM7 d5 d5 vss vss nlvt $sink]
    lappend lines {*}[units XM8_ $ratio o1 d5 vss vss nlvt $sink]
    lappend lines {*}[units XT [dict get $tail units] t nb vss vss nfet $tail]
    lappend lines [device_line XF o1 zany g2store vss nlvt $feedback]
    lappend lines [device_line XFP1 o1 zn bmid vdd plvt $feedback_p] [device_line XFP2 bmid zn g2store vdd plvt $feedback_p]
    lappend lines [device_line XFH bmid zn vss vss nfet $hold]
    lappend lines "XCZ g2store vss sky130_fd_pr__cap_mim_m3_1 w=[dict get $store w] l=[dict get $store l]"
    lappend lines [device_line XN1a o2 o1 vss vss nlvt $logic] [device_line XN1b o2 zany vss vss nfet $logic]
    lappend lines [device_line XP1a p1 zany vdd vdd pfet $nor_p] "XP1b o2 o1 p1 vdd plvt w=0.84 l=0.35"
    lappend lines "XI2P o3 o2 vdd vdd pfet w=0.84 l=0.15" [device_line XI2N o3 o2 vss vss nfet $logic]
    lappend lines "XI3P out o3 vdd vdd pfet w=0.84 l=0.15" [device_line XI3N out o3 vss vss nfet $logic]
    lappend lines ".ends" ""

    lassign [level_halves $level_divider [dict get $design stabiliser level_offset_pct]] top bottom
    set fine [divider_model [dict get $level_divider w]]
    lassign [level_halves $coarse_divider [dict get $design stabiliser coarse_offset_pct]] coarse_top coarse_bottom
    set rough [divider_model [dict get $coarse_divider w]]
    set cap "sky130_fd_pr__cap_mim_m3_1 w=[dict get $decouple w] l=[dict get $decouple l]"
    lappend lines ".subckt cmpblock vdd vss vcap_m vcap_s zc_m zf_m zc_s zf_s nb out_m out_s loop_out loop_in level"
    lappend lines "XB nb nb vss vss nfet w=[dict get $tail w] l=[dict get $tail l]"
    lappend lines "XR1 vdd level vss $fine l=$top" "XR2 level vss vss $fine l=$bottom" "XCL level vss $cap"
    lappend lines "XR5 vdd level_m vss $fine l=$top" "XR6 level_m vss vss $fine l=$bottom" "XCLM level_m vss $cap"
    lappend lines "XR3 vdd coarse vss $rough l=$coarse_top" "XR4 coarse vss vss $rough l=$coarse_bottom" "XCC coarse vss $cap"
    lappend lines "XCM vdd vss vcap_m level_m coarse zc_m zf_m out_m nb g2m g2m zeroed"
    lappend lines "XCS vdd vss vcap_s level coarse zc_s zf_s out_s nb loop_in loop_out zeroed"
    lappend lines ".ends"
    return [join $lines \n]
}

# CELL tr_comp
# The drawn cell's devices, for the schematic emitter and the layout generator alike.
# Each entry is {name kind nets sizes}: kind is a kit device without its
# sky130_fd_pr__ prefix, nets follow the kit's pin order (d g s b for a MOSFET,
# top bottom body for a resistor, top bottom for a MIM), sizes is {w l} in um.

namespace eval kuslope::comparator {
    variable ports {VDD VSS NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S OUT_M OUT_S}

    # Fixed logic sizes of the NOR and the output inverters
    variable logic {w 0.42 l 0.15}
    variable logic_p {w 0.84 l 0.15}
    variable nor_lvt {w 0.84 l 0.35}
}

# One comparator; side is m or s, and every inner net and name carries it
proc kuslope::comparator::half_devices {design side} {
    variable logic
    variable logic_p
    variable nor_lvt
    set pair [size $design comparator pair]
    set load [size $design comparator load]
    set sink [size $design comparator sink]
    set input [size $design comparator input]
    set hold [size $design comparator hold]
    set coarse_switch [size $design comparator coarse_switch]
    set fine_switch [size $design comparator fine_switch]
    set tail [size $design comparator tail]
    set feedback [size $design stabiliser feedback]
    set feedback_p [size $design stabiliser feedback_p]
    set store [size $design stabiliser store]
    set ratio [dict get $design comparator ratio]
    set S [string toupper $side]
    set vcap VCAP_$S
    set zc ZC_$S
    set zf ZF_$S
    set out OUT_$S
    foreach net {zp1 zn zany mid bmid g1 g2 d1 d2 d5 t o1 o2 p1 o3 level} {
        set $net ${net}_$side
    }
    set nfet nfet_01v8
    set pfet pfet_01v8
    set nlvt nfet_01v8_lvt
    set plvt pfet_01v8_lvt
    set nnvt nfet_03v3_nvt

    set devices {}
    foreach {name kind nets sizes} [list \
        XO1 $pfet [list $zp1 $zc VDD VDD] $logic \
        XO2 $pfet [list $zn $zf $zp1 VDD] $logic \
        XO3 $nfet [list $zn $zc VSS VSS] $logic \
        XO4 $nfet [list $zn $zf VSS VSS] $logic \
        XO5 $pfet [list $zany $zn VDD VDD] $logic \
        XO6 $nfet [list $zany $zn VSS VSS] $logic \
        XTI1 $plvt [list $vcap $zany $mid VDD] $input \
        XTI2 $plvt [list $mid $zany $g1 VDD] $input \
        XTM $nfet [list $mid $zany VSS VSS] $hold \
        XZC $nnvt [list COARSE $zc $g1 VSS] $coarse_switch \
        XZF $nnvt [list $level $zf $g1 VSS] $fine_switch \
        XM1 $nlvt [list $d1 $g1 $t VSS] $pair \
        XM2 $nlvt [list $d2 $g2 $t VSS] $pair \
        XM3 $plvt [list $d1 $d1 VDD VDD] $load \
        XM4 $plvt [list $d2 $d2 VDD VDD] $load \
        XM5 $plvt [list $d5 $d2 VDD VDD] $load \
    ] {
        lappend devices [list ${name}_$S $kind $nets $sizes]
    }
    for {set i 1} {$i <= $ratio} {incr i} {
        lappend devices [list XM6_${i}_$S $plvt [list $o1 $d1 VDD VDD] $load]
    }
    lappend devices [list XM7_$S $nlvt [list $d5 $d5 VSS VSS] $sink]
    for {set i 1} {$i <= $ratio} {incr i} {
        lappend devices [list XM8_${i}_$S $nlvt [list $o1 $d5 VSS VSS] $sink]
    }
    for {set i 1} {$i <= [dict get $tail units]} {incr i} {
        lappend devices [list XT${i}_$S $nfet [list $t NB VSS VSS] [dict remove $tail units]]
    }
    foreach {name kind nets sizes} [list \
        XF $nlvt [list $o1 $zany $g2 VSS] $feedback \
        XFP1 $plvt [list $o1 $zn $bmid VDD] $feedback_p \
        XFP2 $plvt [list $bmid $zn $g2 VDD] $feedback_p \
        XFH $nfet [list $bmid $zn VSS VSS] $hold \
        XCZ cap_mim_m3_1 [list $g2 VSS] $store \
        XN1A $nlvt [list $o2 $o1 VSS VSS] $logic \
        XN1B $nfet [list $o2 $zany VSS VSS] $logic \
        XP1A $pfet [list $p1 $zany VDD VDD] $logic_p \
        XP1B $plvt [list $o2 $o1 $p1 VDD] $nor_lvt \
        XI2P $pfet [list $o3 $o2 VDD VDD] $logic_p \
        XI2N $nfet [list $o3 $o2 VSS VSS] $logic \
        XI3P $pfet [list $out $o3 VDD VDD] $logic_p \
        XI3N $nfet [list $out $o3 VSS VSS] $logic \
    ] {
        lappend devices [list ${name}_$S $kind $nets $sizes]
    }
    return $devices
}

# Zeroing levels and the bias diode: each comparator's fine divider with its MIM, and the
# shared coarse divider with its MIM
proc kuslope::comparator::level_devices {design} {
    set tail [size $design comparator tail]
    set decouple [size $design stabiliser decouple]
    set level_divider [size $design stabiliser level_divider]
    set coarse_divider [size $design stabiliser coarse_divider]
    set fine [string map {sky130_fd_pr__ {}} [divider_model [dict get $level_divider w]]]
    set rough [string map {sky130_fd_pr__ {}} [divider_model [dict get $coarse_divider w]]]
    lassign [level_halves $level_divider [dict get $design stabiliser level_offset_pct]] top bottom
    lassign [level_halves $coarse_divider [dict get $design stabiliser coarse_offset_pct]] coarse_top coarse_bottom
    set wf [dict get $level_divider w]
    set wc [dict get $coarse_divider w]

    set devices [list [list XB nfet_01v8 {NB NB VSS VSS} [dict remove $tail units]]]
    foreach side {m s} {
        set S [string toupper $side]
        lappend devices \
            [list XR1_$S $fine [list VDD level_$side VSS] [list w $wf l $top]] \
            [list XR2_$S $fine [list level_$side VSS VSS] [list w $wf l $bottom]] \
            [list XCL_$S cap_mim_m3_1 [list level_$side VSS] $decouple]
    }
    lappend devices \
        [list XR3 $rough {VDD COARSE VSS} [list w $wc l $coarse_top]] \
        [list XR4 $rough {COARSE VSS VSS} [list w $wc l $coarse_bottom]] \
        [list XCC cap_mim_m3_1 {COARSE VSS} $decouple]
    return $devices
}

proc kuslope::comparator::cell_devices {design} {
    check $design
    concat [half_devices $design m] [half_devices $design s] [level_devices $design]
}

# SIZING OF THE COMPARATORS AND THEIR ZEROING LOOP
# The circuit is the study's chosen one (doc/tr_comp.md); these steps choose its
# tail, its stored-gate capacitor and its feedback switch, and predict its figures
# at each of the study's points from the device tables.

namespace eval kuslope::sizing {
    variable junction 0.55                 ;# fF per um of width, drain 0.29 um long, with its sidewall
    variable xhigh_weff_loss 0.0672        ;# um lost from the width of a res_xhigh_po below 0.69 um
    variable comparator_shares {corner_pct mismatch_pct current_ua cin_pct}
}

proc kuslope::sizing::gate_fF {sizes} {
    variable cox
    variable overlap
    set w [dict get $sizes w]
    expr {2.0 / 3.0 * $cox * $w * [dict get $sizes l] + 2.0 * $overlap * $w}
}

proc kuslope::sizing::drain_fF {sizes} {
    variable junction
    expr {$junction * [dict get $sizes w]}
}

# One half of a res_xhigh_po divider at a point, in ohm, by the kit's equations: the body
# on the effective length and width (narrowed below 0.69 um for current crowding) with
# its temperature coefficients, and a head at each end
proc kuslope::sizing::divider_half {spec sizes res temp} {
    variable xhigh_weff_loss
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set xhigh [dict get $spec comparator xhigh]
    set width [expr {$w - [dict get $xhigh width_loss] - $xhigh_weff_loss * max(0.69 - $w, 0)}]
    set length [expr {$l - [dict get $xhigh length_loss]}]
    if {$width <= 0 || $length <= 0} {
        return -code error "sizing: a res_xhigh_po of $w by $l um has no effective width or length"
    }
    set sheet [dict get $xhigh sheet $res]
    set delta [expr {$temp - 25.0}]
    lassign [dict get $xhigh tc1] base per_sheet
    set tc1 [expr {$base + $per_sheet * $sheet}]
    set body [expr {$sheet * $length / $width * (1.0 + $tc1 * $delta + [dict get $xhigh tc2] * $delta * $delta)}]
    lassign [dict get $xhigh head_tc] head_tc1 head_tc2
    set head [expr {[dict get $xhigh head] / ($width + 1.41) * (1.0 + $head_tc1 * $delta + $head_tc2 * $delta * $delta)}]
    expr {$body + 2.0 * $head}
}

proc kuslope::sizing::comparator_spec {spec} {
    set keys {bias_ua period_ns zero_after_ns coarse_ns fine_ns start_ns write_start_mv after_ns slave_ff delay_fit level_offset_pct coarse_offset_pct shares out_of_reach points
              pair load sink input hold coarse_switch fine_switch tail tail_units ratio store feedback feedback_p
              decouple level_divider coarse_divider xhigh}
    if {![dict exists $spec comparator] || [catch {dict size [dict get $spec comparator]}]} {
        return -code error "sizing: the sizing input has no dict comparator"
    }
    set section [dict get $spec comparator]
    foreach key $keys {
        if {![dict exists $section $key]} {
            return -code error "sizing: the sizing input has no entry comparator $key"
        }
    }
    foreach key {bias_ua period_ns zero_after_ns coarse_ns fine_ns start_ns write_start_mv after_ns slave_ff delay_fit} {
        number "comparator $key" [dict get $section $key] 1e-3 1e4
    }
    number "comparator level_offset_pct" [dict get $section level_offset_pct] -10 10
    number "comparator coarse_offset_pct" [dict get $section coarse_offset_pct] -10 10
    foreach key {pair load sink input hold coarse_switch fine_switch tail feedback feedback_p decouple level_divider
                 coarse_divider} {
        foreach side {w l} {
            if {![dict exists $section $key $side]} {
                return -code error "sizing: the sizing input has no entry comparator $key $side"
            }
            number "comparator $key $side" [dict get $section $key $side] 0.15 1000
        }
    }
    foreach key {tail_units ratio store} {
        if {[llength [dict get $section $key]] == 0} {
            return -code error "sizing: comparator $key lists no candidate"
        }
    }
    foreach value [concat [dict get $section tail_units] [dict get $section ratio]] {
        if {![string is integer -strict $value] || $value < 1 || $value > 32} {
            return -code error "sizing: comparator candidate count '$value' is not a whole number from 1 to 32"
        }
    }
    foreach value [dict get $section store] {
        number "comparator store" $value 1 30
    }
    dict for {name value} [dict get $section shares] {
        number "comparator shares $name" $value 1e-3 1e4
    }
    foreach name {corner_pct mismatch_pct current_ua cin_pct margin_deg settle_tau injection_mv} {
        if {![dict exists $section shares $name]} {
            return -code error "sizing: the sizing input has no entry comparator shares $name"
        }
    }
    foreach name [dict keys [dict get $section out_of_reach]] {
        if {![dict exists $section shares $name]} {
            return -code error "sizing: comparator out_of_reach names $name, which is no share"
        }
    }
    dict for {name point} [dict get $section points] {
        foreach key {process temp vdd res} {
            if {![dict exists $point $key]} {
                return -code error "sizing: comparator point $name has no $key"
            }
        }
        if {[dict get $point process] ni $kuslope::tables::corners} {
            return -code error "sizing: comparator point $name has the unknown process [dict get $point process]"
        }
        if {[dict get $point res] ni {typical low high}} {
            return -code error "sizing: comparator point $name has the unknown res corner [dict get $point res]"
        }
        number "comparator point $name vdd" [dict get $point vdd] 1.0 2.0
        number "comparator point $name temp" [dict get $point temp] -55 175
    }
    foreach key {typical low high} {
        if {![dict exists $section xhigh sheet $key]} {
            return -code error "sizing: the sizing input has no entry comparator xhigh sheet $key"
        }
        number "comparator xhigh sheet $key" [dict get $section xhigh sheet $key] 100 10000
    }
    foreach {key count} {width_loss 1 length_loss 1 head 1 tc1 2 tc2 1 head_tc 2} {
        if {![dict exists $section xhigh $key] || [llength [dict get $section xhigh $key]] != $count} {
            return -code error "sizing: the sizing input has no entry comparator xhigh $key of $count numbers"
        }
        foreach value [dict get $section xhigh $key] {
            number "comparator xhigh $key" $value -1e4 1e4
        }
    }
    return $section
}

# Operating point of one comparator at balance: tail, gm of the pair, the mirrors' gm and gds
proc kuslope::sizing::balance {section sizes process temp vdd} {
    set units [dict get $sizes tail_units]
    set ratio [dict get $sizes ratio]
    set tail [expr {$units * [dict get $section bias_ua] * 1e-6}]
    set half [expr {$tail / 2.0}]

    set pair [device nfet_01v8_lvt $process $temp [dict get $section pair] vds 0.5]
    dict set pair vgs [kuslope::tables::vgs_for_id $pair $half]
    set load [device pfet_01v8_lvt $process $temp [dict get $section load] vds 0.6]
    dict set load vgs [kuslope::tables::vgs_for_id $load $half]
    set sink [device nfet_01v8_lvt $process $temp [dict get $section sink] vds 0.6]
    dict set sink vgs [kuslope::tables::vgs_for_id $sink $half]
    set source [dict merge $load [dict create vds [expr {$vdd / 2.0}]]]
    set drain [dict merge $sink [dict create vds [expr {$vdd / 2.0}]]]
    set gds [expr {$ratio * ([kuslope::tables::lookup $source gds] + [kuslope::tables::lookup $drain gds])}]

    # Input switch on: two in series with the register near VDD/2 and the gate at VSS
    set input [device pfet_01v8_lvt $process $temp [dict get $section input] vgs [expr {$vdd / 2.0}] vds 0.1]
    set input_ohm [expr {2.0 * 0.1 / [id $input]}]

    # Off lvt pfet of the NOR with VDD across it, the idle leakage of each comparator
    set nor [device pfet_01v8_lvt $process $temp {w 0.84 l 0.35} vgs 0.0 vds [expr {min($vdd, 1.98)}]]

    dict create tail $tail gm [kuslope::tables::lookup $pair gm] gm_load [kuslope::tables::lookup $load gm] \
        gm_sink [kuslope::tables::lookup $sink gm] gds $gds input_ohm $input_ohm leak [id $nor]
}

# Node capacitances in fF
proc kuslope::sizing::comparator_nodes {section ratio} {
    set pair [dict get $section pair]
    set load [dict get $section load]
    set sink [dict get $section sink]
    set input [dict get $section input]
    set d1 [expr {(1 + $ratio) * [gate_fF $load] + [drain_fF $load] + [drain_fF $pair]}]
    set d2 [expr {2 * [gate_fF $load] + [drain_fF $load] + [drain_fF $pair]}]
    set d5 [expr {(1 + $ratio) * [gate_fF $sink] + [drain_fF $sink] + [drain_fF $load]}]
    set o1 [expr {$ratio * ([drain_fF $load] + [drain_fF $sink]) + [gate_fF {w 0.42 l 0.15}] + [gate_fF {w 0.84 l 0.35}] \
        + [drain_fF [dict get $section feedback]] + [drain_fF [dict get $section feedback_p]]}]
    set g1 [expr {[gate_fF $pair] + [drain_fF $input] + [drain_fF [dict get $section coarse_switch]] \
        + [drain_fF [dict get $section fine_switch]]}]
    dict create d1 $d1 d2 $d2 d5 $d5 o1 $o1 g1 $g1
}

# The same with the drawn cell's wiring on each node, from the extracted table where the
# sizing input names one
proc kuslope::sizing::drawn_nodes {section ratio} {
    set nodes [comparator_nodes $section $ratio]
    if {[dict exists $section extracted_table wiring_ff]} {
        dict for {node wiring} [dict get $section extracted_table wiring_ff] {
            if {[dict exists $nodes $node]} {
                dict set nodes $node [expr {[dict get $nodes $node] + $wiring}]
            }
        }
    }
    return $nodes
}

# Input of the NOR at which its pull-down and its lvt pull-up carry equal current
proc kuslope::sizing::nor_threshold {process temp vdd} {
    set low 0.0
    set high $vdd
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        set down [id [device nfet_01v8_lvt $process $temp {w 0.42 l 0.15} vgs $middle vds [expr {$vdd / 2.0}]]]
        set up [id [device pfet_01v8_lvt $process $temp {w 0.84 l 0.35} vgs [expr {$vdd - $middle}] vds [expr {$vdd / 2.0}]]]
        if {$down > $up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Time from the input crossing the zeroing level until o1 falls through the threshold.
# The pair splits its tail as tanh(gm x / tail), which is the weak-inversion form with
# the tables' gm at balance. Each output mirror stops sourcing or sinking within about
# 0.1 V of its rail, so o1 already leaves VDD while the input is still above the level.
proc kuslope::sizing::output_fall {op ratio capacitance rate vdd threshold} {
    set tail [dict get $op tail]
    set gm [dict get $op gm]
    set step 10e-12
    set time [expr {-0.3 / $rate}]
    set level $vdd
    while {$level > $threshold} {
        set difference [expr {$tail * tanh(-$gm * $rate * $time / $tail)}]
        set up [expr {$ratio * ($tail + $difference) / 2.0 * tanh(($vdd - $level) / 0.1)}]
        set down [expr {$ratio * ($tail - $difference) / 2.0 * tanh($level / 0.1)}]
        set level [expr {$level + ($up - $down) * $step / $capacitance}]
        set time [expr {$time + $step}]
        if {$time > 100e-9} {
            return -code error "sizing: o1 does not fall to the NOR threshold within 100 ns of the crossing"
        }
    }
    return $time
}

proc kuslope::sizing::comparator_point {spec sizes point} {
    set section [dict get $spec comparator]
    dict with point {}
    set ratio [dict get $sizes ratio]
    set tref [expr {[dict get $spec tref_ns] * 1e-9}]
    set rate [expr {$vdd / 2.0 / $tref}]
    set op [balance $section $sizes $process $temp $vdd]
    set nodes [comparator_nodes $section $ratio]

    # Delay: o1 falls from VDD to the NOR's threshold, behind the mirror nodes (the far
    # half passes two of them) and the input switch
    set integrate [output_fall $op $ratio [expr {[dict get $nodes o1] * 1e-15}] $rate $vdd [nor_threshold $process $temp $vdd]]
    set mirrors [expr {1e-15 * ([dict get $nodes d1] / [dict get $op gm_load] + [dict get $nodes d2] / [dict get $op gm_load] \
        + [dict get $nodes d5] / [dict get $op gm_sink]) / 2.0}]
    set switch [expr {[dict get $op input_ohm] * [dict get $nodes g1] * 1e-15}]
    set delay [expr {[dict get $section delay_fit] * ($integrate + $mirrors + $switch)}]
    set offset [expr {[dict get $section level_offset_pct] / 100.0}]
    set trip_pct [expr {100.0 * ($delay / $tref - $offset)}]

    # Mean current over a REF cycle: each comparator idles at its tail, is balanced while
    # zeroing and near the trip, and once past the trip the far half's mirror carries the
    # whole tail until the precharge; the two zeroing levels and the coarse level draw
    # through the whole cycle
    set tail [dict get $op tail]
    set balanced_ns [expr {[dict get $section coarse_ns] + [dict get $section fine_ns] + 2e9 * $delay}]
    set past_ns [expr {[dict get $section after_ns] - 1e9 * $delay}]
    set comparator [expr {$tail * (1.0 + ((0.5 + $ratio / 2.0) * $balanced_ns + $past_ns) / [dict get $section period_ns]) \
        + [dict get $op leak]}]
    set level_current [expr {$vdd / (2.0 * [divider_half $spec [dict get $section level_divider] $res $temp])}]
    set coarse_current [expr {$vdd / (2.0 * [divider_half $spec [dict get $section coarse_divider] $res $temp])}]
    set dividers [expr {2.0 * $level_current + $coarse_current}]
    set current [expr {1e6 * (2.0 * $comparator + $dividers)}]

    # Input capacitance: the input switches' channels and drains, and the pair's gate, whose
    # gate-source part the tail bootstraps while the pair is steered (register high)
    set channel [expr {2.0 * $kuslope::sizing::cox * [dict get $section input w] * [dict get $section input l]}]
    set fixed [expr {$channel + 3.0 * [drain_fF [dict get $section input]] + 2.0 * $kuslope::sizing::overlap * [dict get $section pair w]}]
    set gate [expr {2.0 / 3.0 * $kuslope::sizing::cox * [dict get $section pair w] * [dict get $section pair l]}]
    set cin {}
    foreach share {0.95 0.75 0.55} {
        set level [expr {$share * $vdd}]
        set steer [expr {1.0 / (1.0 + exp(-($level - $vdd / 2.0) / 0.05))}]
        dict set cin [format %.0f [expr {100 * $share}]] [expr {$fixed + $gate * (1.0 - 0.8 * $steer)}]
    }
    set slave [dict get $section slave_ff]
    set curvature [expr {([dict get $cin 95] + [dict get $cin 55] - 2.0 * [dict get $cin 75]) / 0.08}]
    set cin_pct [expr {100.0 * (($slave + [dict get $cin 75] + $curvature * 0.0625 / 3.0) / ($slave + [dict get $cin 75] + $curvature * 0.04 / 3.0) - 1.0)}]

    dict create delay_ns [expr {$delay * 1e9}] trip_pct $trip_pct trip_mv [expr {1e3 * ($offset * $vdd / 2.0 - $rate * $delay)}] \
        current_ua $current cin_95_ff [dict get $cin 95] cin_75_ff [dict get $cin 75] cin_55_ff [dict get $cin 55] \
        cin_pct $cin_pct tail_ua [expr {1e6 * $tail}] gm_us [expr {1e6 * [dict get $op gm]}] \
        gds_us [expr {1e6 * [dict get $op gds]}]
}

# The kit's mismatch of res_xhigh_po: sigma(dR/R) = coefficient / sqrt(W L), W and L in um
proc kuslope::sizing::xhigh_mismatch {} {
    variable xhigh_mm
    if {![info exists xhigh_mm]} {
        set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
        if {![file readable $path]} {
            return -code error "sizing: cannot read the kit's mismatch parameters $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\+\s*sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*(\S+)} $text -> value]} {
            return -code error "sizing: no sw_mm of res_xhigh_po in $path"
        }
        set xhigh_mm $value
    }
    return $xhigh_mm
}

# Offset left after zeroing, referred to the input, in V: the zeroing level, whose two
# resistors each vary by the kit's mismatch, and the output node's offset over the loop gain
proc kuslope::sizing::comparator_sigma {spec sizes} {
    set section [dict get $spec comparator]
    set divider [dict get $section level_divider]
    set vdd [dict get $spec vdd]
    set resistor [expr {[xhigh_mismatch] / sqrt([dict get $divider w] * [dict get $divider l])}]
    set level [expr {$vdd / 2.0 * sqrt(2.0) * $resistor / 2.0}]
    set op [balance $section $sizes tt 27 $vdd]
    set gain [expr {[dict get $sizes ratio] * [dict get $op gm] / [dict get $op gds]}]
    set output [expr {[sigma_vt 0.84 0.35] / $gain}]
    expr {sqrt($level * $level + $output * $output)}
}

# A share that no candidate meets stops the step, unless the sizing input records it as out
# of reach (with the study's best figure); then the candidate nearest to it is kept.
proc kuslope::sizing::size_comparator {spec} {
    set section [comparator_spec $spec]
    set shares [dict get $section shares]
    set reach [dict get $section out_of_reach]
    set best {}
    set failures {}
    foreach units [dict get $section tail_units] {
        foreach ratio [dict get $section ratio] {
            set sizes [dict create tail_units $units ratio $ratio]
            set figures {}
            set worst [dict create corner_pct 0 current_ua 0 cin_pct 0]
            set misses {}
            dict for {name point} [dict get $section points] {
                set result [comparator_point $spec $sizes $point]
                dict set figures $name $result
            }
            foreach share {corner_pct current_ua cin_pct} figure {trip_pct current_ua cin_pct} {
                set magnitudes [dict map {name result} $figures {dict create value [expr {abs([dict get $result $figure])}]}]
                set at [worst_point $magnitudes value 1]
                dict set worst $share [dict get $magnitudes $at value]
                dict set worst ${share}_at $at
                if {[dict get $worst $share] > [dict get $shares $share]} {
                    dict set misses $share $at
                }
            }
            set sigma [comparator_sigma $spec $sizes]
            set mismatch [expr {300.0 * $sigma / ([dict get $spec vdd] / 2.0)}]
            dict set worst mismatch_pct $mismatch
            if {$mismatch > [dict get $shares mismatch_pct]} {
                dict set misses mismatch_pct tt
            }
            set blocking [dict filter $misses script {share at} {expr {![dict exists $reach $share]}}]
            if {[dict size $blocking] > 0} {
                dict for {share at} $blocking {
                    lappend failures [list $share $at $units $ratio]
                }
                continue
            }
            # Nearest to the slope shares first, then the lower current
            set cost [expr {[dict get $worst corner_pct] + $mismatch}]
            if {$best eq "" || $cost < [dict get $best cost] - 1e-6 ||
                    (abs($cost - [dict get $best cost]) <= 1e-6 && [dict get $worst current_ua] < [dict get $best worst current_ua])} {
                set best [dict create sizes $sizes figures $figures worst $worst misses $misses cost $cost sigma_mv [expr {1e3 * $sigma}]]
            }
        }
    }
    if {$best eq ""} {
        lassign [lindex $failures 0] share at units ratio
        return -code error "sizing: size_comparator finds no tail and mirror ratio that meets the $share share\
            ([dict get $shares $share]) at $at; the first candidate tried, $units tail units and ratio $ratio, misses it there"
    }
    return $best
}

# SET_S width: the slave's zeroing starts start_ns after SET_S rises, and when it ends the
# input gate, charged to the zeroing level, joins the precharged register and pulls it
# down by charge sharing, with half the channel charge of the two input switches. The precharge must then bring it back within write_start_mv of
# VDD before SET_S falls, at every point; the width is rounded up to 5 ns.
proc kuslope::sizing::set_width {spec regs} {
    set section [comparator_spec $spec]
    set nodes [comparator_nodes $section 1]
    set gate [expr {[dict get $nodes g1] * 1e-15}]
    set cap [dict get $regs cap_unit]
    set pre [dict get $regs pre_slave]
    set zeroing [expr {[dict get $section start_ns] + [dict get $section coarse_ns] + [dict get $section fine_ns]}]
    set settle [expr {[dict get $section write_start_mv] / 1000.0}]
    set figures {}
    set longest 0.0
    dict for {name point} [dict get $section points] {
        dict with point {}
        set mim [dict get {typical nom low low high high} $res]
        set register [expr {[kuslope::design::mim_fF [dict get $cap w] [dict get $cap l] $mim] * (1 + [dict get $spec parasitic slave]) * 1e-15}]
        set level [expr {$vdd / 2.0 * (1.0 + [dict get $section level_offset_pct] / 100.0)}]
        set channel [expr {2.0 * $kuslope::sizing::cox * [dict get $section input w] * [dict get $section input l] * ($vdd - 0.45) * 1e-15 / 2.0}]
        set kick [expr {(($vdd - $level) * $gate + $channel) / ($register + $gate)}]
        set time [expr {1e9 * [recharge_time $pre $process $temp $vdd $register [expr {$vdd - $kick}] $settle]}]
        dict set figures $name [dict create kick_mv [expr {1000.0 * $kick}] recharge_ns $time]
        set longest [expr {max($longest, $time)}]
    }
    set width [expr {5.0 * ceil(($zeroing + $longest) / 5.0)}]
    dict create set_min_ns [format %.0f $width] zeroing_ns $zeroing figures $figures
}

# Zeroing loop: the comparator is a unity-gain follower onto the stored gate. o1 drives the
# store through the feedback switch as a current, so the store sets the dominant pole and
# the switch only splits o1's own capacitance off (a pole at 1/(R C_o1)). The mirror nodes
# give the other poles, the far half of the pair through two of them.
proc kuslope::sizing::loop_point {spec sizes store feedback point} {
    set section [dict get $spec comparator]
    dict with point {}
    set ratio [dict get $sizes ratio]
    set op [balance $section $sizes $process $temp $vdd]
    set nodes [drawn_nodes $section $ratio]
    set capacitance [expr {([kuslope::design::mim_fF $store $store] + [dict get $nodes o1]) * 1e-15}]
    set transconductance [expr {$ratio * [dict get $op gm]}]
    set gain [expr {$transconductance / [dict get $op gds]}]
    set ugf [expr {$transconductance / (2.0 * acos(-1) * $capacitance)}]

    # The feedback switch is the nlvt in parallel with two plvt in series
    set level [expr {$vdd / 2.0}]
    set switch [device nfet_01v8_lvt $process $temp $feedback vgs [expr {$vdd - $level}] vds 0.1]
    set p_side [device pfet_01v8_lvt $process $temp [dict get $section feedback_p] vgs $level vds 0.1]
    set switch_ohm [expr {0.1 / ([id $switch] + [id $p_side] / 2.0)}]
    set poles [dict create \
        d1 [expr {[dict get $op gm_load] / (2.0 * acos(-1) * [dict get $nodes d1] * 1e-15)}] \
        d2 [expr {[dict get $op gm_load] / (2.0 * acos(-1) * [dict get $nodes d2] * 1e-15)}] \
        d5 [expr {[dict get $op gm_sink] / (2.0 * acos(-1) * [dict get $nodes d5] * 1e-15)}] \
        switch [expr {1.0 / (2.0 * acos(-1) * $switch_ohm * [dict get $nodes o1] * 1e-15)}]]
    set degrees [expr {180.0 / acos(-1)}]
    set lag [expr {0.5 * atan($ugf / [dict get $poles d1]) + 0.5 * (atan($ugf / [dict get $poles d2]) + atan($ugf / [dict get $poles d5])) \
        + atan($ugf / [dict get $poles switch])}]
    set margin [expr {90.0 - $degrees * $lag}]

    # Charge of the feedback switch's channel, half of it left on the store when it opens
    set charge [expr {$kuslope::sizing::cox * [dict get $feedback w] * [dict get $feedback l] * max($vdd - $level - 0.45, 0) / 2.0 \
        + $kuslope::sizing::overlap * [dict get $feedback w] * $vdd}]
    set injection [expr {$charge / [kuslope::design::mim_fF $store $store]}]
    dict create loop_gain_db [expr {20.0 * log10($gain)}] ugf_mhz [expr {$ugf / 1e6}] pm_deg $margin \
        settle_ns [expr {1e9 / (2.0 * acos(-1) * $ugf)}] injection_mv [expr {1e3 * $injection}]
}

# The point whose figure is largest (sense 1) or least (sense -1); of equal figures the
# name that sorts first wins, so the order of the points does not matter
proc kuslope::sizing::worst_point {figures key sense} {
    set best {}
    foreach name [lsort [dict keys $figures]] {
        set value [expr {$sense * [dict get $figures $name $key]}]
        if {$best eq "" || $value > [lindex $best 1] + 1e-12} {
            set best [list $name $value]
        }
    }
    return [lindex $best 0]
}

proc kuslope::sizing::size_stabiliser {spec comparator} {
    set section [comparator_spec $spec]
    set shares [dict get $section shares]
    set sizes [dict get $comparator sizes]
    set feedback [dict get $section feedback]
    set window [expr {[dict get $section coarse_ns] + [dict get $section fine_ns]}]
    set nearest {}
    foreach store [lsort -real [dict get $section store]] {
        set figures {}
        dict for {name point} [dict get $section points] {
            dict set figures $name [loop_point $spec $sizes $store $feedback $point]
        }
        set least [worst_point $figures pm_deg -1]
        set slowest [worst_point $figures settle_ns 1]
        set largest [worst_point $figures injection_mv 1]
        set fail {}
        if {[dict get $figures $least pm_deg] < [dict get $shares margin_deg]} {
            set fail [list margin_deg $least [format "a phase margin of %.1f degrees against %s" \
                [dict get $figures $least pm_deg] [dict get $shares margin_deg]]]
        } elseif {[dict get $figures $slowest settle_ns] * [dict get $shares settle_tau] > $window} {
            set fail [list settle_tau $slowest [format "a loop time constant of %.2f ns, %s of which exceed the %.0f ns of zeroing" \
                [dict get $figures $slowest settle_ns] [dict get $shares settle_tau] $window]]
        } elseif {[dict get $figures $largest injection_mv] > [dict get $shares injection_mv]} {
            set fail [list injection_mv $largest [format "%.2f mV of switch charge on the store against %s mV" \
                [dict get $figures $largest injection_mv] [dict get $shares injection_mv]]]
        }
        if {$fail eq ""} {
            return [dict create store [dict create w $store l $store] feedback $feedback figures $figures]
        }
        set nearest $fail
    }
    lassign $nearest share at words
    return -code error "sizing: size_stabiliser finds no store from [lindex [lsort -real [dict get $section store]] 0] to\
        [lindex [lsort -real [dict get $section store]] end] um that meets $share at $at; the largest gives $words"
}

proc kuslope::sizing::comparator_report {comparator stabiliser} {
    set sizes [dict get $comparator sizes]
    set lines [list "" [format "comparator: %d tail units, output mirror %d:1, offset sigma %.2f mV after zeroing" \
        [dict get $sizes tail_units] [dict get $sizes ratio] [dict get $comparator sigma_mv]]]
    lappend lines "point delay_ns trip_pct trip_mv current_ua cin_95_ff cin_75_ff cin_55_ff cin_pct loop_gain_db ugf_mhz pm_deg injection_mv"
    dict for {name figures} [dict get $comparator figures] {
        set loop [dict get $stabiliser figures $name]
        lappend lines [format "%s %.3f %.3f %.2f %.2f %.2f %.2f %.2f %.3f %.1f %.1f %.1f %.2f" $name \
            [dict get $figures delay_ns] [dict get $figures trip_pct] [dict get $figures trip_mv] [dict get $figures current_ua] \
            [dict get $figures cin_95_ff] [dict get $figures cin_75_ff] [dict get $figures cin_55_ff] [dict get $figures cin_pct] \
            [dict get $loop loop_gain_db] [dict get $loop ugf_mhz] [dict get $loop pm_deg] [dict get $loop injection_mv]]
    }
    dict for {share at} [dict get $comparator misses] {
        lappend lines "misses the $share share at $at (out of reach in the sizing input)"
    }
    return $lines
}

# PREDICTION AGAINST THE STUDY
# make check-sizing runs the study on the design file's comparator block at the study's
# points and compares delay, current and phase margin with the prediction for the same
# sizes. Each miss is a row sizing:comparator:POINT:FIGURE on signoff/pending.

namespace eval kuslope::comparator {
    variable limits {delay_ns {relative 0.15} current_ua {relative 0.15} pm_deg {absolute 10.0}}
    variable simulated_names {delay_ns delay_slave_ns current_ua current_ua pm_deg pm_deg}
}

proc kuslope::comparator::predict {spec design tables} {
    kuslope::tables::use $tables
    check $design
    # The study runs the schematic, so its margin is predicted without the drawn cell's wiring
    dict unset spec comparator extracted_table
    set sizes [dict create tail_units [dict get $design comparator tail units] ratio [dict get $design comparator ratio]]
    set store [dict get $design stabiliser store w]
    set feedback [dict get $design stabiliser feedback]
    set section [kuslope::sizing::comparator_spec $spec]
    set predicted {}
    dict for {name point} [dict get $section points] {
        set figures [kuslope::sizing::comparator_point $spec $sizes $point]
        set loop [kuslope::sizing::loop_point $spec $sizes $store $feedback $point]
        dict set predicted $name [dict create delay_ns [dict get $figures delay_ns] \
            current_ua [dict get $figures current_ua] pm_deg [dict get $loop pm_deg]]
    }
    return $predicted
}

# Figures of one attempt from the study's figures.csv: point to figure to value, and the
# error rows as point to message
proc kuslope::comparator::read_study {path attempt} {
    if {![file readable $path]} {
        return -code error "comparator: cannot read the study's figures $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "attempt,point,figure,value"} {
        return -code error "comparator: $path does not start with the study's header"
    }
    set figures {}
    set errors {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),([^,]+),([^,]+),(.*)$} $line -> row point figure value]} {
            return -code error "comparator: $path has the unreadable row '$line'"
        }
        if {$row ne $attempt} {
            continue
        }
        if {[string match *_error $figure]} {
            dict lappend errors $point [string trim $value \"]
        } elseif {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "comparator: $path gives $figure at $point as '$value'"
        } else {
            dict set figures $point $figure $value
        }
    }
    return [dict create figures $figures errors $errors]
}

proc kuslope::comparator::compare {points predicted study pending} {
    variable limits
    variable simulated_names
    variable sigma_key
    set lines [list [format "%-14s %8s %8s %7s  %8s %8s %7s  %7s %7s %6s" point \
        "pred ns" "sim ns" "diff %" "pred uA" "sim uA" "diff %" "pred deg" "sim deg" "diff"]]
    set failures {}
    set misses {}
    set compared {}
    foreach name $points {
        if {[dict exists $study errors $name]} {
            lappend failures "$name: the study run failed: [join [dict get $study errors $name] {; }]"
            continue
        }
        if {![dict exists $predicted $name]} {
            lappend failures "$name: no prediction"
            continue
        }
        set row [format %-14s $name]
        set complete 1
        set pairs {}
        foreach {figure simulated_name} $simulated_names {
            if {![dict exists $study figures $name $simulated_name]} {
                lappend failures "$name: the study gives no $simulated_name"
                set complete 0
                continue
            }
            if {![dict exists $predicted $name $figure]} {
                lappend failures "$name: the prediction has no $figure"
                set complete 0
                continue
            }
            dict set pairs $figure [list [dict get $predicted $name $figure] [dict get $study figures $name $simulated_name]]
        }
        if {!$complete} {
            continue
        }
        dict set compared $name 1
        dict for {figure pair} $pairs {
            lassign $pair value simulated
            lassign [dict get $limits $figure] kind limit
            if {$kind eq "relative"} {
                if {!($simulated > 0)} {
                    lappend failures "$name: the simulated $figure is $simulated"
                    set difference inf
                } else {
                    set difference [expr {($value - $simulated) / $simulated}]
                }
                append row [format " %8.3f %8.3f %+7.1f " $value $simulated [expr {100 * $difference}]]
            } else {
                set difference [expr {$value - $simulated}]
                append row [format " %7.1f %7.1f %+6.1f" $value $simulated $difference]
            }
            if {abs($difference) > $limit} {
                dict set misses sizing:comparator:$name:$figure [format "predicted %.3f, study %.3f" $value $simulated]
            }
        }
        lappend lines $row
    }
    if {[dict size $misses]} {
        lappend lines "" "misses:"
    }
    dict for {key words} $misses {
        lappend lines "$key  $words"
        if {![dict exists $pending $key]} {
            lappend failures "$key is a miss that signoff/pending does not list"
        }
    }
    foreach key [dict keys $pending sizing:comparator:*] {
        if {$key eq $sigma_key} {
            continue                       ;# judged by compare_sigma
        }
        if {![regexp {^sizing:comparator:([^:]+):(\w+)$} $key -> name figure] || $name ni $points || ![dict exists $limits $figure]} {
            lappend failures "$key in signoff/pending names no point and figure of the comparator check"
        } elseif {[dict exists $compared $name] && ![dict exists $misses $key]} {
            lappend failures "$key is listed but met: drop it"
        }
    }
    return [dict create lines $lines failures $failures misses [dict size $misses] points [llength $points]]
}

# TRIP SIGMA AGAINST THE MISMATCH SAMPLES
# The zeroed offset of comparator_sigma against the spread of the trip over the last
# signoff run's samples at tt, from its spec/values.csv. sigma_rows are the limits file's
# rows of the figure trip.trip_mv.

namespace eval kuslope::comparator {
    variable sigma_key sizing:comparator:tt:trip_sigma_mv
    variable sigma_rows {trip trip_mc}
    variable sigma_samples 40
    variable sigma_factor 1.5
}

proc kuslope::comparator::predict_sigma {spec design tables} {
    kuslope::tables::use $tables
    check $design
    set sizes [dict create tail_units [dict get $design comparator tail units] ratio [dict get $design comparator ratio]]
    expr {1e3 * [kuslope::sizing::comparator_sigma $spec $sizes]}
}

# Sigma of the trip in mV and the sample count. signoff writes a row with statistic 3sigma as
# two values, mean less and plus three sigma, at "tt, 3sigma of N samples"; a row without a
# statistic gives each sample at "tt sample N".
proc kuslope::comparator::read_trip_sigma {path} {
    variable sigma_rows
    variable sigma_samples
    if {![file readable $path]} {
        return -code error "cannot read the signoff values $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "$path does not start with signoff's header"
    }
    set samples {}
    set bounds {}
    set count 0
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]*),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            return -code error "$path has the unreadable row '$line'"
        }
        if {$row ni $sigma_rows} {
            continue
        }
        set where [string trim $where \"]
        if {[regexp {^tt[ _]sample[ _](\d+)$} $where -> seed]} {
            set kind sample
        } elseif {[regexp {^tt, 3sigma of (\d+) samples$} $where -> count]} {
            set kind bound
        } else {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            return -code error "$path gives $row at $where as '$value'"
        }
        if {$unit ne "mV"} {
            return -code error "$path gives $row at $where in '$unit', not mV"
        }
        if {$kind eq "sample"} {
            dict set samples $seed $value
        } else {
            lappend bounds $value
        }
    }

    if {[dict size $samples]} {
        set count [dict size $samples]
    } elseif {[llength $bounds] == 0} {
        return -code error "$path holds no trip samples at tt"
    } elseif {[llength $bounds] != 2} {
        return -code error "$path gives [llength $bounds] three-sigma bounds of the trip at tt, not 2"
    }
    if {$count < $sigma_samples} {
        return -code error "$path holds $count trip samples at tt, where $sigma_samples are needed"
    }

    if {[dict size $samples] == 0} {
        return [list [expr {abs([lindex $bounds 1] - [lindex $bounds 0]) / 6.0}] $count]
    }
    set values [dict values $samples]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $sigma $count]
}

# Adds the sigma's row, miss and failures to a result of compare
proc kuslope::comparator::compare_sigma {result predicted values pending} {
    variable sigma_key
    variable sigma_factor
    set lines [dict get $result lines]
    set failures [dict get $result failures]
    if {[catch {read_trip_sigma $values} found]} {
        dict lappend result failures "trip sigma: $found"
        return $result
    }
    lassign $found simulated count
    if {!($simulated > 0) || !($predicted > 0)} {
        dict lappend result failures [format "trip sigma: predicted %s mV, %d samples %s mV, where both must be above 0" \
            $predicted $count $simulated]
        return $result
    }

    # The sigma's line goes under the table, its miss at the end with the others
    set ratio [expr {$predicted / $simulated}]
    set words [format "predicted %.3f mV, %d samples %.3f mV" $predicted $count $simulated]
    set at [lsearch -exact $lines ""]
    set lines [linsert $lines [expr {$at < 0 ? "end" : $at}] "" [format "trip sigma at tt: %s, ratio %.2f" $words $ratio]]
    if {$ratio > $sigma_factor || $ratio < 1.0 / $sigma_factor} {
        if {[lsearch -exact $lines "misses:"] < 0} {
            lappend lines "" "misses:"
        }
        lappend lines "$sigma_key  $words"
        dict incr result misses
        if {![dict exists $pending $sigma_key]} {
            lappend failures "$sigma_key is a miss that signoff/pending does not list"
        }
    } elseif {[dict exists $pending $sigma_key]} {
        lappend failures "$sigma_key is listed but met: drop it"
    }
    dict set result lines $lines
    dict set result failures $failures
    return $result
}

proc kuslope::comparator::check_text {result} {
    set lines [dict get $result lines]
    set failures [dict get $result failures]
    if {[llength $failures]} {
        lappend lines ""
        foreach failure $failures {
            lappend lines "check-comparator: $failure"
        }
        lappend lines "check-comparator: failed, [llength $failures] problem[expr {[llength $failures] == 1 ? "" : "s"}]"
        return [list 1 [join $lines \n]]
    }
    lappend lines "" "check-comparator: [dict get $result points] points, [dict get $result misses] misses, all listed"
    return [list 0 [join $lines \n]]
}
