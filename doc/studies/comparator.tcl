# Comparator sizing study: every attempt on the REF-cycle ramp at the study's points, its
# loop in AC, its input capacitance and 40 mismatch samples at tt.
# Usage: tclsh doc/studies/comparator.tcl ?-jobs N? ?-attempts {1 2 design}? ?-samples N? ?-out DIR? ?-design FILE? ?-offset NS?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tool study.tcl]
source [file join $root tool design.tcl]
source [file join $root tool comparator.tcl]

namespace eval study {
    variable root $::root
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    variable folder [file join $root doc studies comparator]

    # The seven locked corners and the crossing at fast, hot and high supply
    variable points {
        tt           {process tt vdd 1.80 temp 27  res typical cap typical}
        ss_cold_low  {process ss vdd 1.62 temp -40 res high cap high}
        ss_hot_low   {process ss vdd 1.62 temp 125 res high cap high}
        ff_hot_low   {process ff vdd 1.62 temp 125 res low cap low}
        ff_cold_high {process ff vdd 1.98 temp -40 res low cap low}
        sf_cold_high {process sf vdd 1.98 temp -40 res high cap high}
        fs_hot_low   {process fs vdd 1.62 temp 125 res low cap low}
        ff_hot_high  {process ff vdd 1.98 temp 125 res low cap low}
    }

    # Attempts: netlist, and how the input-capacitance run holds the loop
    variable attempts {
        1 {file attempt1.spice loop closed name "preamplifier, starved inverter, stabiliser"}
        2 {file attempt2.spice loop none name "current-mirror comparator"}
        3 {file attempt3.spice loop held name "zeroed current-mirror comparator"}
        4 {file attempt4.spice loop held name "zeroed current-mirror comparator, 2 uA tail, output mirrors 4:1, input gate, 2 % delay offset in the zeroing level"}
        5 {file attempt5.spice loop held name "zeroed current-mirror comparator, 3 uA tail, input gate, 2 % delay offset in the zeroing level"}
        6 {file attempt6.spice loop held name "zeroed current-mirror comparator, shorter input gate"}
        7 {file attempt7.spice loop held name "zeroed current-mirror comparator, split input gate"}
        8 {file attempt8.spice loop held name "zeroed current-mirror comparator, split input gate, wide zeroing divider"}
        9 {file attempt9.spice loop held name "attempt 8 with a wider coarse switch"}
        10 {file attempt10.spice loop held phases split name "attempt 9 with a wider fine switch, the split input switch's middle held at VSS, a zeroing level of its own for each comparator, zeroing early in REF low"}
        11 {file attempt11.spice loop held phases split name "attempt 10 with its zeroing levels 2.66 % above VDD/2"}
        12 {file attempt12.spice loop held phases long name "attempt 11 with a 2 um fine switch and phases of 10 and 20 ns"}
        13 {file attempt13.spice loop held phases long name "attempt 12 with its zeroing levels 2.50 % above VDD/2"}
        design {file "" loop held phases long name "the design file's comparator block"}
    }

    # Tile timing: REF high from 100 and 300 ns, ramps to 0.4 VDD, precharge 3 ns after
    # REF falls, coarse zeroing 75 to 88 ns and fine zeroing 88 to 95 ns of each REF low
    variable bias_ua 0.5
    variable slave_offset_ns 0
    variable slave_ff 270                   ;# slave MIM and wiring, for the capacitance share
    variable tref_ns 100
    variable shares {corner_pct 0.50 mismatch_pct 0.70 current_ua 13.0 cin_pct 0.10}
}

# MODELS

proc study::header {point {seed ""}} {
    variable kit
    variable points
    set p [dict get $points $point]
    set process [dict get $p process]
    set lines [list "* [string map {_ " "} $point]"]
    lappend lines ".param MC_MM_SWITCH=[expr {$seed eq "" ? 0 : 1}]" ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    set res [dict get $p res]
    set cap [dict get $p cap]
    set rescap [expr {$res eq "typical" ? "nom" : $res}]
    set capcap [expr {$cap eq "typical" ? "nom" : $cap}]
    foreach name [list parameters_fet_$process parameters_res_$rescap parameters_cap_$capcap \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $kit/continuous/$name.spice"
    }
    lappend lines ".include $kit/corners/$process.spice" ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}.spice"
    lappend lines ".temp [dict get $p temp]" ".param vdd=[dict get $p vdd]"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    return [join $lines \n]
}

