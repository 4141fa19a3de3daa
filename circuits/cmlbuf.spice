* cmlbuf -- CML buffer: one npn13G2 differential pair with rppd loads, one per 8 GHz phase pair
*
* Topology
*   Input pair xq1/xq2 DC-coupled to a div2 output pair (CM 2.30 V typ), rppd loads xrl1/xrl2 to
*   vddh, tail xqt over xrt mirroring the local bias diode xqr (Nx=1 over rppd 2.38 kOhm) at
*   about 43 x. Non-inverting: outp follows inp. In the macro the I instance drives ck0 (outp) and
*   ck180 (outn), the Q instance ck90 and ck270. Its job is to isolate the divider from the lane
*   loads (30 fF each) and from their mismatch, and to sharpen the edges.
*   Levels at typ (benches/div2/div_op.sp, build/sim/div/op-typ): outputs 2.33 V DC, common emitter
*   node 1.45 V, tail emitter 0.068 V, ib 0.87 V.
*
* Ports (in the order of the blocks page)
*   vddh  supply, 2.5 V +-5 %; each instance draws 2.1 mA at typ (figures below).
*   vss   ground.
*   inp, inn  in: CML from div2 (ip/in or qp/qn), DC 2.17-2.42 V over the corners, about
*         0.47 V single-ended peak-to-peak; presents two Nx=1 bases (m=2) a side.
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
*   Input pair xq1/xq2: Nx=1, m=2: 1 mA an emitter when switched (fT near 375 GHz in the table),
*     two emitters so that the base resistance and the current density stay moderate; it loads
*     div2 less than the m=3 of the earlier sizing.
*   Loads rppd w 2 um, l 1 um: 164 Ohm (as above).
*   Tail xqt: Nx=2, m=6 over rppd w 6 um, l 0.5 um (33 Ohm): 2.0 mA at 0.17 mA an emitter, low
*     VBE for headroom under the common emitter node (1.45 V); m copies of Nx=2 because the kit
*     model's substrate capacitor goes negative above Nx = 15.
*   Bias diode xqr: Nx=1 over rppd w 1 um, l 9 um (2.38 kOhm), the load the bias block's
*     outputs are specified for (0.85-0.9 V).
*   Wire loads (estimates, marked cw*): each output from its load resistor and collector to the
*     output pin, about 10 um of Metal2 at 0.17 fF/um (the kit platform's layer capacitance) =
*     1.7 fF; the common emitter node about 6 um = 1 fF.
*
* Figures (schematic). Benches, run with scripts/sim at each corner: benches/div.sp (16 GHz input,
* both instances into 30 fF each; build/sim/div/div-typ, div-slow, div-fast) and
* benches/div2/div_op.sp (operating point; build/sim/div/op-*):
*                                      typ          slow         fast
*   vddh current, each instance, mA    2.08         2.16         2.31     (div.sp, i_bufi_ma)
*   output ck0-ck180, diff. pk-pk, V   0.76         0.85         0.78     (div.sp, sw_ck_v)
*   output DC level, V                 2.33         2.19         2.45     (div_op.sp)
*   ib pin voltage, V                  0.87         0.82         0.90     (div_op.sp)
*   quadrature error / duty cycle: see circuits/div2.spice (measured at these outputs)
*   div2 + both cmlbuf from vddh, mW   21.2         20.1         25.0     (div.sp, p_div_mw)
*   the sweep of benches/div2/div_range.sp (build/sim/div/range-*) reads 0.76 / 0.84 / 0.78 V
*   differential pk-pk at 15-17 GHz input with 0.45 V peak a side.
* Mismatch: see circuits/div2.spice and notes/div-mismatch-quadrature.md (cmlbuf carries about
* half of the quadrature error in the one seed split by block). Not run: supply ripple; noise.
.subckt cmlbuf vddh vss inp inn outp outn ib
xq1 outn inp ne vss npn13G2 Nx=1 m=2
xq2 outp inn ne vss npn13G2 Nx=1 m=2
xrl1 vddh outp vss rppd w=2u l=1.0u b=0
xrl2 vddh outn vss rppd w=2u l=1.0u b=0
xqt ne ib nt vss npn13G2 Nx=2 m=6
xrt nt vss vss rppd w=6.0u l=0.5u b=0
xqr ib ib nr vss npn13G2 Nx=1
xrr nr vss vss rppd w=1u l=9.0u b=0
* wire: outputs, about 10 um of Metal2 at 0.17 fF/um (the kit platform's layer capacitance)
cwop outp vss 1.7f
cwon outn vss 1.7f
* wire: common emitter node, about 6 um of Metal1 at 0.17 fF/um
cwne ne vss 1f
.ends cmlbuf
