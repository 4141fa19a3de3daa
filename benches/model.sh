#!/usr/bin/env bash
# Bench `model`: figures of the blocks that the loop model takes, measured on their transistors at
# one corner. Today it prints:
#   fb_fmax_ghz  the highest 8 GHz phase frequency, on a 0.1 GHz grid, at which the helper's divider
#                chain (div2 -> hdiv4 -> cml2cmos -> tspc4 -> pfd fb) divides the phase by 16
#                correctly on transistors
# and then the name = value lines of benches/model-decisions.sh (the detector's decision margins),
# when that script is there; this bench fails if it fails.
#
# Each grid point writes one deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (the kit's models for the
# corner, .temp, vdd and vddh), $SIGNOFF_NETLIST (every leaf block), circuits/tspc4.spice (a level
# above the leaves) and benches/model.sp (sources, loads, the run and the check), and runs ngspice.
# The deck drives the real div2 with a differential sine at twice the phase frequency through
# 231 ohm a side, half the tank's parallel resistance (the source impedance that the tank presents;
# model.sp says why), with both cmlbufs into 30 fF, the held-off hdiv4 on the Q pair and the chain
# loaded as in the macro (the pfd's fb pin and the wires of sspll.spice).
#
# The check of a point (in model.sp), all by counts: the first NSET = 5 fb periods of time
# (80 phase periods) settle; then the first NEDGE = 6 rising crossings of fb at vdd/2 give 5 periods,
# each of which must equal 32 source periods (16 phase periods) within 1/4 of a source period, so a
# missing or an extra edge at any stage of the chain fails the point; fb must also swing below
# 0.1 vdd and above 0.9 vdd over that window; a crossing that is not there fails the point.
# Transient: trap, 50 steps a source cycle, fixed.
#
# The search, on the grid of 0.1 GHz from 8.0 GHz up to the bound of 12.0 GHz (8.2 GHz, the
# specification's limit, with 46 % to spare; the first divide-by-2 of hdiv4 is sized for 9.84 GHz
# at slow and divides to 22 GHz there, so the bound is set by run time, not by the circuit): 8.0 GHz
# first, then the bound; if the bound passes, fb_fmax_ghz is the bound itself (the chain may divide
# higher: it was not run there). Otherwise bisection between the highest pass and the lowest fail
# until they are one grid step apart, which assumes that the chain passes everywhere below a point
# that passes, as a divider that fails from its speed does; fb_fmax_ghz is then the highest pass.
# If 8.0 GHz fails, the points 7.0, 6.0, 5.0 and 4.0 GHz are run in turn and the first to pass is
# printed (an unmet figure); if none passes, the bench fails. The points run are listed on stderr.
# Cost: about 11.5 fb periods a point at 1600 steps each, 2 points when the bound passes: 417 s of
# one core for both at slow (build/h1-helper/slowcheck); model-decisions.sh adds its own, about
# 25 minutes a corner on a loaded machine (signoff sim runs, build/h1-helper/signoff-model-*).
#
# Any failure of ngspice, a deck that prints no result, or a failing model-decisions.sh exits
# non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
[ -r "$header" ] || { echo "error: $header is not readable" >&2; exit 1; }
[ -r "$netlist" ] || { echo "error: $netlist is not readable" >&2; exit 1; }

# Counts of the check (see above) and the grid, in tenths of a GHz.
nset=5
nedge=6
lo10=80
bound10=120

ghz() { awk -v f="$1" 'BEGIN { printf "%.1f", f / 10 }'; }

# point F10: run one grid point (phase frequency F10/10 GHz); prints "pass" or "fail" on stdout,
# exits non-zero if the simulation did not give a result.
point() {
  local f10=$1 fsrc deck log line
  fsrc=$(awk -v f="$f10" 'BEGIN { printf "%.6e", 2 * f / 10 * 1e9 }')
  deck=$dir/model-$f10.sp
  log=$dir/model-$f10.log
  {
    echo "* bench model at $corner: helper chain, phase $(ghz "$f10") GHz"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/circuits/tspc4.spice"
    sed -e "s/@FSRC@/$fsrc/g" -e "s/@NSET@/$nset/g" -e "s/@NEDGE@/$nedge/g" -e "s/@NPER@/$((nedge - 1))/g" \
      "$root/benches/model.sp"
    echo ".end"
  } > "$deck"
  ( cd "$dir" && ngspice -b "$(basename "$deck")" > "$log" 2>&1 ) || {
    echo "error: ngspice failed at $(ghz "$f10") GHz, see $log" >&2; tail -20 "$log" >&2; return 1; }
  # A measure that finds no crossing is a failed point (the deck reports it), not a failed run.
  errs=$(grep -Ei '^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open|Undefined parameter|is not a valid' "$log" \
    | grep -Eiv '^\s*error: measure ' || true)
  if [ -n "$errs" ]; then
    echo "error: ngspice reported an error at $(ghz "$f10") GHz, see $log" >&2
    printf '%s\n' "$errs" | head -5 >&2; return 1
  fi
  line=$(grep -E '^model_point ' "$log" | tail -1)
  [ -n "$line" ] || { echo "error: no model_point line in $log" >&2; return 1; }
  grep -E '^model_fail ' "$log" | sed "s|^|# $(ghz "$f10") GHz: |" >&2 || true
  echo "# $corner, phase $(ghz "$f10") GHz: $line" >&2
  case $line in
    *" ok = 1 "*) echo pass ;;
    *" ok = 0 "*) echo fail ;;
    *) echo "error: garbled model_point line in $log: $line" >&2; return 1 ;;
  esac
}

r=$(point $lo10)
if [ "$r" = pass ]; then
  rb=$(point $bound10)
  if [ "$rb" = pass ]; then
    fmax10=$bound10
    echo "# fb_fmax_ghz is the search's bound, $(ghz $bound10) GHz: the chain passed there and was not run above" >&2
  else
    pass10=$lo10; fail10=$bound10
    while [ $((fail10 - pass10)) -gt 1 ]; do
      mid=$(( (pass10 + fail10) / 2 ))
      rm=$(point $mid)
      if [ "$rm" = pass ]; then pass10=$mid; else fail10=$mid; fi
    done
    fmax10=$pass10
    echo "# fb_fmax_ghz: passes at $(ghz $pass10) GHz, fails at $(ghz $fail10) GHz" >&2
  fi
else
  fmax10=""
  for f10 in 70 60 50 40; do
    rl=$(point $f10)
    if [ "$rl" = pass ]; then fmax10=$f10; break; fi
  done
  [ -n "$fmax10" ] || { echo "error: the chain fails at 8.0, 7.0, 6.0, 5.0 and 4.0 GHz: no fb_fmax_ghz" >&2; exit 1; }
  echo "# fb_fmax_ghz: fails at 8.0 GHz; $(ghz $fmax10) GHz is the highest of the points below it that passes" >&2
fi
echo "fb_fmax_ghz = $(ghz $fmax10)"

# The decision-margin figures, from their own script with the same environment.
decisions=$root/benches/model-decisions.sh
if [ -f "$decisions" ]; then
  out=$(bash "$decisions") || { echo "error: benches/model-decisions.sh failed" >&2; printf '%s\n' "$out" >&2; exit 1; }
  printf '%s\n' "$out" | grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' || true
else
  echo "# benches/model-decisions.sh is not there: no decision-margin figures" >&2
fi
