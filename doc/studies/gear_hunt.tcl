# Two-gear bang-bang loop on the CTRL error alone, in mV from lock.
# Usage: tclsh doc/studies/gear_hunt.tcl

proc decide {error} {
    # Above lock the slope is too steep, so CTRL must fall
    expr {$error > 0 ? -1 : 1}
}

# Run the loop from a CTRL error just after the first reversal, in track
proc settle {error limit {coarse 20.0} {fine 1.0} {cycles 400}} {
    set gear track
    set previous [decide $error]
    set run 0
    set locked_at -1
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set decision [decide $error]
        if {$decision == $previous} {
            incr run
        } else {
            set run 1
            set gear track
        }
        if {$gear eq "track" && $run > $limit} {
            set gear acquire
        }
        set previous $decision
        set error [expr {$error + $decision * ($gear eq "acquire" ? $coarse : $fine)}]
        if {abs($error) <= $fine} {
            if {$locked_at < 0} { set locked_at $cycle }
        } else {
            set locked_at -1
        }
    }
    return $locked_at
}

# LANDINGS ACROSS ONE COARSE STEP
puts "run limit | landings that lock (of 81, -20 to +20 mV) | worst cycles to lock"
foreach limit {4 8 16 24 30} {
    set locked 0
    set worst 0
    for {set tenths -200} {$tenths <= 200} {incr tenths 5} {
        set cycles [settle [expr {$tenths / 10.0 + 0.25}] $limit]
        if {$cycles >= 0} {
            incr locked
            set worst [expr {max($worst, $cycles)}]
        }
    }
    puts [format "%9d | %41d | %d" $limit $locked $worst]
}

# LINE STEP FROM LOCK
puts "\nrun limit | 6 mV line step from lock: cycles to lock again (-1: never)"
foreach limit {4 8 30} {
    puts [format "%9d | %d" $limit [settle 6.25 $limit]]
}
