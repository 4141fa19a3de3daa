# vco: bank switch junction area given in the wrong unit

Cause: the bank switch's `as`/`ad` were written as `{wsw*0.34}` with wsw in metres (8.5e-6), which
gives 2.7e-6 m2 (2.7 million um2) of junction instead of 2.7 um2. The huge junction capacitance held
the switch nodes x/y at AC ground whether the switch was on or off, so the band code moved the
frequency by less than 15 MHz from code 0 to 15 (run build/sim/vco/q-typ, benches/vco/vco_quick.sp, first
version).

Fix: `as={wsw*0.34e-6}` (single finger: w x 0.34 um) and `ps={2*(wsw+0.34u)}`. The same run then
spanned 14.9 to 17.2 GHz over the 16 codes.
