#!/bin/bash
# Attempts at the turn-on step of tr_regs (doc/tr_regs.md, "Turn-on step").
# Each attempt is a clone of the project's HEAD in build/attempts/NAME with one change
# to design/tile.tcl or to the bench's DIS edges, built and simulated extracted:
# tt with 40 mismatch samples, then every locked corner. It prints the figures of
# the step, the pause and the master current, and the step of every start at tt.
# Usage: bash doc/studies/step_attempts.sh [NAME ...]   (after make tables)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

# name: m2_slave, m2d_slave, m2d_master ("-" for none), DIS edge in ns, DIS_xB delay in ns,
# edge of DIS_S and DIS_SB in ns
declare -A attempts=(
    [base]="w 0.5 l 0.5|-|-|0.2|0|0.2"
    [half_dummy]="w 0.84 l 0.5|w 0.42 l 0.5|w 0.42 l 0.5|0.2|0|0.2"
    [short_dummy]="w 0.84 l 0.5|w 0.42 l 0.15|-|0.2|0|0.2"
    [wide_dummy]="w 2.0 l 0.5|w 0.42 l 0.15|-|0.2|0|0.2"
    [narrow]="w 0.42 l 0.5|-|-|0.2|0|0.2"
    [narrow_short]="w 0.42 l 0.25|-|-|0.2|0|0.2"
    [narrow_long]="w 0.42 l 1.0|-|-|0.2|0|0.2"
    [long]="w 0.5 l 1.0|-|-|0.2|0|0.2"
    [wide]="w 0.84 l 0.5|-|-|0.2|0|0.2"
    [slow_edges]="w 0.5 l 0.5|-|-|1.0|0|1.0"
    [make_before_break]="w 0.5 l 0.5|-|-|0.2|0.3|0.2"
    [slave_edge]="w 0.5 l 0.5|-|-|0.2|0|0.4"
    [long_slave_edge]="w 0.5 l 1.0|-|-|0.2|0|0.6"
)
names=("$@")
if [ ${#names[@]} -eq 0 ]; then
    names=(base half_dummy short_dummy wide_dummy narrow narrow_short narrow_long long wide slow_edges make_before_break
        slave_edge long_slave_edge)
fi
for name in "${names[@]}"; do
    if [ -z "${attempts[$name]+set}" ]; then
        echo "step_attempts: no attempt $name" >&2
        exit 1
    fi
done
test -f "$root/build/tables/stamp" || { echo "step_attempts: run make tables first" >&2; exit 1; }

for name in "${names[@]}"; do
    IFS='|' read -r slave dummy_s dummy_m edge delay slave_edge <<< "${attempts[$name]}"
    run="$root/build/attempts/$name"
    rm -rf "$run"
    git clone -q "$root" "$run"
    mkdir -p "$run/build"
    ln -s "$root/build/tables" "$run/build/tables"
    python3 - "$run" "$slave" "$dummy_s" "$dummy_m" "$edge" "$delay" "$slave_edge" <<'PY'
import re, sys
run, slave, dummy_s, dummy_m, edge, delay, slave_edge = sys.argv[1:]
path = run + '/design/tile.tcl'
text = open(path).read()
text, count = re.subn(r'(\n    m2_slave\s+)\{[^}]*\}', r'\1{%s}' % slave, text)
assert count == 1, 'no m2_slave in design/tile.tcl'
extra = ''
if dummy_m != '-':
    extra += '    m2d_master  {%s}\n' % dummy_m
if dummy_s != '-':
    extra += '    m2d_slave   {%s}\n' % dummy_s
text = text.replace('\n    pre_master', '\n' + extra + '    pre_master', 1)
open(path, 'w').write(text)
path = run + '/tool/bench.tcl'
text = open(path).read()
text, count = re.subn(r'variable edge \S+', 'variable edge %se-9' % edge, text)
assert count == 1, 'no edge in tool/bench.tcl'
text, count = re.subn(r'variable slave_edge \S+', 'variable slave_edge %se-9' % slave_edge, text)
assert count == 1, 'no slave_edge in tool/bench.tcl'
if float(delay) != 0:
    # DIS_xB falls late and rises early by the delay: both switches conduct at each change
    old = '        lappend inverted $time [expr {$level eq "0" ? "{vdd}" : "0"}]'
    new = ('        lappend inverted [expr {$time + ($level eq "0" ? -%se-9 : %se-9)}] '
           '[expr {$level eq "0" ? "{vdd}" : "0"}]') % (delay, delay)
    assert old in text, 'no invert in tool/bench.tcl'
    text = text.replace(old, new)
open(path, 'w').write(text)
PY
    cd "$run"
    make -s build/gds/tr_regs.gds build/xschem/tr_regs.spice build/benches/regs.sp \
        build/benches/regs.events > build.txt 2>&1
    area=$(grep -o "tr_regs: spans .*" build.txt | grep -o "[0-9.]* um2")
    # sim exits 1 when a row is missed; a run without its rows stops the study
    signoff sim signoff/kuslope.toml regs --corner tt --samples 40 > mc.txt 2>&1 || true
    grep -q "^row own_step_mc" mc.txt || { echo "step_attempts: $name gave no own_step_mc" >&2; exit 1; }
    runs=build/signoff/kuslope.sim.regs/spec/regs
    for folder in $runs/tt $runs/tt_sample_*; do
        SIGNOFF_DIR=$folder KUSLOPE_STEP_STARTS=$folder/starts.txt \
            tclsh benches/regs_post.tcl build/benches/regs.events > /dev/null
    done
    # First write and first master start of each sample: mean and sigma in mV
    spread=$(for folder in $runs/tt_sample_*; do
        awk '$1 == "write" && !w {w = $4} $1 == "master" && !m {m = $4} END {print w, m}' $folder/starts.txt
    done | awk '{n++; s += $1; ss += $1 * $1; m += $2; mm += $2 * $2}
        END {printf "slave write %.3f sigma %.3f mV, master %.3f sigma %.3f mV over %d samples",
            s / n, sqrt(ss / n - (s / n) ^ 2), m / n, sqrt(mm / n - (m / n) ^ 2), n}')
    nominal=$(awk '{printf "%s %s, ", $1, $4}' $runs/tt/starts.txt)
    mc=$(grep -E "^row own_(step|pause)_mc" mc.txt | sed 's/(at most [^)]*) //')
    mkdir -p corners
    signoff sim signoff/kuslope.toml regs > corners/all.txt 2>&1 || true
    test "$(grep -cE "^regs [a-z_]+: " corners/all.txt)" -eq 7 || { echo "step_attempts: $name lacks a corner" >&2; exit 1; }
    corners=$(grep -E "^regs [a-z_]+:" corners/all.txt | sed -E 's/^regs ([a-z_]+):.*, pause_ns=([^,]*), step_mv=([^,]*),.*, i_master_ua=(.*)$/\1 step \3 pause \2 i_master \4/')
    {
        echo "== $name: m2_slave {$slave}, m2d_slave {$dummy_s}, m2d_master {$dummy_m}, DIS edge $edge ns, DIS_xB delay $delay ns, slave DIS edge $slave_edge ns, area $area"
        echo "$mc"
        echo "$spread"
        echo "tt starts: $nominal"
        echo "$corners"
    } | tee summary.txt
    cd "$root"
done
