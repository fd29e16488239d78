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
    variable slices
    variable brackets
    variable frames
    variable results
    variable serial 0
    array set cache {}
    array set slices {}
    array set brackets {}
    array set frames {}
    array set results {}
}

# NAMES AND PATHS

proc kuslope::tables::use {path} {
    variable folder
    variable cache
    variable slices
    variable brackets
    variable frames
    variable results
    set folder [file normalize $path]
    array unset cache
    array unset slices
    array unset brackets
    array unset frames
    array unset results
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
proc kuslope::tables::spill {path text {mode w}} {
    file mkdir [file dirname $path]
    set channel [open $path.part $mode]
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

# Tables of one corner from its run folder, a dict a device with each quantity
# as a list of lines
proc kuslope::tables::assemble {corner run} {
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

    set tables {}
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
        lappend tables $table
    }
    return $tables
}

# Text tables of one corner from its run folder, one file a device
proc kuslope::tables::convert {corner run out} {
    set written {}
    foreach table [assemble $corner $run] {
        set path [table_path $out [dict get $table device] $corner]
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

# Axes of a table in the order and in the coordinates of the interpolation,
# with each axis' stride; returns the table and its number of points
proc kuslope::tables::check_axes {table path} {
    variable order
    set axes [dict get $table order]
    if {$axes ne $order} {
        return -code error "tables: $path: order is '$axes', not $order"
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
        set low [expr {min([lindex $values 0], [lindex $values end])}]
        set high [expr {max([lindex $values 0], [lindex $values end])}]
        dict set table limits_$axis [list $low $high [expr {1e-9 * max(1.0, abs($low), abs($high))}]]
    }
    dict set table strides $strides
    dict set table path $path
    dict set table count $count
    variable serial
    dict set table serial [incr serial]
    set first [lindex $axes 0]
    dict set table slice_axis $first
    dict set table slice_size [dict get $strides $first]
    return [list $table $count]
}

# Read and check a text table, with its axes also in the coordinates of the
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
    lassign [check_axes $table $path] table count
    set axes [dict get $table order]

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
    dict set table form text
    return $table
}

# TABLE STORE
# One file a table: a first line "kuslope-table-store 1 N", a header of N bytes
# that is a Tcl dict of the table's names, units and axes and of a CRC-32 for
# each slice, then each quantity as little-endian doubles. A slice holds one
# node of the first axis, and a lookup reads only the slices that it needs.

proc kuslope::tables::store_path {folder device corner} {
    return [file join $folder $corner $device.tbl]
}

# A quantity's values as binary strings of doubles, one a slice
proc kuslope::tables::cut {table quantity} {
    set path [dict get $table path]
    set count [dict get $table count]
    set size [dict get $table slice_size]
    set values [concat {*}[dict get $table $quantity]]
    if {[llength $values] != $count} {
        return -code error "tables: $path: $quantity has [llength $values] values, not $count"
    }
    if {[catch {::tcl::mathop::+ {*}$values} sum] || [string match -nocase *n* $sum]} {
        return -code error "tables: $path: $quantity holds a value that is not a number"
    }
    set bytes [binary format q* $values]
    set pieces {}
    for {set first 0} {$first < $count} {incr first $size} {
        lappend pieces [string range $bytes [expr {8 * $first}] [expr {8 * ($first + $size) - 1}]]
    }
    return $pieces
}

proc kuslope::tables::write_store {table path} {
    variable quantities
    lassign [check_axes $table $path] checked
    set header [dict create]
    foreach key [concat device corner generator source units order [dict get $table order]] {
        if {[dict exists $table $key]} {
            dict set header $key [dict get $table $key]
        }
    }
    dict set header quantities $quantities

    set data ""
    set sums {}
    foreach quantity $quantities {
        set crcs {}
        foreach piece [cut $checked $quantity] {
            lappend crcs [zlib crc32 $piece]
            append data $piece
        }
        dict set sums $quantity $crcs
    }
    dict set header checksums $sums

    set lines ""
    dict for {key value} $header {
        append lines [list $key $value] \n
    }
    set text [encoding convertto utf-8 $lines]
    spill $path "kuslope-table-store 1 [string length $text]\n$text$data" wb
    return $path
}

# Header of a store, checked against the file's length
proc kuslope::tables::open_store {path} {
    variable order
    variable quantities
    if {![file readable $path]} {
        return -code error "tables: cannot read $path"
    }
    set channel [open $path rb]
    set first [gets $channel]
    if {![regexp {^kuslope-table-store 1 ([0-9]+)$} $first -> length]} {
        close $channel
        return -code error "tables: $path does not start with the line of a table store"
    }
    set bytes [read $channel $length]
    set start [tell $channel]
    close $channel
    if {[string length $bytes] != $length} {
        return -code error "tables: $path ends inside its header"
    }
    set header [encoding convertfrom utf-8 $bytes]
    if {[catch {dict size $header}]} {
        return -code error "tables: $path: its header is not a Tcl dict"
    }
    foreach key [concat device corner order $order quantities checksums] {
        if {![dict exists $header $key]} {
            return -code error "tables: $path has no entry $key"
        }
    }
    if {[dict get $header quantities] ne $quantities} {
        return -code error "tables: $path holds the quantities '[dict get $header quantities]', not $quantities"
    }
    lassign [check_axes $header $path] table count
    set slices [llength [dict get $table [dict get $table slice_axis]]]
    foreach quantity $quantities {
        set crcs [dict get $table checksums $quantity]
        if {[catch {llength $crcs} found] || $found != $slices
            || [lsearch -not -regexp $crcs {^[0-9]+$}] >= 0} {
            return -code error "tables: $path: the checksums of $quantity are not $slices counts"
        }
    }

    # Each quantity must be there in full
    set stored [expr {[file size $path] - $start}]
    set whole [expr {8 * $count}]
    set expected [expr {$whole * [llength $quantities]}]
    if {$stored < $expected} {
        set index [expr {$stored / $whole}]
        return -code error "tables: $path: [lindex $quantities $index] holds\
            [expr {($stored - $index * $whole) / 8}] values, not $count"
    }
    if {$stored > $expected} {
        return -code error "tables: $path holds $stored bytes after its header, not $expected"
    }
    dict set table start $start
    dict set table form store
    return $table
}

# One slice of a quantity as a binary string of doubles, read once
proc kuslope::tables::slice {table quantity k} {
    variable slices
    set serial [dict get $table serial]
    if {[info exists slices($serial,$quantity,$k)]} {
        return $slices($serial,$quantity,$k)
    }
    variable quantities
    set path [dict get $table path]
    set size [dict get $table slice_size]
    set offset [expr {[dict get $table start] + 8 * ([lsearch -exact $quantities $quantity] * [dict get $table count] + $k * $size)}]
    set where "$quantity at [dict get $table slice_axis] = [lindex [dict get $table [dict get $table slice_axis]] $k]"
    if {[catch {open $path rb} channel]} {
        return -code error "tables: cannot read $path"
    }
    seek $channel $offset
    set bytes [read $channel [expr {8 * $size}]]
    close $channel
    if {[string length $bytes] != 8 * $size} {
        return -code error "tables: $path: $where is cut short"
    }
    if {[zlib crc32 $bytes] != [lindex [dict get $table checksums $quantity] $k]} {
        return -code error "tables: $path: $where does not match its checksum"
    }
    set slices($serial,$quantity,$k) $bytes
    return $bytes
}

# A text table's quantities as the slices of a store, held in memory
proc kuslope::tables::hold_text {table} {
    variable slices
    variable quantities
    set serial [dict get $table serial]
    foreach quantity $quantities {
        set k 0
        foreach piece [cut $table $quantity] {
            set slices($serial,$quantity,$k) $piece
            incr k
        }
    }
}

# Values of a quantity at offsets into the table
proc kuslope::tables::values {table quantity offsets} {
    set size [dict get $table slice_size]
    set result {}
    foreach offset $offsets {
        set k [expr {$offset / $size}]
        binary scan [slice $table $quantity $k] @[expr {8 * ($offset - $k * $size)}]q value
        lappend result $value
    }
    return $result
}

# The store where there is one, else the text table
proc kuslope::tables::open_table {folder device corner} {
    set store [store_path $folder $device $corner]
    set path [table_path $folder $device $corner]
    if {[file exists $store]} {
        set table [open_store $store]
    } elseif {[file exists $path]} {
        set table [read_table $path]
        hold_text $table
    } else {
        return -code error "tables: no table of $device at $corner: $path is missing, and so is the store $store\
            (tclsh tool/kuslope.tcl tables builds it)"
    }
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        return -code error "tables: [dict get $table path] holds [dict get $table device] at [dict get $table corner],\
            not $device at $corner"
    }
    return $table
}

# Slices held in memory are let go
proc kuslope::tables::forget {table} {
    variable slices
    set prefix [dict get $table serial],
    foreach name [array names slices] {
        if {[string first $prefix $name] == 0} {
            unset slices($name)
        }
    }
}

proc kuslope::tables::load {device corner} {
    variable cache
    variable folder
    if {[info exists cache($device,$corner)]} {
        return $cache($device,$corner)
    }
    check_device $device
    check_corner $corner
    set cache($device,$corner) [open_table $folder $device $corner]
    return $cache($device,$corner)
}

# INTERPOLATION

# Index i and fraction f of x on a monotone axis, rising or falling, so that
# x = axis(i) + f * (axis(i+1) - axis(i)) with 0 <= f < 1. A point on a node
# has f = 0. A point outside the axis is an error.
proc kuslope::tables::bracket {axis x} {
    set last [expr {[llength $axis] - 1}]
    set first [lindex $axis 0]
    set end [lindex $axis $last]
    # Conditions in place of min() and max(), which are procs in Tcl 8.6
    set low [expr {$end < $first ? $end : $first}]
    set high [expr {$end > $first ? $end : $first}]
    set largest [expr {abs($low) > 1.0 ? abs($low) : 1.0}]
    set tolerance [expr {1e-9 * (abs($high) > $largest ? abs($high) : $largest)}]
    if {$x < $low - $tolerance || $x > $high + $tolerance} {
        return -code error "outside"
    }
    if {$last == 0} {
        return {0 0.0}
    }
    set sense [expr {$end > $first ? 1.0 : -1.0}]

    # Largest i below the last with axis(i) at or before x, in the axis' own
    # direction. The list search finds it, and the test of the tolerance
    # settles the node at the edge.
    if {$sense > 0} {
        set i [lsearch -bisect -real -increasing $axis [expr {$x + $tolerance}]]
    } else {
        set i [lsearch -bisect -real -decreasing $axis [expr {$x - $tolerance}]]
    }
    while {$i >= 0 && $sense * ([lindex $axis $i] - $x) > $tolerance} {
        incr i -1
    }
    while {$i < $last && $sense * ([lindex $axis $i+1] - $x) <= $tolerance} {
        incr i
    }
    if {$i > $last - 1} {
        set i [expr {$last - 1}]
    }
    if {$i < 0} {
        set i 0
    }
    set j [expr {$i + 1}]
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

# Bracket of one coordinate of a point on a table's axis: {i f stride ln_l},
# where ln_l is the weighted mean of ln L over the L nodes, for the l axis only
proc kuslope::tables::place {table axis x} {
    if {![string is double -strict $x] || [string match -nocase *n* $x]} {
        return -code error "tables: $axis is '$x', not a number"
    }
    set values [dict get $table $axis]
    lassign [dict get $table limits_$axis] low high tolerance
    if {$x < $low - $tolerance || $x > $high + $tolerance} {
        return -code error "tables: $axis = $x lies outside the grid's $low to $high\
            for [dict get $table device] at [dict get $table corner]"
    }
    if {$low > $x} {
        set x $low
    }
    if {$high < $x} {
        set x $high
    }
    lassign [bracket [dict get $table coord_$axis] [coordinate $axis $x]] i f
    set log_length 0.0
    if {$axis eq "l"} {
        set log_length [expr {log([lindex $values $i])}]
        if {$f > 0} {
            set log_length [expr {(1.0 - $f) * $log_length + $f * log([lindex $values $i+1])}]
        }
    }
    return [list $i $f [dict get $table strides $axis] $log_length]
}

# The nodes of the axes that stay put while a sizing step sweeps VGS and VDS:
# the base offset, {offset weight ...} of the temp and vsb nodes, {offset
# factor factor ...} of the L and W nodes in the block that one binary scan
# reads, that block's length, and the weighted mean of ln L
proc kuslope::tables::frame {table point} {
    set base 0
    set nodes {0 1.0}
    set log_length 0.0
    set splits {}
    foreach axis {temp vsb l w} {
        lassign [place $table $axis [dict get $point $axis]] i f stride ln_l
        incr base [expr {$i * $stride}]
        if {$axis eq "l"} {
            set log_length $ln_l
        }
        if {$f > 0} {
            if {$axis in {l w}} {
                lappend splits $stride $f
            } else {
                set next {}
                foreach {offset weight} $nodes {
                    lappend next $offset [expr {$weight * (1.0 - $f)}] [expr {$offset + $stride}] [expr {$weight * $f}]
                }
                set nodes $next
            }
        }
    }
    # A factor of 1.0 stands for an axis on a node; it leaves the product as it is
    switch -- [llength $splits] {
        0 {
            set inner {0 1.0 1.0}
        }
        2 {
            lassign $splits stride f
            set inner [list 0 [expr {1.0 - $f}] 1.0 $stride $f 1.0]
        }
        default {
            lassign $splits outer_stride outer_f inner_stride inner_f
            set inner [list \
                0 [expr {1.0 - $outer_f}] [expr {1.0 - $inner_f}] \
                $inner_stride [expr {1.0 - $outer_f}] $inner_f \
                $outer_stride $outer_f [expr {1.0 - $inner_f}] \
                [expr {$outer_stride + $inner_stride}] $outer_f $inner_f]
        }
    }
    return [list $base $nodes $inner [expr {[lindex $inner end-2] + 1}] $log_length]
}

# The grid nodes around a point, as the frame gives them with the vds and,
# unless left out, the vgs nodes added. The nodes run in the order of the
# axes (temp vsb vds vgs l w) with the last fastest, and each weight is the
# product of its axes' factors in that order. Brackets and frames are kept
# for the next point that has them.
proc kuslope::tables::locate {table point {axes {vds vgs}}} {
    variable frames
    variable brackets
    set serial [dict get $table serial]
    foreach axis {temp vsb l w} {
        if {![dict exists $point $axis]} {
            return -code error "tables: the point has no $axis"
        }
    }
    set key $serial,[dict get $point temp],[dict get $point vsb],[dict get $point l],[dict get $point w]
    if {![info exists frames($key)]} {
        set frames($key) [frame $table $point]
    }
    lassign $frames($key) base nodes inner length log_length
    foreach axis $axes {
        if {![dict exists $point $axis]} {
            return -code error "tables: the point has no $axis"
        }
        set x [dict get $point $axis]
        if {![info exists brackets($serial,$axis,$x)]} {
            set brackets($serial,$axis,$x) [place $table $axis $x]
        }
        lassign $brackets($serial,$axis,$x) i f stride
        incr base [expr {$i * $stride}]
        if {$f > 0} {
            set next {}
            foreach {offset weight} $nodes {
                lappend next $offset [expr {$weight * (1.0 - $f)}] [expr {$offset + $stride}] [expr {$weight * $f}]
            }
            set nodes $next
        }
    }
    return [list $base $nodes $inner $length $log_length]
}

# Weighted sum over the nodes, read block by block from the slices: of the
# values (linear) or of their logarithms (log, or strict for ID). ID, gm and
# gds run exponentially below threshold, so their ln is interpolated where
# every node is positive. Where one is not, log falls back to ln of the
# linear sum and strict fails.
proc kuslope::tables::blend {table quantity where mode {extra 0}} {
    variable slices
    lassign $where base nodes inner length
    set size [dict get $table slice_size]
    set serial [dict get $table serial]
    set k -1
    set sum 0.0
    foreach {offset weight} $nodes {
        set at [expr {$base + $offset + $extra}]
        if {$at / $size != $k} {
            set k [expr {$at / $size}]
            if {[info exists slices($serial,$quantity,$k)]} {
                set data $slices($serial,$quantity,$k)
            } else {
                set data [slice $table $quantity $k]
            }
        }
        binary scan $data @[expr {8 * ($at - $k * $size)}]q$length block
        if {$mode eq "linear"} {
            foreach {within first second} $inner {
                set sum [expr {$sum + $weight * $first * $second * [lindex $block $within]}]
            }
            continue
        }
        foreach {within first second} $inner {
            set value [lindex $block $within]
            if {$value <= 0} {
                if {$mode eq "strict"} {
                    return -code error "tables: ID of [dict get $table device] at [dict get $table corner]\
                        is not positive at a grid node"
                }
                set sum [blend $table $quantity $where linear $extra]
                if {$sum <= 0} {
                    return -code error "tables: the grid nodes around the point give no positive value"
                }
                return [expr {log($sum)}]
            }
            set sum [expr {$sum + $weight * $first * $second * log($value)}]
        }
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
    variable results
    if {[info exists results($quantity,$point)]} {
        return $results($quantity,$point)
    }
    set table [point_table $point]
    set where [locate $table $point]
    if {$quantity eq "vth"} {
        set value [blend $table vth $where linear]
    } else {
        set value [expr {exp([blend $table $quantity $where log] + [lindex $where end] - log([dict get $point l]))\
            * [dict get $point w]}]
    }
    set results($quantity,$point) $value
    return $value
}

# VGS at which the drain current is id, the point's vgs left out. Exact
# inverse of lookup, since ln ID is linear in VGS between two nodes.
proc kuslope::tables::vgs_for_id {point id} {
    if {![string is double -strict $id] || [string match -nocase *n* $id] || $id <= 0} {
        return -code error "tables: id = $id is not a positive current"
    }
    variable results
    if {[info exists results(vgs_for_id,$id,$point)]} {
        return $results(vgs_for_id,$id,$point)
    }
    set results(vgs_for_id,$id,$point) [solve_vgs $point $id]
    return $results(vgs_for_id,$id,$point)
}

proc kuslope::tables::solve_vgs {point id} {
    set table [point_table $point]
    set where [locate $table $point vds]
    set log_length [lindex $where end]
    set stride [dict get $table strides vgs]
    set vgs [dict get $table vgs]
    set last [expr {[llength $vgs] - 1}]
    set target [expr {log($id / [dict get $point w]) + log([dict get $point l]) - $log_length}]
    set describe "[dict get $table device] at [dict get $table corner]"

    # Node indices run with VGS or against it; either way ID must rise with VGS
    set first [blend $table id $where strict 0]
    set final [blend $table id $where strict [expr {$last * $stride}]]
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
        set value [blend $table id $where strict [expr {$middle * $stride}]]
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
        set values [values $table $quantity $offsets]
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
            set table [open_table $from $device $corner]
            set path [table_path $out $device $corner]
            set cut [excerpt $table $excerpt_grid]
            # The digits of the run data: ID, gm and gds as the conversion
            # wrote them, VT as ngspice does
            foreach {quantity digits} {id %.6g gm %.6g gds %.6g vth %.6e} {
                dict set cut $quantity [lmap line [dict get $cut $quantity] {
                    lmap value $line {format $digits $value}
                }]
            }
            spill $path [format_table $cut]
            forget $table
            lappend written $path
        }
    }
    return $written
}

# BUILD

# One corner: deck, ngspice in the corner's own run folder, then the stores.
# The run folder is removed once every store has been read back.
proc kuslope::tables::build_corner {corner out ngspice} {
    variable devices
    check_corner $corner
    set started [clock milliseconds]
    set run [file join $out run $corner]
    file delete -force $run
    foreach device [dict keys $devices] {
        file delete -force [table_path $out $device $corner] [store_path $out $device $corner]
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
    set written {}
    foreach table [assemble $corner $run] {
        set path [write_store $table [store_path $out [dict get $table device] $corner]]
        check_store $path $table
        lappend written $path
    }
    file delete -force $run
    set done [clock milliseconds]
    puts [format "tables: %s in %.1f s (ngspice %.1f s, conversion %.1f s)" $corner \
        [expr {($done - $started) / 1000.0}] [expr {($simulated - $started) / 1000.0}] \
        [expr {($done - $simulated) / 1000.0}]]
    return $written
}

# A store read back through its header and checksums holds the table's values
proc kuslope::tables::check_store {path table} {
    variable quantities
    set store [open_store $path]
    if {[dict get $store device] ne [dict get $table device] || [dict get $store corner] ne [dict get $table corner]} {
        return -code error "tables: $path holds [dict get $store device] at [dict get $store corner],\
            not [dict get $table device] at [dict get $table corner]"
    }
    set slices [llength [dict get $store [dict get $store slice_axis]]]
    foreach quantity $quantities {
        set bytes {}
        for {set k 0} {$k < $slices} {incr k} {
            append bytes [slice $store $quantity $k]
        }
        forget $store
        if {$bytes ne [binary format q* [concat {*}[dict get $table $quantity]]]} {
            return -code error "tables: $path does not read back the values of $quantity"
        }
    }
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
    if {[glob -nocomplain -directory [file join $out run] *] eq ""} {
        file delete [file join $out run]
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
