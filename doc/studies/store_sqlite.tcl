# Reading the nodes of one lookup from an SQLite file against a binary scan of
# the store. One slice (nfet_01v8 at tt, ID at -40 C) goes into a table keyed
# by offset, and the blocks that a lookup with VDS, VGS, L and W between nodes
# reads are taken from each, 20,000 times.
# Usage: tclsh doc/studies/store_sqlite.tcl (after make tables; needs
# Debian's libsqlite3-tcl)

package require sqlite3
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tool tables.tcl]
kuslope::tables::use [file join $root build tables]

set table [kuslope::tables::load nfet_01v8 tt]
set data [kuslope::tables::slice $table id 0]
set size [dict get $table slice_size]

set path [file join $root build studies store_sqlite.db]
file mkdir [file dirname $path]
file delete $path
sqlite3 db $path
db eval {CREATE TABLE id (offset INTEGER PRIMARY KEY, value REAL)}
binary scan $data q* values
db transaction {
    set offset 0
    foreach value $values {
        db eval {INSERT INTO id VALUES ($offset, $value)}
        incr offset
    }
}

# The four blocks of two VDS and two VGS nodes, each with two L and two W nodes
set base 76410
set blocks {0 60 11940 12000}
set within {0 1 5 6}
set count 20000

set started [clock microseconds]
for {set i 0} {$i < $count} {incr i} {
    set sum 0.0
    foreach block $blocks {
        binary scan $data @[expr {8 * ($base + $block)}]q7 row
        foreach offset $within {
            set sum [expr {$sum + [lindex $row $offset]}]
        }
    }
}
set scanned [expr {double([clock microseconds] - $started) / $count}]

set started [clock microseconds]
for {set i 0} {$i < $count} {incr i} {
    set sum 0.0
    foreach block $blocks {
        set first [expr {$base + $block}]
        set last [expr {$first + 6}]
        set row [db eval {SELECT value FROM id WHERE offset BETWEEN $first AND $last ORDER BY offset}]
        foreach offset $within {
            set sum [expr {$sum + [lindex $row $offset]}]
        }
    }
}
set queried [expr {double([clock microseconds] - $started) / $count}]
db close

puts [format "binary scan of the store: %.1f us a lookup's nodes" $scanned]
puts [format "SQLite, one query a block: %.1f us a lookup's nodes" $queried]
puts [format "SQLite file of one slice: %.1f MB, store slice %.1f MB" \
    [expr {[file size $path] / 1e6}] [expr {8.0 * $size / 1e6}]]
