# cml2cmos: sg13_lv inverters have no gain at 8 GHz at the slow corner

What did not work: an inverter chain (self-biased first stage) as the CML-to-CMOS converter for
an 8 GHz clock of 0.3-0.5 V per side.

Run build/sim/tspc/explore/c2cac (operating point and AC of the chain, first stage N 1.5 / P 3 um,
later stages N 1 / P 2 um, L 0.13 um): small-signal gain per stage at 8 GHz is 1.32, 1.23 and 0.87
at typ, and 0.90, 0.85 and 0.61 at slow. The self-biased stage pair draws 197 uA at typ and 83 uA
at slow: at the trip point (0.58-0.62 V) both devices are barely above threshold at vdd 1.14-1.2 V,
so gm per capacitance is low. A chain of such stages loses the signal before it can limit.

Result: cml2cmos (circuits/cml2cmos.spice) works up to about 5 GHz at typ (benches/tspc2/tspc_range.sp)
and fails at 8 GHz at every corner.

Fix: not done. What would work is either an NMOS current-mode front end (a differential pair with
rppd loads, gates AC-coupled and biased well above the inverter trip point, then a CML-to-CMOS stage)
or, better with the TSPC speed limit of tspc-tspc2-speed.md, converting after a CML divide-by-2 at
4 GHz.
