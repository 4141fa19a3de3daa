# The oscillator deck's header: figures and costs of earlier runs

Moved here from benches/osc.sp's header when the clean-clone CI run of commit aafe562 gave its
present figures; the header keeps those.

```
* Figures and cost now (schematic blocks, sspd extracted; `signoff sim signoff/sspll.toml osc
* --corner C --out build/h-osc/after-C`, one corner at a time, with one other ngspice run of these
* measurements beside it, machine load 3 to 6 on 8 cores; before: the same deck before the fast
* corner's .nodeset, build/h-osc/before-C, load 5 to 6):
*                                        typ        slow       fast
*   f_low_ghz (band 15 at 0.25 V)        14.5971    13.9808    15.2844  (specification: 15.6 at most)
*   f_high_ghz (band 0 at 0.95 V)        17.3608    16.7102    18.0114  (specification: 16.4 at least)
*   overlap_mhz (bands 14 and 15)        164.6      113.4      191.4
*   bands16 / band16                     2 / 6      2 / 3      3 / 11
*   vctl16 V / kvco_mhz_v                0.49624 / 636   0.61142 / 605   0.67748 / 592
*   each band that reaches 16 GHz, vctl16 V and kvco16 MHz/V:
*     typ   b06 0.49624, 636;  b07 0.74322, 568
*     slow  b02 0.33253, 573.1;  b03 0.61142, 605
*     fast  b10 0.41402, 458;  b11 0.67748, 592;  b12 0.93087, 517
*   amp_min_v                            0.983965   0.875212   1.21499
*   points                               36         35         38
*   CPU s before / after                 573.9 / 707.0  523.7 / 724.7  1135.6 / 824.4
*   CPU s in the clean-clone CI run of commit 5554fab (8 cores busy): 849.7 / 903 / 978.6 (the same
*   figures as above at every corner)
*   (CPU-s of one deck on this machine vary by up to 40 % with the load of the hour: at typ and slow
*   the same path took 707.0 and 724.7 s after against 573.9 and 523.7 s before (the slow run on a
*   first form of the deck, noopiter set from the control block at typ and slow), and at fast, every
*   line the same, that form took 829.5 s and the table with 12 more nodes, which signoff ignored,
*   686.5 s (build/h-osc/after-fast-try2, after-fast-t358); one after the other, 4 fast points took
*   94 s with the .nodeset against 162 s without, build/h-osc/dev/p45-new-fast, p45-base-fast; the
*   bench model's band stream osc-1 at fast, its 12 edge points, 477.3 s before and 248.2 s after,
*   every frequency the same, build/h-osc/devs)
* Every figure above is the same before and after at each corner (typ and slow run the same path:
* every oscpt line the same). At fast 36 of the 38 oscpt frequencies are the same and two move in
* their sixth digit: code 4 at 0.95 V 17.2748 -> 17.2747 GHz and code 5 at 0.25 V 16.6830 -> 16.6831
* GHz (to ten digits -0.0035 and +0.0082 MHz, the operating point's tolerance; neither point makes a
* row), and six amplitudes by 1e-5 V. The two points are band edges that the loop model's fast
* tables take (benches/model-params.sh, phase 1): with both moved in the CI run's fast tables,
* `sspll-model cold` reads the same lock_us (2.9128 us) and bands at lock (11 / 14 / 8)
* (build/h-osc/mdl). Weighed and not taken (6 points, codes 0, 7 and 15 at the edges, typ,
* build/h-osc/dev/f6-*-typ, against f6-base-typ, 95.9 s): a fixed 1.25 ps step (50 steps a 16 GHz
* cycle) 84.1 s, -12 %, every frequency 5.1 to 9.3 MHz lower (trap's phase error); 0.7 ns of
* transient, window 0.3-0.7 ns, 87.0 s, -9 %, -0.2 to -0.9 MHz (the divider's bias still settling);
* 0.7 ns with the window 0.2-0.7 ns (as many cycles), 89.3 s, -7 %, -1.7 to +0.1 MHz. Each moves
* f_low, f_high or the overlap past its printed digit.
* Before that: figures of this deck with ngspice's default solver (whole hdiv4; `signoff sim
* signoff/sspll.toml osc --corner C` after the solver change, the README's table): f_low 14.597 /
* 13.981 / 15.284 GHz, f_high 17.361 / 16.710 / 18.011 GHz, overlap 164.6 / 113.4 / 191.4 MHz at typ
* / slow / fast; band 6 at 0.496 V, 3 at 0.611 V and 11 at 0.677 V hold 16 GHz nearest mid-rail.
* Since then it saves only v(tp) and v(tn) (its .save line, below), which moves no solution, and its
* rule can be cut to the band edges (adapt = 0) for the model's tables. Cost by hand on a machine
* loaded with 10 to 15 runs on 8 cores (build/h-b2/osc-before-slow, -fast, -typ-sub): about 27 s a
* point at typ, 29 s at slow (995 s for 35 points) and 42 s at fast; at fast every operating point
* fails dynamic and true gmin stepping before source stepping converges. A stand-in of the two
* held-off hdiv4 by their input followers, as benches/params/bands.sp has, cost about a fifth less a
* point but read every point 0.4 to 0.5 MHz low at slow (within about 0.1 MHz at typ and fast;
* notes/hdiv4-standin-bands.md), so this deck keeps the whole blocks.
* Earlier figures (before the lock detector's dummy track-and-hold; schematic
* blocks, sspd extracted, with the macro's estimated wire loads; `signoff sim
* signoff/sspll.toml osc --corner C -j 1 --out build/osc-C`, commit a500608)
*                                        typ        slow       fast
*   f_low_ghz (band 15 at 0.25 V)        14.704     14.078     15.405   (specification: 15.6 at most)
*   f_high_ghz (band 0 at 0.95 V)        17.536     16.876     18.195   (specification: 16.4 at least)
*   overlap_mhz (bands 14 and 15)        163.9      113.0      188.4
*   band16 / vctl16 V / kvco_mhz_v       7 / 0.5410 / 646   4 / 0.6829 / 580   12 / 0.6995 / 575
*   each band that reaches 16 GHz, vctl16 V and kvco16 MHz/V:
*     typ   b07 0.5410, 646;  b08 0.8046, 449
*     slow  b03 0.3987, 620;  b04 0.6829, 580
*     fast  b11 0.4306, 449;  b12 0.6995, 575
*   amp_min_v (half the differential peak-to-peak)   1.010      0.894      1.259
*   points / CPU s                       36 / 548   37 / 643   36 / 808
*   (a machine shared with other runs, load 8 to 19 on 8 cores: the same deck without noopiter
*   took 496 / 585 / 705 s at commit 60792b5, and the former 3 ns deck 46 to 51 s a point, about
*   1700 to 1850 s a corner, in the same session; notes/osc-short-points.md)
*   Against the former 3 ns deck on the same circuits (the baseline's runs/osc-C, stopped by the
*   bench's time-out after 17 to 19 points): the band edges of codes 0 to 8 agree within -2.2 to
*   +3.3 MHz (typ), -4.6 to +0.7 (slow), -4.5 to +1.9 (fast); codes 14 and 15 at typ (the former
*   deck restricted to them, build/dev/full-b1415-CORNER) within -5.1 to -0.8 MHz: there the
*   former deck read f_low 14.7059 / 14.0791 / 15.4085 GHz and overlap 165.4 / 114.6 / 189.4 MHz
*   (notes/osc-short-points.md).
```
