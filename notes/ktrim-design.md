# ktrim: the loop-gain trim's design, what was tried and what failed

The trim (circuits/ktrim.spice) is a 3-bit binary rppd ladder from C1's cold plate (lpf's new
port c1b) to vss, each segment shorted by an sg13_lv_nmos when its bit is 0. With lpf's R1 it
makes the C1 branch's series resistance 1000 + 90 x code ohm at typ. The figures are in the two
circuits' headers and come from benches/ktrim/ktrim.sp (scratch copy of the configuration, run
folders build/x/ha/s-{typ,slow,fast}).

## What was tried, in order
1. Ron and off current of sg13_lv_nmos alone (w 10 um, ng 10, l 0.13 um, Vds 5 mV, Vgs = vdd or
   0; scratch DC runs build/x/ha/r-ron-*): Ron x W 702 / 930 / 618 ohm um at typ / slow / fast,
   off current about 1 to 2.4 pA/um. With 6 um fingers (xs2, 48 um, ng 8) Ron x W is lower,
   617 / 802 / 558 ohm um (benches/lpf/lpf_elements.sp).
2. Switch widths binary and inverse to the segment (192 / 96 / 48 um for the 90 / 180 / 360 ohm
   segments), so each Ron is the same fraction of its segment: the on-switches' residue is then
   (7 - code) x r, linear in the code, and the ladder stays linear at every corner. The DC runs of
   the ladder alone (build/x/ha/r-lad-*) read steps of 89.8 to 90.3 ohm at typ and a residue at
   code 0 of 21.7 / 28.1 / 19.7 ohm; the ladder's largest step distance from its own mean step is
   0.21 / 0.45 / 0.35 % in the .ac bench.
3. The segments as series copies of one unit (rppd w 4 um), so their 1 : 2 : 4 holds with the
   heads and the temperature coefficient; the unit's length set on the 5 nm grid (below).
4. R1 cut from l 9.7 um to 7.3 um (978.3 ohm at typ), so R1 + the code-0 residue is 1000.0 ohm.

## Failures, causes and fixes
- **Unit length off the grid.** l 1.170 um gave 90.12 to 90.28 ohm steps at DC, l 1.165 um 89.80 to
  89.95; the 90.0 ohm length (about 1.1675 um) lies between two grid points. Fix: 1.165 um kept;
  the .ac solve reads these steps 0.2 to 0.4 ohm higher (90.1 to 90.4), and every code stays
  within 0.10 % of 1000 + 90 x code at typ.
- **`ac lin 2 1k 100meg` gives one point.** The first form of the bench ran both frequencies as
  one sweep of two points; ngspice-45 made one row (1 kHz only, `No. of Data Rows : 1`), and the
  solve read the 1 kHz point as both, printing R of about 7e10 ohm. (`ac lin 3` gives three.)
  Fix: two one-point sweeps (`ac lin 1 1k 1k`, then `ac lin 1 100meg 100meg`), the 100 MHz solve
  reading the first plot's vectors as `ac1.NAME`.
- **`$&vec[index]` prints nothing in echo.** The steps are kept in a vector; `echo "$&rr[1]"`
  printed an empty field. Fix: every printed figure is first a scalar of its own (`let x = ...`).
- **C1's bottom plate left the ground.** With C1 from m to vss, its bottom plate's capacitance to
  the substrate was shorted; with C1 on c1b it sits across the ladder, and the kit's cap_cmim
  model has no such capacitance. Fix: the MINUS pins (taken as the bottom plate, Metal5) on c1b
  and an estimated 0.12 pF (four 58 x 58 um plates at the kit's Magic figures, 7.1 aF/um2 and
  27.5 aF/um) from c1b to vss in lpf.spice; at the ladder's at most 650 ohm it is about 5 % of a
  reactance at 100 MHz and lumps into the solve.
- **The leakage figure reads device currents.** leak_pa uses `@n.xkl.xsN.nsg13_lv_nmos[ide]`,
  which works on the schematic netlist (`signoff sim` with the cell as schematic). signoff's help
  says devices are renumbered in an extracted netlist: once ktrim is drawn, that line needs
  `--schematic` or another measure (for example a bench copy of the switches behind ammeters).
- **Operating-point checks of the edited decks.** Each edited deck was checked by an operating
  point with its .control replaced (scratch, build/x/ha/o-*): the filter and trim connect and c1b
  sits at 0.5 uV. Two checks failed for reasons of the check, not the decks:
  benches/model-decisions.sp has a `.save` list, so v(vctl) and v(c1b) did not exist until added to
  the check's copy; benches/dev/loop_swap_sspd.sp has no operating point without its `.ic` (the
  deck as it was before the trim fails the same way), so it was checked by a 50 ps transient
  with its .ic instead (vctl 0.708 V, c1b 4 uV).

## Not run
The loop with the trim (loop, model and loopgain benches), the transient benches whose decks now
carry the trim (pfd_timing, sspd_ripple, model-decisions, the dev swap decks) beyond the checks
above, and mismatch of the ladder's units.
