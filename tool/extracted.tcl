namespace eval kuslope::extracted {}

# MIM units of an extracted netlist as a list of {name top bottom w l}
proc kuslope::extracted::mim_units {path} {
    if {![file readable $path]} {
        return -code error "extracted: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set units {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*x\S*\s.*sky130_fd_pr__cap_mim_m3_1\y} $line]} continue
        if {![regexp -nocase {^\s*(x\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> name top bottom rest]} {
            return -code error "extracted: $path: cannot read '$line'"
        }
        set sizes {}
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set sizes [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                return -code error "extracted: $path: no number $key in '$line'"
            }
        }
        lappend units [list $name $top $bottom [dict get $sizes w] [dict get $sizes l]]
    }
    if {[llength $units] == 0} {
        return -code error "extracted: $path holds no cap_mim_m3_1"
    }
    return $units
}

# Capacitance of each unit in fF from an ngspice AC run on the kit's own model
proc kuslope::extracted::simulate_mims {units folder {corner tt}} {
    file mkdir $folder
    set lines [list "* MIM units of the extracted netlist" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"]
    set prints {}
    set index 0
    foreach unit $units {
        lassign $unit name top bottom w l
        incr index
        lappend lines "V$index n$index 0 dc 0 ac 1" "X$index n$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        lappend prints "let c$index = -imag(i(V$index)) / (2 * pi * 1e6) * 1e15" "print c$index"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e6 1e6" {*}$prints ".endc" ".end"
    set deck [file join $folder mims.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        return -code error "extracted: ngspice failed on $deck: [string range $output 0 400]"
    }
    set values {}
    for {set unit 1} {$unit <= $index} {incr unit} {
        if {![regexp -line "^c$unit\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            return -code error "extracted: no value c$unit in the output of $deck"
        }
        lappend values $value
    }
    return $values
}
