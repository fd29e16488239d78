namespace eval kuslope::bias {
    namespace export netlist

    # Device kinds of the bias cell: table name and the wrapper of the study's devices.spice
    variable kinds {
        vgs          {device nfet_01v8_lvt wrapper nlvt}
        follower     {device nfet_01v8 wrapper nfet}
        mirror       {device pfet_01v8_lvt wrapper plvt}
        sense_up     {device pfet_01v8 wrapper pfet}
        sense_down   {device nfet_01v8 wrapper nfet}
        injector     {device nfet_01v8 wrapper nfet}
        compensation {device nfet_01v8 wrapper nfet}
    }
}

# SIZING INPUT

proc kuslope::sizing::bias_size {section name} {
    if {![dict exists $section $name] || [catch {dict size [dict get $section $name]}]} {
        return -code error "sizing: the sizing input has no entry bias $name"
    }
    foreach side {w l} {
        if {![dict exists $section $name $side]} {
            return -code error "sizing: the sizing input has no entry bias $name $side"
        }
        number "bias $name $side" [dict get $section $name $side] 0.15 100
    }
    return [dict get $section $name]
}

proc kuslope::sizing::bias_count {where value} {
    if {![string is integer -strict $value] || $value < 1 || $value > 16} {
        return -code error "sizing: $where = '$value' is not a whole number from 1 to 16"
    }
}

proc kuslope::sizing::bias_spec {spec} {
    if {![dict exists $spec bias] || [catch {dict size [dict get $spec bias]}]} {
        return -code error "sizing: the sizing input has no dict bias"
    }
    set section [dict get $spec bias]
    foreach {key low high} {target_ua 0.01 100 headroom 0 1 startup_share 0 1} {
        if {![dict exists $section $key]} {
            return -code error "sizing: the sizing input has no entry bias $key"
        }
        number "bias $key" [dict get $section $key] $low $high
    }
    if {![dict exists $section output_units]} {
        return -code error "sizing: the sizing input has no entry bias output_units"
    }
    bias_count "bias output_units" [dict get $section output_units]
    foreach name {follower mirror sense_up sense_down injector compensation} {
        bias_size $section $name
    }

    foreach side {w l units} {
        if {![dict exists $section vgs $side] || [llength [dict get $section vgs $side]] == 0} {
            return -code error "sizing: the sizing input has no entry bias vgs $side"
        }
    }
    foreach side {w l} {
        foreach value [dict get $section vgs $side] {
            number "bias vgs $side" $value 0.15 100
        }
    }
    foreach value [dict get $section vgs units] {
        bias_count "bias vgs units" $value
    }

    foreach key {w grid l_max} {
        if {![dict exists $section resistor $key]} {
            return -code error "sizing: the sizing input has no entry bias resistor $key"
        }
    }
    number "bias resistor grid" [dict get $section resistor grid] 0.001 10
    number "bias resistor l_max" [dict get $section resistor l_max] 1 10000
    if {[catch {kuslope::comparator::divider_model [dict get $section resistor w]} message]} {
        return -code error "sizing: bias resistor w: [string map {"comparator: " ""} $message]"
    }
    return $section
}

# ONE POINT
# The cell settles where I = VGS(I) / R: VGS of the VGS device at its share of I,
# R of the resistor at the point's res corner and temperature. The fixed point
# contracts by about 1 / (gm R), near 0.1, so plain substitution converges.

proc kuslope::sizing::bias_fail {constraint words} {
    return -code error -errorcode [list KUSLOPE BIAS $constraint] $words
}

proc kuslope::sizing::bias_device {name process temp sizes args} {
    set kind [dict get $kuslope::bias::kinds $name device]
    device $kind $process $temp $sizes {*}$args
}

# VGS at a current, or a lookup failure
proc kuslope::sizing::bias_vgs {point current} {
    if {[catch {kuslope::tables::vgs_for_id $point $current} vgs]} {
        bias_fail lookup "[dict get $point device] [dict get $point w]/[dict get $point l]\
            finds no VGS for [format %.4g [expr {1e6 * $current}]] uA: $vgs"
    }
    return $vgs
}

# Diode-connected device: VDS equals VGS
proc kuslope::sizing::bias_diode {point current} {
    set vgs 0.6
    for {set k 0} {$k < 4} {incr k} {
        set vgs [bias_vgs [dict replace $point vds $vgs] $current]
    }
    return $vgs
}

