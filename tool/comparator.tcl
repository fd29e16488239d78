namespace eval kuslope::comparator {
    namespace export netlist check

    # Entries of the comparator and stabiliser sections, each {w l} in um unless named
    variable devices {
        comparator {pair load sink input zero}
        stabiliser {store feedback decouple}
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
    size $design stabiliser divider
    foreach name {bias_ua} {
        set value [dict get $design comparator $name]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "comparator: comparator $name is not a positive number"
        }
    }
    return $design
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

proc kuslope::comparator::netlist {design} {
    check $design
    set pair [size $design comparator pair]
    set load [size $design comparator load]
    set sink [size $design comparator sink]
    set input [size $design comparator input]
    set zero [size $design comparator zero]
    set tail [size $design comparator tail]
    set ratio [dict get $design comparator ratio]
    set store [size $design stabiliser store]
    set feedback [size $design stabiliser feedback]
    set decouple [size $design stabiliser decouple]
    set divider [size $design stabiliser divider]
    set logic_n {w 0.42 l 0.15}
    set logic_p {w 0.42 l 0.15}
    set nor_p {w 0.84 l 0.15}

    set lines [list "* Chosen comparator block, written by tool/comparator.tcl from the design file" ""]
    lappend lines ".subckt zeroed vdd vss in level coarse zc zf out nb g2 g2store"
    lappend lines [device_line XO1 zp1 zc vdd vdd pfet $logic_p] [device_line XO2 zn zf zp1 vdd pfet $logic_p]
    lappend lines [device_line XO3 zn zc vss vss nfet $logic_n] [device_line XO4 zn zf vss vss nfet $logic_n]
    lappend lines [device_line XO5 zany zn vdd vdd pfet $logic_p] [device_line XO6 zany zn vss vss nfet $logic_n]
    lappend lines [device_line XTI1 in zany mid vdd plvt $input] [device_line XTI2 mid zany g1 vdd plvt $input]
    lappend lines [device_line XTM coarse zany mid vss nlvt $zero]
    lappend lines [device_line XZC coarse zc g1 vss nlvt $zero] [device_line XZF level zf g1 vss nlvt $zero]
    lappend lines [device_line XM1 d1 g1 t vss nlvt $pair] [device_line XM2 d2 g2 t vss nlvt $pair]
    lappend lines [device_line XM3 d1 d1 vdd vdd plvt $load] [device_line XM4 d2 d2 vdd vdd plvt $load]
    lappend lines [device_line XM5 d5 d2 vdd vdd plvt $load]
    lappend lines {*}[units XM6_ $ratio o1 d1 vdd vdd plvt $load]
    lappend lines [device_line XM7 d5 d5 vss vss nlvt $sink]
    lappend lines {*}[units XM8_ $ratio o1 d5 vss vss nlvt $sink]
    lappend lines {*}[units XT [dict get $tail units] t nb vss vss nfet $tail]
    lappend lines [device_line XF o1 zany g2store vss nlvt $feedback]
    lappend lines "XCZ g2store vss sky130_fd_pr__cap_mim_m3_1 w=[dict get $store w] l=[dict get $store l]"
    lappend lines [device_line XN1a o2 o1 vss vss nlvt $logic_n] [device_line XN1b o2 zany vss vss nfet $logic_n]
    lappend lines [device_line XP1a p1 zany vdd vdd pfet $nor_p] "XP1b o2 o1 p1 vdd plvt w=0.84 l=0.35"
    lappend lines "XI2P o3 o2 vdd vdd pfet w=0.84 l=0.15" [device_line XI2N o3 o2 vss vss nfet $logic_n]
    lappend lines "XI3P out o3 vdd vdd pfet w=0.84 l=0.15" [device_line XI3N out o3 vss vss nfet $logic_n]
    lappend lines ".ends" ""

    set half "sky130_fd_pr__res_xhigh_po_0p35 l=[dict get $divider l]"
    set cap "sky130_fd_pr__cap_mim_m3_1 w=[dict get $decouple w] l=[dict get $decouple l]"
    lappend lines ".subckt cmpblock vdd vss vcap_m vcap_s zc zf nb out_m out_s loop_out loop_in level"
    lappend lines "XB nb nb vss vss nfet w=[dict get $tail w] l=[dict get $tail l]"
    lappend lines "XR1 vdd level vss $half" "XR2 level vss vss $half" "XCL level vss $cap"
    lappend lines "XR3 vdd coarse vss $half" "XR4 coarse vss vss $half" "XCC coarse vss $cap"
    lappend lines "XCM vdd vss vcap_m level coarse zc zf out_m nb g2m g2m zeroed"
    lappend lines "XCS vdd vss vcap_s level coarse zc zf out_s nb loop_in loop_out zeroed"
    lappend lines ".ends"
    return [join $lines \n]
}
