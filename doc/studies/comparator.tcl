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
        14 {file attempt13.spice loop held coarse 20 fine 40 zero_at 15 set 80 name "attempt 13 with phases of 20 and 40 ns from 15 ns after REF falls and a SET_S of 80 ns"}
        15 {file attempt15.spice loop held coarse 20 fine 40 zero_at 15 set 80 name "attempt 14 with the coarse level 2.5 % above VDD/2"}
        16 {file attempt16.spice loop held coarse 20 fine 40 zero_at 15 set 80 name "attempt 15 with a 6-unit master tail on a small zeroing level of its own"}
        17 {file attempt17.spice loop held coarse 20 fine 40 zero_at 15 set 80 name "attempt 16 with 14 by 14 um stored-gate MIMs"}
        18 {file attempt18.spice loop held coarse 20 fine 40 zero_at 15 set 80 bias {vgs {w 3 l 2 units 4} resistor {l 113.4} compensation {w 10 l 10}} name "attempt 15 with a bias cell chosen for the simulated resistor too and the levels 2.80 % above VDD/2"}
        design {file "" loop held phases long name "the design file's comparator block"}
    }

    # Tile timing: REF high from 100 and 300 ns, ramps to 0.4 VDD, precharge 3 ns after
    # REF falls, coarse zeroing 75 to 88 ns and fine zeroing 88 to 95 ns of each REF low
    variable bias_ua 0.5
    variable bias_netlist ""
    variable slave_offset_ns 0
    variable slave_ff 270                   ;# slave MIM and wiring, for the capacitance share
    variable tref_ns 100
    variable shares {corner_pct 0.50 mismatch_pct 0.70 current_ua 13.0 cin_pct 0.10}

    # Cycles bench: REF cycles with CAL_S high, the idle before the user operation, its
    # write, hold and read, and the node capacitance beside the slave's MIM (comparator
    # input, precharge drain and wiring)
    variable cycles 12
    variable idle_ns 2000
    variable tin_ns 50
    variable hold_ns 20
    variable read_ns 80
    variable node_ff 20
    variable max_step 50p
    variable mc_max_step 100p              ;# half the run time; moves a trip by about 0.02 %
    variable converge_pct 0.02
    variable powerup_pct 0.05
    variable start_limit_mv 0.5
    variable difference_limit_pct 0.1
    variable regs {cap_unit {w 11.0 l 11.0} pre_slave {w 0.6 l 0.25}}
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
    return ".include $folder/devices.spice\n.include [file join $folder $file]"
}

# BENCHES

# Zeroing phases: the first attempts share one pair of phases, late in REF low; from
# attempt 10 each comparator has its own, starting 35 ns after REF falls (13 and 7 ns, or
# 10 and 20 ns when long), and the slave's may be moved against the master's (a user
# write zeroes the slave at any phase)
proc study::phases {attempt} {
    variable attempts
    set entry [dict get $attempts $attempt]
    if {[dict exists $entry phases]} {
        return [dict get $entry phases]
    }
    expr {[dict exists $entry coarse] ? "long" : "shared"}
}

proc study::pulse {name node starts length} {
    set points {0 0}
    foreach start $starts {
        lappend points ${start}n 0 [expr {$start + 0.2}]n {{vdd}} [expr {$start + $length}]n {{vdd}} [expr {$start + $length + 0.2}]n 0
    }
    return "$name $node 0 PWL([join $points])"
}

# Supplies, bias and the output loads
proc study::supplies {} {
    variable bias_ua
    variable bias_netlist
    if {$bias_netlist eq ""} {
        set lines [list "VDD vdd 0 {vdd}" "VB vb 0 {vdd}" "IB vb nb ${bias_ua}u"]
    } else {
        set lines [list "VDD vdd 0 {vdd}" "VDDB vddb 0 {vdd}" $bias_netlist "XBIAS vddb 0 nbo bias" "VNB nbo nb 0"]
    }
    lappend lines ".subckt load vdd vss in" "XP out in vdd vdd pfet w=0.84 l=0.15" \
        "XN out in vss vss nfet w=0.42 l=0.15" ".ends" "XLM vdd 0 out_m load" "XLS vdd 0 out_s load"
    return [join $lines \n]
}