# Current of a mirror leg at vds against the diode's, at the diode's VSG
proc kuslope::sizing::bias_copy {mirror vsg vds} {
    set least [tcl::mathfunc::min {*}[dict get [kuslope::tables::load [dict get $mirror device] [dict get $mirror corner]] vds]]
    set point [dict replace $mirror vgs $vsg vsb 0]
    expr {[id [dict replace $point vds [expr {max($vds, $least)}]]] / [id [dict replace $point vds $vsg]]}
}

proc kuslope::sizing::bias_resistance {spec resistor res temp} {
    divider_half $spec [dict create w [dict get $resistor w] l [dict get $resistor l]] $res $temp
}

proc kuslope::sizing::bias_point {spec sizes point {tempered 1}} {
    set section [dict get $spec bias]
    dict with point {}
    set vgs_sizes [dict get $sizes vgs]
    set units [dict get $vgs_sizes units]
    set follower [bias_device follower $process $temp [dict get $sizes follower]]
    set mirror [bias_device mirror $process $temp [dict get $sizes mirror]]
    set first [bias_device vgs $process $temp $vgs_sizes vsb 0]
    set top [vsb_top nfet_01v8 $process]
    set least [tcl::mathfunc::min {*}[dict get [kuslope::tables::load nfet_01v8 $process] vds]]

    # ngspice drops the kit's tc1 and tc2 on the xhigh body, which is an r= expression,
    # so the simulator holds R at its 25 C value. The untempered figure is the one to
    # compare with a simulation and is not checked; the tempered one is the silicon's.
    set at [expr {$tempered ? $temp : 25.0}]
    set resistance [bias_resistance $spec [dict get $sizes resistor] $res $at]

    set current [expr {[dict get $section target_ua] * 1e-6}]
    set follow 1.0
    set returned 1.0
    set converged 0
    for {set k 0} {$k < 50} {incr k} {
        set vgs [bias_vgs [dict replace $first vds $follow] [expr {$current * $returned / $units}]]
        set next [expr {$vgs / $resistance}]
        set vsg [bias_diode $mirror $next]
        set across [expr {max($vdd - $vsg - $vgs, $least)}]
        set lift [bias_vgs [dict replace $follower vds $across vsb [expr {min($vgs, $top)}]] $next]
        set follow [expr {$vgs + $lift}]
        set returned [bias_copy $mirror $vsg [expr {$vdd - $follow}]]
        if {abs($next - $current) <= 1e-7 * $current} {
            set current $next
            set converged 1
            break
        }
        set current $next
    }
    if {!$converged} {
        bias_fail convergence "I = VGS/R does not settle in 50 steps (last [format %.4g [expr {1e6 * $current}]] uA)"
    }

    # Output into the comparator's diode, with the mirror's copy at the diode's voltage
    set units_out [dict get $sizes output units]
    set diode [dict create device nfet_01v8 corner $process temp $temp vsb 0 {*}[dict get $spec comparator tail]]
    set output [expr {$units_out * $current}]
    for {set k 0} {$k < 3} {incr k} {
        set load [bias_diode $diode $output]
        set output [expr {$units_out * $current * [bias_copy $mirror $vsg [expr {$vdd - $load}]]}]
    }

    set figures [dict create current_ua [expr {1e6 * $output}] supply_ua [expr {2e6 * $current}] \
        vgs_v $vgs follow_v $follow vsg_v $vsg r_kohm [expr {1e-3 * $resistance}]]
    if {!$tempered} {
        return $figures
    }

    # Headroom of the follower, of the mirror leg into the VGS device's drain and of the output
    set headroom [dict get $section headroom]
    foreach {constraint value what} [list \
            follower [expr {$vdd - $vsg - $vgs}] "the follower" \
            mirror [expr {$vdd - $follow}] "the mirror leg into the VGS device" \
            output [expr {$vdd - $load}] "the output into the comparator's diode"] {
        if {$value < $headroom} {
            bias_fail $constraint [format "%s has %.3f V across it, %.3f V wanted" $what $value $headroom]
        }
    }

    # Startup sense in the on state: the pull-up runs from the mirror gate with the VGS
    # device's drain on its gate, so it is off or deep in weak inversion
    set gate [expr {$vdd - $vsg - $follow}]
    set up [bias_device sense_up $process $temp [dict get $sizes sense_up] \
        vgs [expr {max($gate, 0.0)}] vds [expr {$vdd - $vsg}] vsb [expr {min($vsg, [vsb_top pfet_01v8 $process])}]]
    set startup [id $up]
    set down [bias_device sense_down $process $temp [dict get $sizes sense_down] vgs $follow vds 0.1]
    set share [dict get $section startup_share]
    if {$startup > $share * $current || 10.0 * $startup > [id $down]} {
        bias_fail startup [format "the sense pull-up draws %.2f nA in the on state against %.2f nA allowed and a pull-down of %.2f nA" \
            [expr {1e9 * $startup}] [expr {1e9 * $share * $current}] [expr {1e9 * [id $down]}]]
    }

    dict merge $figures [dict create supply_ua [expr {2e6 * ($current + $startup)}] startup_na [expr {1e9 * $startup}]]
}

