#!/usr/bin/env bash
# benches/model-noise.sh OUT PARAMS: the noise sources of the jitter estimate at one corner, from
# ngspice runs of the blocks' transistors (schematic), written to the noise file OUT (format in
# src/model/noise.hpp) that `sspll-model jitter PARAMS OUT` shapes by the closed loop.
# ngspice has no periodic noise analysis and its devices are silent in transient: every figure
# made from this file is an estimate from simulated sensitivities and device noise.
#
# Environment as sign-off gives it: SIGNOFF_DIR (run folder; every deck, log and data file goes
# there), SIGNOFF_HEADER (the corner's kit models, .temp, vdd and vddh), SIGNOFF_NETLIST (every
# leaf block of circuits/), SIGNOFF_CORNER. PARAMS: the loop model's parameter file at the same
# corner (src/model/params.hpp); `build/bin/sspll-model openloop PARAMS` gives the band and its
# lock vctl (the band that `sspll-model jitter` shapes with, by the same rule), at which every
# deck below holds vctl.
#
# The decks (benches/noise/, each with its own header):
#  1. osc_isf.sp: vco + coil with the bias block and lumped estimates of the tank's loads (the
#     macro's wire, the sampler's input and loss, div2's input; div2, cmlbuf, hdiv4 and sspd
#     themselves are left out), in the band and at the vctl of lock. One transient, trap, 0.3125 ps
#     steps (200 a 16 GHz cycle, known-here.md): 2 ns to settle, then NK = 24 kicks of charge
#     QK = 4 fC (a trapezoid of 4.27 mA into tp with its corners on the step grid, 1.6 % of the
#     tank's q_max of 250 fC), one every NCYC = 11 cycles plus 1.25/24 of a cycle of the
#     oscillator's own period (from a 2.5 ns run of the same deck without kicks), so their phases
#     step through 1.25 cycles, which leaves room for the frequency's drift as the bias filters
#     settle (0.16 % over the run at fast); the run fails if they leave a gap over 3/24 cycle.
#     The phase jump of each kick comes from the rising zero crossings of v(tp) - v(tn): 5 before
#     it and 5 from the 6th after it (the amplitude has settled by then), fitted with one period
#     (benches/noise/isf.awk); h_tp(theta) = dphi / QK in rad/C, theta from the rising crossing.
#     11 cycles is the fewest that these windows allow (a kick's after-window, its crossings 6 to
#     10, is the next kick's before-window); 24 kicks read the jitter within 0.1 % of 32 (the runs:
#     notes/model-noise-header-history.md). By the core's symmetry h_tn(theta) = h_tp(theta + pi).
#     The same run gives the held voltages of tp, tn and both bases at NP = 32 phases, pi/32
#     apart, over the first half of one cycle (the second half is the first mirrored); 32 phases
#     over half a cycle read the white part within 0.1 % of 64.
#  2. osc_noise.sp, one deck a phase (NP decks, about 1.5 s each): the tank and both bases held
#     at that phase's voltages by sources, the coil replaced by its loss (its parallel resistance at 16 GHz,
#     463 ohm, coil.spice), .op then .noise of nout = h_tp i(tp) + h_tn i(tn), the phase's rate
#     of change from the noise currents that every device (core, tail, bias block, varactor,
#     bank, load estimates, coil loss) pushes into the held tank, from 1 kHz to 1 GHz and at the
#     carrier. Its density at the carrier is the white part of the noise modulating function
#     (cyclostationary noise as ISF x modulation, combined in src/model/noise.hpp, O1 to O4).
#     Then .ac at 10 kHz from a probe current into ib_vco to nout: the signed weight, at that
#     phase, of the path by which the tail's reference current (the baseband part's source, below)
#     reaches the phase (noise.hpp, O6).
#  3. sspd_ktc.sp: the sampler tracking (trk high), .noise of v(hp) - v(hn) integrated from 1 Hz
#     to 1 THz: the variance that each hold freezes (kT/C of the tracking network); and .ac at the
#     carrier: the tracking network's gain from the tank's difference to the held difference,
#     which with the oscillator's amplitude gives the held slope in V/rad (noise.hpp, S1).
#  4. sspd_pump.sp: pls high, the hold nodes held at the sampled common mode: .noise of the current
#     into vctl held at the lock voltage, 1 kHz to 1 GHz, and the static transconductance from
#     v(hp) - v(hn) to that current. The duty Tp/Tref (PARAMS) is applied in src/model/noise.hpp.
#  5. lpf_r1.sp: the filter's C1 branch, R1 with ktrim at code 3 (the reset code, not always the
#     calibration's, 90 ohm a code step away): its value and its noise voltage density.
# The reference: no simulation, a stated profile (below), written to OUT as it stands.
#
# The reference profile assumed: a low-noise 100 MHz crystal oscillator multiplied by 5 to
# 500 MHz, the kind of source a serial receiver's reference comes from; at 500 MHz (the x5 adds
# 14 dB to the crystal's own profile), dBc/Hz:
#   1 kHz -120, 10 kHz -138, 100 kHz -148, 1 MHz -152, 10 MHz -153, 100 MHz -153
# (47 fs rms from 12 kHz to 20 MHz). This is a stated assumption, not a measured source; the
# reference's share of the jitter scales with it (10 dB more noise: its share times 3.16).
#
# The held slope (noise.hpp, S1): the tracking network's .ac gain at the carrier times the
# oscillator's amplitude; against the gain bench's split: notes/model-noise-header-history.md.
#
# Left out (the figures do not hold them): div2's and the cmlbufs' noise, the pulser's edges, the
# helper loop (off at lock), the hold switch's charge injection, the sampled noise's correlation
# between periods, the varactor's AM-to-PM flicker, and the aliasing of noise beyond f_ref / 2.
#
# What the noise is made of (a diagnostic of .noise's device shares at typ), and why the
# oscillator's 1/f^3 part is a bound that over-counts: notes/model-noise-header-history.md.
#
# Figures (estimate, schematic with the extracted sampler; the bench model's runs in the
# clean-clone CI run of commit 5554fab, `sspll-model jitter` on this file), ps rms of an 8 GHz
# phase, 10 kHz to 100 MHz, typ / slow / fast: total 0.1110 / 0.1121 / 0.1119, reference 0.0890 /
# 0.0799 / 0.1024, oscillator 0.0609 / 0.0687 / 0.0411, sampler 0.0181 / 0.0227 / 0.0139, pump
# 0.0172 / 0.0281 / 0.0107 (R1 0.0085 at typ), at loop bandwidths of 39.6 / 29.9 / 58.9 MHz.
# Cost there (this script and its runs, 8 cores busy): 185 / 196 / 191 CPU-s. Earlier figures and
# costs: notes/model-noise-header-history.md.
# Any failure of ngspice, a deck that prints no result, or a value that does not parse exits
# non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: benches/model-noise.sh OUT PARAMS}
params=${2:?usage: benches/model-noise.sh OUT PARAMS}
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
[ -r "$params" ] || { echo "error: $params is not readable" >&2; exit 1; }
# SSPLL_MODEL: another build of sspll-model (default: the project's build/bin).
model=${SSPLL_MODEL:-$root/build/bin/sspll-model}
[ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
nd=$root/benches/noise

# Counts of the kicked run (see above).
NK=24; NCYC=11; NB=5; A0=6; A1=10; NP=32
# QK: the kick's charge; H: the kicked deck's fixed step (benches/noise/osc_isf.sp's tran line);
# IK: the pulse's height, so that its trapezoid (one step up, two at full height, one down) holds
# QK. Every corner of the pulse lies on the step grid (tk0 and dtk are rounded to it below).
QK=4e-15; H=0.3125e-12
IK=$(awk -v q=$QK -v h=$H 'BEGIN { printf "%.6e", q / (3 * h) }')
RP=463

num='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
isnum() { [[ $1 =~ $num ]]; }

# The corner's temperature and vdd from the header.
temp_c=$(sed -nE 's/^\.temp[[:space:]]+([-+0-9.eE]+).*/\1/p' "$header" | tail -1)
vdd=$(sed -nE 's/^\.param[[:space:]]+vdd[[:space:]]*=[[:space:]]*([-+0-9.eE]+).*/\1/p' "$header" | tail -1)
isnum "$temp_c" || { echo "error: no .temp in $header" >&2; exit 1; }
isnum "$vdd" || { echo "error: no .param vdd in $header" >&2; exit 1; }

# Band and lock vctl: the rule of sspll-model openloop.
olout=$("$model" openloop "$params") || { echo "error: sspll-model openloop $params failed" >&2; exit 1; }
band=$(printf '%s\n' "$olout" | sed -nE 's/^# band ([0-9]+), lock at vctl ([-+0-9.eE]+) V.*/\1/p')
vctl=$(printf '%s\n' "$olout" | sed -nE 's/^# band ([0-9]+), lock at vctl ([-+0-9.eE]+) V.*/\2/p')
isnum "$band" && isnum "$vctl" || { echo "error: no band and lock vctl in sspll-model openloop's output" >&2; exit 1; }
bit() { awk -v b="$band" -v k="$1" -v v="$vdd" 'BEGIN { printf "%g", (int(b / 2^k) % 2) * v }'; }
B3=$(bit 3); B2=$(bit 2); B1=$(bit 1); B0=$(bit 0)
echo "# model-noise at $corner: band $band, vctl $vctl V, ${temp_c} C" >&2

# run NAME: the deck $dir/NAME.sp (already written) through ngspice (benches/lib/ngspice.sh: stderr
# apart, into NAME.err; fails on any error line, a singular matrix or a failed convergence included).
ngs_spiceinit "$dir"
export NGS_PART=noise
run() { ngs_run --errors 'singular matrix|no convergence' "$dir" "$1"; }
# deck NAME BODY SED...: header, netlist, the body with the substitutions, .end
deck() {
  local name=$1 body=$2; shift 2
  { echo "* model-noise $name at $corner"; echo ".include $header"; echo ".include $netlist"
    sed "$@" "$body"; echo ".end"; } > "$dir/$name.sp"
}
t_start=$(date +%s.%N)
cpu0=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# --- 1. the kicked transient -------------------------------------------------------------------
# isf_deck NAME TSTOP KICKS DAT: the deck osc_isf.sp with its substitutions
isf_deck() {
  { echo "* model-noise $1 at $corner"; echo ".include $header"; echo ".include $netlist"
    while IFS= read -r line; do
      case $line in
        "ikick 0 tp pwl(0 0 @KICKS@)") echo "ikick 0 tp pwl(0 0"; printf '%s\n' "$3"; echo "+ )" ;;
        *) printf '%s\n' "$line" | sed -e "s/@VCTL@/$vctl/" -e "s/@B3@/$B3/;s/@B2@/$B2/;s/@B1@/$B1/;s/@B0@/$B0/" \
             -e "s/@TSTOP@/$2/" -e "s/@DAT@/$4/" ;;
      esac
    done < "$nd/osc_isf.sp"; echo ".end"; } > "$dir/$1.sp"
}
# The oscillator's own period first (the same deck without kicks, 2.5 ns; the period from the
# rising crossings after 1.5 ns), so that the kicks step through the cycle by 1/NK of it whatever
# the corner's frequency.
isf_deck osc_f0 2.5e-9 "+ 1e-9 0" f0.dat
run osc_f0
grep -q '^isf_done' "$dir/osc_f0.log" || { echo "error: osc_f0 did not finish" >&2; exit 1; }
tnom=$(awk 'NF >= 2 { t = $1; v = $2; if (n++ && pv <= 0 && v > 0 && t > 1.5e-9) { c = pt + (0 - pv) * (t - pt) / (v - pv); if (!k++) c0 = c; c1 = c }
  pt = t; pv = v } END { if (k < 10) exit 1; printf "%.6e", (c1 - c0) / (k - 1) }' "$dir/f0.dat") \
  || { echo "error: the oscillator does not oscillate in osc_f0 (fewer than 10 crossings after 1.5 ns)" >&2; exit 1; }
