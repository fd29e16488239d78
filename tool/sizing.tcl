namespace eval kuslope::sizing {
    namespace export load_spec size size_register size_slave size_switches predict_current predict_lock write_design

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Entries of the sizing input, with the range that each number must lie in
    variable numbers {
        vdd          {1.0 2.0}
        tref_ns      {1 10000}
        n            {2 16}
        c_master_ff  {16 20000}
        headroom     {0 1}
        s_max        {0.5 40}
        trim         {0.01 0.5}
        ratio_3sigma {0.001 0.5}
        vdsat_margin {0 0.5}
        charge_volts {0 2}
        settle_mv    {0.001 100}
        hold_ns      {0 100000}
        hold_share_ns {0.001 100}
        step_mv      {0.01 100}
    }
    variable lists {supplies temps corners mim}
    variable pairs {
        swing     {low high}
        parasitic {master slave}
        sink_ff   {master slave}
        precharge {delay_ns lead_ns start set_ns zeroing_from zeroing_mv master_leak_pct}
    }
    variable searches {m3 m3_trim m2 pre}

    # Gate and overlap capacitance of the kit's nfet_01v8 (toxe 4.148 nm, cgdo 2.449e-10 F/m)
    variable cox 8.33                      ;# fF/um2
    variable overlap 0.245                 ;# fF/um

    variable mims
    array set mims {}
}

source [file join $kuslope::sizing::root tool extracted.tcl]

# SIZING INPUT

# The sizing input reads like the design file: a Tcl dict with comment lines
proc kuslope::sizing::read_dict {path} {
    set text [kuslope::design::read_text $path]
    if {[catch {dict size $text}]} {
        return -code error "sizing: $path is not a Tcl dict"
    }
    return $text
}

proc kuslope::sizing::number {where value low high} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || [string match -nocase *e* $value]} {
        return -code error "sizing: $where is '$value', not a number"
    }
    if {$value < $low || $value > $high} {
        return -code error "sizing: $where = $value lies outside $low to $high"
    }
}

proc kuslope::sizing::check_spec {spec} {
    variable numbers
    variable lists
    variable pairs
    variable searches
    if {[catch {dict size $spec}]} {
        return -code error "sizing: the sizing input is not a dict"
    }
    dict for {key range} $numbers {
        if {![dict exists $spec $key]} {
            return -code error "sizing: the sizing input has no entry $key"
        }
        number $key [dict get $spec $key] {*}$range
    }
    set n [dict get $spec n]
    if {![string is integer -strict $n] || $n % 2} {
        return -code error "sizing: n = $n is not an even count"
    }
    foreach key $lists {
        if {![dict exists $spec $key] || [llength [dict get $spec $key]] == 0} {
            return -code error "sizing: the sizing input has no entry $key"
        }
    }
    foreach corner [dict get $spec corners] {
        if {$corner ni $kuslope::tables::corners} {
            return -code error "sizing: unknown process corner '$corner' (known: $kuslope::tables::corners)"
        }
    }
    foreach corner [dict get $spec mim] {
        if {$corner ni {low nom high}} {
            return -code error "sizing: unknown MIM corner '$corner' (known: low nom high)"
        }
    }
    foreach value [dict get $spec supplies] {
        number "supplies" $value 1.0 2.0
    }
    foreach value [dict get $spec temps] {
        number "temps" $value -55 175
    }
    dict for {key fields} $pairs {
        if {![dict exists $spec $key] || [catch {dict size [dict get $spec $key]}]} {
            return -code error "sizing: the sizing input has no dict $key"
        }
        foreach field $fields {
            if {![dict exists $spec $key $field]} {
                return -code error "sizing: the sizing input has no entry $key $field"
            }
            number "$key $field" [dict get $spec $key $field] -10 1000
        }
    }
    foreach key {m3_slave m3_trim m2_master m2_slave pre_master pre_slave} {
        foreach side {w l} {
            if {![dict exists $spec start $key $side]} {
                return -code error "sizing: the sizing input has no entry start $key $side"
            }
            number "start $key $side" [dict get $spec start $key $side] 0.15 100
        }
    }
    foreach key $searches {
        foreach side {w l} {
            if {![dict exists $spec search $key $side] || [llength [dict get $spec search $key $side]] == 0} {
                return -code error "sizing: the sizing input has no entry search $key $side"
            }
            foreach value [dict get $spec search $key $side] {
                number "search $key $side" $value 0.15 100
            }
        }
    }
    return $spec
}

# The comparator's extracted table, where the input names one, is read from beside it
proc kuslope::sizing::load_spec {path} {
    set spec [check_spec [read_dict $path]]
    if {[dict exists $spec comparator extracted]} {
        set table [file join [file dirname $path] [dict get $spec comparator extracted]]
        dict set spec comparator extracted_table [kuslope::extracted::read_table $table]
    }
    return $spec
}

# POINTS

proc kuslope::sizing::points {spec} {
    set points {}
    foreach process [dict get $spec corners] {
        foreach temp [dict get $spec temps] {
            foreach vdd [dict get $spec supplies] {
                foreach mim [dict get $spec mim] {
                    lappend points [dict create process $process temp $temp vdd $vdd mim $mim]
                }
            }
        }
    }
    return $points
}

