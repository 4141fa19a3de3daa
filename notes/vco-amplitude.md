# vco: too much swing at the low codes, saturation of the core

Cause: with a fixed 100:1 tail (about 4.8-5.5 mA) and 150 fF base coupling capacitors, code 0 swung
2.0-2.2 V differential peak while code 15 swung 1.1-1.7 V (the bank's switch loss and the lower
w L of the coil at the low end cut the tank resistance). At code 0 the tank node reached 3.57 V, the
core's base-collector junction went 0.87 V forward (saturation), Vce reached 2.5 V, and the bank
switches saw 1.28 V drain to source (run build/sim/vco/stress-{typ,slow,fast}, benches/vco/vco_stress.sp,
first version).

Fix: (1) base coupling capacitors cut to 6 x 6 um (about 54 fF), so the base swing is about 0.6 of the
tank swing instead of 0.8; (2) the tail became band-weighted: 62 units of 50 uA always, plus 2, 4, 9
and 18 units switched by b0..b3 (sg13_lv_nmos in series), so the current grows with the capacitance
and loss the code adds. After the fix, same bench: 1.37 / 1.11 V (typ, code 0 / 15), 1.36 / 0.96 V
(slow), 1.58 / 1.40 V (fast); forward Vbc at most 0.51 V (fast, code 0), bank switch Vds at most
0.94 V, varactor gate-to-channel at most 0.67 V.
