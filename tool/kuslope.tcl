#!/usr/bin/env tclsh

set kuslope_root [file dirname [file dirname [file normalize [info script]]]]
foreach module {design xschem bench tables tables_check comparator sizing bias check_sizing extracted} {
    set path [file join $kuslope_root tool $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}

proc kuslope::usage {} {
    return "usage: tclsh tool/kuslope.tcl schematic CELL | bench NAME \[-design FILE\] \[-out DIR\]\n\
       tclsh tool/kuslope.tcl tables \[-corner CORNER\] \[-out DIR\] \[-ngspice PROGRAM\] \[-jobs N\]\n\
       tclsh tool/kuslope.tcl excerpt \[-from DIR\] \[-out DIR\]\n\
       tclsh tool/kuslope.tcl compare \[-corners LIST\] \[-temps LIST\] \[-tables DIR\]\n\
       tclsh tool/kuslope.tcl lookups \[-count N\] \[-tables DIR\]\n\
       tclsh tool/kuslope.tcl size \[-spec FILE\] \[-tables DIR\] \[-out FILE\] \[-report FILE\]\n\
       tclsh tool/kuslope.tcl check-sizing \[-grid 0|1\] \[-tables DIR\] \[-out DIR\] \[-signoff PROGRAM\]\n\
       tclsh tool/kuslope.tcl check-comparator \[-tables DIR\] \[-spec FILE\] \[-design FILE\] \[-out DIR\] \[-jobs N\] \[-values FILE\]\n\
       tclsh tool/kuslope.tcl comparator-table \[-design FILE\] \[-out FILE\] \[-signoff PROGRAM\]"
}

# Options after the step, each with a value, over the step's defaults
proc kuslope::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error [usage]
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option] || $value eq ""} {
            return -code error [usage]
        }
        dict set defaults $option $value
    }
    return $defaults
}

# A file inside the project by its path from the project's root, any other in full
proc kuslope::project_path {path} {
    global kuslope_root
    set parts [file split [file normalize $path]]
    set root [file split $kuslope_root]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [join [lrange $parts [llength $root] end] /]
    }
    return [file normalize $path]
}