proc study::common {attempt} {
    variable slave_offset_ns
    set lines [list [supplies]]
    if {[phases $attempt] eq "shared"} {
        lappend lines [pulse VZC zc {75 275} 13] [pulse VZF zf {88 288} 7]
    } else {
        set offset $slave_offset_ns
        lassign [phase_lengths $attempt] coarse fine
        set zero [zero_at $attempt]
        set fine_start [expr {$zero + $coarse}]
        lappend lines [pulse VZCM zc_m [list $zero [expr {200 + $zero}]] $coarse] [pulse VZFM zf_m [list $fine_start [expr {200 + $fine_start}]] $fine]
        lappend lines [pulse VZCS zc_s [list [expr {$zero + $offset}] [expr {200 + $zero + $offset}]] $coarse]
        lappend lines [pulse VZFS zf_s [list [expr {$fine_start + $offset}] [expr {200 + $fine_start + $offset}]] $fine]
    }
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

# CYCLES BENCH
# REF cycles with CAL_S high, both comparators zeroed in every REF low, the master on an
# ideal ramp and the slave on its register (the MIM and precharge device of the design
# file, discharged by an ideal sink while REF is high). Then CAL_S low: the master keeps
# cycling, the slave idles without zeroing and does one user operation, SET_S with its
# zeroing inside, a write, a hold and a read. g2 of both comparators starts at a given level.

proc study::phase_lengths {attempt} {
    variable attempts
    set entry [dict get $attempts $attempt]
    if {[dict exists $entry coarse]} {
        return [list [dict get $entry coarse] [dict get $entry fine]]
    }
    expr {[phases $attempt] eq "long" ? {10 20} : {13 7}}
}

# Start of the zeroing after REF falls, in ns
proc study::zero_at {attempt} {
    variable attempts
    expr {[dict exists $attempts $attempt zero_at] ? [dict get $attempts $attempt zero_at] : 35}
}

proc study::set_ns {attempt} {
    variable attempts
    expr {[dict exists $attempts $attempt set] ? [dict get $attempts $attempt set] : 40}
}

proc study::user_times {attempt} {
    variable cycles
    variable idle_ns
    variable tin_ns
    variable hold_ns
    variable read_ns
    lassign [phase_lengths $attempt] coarse fine
    set last_zero [expr {200.0 * ($cycles - 1) + [zero_at $attempt] + $coarse + $fine}]

    # SET_S rises 70 ns into a REF high, the first such time after the idle
    set period [expr {int(ceil(($last_zero + $idle_ns - 70.0) / 200.0))}]
    set set_on [expr {200.0 * $period + 70}]
    set write [expr {$set_on + [set_ns $attempt] + 1.0}]
    set read [expr {$write + $tin_ns + $hold_ns}]
    return [dict create set_on $set_on write $write read $read end [expr {$read + $read_ns}]]
}

proc study::levels {name node spans} {
    set points {0 0}
    foreach {from to} $spans {
        lappend points ${from}n 0 [expr {$from + 0.2}]n {{vdd}} ${to}n {{vdd}} [expr {$to + 0.2}]n 0
    }
    return "$name $node 0 PWL([join $points])"
}

proc study::cycles_deck {attempt point g2 {seed ""}} {
    variable cycles
    variable tin_ns
    variable regs
    set p [dict get $study::points $point]
    set vdd [dict get $p vdd]
    lassign [phase_lengths $attempt] coarse fine
    set user [user_times $attempt]
    set end [dict get $user end]
    set lines [list [header $point $seed] [netlist $attempt] [supplies]]

    # Master: a ramp in every REF high, zeroed from zero_at after each REF fall
    set ramp [list 0 "{vdd}"]
    set zc {}
    set zf {}
    set lead [expr {100.0 - [zero_at $attempt]}]
    for {set start 100.0} {$start - $lead < $end} {set start [expr {$start + 200.0}]} {
        lappend ramp ${start}n "{vdd}" [expr {$start + 120}]n "{0.4*vdd}" [expr {$start + 123}]n "{0.4*vdd}" [expr {$start + 128}]n "{vdd}"
        lappend zc [expr {$start - $lead}] [expr {$start - $lead + $coarse}]
        lappend zf [expr {$start - $lead + $coarse}] [expr {$start - $lead + $coarse + $fine}]
    }
    lappend lines "VRAMP vcap_m 0 PWL([join $ramp])" [levels VZCM zc_m $zc] [levels VZFM zf_m $zf]

    # Slave: REF cycles while CAL_S is high, then one user operation
    set set_on [dict get $user set_on]
    set zc [lrange $zc 0 [expr {2 * $cycles - 1}]]
    set zf [lrange $zf 0 [expr {2 * $cycles - 1}]]
    lappend zc [expr {$set_on + 2}] [expr {$set_on + 2 + $coarse}]
    lappend zf [expr {$set_on + 2 + $coarse}] [expr {$set_on + 2 + $coarse + $fine}]
    lappend lines [levels VZCS zc_s $zc] [levels VZFS zf_s $zf]
    set precharge {0 98}
    set sink {}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {100.0 + 200.0 * $k}]
        lappend precharge [expr {$start + 123}] [expr {$start + 198}]
        lappend sink $start [expr {$start + 120}]
    }
    lappend precharge $set_on [expr {$set_on + [set_ns $attempt]}]
    lappend sink [dict get $user write] [expr {[dict get $user write] + $tin_ns}] [dict get $user read] $end
    set bar {}
    foreach {from to} $precharge {
        if {$from > 0} {
            lappend bar ${from}n "{vdd}" [expr {$from + 0.2}]n 0
        } else {
            set bar {0 0}
        }
        lappend bar ${to}n 0 [expr {$to + 0.2}]n "{vdd}"
    }
    lappend lines "VPRE pre_sb 0 PWL([join $bar])"

    # The sink discharges the MIM and what the node carries besides, at (VDD/2)/Tref
    set mim [dict get $regs cap_unit]
    set cap [dict get {typical nom low low high high} [dict get $p cap]]
    set farads [expr {([kuslope::design::mim_fF [dict get $mim w] [dict get $mim l] $cap] + $study::node_ff) * 1e-15}]
    set amps [format %.6g [expr {$farads * $vdd / 2.0 / 100e-9}]]
    set wave {0 0}
    foreach {from to} $sink {
        lappend wave ${from}n 0 [expr {$from + 0.2}]n $amps ${to}n $amps [expr {$to + 0.2}]n 0
    }
    lappend lines "ISINK vcap_s 0 PWL([join $wave])"
    set pre [dict get $regs pre_slave]
    lappend lines "XCREG vcap_s 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $mim w] l=[dict get $mim l]"
    lappend lines "XPRE vcap_s pre_sb vdd vdd pfet w=[dict get $pre w] l=[dict get $pre l]"

    lappend lines "VLOOP loop_out loop_in 0" [dut $attempt vcap_m vcap_s]
    lappend lines ".ic v(loop_in)=[lindex $g2 1] v(xdut.g2m)=[lindex $g2 0]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    lappend lines "tran 20p [format %.1f $end]n 0 [expr {$seed eq "" ? $study::max_step : $study::mc_max_step}]"
    set saved "v(vcap_m) v(vcap_s) v(out_m) v(out_s) i(vdd) v(level) v(loop_in) v(xdut.g2m)"
    if {$study::bias_netlist ne ""} {
        append saved " i(vnb) i(vddb)"
    }
    lappend lines "wrdata cycles.data $saved"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# RUNS