# CHOICE

# Resistor length on the grid that gives the target output at tt, 27 C and the design's
# supply. R is linear in L; the output goes nearly as 1/R, so a few rescalings settle it.
proc kuslope::sizing::bias_length {spec section vgs} {
    set target [dict get $section target_ua]
    set w [dict get $section resistor w]
    set short [bias_resistance $spec [dict create w $w l 10.0] typical 27]
    set slope [expr {([bias_resistance $spec [dict create w $w l 20.0] typical 27] - $short) / 10.0}]
    set typical [dict create process tt temp 27 vdd [dict get $spec vdd] res typical]

    set core [expr {$target * 1e-6 / [dict get $section output_units]}]
    set first [bias_device vgs tt 27 $vgs vsb 0 vds 1.0]
    set resistance [expr {[bias_vgs $first [expr {$core / [dict get $vgs units]}]] / $core}]
    for {set k 0} {$k < 4} {incr k} {
        set l [expr {10.0 + ($resistance - $short) / $slope}]
        if {$l > [dict get $section resistor l_max]} {
            bias_fail resistor [format "the resistor needs %.1f um, %s um allowed" $l [dict get $section resistor l_max]]
        }
        if {$l < 1.0} {
            bias_fail resistor [format "the resistor needs %.2f um, less than 1 um" $l]
        }
        set figures [bias_point $spec [bias_sizes $section $vgs $l] $typical]
        set resistance [expr {$resistance * [dict get $figures current_ua] / $target}]
    }
    set grid [dict get $section resistor grid]
    return [format %.10g [expr {round((10.0 + ($resistance - $short) / $slope) / $grid) * $grid}]]
}

proc kuslope::sizing::bias_sizes {section vgs l} {
    set w [dict get $section resistor w]
    dict create vgs $vgs follower [dict get $section follower] mirror [dict get $section mirror] \
        output [dict merge [dict get $section mirror] [dict create units [dict get $section output_units]]] \
        sense_up [dict get $section sense_up] sense_down [dict get $section sense_down] \
        injector [dict get $section injector] compensation [dict get $section compensation] \
        resistor [dict create model [kuslope::comparator::divider_model $w] w $w l $l]
}

# Every point of the comparator, or the first failure as {name constraint words}
proc kuslope::sizing::bias_points {spec sizes} {
    set figures {}
    dict for {name point} [dict get $spec comparator points] {
        if {[catch {bias_point $spec $sizes $point} result options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {KUSLOPE BIAS}} {
                return -options $options $result
            }
            return [dict create fail [list $name [lindex $code 2] $result]]
        }
        dict set result flat_ua [dict get [bias_point $spec $sizes $point 0] current_ua]
        dict set figures $name $result
    }
    return [dict create figures $figures]
}

