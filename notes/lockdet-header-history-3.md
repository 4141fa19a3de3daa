# Lock detector: the header's figures of the version before the mismatch run

Moved here from circuits/lockdet.spice when its comparators' latch nmos went to 3 / 0.26 um, their
tail to 1.5 um and its sampling-edge drivers to 0.75 of the main drivers' ratio
(notes/lockdet-mismatch.md). They describe the version with latch nmos 1 / 0.13 um, tail 2 um and
drivers pmos 5 / nmos 1.7 um, as its runs left them; none was rerun.

## The drivers' and the comparator's items

```
*   Drivers GDP/GEP pmos 5 / 0.13 um (ng 2), GDN/GEN nmos 1.7 / 0.13 um, the main drivers' 3 : 1:
*     each drives 8.4 um of switch gate (gtp: 4 pmos of 1.5 um and the dummy's 2 nmos of 1.2 um;
*     gtn: 4 nmos of 0.6 um and 2 pmos of 3 um), a fan-out of 1.25 against the main drivers' 0.875
*     (14 um on 16 um), so their edge is slower and later than the main one (gtp's mid-level rise
*     4.0 / 5.2 / 3.1 ps after the main one at typ / slow / fast, its 20-80 % rise 23.0 / 30.9 /
*     17.8 ps against 20.2 / 27.2 / 15.7 ps; a scratch transient of both blocks on the real pulser,
*     no tank). Drivers in the main drivers' ratio (pmos 7.2 / nmos 2.4 um) give the same gate edges
*     (gtp's rise within 0.2 ps of the main one at typ) but the replica then sampled 2.8 to 4.5 ps
*     before the main sampler (window centres -3.3 / -3.9 / -3.0 ps at typ / slow / fast): each hold
*     node carries 1.40 times the main hold node's capacitance per unit of switch width (next item),
*     so on the same edge its switch stops following the tank earlier. The slower edge of drivers at
*     0.7 of that ratio moves the replica's instant back onto the main sampler's: the two held
*     differences cross zero within 0.2 ps of each other at every corner (front-end walks below; 0.8
*     of the ratio read -1.3 ps at typ; notes/lockdet-sharp-edges.md). They load trk/trkb less than
*     the former replica's switch gates (8.4 um a clock), and the main sampler's null in the walks
*     lies 0.3 to 0.9 ps earlier than with those.
*   Comparator (sarm): input devices nmos 1.5 / 0.2 um (sigma of the threshold voltage 3.9 mV um /
*     sqrt(W L) = 7.1 mV each, kit mismatch parameters; four of them set the comparator's offset,
*     about 14 mV, against a held slope of 17 to 34 mV/ps in the walks below, so about 0.4 to 0.8 ps
*     a sigma), a gate small enough to keep the hold node, and with it the tank load, small; tail
*     nmos 2 / 0.13 um; latch nmos and pmos 1 / 0.13 um; reset pmos 0.5 / 0.13 um (minimum length
*     for speed: the read settles within about 100 ps of ck's rise at typ).
```

## The measured figures

