namespace eval kuslope::xschem {
    namespace export emit

    variable header "v {xschem version=3.4.5 file_version=1.2\n}"

    variable ports {VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S}
    variable inputs {CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB}
    variable outputs {VCAP_M VCAP_S}
    variable devices {cap_unit m3_unit m3_slave m3_trim m2_master m2_slave pre_master pre_slave}
    variable dummies {m2d_master m2d_slave}

    # Port directions of tr_comp; its port order is kuslope::comparator::ports
    variable comparator_inputs {NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S}
    variable comparator_outputs {OUT_M OUT_S}

    # Rows of tr_comp by instance stem, the name without its X and side.
    # A device that fits no row still goes on the drawing, in a last row of its own.
    variable comparator_rows {
        "Zeroing phase logic (zany high while ZC or ZF)" {O[0-9]*}
        "Input switch, its middle held at VSS while zeroing" {TI[0-9]* TM}
        "Coarse and fine switches onto g1, native 3.3 V nfets" {ZC ZF}
        "Pair, diode loads and mirrors onto o1" {M[0-9]*}
        "Tail units mirrored from NB" {T[0-9]*}
        "Feedback switch, an nlvt beside two plvt whose middle is held at VSS while off, and stored gate g2" {F FP* FH CZ}
        "Output NOR and inverters" {N[0-9]* P[0-9]* I[0-9]*}
    }
    variable level_rows {
        "Bias diode on NB" {B}
        "Zeroing level of each comparator (level_m, level_s)" {R1 R2 CL}
        "Shared coarse level (COARSE)" {R3 R4 CC}
    }

