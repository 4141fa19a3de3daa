# benches/lib/ngspice.sh: how the model bench's scripts run ngspice (sourced, not run).
# Used by benches/model.sh, benches/model-params.sh, benches/sspd-char.sh, benches/model-noise.sh
# and benches/osc.sh; usable by any bench script that writes its own decks:
#   source "$root/benches/lib/ngspice.sh"
#   ngs_spiceinit DIR                 DIR/.spiceinit: one thread, the kit's OSDI models
#   ngs_run [options] DIR NAME        ngspice -b NAME.sp in DIR; fails clearly
#   ngs_cpu DIR NAME                  the CPU seconds (user + sys) of that run
#   ngs_signoff_env                   dir, header, netlist, corner from the sign-off environment
# ngs_run writes NAME.log (stdout, the lines that the scripts parse) and NAME.err (stderr apart,
# so that ngspice's notes cannot split a printed line: notes/params-log-interleave.md), and
# runs ngspice line-buffered (stdbuf -oL, as signoff runs its own decks): a deck's `shell` child
# writes to the same log, and with ngspice's output in blocks its line landed inside a line that
# ngspice had not yet written out (notes/osc-log-split.md), and
# NAME.cpu ("user sys wall" in s, from bash's time of the ngspice process). It returns non-zero,
# after an "error:" line on stderr, when ngspice exits non-zero, when either file has a line of
# the error patterns (NGS_ERRORS, and --errors RE added to them) that --allow RE does not
# excuse, or when --mark RE is given and no line of the log matches it (the deck did not
# finish). Options:
#   --errors RE   more error patterns for this run (extended regex, case-insensitive)
#   --allow RE    error lines that are not errors for this run (e.g. a search's failed measure)
#   --mark RE     a line that the log must hold (e.g. '^chain_done = 1$')
# With NGS_CPU_LOG set, each run also appends one line "PART NAME user sys wall DIR" to that
# file, PART being $NGS_PART (default "-"), so that a bench can sum its parts' CPU time.
# ngspice runs with SPICE_USERINIT_DIR=DIR (so DIR/.spiceinit is read; ngs_spiceinit writes one)
# and PDK=${PDK:-ihp-sg13g2}.
# Run slots: with NGS_SLOTS=FOLDER:N set (.ci/run sets it for the whole sign-off), each ngs_run
# first takes one of N slots, an flock on FOLDER/slot.K (K = 1..N), holds it while its ngspice runs
# and gives it back after, so that the runs of every bench script of every bench and corner that
# go through ngs_run (the bench model's decks and streams, the loop bench's side run, the bench
# loopgain, the bench osc's streams) are never more than N at once, whichever bench started them.
# A run that finds no free slot waits (a poll every 2 s, which costs no CPU and decides nothing but when the run starts; the
# time waited is outside the run's .cpu line). Without NGS_SLOTS nothing waits. Why: the same
# ngspice run costs more CPU the more runs share the cores (the divider bench's deck at typ: 14.8 s
# alone, 16.7 s with 8 copies at once and 19.1 s with 30 on 8 cores; 27 s a sample in the CI run of
# commit e861a4a, where about 30 ngspice runs shared the 8 cores; at another hour eight copies at
# once cost no more than one alone, and the host's own speed moves more: notes/ci-run-slots.md).

NGS_ERRORS='^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open|Undefined parameter|is not a valid'

