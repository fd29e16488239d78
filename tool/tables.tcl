namespace eval kuslope::tables {
    namespace export use load lookup vgs_for_id gm_over_id bracket

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # GRID
    # Lengths and widths in um; the pfet_01v8_lvt stops at 0.35 um. The bin
    # edges of the kit's models from 0.18 to 8 um in L and from 0.55 to 3 um in
    # W are nodes, since the binned parameters change slope there.
    variable corners {tt ff ss sf fs}
    variable devices {
        nfet_01v8     {polarity n lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 2 3 4 8 16}}
        pfet_01v8     {polarity p lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 2 3 4 8 16}}
        nfet_01v8_lvt {polarity n lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 2 3 4 8 16}}
        pfet_01v8_lvt {polarity p lengths {0.35 0.5 0.75 1 1.5 2 3 4 8 16}}
    }
    variable widths {0.42 0.55 1 3 7}
    variable temps {-40 27 125}
    variable vsbs {0 0.4}
    variable vdss {0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.35 1.98}
    variable vgs_step 0.01
    variable vgs_count 199                 ;# 0 to 1.98 V
    variable quantities {id gm gds vth}
    variable order {temp vsb vds vgs l w}
    variable units {temp C vsb V vds V vgs V l um w um id A/um gm S/um gds S/um vth V}

    # EXCERPT FOR THE UNIT TESTS
    # l "least" is the device's shortest length; vgs keeps every tenth node
    variable excerpt_grid {temp {-40 27 125} vsb {0} vds {0.1 0.9 1.98} l {least 1 8 16} w {0.42 1} vgs_every 10}

    variable folder [file join $root build tables]
    variable cache
    array set cache {}
}

# NAMES AND PATHS

proc kuslope::tables::use {path} {
    variable folder
    variable cache
    set folder [file normalize $path]
    array unset cache
}

proc kuslope::tables::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        return -code error "tables: unknown corner $corner (known: $corners)"
    }
}

proc kuslope::tables::check_device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        return -code error "tables: unknown device $device (known: [dict keys $devices])"
    }
}

proc kuslope::tables::table_path {folder device corner} {
    return [file join $folder $corner $device.tcl]
}

proc kuslope::tables::vgs_axis {} {
    variable vgs_step
    variable vgs_count
    set axis {}
    for {set i 0} {$i < $vgs_count} {incr i} {
        lappend axis [format %.2f [expr {$i * $vgs_step}]]
    }
    return $axis
}

proc kuslope::tables::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file, so a failed run leaves no half table
proc kuslope::tables::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# True where a text is a list of numbers and nothing else: no word, no nan or inf
proc kuslope::tables::numbers {text} {
    if {[regexp {[^-+.0-9eE \t\n]} $text] || [catch {::tcl::mathop::+ {*}$text}]} {
        return 0
    }
    return 1
}

