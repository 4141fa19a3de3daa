# vco: binary bank steps uneven at the MSB

Cause: cell k of the bank had 2^k times the unit's capacitors and switch, but the bias resistors
(rhigh, with their own parasitic capacitance) and the gate resistor were the same in every cell.
The fixed parasitic weighs more in small cells, so the LSB added less than 1/8 of the MSB: the step
from code 7 to 8 was 214 MHz against 117-127 MHz for the neighbouring steps at vctl 0.6 V (run
build/sim/vco/c-typ, benches/vco/vco_codes.sp, before the fix), and the varactor range (about 190 MHz
then) did not cover it.

Fix: every element of cell k carries m = 2^k (caps, switch, pull-downs, bias resistors, pmos keepers,
gate resistor), so each cell is exactly 2^k copies of one unit. Steps then fall smoothly from
193 MHz (code 0 to 1) to 135 MHz (code 14 to 15), following f^3 (same bench, after the fix).
