# vco: tail mirror ratio off by 28 %

Cause: the first tail was one sg13_lv_nmos of w = 200 um, ng = 20 (finger 10 um) against a
single-finger 2 um reference, both l = 0.5 um. Narrow-width and finger-edge effects differ between a
2 um and a 10 um finger, so the 1:100 area ratio gave 1:128 (7.0 mA from 54.7 uA; run
build/sim/vco/pt-typ, an early one-point bench since folded into benches/vco/vco_op.sp).

Fix: the tail and the reference are the same 2/0.5 um finger; the ratio is a count (m = 62 plus the
switched segments of 2, 4, 9 and 18).