# ngspice settings of a run folder: the kit's compatibility mode, one thread
proc kuslope::tables::spiceinit {folder} {
    spill [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# DECK

proc kuslope::tables::instance {device li wi} {
    return x${device}_l${li}_w${wi}
}

# Columns of the run data: device by device, each quantity in turn over L, then W
proc kuslope::tables::columns {} {
    variable devices
    variable widths
    variable quantities
    set columns {}
    dict for {device info} $devices {
        foreach quantity $quantities {
            for {set li 0} {$li < [llength [dict get $info lengths]]} {incr li} {
                for {set wi 0} {$wi < [llength $widths]} {incr wi} {
                    lappend columns "@m.[instance $device $li $wi].msky130_fd_pr__$device\[$quantity\]"
                }
            }
        }
    }
    return $columns
}

# Run number of each (temp, vsb, vds), counted from 1
proc kuslope::tables::runs {} {
    variable temps
    variable vsbs
    variable vdss
    set runs {}
    set number 0
    foreach temp $temps {
        foreach vsb $vsbs {
            foreach vds $vdss {
                lappend runs [incr number] $temp $vsb $vds
            }
        }
    }
    return $runs
}

proc kuslope::tables::library {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
}

proc kuslope::tables::deck {corner} {
    variable root
    variable devices
    variable widths
    variable quantities
    variable vgs_step
    variable vgs_count
    check_corner $corner

    set template [file join $root tool tables.sp.in]
    if {![file readable $template]} {
        return -code error "tables: cannot read $template"
    }
    set lib [library]
    if {![file readable $lib]} {
        return -code error "tables: cannot read the kit's model library $lib"
    }

    set lines {}
    dict for {device info} $devices {
        set nodes [expr {[dict get $info polarity] eq "n" ? "dn gn 0 bn" : "dp gp 0 bp"}]
        set li 0
        foreach l [dict get $info lengths] {
            set wi 0
            foreach w $widths {
                lappend lines "[instance $device $li $wi] $nodes sky130_fd_pr__$device l=$l w=$w"
                incr wi
            }
            incr li
        }
    }
    set saves [lmap column [columns] {string cat "save " $column}]

    set stop [format %.2f [expr {($vgs_count - 1) * $vgs_step}]]
    set blocks {}
    foreach {number temp vsb vds} [runs] {
        lappend blocks [join [list \
            "* RUN $number: $temp C, vsb $vsb V, vds $vds V" \
            "option temp=$temp" \
            "alter VBS dc=[expr {-$vsb}]" \
            "alter VDS dc=$vds" \
            "dc VGS 0 $stop $vgs_step" \
            "wrdata run$number.data dn bn [join [columns] { }]" \
            "destroy all"] \n]
    }

    set text [string map [list \
        @TITLE@ "device tables at $corner, written from tool/tables.sp.in by tclsh tool/kuslope.tcl tables" \
        @LIB@ $lib \
        @CORNER@ $corner \
        @DEVICES@ [join $lines \n] \
        @SAVES@ [join $saves \n] \
        @RUNS@ [join $blocks \n\n]] [slurp $template]]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        return -code error "tables: $template has a placeholder $placeholder that no value fills"
    }
    return $text
}

# RUN DATA

# Rows of one run's wrdata file, each without the sweep and bias columns,
# after checking the columns, the sweep and the bias
proc kuslope::tables::read_run {path vds vsb} {
    variable vgs_count
    if {![file readable $path]} {
        return -code error "tables: cannot read $path"
    }
    set lines [split [string trimright [slurp $path] \n] \n]
    set expected [concat v-sweep dn bn [string tolower [columns]]]
    set names [string tolower [lindex $lines 0]]
    if {[catch {lrange $names 0 end} names] || $names ne $expected} {
        return -code error "tables: $path does not start with the header of the deck's columns"
    }
    if {[llength $lines] != $vgs_count + 1} {
        return -code error "tables: $path holds [expr {[llength $lines] - 1}] rows, not $vgs_count"
    }
    set width [llength $expected]
    set vgs [vgs_axis]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            return -code error "tables: $path line $number has not $width fields"
        }
        if {![numbers $line]} {
            return -code error "tables: $path line $number has a field that is not a number"
        }
        lassign $line sweep drain bulk
        if {abs($sweep - [lindex $vgs [expr {$number - 2}]]) > 1e-6
            || abs($drain - $vds) > 1e-6 || abs($bulk + $vsb) > 1e-6} {
            return -code error "tables: $path line $number is at vgs $sweep, vds $drain, vbs $bulk, not at the grid's point"
        }
        lappend rows [lrange $line 3 end]
    }
    return $rows
}

