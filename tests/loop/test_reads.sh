#!/usr/bin/env bash
# Known-answer test of benches/loop-reads.awk, the loop bench's reader of the lock detector's
# retimed reads. It writes synthetic ld.txt files to tests/cases/loop/ (a 1.2 V supply, ckb rising
# every 2 ns from 0.5 ns, clk125 rising every 8 ns from 7 ns, the reads rh / rl changing 0.2 ns
# after a ckb edge) and checks the reader's four figures against counts made by hand from the rule
# (the OR of the latest read and the three before it at a rising clk125 edge, counted at the next):
#   clk125 edge m (t = 7 + 8m ns) forms the OR of reads 4m .. 4m + 3 (the reads of the ckb edges
#   at 0.5 + 2k ns, k = 4m .. 4m + 3), counted at edge m + 1; edges 1 .. 9 are counted (edge 0
#   forms the first value), so 9 reads.
#   case one: rh fires at read 4 alone (the oldest of edge 1's four): edge 1 forms it, edge 2
#   (23 ns) counts it out.
#   case two: as one, and rl fires at read 8: edge 2 forms it, edge 3 (31 ns) counts it out.
#   window 0 .. 100 ns; the step span 20 .. 30 ns holds edge 2 alone.
# It also checks that a file without the columns the reader needs fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/loop
mkdir -p "$cases"
gen() {  # gen FILE HI_READ LO_READ (-1: none)
  awk -v hk="$2" -v lk="$3" 'BEGIN {
    print " time v(clk125) v(xdut.xld.rh) v(xdut.xld.rl) v(xdut.xld.ckb) v(vdd)"
    for (i = 0; i <= 800; i++) {
      t = i * 0.1; ph = t - 0.5 - 2 * int((t - 0.5) / 2); kb = (t >= 0.5 && ph < 1.0) ? 1.2 : 0
      pc = t - 7 - 8 * int((t - 7) / 8); cl = (t >= 7 && pc < 4.0) ? 1.2 : 0
      # the read held after ckb edge k (0.5 + 2k ns) from 0.2 ns after it
      k = int((t - 0.7) / 2); if (t < 0.7) k = -1
      h = (k == hk) ? 1.2 : 0; l = (k == lk) ? 1.2 : 0
      printf "%.4e %.4f %.4f %.4f %.4f 1.2\n", t * 1e-9, cl, h, l, kb
    } }' > "$1"
}
fail=0
check() {  # check NAME FILE EXPECTED
  local got
  got=$(awk -v wa=0 -v wb=100e-9 -v ts=20e-9 -v te=30e-9 -f "$root/benches/loop-reads.awk" "$2" | grep -v '^#' | tr '\n' ' ')
  if [ "$got" = "$3" ]; then echo "ok   $1: $got"; else echo "FAIL $1: got '$got', expected '$3'"; fail=$((fail + 1)); fi
}
gen "$cases/reads-one.txt" 4 -1
check one "$cases/reads-one.txt" "ld_reads_final = 9 ld_out_final = 1 ld_reads_step = 1 ld_out_step = 1 "
gen "$cases/reads-two.txt" 4 8
check two "$cases/reads-two.txt" "ld_reads_final = 9 ld_out_final = 2 ld_reads_step = 1 ld_out_step = 1 "
gen "$cases/reads-none.txt" -1 -1
check none "$cases/reads-none.txt" "ld_reads_final = 9 ld_out_final = 0 ld_reads_step = 1 ld_out_step = 0 "
sed '1s/v(xdut.xld.rl)/v(other)/' "$cases/reads-one.txt" > "$cases/reads-nocolumn.txt"
if awk -v wa=0 -v wb=1 -v ts=0 -v te=1 -f "$root/benches/loop-reads.awk" "$cases/reads-nocolumn.txt" > /dev/null 2>&1; then
  echo "FAIL nocolumn: the reader passed a file without the rl column"; fail=$((fail + 1))
else echo "ok   nocolumn: the reader fails without the rl column"; fi
echo "test_reads: $fail failure(s)"
[ "$fail" -eq 0 ]
