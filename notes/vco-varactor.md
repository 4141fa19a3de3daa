# vco: low Q of the rfmode=1 varactor with many fingers

Cause: sg13_lv_nmos with rfmode = 1 adds the kit's gate resistance (rgo, rshg) and bulk resistance.
One device of w = 10 um, ng = 10 (l = 0.13 um) gave Q = 10-13 at 16 GHz and only 19 to 13 fF of
range; ng = 20 made it worse (Q 7-10), and l = 0.25-0.5 um gave Q 2-7 (runs build/sim/vco/dev-typ,
benches/vco/vco_dev.sp, and build/sim/vco/var, a geometry scan).

Fix: the varactor is m parallel single-finger devices of w = 1 um, l = 0.13 um (m = 10: 27 to 15 fF,
Q 19 in inversion and 38 in depletion in the same scan); 32 of them a side, behind 13 x 13 um cap_cmim.
