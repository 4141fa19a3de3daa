# benches/datasheet/lib.sh: what the datasheet's development benches share (sourced, not run).
#   ds_loop_setup CORNER RUNDIR     RUNDIR/header.spice (the corner's kit sections, .temp, vdd,
#                                   vddh, as scripts/loop-by-hand writes it), RUNDIR/cells.spice
#                                   (every leaf block of circuits/, sspd as its extracted layout
#                                   build/extracted/sspd.spice unless SSPD_CELL names another) and
#                                   RUNDIR/.spiceinit (one thread, the kit's OSDI models)
#   ds_loop_ref RUNDIR DELAY_PS CYCLES
#                                   RUNDIR/ref.spice: the loop bench's reference PWL (1.2 V, 50 ps
#                                   edges, 2 ns period, first edge at DELAY_PS), with no phase step
#   ds_loop_body CODE VCTL TSTOP_PS SSEN
#                                   benches/loop.sp with its @...@ fields filled in as benches/loop.sh
#                                   fills them (1.25 ps step), on stdout
#   ds_bits CODE                    the band bits as rails (b3 b2 b1 b0), as benches/loop.sh writes them
# Sets ds_sspd_cell to the sampler netlist that ds_loop_setup used.
ds_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
. "$ds_root/benches/corners.sh"
. "$ds_root/benches/lib/ngspice.sh"

ds_bits() { local c=$1 i out=""; for i in 3 2 1 0; do out+=" $([ $(( (c >> i) & 1 )) = 1 ] && echo vdd || echo vss)"; done; echo "$out"; }

ds_loop_setup() {
  local corner=${1:?ds_loop_setup CORNER RUNDIR} run=${2:?ds_loop_setup CORNER RUNDIR} f
  local m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
  corner_set "$corner" || return 1
  mkdir -p "$run"
  cat > "$run/header.spice" <<EOH
.lib $m/cornerMOSlv.lib mos_$corner_mos
.lib $m/cornerMOShv.lib mos_$corner_mos
.lib $m/cornerRES.lib res_$corner_rc
.lib $m/cornerCAP.lib cap_$corner_rc
.lib $m/cornerHBT.lib hbt_$corner_rc
.lib $m/cornerDIO.lib dio_$corner_dio
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1
.temp $corner_temp
.param vdd=$corner_vdd
.param vddh=$corner_vddh
EOH
  ds_sspd_cell=${SSPD_CELL:-$ds_root/build/extracted/sspd.spice}
  [ -f "$ds_sspd_cell" ] || { echo "error: no $ds_sspd_cell (make layout; signoff extract signoff/sspd.toml)" >&2; return 1; }
  : > "$run/cells.spice"
  for f in "$ds_root"/circuits/*.spice; do
    case $(basename "$f" .spice) in
      tspc4|refdiv4|sspll) ;;
      sspd) cat "$ds_sspd_cell" >> "$run/cells.spice" ;;
      *) cat "$f" >> "$run/cells.spice" ;;
    esac
  done
  ngs_spiceinit "$run"
}

ds_loop_ref() {
  local run=$1 d0=$2 n=$3
  awk -v n="$n" -v d0="$d0" -v tr=2000 'BEGIN {
    printf "vref refsrc 0 PWL(0 0"
    for (k = 0; k < n + 1; k++) {
      t0 = d0 + k * tr
      printf " %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", t0, t0 + 50, t0 + tr/2, t0 + tr/2 + 50
      if (k % 4 == 3) printf "\n+"
    }
    printf ")\n"
  }' > "$run/ref.spice"
}

ds_loop_body() {
  local code=$1 vctl=$2 tstop=$3 ssen=$4
  sed -e "s/@BITS@/$(ds_bits "$code")/" -e "s/@VCTL0@/$vctl/g" -e "s/@TSTOP@/${tstop}p/" \
      -e "s/@STEP@/1.25p/g" -e "s/@SSEN@/$ssen/" "$ds_root/benches/loop.sp"
}