ngs_spiceinit() {
  local d=${1:?ngs_spiceinit DIR}
  [ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set (the kit's OSDI models)" >&2; return 1; }
  mkdir -p "$d"
  # written aside and renamed into place, so that an ngspice starting in DIR while another script
  # writes the same file (benches/model.sh runs its divider points beside benches/model-noise.sh in
  # one folder) reads the whole file, never a part of it
  cat > "$d/.spiceinit.$$" <<EOI
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
EOI
  mv -f "$d/.spiceinit.$$" "$d/.spiceinit"
}

ngs_run() {
  local more='' allow='' mark=''
  while [ $# -gt 0 ]; do
    case $1 in
      --errors) more=$2; shift 2 ;;
      --allow) allow=$2; shift 2 ;;
      --mark) mark=$2; shift 2 ;;
      *) break ;;
    esac
  done
  local d=${1:?ngs_run DIR NAME} name=${2:?ngs_run DIR NAME}
  local log=$d/$name.log err=$d/$name.err pat=$NGS_ERRORS errs rc=0 TIMEFORMAT='%3U %3S %3R'
  [ -f "$d/$name.sp" ] || { echo "error: no deck $d/$name.sp" >&2; return 1; }
  [ -n "$more" ] && pat="$pat|$more"
  command -v stdbuf > /dev/null || { echo "error: stdbuf (coreutils) is not on PATH" >&2; return 1; }
  local slot_fd=''
  ngs_slot_take || return 1
  { time ( cd "$d" && SPICE_USERINIT_DIR="$d" PDK=${PDK:-ihp-sg13g2} stdbuf -oL ngspice -b "$name.sp" > "$log" 2> "$err" ) ; } 2> "$d/$name.cpu" || rc=$?
  [ -z "$slot_fd" ] || exec {slot_fd}>&-
  if [ -n "${NGS_CPU_LOG:-}" ]; then
    printf '%s %s %s %s\n' "${NGS_PART:--}" "$name" "$(tail -1 "$d/$name.cpu")" "$d" >> "$NGS_CPU_LOG"
  fi
  if [ "$rc" -ne 0 ]; then
    echo "error: ngspice failed (exit $rc) on $d/$name.sp, see $log and $err" >&2; tail -20 "$err" >&2; return 1
  fi
  errs=$(grep -hEi "$pat" "$log" "$err" || true)
  if [ -n "$errs" ] && [ -n "$allow" ]; then errs=$(printf '%s\n' "$errs" | grep -Eiv "$allow" || true); fi
  if [ -n "$errs" ]; then
    echo "error: ngspice reported an error on $d/$name.sp, see $log and $err:" >&2; printf '%s\n' "$errs" | head -5 >&2; return 1
  fi
  if [ -n "$mark" ] && ! grep -qE "$mark" "$log"; then
    echo "error: $log has no line matching '$mark' (the deck did not finish)" >&2; return 1
  fi
}

# ngs_slot_take: with NGS_SLOTS=FOLDER:N, wait for a free slot (an flock on FOLDER/slot.K) and
# leave its open descriptor in the caller's slot_fd (the caller closes it when its run has ended);
# without NGS_SLOTS, nothing. A malformed NGS_SLOTS fails the run.
ngs_slot_take() {
  [ -n "${NGS_SLOTS:-}" ] || return 0
  local sdir=${NGS_SLOTS%:*} n=${NGS_SLOTS##*:} k fd
  [[ $n =~ ^[1-9][0-9]*$ ]] && [ "$sdir" != "$NGS_SLOTS" ] ||
    { echo "error: NGS_SLOTS='$NGS_SLOTS' is not FOLDER:N with N a whole number of 1 or more" >&2; return 1; }
  mkdir -p "$sdir" || { echo "error: NGS_SLOTS: can't make $sdir" >&2; return 1; }
  command -v flock > /dev/null || { echo "error: NGS_SLOTS is set but flock is not on PATH" >&2; return 1; }
  while :; do
    for ((k = 1; k <= n; k++)); do
      exec {fd}>> "$sdir/slot.$k" || { echo "error: NGS_SLOTS: can't open $sdir/slot.$k" >&2; return 1; }
      if flock -n "$fd"; then slot_fd=$fd; return 0; fi
      exec {fd}>&-
    done
    sleep 2
  done
}

ngs_cpu() {
  awk 'NF >= 2 { c = $1 + $2 } END { if (c == "") exit 1; printf "%.1f\n", c }' "${1:?}/${2:?}.cpu"
}

# ngs_signoff_env: a command bench's sign-off environment (SIGNOFF_DIR, SIGNOFF_HEADER with the
# corner's models, .temp, vdd and vddh, SIGNOFF_NETLIST with every leaf block, SIGNOFF_CORNER) into
# the caller's variables dir, header, netlist and corner; fails if one is not set or if the header
# or the netlist cannot be read.
ngs_signoff_env() {
  local v
  for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
    [ -n "${!v:-}" ] || { echo "error: $v is not set" >&2; return 1; }
  done
  dir=$SIGNOFF_DIR header=$SIGNOFF_HEADER netlist=$SIGNOFF_NETLIST corner=$SIGNOFF_CORNER
  [ -r "$header" ] || { echo "error: $header is not readable" >&2; return 1; }
  [ -r "$netlist" ] || { echo "error: $netlist is not readable" >&2; return 1; }
}
