* ktrim: the loop-gain trim: a 3-bit binary resistor ladder in series with the loop filter's C1,
*   between C1's cold plate (c1b) and vss; the control logic sets the code once at start-up.
*
* Topology (from c1b down to vss)
*   seg2 (bit k2, 4 units) from c1b to n21, seg1 (k1, 2 units) from n21 to n10, seg0 (k0, 1 unit,
*   the LSB) from n10 to vss. A unit is one rppd, w 4 um, l 1.165 um (93.0 ohm at typ with its two
*   heads). Each segment is shorted by its own sg13_lv_nmos (xs2, xs1, xs0) when its bit is 0:
*   bit 1 = segment in. Each switch gate is driven by a kit inverter (sg13g2_inv_1 on vdd) from its
*   bit, so gate = NOT bit: bit 0 -> gate at vdd, switch on; bit 1 -> gate at vss, switch off.
*   The switches sit at the cold end of C1: C1 blocks DC, so every ladder node is at 0 V DC (a few
*   mV of ripple), each switch has its full gate drive (Vgs = vdd, at most 1.26 V at fast, inside
*   the 1.6 V of sg13_lv) and no DC across it, and no switch leakage reaches vctl.
*   Series resistance at code c (c = 4 k2 + 2 k1 + k0): about 90 ohm x c at typ plus the residue of
*   the on-switches, which falls linearly with c (below). Reset / nominal code 3 (the logic's).
*
* Ports
*   vdd, vss  supply (the inverters only; no current flows from vdd at a static code)
*   c1b       inout, C1's cold plate (circuits/lpf.spice's port c1b); at 0 V DC
*   k2 k1 k0  in, the code (CMOS from the logic, k0 the LSB); each drives one sg13g2_inv_1 input
*
* Sizes and their reasons
*   Units: seg1 and seg2 are series copies of seg0's unit, so the ladder's 1 : 2 : 4 holds at every
*     corner, heads and temperature coefficient included (the corner moves the step, not its
*     ratio). w 4 um: with its two heads (35e-6 / w ohm each in the kit's model) a 90 ohm unit
*     needs l about 1.17 um, above the kit's 0.5 um minimum (w 2 um would need l 0.46 um). l is set
*     so that the LSB step (the unit less its switch's residue, below) is 90 ohm at typ: l 1.165 um
*     gives 89.80 to 89.95 ohm steps at DC and l 1.170 um 90.12 to 90.28 (scratch DC runs of the
*     ladder alone, build/x/ha/r-lad-typ; the 5 nm grid lies between). The .ac solve of the sign-off
*     bench reads the steps 0.2 to 0.4 ohm higher (the ladder's node capacitance lumped into R).
*   Switches: l 0.13 um (the kit's minimum: lowest Ron; leakage is no concern with at most a few
*     mV across an off switch). Widths binary and inverse to the segment: xs2 48 um (ng 8), xs1 96
*     um (ng 16), xs0 192 um (ng 32), 6 um fingers, so each switch's Ron is the same fraction f of
*     its segment. Then the residue of the on-switches, Rseg || Ron for each, is (7 - c) x r with
*     r = f / (1 + f) x Rseg0: it falls linearly with the code, so the ladder stays linear at every
*     corner and the corners' spread of Ron only tilts the step a little. Ron of xs2 alone at Vds
*     5 mV, Vgs = vdd: 12.85 / 16.71 / 11.62 ohm at typ / slow / fast (617 / 802 / 558 ohm um;
*     benches/lpf/lpf_elements.sp, scratch run folders build/x/ha/e-*), f = 0.035 at typ against
*     its 4 units; r 3.1 / 4.0 / 2.8 ohm and the residue at code 0 (7 r) 21.7 / 28.1 / 19.7 ohm (DC
*     runs build/x/ha/r-lad-*; 21.66 / 27.97 / 19.63 in the sign-off bench's .ac). Twice these
*     widths would halve the residue for twice the junction and gate area; the residue is counted
*     in lpf's R1 (circuits/lpf.spice) and measured at every corner (benches/ktrim/ktrim.sp), so
*     about 2 % of the branch's 1 kohm is kept.
*   Junction areas and perimeters: the kit model's own from w and ng (as = ad = 0 in the netlist:
*     the model's rule for ng fingers, 0.34 to 0.38 um of diffusion beside each finger).
*   Inverters: sg13g2_inv_1, the kit's smallest: the gates are static after the code is set; xs0's
*     gate (192 um x 0.13 um, a few hundred fF) charges through the cell's 0.74 / 1.12 um devices
*     in about a ns, once at start-up.
* Wire (estimated, not drawn): c1b inside the cell to xs2 and seg2, 20 um of Metal2 at 0.17 fF/um,
*   3.4 fF; n21 and n10 each 20 um, 3.4 fF; each gate net from its inverter, 10 um, 1.7 fF. The
*   joints between units of a segment are a few um of Metal1 (under 1 fF) and are left out. The
*   wires' resistance is not modelled: the route C1 -> c1b -> ladder -> vss is in series with the
*   branch and must stay well under an ohm (wide metal); an extraction will show it.
* Figures: benches/ktrim/ktrim.sp (the C1 branch's series resistance of lpf + ktrim from the .ac
*   admittance at vctl 0.6 V, 1 kHz and 100 MHz, solved as benches/model-params.sh solves
*   benches/params/lpf.sp's points), `signoff sim` on a scratch copy of the configuration with the
*   bench and the cell added, run folders build/x/ha/s-{typ,slow,fast}; typ / slow / fast:
*     r_code0..7_ohm  typ  1000.0 1090.1 1180.4 1270.6 1360.9 1451.1 1541.5 1631.6
*                     slow 1113.3 1209.9 1306.8 1403.4 1500.6 1597.2 1694.2 1790.5
*                     fast  900.9  984.0 1067.2 1150.6 1233.5 1316.8 1400.2 1483.5
*     step_min_ohm 90.105 / 96.396 / 82.942 (monotonic at every corner); step_dnl_max_pct (the
*       largest step's distance from the corner's own mean step) 0.21 / 0.45 / 0.35 %;
*       step_err_max_pct (against 90 ohm) 0.47 / 7.98 / 7.84 %: the corners' rppd sheet moves the
*       step with R1 (the trim scales with the filter, as it should);
*     code_err_max_pct (against 1000 + 90 code) 0.10 / 11.3 / 9.9 %, r_code3_err_pct 0.049 / 10.5 /
*       -9.4 %;
*     ktrim0_ohm (residue at code 0) 21.66 / 27.97 / 19.63 ohm;
*     leak_pa (code 7, every switch off, c1b held at 5 mV: the three switches' drain currents)
*       145.5 / 383.0 / 250.8 pA, leak_ppm 18.9 / 53.9 / 30.1 ppm of the ladder's current: worst at
*       slow (100 C); it flows from c1b through the ladder to vss only;
*     cpu_s 0.6 / 0.6 / 0.7 s (the same deck 0.5 s at typ in another run).
.subckt ktrim vdd vss c1b k2 k1 k0
xi2 g2 k2 vdd vss sg13g2_inv_1
xi1 g1 k1 vdd vss sg13g2_inv_1
xi0 g0 k0 vdd vss sg13g2_inv_1
* seg2: 4 units, c1b -> n21, shorted by xs2 when k2 = 0
xr2a c1b s2a vss rppd w=4u l=1.165u b=0
xr2b s2a s2b vss rppd w=4u l=1.165u b=0
xr2c s2b s2c vss rppd w=4u l=1.165u b=0
xr2d s2c n21 vss rppd w=4u l=1.165u b=0
xs2 c1b g2 n21 vss sg13_lv_nmos w=48u l=0.13u ng=8
* seg1: 2 units, n21 -> n10, shorted by xs1 when k1 = 0
xr1a n21 s1a vss rppd w=4u l=1.165u b=0
xr1b s1a n10 vss rppd w=4u l=1.165u b=0
xs1 n21 g1 n10 vss sg13_lv_nmos w=96u l=0.13u ng=16
* seg0 (LSB): 1 unit, n10 -> vss, shorted by xs0 when k0 = 0
xr0a n10 vss vss rppd w=4u l=1.165u b=0
xs0 n10 g0 vss vss sg13_lv_nmos w=192u l=0.13u ng=32
* wire (estimated, above)
cwc1b c1b vss 3.4f
cwn21 n21 vss 3.4f
cwn10 n10 vss 3.4f
cwg2 g2 vss 1.7f
cwg1 g1 vss 1.7f
cwg0 g0 vss 1.7f
.ends ktrim