# tk0 and dtk on the step grid, so that every kick's corners fall on the deck's own time points:
# a corner a hair off the grid stopped the kicked run with "Timestep too small" at slow (2026-12-22,
# notes/model-noise-kick-grid.md); the rounding moves each kick by at most half a step (0.16 ps,
# 0.9 degrees of a 16 GHz cycle) from the spacing's ideal, and the reader takes the rounded times
tk0=$(awk -v t="$tnom" -v h=$H 'BEGIN { x = 2e-9 + 0.5 * t; printf "%.9e", int(x / h + 0.5) * h }')
dtk=$(awk -v t="$tnom" -v n=$NCYC -v k=$NK -v h=$H 'BEGIN { x = (n + 1.25 / k) * t; printf "%.9e", int(x / h + 0.5) * h }')
tstop=$(awk -v a="$tk0" -v d="$dtk" -v k=$NK -v t="$tnom" 'BEGIN { printf "%.6e", a + (k - 1) * d + 14 * t }')
kicks=$(awk -v a="$tk0" -v d="$dtk" -v k=$NK -v i=$IK -v h=$H 'BEGIN {
  for (m = 0; m < k; m++) { c = a + m * d
    printf "+ %.9e 0 %.9e %g %.9e %g %.9e 0\n", c - 2 * h, c - h, i, c + h, i, c + 2 * h } }')