# Tables of one corner from its run folder, one file a device
proc kuslope::tables::convert {corner run out} {
    variable devices
    variable widths
    variable quantities
    variable temps
    variable vsbs
    variable vdss
    variable order
    variable units

    foreach {number temp vsb vds} [runs] {
        set rows($number) [read_run [file join $run run$number.data] $vds $vsb]
    }

    set written {}
    set start 0
    dict for {device info} $devices {
        set lengths [dict get $info lengths]
        set block [expr {[llength $lengths] * [llength $widths]}]
        set table [dict create device $device corner $corner \
            generator "tclsh tool/kuslope.tcl tables" \
            source "deck run/$corner/tables.sp on [library]" \
            units $units order $order \
            temp $temps vsb $vsbs vds $vdss vgs [vgs_axis] l $lengths w $widths]
        # Per um of W, and magnitudes, but VT as it is
        set per_width [concat {*}[lrepeat [llength $lengths] $widths]]
        set fields [string trim [string repeat "%.6g " $block]]
        foreach quantity $quantities {
            set end [expr {$start + $block - 1}]
            set lines {}
            foreach {number temp vsb vds} [runs] {
                foreach row $rows($number) {
                    set slice [lrange $row $start $end]
                    if {$quantity ne "vth"} {
                        set slice [format $fields {*}[lmap value $slice w $per_width {expr {abs($value) / $w}}]]
                    }
                    lappend lines $slice
                }
            }
            dict set table $quantity $lines
            set start [expr {$end + 1}]
        }
        set path [table_path $out $device $corner]
        spill $path [format_table $table]
        lappend written $path
    }
    return $written
}

# One line a key, and inside each quantity one line a point of every axis
# but the last two
proc kuslope::tables::format_table {table} {
    variable quantities
    set text ""
    dict for {key value} $table {
        if {$key in $quantities} {
            append text "$key \{\n  " [join $value "\n  "] "\n\}\n"
        } else {
            append text [list $key $value] \n
        }
    }
    return $text
}

# TABLE FILES

# Line number of a quantity's opening line
proc kuslope::tables::block_line {text quantity} {
    set index [string first "\n$quantity \{\n" $text]
    if {$index < 0} {
        return 0
    }
    return [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
}

# Line number of the first line in a quantity's block with a field that is not
# a number
proc kuslope::tables::garbled_line {text quantity} {
    set number [block_line $text $quantity]
    foreach line [lrange [split $text \n] $number end] {
        incr number
        if {[string trim $line] eq "\}"} {
            break
        }
        if {![numbers $line]} {
            return $number
        }
    }
    return "unknown"
}

# Read and check a table, with its axes also in the coordinates of the
# interpolation
proc kuslope::tables::read_table {path} {
    variable order
    variable quantities
    if {![file readable $path]} {
        return -code error "tables: cannot read $path"
    }
    set text [slurp $path]
    if {[catch {dict size $text}]} {
        return -code error "tables: $path is not a Tcl dict"
    }
    set table $text
    foreach key [concat device corner order $order $quantities] {
        if {![dict exists $table $key]} {
            return -code error "tables: $path has no entry $key"
        }
    }
    set axes [dict get $table order]
    if {[catch {lsort $axes} sorted] || $sorted ne [lsort $order]} {
        return -code error "tables: $path: order is '$axes', not the axes $order"
    }

    set count 1
    set strides {}
    foreach axis [lreverse $axes] {
        set values [dict get $table $axis]
        if {[catch {llength $values} length] || $length == 0
            || ![numbers $values]} {
            return -code error "tables: $path: axis $axis is not a list of numbers"
        }
        if {$axis in {l w} && [::tcl::mathfunc::min {*}$values] <= 0} {
            return -code error "tables: $path: axis $axis holds a size that is not positive"
        }
        set rising [expr {$length < 2 || [lindex $values 1] > [lindex $values 0]}]
        foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
            if {$rising ? $next <= $previous : $next >= $previous} {
                return -code error "tables: $path: axis $axis is not strictly monotone"
            }
        }
        dict set strides $axis $count
        set count [expr {$count * $length}]
        if {$axis eq "vds" && [::tcl::mathfunc::min {*}$values] <= 0} {
            return -code error "tables: $path: axis vds holds a voltage that is not positive"
        }
        dict set table coord_$axis [lmap value $values {coordinate $axis $value}]
    }

    # Each line of a block holds every point of the last two axes
    set width [expr {[llength [dict get $table [lindex $axes end]]] * [llength [dict get $table [lindex $axes end-1]]]}]
    set rows [expr {$count / $width}]
    foreach quantity $quantities {
        set block [dict get $table $quantity]
        set lines [split [string trim $block \n] \n]
        if {[llength $lines] != $rows} {
            return -code error "tables: $path: $quantity holds [llength $lines] lines, not $rows"
        }
        set index 0
        foreach line $lines {
            incr index
            if {[catch {llength $line} length] || $length != $width} {
                return -code error "tables: $path line [expr {[block_line $text $quantity] + $index}]:\
                    $quantity wants $width numbers a line"
            }
        }
        if {[catch {::tcl::mathop::+ {*}$block} sum] || [string match -nocase *inf* $sum]} {
            return -code error "tables: $path line [garbled_line $text $quantity]:\
                $quantity holds a value that is not a number"
        }
    }
    dict set table strides $strides
    dict set table path $path
    return $table
}