proc kuslope::main {argv} {
    global kuslope_root
    set step [lindex $argv 0]
    set build [file join $kuslope_root build]
    switch -- $step {
        schematic - bench {
            if {[llength $argv] < 2} {
                return -code error [usage]
            }
            set name [lindex $argv 1]
            set options [options [dict create -design [file join $kuslope_root design tile.tcl] -out $build] \
                [lrange $argv 2 end]]
            set design [kuslope::design::load [dict get $options -design]]
            if {$step eq "schematic"} {
                kuslope::xschem::emit $design $name [file join [dict get $options -out] xschem] \
                    [project_path [dict get $options -design]]
            } else {
                kuslope::bench::emit $design $name [file join [dict get $options -out] benches]
            }
        }
        tables {
            set options [options [dict create -corner all -out [file join $build tables] -ngspice ngspice -jobs 5] \
                [lrange $argv 1 end]]
            set out [file normalize [dict get $options -out]]
            if {[dict get $options -corner] eq "all"} {
                kuslope::tables::build $kuslope::tables::corners $out [dict get $options -ngspice] [dict get $options -jobs]
            } else {
                kuslope::tables::build_corner [dict get $options -corner] $out [dict get $options -ngspice]
            }
        }
        size {
            set options [options [dict create -spec [file join $kuslope_root design spec.tcl] \
                -tables [file join $build tables] -out [file join $build design tile.tcl] \
                -report [file join $build design sizing.txt]] [lrange $argv 1 end]]
            kuslope::tables::use [dict get $options -tables]
            set spec [kuslope::sizing::load_spec [dict get $options -spec]]
            set result [kuslope::sizing::size $spec]
            kuslope::sizing::write_design $result [project_path [dict get $options -spec]] \
                [dict get $options -out] [dict get $options -report]
            puts -nonewline [kuslope::sizing::design_text $result [project_path [dict get $options -spec]]]
        }
        check-sizing {
            set options [options [dict create -grid 0 -tables [file join $build tables] \
                -out [file join $build check_sizing] -signoff signoff] [lrange $argv 1 end]]
            set code [kuslope::check_sizing::main [dict get $options -grid] [dict get $options -tables] \
                [dict get $options -out] [dict get $options -signoff]]
            if {$code} {
                exit $code
            }
        }
        check-comparator {
            set options [options [dict create -tables [file join $build tables] -spec [file join $kuslope_root design spec.tcl] \
                -design [file join $kuslope_root design tile.tcl] -out [file join $build check_sizing comparator] -jobs 2 \
                -values [file join $build signoff kuslope spec values.csv]] \
                [lrange $argv 1 end]]
            set out [file normalize [dict get $options -out]]
            set study [file join $kuslope_root doc studies comparator.tcl]
            puts "check-comparator: tclsh $study -attempts design -samples 0 -out $out"
            exec [info nameofexecutable] $study -attempts design -samples 0 -out $out \
                -design [dict get $options -design] -jobs [dict get $options -jobs] >@ stdout 2>@ stderr
            set spec [kuslope::sizing::load_spec [dict get $options -spec]]
            set design [kuslope::design::load [dict get $options -design]]
            set predicted [kuslope::comparator::predict $spec $design [dict get $options -tables]]
            set study [kuslope::comparator::read_study [file join $out figures.csv] design]
            set corners [kuslope::check_sizing::corners [file join $kuslope_root signoff kuslope.limits.toml]]
            set points [dict keys $corners]
            set pending [kuslope::check_sizing::read_pending [file join $kuslope_root signoff pending]]
            set result [kuslope::comparator::compare $points $predicted $study $pending]
            set sigma [kuslope::comparator::predict_sigma $spec $design [dict get $options -tables]]
            set result [kuslope::comparator::compare_sigma $result $sigma [dict get $options -values] $pending]
            lassign [kuslope::comparator::check_text $result] code text
            puts $text
            if {$code} {
                exit $code
            }
        }
        comparator-table {
            set options [options [dict create -design [file join $kuslope_root design tile.tcl] \
                -out [file join $kuslope_root design tr_comp_extracted.tcl] -signoff signoff] [lrange $argv 1 end]]
            set design [kuslope::design::load [dict get $options -design]]
            set config signoff/kuslope.toml
            set corners [dict keys [kuslope::check_sizing::corners [file join $kuslope_root signoff kuslope.limits.toml]]]
            set signoff [dict get $options -signoff]
            cd $kuslope_root
            exec $signoff extract $config tr_comp >@ stdout 2>@ stderr
            set wiring [kuslope::extracted::node_wiring [file join $kuslope_root build extracted tr_comp.spice]]
            foreach view {extracted schematic} {
                set flags [expr {$view eq "schematic" ? "--schematic" : ""}]
                puts "comparator-table: $signoff sim $config trip $flags --samples 0"
                # signoff sim exits non-zero when a row is missed; the figures decide whether the runs worked
                catch {exec $signoff sim $config trip {*}$flags --samples 0 2>@ stderr} printed
                set figures($view) [kuslope::extracted::sim_figures $printed trip $corners]
            }
            set text [kuslope::extracted::table_text [dict get $design stabiliser level_offset_pct] \
                $figures(schematic) $figures(extracted) $wiring $corners]
            set channel [open [dict get $options -out] w]
            puts -nonewline $channel $text
            close $channel
            puts "comparator-table: wrote [project_path [dict get $options -out]]"
        }
        excerpt {
            set options [options [dict create -from [file join $build tables] -out [file join $kuslope_root tests cases tables]] \
                [lrange $argv 1 end]]
            kuslope::tables::write_excerpt [dict get $options -from] [dict get $options -out]
        }
        compare {
            set options [options [dict create -corners {ff ss} -temps {-40 125} -tables [file join $build tables]] \
                [lrange $argv 1 end]]
            kuslope::tables::use [dict get $options -tables]
            set rows [kuslope::tables_check::compare [dict keys $kuslope::tables::devices] \
                [dict get $options -corners] [dict get $options -temps] [file join $build tables_check]]
            puts [kuslope::tables_check::report $rows]
        }
        lookups {
            set options [options [dict create -count 100000 -tables [file join $build tables]] [lrange $argv 1 end]]
            kuslope::tables::use [dict get $options -tables]
            puts [kuslope::tables_check::time_lookups [dict get $options -count]]
        }
        default {
            return -code error [usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kuslope::main $argv} message]} {
        puts stderr "kuslope: $message"
        exit 1
    }
}
