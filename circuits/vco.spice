* vco: 16 GHz LC oscillator: npn13G2 cross-coupled core, MOS varactor, 4-bit binary cap_cmim bank.
*
* Topology
*   Core: npn13G2 pair Q1/Q2 (Nx = 2 each), collectors on the tank nodes tp/tn (DC at vddh through
*   the coil's centre tap), bases AC-coupled from the opposite tank node through cap_cmim (Ccb) and
*   biased at nb (about 1.64 V at typ) through rppd, so the base sits about 0.9 V below the collector
*   and the pair does not saturate at full swing (a DC cross-coupled HBT pair on vddh would).
*   Emitters join at et into an sg13_lv_nmos tail mirror.
*   Tail: 50 uA into ib feeds the diode xmr (2/0.5 um); the tail is 62 copies of the same finger,
*   always on, plus band-weighted segments of 2, 4, 9 and 18 copies, each switched by its band bit
*   (b0..b3) through an sg13_lv_nmos in series: the tail grows with the capacitance and loss that
*   the code adds, so the swing stays nearly flat over the bank (notes/vco-amplitude.md). The mirror
*   gate is filtered by rppd (about 5 kohm) and 1 pF cap_cmim (pole near 30 MHz).
*   Bias dividers: rppd from vddh: nb (bases, 1.65 V) from its own divider of about 400 uA
*   (Thevenin 1.4 kohm), and nvg (varactor gates, 1.05 V) and nsw (bank switch nodes when off,
*   0.60 V) from a second chain of about 100 uA that carries no load; each node is decoupled by
*   1 pF cap_cmim. (One shared 100 uA chain let the core's base current, which grows as the
*   oscillation builds, pull nb, nvg and nsw down by 30 to 70 mV with a time constant of about
*   15 ns, and the frequency drifted 36 MHz in 60 ns: notes/vco-varactor-bias-drift.md.)
*   Varactor: per side 32 parallel single-finger sg13_lv_nmos (w 1 um, l 0.13 um, rfmode = 1),
*   gate AC-coupled to the tank through 13 x 13 um cap_cmim and biased at nvg through rppd
*   0.5 x 19 um (9.8 kohm at typ, a DC run of the resistor alone, build/sim/lpf/rv-typ);
*   source and drain on vctl, bulk vss. vctl up -> less inversion -> less
*   capacitance -> frequency up (positive Kvco).
*   Bank: cell k (bit bk) is 2^k copies of one unit: tp - Cu - x - nmos switch - y - Cu - tn
*   (Cu = 3.2 x 3.2 um cap_cmim, switch 8.5/0.13 um); bit high: switch on, x and y pulled to vss by
*   0.5/0.13 um nmos; bit low: switch off, x and y held at nsw (0.6 V) through rhigh and a 0.5/0.13 um
*   pmos keeper (off while the bit is high, so a cell draws no DC current in either state). Each gate
*   is fed through rppd (about 10 kohm a unit), so the gate follows the channel at RF.
*   Fixed capacitance: 8.45 x 8.45 um cap_cmim across tp-tn.
*   No ideal element, switch or source inside; only kit devices (npn13G2, sg13_lv_nmos/pmos, rppd,
*   rhigh, cap_cmim).
*
* Ports (blocks-page order: vddh vss vctl tp tn b3 b2 b1 b0 ib)
*   vddh  supply in, 2.5 V +-5 %. Current: see the figures below (tail plus 0.5 mA of dividers).
*   vss   ground.
*   vctl  input, analog, usable 0.25-0.95 V (hold: 0.6 V). Drives only varactor source/drain
*         (no DC current but junction leakage). f rises with vctl.
*   tp,tn tank nodes, bidirectional: to the coil's ends (coil ct to vddh) and to the loads (div2,
*         sspd inputs). DC level vddh; differential swing 0.9-1.6 V peak over code and corner.
*   b3..b0 inputs, 1.2 V CMOS (0 / vdd) from the logic; b3 is the MSB; code = 8 b3 + 4 b2 + 2 b1 + b0;
*         a larger code adds capacitance (and tail current): lower frequency. Static (no DC current).
*   ib    input: a 50 uA bias current flows from the bias block INTO this pin, into the diode-connected
*         sg13_lv_nmos xmr to vss; the pin sits at 0.55-0.58 V (below the 0.9 V the bias block needs).
*
* Sizes and the reason for each (device figures: doc/tables/npn13g2.txt and gmid_nmos.txt, made by
* the device benches; own runs: benches/vco/vco_dev.sp -> build/sim/vco/dev-typ)
*   Q1/Q2 Nx = 2: each carries up to the whole tail (5 mA) at the switching peak, 2.5 mA an emitter,
*     where npn13G2 has its peak fT (415 GHz at 2.2-2.5 mA for Nx = 1, npn13g2.txt typ; 347 GHz from
*     |h21| at 20 GHz in vco_dev at 2.5 mA); Nx = 1 would run past the fT peak (ikf 2.25 mA), Nx = 3
*     adds capacitance for no gain. Small-signal loop gain gm R_p k is about 10 at start-up.
*   Ccb 6 x 6 um (about 54 fF) against about 33 fF at the base: the base swing is about 0.6 of the
*     tank swing. With 150 fF (0.8) the core saturated at code 0 (forward Vbc 0.87 V).
*   Base resistors rppd 1 x 18 um (about 4.7 kohm): base current (about 10 uA) drops 50 mV; the
*     resistor is far above the base impedance at 16 GHz.
*   Tail finger 2/0.5 um at 50 uA = 25 uA/um: gm/ID about 6.5 /V at L 0.5 um (gmid_nmos.txt typ),
*     VGS 0.56 V; l = 0.5 um for matching and output resistance. The tail drain (et) sits at
*     0.66-0.84 V DC, above its saturation voltage at every corner (vco_op). Units 62 + 2/4/9/18:
*     3.1 mA at code 0 to 4.75 mA at code 15 from 50 uA; chosen from benches/vco/vco_stress.sp so that
*     code 0 and code 15 swing alike (1.37 / 1.11 V at typ).
*   Tail switches 1/0.13 um a unit (Ron about 600 ohm a unit, 30 mV at 50 uA).
*   Varactor: one 10-finger device had Q 10-13 at 16 GHz (rfmode = 1 gate resistance); single
*     fingers in parallel gave Q 19-38 (notes/vco-varactor.md). 32 a side with 13 x 13 um
*     (253 fF) coupling gives about 400 MHz of tuning over 0.25-0.95 V near 16 GHz.
*   nvg = 1.04 V puts the C-V transition (VGS near Vth) in the middle of the vctl range.
*   Gate bias resistor 9.8 kohm: with about 290 fF on the gate node its time constant is 2.9 ns.
*     The first value, rhigh of about 110 kohm (32 ns), let the gates' mean voltage drift for
*     about 100 ns after start-up or a band change (the varactor's nonlinear charge moves it, the
*     resistor restores it), and the closed loop had to follow a 34 MHz drift of the oscillator
*     (notes/vco-varactor-bias-drift.md). At 16 GHz the 9.8 kohm adds about 3 % to the tank's loss.
*   Bank unit: Cu 15.4 fF; switch 8.5/0.13 um: Ron about 70 ohm (60 ohm at 10 um in vco_dev), so a
*     unit's on-state Q is about 18 at 16 GHz and its off-state (drain 7.6 fF at 8.5 um) leaves
*     about 60 % of Cu as tuning step: 135-193 MHz a step over the bank at typ.
*   Fixed 8.45 x 8.45 um (about 108 fF differential): places code 7 near 16 GHz at vctl 0.6 V at typ.
*   Dividers (rppd, w 2 um): bases 2.1 + 4.1 kohm (400 uA, 1 mW: a 20 uA change of base current
*   moves nb by about 28 mV, settling in 1.5 ns); gates and bank 14.5 + 4.5 + 6.0 kohm (100 uA).
*
* Figures (schematic; benches/osc.sp with the bias block, benches/vco/vco_stress.sp, benches/vco/vco_cap.sp)
*   Oscillator bench on the tank's real loads (benches/osc.sp: every band at 0.25 and 0.95 V plus
*   points around 16 GHz, with the bias block, the real div2, both cmlbufs into 30 fF, both hdiv4
*   held off, cml2cmos, and the sspd (its extracted layout) clocked by the real pulser from a
*   500 MHz reference, pump off; 0.8 ns points at 1 ps, the sampler holding), `signoff sim
*   signoff/sspll.toml osc --corner C` at commit a500608 (run folders build/osc-C of that run,
*   notes/osc-short-points.md), typ / slow / fast:
*     lowest frequency (band 15, 0.25 V)    14.704 / 14.078 / 15.405 GHz  (specification: 15.6 at most)
*     highest frequency (band 0, 0.95 V)    17.536 / 16.876 / 18.195 GHz  (specification: 16.4 at least)
*     least overlap of adjacent bands       163.9 / 113.0 / 188.4 MHz
*     band holding 16 GHz nearest 0.6 V     7 at 0.541 V / 4 at 0.683 V / 12 at 0.700 V
*     Kvco there (secant of the two points around 16 GHz)  646 / 580 / 575 MHz/V
*   On the schematic sampler with its estimated wire and the former 3 ns points (run folders
*   build/h4-osc/signoff-osc-C, earlier) they were 14.750 / 14.118 / 15.461 GHz, 17.612 / 16.950 /
*   18.278 GHz and 165.4 / 114.7 / 187.5 MHz.
*   The figures on the earlier estimated tank loads (CI run of commit 2802817) were 14.666 /
*   14.072 / 15.335 GHz, 17.439 / 16.843 / 18.034 GHz and 162.8 / 113.0 / 181.5 MHz
*   (notes/osc-load-estimates.md). The bench's 1 ps step reads about 650 ppm low against
*   0.3125 ps; the closed-loop bench's 1.25 ps presets are its own (benches/loop.sh).
.subckt vco vddh vss vctl tp tn b3 b2 b1 b0 ib
.param ccb=6u cvc=13u mv=32 wsw=8.5u cu=3.2u cfix=8.45u nxq=2
* ---- cross-coupled core, bases AC-coupled from the opposite tank node
xq1  tp bq1 et vss npn13G2 Nx={nxq}
xq2  tn bq2 et vss npn13G2 Nx={nxq}
xcb1 tn bq1 cap_cmim w={ccb} l={ccb}
xcb2 tp bq2 cap_cmim w={ccb} l={ccb}
xrb1 nb bq1 vss rppd w=1u l=18u
xrb2 nb bq2 vss rppd w=1u l=18u
* ---- tail: sg13_lv_nmos mirror from the 50 uA that flows into ib: the diode xmr is one 2/0.5 um
* finger, xmt 62 fingers always on, xmt0..xmt3 2 / 4 / 9 / 18 more switched in by b0..b3, so the
* ratio is 1:62 at code 0 to 1:95 at code 15 (3.1 to 4.75 mA)
xmr  ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrf  ib ntg vss rppd w=1u l=19u
xcf  ntg vss cap_cmim w=26u l=26u
xmt  et ntg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=62 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* band-weighted tail segments: each bit adds current as it adds tank capacitance (and loss)
xmt0 et0 ntg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts0 et b0 et0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1 et1 ntg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts1 et b1 et1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2 et2 ntg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=9 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts2 et b2 et2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=9 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt3 et3 ntg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts3 et b3 et3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- bias dividers from vddh (rppd): nb (bases, about 400 uA, stiff against the base current),
* and, apart from it, nvg (varactor gates) and nsw (bank switch nodes) (about 100 uA, unloaded)
xd1  vddh nb  vss rppd w=2u l=16u
xd2  nb   vss vss rppd w=2u l=31.3u
xd5  vddh nvg vss rppd w=2u l=110.5u
xd3  nvg  nsw vss rppd w=2u l=34u
xd4  nsw  vss vss rppd w=2u l=46u
xdc1 nb   vss cap_cmim w=26u l=26u
xdc2 nvg  vss cap_cmim w=26u l=26u
xdc3 nsw  vss cap_cmim w=26u l=26u
* ---- varactor: sg13_lv_nmos rfmode=1, gate AC-coupled to the tank, source/drain on vctl
xcv1 tp gv1 cap_cmim w={cvc} l={cvc}
xcv2 tn gv2 cap_cmim w={cvc} l={cvc}
xrv1 nvg gv1 vss rppd w=0.5u l=19u
xrv2 nvg gv2 vss rppd w=0.5u l=19u
xv1  vctl gv1 vctl vss sg13_lv_nmos w=1u l=0.13u ng=1 m={mv} rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xv2  vctl gv2 vctl vss sg13_lv_nmos w=1u l=0.13u ng=1 m={mv} rfmode=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- 4-bit binary bank: cell k is 2^k copies (m=2^k on every element) of one unit:
* tp - Cu - x - switch - y - Cu - tn; on (bit high): x, y pulled to vss by small nmos;
* off (bit low): x, y held at nsw through rhigh + a small pmos (off when the bit is high, so no DC current)
xrg0 b0 g0 vss rppd w=1u l=38u m=1
xca0 tp x0 cap_cmim w={cu} l={cu} m=1
xcc0 tn y0 cap_cmim w={cu} l={cu} m=1
xs0  x0 g0 y0 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
xpa0 x0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0 y0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsa0 x0 ra0 vss rhigh w=0.5u l=40u m=1
xrsb0 y0 rb0 vss rhigh w=0.5u l=40u m=1
xqa0 ra0 g0 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb0 rb0 g0 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg1 b1 g1 vss rppd w=1u l=38u m=2
xca1 tp x1 cap_cmim w={cu} l={cu} m=2
xcc1 tn y1 cap_cmim w={cu} l={cu} m=2
xs1  x1 g1 y1 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=2 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
xpa1 x1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1 y1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsa1 x1 ra1 vss rhigh w=0.5u l=40u m=2
xrsb1 y1 rb1 vss rhigh w=0.5u l=40u m=2
xqa1 ra1 g1 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb1 rb1 g1 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg2 b2 g2 vss rppd w=1u l=38u m=4
xca2 tp x2 cap_cmim w={cu} l={cu} m=4
xcc2 tn y2 cap_cmim w={cu} l={cu} m=4
xs2  x2 g2 y2 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=4 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
xpa2 x2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2 y2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsa2 x2 ra2 vss rhigh w=0.5u l=40u m=4
xrsb2 y2 rb2 vss rhigh w=0.5u l=40u m=4
xqa2 ra2 g2 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb2 rb2 g2 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrg3 b3 g3 vss rppd w=1u l=38u m=8
xca3 tp x3 cap_cmim w={cu} l={cu} m=8
xcc3 tn y3 cap_cmim w={cu} l={cu} m=8
xs3  x3 g3 y3 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=8 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34u)} pd={2*(wsw+0.34u)}
xpa3 x3 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3 y3 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsa3 x3 ra3 vss rhigh w=0.5u l=40u m=8
xrsb3 y3 rb3 vss rhigh w=0.5u l=40u m=8
xqa3 ra3 g3 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb3 rb3 g3 nsw nvg sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- fixed tank capacitance across tp-tn
xcfx tp tn cap_cmim w={cfix} l={cfix}
.ends vco
