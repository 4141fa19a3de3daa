# benches/lib/oscdecks.sh: the oscillator decks of the bench osc and of the loop model's band tables
# (sourced, not run; by benches/osc.sh and benches/model-params.sh).
#   oscsp FILE CODES [MODE [ARGS]]   an osc deck for CODES (a list of band codes) into FILE, checked
#   osc_streams CODES                 the bench osc's streams: CODES dealt round robin into
#                                     OSC_STREAMS lists, one a line
# The caller sets root (the project), header (SIGNOFF_HEADER: the corner's models, .temp, vdd and
# vddh) and netlist (SIGNOFF_NETLIST: every leaf block), and pointsl (model-params.sh's --points
# list, or empty) for mode full. Modes:
#   bench         benches/osc.sp, its whole rule (the bench osc's deck); its relative includes left
#                 out (the netlist holds lockdet; views.spice comes first)
#   edges         the same, cut to five fixed points a band (adapt = 0, vctl 0.25, 0.45, 0.6, 0.75
#                 and 0.95 V): the band edges; mid-rail, where the band search reads each band near
#                 the hold voltage; and 0.45 and 0.75 V, between which the loop locks over the
#                 reference range (the band nearest mid-rail locks within about half a band's
#                 span of it), so that each band's Kvco there is the slope over 0.15 V, not the
#                 chord from mid-rail to an edge
#   full          benches/params/bands.sp, its rule (or the --points list, adapt = 0)
#   given F0 F1   bands.sp for one code with its edges' frequencies given (given = 1, fg0, fg1)
#   list V...     bands.sp for one code at the vctl list V... alone (adapt = 0)
# Every point of either deck is a run of its own from the circuit's own operating point (the
# decks' headers), so a code's points do not depend on which other codes share its deck: the same
# code gives the same oscpt lines in any stream (benches/osc.sp's header).
# The streams: OSC_STREAMS = 3, codes in places k, k + 3, k + 6, ... of the sorted list (round robin:
# the two or three bands that reach 16 GHz, and so get up to three more points each, lie next to
# each other and fall into different streams), as the bench model's phase 1 deals them with its
# default MODEL_JOBS = 4 (three band streams).
OSC_STREAMS=3
oscdeck=$root/benches/params/bands.sp
edgedeck=$root/benches/osc.sp
oscfor='^foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\s*$'

osc_streams() {
  local -a cl
  read -r -a cl <<< "$1"
  local k i sc ns=$(( OSC_STREAMS < ${#cl[@]} ? OSC_STREAMS : ${#cl[@]} ))
  for ((k = 1; k <= ns; k++)); do
    sc=""
    for ((i = k - 1; i < ${#cl[@]}; i += ns)); do sc="$sc${sc:+ }${cl[i]}"; done
    echo "$sc"
  done
}

oscsp() {
  local out=$1 cds=$2 mode=${3:-full} src nfor
  shift 3 2>/dev/null || shift $#
  src=$oscdeck; case $mode in bench|edges) src=$edgedeck ;; esac
  nfor=$(grep -cE "$oscfor" "$src" || true)
  [ "$nfor" = 1 ] || { echo "error: ${src#$root/} has not exactly one line 'foreach cd 0 1 ... 15'" >&2; return 1; }
  # (and $ROOT, which the oscillator bench's deck names for scripts/ngspice-cpu.awk: the project's
  # root)
  local seds=(-e "s/$oscfor/foreach cd $cds/" -e "s#\\\$ROOT\\b#$root#g") checks=("foreach cd $cds")
  local vl=""
  case $mode in
    full) if [ -n "${pointsl:-}" ]; then vl=$pointsl; fi ;;
    bench) seds+=(-e '/^\.include \.\.\/(circuits\/lockdet|benches\/views)\.spice\s*$/d')
           checks+=("let adapt = 1") ;;
    edges) seds+=(-e 's/^let adapt = 1$/let adapt = 0/' -e '/^\.include \.\.\/(circuits\/lockdet|benches\/views)\.spice\s*$/d'
                  -e 's/^  set vlist = \( 0\.25 0\.95 \)$/  set vlist = ( 0.25 0.45 0.6 0.75 0.95 )/')
           checks+=("let adapt = 0" "  set vlist = ( 0.25 0.45 0.6 0.75 0.95 )") ;;
    given) seds+=(-e 's/^let given = 0$/let given = 1/' -e "s/^let fg0 = 0\$/let fg0 = $1/" -e "s/^let fg1 = 0\$/let fg1 = $2/")
           checks+=("let given = 1" "let fg0 = $1" "let fg1 = $2") ;;
    list) vl="$*" ;;
    *) echo "error: oscsp: mode $mode" >&2; return 1 ;;
  esac
  if [ -n "$vl" ]; then
    seds+=(-e 's/^let adapt = 1$/let adapt = 0/' -e "s/^  set vlist = \\( 0\\.25 0\\.95 \\)\$/  set vlist = ( $vl )/")
    checks+=("let adapt = 0" "  set vlist = ( $vl )")
  fi
  {
    head -1 "$src"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/benches/views.spice"
    tail -n +2 "$src" | sed -E "${seds[@]}"
  } > "$out"
  local c; for c in "${checks[@]}"; do
    grep -qxF "$c" "$out" || { echo "error: the deck's restriction '$c' did not take in $out" >&2; return 1; }
  done
  ! grep -qE '^\.include \.\./' "$out" || { echo "error: a relative include is left in $out" >&2; return 1; }
}