# One ngspice thread per run, each started in its own folder; at most jobs runs at once

proc study::prepare {folder deck} {
    file mkdir $folder
    foreach name [glob -nocomplain -directory $folder *.data run.log figures.txt figures.log] {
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

# A folder that commands names runs its own command line instead of ngspice
proc study::run_all {folders jobs {log run.log} {commands {}}} {
    variable pending $folders
    variable running 0
    variable failures {}
    variable log_name $log
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending folder]
            if {[dict exists $commands $folder]} {
                set command [dict get $commands $folder]
            } else {
                set command [list env -C $folder ngspice -b deck.sp]
            }
            set channel [open |[list {*}$command 2>@1] r]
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
    set log [open [file join $folder $study::log_name] w]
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

# Trips of every REF cycle, the converged trip, the first ramp and the user operation.
# A cycle without a trip leaves a gap, and convergence is counted over the cycles after it.
proc study::cycles_figures {folder vdd attempt} {
    variable cycles
    variable converge_pct
    variable start_limit_mv
    variable difference_limit_pct
    set names {time v(vcap_m) v(vcap_s) v(out_m) v(out_s) i(vdd) v(level) v(loop_in) v(xdut.g2m)}
    set channel [open [file join $folder cycles.data] r]
    set header [string tolower [gets $channel]]
    close $channel
    if {"i(vnb)" in $header} {
        lappend names i(vnb) i(vddb)
    }
    set waves [kuslope::measure::read_wrdata [file join $folder cycles.data] $names]
    set times [dict get $waves time]
    set figures [dict create vdd $vdd master_mv {} slave_mv {} slave_pct {} delay_ns {} held_v {} gaps {}]
    lassign [phase_lengths $attempt] coarse fine
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {100e-9 + 200e-9 * $k}]
        set level [kuslope::measure::value_at $times [dict get $waves v(level)] [expr {$start - 1e-9}]]
        dict lappend figures held_v [kuslope::measure::value_at $times [dict get $waves v(loop_in)] [expr {$start - 1e-9}]]
        foreach side {m s} name {master slave} {
            if {[catch {kuslope::study::ramp_trip $times [dict get $waves v(vcap_$side)] [dict get $waves v(out_$side)] \
                            $vdd $level $start [expr {$start + 130e-9}]} trip]} {
                dict lappend figures gaps "$name cycle [expr {$k + 1}]: $trip"
                dict lappend figures ${name}_mv ""
                if {$name eq "slave"} {
                    dict lappend figures slave_pct ""
                    dict lappend figures delay_ns ""
                }
                continue
            }
            dict lappend figures ${name}_mv [dict get $trip trip_mv]
            if {$name eq "slave"} {
                dict lappend figures slave_pct [dict get $trip trip_pct]
                dict lappend figures delay_ns [dict get $trip delay_ns]
            }
        }
    }

    set figures [steady_figures $figures]
    dict set figures delay_last_ns [lindex [dict get $figures delay_ns] end]
    dict set figures master_last_mv [lindex [dict get $figures master_mv] end]
    dict set figures cal_start_mv [expr {($vdd - [kuslope::measure::value_at $times [dict get $waves v(vcap_s)] \
        [expr {200e-9 * $cycles - 100.5e-9}]]) * 1000.0}]
    dict set figures held_last_v [lindex [dict get $figures held_v] end]
    dict set figures master_g2_v [kuslope::measure::value_at $times [dict get $waves v(xdut.g2m)] [expr {200e-9 * $cycles - 101e-9}]]
    set from [expr {200e-9 * ($cycles - 2) + 223e-9}]
    set to [expr {200e-9 * ($cycles - 1) + 223e-9}]
    dict set figures current_ua [kuslope::study::mean_current $times [dict get $waves i(vdd)] $from $to]
    if {[dict exists $waves i(vnb)]} {
        # VNB's current flows from the bias circuit into the cell's diode
        dict set figures bias_ua [expr {-[kuslope::study::mean_current $times [dict get $waves i(vnb)] $from $to]}]
        dict set figures bias_supply_ua [kuslope::study::mean_current $times [dict get $waves i(vddb)] $from $to]
    }

    # User operation
    set user [user_times $attempt]
    set write [expr {[dict get $user write] * 1e-9}]
    set read [expr {[dict get $user read] * 1e-9}]
    set end [expr {[dict get $user end] * 1e-9}]
    set start [kuslope::measure::value_at $times [dict get $waves v(vcap_s)] $write]
    set level [kuslope::measure::value_at $times [dict get $waves v(level)] $write]
    if {![catch {kuslope::measure::cross $times [dict get $waves v(out_s)] [expr {$vdd / 2.0}] rise $write $read}]} {
        dict set figures user_error "the write trips the slave"
    } elseif {[catch {kuslope::study::ramp_trip $times [dict get $waves v(vcap_s)] [dict get $waves v(out_s)] \
                           $vdd $level $read $end} trip]} {
        dict set figures user_error $trip
    } else {
        dict set figures user_trip_mv [dict get $trip trip_mv]
        dict set figures user_trip_pct [dict get $trip trip_pct]
        dict set figures start_mv [expr {($vdd - $start) * 1000.0}]
        dict set figures start_vs_cal_mv [expr {[dict get $figures start_mv] - [dict get $figures cal_start_mv]}]
    }
    return [steady_figures $figures]
}