isf_deck osc_isf "$tstop" "$kicks" isf.dat
run osc_isf
grep -q '^isf_done' "$dir/osc_isf.log" || { echo "error: osc_isf did not finish" >&2; exit 1; }
isfinfo=$(awk -v nk=$NK -v tk0="$tk0" -v dtk="$dtk" -v qk=$QK -v nb=$NB -v a0=$A0 -v a1=$A1 -v np=$NP \
  -v out_isf="$dir/isf_kicks.txt" -v out_bias="$dir/isf_bias.txt" -f "$nd/isf.awk" "$dir/isf.dat") \
  || { echo "error: the kicked transient did not give an ISF (benches/noise/isf.awk)" >&2; exit 1; }
f0=$(printf '%s\n' "$isfinfo" | awk '$1 == "f0" { print $2 }')
amp=$(printf '%s\n' "$isfinfo" | awk '$1 == "amp" { print $2 }')
isnum "$f0" && isnum "$amp" || { echo "error: no f0 or amplitude from the kicked transient" >&2; exit 1; }
f0b=$(awk -v f="$f0" 'BEGIN { printf "%.6e", 1.001 * f }')
[ "$(wc -l < "$dir/isf_kicks.txt")" -eq $NK ] || { echo "error: not $NK kicks read" >&2; exit 1; }
[ "$(wc -l < "$dir/isf_bias.txt")" -eq $NP ] || { echo "error: not $NP bias points read" >&2; exit 1; }
echo "# oscillator: f0 $f0 Hz, amplitude $amp V (differential peak)" >&2
# The ISF table: kicks sorted by phase.
sort -g -k1,1 "$dir/isf_kicks.txt" > "$dir/isf_sorted.txt"