    # Pin offsets of the kit symbols at rotation 0, in pinlist order.
    # The resistors list M, their lower pin, first, so the SPICE r0 terminal is drawn at the bottom.
    variable pins {
        sky130_fd_pr/nfet_01v8.sym         {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/pfet_01v8.sym         {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        sky130_fd_pr/nfet_01v8_lvt.sym     {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/nfet_03v3_nvt.sym     {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/pfet_01v8_lvt.sym     {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        sky130_fd_pr/res_xhigh_po_0p35.sym {M {0 30} P {0 -30} B {-20 0}}
        sky130_fd_pr/res_xhigh_po_0p69.sym {M {0 30} P {0 -30} B {-20 0}}
        sky130_fd_pr/res_xhigh_po_1p41.sym {M {0 30} P {0 -30} B {-20 0}}
        sky130_fd_pr/res_xhigh_po_2p85.sym {M {0 30} P {0 -30} B {-20 0}}
        sky130_fd_pr/res_xhigh_po_5p73.sym {M {0 30} P {0 -30} B {-20 0}}
        sky130_fd_pr/cap_mim_m3_1.sym      {c0 {0 -30} c1 {0 30}}
    }

    variable pitch 300
    variable stub 20
    variable reach 100 ;# bulk wires clear the symbol's own texts
    variable per_line 10 ;# devices on one line of a tr_comp row
}

# DESIGN ENTRIES

proc kuslope::xschem::entry {design path} {
    set value $design
    set walked {}
    foreach key $path {
        if {[catch {dict size $value}]} {
            if {$walked eq ""} {
                return -code error "xschem: design is not a dict"
            }
            return -code error "xschem: design entry [join $walked] is not a dict"
        }
        lappend walked $key
        if {![dict exists $value $key]} {
            return -code error "xschem: design has no entry [join $walked]"
        }
        set value [dict get $value $key]
    }
    return $value
}

# SPICE takes the sizes as written, so only plain decimals in um pass
proc kuslope::xschem::decimal {what value} {
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value == 0} {
        return -code error "xschem: $what is '$value', not a plain positive decimal"
    }
    return $value
}

proc kuslope::xschem::size {design path} {
    decimal "design entry [join $path]" [entry $design $path]
}

proc kuslope::xschem::device {design key} {
    set sizes [entry $design [list regs $key]]
    if {[catch {dict size $sizes}]} {
        return -code error "xschem: design entry regs $key is not a dict"
    }
    return [list [size $design [list regs $key w]] [size $design [list regs $key l]]]
}

# The slave unit sits in the middle of each row, so the master count must be even
proc kuslope::xschem::ratio {design} {
    set n [entry $design n]
    if {![string is integer -strict $n] || $n < 2 || $n > 16 || $n % 2} {
        return -code error "xschem: design entry n is '$n', not an even count from 2 to 16"
    }
    return [expr {$n}]
}

# SCHEMATIC OBJECTS

proc kuslope::xschem::begin {} {
    variable lines {}
    variable labels 0
}

proc kuslope::xschem::add {line} {
    variable lines
    lappend lines $line
}

proc kuslope::xschem::finish {} {
    variable lines
    return [join $lines \n]\n
}

proc kuslope::xschem::text {string x y {size 0.4}} {
    add "T {$string} $x $y 0 0 $size $size {}"
}

# Label text sits beyond the wire end, so it never covers the symbol
proc kuslope::xschem::label {x y side net} {
    variable labels
    incr labels
    set flip [expr {$side eq "left" ? 0 : 1}]
    add "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
}

proc kuslope::xschem::place {symbol x y properties nets} {
    variable pins
    variable stub
    variable reach
    add "C {$symbol} $x $y 0 0 {$properties}"
    foreach {pin offset} [dict get $pins $symbol] net $nets {
        lassign $offset dx dy
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        set side right
        if {$dy != 0} {
            set ex $px
            set ey [expr {$py + ($dy < 0 ? -$stub : $stub)}]
        } elseif {$dx < 0} {
            set side left
            set ex [expr {$px - $stub}]
            set ey $py
        } else {
            set ex [expr {$px + $reach}]
            set ey $py
        }
        add "N $px $py $ex $ey {lab=$net}"
        label $ex $ey $side $net
    }
}

proc kuslope::xschem::mos {kind name x y sizes nets} {
    lassign $sizes w l
    set properties [join [list name=$name L=$l W=$w nf=1 mult=1 \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'"} {nrs="'0.29 / W'"} \
        sa=0 sb=0 sd=0 model=$kind spiceprefix=X] \n]
    place sky130_fd_pr/$kind.sym $x $y $properties $nets
}

proc kuslope::xschem::mim {name x y sizes nets} {
    lassign $sizes w l
    place sky130_fd_pr/cap_mim_m3_1.sym $x $y \
        "name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X" $nets
}

# The kit's res_xhigh_po takes only L, because each width is a model of its own
proc kuslope::xschem::resistor {kind name x y length nets} {
    place sky130_fd_pr/$kind.sym $x $y "name=$name L=$length model=$kind spiceprefix=X mult=1" $nets
}

proc kuslope::xschem::port {x y net inputs outputs} {
    if {$net in $inputs} {
        set symbol devices/ipin.sym
    } elseif {$net in $outputs} {
        set symbol devices/opin.sym
    } else {
        set symbol devices/iopin.sym
    }
    add "C {$symbol} $x $y 0 0 {name=p_$net lab=$net}"
}

# CELL tr_regs

proc kuslope::xschem::origin {source} {
    if {$source eq ""} {
        return "tool/kuslope.tcl from a design dict that was not read from a file"
    }
    return "tool/kuslope.tcl from $source"
}

proc kuslope::xschem::tr_regs_schematic {design source} {
    variable header
    variable ports
    variable inputs
    variable outputs
    variable devices
    variable dummies
    variable pitch

    set n [ratio $design]
    set half [expr {$n / 2}]
    foreach key $devices {
        set size($key) [device $design $key]
    }
    # A register's dummy switch is optional: no entry, no device
    foreach key $dummies {
        if {[dict exists $design regs $key]} {
            set size($key) [device $design $key]
        }
    }

    begin
    add $header
    foreach section {G K V S E} {
        add "$section {}"
    }
    text "Generated by [origin $source]. Do not edit: rebuild with make views." 0 -1300 0.5

    # Ports in subcircuit order
    text "Ports" -480 -1180
    set y -1100
    foreach net $ports {
        port -400 $y $net $inputs $outputs
        incr y 40
    }

    # MIM row
    text "MIM row (master on VCAP_M, slave on VCAP_S)" 0 -1180
    set x 40
    for {set index 1} {$index <= $n + 1} {incr index} {
        set top [expr {$index == $half + 1 ? "VCAP_S" : "VCAP_M"}]
        mim C$index $x -1020 $size(cap_unit) [list $top VSS]
        incr x $pitch
    }

    # M3 row
    text "M3 row with dummies, trim device M3T" 0 -880
    set row {MD1 dummy}
    foreach letter [lrange {A B C D E F G H I J K L M N O P} 0 [expr {$n - 1}]] {
        if {[llength $row] == 2 * ($half + 1)} {
            lappend row M3S slave
        }
        lappend row M3$letter master
    }
    lappend row MD2 dummy
    set x 40
    foreach {name role} $row {
        switch -- $role {
            dummy  { mos nfet_01v8 $name $x -720 $size(m3_unit) {VSS VSS VSS VSS} }
            master { mos nfet_01v8 $name $x -720 $size(m3_unit) {SINK_M CTRL VSS VSS} }
            slave  { mos nfet_01v8 $name $x -720 $size(m3_slave) {SINK_S CTRL_S VSS VSS} }
        }
        incr x $pitch
    }
    mos nfet_01v8 M3T [expr {$x + $pitch / 2}] -720 $size(m3_trim) {SINK_S TRIM_S VSS VSS}

    # Steering pairs, each register's dummy switch beside its M2
    set title "Steering pairs (M2 to the register, M2B to the dump"
    if {[info exists size(m2d_master)] || [info exists size(m2d_slave)]} {
        append title ", M2D the dummy on the register"
    }
    text "$title)" 0 -540
    set x 40
    foreach {name key nets} {
        M2M  m2_master  {VCAP_M DIS_M SINK_M VSS}
        M2DM m2d_master {VCAP_M DIS_MB VCAP_M VSS}
        M2BM m2_master  {VDD DIS_MB SINK_M VSS}
        M2S  m2_slave   {VCAP_S DIS_S SINK_S VSS}
        M2DS m2d_slave  {VCAP_S DIS_SB VCAP_S VSS}
        M2BS m2_slave   {DUMP_S DIS_SB SINK_S VSS}
    } {
        if {![info exists size($key)]} continue
        mos nfet_01v8 $name $x -380 $size($key) $nets
        incr x $pitch
    }

    # Precharge
    text "Precharge (PRE_MB and PRE_SB low charge the registers to VDD)" 0 -200
    set x 40
    foreach {name key nets} {
        PM pre_master {VCAP_M PRE_MB VDD VDD}
        PS pre_slave  {VCAP_S PRE_SB VDD VDD}
    } {
        mos pfet_01v8 $name $x -40 $size($key) $nets
        incr x $pitch
    }

    return [finish]
}

# CELL tr_comp
# The devices come from kuslope::comparator::cell_devices, which the layout generator reads too

proc kuslope::xschem::comparator_ports {} {
    if {![info exists ::kuslope::comparator::ports]} {
        return -code error "xschem: tr_comp needs tool/comparator.tcl, which is not loaded"
    }
    return $::kuslope::comparator::ports
}

proc kuslope::xschem::comparator_devices {design} {
    variable pins
    if {[catch {kuslope::comparator::cell_devices $design} devices]} {
        return -code error "xschem: $devices"
    }

    set checked {}
    foreach device $devices {
        lassign $device name kind nets sizes
        if {![regexp {^X(\S+)$} $name -> instance]} {
            return -code error "xschem: tr_comp device '$name' does not begin with X"
        }
        set symbol sky130_fd_pr/$kind.sym
        if {![dict exists $pins $symbol]} {
            return -code error "xschem: tr_comp device $name is a $kind, which has no kit symbol here"
        }
        set count [dict size [dict get $pins $symbol]]
        if {[llength $nets] != $count} {
            return -code error "xschem: tr_comp device $name has [llength $nets] nets, not the $count pins of $kind"
        }
        foreach key {w l} {
            if {[catch {dict get $sizes $key} value]} {
                return -code error "xschem: tr_comp device $name has no $key"
            }
            set $key [decimal "tr_comp device $name $key" $value]
        }
        if {[regexp {^res_xhigh_po_([0-9]+)p([0-9]+)$} $kind -> whole fraction]
                && abs($w - "$whole.$fraction") > 1e-6} {
            return -code error "xschem: tr_comp device $name is $w um wide, but $kind is $whole.$fraction um"
        }
        lappend checked [list $instance $kind $nets [list $w $l]]
    }
    return $checked
}

proc kuslope::xschem::kit_device {instance kind x y sizes nets} {
    switch -glob -- $kind {
        nfet_* - pfet_* { mos $kind $instance $x $y $sizes $nets }
        res_* { resistor $kind $instance $x $y [lindex $sizes 1] $nets }
        cap_* { mim $instance $x $y $sizes $nets }
    }
}

proc kuslope::xschem::row_of {rows stem} {
    foreach {title patterns} $rows {
        foreach pattern $patterns {
            if {[string match $pattern $stem]} {
                return $title
            }
        }
    }
    return ""
}

# Each comparator and the shared block as row titles with their devices, in drawing order
proc kuslope::xschem::comparator_layout {devices} {
    variable comparator_rows
    variable level_rows
    foreach block {M S shared} {
        set layout($block) [dict create]
        set rows [expr {$block eq "shared" ? $level_rows : $comparator_rows}]
        foreach {title patterns} $rows {
            dict set layout($block) $title {}
        }
    }
    dict set layout(shared) "Other devices" {}

    foreach device $devices {
        set instance [lindex $device 0]
        if {![regexp {^(.+)_([MS])$} $instance -> stem side]} {
            set stem $instance
            set side ""
        }
        if {$side ne "" && [set title [row_of $comparator_rows $stem]] ne ""} {
            dict lappend layout($side) $title $device
        } elseif {[set title [row_of $level_rows $stem]] ne ""} {
            dict lappend layout(shared) $title $device
        } else {
            dict lappend layout(shared) "Other devices" $device
        }
    }
    return [list $layout(M) $layout(S) $layout(shared)]
}

# Each row wraps after per_line devices; returns the y where the next title goes
proc kuslope::xschem::draw_rows {x y rows} {
    variable pitch
    variable per_line
    foreach {title devices} $rows {
        if {![llength $devices]} continue
        text $title $x $y
        set index 0
        foreach device $devices {
            lassign $device instance kind nets sizes
            set dx [expr {40 + ($index % $per_line) * $pitch}]
            set dy [expr {160 + ($index / $per_line) * 300}]
            kit_device $instance $kind [expr {$x + $dx}] [expr {$y + $dy}] $sizes $nets
            incr index
        }
        set y [expr {$y + 340 + (($index - 1) / $per_line) * 300}]
    }
    return $y
}

proc kuslope::xschem::tr_comp_schematic {design source} {
    variable header
    variable pitch
    variable per_line
    variable comparator_inputs
    variable comparator_outputs

    set ports [comparator_ports]
    lassign [comparator_layout [comparator_devices $design]] master slave shared

    begin
    add $header
    foreach section {G K V S E} {
        add "$section {}"
    }
    text "Generated by [origin $source]. Do not edit: rebuild with make views." 0 -400 0.5

    # Ports in subcircuit order
    text "Ports" -480 -280
    set y -200
    foreach net $ports {
        port -400 $y $net $comparator_inputs $comparator_outputs
        incr y 40
    }

    # Comparators side by side, inner nets ending in _m and _s
    text "Master comparator (VCAP_M to OUT_M)" 0 -280 0.5
    set end [draw_rows 0 -160 $master]
    set column [expr {$per_line * $pitch + 200}]
    text "Slave comparator (VCAP_S to OUT_S)" $column -280 0.5
    set end [expr {max($end, [draw_rows $column -160 $slave])}]

    # Bias diode and levels
    set y [expr {max($end, $y) + 160}]
    text "Bias diode and zeroing levels" 0 $y 0.5
    draw_rows 0 [expr {$y + 120}] $shared

    return [finish]
}

# SYMBOLS
# xschem takes the subcircuit's port order from the pin order of this file

proc kuslope::xschem::symbol {source ports inputs outputs} {
    variable header

    begin
    add $header
    add "G {}"
    add "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    foreach section {V S E} {
        add "$section {}"
    }

    # Body
    add "L 4 -130 -100 130 -100 {}"
    add "L 4 130 -100 130 100 {}"
    add "L 4 130 100 -130 100 {}"
    add "L 4 -130 100 -130 -100 {}"

    # Pins: inputs on the left, outputs and other ports on the right, supplies above and below
    set left -80
    set right -40
    foreach net $ports {
        if {$net eq "VDD"} {
            add "L 4 0 -120 0 -100 {}"
            add "B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}"
            add "T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}"
        } elseif {$net eq "VSS"} {
            add "L 4 0 100 0 120 {}"
            add "B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}"
            add "T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}"
        } elseif {$net in $inputs} {
            add "L 4 -150 $left -130 $left {}"
            add "B 5 -152.5 [expr {$left - 2.5}] -147.5 [expr {$left + 2.5}] {name=$net dir=in}"
            add "T {$net} -125 [expr {$left - 4}] 0 0 0.2 0.2 {}"
            incr left 20
        } else {
            set direction [expr {$net in $outputs ? "out" : "inout"}]
            add "L 4 130 $right 150 $right {}"
            add "B 5 147.5 [expr {$right - 2.5}] 152.5 [expr {$right + 2.5}] {name=$net dir=$direction}"
            add "T {$net} 125 [expr {$right - 4}] 0 1 0.2 0.2 {}"
            incr right 40
        }
    }

    # Names and note
    add "T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}"
    add "T {@name} 135 -122 0 0 0.2 0.2 {}"
    add "T {Generated by [origin $source]. Do not edit.} -130 130 0 0 0.15 0.15 {}"

    return [finish]
}

# OUTPUT

# source names the design file in the views' note
proc kuslope::xschem::emit {design cell outdir {source ""}} {
    variable ports
    variable inputs
    variable outputs
    variable comparator_inputs
    variable comparator_outputs
    switch -- $cell {
        tr_regs {
            set views [dict create \
                tr_regs.sch [tr_regs_schematic $design $source] \
                tr_regs.sym [symbol $source $ports $inputs $outputs]]
        }
        tr_comp {
            set views [dict create \
                tr_comp.sch [tr_comp_schematic $design $source] \
                tr_comp.sym [symbol $source [comparator_ports] $comparator_inputs $comparator_outputs]]
        }
        default {
            return -code error "xschem: no schematic for cell '$cell' (known: tr_regs tr_comp)"
        }
    }

    # Both views go out under temporary names first, so a failed write leaves no half pair
    set written {}
    try {
        file mkdir $outdir
        dict for {name content} $views {
            set path [file join $outdir $name.new]
            lappend written $path
            set channel [open $path w]
            try {
                fconfigure $channel -translation lf -encoding utf-8
                puts -nonewline $channel $content
            } finally {
                close $channel
            }
        }
    } on error {message} {
        foreach path $written {
            file delete $path
        }
        return -code error "xschem: cannot write $outdir: $message"
    }
    dict for {name content} $views {
        file rename -force [file join $outdir $name.new] [file join $outdir $name]
    }
    return [lmap name [dict keys $views] {file join $outdir $name}]
}
