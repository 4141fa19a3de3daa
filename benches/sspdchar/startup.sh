#!/usr/bin/env bash
# The sampler's start-up from its operating point, for the loop bench's agreement with the model:
#   benches/sspdchar/startup.sh OUT DELAY_PS DT_PS
# Run with the sign-off environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_CORNER). The loop bench (benches/loop.sh) starts every block from its DC operating point
# and its first reference edge DELAY_PS later; the sampler's coupling, bias and pump nodes reach
# their periodic state only over several reference cycles (at typ, one copy held 12.1 ps early of
# lock delivered 7, 69, 87, 94, 98 and 99.5 % of its settled mean current in its first six cycles;
# run build/h2-agree/startup-typ), so the transistor loop's first pump pulses are weaker than the
# settled characteristic of benches/sspd-char.sh says. This deck measures that start-up on one copy
# of benches/sspdchar/one.sp (sspdcopy: own bias block, the real pulser behind 50 ohm, vctl held at
# the corner's lock voltage, tank sine through 30 ohm a side at the loop's amplitude: the settings
# of benches/sspd-char.sh, repeated here) with the reference's first edge at DELAY_PS and the tank's
# rising crossing DT_PS after each edge (the loop's starting timing), 6 reference cycles from the
# operating point at the loop bench's 1.25 ps trap step. OUT gets one line a cycle:
#   k dt_s i_mean_a      (cycle k from edge k to edge k + 1; i_mean > 0 into vctl)
# which sspll-model step --sspd-startup-file divides by the settled table at the same timing.
# Cost: 12.6 ns of one copy, about 45 s of one core at typ (run build/h2-agree/startup-typ).
# Any ngspice failure or unparsed line exits non-zero.
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: benches/sspdchar/startup.sh OUT DELAY_PS DT_PS" >&2; exit 2; }
out=$1; delay=$2; dtps=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
case $corner in
  typ)  vctl=0.821; amp=0.52 ;;
  slow) vctl=0.696; amp=0.508 ;;
  fast) vctl=0.733; amp=0.634 ;;
  *) echo "error: no settings for corner $corner" >&2; exit 1 ;;
esac
mkdir -p "$dir"
ncyc=6
f=16e9
ph=$(awk -v f=$f -v t0="$delay" -v g="$dtps" 'BEGIN { c = f * (t0 + 25 + g) * 1e-12; c -= int(c); if (c < 0) c += 1; printf "%.6f", -360 * c }')
tstop=$(awk -v d="$delay" -v n=$ncyc 'BEGIN { printf "%.0f", d + n * 2000 + 200 }')
{
  echo "* sampler start-up from its operating point at $corner: first edge at $delay ps, timing $dtps ps"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/benches/sspdchar/one.sp"
  echo ".param ftank=$f amp=$amp vcv=$vctl"
  echo "vsup vdd 0 {vdd}"
  echo "vref refs 0 pulse(0 {vdd} ${delay}p 50p 50p 950p 2n)"
  echo "x0 vdd refs sspdcopy ph=$ph"
  echo ".option method=trap"
  echo ".tran 1.25p ${tstop}p 0 1.25p"
  echo ".control"
  echo "set noaskquit"
  echo "run"
  echo "meas tran vddv find v(vdd) at=100p"
  echo "let vmid = vddv/2"
  echo "let dd = v(x0.inp) - v(x0.inn)"
  for ((j = 0; j <= ncyc; j++)); do echo "meas tran te$j when v(x0.ref)=\$&vmid rise=$((j + 1))"; done
  for ((j = 0; j < ncyc; j++)); do
    echo "meas tran tz$j when dd=0 rise=1 from=\$&te$j"
    echo "meas tran q$j integ i(v.x0.vam) from=\$&te$j to=\$&te$((j + 1))"
    echo "let dt$j = tz$j - te$j"
    echo "let im$j = q$j / (te$((j + 1)) - te$j)"
    echo "echo \"cyc $j \$&dt$j \$&im$j\""
  done
  echo "echo done"
  echo ".endc"
  echo ".end"
} > "$dir/startup.sp"
cat > "$dir/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
EOI
# stderr apart, so that ngspice's notes cannot split a printed line (notes/params-log-interleave.md)
( cd "$dir" && SPICE_USERINIT_DIR="$dir" PDK=${PDK:-ihp-sg13g2} ngspice -b startup.sp > startup.log 2> startup.err ) || {
  echo "error: ngspice failed, see $dir/startup.log and .err" >&2; tail -20 "$dir/startup.err" >&2; exit 1; }
if grep -hEiq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|out of interval|meas.*fail' "$dir/startup.log" "$dir/startup.err"; then
  echo "error: ngspice reported an error, see $dir/startup.log" >&2; exit 1
fi
awk -v n=$ncyc '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
$1 == "cyc" { if (NF != 4 || !num($3) || !num($4)) { bad = 1; exit 1 } ; print $2, $3, $4; got++ }
$1 == "done" { done = 1 }
END { if (bad || !done || got != n) { print "error: the start-up run printed " got + 0 " of " n " cycles" > "/dev/stderr"; exit 1 } }' \
  "$dir/startup.log" > "$out.tmp" || exit 1
{ echo "# sampler start-up at $corner from its operating point (run $dir): k dt_s i_mean_a"; cat "$out.tmp"; } > "$out"
rm -f "$out.tmp"