proc kuslope::tables::load {device corner} {
    variable cache
    variable folder
    if {[info exists cache($device,$corner)]} {
        return $cache($device,$corner)
    }
    check_device $device
    check_corner $corner
    set path [table_path $folder $device $corner]
    if {![file exists $path]} {
        return -code error "tables: no table of $device at $corner: $path is missing (tclsh tool/kuslope.tcl tables builds it)"
    }
    set table [read_table $path]
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        return -code error "tables: $path holds [dict get $table device] at [dict get $table corner], not $device at $corner"
    }
    set cache($device,$corner) $table
    return $table
}

# INTERPOLATION

# Index i and fraction f of x on a monotone axis, rising or falling, so that
# x = axis(i) + f * (axis(i+1) - axis(i)) with 0 <= f < 1. A point on a node
# has f = 0. A point outside the axis is an error.
proc kuslope::tables::bracket {axis x} {
    set last [expr {[llength $axis] - 1}]
    set first [lindex $axis 0]
    set end [lindex $axis $last]
    set low [expr {min($first, $end)}]
    set high [expr {max($first, $end)}]
    set tolerance [expr {1e-9 * max(1.0, abs($low), abs($high))}]
    if {$x < $low - $tolerance || $x > $high + $tolerance} {
        return -code error "outside"
    }
    if {$last == 0} {
        return {0 0.0}
    }
    set sense [expr {$end > $first ? 1.0 : -1.0}]

    # Largest i with axis(i) at or before x, in the axis' own direction
    set i 0
    set j $last
    while {$j - $i > 1} {
        set middle [expr {($i + $j) / 2}]
        if {$sense * ([lindex $axis $middle] - $x) <= $tolerance} {
            set i $middle
        } else {
            set j $middle
        }
    }
    if {abs([lindex $axis $j] - $x) <= $tolerance} {
        return [list $j 0.0]
    }
    if {abs([lindex $axis $i] - $x) <= $tolerance} {
        return [list $i 0.0]
    }
    set left [lindex $axis $i]
    return [list $i [expr {double($x - $left) / ([lindex $axis $j] - $left)}]]
}

# Interpolation coordinates. The kit's binned parameters run linearly in 1/L
# and 1/W inside a bin, and the triode current nearly in proportion to VDS.
proc kuslope::tables::coordinate {axis x} {
    switch -- $axis {
        l - w   { return [expr {1.0 / $x}] }
        vds     { return [expr {log($x)}] }
        default { return $x }
    }
}