# A fixed order of points, for picking one of several equal ones
proc kuslope::sizing::earlier {first second} {
    set keys {}
    foreach point [list $first $second] {
        dict with point {}
        lappend keys [list [lsearch $kuslope::tables::corners $process] $temp $vdd [lsearch {low nom high} $mim]]
    }
    foreach a [lindex $keys 0] b [lindex $keys 1] {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

proc kuslope::sizing::describe {point} {
    dict with point {
        return "$process, $temp C, $vdd V, MIM $mim"
    }
}

# DEVICES

proc kuslope::sizing::mim {w l corner} {
    variable mims
    if {![info exists mims($w,$l,$corner)]} {
        set mims($w,$l,$corner) [kuslope::design::mim_fF $w $l $corner]
    }
    return $mims($w,$l,$corner)
}

# Highest body bias in the table; above it the device is taken at that node
proc kuslope::sizing::vsb_top {device corner} {
    set axis [dict get [kuslope::tables::load $device $corner] vsb]
    return [tcl::mathfunc::max {*}$axis]
}

proc kuslope::sizing::device {name process temp sizes args} {
    dict merge [dict create device $name corner $process temp $temp \
        w [dict get $sizes w] l [dict get $sizes l] vsb 0] $args
}

proc kuslope::sizing::id {point} {
    kuslope::tables::lookup $point id
}

# VT mismatch sigma of one nfet_01v8 in V, from the kit's delvto expression
proc kuslope::sizing::sigma_vt {w l} {
    variable mismatch
    if {![info exists mismatch]} {
        set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
        if {![file readable $path]} {
            return -code error "sizing: cannot read the kit's mismatch parameters $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} $text -> value]} {
            return -code error "sizing: no sw_mm_vth0 of nfet_01v8 in $path"
        }
        set mismatch $value
    }
    set scale [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    return [expr {$mismatch * $scale / sqrt($w * $l)}]
}

# REGISTER AT ONE POINT
# The register falls from 0.95 to 0.55 VDD in the slope window. M2 holds the sink
# at VDD - VGS2 while the register is above it, and the sink follows the register
# below. The current that gives the target slope is the harmonic mean over the window.

proc kuslope::sizing::window {vdd} {
    lmap fraction {0.95 0.85 0.75 0.65 0.55} {expr {$fraction * $vdd}}
}

proc kuslope::sizing::sink {process temp vdd m2 current} {
    set point [device nfet_01v8 $process $temp $m2 vds 0.9 vsb [vsb_top nfet_01v8 $process]]
    set vgs [kuslope::tables::vgs_for_id $point $current]
    return [expr {$vdd - $vgs}]
}

# Sink voltage with the register at level: M2 carries the current with its drain
# on the register; below the table's lowest VDS it is taken as a linear conductance
proc kuslope::sizing::sink_at {process temp vdd m2 current level sink} {
    if {$level >= $sink + 0.05} {
        return $sink
    }
    set least [tcl::mathfunc::min {*}[dict get [kuslope::tables::load nfet_01v8 $process] vds]]
    set point [device nfet_01v8 $process $temp $m2 vsb [vsb_top nfet_01v8 $process]]
    set low 0.0
    set high [expr {min($sink, $level)}]
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set vds [expr {$level - $middle}]
        dict set point vgs [expr {$vdd - $middle}]
        if {$vds >= $least} {
            dict set point vds $vds
            set conducted [id $point]
        } else {
            dict set point vds $least
            set conducted [expr {[id $point] * $vds / $least}]
        }
        if {$conducted > $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc kuslope::sizing::mean_current {m3 process temp vgs sink vdd} {
    set inverse 0.0
    set levels [window $vdd]
    foreach level $levels {
        set vds [expr {min($sink, $level)}]
        set inverse [expr {$inverse + 1.0 / [id [device nfet_01v8 $process $temp $m3 vgs $vgs vds $vds]]}]
    }
    return [expr {[llength $levels] / $inverse}]
}

# Gate voltage at which the sink's window-mean current is the target
proc kuslope::sizing::solve_gate {m3 process temp target sink vdd} {
    set start [device nfet_01v8 $process $temp $m3 vds $sink]
    set vgs [kuslope::tables::vgs_for_id $start $target]
    for {set k 0} {$k < 4} {incr k} {
        set mean [mean_current $m3 $process $temp $vgs $sink $vdd]
        dict set start vgs $vgs
        set s [expr {[kuslope::tables::lookup $start gm] / [id $start]}]
        set vgs [expr {$vgs + log($target / $mean) / $s}]
    }
    return $vgs
}

proc kuslope::sizing::register_point {design spec point} {
    dict with point {}
    set n [dict get $design n]
    set cap [dict get $design regs cap_unit]
    set m3 [dict get $design regs m3_unit]
    set m2 [dict get $design regs m2_master]
    set tref [expr {[dict get $spec tref_ns] * 1e-9}]
    set rate [expr {$vdd / 2.0 / $tref}]

    set unit [mim [dict get $cap w] [dict get $cap l] $mim]
    set c_master [expr {$n * $unit * (1 + [dict get $spec parasitic master]) * 1e-15}]
    set current [expr {$c_master * $rate}]
    set sink [sink $process $temp $vdd $m2 $current]
    set ctrl [solve_gate $m3 $process $temp [expr {$current / $n}] $sink $vdd]

    set at [device nfet_01v8 $process $temp $m3 vgs $ctrl vds $sink]
    set dump [expr {$n * [id $at]}]
    set s [expr {[kuslope::tables::lookup $at gm] / [id $at]}]

    set vds_end [sink_at $process $temp $vdd $m2 $current [expr {$vdd / 2.0}] $sink]

    set swing_low [dict get $spec swing low]
    set swing_high [expr {$vdd - [dict get $spec swing high]}]
    return [dict create ctrl $ctrl s $s current $current dump $dump sink $sink \
        vdsat [expr {2.0 / $s}] vds_end $vds_end \
        headroom_low [expr {$ctrl - $swing_low}] headroom_high [expr {$swing_high - $ctrl}] \
        c_master $c_master rate $rate]
}

# The constraints of the register at one point: name, margin (negative fails), words
proc kuslope::sizing::register_checks {spec figures} {
    set headroom [dict get $spec headroom]
    dict with figures {}
    list \
        headroom_low [expr {$headroom_low - $headroom}] \
            [format "CTRL %.3f V lies %.3f V above the transconductor's lowest output, %.3f V wanted" $ctrl $headroom_low $headroom] \
        headroom_high [expr {$headroom_high - $headroom}] \
            [format "CTRL %.3f V lies %.3f V below the transconductor's highest output, %.3f V wanted" $ctrl $headroom_high $headroom] \
        sensitivity [expr {[dict get $spec s_max] - $s}] \
            [format "S = %.2f per V exceeds %.2f per V" $s [dict get $spec s_max]] \
        saturation [expr {$vds_end - $vdsat - [dict get $spec vdsat_margin]}] \
            [format "M3 has %.3f V at the end of the discharge against a VDSAT of %.3f V and %.3f V of margin" \
                $vds_end $vdsat [dict get $spec vdsat_margin]]
}

# STEP 1: CAPACITOR AND SINK

# Largest square unit on a 0.1 um grid whose master stays inside the capacitance of the current budget
proc kuslope::sizing::unit_cap {spec} {
    set n [dict get $spec n]
    set budget [dict get $spec c_master_ff]
    set best {}
    for {set side 20} {$side <= 300} {incr side} {
        set w [expr {$side / 10.0}]
        if {$n * [mim $w $w nom] <= $budget} {
            set best $w
        }
    }
    if {$best eq ""} {
        return -code error "sizing: no MIM unit from 2 to 30 um keeps $n units inside [dict get $spec c_master_ff] fF"
    }
    return [dict create w $best l $best]
}

# A starting design: the input's sizes for what this step does not choose
proc kuslope::sizing::draft {spec cap m3} {
    set start [dict get $spec start]
    dict create vdd [dict get $spec vdd] tref_ns [dict get $spec tref_ns] n [dict get $spec n] \
        regs [dict merge $start [dict create cap_unit $cap m3_unit $m3]]
}

# Every point is taken, so that a failing design names its worst point
proc kuslope::sizing::evaluate_register {design spec points} {
    set figures {}
    set worst {}
    foreach point $points {
        if {[catch {register_point $design $spec $point} result]} {
            set fail [list point $point constraint lookup margin -inf words $result]
            if {$worst eq "" || [dict get $worst margin] > -inf} {
                set worst $fail
            }
            continue
        }
        foreach {name margin words} [register_checks $spec $result] {
            if {$margin < 0 && ($worst eq "" || $margin < [dict get $worst margin])} {
                set worst [list point $point constraint $name margin $margin words $words]
            }
        }
        lappend figures [list $point $result]
    }
    if {$worst ne ""} {
        return [dict create fail $worst]
    }
    return [dict create figures $figures]
}

proc kuslope::sizing::size_register {spec} {
    set spec [check_spec $spec]
    set points [points $spec]
    set cap [unit_cap $spec]

    # Least worst-case S wins; a smaller gate breaks a tie. The slave step may
    # ask for a least gate area, for the ratio sigma.
    set least [expr {[dict exists $spec m3_area_min] ? [dict get $spec m3_area_min] : 0}]
    set best {}
    set nearest {}
    foreach l [dict get $spec search m3 l] {
        foreach w [dict get $spec search m3 w] {
            set m3 [dict create w $w l $l]
            if {$w * $l < $least - 1e-9} {
                continue
            }
            set design [draft $spec $cap $m3]
            set outcome [evaluate_register $design $spec $points]
            if {[dict exists $outcome fail]} {
                set fail [dict get $outcome fail]
                if {$nearest eq "" || [dict get $fail margin] > [dict get $nearest fail margin]} {
                    set nearest [dict create m3 $m3 fail $fail]
                }
                continue
            }
            set worst [tcl::mathfunc::max {*}[lmap entry [dict get $outcome figures] {dict get [lindex $entry 1] s}]]
            set area [expr {$w * $l}]
            if {$best eq "" || $worst < [dict get $best worst_s] - 0.01 ||
                    (abs($worst - [dict get $best worst_s]) <= 0.01 && $area < [dict get $best area])} {
                set best [dict create m3 $m3 worst_s $worst area $area figures [dict get $outcome figures]]
            }
        }
    }
    if {$best eq "" && $nearest eq ""} {
        return -code error "sizing: size_register has no M3 candidate of at least [format %.2f $least] um2"
    }
    if {$best eq ""} {
        set fail [dict get $nearest fail]
        return -code error "sizing: size_register finds no M3 unit for every point. The nearest,\
            W/L = [dict get $nearest m3 w]/[dict get $nearest m3 l], fails [dict get $fail constraint] at\
            [describe [dict get $fail point]]: [dict get $fail words]"
    }
    set figures [dict get $best figures]
    return [dict create cap_unit $cap m3_unit [dict get $best m3] worst_s [dict get $best worst_s] points $figures \
        ctrl_range [range $figures ctrl] s_range [range $figures s]]
}

proc kuslope::sizing::range {figures key} {
    set values [lmap entry $figures {dict get [lindex $entry 1] $key}]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# STEP 2: SLAVE AND TRIM
# CTRL_S equals the master's CTRL in lock. The fixed slave unit keeps its
# current at least the trim share below the target with M3T off, and M3T with
# TRIM_S at CTRL_S lifts it at least that share above.

proc kuslope::sizing::slave_point {design spec point register} {
    dict with point {}
    set cap [dict get $design regs cap_unit]
    set ctrl [dict get $register ctrl]
    set rate [dict get $register rate]
    set c_slave [expr {[mim [dict get $cap w] [dict get $cap l] $mim] * (1 + [dict get $spec parasitic slave]) * 1e-15}]
    set target [expr {$c_slave * $rate}]
    set sink [sink $process $temp $vdd [dict get $design regs m2_slave] $target]
    set fixed [mean_current [dict get $design regs m3_slave] $process $temp $ctrl $sink $vdd]
    set trim [mean_current [dict get $design regs m3_trim] $process $temp $ctrl $sink $vdd]
    set result [dict create target $target fixed $fixed trim_max $trim sink $sink \
        low [expr {$fixed / $target - 1}] high [expr {($fixed + $trim) / $target - 1}]]
    if {$fixed < $target && $target < $fixed + $trim} {
        set point [device nfet_01v8 $process $temp [dict get $design regs m3_trim] vds $sink]
        dict set result offset [expr {[kuslope::tables::vgs_for_id $point [expr {$target - $fixed}]] - $ctrl}]
    }
    return $result
}

proc kuslope::sizing::size_slave {spec register} {
    set spec [check_spec $spec]
    foreach key {cap_unit m3_unit points} {
        if {![dict exists $register $key]} {
            return -code error "sizing: size_slave wants the register result, which has no $key"
        }
    }
    set trim [dict get $spec trim]
    set m3 [dict get $register m3_unit]
    set design [draft $spec [dict get $register cap_unit] $m3]
    set n [dict get $spec n]

    # Fixed slave unit: the widest on a 0.01 um grid that stays the trim share low everywhere
    set slave {}
    set widest [expr {int(round([dict get $m3 w] * 100))}]
    for {set width $widest} {$width >= 42} {incr width -1} {
        set candidate [dict create w [expr {$width / 100.0}] l [dict get $m3 l]]
        dict set design regs m3_slave $candidate
        dict set design regs m3_trim {w 0.42 l 16}
        set miss {}
        foreach entry [dict get $register points] {
            lassign $entry point figures
            set low [dict get [slave_point $design $spec $point $figures] low]
            if {$low > -$trim && ($miss eq "" || $low > [lindex $miss 1])} {
                set miss [list $point $low]
            }
        }
        if {$miss eq ""} {
            set slave $candidate
            break
        }
    }
    if {$slave eq ""} {
        lassign $miss point low
        return -code error "sizing: size_slave finds no fixed slave unit from 0.42 um that stays\
            [format %.0f [expr {100 * $trim}]] % below the target with M3T off at [describe $point]\
            ([format %+.1f [expr {100 * $low}]] % at W = 0.42 um)"
    }
    dict set design regs m3_slave $slave

    # M3T: of the devices that lift the slave the trim share above the target
    # everywhere, the one with the least excess, for the finest trim
    set chosen {}
    set nearest {}
    foreach l [dict get $spec search m3_trim l] {
        foreach w [dict get $spec search m3_trim w] {
            dict set design regs m3_trim [dict create w $w l $l]
            set worst inf
            set where {}
            foreach entry [dict get $register points] {
                lassign $entry point figures
                set high [dict get [slave_point $design $spec $point $figures] high]
                if {$high < $worst} {
                    set worst $high
                    set where $point
                }
            }
            if {$worst < $trim} {
                if {$nearest eq "" || $worst > [lindex $nearest 1]} {
                    set nearest [list [dict create w $w l $l] $worst $where]
                }
                continue
            }
            if {$chosen eq "" || $worst < [lindex $chosen 1]} {
                set chosen [list [dict create w $w l $l] $worst]
            }
        }
    }
    if {$chosen eq ""} {
        lassign $nearest device worst where
        return -code error "sizing: size_slave finds no M3T that lifts the slave [format %.0f [expr {100 * $trim}]] %\
            above the target at [describe $where]; the nearest, W/L = [dict get $device w]/[dict get $device l],\
            reaches [format %+.1f [expr {100 * $worst}]] %"
    }
    set chosen [lindex $chosen 0]
    dict set design regs m3_trim $chosen

    # Figures per point, and the ratio sigma of the slave against the master's mean
    set sigma_unit [sigma_vt [dict get $m3 w] [dict get $m3 l]]
    set sigma_slave [sigma_vt [dict get $slave w] [dict get $slave l]]
    set figures {}
    set worst_sigma 0.0
    foreach entry [dict get $register points] {
        lassign $entry point register_figures
        set slave_figures [slave_point $design $spec $point $register_figures]
        set s [dict get $register_figures s]
        set sigma [expr {$s * sqrt($sigma_slave ** 2 + $sigma_unit ** 2 / $n)}]
        dict set slave_figures ratio_sigma $sigma
        set worst_sigma [expr {max($worst_sigma, $sigma)}]
        lappend figures [list $point $slave_figures]
    }
    set area_needed [expr {([dict get $m3 w] * [dict get $m3 l]) * (3 * $worst_sigma / [dict get $spec ratio_3sigma]) ** 2}]
    return [dict create m3_slave $slave m3_trim $chosen points $figures ratio_3sigma [expr {3 * $worst_sigma}] \
        m3_area_needed $area_needed]
}

# STEP 3: SWITCHES

# Time for a precharge PMOS to bring the register from start to within settle of VDD.
# Below the table's lowest VDS the device is taken as a linear conductance.
proc kuslope::sizing::recharge_time {pre process temp vdd capacitance start settle} {
    set table [kuslope::tables::load pfet_01v8 $process]
    set least [tcl::mathfunc::min {*}[dict get $table vds]]
    set across [expr {$vdd - $start}]
    set point [device pfet_01v8 $process $temp $pre vgs $vdd]
    if {$settle >= $across} {
        return 0.0
    }
    set time 0.0
    if {$across > $least} {
        set steps 24
        set ratio [expr {($across / $least) ** (1.0 / $steps)}]
        set previous $least
        set previous_inverse [expr {1.0 / [id [dict replace $point vds $least]]}]
        for {set k 1} {$k <= $steps} {incr k} {
            set vds [expr {$k == $steps ? $across : $least * $ratio ** $k}]
            set inverse [expr {1.0 / [id [dict replace $point vds $vds]]}]
            set time [expr {$time + ($vds - $previous) * ($inverse + $previous_inverse) / 2}]
            set previous $vds
            set previous_inverse $inverse
        }
        set time [expr {$time * $capacitance}]
        set linear_top $least
    } else {
        set linear_top $across
    }
    set conductance [expr {[id [dict replace $point vds $least]] / $least}]
    return [expr {$time + $capacitance / $conductance * log($linear_top / $settle)}]
}

proc kuslope::sizing::leakage {pre process temp across} {
    id [device pfet_01v8 $process $temp $pre vgs 0 vds $across]
}

# Turn-on step of a register in mV: the gate swing through M2's overlap and the
# charge that its channel takes, which the regs bench shows adding rather than
# cancelling, and the VT difference of M2 and M2B on the sink at 3 sigma.
# The channel charge is Cox W L times an effective voltage, fitted to the
# bench runs of the steering pairs (doc/sizing.md).
proc kuslope::sizing::step {m2 register_ff sink_ff vdd volts} {
    variable cox
    variable overlap
    set w [dict get $m2 w]
    set l [dict get $m2 l]
    set gate [expr {$cox * $w * $l}]
    set nominal [expr {1000.0 * ($overlap * $w * $vdd + $gate * $volts) / $register_ff}]
    set sink [expr {$sink_ff + 2.0 * 2.0 / 3.0 * $gate}]
    set mismatch [expr {3000.0 * sqrt(2.0) * [sigma_vt $w $l] * $sink / $register_ff}]
    return [dict create nominal $nominal mismatch $mismatch total [expr {$nominal + $mismatch}]]
}

# Of two failures {point constraint words margin}, the one with the least margin
proc kuslope::sizing::worse {old new} {
    if {$old eq "" || [lindex $new 3] < [lindex $old 3]} {
        return $new
    }
    return $old
}

proc kuslope::sizing::size_switches {spec register slave} {
    set spec [check_spec $spec]
    set design [draft $spec [dict get $register cap_unit] [dict get $register m3_unit]]
    dict set design regs m3_slave [dict get $slave m3_slave]
    dict set design regs m3_trim [dict get $slave m3_trim]
    set tref [dict get $spec tref_ns]
    set window [expr {$tref - [dict get $spec precharge delay_ns] - [dict get $spec precharge lead_ns]}]
    if {$window <= 0} {
        return -code error "sizing: size_switches: Tref of $tref ns leaves no precharge window"
    }
    set settle [expr {[dict get $spec settle_mv] * 1e-3}]
    set start [dict get $spec precharge start]
    set hold [expr {[dict get $spec hold_ns] * 1e-9}]
    set result {}

    # The master's zeroing starts zero_after_ns after REF falls. The slave's starts as far into
    # its precharge in user mode (start_ns after SET_S rises) as in calibration, so that its
    # register, and with it the stored threshold, is the same in both.
    set section [comparator_spec $spec]
    set before_zeroing [expr {[dict get $section zero_after_ns] - [dict get $spec precharge delay_ns]}]
    if {$before_zeroing <= 0} {
        return -code error "sizing: size_switches: the zeroing starts before the precharge"
    }
    if {abs([dict get $section start_ns] - $before_zeroing) > 1e-9} {
        return -code error "sizing: size_switches: the slave's zeroing starts [dict get $section start_ns] ns\
            into its precharge in user mode and $before_zeroing ns in calibration"
    }
    set zeroing_from [dict get $spec precharge zeroing_from]
    set zeroing_settle [expr {[dict get $spec precharge zeroing_mv] * 1e-3}]

    # PRECHARGE: the smallest gate that recharges in the window at every point. The master's
    # also brings its register back before the zeroing starts, because the stored thresholds of
    # both comparators follow it through the shared coarse level, and leaks little against
    # its current at the highest temperature. The slave's leaks little enough over a hold, and
    # is no larger, because its turn-off kick moves the slave's slope.
    set hottest [tcl::mathfunc::max {*}[dict get $spec temps]]
    foreach {key side} {pre_master master pre_slave slave} {
        set chosen {}
        set nearest {}
        foreach l [dict get $spec search pre l] {
            foreach w [dict get $spec search pre w] {
                set pre [dict create w $w l $l]
                set failure {}
                set slowest 0.0
                set slowest_zeroing 0.0
                set worst_leak 0.0
                foreach entry [dict get $register points] index [lsearch -all [dict get $register points] *] {
                    lassign $entry point figures
                    dict with point {}
                    set c [expr {$side eq "master" ? [dict get $figures c_master] :
                        [dict get [lindex [dict get $slave points] $index 1] target] / [dict get $figures rate]}]
                    set time [expr {1e9 * [recharge_time $pre $process $temp $vdd $c [expr {$start * $vdd}] $settle]}]
                    set slowest [expr {max($slowest, $time)}]
                    set allowed [expr {$side eq "master" ? $window : [dict get $spec precharge set_ns]}]
                    if {$time > $allowed} {
                        set failure [worse $failure [list $point recharge [format "recharge to within %g mV of VDD takes %.1f ns, the window is %.1f ns" \
                            [dict get $spec settle_mv] $time $allowed] [expr {$allowed - $time}]]]
                        continue
                    }
                    if {$side eq "master"} {
                        set time [expr {1e9 * [recharge_time $pre $process $temp $vdd $c [expr {$zeroing_from * $vdd}] $zeroing_settle]}]
                        set slowest_zeroing [expr {max($slowest_zeroing, $time)}]
                        if {$time > $before_zeroing} {
                            set failure [worse $failure [list $point zeroing [format "recharge from %g VDD to within %g mV of VDD takes %.1f ns, the zeroing starts after %.1f ns" \
                                $zeroing_from [dict get $spec precharge zeroing_mv] $time $before_zeroing] [expr {$before_zeroing - $time}]]]
                            continue
                        }
                        if {$temp == $hottest} {
                            set leak [leakage $pre $process $temp [expr {0.5 * $vdd}]]
                            set allowed [expr {[dict get $spec precharge master_leak_pct] / 100.0 * [dict get $figures current]}]
                            set worst_leak [expr {max($worst_leak, $leak / $allowed)}]
                            if {$leak > $allowed} {
                                set failure [worse $failure [list $point leakage [format "the off device leaks %.2f nA during the discharge, %.2f nA allowed" \
                                    [expr {1e9 * $leak}] [expr {1e9 * $allowed}]] [expr {1 - $leak / $allowed}]]]
                                continue
                            }
                        }
                    }
                    if {$side eq "slave" && $temp == $hottest} {
                        # a write of 0.9 Tref leaves 0.45 VDD across the off device
                        set across [expr {0.45 * $vdd}]
                        set drift [expr {[leakage $pre $process $temp $across] * $hold / $c}]
                        set allowed [expr {[dict get $figures rate] * [dict get $spec hold_share_ns] * 1e-9}]
                        set worst_leak [expr {max($worst_leak, $drift / $allowed)}]
                        if {$drift > $allowed} {
                            set failure [worse $failure [list $point leakage [format "leakage moves the slave %.2f mV over the %g ns hold, %.2f mV allowed" \
                                [expr {1e3 * $drift}] [dict get $spec hold_ns] [expr {1e3 * $allowed}]] [expr {1 - $drift / $allowed}]]]
                            continue
                        }
                    }
                }
                if {$failure ne ""} {
                    if {$nearest eq "" || [lindex $failure 3] > [lindex $nearest 4]} {
                        set nearest [list $pre {*}$failure]
                    }
                    continue
                }
                if {$chosen eq "" || $w * $l < [dict get $chosen w] * [dict get $chosen l]} {
                    set chosen $pre
                    dict set result figures $key [dict create recharge_ns $slowest leakage_share $worst_leak]
                    if {$side eq "master"} {
                        dict set result figures $key zeroing_ns $slowest_zeroing
                    }
                }
            }
        }
        if {$chosen eq ""} {
            lassign $nearest pre point constraint words
            return -code error "sizing: size_switches finds no $side precharge PMOS; the nearest,\
                W/L = [dict get $pre w]/[dict get $pre l], fails $constraint at [describe $point]: $words"
        }
        dict set result $key $chosen
    }

    # STEERING: of the pairs that keep M3 saturated and the step before mismatch
    # inside its row at every point, the one with the least step at 3 sigma
    foreach {key side} {m2_master master m2_slave slave} {
        set chosen {}
        set nearest {}
        foreach l [dict get $spec search m2 l] {
            foreach w [dict get $spec search m2 w] {
                set m2 [dict create w $w l $l]
                set worst 0.0
                set failure {}
                foreach entry [dict get $register points] index [lsearch -all [dict get $register points] *] {
                    lassign $entry point figures
                    dict with point {}
                    if {$side eq "master"} {
                        set trial $design
                        dict set trial regs m2_master $m2
                        if {[catch {register_point $trial $spec $point} figures]} {
                            set failure [worse $failure [list $point lookup $figures -inf]]
                            continue
                        }
                        set margin [expr {[dict get $figures vds_end] - [dict get $figures vdsat] - [dict get $spec vdsat_margin]}]
                        set current [dict get $figures current]
                        set c [expr {1e15 * [dict get $figures c_master]}]
                    } else {
                        set slave_figures [dict get [lindex [dict get $slave points] $index 1]]
                        set current [dict get $slave_figures target]
                        set c [expr {1e15 * $current / [dict get $figures rate]}]
                        if {[catch {sink $process $temp $vdd $m2 $current} sink]} {
                            set failure [worse $failure [list $point lookup $sink -inf]]
                            continue
                        }
                        set margin [expr {min($sink, $vdd / 2.0) - [dict get $figures vdsat] - [dict get $spec vdsat_margin]}]
                    }
                    if {$margin < 0} {
                        set failure [worse $failure [list $point saturation [format "M3 keeps %.3f V less than VDSAT and margin at the end of the discharge" [expr {-$margin}]] $margin]]
                        continue
                    }
                    set step [step $m2 $c [dict get $spec sink_ff $side] $vdd [dict get $spec charge_volts]]
                    if {[dict get $step nominal] > [dict get $spec step_mv]} {
                        set failure [worse $failure [list $point step [format "the turn-on step is %.2f mV before mismatch, %.2f mV allowed" \
                            [dict get $step nominal] [dict get $spec step_mv]] [expr {[dict get $spec step_mv] - [dict get $step nominal]}]]]
                        continue
                    }
                    set worst [expr {max($worst, [dict get $step total])}]
                }
                if {$failure ne ""} {
                    if {$nearest eq "" || [lindex $failure 3] > [lindex $nearest 4]} {
                        set nearest [list $m2 {*}$failure]
                    }
                    continue
                }
                if {$chosen eq "" || $worst < [dict get $chosen step]} {
                    set chosen [dict create size $m2 step $worst]
                }
            }
        }
        if {$chosen eq ""} {
            lassign $nearest m2 point constraint words
            return -code error "sizing: size_switches finds no $side steering pair; the nearest,\
                W/L = [dict get $m2 w]/[dict get $m2 l], fails $constraint at [describe $point]: $words"
        }
        dict set result $key [dict get $chosen size]
        dict set result figures $key [dict create step_mv [dict get $chosen step]]
    }
    return $result
}

# STEP 4: CURRENT
# M3 never stops, so the registers draw the master sink and the slave sink,
# with the slave held at its target by the trim, all the time

proc kuslope::sizing::predict_current {spec register slave} {
    set figures {}
    set worst {}
    foreach entry [dict get $register points] index [lsearch -all [dict get $register points] *] {
        lassign $entry point master
        set slave_figures [lindex [dict get $slave points] $index 1]
        set current [expr {1e6 * ([dict get $master dump] + [dict get $slave_figures target])}]
        lappend figures [list $point [dict create idd_ua $current]]
        if {$worst eq "" || $current > [lindex $worst 1] * (1 + 1e-9) ||
                ($current >= [lindex $worst 1] * (1 - 1e-9) && [earlier $point [lindex $worst 0]])} {
            set worst [list $point $current]
        }
    }
    return [dict create points $figures worst_point [lindex $worst 0] worst_ua [lindex $worst 1]]
}

# WHOLE SIZING

proc kuslope::sizing::size {spec} {
    set spec [check_spec $spec]

    # A unit too small for the ratio sigma sends the register step round again
    set limit [dict get $spec ratio_3sigma]
    for {set round 0} {$round < 4} {incr round} {
        set register [size_register $spec]
        set slave [size_slave $spec $register]
        if {[dict get $slave ratio_3sigma] <= $limit} {
            break
        }
        set m3 [dict get $register m3_unit]
        dict set spec m3_area_min [expr {max([dict get $slave m3_area_needed], [dict get $m3 w] * [dict get $m3 l] * 1.01)}]
    }
    if {[dict get $slave ratio_3sigma] > $limit} {
        return -code error "sizing: no M3 unit gives a slave/master ratio within\
            [format %.2f [expr {100 * $limit}]] % at 3 sigma after $round rounds; the last,\
            [dict get $register m3_unit w]/[dict get $register m3_unit l] um, gives\
            [format %.2f [expr {100 * [dict get $slave ratio_3sigma]}]] %"
    }
    set switches [size_switches $spec $register $slave]

    set design [draft $spec [dict get $register cap_unit] [dict get $register m3_unit]]
    foreach key {m3_slave m3_trim} {
        dict set design regs $key [dict get $slave $key]
    }
    foreach key {m2_master m2_slave pre_master pre_slave} {
        dict set design regs $key [dict get $switches $key]
    }

    # Predictions with the final steering pairs
    set typical [dict create process tt temp 27 vdd [dict get $spec vdd] mim nom]
    set lock [predict_lock $design $typical $spec]
    dict set design regs ctrl_tt [format %.4f [dict get $lock ctrl_v]]
    dict set design regs trim_offset [format %.4f [dict get $lock trim_offset]]
    set current [predict_current $spec $register $slave]

    set comparator [size_comparator $spec]
    set stabiliser [size_stabiliser $spec $comparator]
    set section [dict get $spec comparator]
    set sizes [dict get $comparator sizes]
    dict set design comparator [dict create \
        pair [dict get $section pair] load [dict get $section load] sink [dict get $section sink] \
        ratio [dict get $sizes ratio] \
        tail [dict merge [dict get $section tail] [dict create units [dict get $sizes tail_units]]] \
        input [dict get $section input] hold [dict get $section hold] \
        coarse_switch [dict get $section coarse_switch] fine_switch [dict get $section fine_switch] \
        bias_ua [dict get $section bias_ua]]
    # The levels sit where the drawn cell's delay is centred, once a table of it exists; the
    # coarse level keeps the fine level's offset
    set level_offset [dict get $section level_offset_pct]
    set coarse_offset [dict get $section coarse_offset_pct]
    if {[dict exists $section extracted_table]} {
        set level_offset [kuslope::extracted::centred_offset [dict get $section extracted_table]]
        set coarse_offset $level_offset
    }
    dict set design stabiliser [dict create \
        store [dict get $stabiliser store] feedback [dict get $stabiliser feedback] \
        feedback_p [dict get $section feedback_p] decouple [dict get $section decouple] level_divider [dict get $section level_divider] \
        level_offset_pct $level_offset coarse_divider [dict get $section coarse_divider] \
        coarse_offset_pct $coarse_offset \
        zero_after_ns [dict get $section zero_after_ns] coarse_ns [dict get $section coarse_ns] fine_ns [dict get $section fine_ns] \
        set_min_ns [dict get [set_width $spec [dict get $design regs]] set_min_ns]]
    set bias [size_bias $spec]
    dict set design bias [dict get $bias sizes]
    return [dict create design $design register $register slave $slave switches $switches current $current \
        comparator $comparator stabiliser $stabiliser bias $bias]
}

# Lock CTRL, master current and nominal trim of a sized design at any point
proc kuslope::sizing::predict_lock {design point {spec {}}} {
    variable root
    if {$spec eq ""} {
        set spec [load_spec [file join $root design spec.tcl]]
    }
    foreach key {process temp vdd mim} {
        if {![dict exists $point $key]} {
            return -code error "sizing: the point has no $key"
        }
    }
    dict set spec tref_ns [dict get $design tref_ns]
    set register [register_point $design $spec $point]
    set slave [slave_point $design $spec $point $register]
    set result [dict create ctrl_v [dict get $register ctrl] i_master_ua [expr {1e6 * [dict get $register current]}] \
        i_dump_ua [expr {1e6 * [dict get $register dump]}] s [dict get $register s]]
    if {[dict exists $slave offset]} {
        dict set result trim_offset [dict get $slave offset]
    } else {
        return -code error "sizing: the trim cannot bring the slave to its target at [describe $point]"
    }
    return $result
}

# OUTPUT

proc kuslope::sizing::size_text {sizes} {
    format "w %s l %s" [dict get $sizes w] [dict get $sizes l]
}

proc kuslope::sizing::design_text {result source} {
    set design [dict get $result design]
    set register [dict get $result register]
    set slave [dict get $result slave]
    lassign [dict get $register ctrl_range] low high
    lassign [dict get $register s_range] s_low s_high
    set lines [list \
        "# Generated by tclsh tool/kuslope.tcl size from $source and the device tables." \
        "# Do not edit: rebuild with make design." \
        [format "# Lock CTRL %.3f to %.3f V and S %.2f to %.2f per V over [llength [dict get $register points]] points;" $low $high $s_low $s_high] \
        [format "# slave/master ratio %.2f %% at 3 sigma; ctrl_tt and trim_offset are the predictions at tt, 27 C." \
            [expr {100 * [dict get $slave ratio_3sigma]}]] \
        "" \
        "vdd [dict get $design vdd]" \
        "tref_ns [dict get $design tref_ns]" \
        "n [dict get $design n]" \
        "" \
        "regs \{"]
    foreach key {cap_unit m3_unit m3_slave m3_trim m2_master m2_slave pre_master pre_slave} {
        lappend lines [format "    %-11s {%s}" $key [size_text [dict get $design regs $key]]]
    }
    foreach key {ctrl_tt trim_offset} {
        lappend lines [format "    %-11s %s" $key [dict get $design regs $key]]
    }
    lappend lines "\}"
    foreach section {comparator stabiliser bias} {
        if {![dict exists $design $section]} {
            continue
        }
        lappend lines "" "$section \{"
        dict for {key value} [dict get $design $section] {
            if {[llength $value] > 1} {
                set value "{$value}"
            }
            lappend lines [format "    %-14s %s" $key $value]
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

proc kuslope::sizing::report_text {result} {
    set lines [list "process temp vdd mim ctrl_v s i_master_ua i_dump_ua vds_end_v trim_low_pct trim_high_pct ratio_3sigma_pct idd_ua"]
    foreach entry [dict get $result register points] slave [dict get $result slave points] current [dict get $result current points] {
        lassign $entry point figures
        set slave_figures [lindex $slave 1]
        dict with point {}
        lappend lines [format "%s %s %s %s %.4f %.3f %.3f %.3f %.3f %.2f %.2f %.2f %.2f" $process $temp $vdd $mim \
            [dict get $figures ctrl] [dict get $figures s] [expr {1e6 * [dict get $figures current]}] \
            [expr {1e6 * [dict get $figures dump]}] [dict get $figures vds_end] \
            [expr {100 * [dict get $slave_figures low]}] [expr {100 * [dict get $slave_figures high]}] \
            [expr {300 * [dict get $slave_figures ratio_sigma]}] [dict get [lindex $current 1] idd_ua]]
    }
    set switches [dict get $result switches figures]
    lappend lines "" \
        [format "pre_master recharge %.1f ns and before the zeroing %.1f ns at the slowest point, leakage %.2f of its share" \
            [dict get $switches pre_master recharge_ns] [dict get $switches pre_master zeroing_ns] [dict get $switches pre_master leakage_share]] \
        [format "pre_slave recharge %.1f ns at the slowest point, hold leakage %.2f of its share" \
            [dict get $switches pre_slave recharge_ns] [dict get $switches pre_slave leakage_share]] \
        [format "m2_master turn-on step %.2f mV, m2_slave %.2f mV (model, worst point)" \
            [dict get $switches m2_master step_mv] [dict get $switches m2_slave step_mv]]
    if {[dict exists $result comparator]} {
        lappend lines {*}[comparator_report [dict get $result comparator] [dict get $result stabiliser]]
    }
    if {[dict exists $result bias]} {
        set bias [dict get $result bias]
        lappend lines "" [format "bias: VGS/R, output current over the points within %.1f %% of the target, the worse of current_ua (resistor with its temperature coefficients) and flat_ua (without them, as ngspice runs the kit's model)" [dict get $bias spread_pct]]
        dict for {name figures} [dict get $bias points] {
            lappend lines [format "  %-14s current_ua %.3f flat_ua %.3f supply_ua %.3f" $name \
                [dict get $figures current_ua] [dict get $figures flat_ua] [dict get $figures supply_ua]]
        }
    }
    return "[join $lines \n]\n"
}

# Both files go out under temporary names first, so a failure leaves neither
proc kuslope::sizing::write_design {result source design_path report_path} {
    set texts [dict create $design_path [design_text $result $source] $report_path [report_text $result]]
    set written {}
    try {
        dict for {path text} $texts {
            file mkdir [file dirname $path]
            set channel [open $path.new w]
            lappend written $path.new
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
        }
    } on error {message} {
        foreach path $written {
            file delete $path
        }
        return -code error "sizing: cannot write the result: $message"
    }
    dict for {path text} $texts {
        file rename -force $path.new $path
    }
    return [dict keys $texts]
}