# Of the VGS devices that work at every point, the one whose current stays nearest
# the target over the points, with the resistor's temperature coefficients and without
# them as ngspice runs it; a smaller gate and resistor break a tie
proc kuslope::sizing::size_bias {spec} {
    set section [bias_spec $spec]
    comparator_spec $spec
    set target [dict get $section target_ua]
    set best {}
    set first {}
    foreach units [dict get $section vgs units] {
        foreach l [dict get $section vgs l] {
            foreach w [dict get $section vgs w] {
                set vgs [dict create w $w l $l units $units]
                if {[catch {bias_length $spec $section $vgs} length options]} {
                    set code [dict get $options -errorcode]
                    if {[lrange $code 0 1] ne {KUSLOPE BIAS}} {
                        return -options $options $length
                    }
                    set fail [list "the target point (tt, 27 C, [dict get $spec vdd] V, res typical)" [lindex $code 2] $length]
                } else {
                    set sizes [bias_sizes $section $vgs $length]
                    set outcome [bias_points $spec $sizes]
                    set fail [expr {[dict exists $outcome fail] ? [dict get $outcome fail] : ""}]
                }
                if {$fail ne ""} {
                    if {$first eq ""} {
                        set first [list $vgs {*}$fail]
                    }
                    continue
                }
                set figures [dict get $outcome figures]
                set spread 0.0
                dict for {name result} $figures {
                    foreach key {current_ua flat_ua} {
                        set spread [expr {max($spread, abs(log([dict get $result $key] / $target)))}]
                    }
                }
                set area [expr {$units * $w * $l + [dict get $section resistor w] * $length}]
                if {$best eq "" || $spread < [dict get $best spread] - 0.005 ||
                        (abs($spread - [dict get $best spread]) <= 0.005 && $area < [dict get $best area])} {
                    set best [dict create sizes $sizes points $figures spread $spread area $area]
                }
            }
        }
    }
    if {$best eq ""} {
        lassign $first vgs name constraint words
        return -code error "sizing: size_bias finds no VGS device that works at every point; the first,\
            W/L = [dict get $vgs w]/[dict get $vgs l] x [dict get $vgs units], fails $constraint at $name: $words"
    }
    dict create sizes [dict get $best sizes] points [dict get $best points] \
        spread_pct [expr {100.0 * (exp([dict get $best spread]) - 1)}] area_um2 [dict get $best area]
}

# NETLIST
# The bias cell in the study's form, with the device wrappers of devices.spice.
# The VGS device's drain drives the follower, whose source holds VGS across the
# resistor; the mirror returns the resistor's current to the VGS device and to
# the output. The startup sense is an inverter on the follower's gate: while the
# cell is off the pull-up lifts the sense node and the injector pulls the mirror
# gate down. The VGS device's drain is the loop's dominant pole, and a MOS
# capacitor there keeps the pole at the resistor's node well above the crossover.

proc kuslope::bias::size {sizes name} {
    if {![dict exists $sizes $name]} {
        return -code error "bias: the sizes have no $name"
    }
    set entry [dict get $sizes $name]
    foreach key {w l} {
        if {[catch {dict get $entry $key} value] || ![string is double -strict $value] || $value <= 0} {
            return -code error "bias: $name has no positive $key"
        }
    }
    return $entry
}

proc kuslope::bias::units {sizes name} {
    set count [dict get [size $sizes $name] units]
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "bias: $name units = '$count' is not a whole number from 1"
    }
    return $count
}

proc kuslope::bias::netlist {sizes} {
    variable kinds
    foreach name {vgs follower mirror output sense_up sense_down injector compensation resistor} {
        size $sizes $name
    }
    set resistor [dict get $sizes resistor]
    set model [kuslope::comparator::divider_model [dict get $resistor w]]
    set wrapper [dict map {name kind} $kinds {dict get $kind wrapper}]

    set lines [list ".subckt bias vdd vss nb"]
    lappend lines {*}[kuslope::comparator::units XVGS [units $sizes vgs] follow vgs vss vss [dict get $wrapper vgs] [dict get $sizes vgs]]
    lappend lines [kuslope::comparator::device_line XFOLLOW pgate follow vgs vss [dict get $wrapper follower] [dict get $sizes follower]]
    lappend lines "XR vgs vss vss $model l=[dict get $resistor l]"
    lappend lines [kuslope::comparator::device_line XDIODE pgate pgate vdd vdd [dict get $wrapper mirror] [dict get $sizes mirror]]
    lappend lines [kuslope::comparator::device_line XRETURN follow pgate vdd vdd [dict get $wrapper mirror] [dict get $sizes mirror]]
    lappend lines {*}[kuslope::comparator::units XOUT [units $sizes output] nb pgate vdd vdd [dict get $wrapper mirror] [dict get $sizes output]]
    lappend lines [kuslope::comparator::device_line XSENSEUP sense follow pgate vdd [dict get $wrapper sense_up] [dict get $sizes sense_up]]
    lappend lines [kuslope::comparator::device_line XSENSEDOWN sense follow vss vss [dict get $wrapper sense_down] [dict get $sizes sense_down]]
    lappend lines [kuslope::comparator::device_line XINJECT pgate sense vss vss [dict get $wrapper injector] [dict get $sizes injector]]
    lappend lines [kuslope::comparator::device_line XCOMPENSATION vss follow vss vss [dict get $wrapper compensation] [dict get $sizes compensation]]
    lappend lines ".ends"
    return [join $lines \n]
}
