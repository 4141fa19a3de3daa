# fllcp: the dead zone doubles from the fast to the slow corner

What was measured: the net-advance width at which the pump's charge per comparison crosses 1 fC is
185 ps fast, 261 ps typ and 365 ps slow (benches/pfd/pfd_sweep.sp, schematic, run folders
build/sim/fll/pfd_sweep-fast, -typ, -slow). The slow figure is above the 150-250 ps range the helper
was meant to have (the pfd's note on its reset pulse), and at slow the sweep's grid (350 ps, then
500 ps) leaves the edge only bracketed.

Cause: the dead zone is the delay of one sg13g2_buf_1 plus the switching thresholds of the kit
nor2b and nand3/and3 gates that form the net-advance pulse and the delayed copy; all of these are gate
delays. The inverter delay table in doc/tables gives 18.3 ps fast and 35.4 ps slow for a kit
inverter at fan-out one (1.9x); the dead zone moves by 2.0x.

Not fixed. What would hold it steadier: a delay set by a current (a starved inverter biased from ib,
which the bias block holds against corners) instead of a kit buffer. Whether the band search and the
pull-in tolerate 365 ps at slow was not run (it needs the closed-loop bench at the slow corner).
