# Loop gain of the bias cell of the design file at the comparator study's ten points, the
# loop broken at the follower's gate.
# Usage: tclsh doc/studies/bias_loop.tcl ?-out DIR? ?-jobs N? ?-design FILE?

set here [file dirname [file normalize [info script]]]
source [file join $here comparator_round2.tcl]
foreach module {tables sizing bias} {
    source [file join $study::root tool $module.tcl]
}

# The follower's gate leaves the VGS device's drain for a port of its own
proc study::broken_bias {sizes} {
    set text [kuslope::bias::netlist $sizes]
    if {![regsub -line {^(XFOLLOW \S+) follow } $text {\1 gate } text] ||
        ![regsub {\.subckt bias vdd vss nb} $text {.subckt bias vdd vss nb gate follow} text]} {
        return -code error "bias loop: the netlist has no follower driven from follow"
    }
    return $text
}

proc study::bias_loop_main {argv} {
    variable root
    variable points
    set options [dict create -out [file join $root build studies bias_loop] -jobs 8 -design [file join $root design tile.tcl]]
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            return -code error "bias loop: unknown option $name (known: [dict keys $options])"
        }
        dict set options $name $value
    }
    set design [kuslope::design::load [dict get $options -design]]
    set netlist [broken_bias [dict get $design bias]]
    set folders {}
    dict for {point values} $points {
        set lines [list [header $point] ".include $study::folder/devices.spice" $netlist]
        lappend lines "VDD vdd 0 {vdd}" "XBIAS vdd 0 nb gate follow bias" "XD nb nb 0 0 nfet w=1 l=2"
        lappend lines "LBREAK follow gate 1G" "CFEED feed gate 1" "VFEED feed 0 DC 0 AC 1"
        lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "ac dec 20 1k 10G"
        lappend lines "let ratio = -v(follow)/v(gate)" "let ratio_re = real(ratio)" "let ratio_im = imag(ratio)"
        lappend lines "wrdata ac.data ratio_re ratio_im" "quit" ".endc" ".end"
        lappend folders [prepare [file join [dict get $options -out] $point] [join $lines \n]]
    }
    set failures [run_all $folders [dict get $options -jobs]]
    set status 0
    puts [format "%-19s %9s %9s %9s" point gain_db ugf_mhz pm_deg]
    foreach folder $folders {
        if {$folder in $failures || [catch {ac_figures $folder} figures]} {
            puts [format "%-19s no figure: %s" [file tail $folder] [expr {$folder in $failures ? "ngspice failed" : $figures}]]
            set status 1
            continue
        }
        puts [format "%-19s %9.1f %9.2f %9.1f" [file tail $folder] [dict get $figures loop_gain_db] \
            [dict get $figures ugf_mhz] [dict get $figures pm_deg]]
    }
    return $status
}

if {[info script] eq $::argv0} {
    exit [study::bias_loop_main $::argv]
}