```
* Measured figures of this version (the drivers, vcm 0.99 V, RW1/RW2 12.5 um; schematic: this
*   block's front end beside circuits/sspd.spice with its own sampling-edge drivers, not the drawn
*   sampler's extraction): front-end walks, benches/lockdet/run.sh CORNER 0 RUNDIR 20 1.0 with
*   LD_DECK=walkfe, LD_ONE=1 and LD_START_PS = 19.0 / 24.3 / 34.8 ps (the null less 10 ps), and the
*   same walked earlier (WALK_PS -1.0 from 39.5 / 44.8 / 55.3 ps, read in the order of dt; its grid
*   lies 0.5 ps off the first's): lockdet_fe and sspd side by side on the tank at 1.16 to 1.18 V
*   peak differential at the pins, the real pulser, nominal devices, 21 measured reference cycles;
*   scratch folders f2/w-CORNER and f2/w-CORNER-rev, not kept:
*                                   typ              slow             fast
*   pump null (dt), later / earlier 29.10 / 28.52    34.35 / 33.83    44.82 / 44.29  ps
*   window, walking later           -3.41 / +4.61    -3.34 / +4.67    -4.41 / +4.60  ps
*     width / centre                8.01 / +0.60     8.01 / +0.67     9.01 / +0.09   ps
*   window, walking earlier         -3.12 / +3.87    -3.11 / +3.88    -4.16 / +3.83  ps
*     width / centre                6.99 / +0.38     6.99 / +0.38     7.99 / -0.17   ps
*   read below / above the window   lo / hi in every walk; reads with both flags: 0
*   held zero crossings, ps from the null (later / earlier):
*     replica's                     +0.39 / +0.35    +0.51 / +0.48    -0.38 / -0.38  ps
*       its slope                   25.7 mV/ps       17.4 mV/ps       32.5 mV/ps
*     main sampler's                +0.46 / +0.50    +0.39 / +0.44    -0.25 / -0.18  ps
*   pins (mean, peak differential)  1.165 / 1.162    1.159 / 1.157    1.180 / 1.178  V
*   front end's supply (mean)       104.4 / 104.3    91.2 / 91.2      124.9 / 124.7  uA
*   CPU time of the run             117 / 118        118 / 123        124 / 121      s (user + sys)
*   The window follows the replica's held zero crossing, within 0.2 ps of the main sampler's at
*   every corner; the pump's null lies 0.35 to 0.51 ps from that. Against the block's design target
*   (3 to 5 ps a side, the centre within 1.5 ps of the null): met at every corner in both directions
*   (narrowest side 3.11 ps, widest 4.67 ps, centres -0.17 to +0.67 ps), each edge known to +-0.5
*   ps. So 80 consecutive in-window reads (640 ns) certify 10.9 to 14.1 ppm (the width over 640 ns;
*   15.7 / 15.5 / 12.5 ppm at typ / slow / fast on the parameter deck's widths below).
*   The two directions put the null 0.5 to 0.6 ps apart, the lower edges (in dt) 0.3 ps and the
*   upper ones 1.3 ps apart at every corner, the latter more than the two grids' quantisation allows
*   (1 ps): a read near the upper edge depends on the walk's direction. The held slope, and with it
*   the window's width in ps, follows the tank's amplitude: at the loop's own (corner_amp of
*   benches/corners.sh, 1.04 / 1.02 / 1.27 V peak differential) the window should be about 12 %
*   wider at typ and slow and 7 % narrower at fast; the parameter deck there (below: the front
*   end with its first flops beside the drawn sampler's extraction, a 2 ps grid, so not like for
*   like) read it 25 % / 24 % wider and 11 % narrower than these walks walking later. The pump
*   nulls are those of the main sampler with this block on the same clocks and tank: the former
*   replica's switch gates had put them 0.58 / 0.88 / 0.30 ps later (29.68 / 35.23 / 45.12 ps).
*   The former version's figures, and the walks that led here, are in notes/lockdet-sharp-edges.md;
*   the earlier versions' in notes/lockdet-history.md.
*
*   Load and kick-back (benches/lockdet/load.sh CORNER RUNDIR, deck benches/lockdet/load.sp: the
*   real pulser and refdiv4; one copy on ideal 16 GHz sines of 1.2 V peak differential, the
*   fundamental of its pin currents over 4 ns; one on an undriven tank, peak-to-peak of a pin over
*   a reference cycle; one with en = 0; 10.6 ns; this version, schematic, scratch folders
*   f2/load-CORNER, not kept; the former version's figures in brackets, from its runs of
*   2026-12-20, notes/lockdet-sharp-edges.md):
*                                   typ              slow             fast
*   tank load, inp / inn            9.35 / 9.33      9.58 / 9.57      9.10 / 9.07   fF
*                                   (8.87 / 8.87)    (9.09 / 9.10)    (8.72 / 8.75)
*   loss, inp / inn                 110 / 111        117 / 117        93 / 91       uS
*                                   (104 / 103)      (99 / 99)        (99 / 101)
*   kick-back on one pin            2.63 (1.09)      1.46 (0.62)      4.36 (2.22)   mV p-p
*     differential                  below 1e-8 mV p-p at every corner (the nominal block is
*                                   symmetric)
*   supply, en = 1 (ideal drive)    199.6 (176.3)    179.6 (164.2)    265.4 (204.3) uA
*   supply, en = 0                  57.0 (35.5)      46.8 (27.0)      72.9 (49.3)   uA (reference,
*                                   dividers, drivers)
*   ld_hi, ld_lo with en = 0        at vdd (lowest 1.1998 / 1.1398 / 1.2597 V after 2 ns)
*   CPU time of the run             384              348              356           s
*   The drivers now take from this block's supply the charge of the switch gates that the pulser
*   gave before (21.5 / 19.8 / 23.6 uA more with en = 0, mostly theirs); the kick-back on one pin
*   (common mode) doubled, the differential one stays nil (the cause was not isolated: the
*   drivers' sharper edges on the switch gates and vcm are what changed); the tank load rose by
*   0.4 to 0.5 fF a side (vcm 0.99 V: the switches' channels and junctions on sp/sn), which lowers
*   the bands a little (the loop's presets were not made again here).
*   The load over each 62.5 ps carrier period through the reference period (a scratch deck of the
*   block alone on the load deck's ideal sines, the real pulser and refdiv4, 4.5 to 10.5 ns, the
*   periods wholly inside each phase; folders phase/new-CORNER, not kept):
*                                   typ              slow             fast
*   tracking                        9.21 fF, 111.4   9.43 fF, 119.8   8.95 fF, 91.6  uS
*   holding                         9.16 fF, 111.2   9.39 fF, 118.1   8.88 fF, 93.6  uS
*   periods with a trk edge         8.91 fF, 93.1    9.12 fF, 92.5    8.82 fF, 93.0  uS
*   CPU time                        117              110              126            s
*   The former version on the same deck at typ (folder phase/old-typ, 104 s): tracking 8.67 fF,
*   107.3 uS; holding 8.81 fF, 109.7 uS; periods with a trk edge 8.51 fF, 77.8 uS. The two phases
*   now differ by 0.05 fF and 0.2 uS a side (0.14 fF and 2.4 uS before): the dummy's switches share
*   the replica's drivers, so the load hands over at one instant, as the main sampler's does.
*
* Costs: the front-end walk (20 cycles, 50 ns) 117 to 124 s, the load bench 348 to 384 s (both
*   above); the parameter deck (benches/params/lockdet.sh, the whole block) 265 / 243 / 238 s at
*   typ / slow / fast in the clean-clone CI run of commit 72cbd79 (264 s at typ by hand); the costs
*   of the earlier versions' decks are in notes/lockdet-history.md and notes/lockdet-bench-cost.md.
* The parameter deck (benches/params/lockdet.sh with the corner's models, every circuit and the
*   drawn sampler's extraction with the sink mirror 1:1, at the loop's tank amplitude, the
*   sampler characteristic's lead-ins of benches/corners.sh): the bench model's run of it in the
*   clean-clone CI run of commit 72cbd79 (run folders build/signoff/sspll/spec/model/CORNER/
*   model-params/lockdet; model figures, the entries the model uses; scratch runs of 2026-12-22
*   read the same to two decimals), from the pump null (26.798 / 32.147 / 43.361 ps), typ / slow /
*   fast: window -3.445 / +6.573, -4.433 / +5.510, -4.328 / +3.684 ps (10.02 / 9.94 / 8.01 ps
*   wide, centres +1.56 / +0.54 / -0.32 ps), the opposite window +27.842 / +37.810, +28.780 /
*   +36.744, +26.911 / +34.918 ps (21.2 to 23.3 ps between the two), ld_latency 1 at every
*   corner; the replica's held zero crossing +0.84 / +0.39 / -0.00 ps from the null (21.8 / 14.5 /
*   33.2 mV/ps); pins 1.019 / 0.992 / 1.258 V peak differential. Against the design target (3 to
*   5 ps a side, the centre within 1.5 ps of the null) the centre at typ is 0.06 ps over, the
*   upper side 1.57 ps over at typ and 0.51 ps at slow; fast is met (each edge +-1 ps, the deck's
*   2 ps step).
* In the closed loop on transistors (bench loop: this block's front end and first flops on
*   transistors beside the drawn sampler's extraction, the back end by its rule; the same CI run):
*   5 reads over the final 20 reference cycles and none out of the window at every corner, 2 / 2
*   / 1 out over the 24 cycles after the 12 ps reference step; the reference spur -47.266 /
*   -44.182 / -47.586 dBc at typ / slow / fast.
*
* Not run with this version: the whole-block walk bench (LD_DECK=walk: the block's supply with
*   its flops; the parameter deck above covers the latency check and the window at the opposite
*   crossing), the drawn sampler's extraction in the front-end walks above (they include
*   circuits/sspd.spice; the parameter deck and the loop bench take the extraction), the drawn
*   block (no layout), mismatch seeds (3 a corner exist from the version with nand latches;
*   notes/lockdet-history.md), other tank amplitudes, supply and temperature steps.
```