# Base offset, {offset weight ...} of the grid nodes around a point over the
# given axes, and the weighted mean of ln L over the L nodes
proc kuslope::tables::nodes {table point axes} {
    set strides [dict get $table strides]
    set base 0
    set nodes {0 1.0}
    set log_length 0.0
    foreach axis $axes {
        if {![dict exists $point $axis]} {
            return -code error "tables: the point has no $axis"
        }
        set x [dict get $point $axis]
        if {![string is double -strict $x] || [string match -nocase *n* $x]} {
            return -code error "tables: $axis is '$x', not a number"
        }
        set values [dict get $table $axis]
        set low [expr {min([lindex $values 0], [lindex $values end])}]
        set high [expr {max([lindex $values 0], [lindex $values end])}]
        set tolerance [expr {1e-9 * max(1.0, abs($low), abs($high))}]
        if {$x < $low - $tolerance || $x > $high + $tolerance} {
            return -code error "tables: $axis = $x lies outside the grid's $low to $high\
                for [dict get $table device] at [dict get $table corner]"
        }
        set x [expr {min(max($x, $low), $high)}]
        lassign [bracket [dict get $table coord_$axis] [coordinate $axis $x]] i f
        set stride [dict get $strides $axis]
        incr base [expr {$i * $stride}]
        if {$axis eq "l"} {
            set log_length [expr {log([lindex $values $i])}]
        }
        if {$f > 0} {
            set next {}
            foreach {offset weight} $nodes {
                lappend next $offset [expr {$weight * (1.0 - $f)}] \
                    [expr {$offset + $stride}] [expr {$weight * $f}]
            }
            set nodes $next
            if {$axis eq "l"} {
                set log_length [expr {(1.0 - $f) * $log_length + $f * log([lindex $values $i+1])}]
            }
        }
    }
    return [list $base $nodes $log_length]
}

proc kuslope::tables::blend {data base nodes} {
    set sum 0.0
    foreach {offset weight} $nodes {
        set sum [expr {$sum + $weight * [lindex $data [expr {$base + $offset}]]}]
    }
    return $sum
}

# ln of the weighted value. ID, gm and gds run exponentially below threshold,
# so their ln is interpolated where every node is positive.
proc kuslope::tables::blend_log {data base nodes} {
    set sum 0.0
    foreach {offset weight} $nodes {
        set value [lindex $data [expr {$base + $offset}]]
        if {$value <= 0} {
            set sum [blend $data $base $nodes]
            if {$sum <= 0} {
                return -code error "tables: the grid nodes around the point give no positive value"
            }
            return [expr {log($sum)}]
        }
        set sum [expr {$sum + $weight * log($value)}]
    }
    return $sum
}

proc kuslope::tables::point_table {point} {
    foreach key {device corner} {
        if {![dict exists $point $key]} {
            return -code error "tables: the point has no $key"
        }
    }
    return [load [dict get $point device] [dict get $point corner]]
}

# A quantity at a point {device corner temp l w vgs vds vsb}, magnitudes for
# the pfets: ID in A, gm and gds in S for the point's W, VT in V. ID, gm and
# gds go with W/L, so they are interpolated times the node's L.
proc kuslope::tables::lookup {point quantity} {
    variable quantities
    if {$quantity ni $quantities} {
        return -code error "tables: unknown quantity $quantity (known: $quantities)"
    }
    set table [point_table $point]
    lassign [nodes $table $point [dict get $table order]] base nodes log_length
    set data [dict get $table $quantity]
    if {$quantity eq "vth"} {
        return [blend $data $base $nodes]
    }
    set value [blend_log $data $base $nodes]
    return [expr {exp($value + $log_length - log([dict get $point l])) * [dict get $point w]}]
}

