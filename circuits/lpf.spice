* lpf: passive second-order loop filter of the sub-sampling loop, on vctl.
*
* Topology: R1 (rppd) from vctl to the series node m, C1 (four cap_cmim in parallel) from m to the
* port c1b, C2 (cap_cmim) from vctl to vss. Both pumps (sspd, fllcp) and the vco's varactor sit on
* vctl. c1b, C1's cold plate, goes to the loop-gain trim ktrim (circuits/ktrim.spice: a 3-bit
* rppd ladder to vss, set once at start-up by the logic), so the C1 branch's series resistance is
* R1 + ktrim(code), 1000 + 90 x code ohm at typ (below). In every deck that has the trim, lpf and
* ktrim go together; a deck without it ties c1b to vss (R1 alone).
*
* Ports: vctl (inout, the control voltage, 0.25-0.95 V in use), vss (ground), c1b (inout, C1's
*   cold plate, at 0 V DC: to ktrim's c1b). The internal node m keeps its name: the loop bench
*   presets it with vctl.
*
* Design (the loop has no divider: the detector sees the oscillator's own phase)
*   Open-loop gain  G(s) = Kpd * Z(s) * Kvco / s,   Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)),
*   Cs = C1 C2 / (C1 + C2).  Kpd [A/rad of 16 GHz phase], Kvco [rad/s/V].
*   Zero wz = 1 / (R1 C1) and pole wp = 1 / (R1 Cs) placed a factor g either side of the crossover wc:
*     wz = wc / g,  wp = g wc   ->  C1 / C2 = g^2 - 1,
*     |G(j wc)| = 1  ->  C1 + C2 = g Kpd Kvco / wc^2   (|1 + j g| / |1 + j / g| = g),
*     R1 = g / (wc C1),
*     phase margin of the continuous loop = atan(g) - atan(1 / g).
*   Numbers (typ, schematic):
*     Kpd  = 3.4e-5 A/rad: benches/sspd/sspd_gain.sp with the real pulser, run build/sim/sspd/gain-typ
*            (slope 3.45 uA of mean current per ps of tank timing at vctl 0.6 V; held difference
*            0.184 V peak, pump pulse Tp 418 ps of the 2 ns reference period).
*     Kvco = 2 pi x 555 MHz/V: oscillator bench (benches/osc.sp) at typ, the slope of band 7 between
*            the control voltages that straddle 16 GHz (0.48 and 0.72 V); band 7 reaches 16 GHz at
*            0.63 V on that bench (run build/signoff/sspll.sim.osc, kvco_mhz_v).
*     wc   = 2 pi x 40 MHz (the middle of the specification's 30 to 50 MHz; a twelfth of f_ref).
*     g    = 5: continuous phase margin 67.4 deg, leaving about 12 deg for what the continuous
*            model leaves out: the charge arrives 0.36 ns after the sampling instant (pulser:
*            153 ps from the end of tracking to the pulse, plus half of Tp), 5 deg at 40 MHz, and the
*            pulsed, sampled nature of the detector.
*     -> C1 + C2 = 5 x 3.4e-5 x 3.49e9 / (2.51e8)^2 = 9.39 pF, C1 = 9.0 pF, C2 = 0.376 pF,
*        R1 = 5 / (2.51e8 x 9.0e-12) = 2.21 kohm.
*   In the loop, with its real loads, band 8 reaches 16.0 GHz at 0.734 V with a slope of 657 MHz/V
*   at the loop bench's own step of 1.25 ps (pump-off preset runs, scripts/loop-presets at typ,
*   build/me/presets-typ; 655 MHz/V at 0.705 V on the oscillator bench's 1 ps step), and the tank
*   swings 1.06 V peak differential rather than the detector bench's 1.2 V, so Kpd is about
*   0.88 x 3.4e-5: Kpd Kvco is about 1.2 times the design value and the crossover about 45 MHz (a
*   continuous-model estimate, not a measured figure; the bandwidth row is the loop model's).
*   Spur budget, from the loop bench's own runs (scripts/loop-by-hand at each corner, 50 cycles at
*   1.25 ps, run folders build/me/final-typ, -slow, -fast, schematic; tones of vctl over the final
*   40 ns by scripts/vctl-tones, typ / slow / fast):
*     vctl tone at 500 MHz 5.66 / 5.36 / 5.26 mV peak, at 1 GHz 2.92 / 2.61 / 2.93 mV, at 1.5 GHz
*       1.67 / 1.32 / 1.81 mV; alone, the 500 MHz tone makes a sideband of Kvco v / (2 f_ref) =
*       -48.6 / -48.6 / -50.7 dBc (Kvco 657 / 695 / 555 MHz/V from the preset runs), and the 1 GHz
*       tone -60 to -62 dBc;
*     the bench's spur_dbc: -46.5 / -46.4 / -45.3 dBc, so about 2 to 5 dB come from paths that
*       these runs do not separate (the sampler's kick on the tank at each edge, the tones'
*       second-order terms); the specification's -40 dBc holds with 5 dB to spare at fast, and
*       its stretch figure of -45 dBc by 0.3 dB there.
*     vctl also carries 12.7 / 10.1 / 15.7 mV peak at 32 GHz: the tank's second harmonic, through
*       the varactors whose source and drain sit on vctl. It does not reach the reference spur
*       (it is 2 f_osc, far outside the loop) and the pumps see it on their drains only; the lock
*       timing in the loop (scripts/loop-timing on the runs above), 50.75 / 37.80 / 16.85 ps, lies
*       0.6 / 2.8 / 0.6 ps from the detector bench's at the same vctl with a stiff vctl source
*       (sspd.spice's lock dt, interpolated: 50.1 / 40.6 / 17.45 ps), a bound on what the
*       harmonic, the smaller tank swing and the other loads move together. A static shift of the
*       lock timing moves no row of the loop bench; no isolation of the varactor from vctl was
*       added, and the slow corner's 2.8 ps was not traced to its cause.
*   Closed loop with these values, block by block (development decks in benches/dev, typ,
*   sspll-measure loop --phase 1 over the final 20 of 38 reference cycles unless said):
*     all behavioural (loop_behav.sp, 17 ps starting error): lock_ppm 60 / 43 / 21 / 4 ppm with
*       28 / 33 / 38 / 50 cycles in all; the error falls within 1 ps of lock in 20 to 30 ns, then
*       a tail of about a fifth of the starting error decays with R1 C1 (20 ns), which is what
*       lock_ppm sees (its frequency error is the tail's slope);
*     transistor vco, coil, bias and lpf, behavioural detector (loop_swap_vco.sp, 22 ps start and
*       a preset 14 mV off): lock_ppm 25.5, spur -64 dBc;
*     transistor pulser, sspd, bias and lpf, behavioural oscillator (loop_swap_sspd.sp, 25 ps
*       start): lock_ppm 24.2, spur -46.7 dBc;
*     all transistors: the loop bench (benches/loop.sh), 12.5 ps start, 50 cycles at 1.25 ps:
*       lock_ppm 2.81 / 4.66 / 2.00 at typ / slow / fast (build/me/final-*, the run above).
*   C2 here is 0.32 pF: the rest of the 0.376 pF is on vctl already (the estimated 26 fF of wire
*   in the macro, the varactor's source and drain junctions and the pumps' drains, together about
*   50 fF by their junction areas).
*   R1 raised from 2206 to 2749 ohm (typ) by the loop model's bandwidth. The design above took
*   Kpd from the detector bench at 1.2 V of tank swing; at the loop's own swing the sampler's
*   characteristic (benches/sspd-char.sh, run folders build/h2-agree/sspdchar-{typ,slow,fast})
*   gives 2.55 / 1.66 / 3.59 uA/ps at typ / slow / fast, and the sampled open-loop gain
*   (sspll-model openloop on the parameter files of benches/model-params.sh at each corner with
*   those sampler entries, build/lead/p-*.txt) crossed at 36.2 / 26.3 / 38.6 MHz with R1 at
*   l = 16.8 um: under the specification's 30 MHz at slow. The crossover moves with Kpd Kvco R1
*   and the corners' spread of it (1.47 from slow to fast) fits inside 30 to 50 MHz (1.67), so R1
*   is scaled to centre it: the same files with lpf_r1 times 1.25 give 44.0 / 32.0 / 46.9 MHz and
*   60.4 / 62.0 / 60.4 deg (an estimate from scaled files; the model bench measures the figures
*   at each corner). C1 and C2 are kept: the zero and the pole move down by 1.25 with R1, which
*   costs about 1 deg of phase margin. Kpd's own spread over the corners (2.2 from slow to fast)
*   is what leaves only about 6 % of margin at either end (notes/lpf-bandwidth-slow.md).
*   Measured after the change, at the band where the model's cold start locks (bench `model`,
*   clean-clone CI run of commit 1c1e111): 43.6 / 26.0 / 46.7 MHz and 60.5 / 63.3 / 60.4 deg, bands
*   7 / 3 / 12: at slow the search's band locks at 0.30 V, where Kvco is 530 MHz/V, so the row
*   bandwidth is still missed at slow (the same note).
*   Re-centred for the sampler with its own sampling-edge drivers (circuits/sspd.spice) and the
*   pulser's gate-delay Tp: the sampler's characteristic on the drawn block's extraction at the
*   loop's amplitude (benches/sspd-char.sh, scratch runs, notes/lpf-recentre-sharp-edges.md) reads
*   Kpd at lock 4.890 / 3.954 / 6.314 uA/ps at typ / slow / fast, 2.1 / 2.6 / 1.6 times the former
*   sampler's, so R1 is scaled by 0.469 and C1 and C2 by 2.15: the zero and the pole stay where
*   they were and the crossover moves with Kpd R1. The loop model on the former corner files with
*   those sampler entries and the filter scaled so reads 38.5 / 35.1 / 43.1 MHz and 61.6 / 60.4 /
*   61.4 deg (typ / slow / fast), the ends 17 % and 14 % inside 30 and 50 MHz (their geometric
*   mean, 38.9 MHz, near the window's, 38.7). An estimate from those files; the bench model
*   measures the figures at each corner: in the clean-clone CI run of commit 72cbd79 (model, on
*   the blocks' schematics and the drawn sampler's extraction; build/signoff/sspll/spec/model/
*   CORNER/command.log, at the band the cold start at 500 MHz locks in) 40.861 / 32.806 / 43.591
*   MHz and 60.97 / 61.11 / 61.32 deg at bands 6 / 2 / 11, inside 30 to 50 MHz at every corner.
*   At slow the cold start locks in band 2 at 0.368 V, where Kvco is 611 MHz/V; openloop on the
*   same parameter file at band 3 (0.636 V, 652 MHz/V: its own rule's band) reads 34.867 MHz and
*   60.43 deg, beside the estimate's 35.1. The bench loopgain at typ in the same run: 41.320 MHz,
*   60.84 deg.
*   The loop-gain trim (this revision; notes/ktrim-design.md): the bandwidth above moves
*   with process, supply and temperature (40.9 / 32.8 / 43.6 MHz in that CI run); the loop model
*   with R1 edited put the needed R1 at about 0.99 / 1.20 / 0.92 times the corner's own at typ /
*   slow / fast. So R1 is split: lpf keeps a fixed part, and ktrim adds 90 ohm a code step
*   (codes 0 .. 7, the logic's reset code 3). R1 here is the rest of 1000 ohm at code 0: ktrim's
*   residue at code 0 (its three on-switches, 21.7 ohm at typ) is counted in it, so the branch
*   reads 1000 + 90 x code at typ and code 3 (1270.6 ohm) stands where the former R1 (1288.5)
*   stood, 0.986 of it. The loop's figures above were measured with the former R1 of 1288 ohm and
*   no trim: the loop with the trim (the macro's loop and model benches) is not run.
*   The C1 branch's series resistance of lpf + ktrim, solved from the .ac admittance at vctl 0.6 V
*   (1 kHz and 100 MHz, benches/ktrim/ktrim.sp by `signoff sim` on a scratch copy of the
*   configuration with the bench added, run folders build/x/ha/s-{typ,slow,fast}), ohm at codes 0
*   to 7:
*     typ   1000.0 1090.1 1180.4 1270.6 1360.9 1451.1 1541.5 1631.6  (target 1000 + 90 x code:
*           at most 0.10 % off; steps 90.1 to 90.4 ohm)
*     slow  1113.3 1209.9 1306.8 1403.4 1500.6 1597.2 1694.2 1790.5  (steps 96.4 to 97.2)
*     fast   900.9  984.0 1067.2 1150.6 1233.5 1316.8 1400.2 1483.5  (steps 82.9 to 83.4)
*   R1 alone in the same deck (c1b on vss): 978.34 / 1085.3 / 881.26 ohm.
* Sizes (element values from an ngspice run of each element alone; typ / slow / fast):
*   R1: rppd w 2 um, l 7.3 um: 978.3 / 1085.3 / 881.3 ohm (DC runs of the element alone,
*       benches/lpf/lpf_elements.sp, scratch run folders build/x/ha/e-{typ,slow,fast}); l from
*       the former l = 9.7 um's 1288.5 ohm less its two heads (35 ohm at w 2 um), 129.2 ohm an um.
*       Before the trim: l 9.7 um, 1288.5 / 1431.4 / 1159.2 ohm (the bench model's .ac deck of the
*       block in the clean-clone CI run of commit 72cbd79), 0.469 of the former l = 21 um's 2749 /
*       3061 / 2468 ohm (run folders build/me/capchk/rc-{typ,slow,fast}).
*   C1: four cap_cmim 56.7 x 56.7 um in parallel, their MINUS pins (taken as the bottom plate,
*       Metal5) on c1b, where the ladder's few hundred ohms to vss hold the bottom plate's
*       substrate capacitance (estimated below) out of the loop; about 4.83 pF each at typ
*       (4.831 / 5.315 / 4.349 pF a plate in the element runs above; the former 54.7 um's
*       4.497 / 4.947 / 4.048 pF by area), about 19.3 pF together (19.33 / 21.26 / 17.40 pF in
*       that CI run's deck; a single cap_cmim is kept under 8 pF); about 1.50 fF/um2 with its
*       edge.
*   C2: cap_cmim 21.5 x 21.5 um, about 0.70 pF at typ (0.697 / 0.766 / 0.627 pF in the element
*       runs above; 0.698 / 0.768 / 0.629 pF in that CI run's
*       deck; 2.17 times the former 14.6 x 14.6 um's 0.322 / 0.354 / 0.290 pF by area, a little less
*       with its edge).
*   The capacitors were 53 x 53 and 14 x 14 um before the former run: the first element check read
*   the sum of two admittances as one (notes/lpf-cap-value.md).
*   The bandwidth moves with Kpd Kvco R1: the pump's gm tracks 1/R of the rppd bias resistor
*   (bias.spice), so Kpd R1 holds over corners to the extent that the held amplitude does.
.subckt lpf vctl vss c1b
xr1 vctl m vss rppd w=2u l=7.3u b=0
xc1a m c1b cap_cmim w=56.7u l=56.7u
xc1b m c1b cap_cmim w=56.7u l=56.7u
xc1c m c1b cap_cmim w=56.7u l=56.7u
xc1d m c1b cap_cmim w=56.7u l=56.7u
xc2 vctl vss cap_cmim w=21.5u l=21.5u
* C1's bottom plates (Metal5, the cap_cmim's MINUS pin) to the substrate, estimated: four plates of
* about 58 x 58 um at 7.1 aF/um2 plus 27.5 aF/um of edge (the kit's Magic extraction figures for
* Metal5 over the substrate), about 0.12 pF; the kit's cap_cmim model leaves it out
cbp1 c1b vss 0.12p
.ends lpf
