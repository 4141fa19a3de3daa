* div2 -- CML divide-by-2 of npn13G2 latches, clocked from the tank, I and Q outputs
*
* Topology
*   Static master-slave divider: two CML latches in a ring with one inversion (the master's
*   track pair reads the slave's output crossed), so each latch toggles once per input cycle
*   and the two outputs are 8 GHz squares a quarter of their period apart.
*   Clock input: inp/inn are AC-coupled by cap_cmim 5 x 5 um (38 fF) to ckp/ckn, which sit at
*   vcm through rppd 10.3 kOhm each (high-pass corner 0.40 GHz). vcm comes from one npn13G2
*   diode (xqd) below vddh and an rppd divider (2.17 kOhm over 12.3 kOhm, about 0.12 mA),
*   decoupled by cap_cmim 10 x 10 um (152 fF): it follows vddh - VBE, as the latch emitter nodes
*   do, so the clock pair keeps VCB near 0 over the corners.
*   Master latch (output I = ip/in): rppd loads xrm1/xrm2; track pair xqm1/xqm2 (bases qn/qp),
*   hold pair xqm3/xqm4 (cross-coupled on ip/in); clock pair xqm5 (ckp: track) / xqm6 (ckn: hold);
*   tail xqm7a-d over xrm7. Slave latch (output Q = qp/qn): the same, track pair xqs1/xqs2 from
*   ip/in on ckn, hold pair xqs3/xqs4 on ckp, tail xqs7a-d over xrs7. So I changes while ckp is high
*   and Q while ckn is high: Q lags I by 90 degrees of the output.
*   Bias: ib into the diode xqr (Nx=1) over rppd 2.38 kOhm; both tails mirror it, about 45 x
*   (degeneration 0.11 V on the diode's resistor, 0.065 V on each tail's).
*   Levels at typ (benches/div2/div_op.sp, build/sim/div/op-typ, first sizing): outputs 2.30 V DC,
*   latch emitter nodes 1.45 V, vcm 1.44 V, tail collectors 0.56 V, tail emitters 0.066 V, ib 0.86 V. The
*   tail transistor's base-collector junction is forward-biased by about 0.3 V (three levels
*   stacked under 2.5 V); it still works as a current source at every corner (figures below).
*
* Ports (in the order of the blocks page)
*   vddh  supply, 2.5 V +-5 %; div2 draws 4.35 mA at typ (figures below).
*   vss   ground.
*   inp, inn  in: the tank tp/tn, DC 2.5 V (the coil's centre tap), 0.45-0.8 V peak a side,
*         15.6-16.4 GHz; AC-coupled inside, so the DC level does not matter. Load on the tank:
*         about 24 fF a side (cin_ls_ff of benches/div.sp, large-signal estimate; small-signal at
*         the balanced point in cin_div_ff of benches/div2/div_op.sp), nearly all capacitive.
*   ip, in  out: I phase, CML, DC 2.30 V typ (2.17 slow, 2.42 fast), about 0.47 V single-ended
*         peak-to-peak at 16 GHz input; drives the I cmlbuf, the helper's hdiv4 (an emitter-
*         follower base a side, 4-6 fF) and 6.8 fF of wire (in the macro).
*   qp, qn  out: Q phase, same levels; drives the Q cmlbuf and the held-off hdiv4.
*   ib    in: bias, 50 uA flowing from the bias block INTO this pin (ib_div), into an npn13G2
*         diode over 2.38 kOhm: the pin sits at 0.86 V typ (0.80 slow, 0.89 fast).
*
* Sizes and the reason for each (npn13G2 table doc/tables/npn13g2.txt, made by scripts/tables.sh;
* rppd and cap_cmim values from benches/div2/div_res.sp at typ, build/sim/div/res-typ)
*   Tail current 2.1 mA a latch at typ (45 x the 47 uA of ib_div): the track and the hold pair
*     each carry the whole tail when switched, 2.1 mA on one Nx=1 emitter, near the table's peak
*     fT (415 GHz at 2.47 mA a single emitter; 413 GHz at 1.95 mA). More current would pass the
*     peak and cost power; 2.1 mA into 190 Ohm gives the 0.4-0.47 V single-ended swing that the
*     cmlbuf and hdiv4 inputs need (0.3-0.5 V) without pushing the track pair far into
*     saturation (its collector swings below its base by the swing).
*   Loads rppd w 4 um, l 2.66 um: 190 Ohm, swing as above. Four times the area of the first
*     sizing (2 x 1.2 um, the same 190 Ohm): rppd mismatch falls with area (1.05 % sigma at
*     2 x 1.2 um, 0.53 % at 4 x 2.4 um, from 200 instances each in one operating point with the
*     kit's res_typ_mismatch); one sigma of a load's sheet-resistance draw moved that phase's
*     edges by 0.16 deg at 2 x 1.2 um, 0.09 deg at 4 x 2.66 um (notes/div-mismatch-quadrature.md).
*   Data pairs xqm1-4, xqs1-4: Nx=1 (as above). The hold pairs xqm3/4, xqs3/4 set a large part of
*     the quadrature spread (0.2 deg per sigma each, through their capacitance on the output
*     nodes); they stay single instances, since two instances a side add capacitance as fast as
*     they average it (0.16 deg per instance, a larger variance; notes/div-mismatch-quadrature.md).
*   Clock pairs xqm5/6, xqs5/6: Nx=1, m=2: half the current density of the data pairs (1.05 mA an
*     emitter), so the 38 fF coupling capacitor drives half the base resistance and the pair
*     steers the tail with a smaller swing at the base.
*   Tails xqm7a-d, xqs7a-d: four separate Nx=4 instances a latch (16 emitters' worth, as the
*     first sizing's one instance of Nx=2 m=8) over rppd w 6 um, l 0.45 um (31 Ohm): low current
*     density (0.13 mA an emitter) keeps VBE low, which leaves headroom at the tail collector.
*     Separate instances because the kit draws one area factor per instance whatever its m or Nx
*     (10 % sigma): the master-slave tail difference moved the phases by 0.21 deg per sigma with
*     one instance, 0.06 deg per instance with four (the variance falls fourfold). Nx at most 15,
*     where the kit model's substrate capacitor (23 fF - 1.5 fF x Nx) is still positive.
*   Bias diode xqr Nx=1 over rppd w 1 um, l 9 um (2.38 kOhm): the same diode and resistor that
*     the bias block's ib_div output is specified for (about 0.85-0.9 V at the pin).
*   Coupling cap_cmim 5 x 5 um (38 fF) and rppd w 0.5 um, l 20 um (10.3 kOhm): high-pass corner
*     0.40 GHz, far below 15 GHz; the divider still divides at 0.7 GHz (figures below).
*   vcm string: xqd Nx=1, rppd 0.5/4 um (2.17 kOhm) and 0.5/24 um (12.3 kOhm), cap_cmim 10 x 10 um.
*   Wire loads (estimates, marked cw*): each latch output net runs to the other latch's track
*     pair and its own hold pair, about 20 um of Metal2 at 0.17 fF/um (the kit platform's layer
*     capacitance) = 3.4 fF; each clock net runs from its coupling capacitor to four bases,
*     about 20 um of Metal3 = 3.4 fF; each latch's emitter and tail nodes about 6 um = 1 fF.
*
* Figures (schematic), from the sign-off bench benches/div.sp (16 GHz, 0.5 V peak a side through
* 30 ohm, loads as in the macro: both cmlbuf into 30 fF, hdiv4 on I, a held-off hdiv4 on Q), run
* with `signoff sim signoff/sspll.toml div --corner C --samples 0` (nominal devices; run folders
* build/h3-div/signoff-div-nom-typ, -slow, -fast) and with the rows' 20 mismatch samples
* (`signoff sim signoff/sspll.toml div --corner C -j 3`; build/h3-div/signoff-div-typ, -slow, -fast):
*                                      typ          slow         fast
*   vddh current of div2, mA           4.35         4.14         4.91     (nominal, i_div2_ma)
*   I output ip-in, diff. pk-pk, V     0.977        0.949        1.027    (nominal, sw_i_v)
*   load on each tank net, fF          24.48        26.10        23.38    (nominal, cin_ls_ff;
*                                                                          first sizing 24.46 at
*                                                                          typ on this bench)
*   quadrature error at the cmlbuf
*     outputs, deg, nominal devices    0.030        0.341        0.164    (quad_err_deg: the on and
*                                                                          held-off hdiv4 load I and
*                                                                          Q unequally)
*   duty cycle farthest from 50 %, %   50.001       50.003       50.001   (nominal, duty_pct)
*   worst quad_err_deg of 20 samples   1.923        2.647        1.609    (mismatch; limit 2: missed
*                                                                          at slow, 3 of 20 samples)
*   duty_pct range of 20 samples, %    49.74-50.31  49.63-50.46  49.80-50.24 (mismatch; 47-53)
*   rms of the four spacings over the 20 samples, deg: 0.72 / 0.91 / 0.63 (typ / slow / fast)
* First sizing (tails one Nx=2 m=8 instance a latch, loads rppd 2 x 1.2 um), not rerun with the
* split tails and the larger loads (same current, same 190 Ohm): benches/div2/div_op.sp (operating
* point; build/sim/div/op-*) and benches/div2/div_range.sp (input frequency sweep at 0.45 and
* 0.8 V peak a side, self-oscillation; build/sim/div/range-*), both with the earlier loads
* (cml2cmos in place of hdiv4):
*                                      typ          slow         fast
*   output DC level, V                 2.30         2.17         2.42     (div_op.sp)
*   ib pin voltage, V                  0.86         0.80         0.89     (div_op.sp)
*   load on each tank net, small-signal
*     at the balanced point, fF        20.0         22.0         18.3     (div_op.sp, cin_div_ff)
*   Q rise after I rise, deg, over
*     15/16/17 GHz at both amplitudes  89.96-89.97  89.96-89.97  89.97-89.98 (div_range.sp, qph)
*   divides correctly (ratio 2, Q 90 +- 10 deg behind I, cmlbuf output above 0.3 V pk-pk), at
*   0.45 V peak a side (points 0.5 0.7 1 2 4 8 15 16 17 24 32 40 45 50 55 60 70 80 GHz):
*     lowest fin, GHz                  0.7          0.7          0.7      (fails at 0.5: output
*                                                                          at 0.63 x fin)
*     highest fin, GHz                 60           45           70       (fails at 70 / 50 / 80)
*   at 0.8 V peak a side:
*     lowest fin, GHz                  0.5 or less  0.5 or less  0.5 or less (0.5 the lowest run)
*     highest fin, GHz                 60           45           80 or more (80 the highest run)
*   self-oscillation (inputs at DC),
*     output GHz (input equivalent)    15.1 (30.1)  12.3 (24.5)  18.1 (36.1)
*   So 15.0-17.0 GHz input lay well inside the range at every corner and both amplitudes.
* Mismatch: the kit draws one area factor agauss(1, 0.1) per npn13G2 instance whatever its Nx or
* m, so only separate instances average; the sizes above split the tails (and the cmlbuf input
* pair and tail) for that, from a one-sigma sensitivity of every device
* (notes/div-mismatch-quadrature.md). The hold pairs and the buffer input pairs set most of what is left:
* quadrature misses the specification's 2 deg at slow (2.647 deg, 3 of 20 samples over).
* Not run: supply ripple; noise.
.subckt div2 vddh vss inp inn ip in qp qn ib
* clock input: coupling, bias, vcm string
xcc1 inp ckp cap_cmim w=5.0u l=5.0u
xcc2 inn ckn cap_cmim w=5.0u l=5.0u
xrb1 ckp vcm vss rppd w=0.5u l=20u b=0
xrb2 ckn vcm vss rppd w=0.5u l=20u b=0
xqd vddh vddh nd vss npn13G2 Nx=1
xr1 nd vcm vss rppd w=0.5u l=4u b=0
xr2 vcm vss vss rppd w=0.5u l=24u b=0
xcd vcm vss cap_cmim w=10u l=10u
* bias diode
xqr ib ib nr vss npn13G2 Nx=1
xrr nr vss vss rppd w=1u l=9.0u b=0
* master latch: I = ip/in
xrm1 vddh ip vss rppd w=4u l=2.66u b=0
xrm2 vddh in vss rppd w=4u l=2.66u b=0
xqm1 in qn mt vss npn13G2 Nx=1
xqm2 ip qp mt vss npn13G2 Nx=1
xqm3 in ip mh vss npn13G2 Nx=1
xqm4 ip in mh vss npn13G2 Nx=1
xqm5 mt ckp mx vss npn13G2 Nx=1 m=2
xqm6 mh ckn mx vss npn13G2 Nx=1 m=2
xqm7a mx ib me vss npn13G2 Nx=4
xqm7b mx ib me vss npn13G2 Nx=4
xqm7c mx ib me vss npn13G2 Nx=4
xqm7d mx ib me vss npn13G2 Nx=4
xrm7 me vss vss rppd w=6.0u l=0.45u b=0
* slave latch: Q = qp/qn
xrs1 vddh qp vss rppd w=4u l=2.66u b=0
xrs2 vddh qn vss rppd w=4u l=2.66u b=0
xqs1 qn ip st vss npn13G2 Nx=1
xqs2 qp in st vss npn13G2 Nx=1
xqs3 qn qp sh vss npn13G2 Nx=1
xqs4 qp qn sh vss npn13G2 Nx=1
xqs5 st ckn sx vss npn13G2 Nx=1 m=2
xqs6 sh ckp sx vss npn13G2 Nx=1 m=2
xqs7a sx ib se vss npn13G2 Nx=4
xqs7b sx ib se vss npn13G2 Nx=4
xqs7c sx ib se vss npn13G2 Nx=4
xqs7d sx ib se vss npn13G2 Nx=4
xrs7 se vss vss rppd w=6.0u l=0.45u b=0
* wire: latch output nets, about 20 um of Metal2 at 0.17 fF/um (the kit platform's layer capacitance)
cwip ip vss 3.4f
cwin in vss 3.4f
cwqp qp vss 3.4f
cwqn qn vss 3.4f
* wire: clock nets, coupling capacitor to four bases, about 20 um of Metal3 at 0.17 fF/um
cwckp ckp vss 3.4f
cwckn ckn vss 3.4f
* wire: emitter and tail nodes, about 6 um of Metal1 at 0.17 fF/um
cwmt mt vss 1f
cwmh mh vss 1f
cwmx mx vss 1f
cwst st vss 1f
cwsh sh vss 1f
cwsx sx vss 1f
.ends div2
