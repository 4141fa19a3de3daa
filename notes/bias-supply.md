# bias: supply sensitivity and load-voltage error of the first core

## What did not work
The first constant-gm core (plain beta multiplier, pmos mirror and outputs at L = 0.5 um,
no cascode) moved its outputs by -3.6 % / +3.4 % for vdd 1.14 / 1.26 V at typ (a dev deck
that swept `dc vsup 1.08 1.32 0.06` over the block loaded by its diodes; 52.2 uA at 1.2 V).

Cause: the drain of the 4x nmos MNB sits on vbp = vdd - VSG, so it follows vdd one to one,
and an sg13_lv_nmos at L 0.5-1 um has a gm/gds of only about 26 (doc/tables/gmid_nmos.txt,
L 0.5 um); MPA's drain-source voltage also follows vdd.

## Fix
1. A cascode MNCB on MNB, its gate from I0/4 into two stacked nmos diodes: -1.8 % / +1.7 %
   (same dev sweep).
2. Core and output pmos from L 0.5 to L 1 um at the same current density (twice the
   width): -1.1 % / +1.0 % at typ (benches/bias/bias_dc.sp, ib_*_vlo, ib_*_vhi).

Step 2 also cut the error between outputs into different load voltages: at L 0.5 um
ib_div (npn diode over 2.4 kOhm, 0.88 V) got 6.5 % less than ib_ss (nmos diode, 0.43 V);
at L 1 um it is 4 % (benches/bias/bias_dc.sp at typ). A cascode on the outputs would remove the
rest but does not fit in the 0.29-0.36 V left above a 0.9 V load.
