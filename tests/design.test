package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool design.tcl]

proc write_design {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc good_design {} {
    global root
    kuslope::design::read_text [file join $root design tile.tcl]
}

# LOADER
test design-1.0 {the default design loads} -body {
    dict get [kuslope::design::load [file join $root design tile.tcl]] regs m3_unit w
} -result 1.0

test design-1.1 {a missing file fails} -body {
    kuslope::design::load [file join $root tests cases no_such_design.tcl]
} -returnCodes error -match glob -result "design: cannot read*"

test design-1.2 {text that is no dict fails} -body {
    kuslope::design::load [write_design odd.tcl "vdd 1.8 regs"]
} -returnCodes error -match glob -result "*is not a Tcl dict"

test design-1.3 {a missing top entry is named} -body {
    set design [good_design]
    dict unset design vdd
    kuslope::design::load [write_design novdd.tcl $design]
} -returnCodes error -match glob -result "*has no entry vdd"

test design-1.4 {a missing device size is named} -body {
    set design [good_design]
    dict unset design regs m3_trim l
    kuslope::design::load [write_design nol.tcl $design]
} -returnCodes error -match glob -result "*has no entry regs m3_trim l"

test design-1.5 {a garbled size is named} -body {
    set design [good_design]
    dict set design regs m2_slave w abc
    kuslope::design::load [write_design garbled.tcl $design]
} -returnCodes error -match glob -result "*regs m2_slave w is 'abc', not a number"

test design-1.6 {a width just under the kit's least fails} -body {
    set design [good_design]
    dict set design regs m2_slave w 0.41
    kuslope::design::load [write_design narrow.tcl $design]
} -returnCodes error -match glob -result "*regs m2_slave w = 0.41 lies outside 0.42 to 100"

test design-1.7 {the least width itself loads} -body {
    set design [good_design]
    dict set design regs m2_slave w 0.42
    dict get [kuslope::design::load [write_design least.tcl $design]] regs m2_slave w
} -result 0.42

test design-1.8 {a device entry that is no dict fails} -body {
    set design [good_design]
    dict set design regs pre_slave {w}
    kuslope::design::load [write_design nodict.tcl $design]
} -returnCodes error -match glob -result "*regs pre_slave is not a dict"

test design-1.9 {an odd master count fails} -body {
    set design [good_design]
    dict set design n 3
    kuslope::design::load [write_design odd_n.tcl $design]
} -returnCodes error -match glob -result "*n = 3 is not an even count from 2 to 16"

test design-1.10 {a fractional master count fails} -body {
    set design [good_design]
    dict set design n 4.5
    kuslope::design::load [write_design frac_n.tcl $design]
} -returnCodes error -match glob -result "*n = 4.5 is not an even count from 2 to 16"

test design-1.11 {a MIM unit just past the kit's 30 um fails, and 30 um loads} -body {
    set design [good_design]
    dict set design regs cap_unit w 30.01
    set wide [catch {kuslope::design::load [write_design wide.tcl $design]} message]
    dict set design regs cap_unit w 30
    list $wide [string match "*cap_unit w = 30.01 lies outside 2.0 to 30*" $message] \
        [dict get [kuslope::design::load [write_design edge.tcl $design]] regs cap_unit w]
} -result {1 1 30}

# MIM CAPACITANCE
test design-2.0 {unit MIM from the kit coefficients: 2 fF/um2 on (11+0.15)^2} -body {
    format %.2f [kuslope::design::mim_fF 11.0 11.0]
} -result 248.64

test design-2.1 {the high corner is larger than the low one} -body {
    expr {[kuslope::design::mim_fF 11 11 high] > [kuslope::design::mim_fF 11 11 low]}
} -result 1

test design-2.2 {an unknown corner fails} -body {
    kuslope::design::mim_fF 11 11 nokit
} -returnCodes error -match glob -result "design: cannot read the kit's capacitor parameters*"

# DUMMY SWITCHES, optional
test design-2.1 {a design without dummy switches loads without them} -body {
    set design [kuslope::design::load [file join $root design tile.tcl]]
    list [dict exists $design regs m2d_master] [dict exists $design regs m2d_slave]
} -result {0 0}

test design-2.2 {a dummy switch of the least width loads} -body {
    set design [good_design]
    dict set design regs m2d_slave {w 0.42 l 0.15}
    dict get [kuslope::design::load [write_design dummy.tcl $design]] regs m2d_slave
} -result {w 0.42 l 0.15}

test design-2.3 {a dummy switch just under the least width fails} -body {
    set design [good_design]
    dict set design regs m2d_master {w 0.41 l 0.5}
    kuslope::design::load [write_design dummy_narrow.tcl $design]
} -returnCodes error -match glob -result "*regs m2d_master w = 0.41 lies outside 0.42 to 100"

test design-2.4 {a garbled dummy switch is named} -body {
    set design [good_design]
    dict set design regs m2d_slave {w 0.42 l x}
    kuslope::design::load [write_design dummy_garbled.tcl $design]
} -returnCodes error -match glob -result "*regs m2d_slave l is 'x', not a number"

test design-2.5 {a dummy switch without its length is named} -body {
    set design [good_design]
    dict set design regs m2d_slave {w 0.42}
    kuslope::design::load [write_design dummy_nol.tcl $design]
} -returnCodes error -match glob -result "*has no entry regs m2d_slave l"

cleanupTests
