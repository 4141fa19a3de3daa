* cmlbuf -- CML buffer: one npn13G2 differential pair with rppd loads, one per 8 GHz phase pair
*
* Topology
*   Input pair xq1a/b, xq2a/b DC-coupled to a div2 output pair (CM 2.30 V typ), rppd loads
*   xrl1/xrl2 to vddh, tail xqta-c over xrt mirroring the local bias diode xqr (Nx=1 over rppd
*   2.38 kOhm) at about 43 x. Non-inverting: outp follows inp. In the macro the I instance drives
*   ck0 (outp) and ck180 (outn), the Q instance ck90 and ck270. Its job is to isolate the divider from the lane
*   loads (30 fF each) and from their mismatch, and to sharpen the edges.
*   Levels at typ (benches/div2/div_op.sp, build/sim/div/op-typ, first sizing): outputs 2.33 V DC,
*   common emitter node 1.45 V, tail emitter 0.068 V, ib 0.87 V.
*
* Ports (in the order of the blocks page)
*   vddh  supply, 2.5 V +-5 %; each instance draws 2.09 mA at typ (figures below).
*   vss   ground.
*   inp, inn  in: CML from div2 (ip/in or qp/qn), DC 2.17-2.42 V over the corners, about
*         0.47 V single-ended peak-to-peak; presents two Nx=1 bases (separate instances) a side.
*   outp, outn  out: CML, DC 2.33 V typ, about 0.38 V single-ended peak-to-peak at 8 GHz into
*         30 fF each (the lane load, outside the macro).
*   ib    in: bias, half of the 100 uA ib_buf line that the two instances share, flowing from the
*         bias block INTO this pin; an npn13G2 diode over 2.38 kOhm in each instance, so the two
*         diodes in parallel take half each; the pin sits at 0.87 V typ (0.82 slow, 0.90 fast).
*
* Sizes and the reason for each (npn13G2 table doc/tables/npn13g2.txt; rppd values from
* benches/div2/div_res.sp at typ, build/sim/div/res-typ)
*   Tail current 2.0 mA at typ: with 164 Ohm loads it gives about 0.33 V single-ended, 0.66 V
*     differential peak-to-peak of DC swing; the output time constant, 164 Ohm x (30 fF of load
*     + about 10 fF of collector and wire), is 6.6 ps, a 24 GHz corner, three times the 8 GHz
*     output. An earlier sizing at 2.6 mA and 124 Ohm (24.5 mW for div2 and both buffers at typ) was
*     cut to this one to bring the three blocks near 20 mW (notes/cmlbuf-power.md).
*   Input pair xq1a/b, xq2a/b: two separate Nx=1 instances a side: 1 mA an emitter when switched
*     (fT near 375 GHz in the table), two emitters so that the base resistance and the current
*     density stay moderate. Separate instances, not m=2, because the kit draws one area factor
*     per instance (10 % sigma) whatever m is: one side's draw moved one output edge by 0.45 deg
*     per sigma with m=2, 0.22 deg per instance with two instances (half the variance). Three or
*     four instances a side are worse (0.28 and 0.26 deg^2 against 0.21 for two), as they load
*     div2 and lower the current density (notes/div-mismatch-quadrature.md).
*   Loads rppd w 4 um, l 2.26 um: 165 Ohm (as above), four times the area of the first sizing
*     (2 x 1 um) for half the rppd mismatch: one sigma of a load's sheet-resistance draw moved
*     that phase's edges by 0.16 deg at 2 x 1 um, 0.09 deg at 4 x 2.26 um.
*   Tail xqta-c: three separate Nx=4 instances (12 emitters' worth, as the first sizing's Nx=2
*     m=6) over rppd w 6 um, l 0.5 um (33 Ohm): 2.0 mA at 0.17 mA an emitter, low VBE for headroom
*     under the common emitter node (1.45 V). Separate instances because the I-Q buffer current
*     difference moved the phases by 0.18 deg per sigma of one instance's area draw, 0.06 deg per
*     instance with three. Nx at most 15 (the kit model's substrate capacitor).
*   Bias diode xqr: Nx=1 over rppd w 1 um, l 9 um (2.38 kOhm), the load the bias block's
*     outputs are specified for (0.85-0.9 V).
*   Wire loads (estimates, marked cw*): each output from its load resistor and collector to the
*     output pin, about 10 um of Metal2 at 0.17 fF/um (the kit platform's layer capacitance) =
*     1.7 fF; the common emitter node about 6 um = 1 fF.
*
* Figures (schematic), from the sign-off bench benches/div.sp (16 GHz input, both instances into
* 30 fF each, loads as in the macro), `signoff sim signoff/sspll.toml div --corner C --samples 0`
* (nominal devices; build/h3-div/signoff-div-nom-typ, -slow, -fast):
*                                      typ          slow         fast
*   vddh current, I / Q instance, mA   2.085/2.087  2.164/2.165  2.324/2.326 (i_bufi_ma, i_bufq_ma)
*   output ck0-ck180, diff. pk-pk, V   0.766        0.865        0.779    (swing_i_v)
*   div2 + both cmlbuf from vddh, mW   21.3         20.1         25.1     (p_div_mw)
*   quadrature error / duty cycle, nominal and over the 20 mismatch samples: see
*   circuits/div2.spice (measured at these outputs).
* First sizing (input pair one m=2 instance a side, tail one Nx=2 m=6 instance, loads 2 x 1 um; same
* current and resistance), not rerun: benches/div2/div_op.sp (build/sim/div/op-*) gave output DC
* 2.33 / 2.19 / 2.45 V and the ib pin at 0.87 / 0.82 / 0.90 V (typ / slow / fast); the sweep of
* benches/div2/div_range.sp (build/sim/div/range-*) read 0.76 / 0.84 / 0.78 V differential pk-pk
* at 15-17 GHz input with 0.45 V peak a side.
* Mismatch: one sigma of one input instance's area draw moves one output edge by about 0.22 deg,
* the largest single term of the quadrature spread (notes/div-mismatch-quadrature.md).
* Not run: supply ripple; noise.
.subckt cmlbuf vddh vss inp inn outp outn ib
xq1a outn inp ne vss npn13G2 Nx=1
xq1b outn inp ne vss npn13G2 Nx=1
xq2a outp inn ne vss npn13G2 Nx=1
xq2b outp inn ne vss npn13G2 Nx=1
xrl1 vddh outp vss rppd w=4u l=2.26u b=0
xrl2 vddh outn vss rppd w=4u l=2.26u b=0
xqta ne ib nt vss npn13G2 Nx=4
xqtb ne ib nt vss npn13G2 Nx=4
xqtc ne ib nt vss npn13G2 Nx=4
xrt nt vss vss rppd w=6.0u l=0.5u b=0
xqr ib ib nr vss npn13G2 Nx=1
xrr nr vss vss rppd w=1u l=9.0u b=0
* wire: outputs, about 10 um of Metal2 at 0.17 fF/um (the kit platform's layer capacitance)
cwop outp vss 1.7f
cwon outn vss 1.7f
* wire: common emitter node, about 6 um of Metal1 at 0.17 fF/um
cwne ne vss 1f
.ends cmlbuf