# Converged slave trip from the trips of every cycle, counted after the last gap, and the
# user operation's trip against it. The study's report takes it again from the kept lists.
proc study::steady_figures {figures} {
    variable converge_pct
    variable start_limit_mv
    variable difference_limit_pct
    foreach name {steady_error cycles trip_pct trip_mv user_difference_pct} {
        dict unset figures $name
    }
    set trips [dict get $figures slave_pct]
    set gaps [lsearch -exact -all $trips ""]
    set after [expr {$gaps eq "" ? 0 : [lindex $gaps end] + 1}]
    if {[catch {kuslope::study::converge [lrange $trips $after end] $converge_pct} steady]} {
        dict set figures steady_error $steady
        return $figures
    }
    dict set figures cycles [expr {[dict get $steady cycles] + $after}]
    dict set figures trip_pct [dict get $steady trip]
    dict set figures trip_mv [lindex [dict get $figures slave_mv] [expr {[dict get $figures cycles] - 1}]]
    if {[dict exists $figures user_trip_pct]} {
        set vdd [dict get $figures vdd]
        set check [kuslope::study::user_mode $vdd [expr {$vdd - [dict get $figures start_mv] / 1000.0}] \
            [dict get $figures user_trip_pct] [dict get $figures trip_pct] $start_limit_mv $difference_limit_pct]
        dict set figures user_difference_pct [dict get $check difference_pct]
        dict set figures start_met [dict get $check start_met]
        dict set figures difference_met [dict get $check difference_met]
    }
    return $figures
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
        set design [kuslope::design::load [dict get $options -design]]
        puts $channel [kuslope::comparator::netlist $design]
        close $channel
        foreach {key name} {coarse coarse_ns fine fine_ns set set_min_ns zero_at zero_after_ns} {
            dict set attempts design $key [dict get $design stabiliser $name]
        }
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