# h_tp at phase TH by periodic linear interpolation of the sorted kicks.
hat() { awk -v th="$1" 'BEGIN { pi = atan2(0, -1) } { n++; x[n] = $1; y[n] = $2 }
  END { while (th >= 2 * pi) th -= 2 * pi; while (th < 0) th += 2 * pi
    x[0] = x[n] - 2 * pi; y[0] = y[n]; x[n + 1] = x[1] + 2 * pi; y[n + 1] = y[1]
    for (i = 0; i <= n; i++) if (th >= x[i] && th < x[i + 1]) {
      printf "%.6e", y[i] + (y[i + 1] - y[i]) * (th - x[i]) / (x[i + 1] - x[i]); exit } }' "$dir/isf_sorted.txt"; }

# --- 2. the held-tank noise decks --------------------------------------------------------------
pi=$(awk 'BEGIN { printf "%.10f", atan2(0, -1) }')
pt=0; rm -f "$dir/osc_weights.txt.new"
while read -r th vtp vtn vb1 vb2; do
  hp=$(hat "$th"); hn=$(hat "$(awk -v t="$th" -v p="$pi" 'BEGIN { printf "%.6f", t + p }')")
  isnum "$hp" && isnum "$hn" || { echo "error: no ISF at phase $th" >&2; exit 1; }
  deck "osc_noise_$pt" "$nd/osc_noise.sp" -e "s/@VCTL@/$vctl/" \
    -e "s/@B3@/$B3/;s/@B2@/$B2/;s/@B1@/$B1/;s/@B0@/$B0/" -e "s/@VTP@/$vtp/;s/@VTN@/$vtn/;s/@VB1@/$vb1/;s/@VB2@/$vb2/" \
    -e "s/@HP@/$hp/;s/@HN@/$hn/;s/@RP@/$RP/;s/@F0@/$f0/g;s/@F0B@/$f0b/g;s/@PT@/$pt/g"
  run "osc_noise_$pt"
  grep -q '^osc_noise_done' "$dir/osc_noise_$pt.log" || { echo "error: osc_noise_$pt did not finish" >&2; exit 1; }
  pre=$(sed -nE 's/^osc_path re = ([-+0-9.eE]+) im = ([-+0-9.eE]+).*/\1/p' "$dir/osc_noise_$pt.log" | tail -1)
  pim=$(sed -nE 's/^osc_path re = ([-+0-9.eE]+) im = ([-+0-9.eE]+).*/\2/p' "$dir/osc_noise_$pt.log" | tail -1)
  isnum "$pre" && isnum "$pim" || { echo "error: no osc_path line in osc_noise_$pt.log" >&2; exit 1; }
  echo "$th $hp $hn $pre $pim" >> "$dir/osc_weights.txt.new"
  pt=$((pt + 1))
done < "$dir/isf_bias.txt"
mv "$dir/osc_weights.txt.new" "$dir/osc_weights.txt"

# --- 3.-5. the sampler, the pump and R1 ----------------------------------------------------------
for d in sspd_ktc sspd_pump lpf_r1; do
  deck "$d" "$nd/$d.sp" -e "s/@VCTL@/$vctl/" -e "s/@F0@/$f0/g"
  run "$d"
done
grep -q '^ktc_done' "$dir/sspd_ktc.log" && grep -q '^pump_done' "$dir/sspd_pump.log" && grep -q '^r1_done' "$dir/lpf_r1.log" \
  || { echo "error: a sampler, pump or R1 deck did not finish" >&2; exit 1; }
ktc=$(sed -nE 's/^ktc_var_v2 = ([-+0-9.eE]+).*/\1/p' "$dir/sspd_ktc.log" | tail -1)
gp=$(sed -nE 's/^pump_op .* g = ([-+0-9.eE]+).*/\1/p' "$dir/sspd_pump.log" | tail -1)
r1=$(sed -nE 's/^r1_ohm = ([-+0-9.eE]+).*/\1/p' "$dir/lpf_r1.log" | tail -1)
thg=$(sed -nE 's/^th_gain = ([-+0-9.eE]+).*/\1/p' "$dir/sspd_ktc.log" | tail -1)
isnum "$ktc" && isnum "$gp" && isnum "$r1" && isnum "$thg" || { echo "error: unparsed kT/C, pump g or R1 (logs in $dir)" >&2; exit 1; }

# --- the noise file ------------------------------------------------------------------------------
# spectrum FILE [SCALE]: "f S" lines from a wrdata of a noise density in V/sqrt(Hz), squared (x SCALE)
spectrum() { awk -v s="${2:-1}" 'NF >= 2 { printf "  %.6e %.6e\n", $1, $2 * $2 * s }' "$1"; }
tmp=$out.tmp
{
  echo "# sspll noise file (src/model/noise.hpp): benches/model-noise.sh at $corner, schematic, an estimate"
  echo "# run folder $dir; band $band at vctl $vctl V; oscillator at $f0 Hz, $amp V differential peak"
  echo "temp_k = $(awk -v t="$temp_c" 'BEGIN { printf "%.4f", t + 273.15 }')"
  echo "band = $band"
  echo "# the reference: a 100 MHz low-noise crystal oscillator multiplied by 5 (assumed profile)"
  echo "ref_carrier = 500e6"
  echo "table ref_profile"
  printf '  %s\n' "1e3 -120" "1e4 -138" "1e5 -148" "1e6 -152" "1e7 -153" "1e8 -153"
  echo "end"
  echo "osc_f0 = $f0"
  echo "osc_amp = $amp"
  echo "osc_l = 415e-12"
  echo "# h_tp (rad/C) against the phase from the rising crossing of v(tp) - v(tn), $NK kicks of $QK C"
  echo "table osc_isf"
  awk '{ printf "  %s %s\n", $1, $2 }' "$dir/isf_sorted.txt"
  echo "end"
  echo "# density of h_tp i_tp + h_tn i_tn ((rad/s)^2/Hz) at each held phase: one row a phase, the"
  echo "# first column the phase, then the densities at the frequencies of the freq row"
  echo "grid osc_psd"
  awk 'NF >= 2 { printf "%s%.6e", (n++ ? " " : "freq "), $1 } END { printf " %.6e\n", f0 }' f0="$f0" "$dir/osc_noise_0_lo.dat"
  p=0
  while read -r th _rest; do
    awk -v th="$th" 'NF >= 2 { v = v sprintf(" %.6e", $2 * $2) } END { printf "%s%s", th, v }' "$dir/osc_noise_${p}_lo.dat"
    awk 'NF >= 2 { printf " %.6e\n", $2 * $2; exit }' "$dir/osc_noise_${p}_f0.dat"
    p=$((p + 1))
  done < "$dir/isf_bias.txt"
  echo "end"
  echo "# the signed transfer (rad/s per A, real and imaginary parts at 10 kHz) from a current into"
  echo "# ib_vco, the tail's reference current, to the phase's rate of change, at each held phase"
  echo "table osc_path_re"
  awk '{ printf "  %s %s\n", $1, $4 }' "$dir/osc_weights.txt"
  echo "end"
  echo "table osc_path_im"
  awk '{ printf "  %s %s\n", $1, $5 }' "$dir/osc_weights.txt"
  echo "end"
  echo "# the sampler: variance of v(hp) - v(hn) while tracking (V^2)"
  echo "sampler_var = $ktc"
  echo "# the tracking network's |v(hp) - v(hn)| / |v(tp) - v(tn)| at the carrier"
  echo "sampler_th_gain = $thg"
  echo "# the pump with pls high: static transconductance (A/V) and its current noise into vctl (A^2/Hz)"
  echo "pump_g = $(awk -v g="$gp" 'BEGIN { printf "%.6e", (g < 0 ? -g : g) }')"
  echo "table pump_psd"
  spectrum "$dir/pump_noise.dat"
  echo "end"
  echo "# R1 (ohm) and its noise voltage (V^2/Hz)"
  echo "r1 = $r1"
  echo "table r1_psd"
  spectrum "$dir/r1_noise.dat" "$(awk -v r="$r1" 'BEGIN { printf "%.6e", r * r }')"
  echo "end"
} > "$tmp"
# The file must parse: sspll-model jitter reads it back with the parameters.
"$model" jitter "$params" "$tmp" > "$dir/jitter-check.txt" || { echo "error: the noise file does not parse ($tmp)" >&2; exit 1; }
mv "$tmp" "$out"
cpu1=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
t_end=$(date +%s.%N)
awk -v a="$cpu0" -v b="$cpu1" -v s="$t_start" -v e="$t_end" -v tk=$(getconf CLK_TCK) \
  'BEGIN { printf "model-noise: %.1f s of CPU (this script and its children), %.1f s elapsed\n", (b - a) / tk, e - s }' \
  | tee "$dir/cost.txt" >&2
