# The corner table of the loop's benches and scripts, sourced (not run):
#   . benches/corners.sh; corner_set CORNER      (returns 1 with a message for an unknown corner)
# sets, for CORNER = typ, slow or fast (the specification's locked corners):
#   corner_mos corner_rc corner_dio   the kit's model sections: cornerMOSlv/hv.lib mos_$corner_mos,
#                                     cornerRES/CAP/HBT.lib res_/cap_/hbt_$corner_rc,
#                                     cornerDIO.lib dio_$corner_dio
#   corner_vdd corner_vddh corner_temp  the supplies (V) and the temperature (deg C)
#   corner_code     the loop bench's preset band code
#   corner_vctl     its preset control voltage (V): where that band reaches 16.0 GHz with the
#                   loop's loads at the loop bench's 1.25 ps step (benches/loop.sh says how)
#   corner_delay_ps its first reference edge (ps): puts the oscillator about 12.5 ps early of
#                   lock at that edge (benches/loop.sh)
#   corner_loop_delay_ps  the loop bench's own first reference edge (ps): puts the oscillator near
#                   its lock timing at that edge (benches/loop.sh; corner_delay_ps less the
#                   starting error that delay gave in the loop bench's CI run of commit 7b3088d)
#   corner_lock_ps  the lock timing estimate (ps, reference edge at the ref node to the
#                   oscillator's next rising crossing; benches/loop.sh)
#   corner_amp      the open-circuit peak a side of the sampler characteristic's 16 GHz drive (V),
#                   set so that the pins swing as the loop's tank does (benches/sspd-char.sh)
# Used by benches/loop.sh, benches/sspd-char.sh, benches/datasheet/, scripts/sim and scripts/loop-by-hand; sspd-char.sh reads its
# vctl, lock timing and amplitude from corner_vctl, corner_lock_ps and corner_amp.
# Where the loop presets come from (all at the loop bench's own step of 1.25 ps: trap's phase error
# at that step lowers the free-running frequency by about 1400 ppm against 0.3125 ps, so presets
# made at another step are wrong, notes/loop-step-presets.md; a change of the oscillator, its loads
# or that step needs them made again with scripts/loop-presets and scripts/loop-timing):
#   code   the band that holds 16.0 GHz nearest the middle of the control range (0.6 V) with the
#          loop's own loads, the lock detector with its dummy track-and-hold among them
#          (notes/loop-presets-lockdet.md): 6 / 3 / 11 at typ / slow / fast (band 7 at typ, the
#          former preset, now reaches 16.0 GHz at 0.761 V; before the lock detector: 8 / 4 / 12,
#          notes/loop-preset-band.md).
#   vctl   with the drawn sampler (its extracted layout) and the lock detector, where the band
#          reaches 16.0 GHz in the pump-off runs of scripts/loop-presets (4 cycles, two control
#          voltages, the sampler clocked; the loop deck's views, benches/views.spice): 0.523 /
#          0.625 / 0.707 V with 706 / 666 / 625 MHz/V at typ / slow / fast (2026-12-20, scratch
#          run folders; typ 6 0.46 0.58, slow 3 0.56 0.68, fast 11 0.70 0.80;
#          notes/loop-presets-lockdet.md).
#   delay  the oscillator's timing at the first reference edge falls 1 ps for each ps of delay;
#          the datasheet benches (benches/datasheet/mode_power.sh and loop_stress.sh) start about
#          13 ps early of lock: each delay is the loop delay below plus the 15 / 16 / 14 ps by which
#          the two differed before (465 / 474 / 556 against 450 / 458 / 542 ps).
#   loop delay  the loop bench starts near lock. With the sampler's own sampling-edge drivers its
#          lock point moved; delays of 480 / 474 / 522 ps (the former 450 / 458 / 542 less the move
#          of the sampler characteristic's lock point, -29.96 / -16.46 / +19.75 ps) started the loop
#          3.0 / 3.2 / 3.0 ps early of its settled timing, 27.74 / 33.09 / 43.84 ps (scripts/loop-by-hand
#          runs, scratch folders, before the sink mirror's N2 went from 3.55 to 4 um, which moves
#          the pump's null about 0.8 / 1.8 / 0.45 ps later by its offset currents), so 476 / 469 /
#          518 ps; the bench measures the starting error itself (phase_err0_ps, at most 4 ps, or it
#          fails).
#   lock   the sampler characteristic's lock timing on the drawn sampler with its drivers, N2 at
#          4 um and the lock detector's drivers among its clock loads (scratch runs of
#          benches/sspd-char.sh, 2026-12-22): 28.96 / 35.09 / 44.71 ps, so that the walk's lead-in
#          sits at the lock point; the former estimate (49.46 / 36.63 / 15.67 ps, for the former
#          sampler) lay 5 to 9 ps under that characteristic's own lock point, so its walk began off
#          lock. The loop bench's runs with the drivers (above) settled 1 to 3 ps from the
#          characteristic's lock point.
#   amp    benches/sspd-char.sh's header says how it was set.
corner_set() {
  case ${1:-} in
    typ)  corner_mos=tt; corner_rc=typ; corner_vdd=1.2;  corner_vddh=2.5;   corner_temp=27
          corner_code=6;  corner_vctl=0.523; corner_delay_ps=491; corner_lock_ps=28.96; corner_amp=0.52
          corner_loop_delay_ps=476 ;;
    slow) corner_mos=ss; corner_rc=wcs; corner_vdd=1.14; corner_vddh=2.375; corner_temp=100
          corner_code=3;  corner_vctl=0.625; corner_delay_ps=485; corner_lock_ps=35.09; corner_amp=0.508
          corner_loop_delay_ps=469 ;;
    fast) corner_mos=ff; corner_rc=bcs; corner_vdd=1.26; corner_vddh=2.625; corner_temp=0
          corner_code=11; corner_vctl=0.707; corner_delay_ps=532; corner_lock_ps=44.71; corner_amp=0.634
          corner_loop_delay_ps=518 ;;
    *) echo "error: no corner '${1:-}' (typ, slow or fast)" >&2; return 1 ;;
  esac
  corner_dio=$corner_mos
}
# corner_libs: after corner_set, the kit's model sections of the corner, the standard cells, the
# temperature and the supplies as deck lines (a hand-run deck's header; signoff writes its own)
corner_libs() {
  local m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
  echo ".lib $m/cornerMOSlv.lib mos_$corner_mos"
  echo ".lib $m/cornerMOShv.lib mos_$corner_mos"
  echo ".lib $m/cornerRES.lib res_$corner_rc"
  echo ".lib $m/cornerCAP.lib cap_$corner_rc"
  echo ".lib $m/cornerHBT.lib hbt_$corner_rc"
  echo ".lib $m/cornerDIO.lib dio_$corner_dio"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
}
