* coil: pi model of the oscillator's centre-tapped tank coil (a drawn coil outside the drawn block).
*
* Ports (all passive, no direction): tp, tn = the two coil ends, joined to the vco's tank nodes tp/tn;
* ct = the centre tap, joined to vddh in the level above, so the tank's DC level is vddh.
* No vss port: the coil's capacitance to the substrate is put from each end to ct, which is an AC
* ground (vddh, decoupled) in place of vss; the inter-winding capacitance is put across tp-tn.
*
* Topology: L/2 + R/2 from tp to ct and from ct to tn (the two halves are not magnetically coupled
* in this model, so the common-mode inductance is L/4; only the differential values below are
* meant); shunt C with a small series R from tp to ct and from tn to ct; a small C across tp-tn.
* Ideal L, R and C stand here only because they model a drawn coil (the kit has no inductor model).
*
* Values (differential, tp to tn with ct grounded, measured by benches/vco/vco_coil.sp at typ,
* run build/sim/vco/coil-typ):
*   L halves 2 x 200 pH  -> L_diff = 400 pH (effective 415 pH at 16 GHz, the shunt C lifts it)
*   R halves 2 x 1.75 ohm -> R_diff = 3.5 ohm series (3.79 ohm effective at 16 GHz with the C branches)
*   substrate C 2 x 10 fF (each end to ct) with 2 x 25 ohm in series; inter-winding C 4 fF tp-tn
*   -> 9 fF differential shunt, self-resonance near 84 GHz
*   Q = Im(Z)/Re(Z) of the tp-tn impedance at 16 GHz = 11.00 (coil_q in the bench), including the
*   shunt capacitance and its series R; parallel resistance at 16 GHz 463 ohm (coil_rp_ohm).
* L = 400 pH was chosen at the top of the 250-400 pH range: the tank's parallel resistance grows with
* L (R_p = Q w L, 463 ohm differential here), which gives the swing at a tail current of at most
* about 6 mA; the tank then needs about 240 fF differential at 16 GHz, of which the coil itself gives 9 fF.
.subckt coil tp tn ct
l1  tp  n1  200p
r1  n1  ct  1.75
l2  tn  n2  200p
r2  n2  ct  1.75
* substrate capacitance of each end (to ct, the AC ground; see above) with its loss
c3  tp  n3  10f
r3  n3  ct  25
c4  tn  n4  10f
r4  n4  ct  25
* inter-winding capacitance
c5  tp  tn  4f
.ends coil