proc study::netlist {attempt} {
    variable folder
    variable attempts
    variable written
    set file [dict get $attempts $attempt file]
    if {$attempt eq "design"} {
        return ".include $folder/devices.spice\n.include $written"
    }
    return ".include $folder/devices.spice\n.include $folder/$file"
}

# BENCHES

# Zeroing phases: the first attempts share one pair of phases, late in REF low; from
# attempt 10 each comparator has its own, starting 35 ns after REF falls (13 and 7 ns, or
# 10 and 20 ns when long), and the slave's may be moved against the master's (a user
# write zeroes the slave at any phase)
proc study::phases {attempt} {
    variable attempts
    expr {[dict exists $attempts $attempt phases] ? [dict get $attempts $attempt phases] : "shared"}
}

proc study::pulse {name node starts length} {
    set points {0 0}
    foreach start $starts {
        lappend points ${start}n 0 [expr {$start + 0.2}]n {{vdd}} [expr {$start + $length}]n {{vdd}} [expr {$start + $length + 0.2}]n 0
    }
    return "$name $node 0 PWL([join $points])"
}

proc study::common {attempt} {
    variable bias_ua
    variable slave_offset_ns
    set lines [list "VDD vdd 0 {vdd}" "VB vb 0 {vdd}" "IB vb nb ${bias_ua}u"]
    if {[phases $attempt] eq "shared"} {
        lappend lines [pulse VZC zc {75 275} 13] [pulse VZF zf {88 288} 7]
    } else {
        set offset $slave_offset_ns
        lassign [expr {[phases $attempt] eq "long" ? {10 20} : {13 7}}] coarse fine
        set fine_start [expr {35 + $coarse}]
        lappend lines [pulse VZCM zc_m {35 235} $coarse] [pulse VZFM zf_m [list $fine_start [expr {200 + $fine_start}]] $fine]
        lappend lines [pulse VZCS zc_s [list [expr {35 + $offset}] [expr {235 + $offset}]] $coarse]
        lappend lines [pulse VZFS zf_s [list [expr {$fine_start + $offset}] [expr {200 + $fine_start + $offset}]] $fine]
    }
    lappend lines ".subckt load vdd vss in" "XP out in vdd vdd pfet w=0.84 l=0.15" \
        "XN out in vss vss nfet w=0.42 l=0.15" ".ends" "XLM vdd 0 out_m load" "XLS vdd 0 out_s load"
    return [join $lines \n]
}

# The block's ports, with the zeroing phase nodes that the attempt has
proc study::dut {attempt vcap_m vcap_s {zero ""}} {
    if {[phases $attempt] eq "shared"} {
        set phases [expr {$zero eq "" ? "zc zf" : $zero}]
    } else {
        set phases [expr {$zero eq "" ? "zc_m zf_m zc_s zf_s" : "$zero $zero"}]
    }
    return "XDUT vdd 0 $vcap_m $vcap_s $phases nb out_m out_s loop_out loop_in level cmpblock"
}