# VGS at which the drain current is id, the point's vgs left out. Exact
# inverse of lookup, since ln ID is linear in VGS between two nodes.
proc kuslope::tables::vgs_for_id {point id} {
    if {![string is double -strict $id] || [string match -nocase *n* $id] || $id <= 0} {
        return -code error "tables: id = $id is not a positive current"
    }
    set table [point_table $point]
    set axes [lsearch -all -inline -not -exact [dict get $table order] vgs]
    lassign [nodes $table $point $axes] base nodes log_length
    set data [dict get $table id]
    set stride [dict get $table strides vgs]
    set vgs [dict get $table vgs]
    set last [expr {[llength $vgs] - 1}]
    set target [expr {log($id / [dict get $point w]) + log([dict get $point l]) - $log_length}]
    set describe "[dict get $table device] at [dict get $table corner]"

    # Node indices run with VGS or against it; either way ID must rise with VGS
    set first [node_log $data $base $nodes 0 $stride $describe]
    set final [node_log $data $base $nodes $last $stride $describe]
    set sense [expr {[lindex $vgs $last] > [lindex $vgs 0] ? 1.0 : -1.0}]
    if {$sense * ($final - $first) <= 0} {
        return -code error "tables: ID of $describe does not rise with VGS at this point"
    }
    if {$target < min($first, $final) || $target > max($first, $final)} {
        set scale [expr {[dict get $point w] * exp($log_length) / [dict get $point l]}]
        return -code error "tables: id = $id lies outside the grid's\
            [format %.4g [expr {exp(min($first, $final)) * $scale}]] to\
            [format %.4g [expr {exp(max($first, $final)) * $scale}]] A for $describe at this point"
    }

    set i 0
    set j $last
    set low $first
    set high $final
    while {$j - $i > 1} {
        set middle [expr {($i + $j) / 2}]
        set value [node_log $data $base $nodes $middle $stride $describe]
        if {($value - $target) * ($final - $first) <= 0} {
            set i $middle
            set low $value
        } else {
            set j $middle
            set high $value
        }
    }
    if {$high == $low} {
        return [lindex $vgs $i]
    }
    if {($high - $low) * ($final - $first) < 0} {
        return -code error "tables: ID of $describe does not rise with VGS near [lindex $vgs $i] V"
    }
    set left [lindex $vgs $i]
    return [expr {$left + ($target - $low) / ($high - $low) * ([lindex $vgs $j] - $left)}]
}

proc kuslope::tables::node_log {data base nodes index stride describe} {
    set sum 0.0
    foreach {offset weight} $nodes {
        set value [lindex $data [expr {$base + $offset + $index * $stride}]]
        if {$value <= 0} {
            return -code error "tables: ID of $describe is not positive at a grid node"
        }
        set sum [expr {$sum + $weight * log($value)}]
    }
    return $sum
}

# gm/ID in 1/V at the VGS that gives id
proc kuslope::tables::gm_over_id {point id} {
    dict set point vgs [vgs_for_id $point $id]
    return [expr {[lookup $point gm] / $id}]
}

# EXCERPT

# Indices of the wanted values on an axis; each must be a node
proc kuslope::tables::pick {axis wanted name} {
    set indices {}
    foreach value $wanted {
        set found -1
        set index 0
        foreach node $axis {
            if {abs($node - $value) <= 1e-9 * max(1.0, abs($value))} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            return -code error "tables: the excerpt wants $name = $value, which is no node of the table"
        }
        lappend indices $found
    }
    return $indices
}

# A table cut down to a selection {temp {...} vsb {...} vds {...} l {...} w {...} vgs_every k}
proc kuslope::tables::excerpt {table selection} {
    variable quantities
    set axes [dict get $table order]
    set strides [dict get $table strides]
    set picked {}
    foreach axis $axes {
        if {$axis eq "vgs"} {
            set every [dict get $selection vgs_every]
            if {![string is integer -strict $every] || $every < 1} {
                return -code error "tables: vgs_every is '$every', not a count"
            }
            set indices {}
            for {set k 0} {$k < [llength [dict get $table vgs]]} {incr k $every} {
                lappend indices $k
            }
            dict set picked vgs $indices
            continue
        }
        set wanted [dict get $selection $axis]
        if {$axis eq "l"} {
            set wanted [lmap value $wanted {expr {$value eq "least" ? [lindex [dict get $table l] 0] : $value}}]
        }
        dict set picked $axis [pick [dict get $table $axis] $wanted $axis]
    }

    # Offsets of every picked point, in the table's order
    set offsets {0}
    foreach axis $axes {
        set stride [dict get $strides $axis]
        set next {}
        foreach offset $offsets {
            foreach k [dict get $picked $axis] {
                lappend next [expr {$offset + $k * $stride}]
            }
        }
        set offsets $next
    }
    set width [expr {[llength [dict get $picked [lindex $axes end]]] * [llength [dict get $picked [lindex $axes end-1]]]}]

    set result [dict create device [dict get $table device] corner [dict get $table corner] \
        generator "tclsh tool/kuslope.tcl excerpt" \
        source "excerpt of [dict get $table source]" \
        units [dict get $table units] order $axes]
    foreach axis $axes {
        dict set result $axis [lmap k [dict get $picked $axis] {lindex [dict get $table $axis] $k}]
    }
    foreach quantity $quantities {
        set data [dict get $table $quantity]
        set values [lmap offset $offsets {lindex $data $offset}]
        set lines {}
        for {set i 0} {$i < [llength $values]} {incr i $width} {
            lappend lines [lrange $values $i [expr {$i + $width - 1}]]
        }
        dict set result $quantity $lines
    }
    return $result
}

