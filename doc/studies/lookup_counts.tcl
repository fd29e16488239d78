# Calls of the table lookups during one sizing run, and how many of them ask
# for a point that an earlier call asked for.
# Usage: tclsh doc/studies/lookup_counts.tcl (after make tables)

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set argv0 lookup_counts
source [file join $root tool kuslope.tcl]
kuslope::tables::use [file join $root build tables]

foreach name {lookup vgs_for_id} {
    rename kuslope::tables::$name kuslope::tables::${name}_counted
    set calls($name) 0
    proc kuslope::tables::$name {point second} [string map [list @NAME@ $name] {
        incr ::calls(@NAME@)
        set ::asked(@NAME@,$second,$point) 1
        kuslope::tables::@NAME@_counted $point $second
    }]
}

set started [clock milliseconds]
kuslope::sizing::size [kuslope::sizing::load_spec [file join $root design spec.tcl]]
puts [format "sizing in %.1f s with the counting" [expr {([clock milliseconds] - $started) / 1000.0}]]
foreach name {lookup vgs_for_id} {
    puts [format "%-10s %8d calls, %8d different" $name $calls($name) [llength [array names asked $name,*]]]
}
