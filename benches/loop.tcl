set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc studies comparator.tcl]
source [file join $root tool bias.tcl]

namespace eval loop {
    variable root $::root
    variable sides {m master s slave}
    variable pair_model {^(sky130_fd_pr__)?nfet_01v8_lvt$}
}

# NETLIST WITH THE LOOPS OPEN

# The pair device of one comparator gets a new gate node, loop_in_SIDE. The MIM, the
# feedback switch and the wiring capacitors stay on g2_SIDE. Magic orders a device's
# diffusions as it likes, so d2 may be its drain or its source.
proc loop::open_gate {text side {label netlist}} {
    variable pair_model
    set gate g2_$side
    set drain d2_$side
    set node loop_in_$side
    set lines [split $text \n]
    if {[regexp -nocase "\\m$node\\M" $text]} {
        return -code error "loop: $label already has a net $node"
    }

    set found {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        for {set next [expr {$i + 1}]} {$next < $count} {incr next} {
            set more [string trimleft [lindex $lines $next]]
            if {![string match +* $more]} {
                break
            }
            append line " " [string range $more 1 end]
        }
        set fields {}
        foreach token [regexp -all -inline {\S+} $line] {
            if {[string first = $token] >= 0} {
                break
            }
            lappend fields $token
        }
        if {[llength $fields] != 6 || ![regexp -nocase $pair_model [lindex $fields 5]]} {
            continue
        }
        lassign $fields name d g s
        if {[string equal -nocase $g $gate] && ([string equal -nocase $d $drain] || [string equal -nocase $s $drain])} {
            lappend found $i $name
        }
    }

    if {[llength $found] == 0} {
        return -code error "loop: $label has no nfet_01v8_lvt with its gate on $gate and a diffusion on $drain"
    }
    if {[llength $found] > 2} {
        return -code error "loop: $label has [expr {[llength $found] / 2}] nfet_01v8_lvt devices with their gate on $gate\
            and a diffusion on $drain ([join [dict values $found] {, }]), where the pair must be exactly one"
    }
    lassign $found index name
    set line [lindex $lines $index]
    if {![regexp {^(\s*\S+\s+\S+\s+)(\S+)(.*)$} $line -> head old tail] || ![string equal -nocase $old $gate]} {
        return -code error "loop: $label gives the gate of $name on a continuation line"
    }
    lset lines $index $head$node$tail
    return [join $lines \n]
}

# DECK
# The break is the study's: 1 GH closes each loop for the operating point and 1 F feeds the
# test signal into the pair's gate. The break elements reach the cell's inner nets by
# their hierarchical names, so the cell keeps the ports that it was extracted with.

# Title, models, device wrappers, the extracted cell, supplies, bias cell and output loads
proc loop::preamble {header netlist design title} {
    variable root
    set path [file join $root doc studies comparator devices.spice]
    if {[catch {open $path r} channel]} {
        return -code error "loop: cannot read the device wrappers: $channel"
    }
    set devices [string trimright [read $channel]]
    close $channel
    set study::bias_netlist [kuslope::bias::netlist [dict get $design bias]]
    list $title ".include $header" $devices ".include $netlist" [study::supplies]
}

