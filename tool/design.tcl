namespace eval kuslope::design {
    namespace export load devices

    # DEVICE KEYS OF tr_regs
    variable devices {cap_unit m3_unit m3_slave m3_trim m2_master m2_slave pre_master pre_slave}

    # Dummy switches on the registers, gate on DIS_xB; a register without one has no entry
    variable dummies {m2d_master m2d_slave}

    # Smallest W and L that the kit draws for each device kind, in um; cap_mim_m3_1 stops at 30 um
    variable least {
        cap_unit   {w 2.0 l 2.0}
        m3_unit    {w 0.42 l 0.15}
        m3_slave   {w 0.42 l 0.15}
        m3_trim    {w 0.42 l 0.15}
        m2_master  {w 0.42 l 0.15}
        m2_slave   {w 0.42 l 0.15}
        m2d_master {w 0.42 l 0.15}
        m2d_slave  {w 0.42 l 0.15}
        pre_master {w 0.42 l 0.15}
        pre_slave  {w 0.42 l 0.15}
    }
}

proc kuslope::design::read_text {path} {
    if {![file readable $path]} {
        return -code error "design: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Comment lines go; a dict has no comments of its own
    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

proc kuslope::design::number {path key value low high} {
    if {![string is double -strict $value]} {
        return -code error "design: $path: $key is '$value', not a number"
    }
    if {$value < $low || $value > $high} {
        return -code error "design: $path: $key = $value lies outside $low to $high"
    }
}

# Read the sizing result and check every entry that the views use
proc kuslope::design::load {path} {
    variable devices
    variable dummies
    variable least
    set text [read_text $path]
    if {[catch {dict size $text}]} {
        return -code error "design: $path is not a Tcl dict"
    }
    set design $text

    foreach {key low high} {vdd 1.0 2.0 tref_ns 1 10000 n 1 64} {
        if {![dict exists $design $key]} {
            return -code error "design: $path has no entry $key"
        }
        number $path $key [dict get $design $key] $low $high
    }

    # The slave unit sits in the middle of each row, so the master needs an even count
    set n [dict get $design n]
    if {![string is integer -strict $n] || $n % 2 || $n < 2 || $n > 16} {
        return -code error "design: $path: n = $n is not an even count from 2 to 16"
    }
    if {![dict exists $design regs]} {
        return -code error "design: $path has no entry regs"
    }
    set regs [dict get $design regs]
    if {[catch {dict size $regs}]} {
        return -code error "design: $path: regs is not a dict"
    }
    foreach device [concat $devices $dummies] {
        if {![dict exists $regs $device]} {
            if {$device in $dummies} continue
            return -code error "design: $path has no entry regs $device"
        }
        set sizes [dict get $regs $device]
        if {[catch {dict size $sizes}]} {
            return -code error "design: $path: regs $device is not a dict"
        }
        foreach side {w l} {
            if {![dict exists $sizes $side]} {
                return -code error "design: $path has no entry regs $device $side"
            }
            number $path "regs $device $side" [dict get $sizes $side] \
                [dict get $least $device $side] [expr {$device eq "cap_unit" ? 30 : 100}]
        }
    }
    foreach {key low high} {ctrl_tt 0.3 1.8 trim_offset -1.0 1.0} {
        if {![dict exists $regs $key]} {
            return -code error "design: $path has no entry regs $key"
        }
        number $path "regs $key" [dict get $regs $key] $low $high
    }
    return $design
}

# MIM capacitance in fF from the kit's area coefficient and its edge growth, which acts as a perimeter term
proc kuslope::design::mim_fF {w l {corner nom}} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$corner.spice]
    if {![file readable $path]} {
        return -code error "design: cannot read the kit's capacitor parameters $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {name key} {area sw_cap_mim_ca growth sw_cap_mim_dw} {
        if {![regexp -line "^\\.param\\s+$key\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base shift]} {
            return -code error "design: no $key in $path"
        }
        set $name [expr {$base + $shift}]
    }
    # F/um2 and m to um
    set area [expr {$area * 1e15}]
    set growth [expr {$growth * 1e6}]
    set perimeter [expr {2.0 * ($w + $l)}]
    return [expr {$area * $w * $l + $area * $growth / 2.0 * $perimeter + $area * $growth * $growth}]
}
