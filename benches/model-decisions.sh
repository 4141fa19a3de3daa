#!/usr/bin/env bash
# Decision margin of the helper's detector for the band search, on transistors at one corner.
#
# Called by benches/pfd/decisions-by-hand (`make decisions`) with the signoff command-bench environment
# (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER); it works in $SIGNOFF_DIR/decisions
# and prints `name = value` lines, which the caller passes through. Outside signoff:
# benches/pfd/decisions-by-hand CORNER [RUNDIR] (it sets what signoff would set).
#
# What it measures: the band search holds vctl at mid-rail (hold = 1) and counts the retimed
# decisions dec_up / dec_dn over a window at each step. Here the oscillator's divided output fb
# runs 1 % and 5 % off the reference, slow and fast (four cases), and every clk125 decision is
# read, through the real pulser (refo from a 500 MHz reference through 50 ohm), the real refdiv4
# (clk125), pfd, fllcp (en on, hold on, as in the search) and retime, connected as in the macro
# (benches/model-decisions.sp). fb slow (its frequency below the reference) must give dec_up
# (ref's edges come first: the oscillator must speed up), fb fast dec_dn.
# The counting is `sspll-measure decisions`: at each falling edge of clk125 (mid-way between two
# rising edges, after which retime's outputs change) a decision is right, wrong or none (both low).
# For each case it prints dec_CASE_right, dec_CASE_wrong, dec_CASE_none, dec_CASE_share_pct (right
# over right + wrong) and, over the four cases, dec_share_min_pct.
#
# Run length by count: the first fb edge leaves its source together with the first reference
# edge (a fixed phase start); the first SKIP (3) clk125 decisions are dropped (retime's latency of
# up to two clk125 cycles, from power-up), then each case counts the decisions of exactly one walk
# of the compared phase through the pfd's compared period, 8 ns (the pfd compares ref / 4 with
# fb / 4): 99 / 101 decisions (396 / 404 reference cycles) at 1 % slow / fast, 19 / 21 (76 / 84)
# at 5 %. Over such a walk the counted phases are spread evenly, so the share does not hang on
# the start. Trap at a 40 ps step at most (50 steps a reference cycle); a check at slow, fb 5 %
# slow, 40 decisions, gave the same counts at 20 ps (note "pfd: the blind time after each
# comparison made the band search's decisions near a coin toss").
# Cost: 1444 / 1291 / 1411 s of one core at typ / slow / fast (benches/pfd/decisions-by-hand, run
# folders build/h2-pfd/dec-typ, -slow, -fast, with about 12 simulations sharing 8 cores), over the
# 10 minutes a corner aimed at; the two 1 % cases, 400 reference cycles each, take most of it.
# Any failure of ngspice or of the counting exits non-zero.
# The whole script is one brace group that ends in exit: bash reads all of it before it runs any
# of it, so an edit of this file during a run cannot reach that run (note "pfd: an edit of the
# decision bench's script broke a run that was inside it").
set -euo pipefail
{
root=$(cd "$(dirname "$0")/.." && pwd)
top=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
measure=$root/build/bin/sspll-measure
[ -x "$measure" ] || { echo "error: $measure is not built (make all)" >&2; exit 1; }
[ -r "$header" ] || { echo "error: cannot read $header" >&2; exit 1; }
[ -r "$netlist" ] || { echo "error: cannot read $netlist" >&2; exit 1; }
dir=$top/decisions
mkdir -p "$dir"

skip=${DEC_SKIP:-3}
step_ps=${DEC_STEP_PS:-40}
tref_ps=2000
t0_ps=1000

# case name, right sign, fb period in ps (fb frequency 1 % / 5 % below or above 500 MHz), and the
# number of clk125 decisions counted: exactly one walk of the compared phase through the pfd's
# 8 ns (it compares ref / 4 with fb / 4): fb 1 % slow walks T/99 a reference cycle, so 8 ns takes
# 396 reference cycles = 99 decisions; 1 % fast T/101: 404 = 101; 5 % slow T/19: 76 = 19;
# 5 % fast T/21: 84 = 21. Each decision then reads a phase a fixed step further on, so the
# counted phases are spread evenly over the whole walk.
cases="slow1 up 2020.2020 ${DEC_COUNT_SLOW1:-99}
fast1 dn 1980.1980 ${DEC_COUNT_FAST1:-101}
slow5 up 2105.2632 ${DEC_COUNT_SLOW5:-19}
fast5 dn 1904.7619 ${DEC_COUNT_FAST5:-21}"

# A 1.2 V square wave (parameter vdd) with 40/50 ps edges, first rising edge at t0, period tp.
square() { # NAME NODE PERIOD_PS EDGE_PS
  awk -v name="$1" -v node="$2" -v tp="$3" -v e="$4" -v t0="$t0_ps" -v tstop="$tstop_ps" 'BEGIN {
    printf "%s %s 0 PWL(0 0", name, node
    for (k = 0; t0 + k * tp < tstop + tp; k++) {
      t = t0 + k * tp
      printf " %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", t, t + e, t + tp/2, t + tp/2 + e
      if (k % 4 == 3) printf "\n+"
    }
    printf ")\n"
  }'
}

# DEC_CASES: a subset of the case names, for design runs by hand (the bench runs all four)
only=${DEC_CASES:-}
specs=()
while read -r name sign tfb count; do
  if [ -n "$only" ] && [[ " $only " != *" $name "* ]]; then continue; fi
  # clk125 period is four reference periods; one more period of margin at the end
  tstop_ps=$((t0_ps + (skip + count + 1) * 4 * tref_ps))
  deck=$dir/$name.sp
  {
    echo "* helper decision margin at $corner, case $name: fb period $tfb ps against the 2000 ps reference"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/circuits/refdiv4.spice"
    square vref refsrc "$tref_ps" 50
    square vfb fbsrc "$tfb" 40
    sed -e "s/@TSTOP@/${tstop_ps}p/" -e "s/@STEP@/${step_ps}p/g" -e "s/@CASE@/$name/" "$root/benches/model-decisions.sp"
    echo ".end"
  } > "$deck"
  rm -f "$dir/$name.txt"
  ( cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1 ) || {
    echo "error: ngspice failed on case $name, see $dir/$name.log" >&2; tail -20 "$dir/$name.log" >&2; exit 1; }
  if grep -Eqi '^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open|Undefined parameter|is not a valid' "$dir/$name.log"; then
    echo "error: ngspice reported an error on case $name, see $dir/$name.log" >&2
    grep -Ei '^\s*(error|fatal)\b|Timestep too small|aborted|no such vector|Unable to open|Undefined parameter|is not a valid' "$dir/$name.log" | head -5 >&2
    exit 1
  fi
  [ -s "$dir/$name.txt" ] || { echo "error: case $name wrote no waveform ($dir/$name.txt)" >&2; exit 1; }
  specs+=(--count "$count" "$name:$sign:$dir/$name.txt")
done <<< "$cases"

[ ${#specs[@]} -gt 0 ] || { echo "error: no case selected (DEC_CASES '$only')" >&2; exit 1; }
"$measure" decisions --clk 'v(clk125)' --up 'v(dec_up)' --dn 'v(dec_dn)' --skip "$skip" \
  "${specs[@]}" > "$dir/figures.txt" 2> "$dir/measure.log" || {
  echo "error: sspll-measure decisions failed, see $dir/measure.log" >&2; cat "$dir/measure.log" >&2; exit 1; }
cat "$dir/figures.txt"
exit 0
}