proc study::ramp_deck {attempt point {seed ""}} {
    set lines [list [header $point $seed] [netlist $attempt] [common $attempt]]
    lappend lines "VIN vcap 0 PWL(0 {vdd} 100n {vdd} 220n {0.4*vdd} 223n {0.4*vdd} 228n {vdd} 300n {vdd} 420n {0.4*vdd} 423n {0.4*vdd} 428n {vdd})"
    lappend lines "VLOOP loop_out loop_in 0"
    lappend lines [dut $attempt vcap vcap]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    lappend lines "tran 20p 430n 0 50p"
    lappend lines "wrdata ramp.data v(vcap) v(out_m) v(out_s) i(vdd) v(level) v(loop_out)"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# The loop opens at loop_in: a large inductor closes it for the operating point and a
# large capacitor feeds the test signal. The return ratio is -v(loop_out)/v(loop_in).
proc study::ac_deck {attempt point} {
    set lines [list [header $point] [netlist $attempt] [common $attempt]]
    lappend lines "VIN vcap 0 {vdd}" "VZCD zcd 0 0" "VZFD zfd 0 {vdd}"
    lappend lines "LBREAK loop_out loop_in 1G" "CFEED feed loop_in 1" "VFEED feed 0 DC 0 AC 1"
    lappend lines [dut $attempt vcap vcap "zcd zfd"]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    lappend lines "ac dec 20 100 10G"
    lappend lines "let ratio = -v(loop_out)/v(loop_in)" "let ratio_re = real(ratio)" "let ratio_im = imag(ratio)"
    lappend lines "wrdata ac.data ratio_re ratio_im"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Input capacitance of the slave input at three levels, compare mode, 1 MHz
proc study::cin_deck {attempt point} {
    variable attempts
    set vdd [dict get $study::points $point vdd]
    set lines [list [header $point] [netlist $attempt] [common $attempt]]
    lappend lines "VSET vcap_s 0 DC {0.95*vdd} AC 1" "VM vcap_m 0 {vdd}" "VZCD zcd 0 0" "VZFD zfd 0 0"
    switch [dict get $attempts $attempt loop] {
        closed { lappend lines "VLOOP loop_out loop_in 0" }
        held   { lappend lines "VHOLD loop_in 0 {vdd/2}" "RSTORE loop_out loop_in 1G" }
        none   { lappend lines "RLOOP loop_out loop_in 1G" "RHOLD loop_in 0 1G" }
    }
    lappend lines [dut $attempt vcap_m vcap_s "zcd zfd"]
    lappend lines ".control" "set numdgt=10"
    foreach share {0.95 0.75 0.55} {
        set level [format %.4f [expr {$share * $vdd}]]
        lappend lines "alter VSET dc = $level" "ac lin 1 1meg 1meg" "print imag(i(vset))"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# RUNS
# One ngspice thread per run, each started in its own folder; at most jobs runs at once

proc study::prepare {folder deck} {
    file mkdir $folder
    foreach name [glob -nocomplain -directory $folder *.data run.log] {
        file delete $name
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel "comparator study run [file tail [file dirname $folder]] [file tail $folder]"
    puts $channel $deck
    close $channel
    return $folder
}

proc study::run_all {folders jobs} {
    variable pending $folders
    variable running 0
    variable failures {}
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending folder]
            set channel [open |[list env -C $folder ngspice -b deck.sp 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list study::drain $channel $folder]
            incr running
        }
        vwait study::running
    }
    return $failures
}

proc study::drain {channel folder} {
    variable running
    variable failures
    variable logs
    append logs($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures $folder
    }
    set log [open [file join $folder run.log] w]
    puts -nonewline $log $logs($folder)
    close $log
    unset logs($folder)
    incr running -1
}

# FIGURES

proc study::read_columns {path} {
    if {![file readable $path]} {
        return -code error "study: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        return -code error "study: $path holds fewer than two rows"
    }
    set names [lindex $lines 0]
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            return -code error "study: $path has a row of [llength $line] values under [llength $names] names"
        }
        set i 0
        foreach value $line {
            if {![string is double -strict $value]} {
                return -code error "study: $path holds $value"
            }
            lset columns $i [linsert [lindex $columns $i] end $value]
            incr i
        }
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc study::ramp_figures {folder vdd} {
    set waves [kuslope::measure::read_wrdata [file join $folder ramp.data] \
        {time v(vcap) v(out_m) v(out_s) i(vdd) v(level) v(loop_out)}]
    set times [dict get $waves time]
    set level [kuslope::measure::value_at $times [dict get $waves v(level)] 299e-9]
    set held [kuslope::measure::value_at $times [dict get $waves v(loop_out)] 299e-9]
    set slave [kuslope::study::ramp_trip $times [dict get $waves v(vcap)] [dict get $waves v(out_s)] $vdd $level 300e-9 430e-9]
    set master [kuslope::study::ramp_trip $times [dict get $waves v(vcap)] [dict get $waves v(out_m)] $vdd $level 300e-9 430e-9]
    set current [kuslope::study::mean_current $times [dict get $waves i(vdd)] 223e-9 423e-9]
    return [dict create level_v $level held_v $held \
        delay_slave_ns [dict get $slave delay_ns] trip_slave_mv [dict get $slave trip_mv] \
        trip_slave_pct [dict get $slave trip_pct] \
        delay_master_ns [dict get $master delay_ns] trip_master_mv [dict get $master trip_mv] \
        current_ua $current]
}

proc study::ac_figures {folder} {
    set table [read_columns [file join $folder ac.data]]
    set margin [kuslope::study::loop_margin [dict get $table frequency] [dict get $table ratio_re] [dict get $table ratio_im]]
    return [dict create loop_gain_db [dict get $margin dc_gain_db] \
        ugf_mhz [expr {[dict get $margin ugf_hz] / 1e6}] pm_deg [dict get $margin pm_deg]]
}

proc study::cin_figures {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline {imag\(i\(vset\)\) = (\S+)} $text]
    if {[llength $values] != 6} {
        return -code error "study: $folder printed [expr {[llength $values] / 2}] of 3 input currents"
    }
    set figures {}
    foreach {match value} $values share {95 75 55} {
        dict set figures cin_${share}_ff [kuslope::study::capacitance 1e6 $value 1.0]
    }
    return $figures
}

# Slope error from the input capacitance: the trim sets the mean node capacitance from
# VDD to VDD/2, the slope is taken from 0.95 to 0.55 VDD, so only the curvature counts
proc study::cin_share {figures} {
    variable slave_ff
    set high [dict get $figures cin_95_ff]
    set middle [dict get $figures cin_75_ff]
    set low [dict get $figures cin_55_ff]
    set curvature [expr {($high + $low - 2.0 * $middle) / (2.0 * 0.2 * 0.2)}]
    set window [expr {$slave_ff + $middle + $curvature * 0.2 * 0.2 / 3.0}]
    set full [expr {$slave_ff + $middle + $curvature * 0.25 * 0.25 / 3.0}]
    return [expr {100.0 * ($full / $window - 1.0)}]
}

# MAIN

proc study::main {argv} {
    variable root
    variable points
    variable attempts
    variable shares
    variable written
    variable slave_offset_ns
    set options [dict create -offset 0 -jobs 6 -attempts {1 2 3 4 5 6 7 8 9 10 11 12 13} -samples 40 \
        -out [file join $root build studies comparator] -design [file join $root design tile.tcl]]
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            return -code error "study: unknown option $name (known: [dict keys $options])"
        }
        dict set options $name $value
    }
    set out [dict get $options -out]
    set samples [dict get $options -samples]
    set slave_offset_ns [dict get $options -offset]
    if {![string is double -strict $slave_offset_ns]} {
        return -code error "study: -offset is '$slave_offset_ns', not a number of ns"
    }
    file mkdir $out
    if {"design" in [dict get $options -attempts]} {
        set written [file join $out design.spice]
        set channel [open $written w]
        puts $channel [kuslope::comparator::netlist [kuslope::design::load [dict get $options -design]]]
        close $channel
    }

    set folders {}
    foreach attempt [dict get $options -attempts] {
        if {![dict exists $attempts $attempt]} {
            return -code error "study: no attempt $attempt"
        }
        dict for {point values} $points {
            lappend folders [prepare [file join $out $attempt ramp $point] [ramp_deck $attempt $point]]
            lappend folders [prepare [file join $out $attempt cin $point] [cin_deck $attempt $point]]
            if {[dict get $attempts $attempt loop] ne "none"} {
                lappend folders [prepare [file join $out $attempt ac $point] [ac_deck $attempt $point]]
            }
        }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend folders [prepare [file join $out $attempt mc seed_$seed] [ramp_deck $attempt tt $seed]]
        }
    }
    set failures [run_all $folders [dict get $options -jobs]]

    set csv [open [file join $out figures.csv] w]
    puts $csv "attempt,point,figure,value"
    set report {}
    foreach attempt [dict get $options -attempts] {
        lappend report "" "# Attempt $attempt: [dict get $attempts $attempt name]" ""
        lappend report [format "%-13s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s" point \
            delay_ns trip_mv trip_pct master_mv current loop_db ugf_mhz pm_deg held_v level_v cin_pct]
        dict for {point values} $points {
            set vdd [dict get $values vdd]
            set figures {}
            foreach {bench script} {ramp {ramp_figures $folder $vdd} cin {cin_figures $folder} ac {ac_figures $folder}} {
                set folder [file join $out $attempt $bench $point]
                if {$bench eq "ac" && [dict get $attempts $attempt loop] eq "none"} {
                    continue
                }
                if {$folder in $failures} {
                    dict set figures ${bench}_error "ngspice failed, see $folder/run.log"
                    continue
                }
                if {[catch {set figures [dict merge $figures [eval $script]]} message]} {
                    dict set figures ${bench}_error $message
                }
            }
            if {[dict exists $figures cin_95_ff]} {
                dict set figures cin_pct [cin_share $figures]
            }
            dict for {name value} $figures {
                if {[string match *_error $name]} {
                    puts $csv "$attempt,$point,$name,\"$value\""
                } else {
                    puts $csv "$attempt,$point,$name,[format %.6g $value]"
                }
            }
            set row [format %-13s $point]
            foreach name {delay_slave_ns trip_slave_mv trip_slave_pct trip_master_mv current_ua loop_gain_db ugf_mhz pm_deg held_v level_v cin_pct} {
                if {[dict exists $figures $name]} {
                    append row [format " %9.3f" [dict get $figures $name]]
                } else {
                    append row [format " %9s" -]
                }
            }
            lappend report $row
            dict for {name value} $figures {
                if {[string match *_error $name]} {
                    lappend report "  $name: $value"
                }
            }
        }

        # Mismatch at tt, the slave's slope-equivalent trip
        set trips {}
        set levels {}
        set missing 0
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set folder [file join $out $attempt mc seed_$seed]
            if {$folder in $failures || [catch {ramp_figures $folder 1.80} figures]} {
                incr missing
                continue
            }
            lappend trips [dict get $figures trip_slave_pct]
            lappend levels [dict get $figures level_v]
            foreach name {trip_slave_pct level_v held_v} {
                puts $csv "$attempt,seed_$seed,$name,[format %.6g [dict get $figures $name]]"
            }
        }
        if {$samples > 0} {
            if {$missing > 0 || [llength $trips] < 2} {
                lappend report "mismatch: $missing of $samples samples gave no trip"
                puts $csv "$attempt,mc,mc_error,\"$missing of $samples samples gave no trip\""
            } else {
                set spread [kuslope::study::spread $trips]
                set three [expr {3.0 * [dict get $spread sigma]}]
                set level [kuslope::study::spread $levels]
                lappend report [format "zeroing level over the samples: mean %.4f V, sigma %.2f mV" \
                    [dict get $level mean] [expr {1000.0 * [dict get $level sigma]}]]
                lappend report [format "mismatch at tt over %d samples: slave trip mean %.3f %%, sigma %.3f %%, 3 sigma %.3f %% (share %.2f %%)" \
                    $samples [dict get $spread mean] [dict get $spread sigma] $three [dict get $shares mismatch_pct]]
                puts $csv "$attempt,mc,trip_slave_sigma_pct,[format %.6g [dict get $spread sigma]]"
                puts $csv "$attempt,mc,trip_slave_mean_pct,[format %.6g [dict get $spread mean]]"
            }
        }
    }
    close $csv
    set channel [open [file join $out report.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
}

if {[info script] eq $::argv0} {
    study::main $::argv
}
