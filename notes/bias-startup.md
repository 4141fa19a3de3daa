# bias: slow restart of the first start-up circuit

## What did not work
The first start-up circuit injected current from vbp into the gate node na of the nmos pair
(MSU3 between vbp and na, gate su). After pd fell, the outputs took 420 ns to reach 45 uA at
typ (a dev transient of the block with a pd pulse from 2 to 3 us, loads as in
benches/bias/bias_pd.sp).

Cause: as soon as MSU3 conducted, na rose to about 0.26 V, which turned MSU2 partly on and
held su at 0.63 V; MSU3 then had only 0.37 V of gate-source voltage and pulled about 1 uA
out of vbp, so the 1.9 pF decoupling capacitor on vbp discharged at about 1.2 V/us.

## Fix
MSU3 now pulls vbp straight to vss (source on vss, 0.5/1 um). na stays at 0 until the pmos
mirror conducts, su stays near vdd, and MSU3 pulls about 36 uA until the core takes over.
The outputs then reach 45 uA 90 ns after pd falls (same dev transient, pmos at L 0.5 um).
With the L 1 um pmos of the final block (more gate capacitance on vbp) the 2 % settling
after pd falls is 207 / 294 / 174 ns at typ / slow / fast (benches/bias/bias_pd.sp, t_restart);
most of it is the slow last approach of the core, whose positive-feedback loop gain near
the operating point makes the settling time constant 40-50 ns (read off the typ waveform).