proc loop::deck {header netlist design title} {
    variable sides
    set lines [preamble $header $netlist $design $title]
    lappend lines "VCAPM vcap_m 0 {vdd}" "VCAPS vcap_s 0 {vdd}" "VZC zc 0 0" "VZF zf 0 {vdd}"
    lappend lines "XDUT vdd 0 nb vcap_m vcap_s zc zf zc zf out_m out_s tr_comp"
    foreach {side name} $sides {
        set S [string toupper $side]
        set magnitude [expr {$side eq "m" ? 1 : 0}]
        lappend lines "LBREAK$S xdut.g2_$side xdut.loop_in_$side 1G" "CFEED$S feed_$side xdut.loop_in_$side 1" \
            "VFEED$S feed_$side 0 DC 0 AC $magnitude"
    }

    # Master first, then the slave, each with the other's test signal off
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    foreach {side name} $sides {
        if {$side eq "s"} {
            lappend lines "alter vfeedm acmag=0" "alter vfeeds acmag=1"
        }
        lappend lines "ac dec 20 100 10G" "let ratio = -v(xdut.g2_$side)/v(xdut.loop_in_$side)" \
            "let ratio_re = real(ratio)" "let ratio_im = imag(ratio)" "wrdata $name/ac.data ratio_re ratio_im"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# RUN AND FIGURES

proc loop::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc loop::simulate {folder deck} {
    variable sides
    foreach {side name} $sides {
        file delete -force [file join $folder $name]
        file mkdir [file join $folder $name]
    }
    write [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    write [file join $folder loop.sp] "$deck\n"
    set log [file join $folder loop.log]
    if {[catch {exec env -C $folder OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder ngspice -b loop.sp >& $log}]} {
        return -code error "loop: ngspice failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*\merror\M.*$} $text line]} {
        return -code error "loop: ngspice reports '[string trim $line]', see $log"
    }
}

# Gain, margin and crossover of each comparator from FOLDER/master/ac.data and
# FOLDER/slave/ac.data, the least gain and the least margin. The gain at the lowest
# frequency is taken apart, so that a loop that never reaches unity still shows its gain;
# its margin is then left out and named in the second list.
proc loop::figures {folder} {
    variable sides
    set figures {}
    set gains {}
    set margins {}
    set missing {}
    foreach {side name} $sides {
        set table [study::read_columns [file join $folder $name ac.data]]
        foreach column {ratio_re ratio_im} {
            if {![dict exists $table $column]} {
                return -code error "loop: [file join $folder $name ac.data] has no $column"
            }
        }
        set magnitude [expr {hypot([lindex [dict get $table ratio_re] 0], [lindex [dict get $table ratio_im] 0])}]
        if {!($magnitude > 0)} {
            return -code error "loop: the $name return ratio is 0 at the lowest frequency"
        }
        set gain [expr {20.0 * log10($magnitude)}]
        dict set figures loop_gain_${name}_db $gain
        lappend gains $gain
        if {[catch {study::ac_figures [file join $folder $name]} loop]} {
            lappend missing "$name: $loop"
            continue
        }
        dict set figures pm_${name}_deg [dict get $loop pm_deg]
        dict set figures ugf_${name}_mhz [dict get $loop ugf_mhz]
        lappend margins [dict get $loop pm_deg]
    }
    dict set figures loop_gain_db [tcl::mathfunc::min {*}$gains]
    if {[llength $missing] == 0} {
        dict set figures pm_deg [tcl::mathfunc::min {*}$margins]
    }
    return [list $figures $missing]
}

proc loop::main {} {
    global env
    variable root
    variable sides
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "loop: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set path $env(SIGNOFF_NETLIST)
    if {[catch {open $path r} channel]} {
        return -code error "loop: cannot read the netlist: $channel"
    }
    set text [read $channel]
    close $channel
    foreach {side name} $sides {
        set text [open_gate $text $side $path]
    }
    set netlist [write [file join $folder tr_comp_open.spice] $text]

    set design [kuslope::design::load [file join $root design tile.tcl]]
    set title "loop bench of tr_comp at $env(SIGNOFF_CORNER), zeroing loops open at the pair's stored gate"
    simulate $folder [deck $env(SIGNOFF_HEADER) $netlist $design $title]
    return [figures $folder]
}

# A loop without unity gain prints its gains and no margin, which leaves the margin row
# unmeasured and the gain row to judge it
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {loop::main} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result figures missing
    foreach name {pm_master_deg pm_slave_deg pm_deg loop_gain_master_db loop_gain_slave_db loop_gain_db ugf_master_mhz ugf_slave_mhz} {
        if {[dict exists $figures $name]} {
            puts [format "%s = %.3f" $name [dict get $figures $name]]
        }
    }
    foreach line $missing {
        puts stderr "loop: no margin for $line"
    }
}
