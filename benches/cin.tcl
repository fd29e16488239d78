set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

namespace eval cin {
    variable shares {0.95 0.75 0.55}
}

# DECK
# Compare mode: VCAP_M at VDD and every zeroing phase low, so the input switches are on and
# the feedback switches off. Nothing else sets the stored gates then, so a source holds each
# at VDD/2 as the study does. VCAP_S steps through the levels with alterparam.

proc cin::deck {header netlist design title} {
    variable shares
    set lines [loop::preamble $header $netlist $design $title]
    lappend lines ".param share=[lindex $shares 0]" "VSET vcap_s 0 DC {share*vdd} AC 1" "VCAPM vcap_m 0 {vdd}"
    lappend lines "VHOLDM xdut.g2_m 0 {vdd/2}" "VHOLDS xdut.g2_s 0 {vdd/2}"
    lappend lines "XDUT vdd 0 nb vcap_m vcap_s 0 0 0 0 out_m out_s tr_comp"
    lappend lines ".control" "set numdgt=10"
    foreach share $shares {
        lappend lines "alterparam share=$share" "reset" "ac lin 1 1meg 1meg" "print imag(i(vset))"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Capacitance into VCAP_S in fF at each level, as cin_95_ff, cin_75_ff and cin_55_ff
proc cin::measure {header netlist design folder} {
    variable shares
    set title "input capacitance of the slave of tr_comp in compare mode, 1 MHz"
    loop::simulate $folder [deck $header $netlist $design $title]
    set channel [open [file join $folder loop.log] r]
    set text [read $channel]
    close $channel
    set values [regexp -all -inline -line {^imag\(i\(vset\)\) = (\S+)$} $text]
    if {[llength $values] != 2 * [llength $shares]} {
        return -code error "cin: ngspice printed [expr {[llength $values] / 2}] of [llength $shares] input currents,\
            see [file join $folder loop.log]"
    }
    set figures {}
    foreach {line value} $values share $shares {
        dict set figures cin_[format %.0f [expr {100 * $share}]]_ff [kuslope::study::capacitance 1e6 $value 1.0]
    }
    return $figures
}