proc kuslope::tables::write_excerpt {from out} {
    variable devices
    variable corners
    variable excerpt_grid
    set written {}
    foreach corner $corners {
        dict for {device info} $devices {
            set table [read_table [table_path $from $device $corner]]
            set path [table_path $out $device $corner]
            spill $path [format_table [excerpt $table $excerpt_grid]]
            lappend written $path
        }
    }
    return $written
}

# BUILD

# One corner: deck, ngspice in the corner's own run folder, then the tables
proc kuslope::tables::build_corner {corner out ngspice} {
    variable devices
    check_corner $corner
    set started [clock milliseconds]
    set run [file join $out run $corner]
    file delete -force $run
    foreach device [dict keys $devices] {
        file delete -force [table_path $out $device $corner]
    }
    file mkdir $run
    spill [file join $run tables.sp] [deck $corner]
    spiceinit $run

    set log [file join $run ngspice.log]
    set here [pwd]
    cd $run
    set failed [catch {exec env OMP_NUM_THREADS=1 $ngspice -b tables.sp >& $log} message]
    cd $here
    if {$failed} {
        return -code error "tables: ngspice failed at $corner ($message); see $log"
    }
    set simulated [clock milliseconds]
    set written [convert $corner $run $out]
    set done [clock milliseconds]
    puts [format "tables: %s in %.1f s (ngspice %.1f s, conversion %.1f s)" $corner \
        [expr {($done - $started) / 1000.0}] [expr {($simulated - $started) / 1000.0}] \
        [expr {($done - $simulated) / 1000.0}]]
    return $written
}

# Every corner at once, each in a tclsh of its own, at most jobs at a time
proc kuslope::tables::build {corners out ngspice jobs} {
    variable root
    foreach corner $corners {
        check_corner $corner
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "tables: -jobs is '$jobs', not a count"
    }
    variable pending $corners
    variable running 0
    variable failures {}
    variable finished 0
    set started [clock milliseconds]
    set script [file join $root tool kuslope.tcl]

    while {[llength $pending] > 0 || $running > 0} {
        while {[llength $pending] > 0 && $running < $jobs} {
            launch $script $out $ngspice
        }
        vwait [namespace current]::finished
    }
    if {[llength $failures] > 0} {
        return -code error "tables: [llength $failures] of [llength $corners] corners failed\n[join $failures \n]"
    }
    puts [format "tables: %d corners in %.1f s" [llength $corners] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc kuslope::tables::launch {script out ngspice} {
    variable pending
    variable running
    set corner [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set channel [open |[list [info nameofexecutable] $script tables -corner $corner \
        -out $out -ngspice $ngspice 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::drain $channel $corner]
    incr running
}

proc kuslope::tables::drain {channel corner} {
    variable running
    variable failures
    variable finished
    while {[gets $channel line] >= 0} {
        puts $line
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "$corner: $message"
        }
        incr running -1
        incr finished
    }
}
