#!/usr/bin/env bash
# benches/noise/test_isf.sh [DIR]: tests of isf.awk (the kicked transient's phase reading) on
# synthetic waveforms with known answers, written to DIR (default: a temporary folder):
#  1. v(tp) - v(tn) = sin(2 pi f t + phi(t)) at 16.1 GHz on a 0.3125 ps grid, phi stepping by
#     d_k = 0.01 cos(theta_k) at each kick (theta_k its phase in the cycle): each kick must read
#     back theta_k within 1 mrad and d_k within 1 % of 0.01 (sign included: an advance is positive);
#  2. the same with a slow frequency drift of 20 ppm over the run: the same tolerances;
#  3. kicks all at one phase (a spacing of whole cycles): the coverage check must fail;
#  4. a truncated file (no crossings after the first kick) must fail.
# Prints each check and "N passed, M failed"; exits non-zero on a failure.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
dir=${1:-$(mktemp -d)}
mkdir -p "$dir"
pass=0; fail=0
ok() { if [ "$1" = 1 ]; then echo "PASS  $2"; pass=$((pass + 1)); else echo "FAIL  $2"; fail=$((fail + 1)); fi; }
f=16.1e9; nk=32; ncyc=12
t0=$(awk -v f=$f 'BEGIN { printf "%.9e", 1 / f }')
tk0=$(awk -v t=$t0 'BEGIN { printf "%.9e", 2e-9 + 0.5 * t }')
dtk=$(awk -v t=$t0 -v n=$ncyc -v k=$nk 'BEGIN { printf "%.9e", (n + 1 / k) * t }')
# gen FILE DRIFT DTK: the waveform, and FILE.want with "theta d" of each kick
gen() {
  awk -v f=$f -v nk=$nk -v tk0=$tk0 -v dtk=$3 -v drift=$2 -v want="$1.want" 'BEGIN {
    pi = atan2(0, -1); h = 0.3125e-12; tend = tk0 + nk * dtk + 14 / f; ph = 0; k = 0; t = 0
    while (t <= tend) {
      # phase of the unperturbed oscillator with a linear frequency drift, plus the steps so far
      base = 2 * pi * f * (t + 0.5 * drift * t * t / tend)
      while (k < nk && t >= tk0 + k * dtk) {
        tk = tk0 + k * dtk; bk = 2 * pi * f * (tk + 0.5 * drift * tk * tk / tend) + ph
        th = bk - 2 * pi * int(bk / (2 * pi)); d = 0.01 * cos(th)
        printf "%.9f %.9e\n", th, d > want; ph += d; k++
      }
      v = sin(base + ph)
      printf "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e\n", t, v, t, 2.5 + v / 2, t, 2.5 - v / 2, t, 1.6, t, 1.6
      t += h
    } }' > "$1"
}
# check FILE LABEL: run isf.awk and compare with FILE.want
check() {
  local out
  if ! out=$(awk -v nk=$nk -v tk0=$tk0 -v dtk=$dtk -v qk=1 -v nb=5 -v a0=6 -v a1=10 -v np=16 \
      -v out_isf="$1.isf" -v out_bias="$1.bias" -f "$here/isf.awk" "$1" 2>&1); then
    ok 0 "$2: isf.awk failed: $out"; return
  fi
  local res
  res=$(paste "$1.isf" "$1.want" | awk '{ e = $1 - $4; if (e > 3.14159) e -= 6.28319; if (e < -3.14159) e += 6.28319
      if (e < 0) e = -e; if (e > et) et = e; d = ($3 - $5) / 0.01; if (d < 0) d = -d; if (d > ed) ed = d; n++ }
      END { printf "%d %.3g %.3g", n, et, ed }')
  read -r n et ed <<< "$res"
  ok "$(awk -v n=$n -v k=$nk -v et=$et -v ed=$ed 'BEGIN { print (n == k && et < 1e-3 && ed < 0.01) ? 1 : 0 }')" \
    "$2: $n kicks, worst phase error $et rad, worst step error $ed of 0.01"
  local f0
  f0=$(printf '%s\n' "$out" | awk '$1 == "f0" { print $2 }')
  ok "$(awk -v a=$f0 -v b=$f 'BEGIN { r = a / b - 1; print (r < 1e-3 && r > -1e-3) ? 1 : 0 }')" "$2: f0 $f0 Hz read back"
}
gen "$dir/steady.dat" 0 $dtk; check "$dir/steady.dat" "phase steps on a steady 16.1 GHz"
gen "$dir/drift.dat" 20e-6 $dtk; check "$dir/drift.dat" "phase steps with a 20 ppm drift"
whole=$(awk -v t=$t0 -v n=$ncyc 'BEGIN { printf "%.9e", n * t }')
gen "$dir/onephase.dat" 0 $whole
if awk -v nk=$nk -v tk0=$tk0 -v dtk=$whole -v qk=1 -v nb=5 -v a0=6 -v a1=10 -v np=16 -v out_isf="$dir/o.isf" \
    -v out_bias="$dir/o.bias" -f "$here/isf.awk" "$dir/onephase.dat" > /dev/null 2>&1; then
  ok 0 "kicks at one phase: the coverage check did not fail"
else ok 1 "kicks at one phase fail the coverage check"; fi
head -n 8000 "$dir/steady.dat" > "$dir/trunc.dat"
if awk -v nk=$nk -v tk0=$tk0 -v dtk=$dtk -v qk=1 -v nb=5 -v a0=6 -v a1=10 -v np=16 -v out_isf="$dir/t.isf" \
    -v out_bias="$dir/t.bias" -f "$here/isf.awk" "$dir/trunc.dat" > /dev/null 2>&1; then
  ok 0 "a truncated transient: isf.awk did not fail"
else ok 1 "a truncated transient fails"; fi
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
