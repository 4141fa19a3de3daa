# bias: measured figures (schematic)

Runs: `scripts/sim benches/bias/bias_dc.sp CORNER build/sim/bias/bias_dc-CORNER` and
`scripts/sim benches/bias/bias_pd.sp CORNER build/sim/bias/bias_pd-CORNER`, CORNER = typ, slow,
fast. The table in the header of circuits/bias.spice copies these figures.

| figure | typ | slow | fast | bench |
|---|---|---|---|---|
| ib_ss, uA | 48.8 | 55.7 | 51.4 | bias_dc |
| ib_vco, uA | 47.6 | 54.7 | 49.9 | bias_dc |
| ib_div, uA | 46.9 | 53.7 | 49.3 | bias_dc |
| ib_buf, uA | 93.7 | 107.5 | 98.6 | bias_dc |
| ib_fll, uA | 48.8 | 55.6 | 51.4 | bias_dc |
| all outputs at vdd x 0.95 .. x 1.05, % of nominal | -8.0 .. -1.4 | +4.5 .. +12.9 | -3.0 .. +3.8 | bias_dc |
| vdd current of the bias itself, uA | 55.4 | 62.5 | 58.5 | bias_dc (i_vdd_core) |
| vddh current, uA | 0 | 0 | 0 | bias_dc |
| largest output with pd = 1, nA (DC / transient) | 0.25 / 1.9 | 3.9 / 4.8 | 0.32 / 1.7 | bias_dc, bias_pd |
| pd input capacitance, fF | 10.3 | 10.0 | 10.7 | bias_dc (cin_pd) |
| gm of the ib_ss diode x RS | 2.03 | 2.00 | 2.05 | bias_dc (gmr_ss) |
| gm/ID of MNA, 1/V | 10.4 | 7.9 | 11.2 | bias_dc |
| smallest VDS of an output pmos, V | 0.32 | 0.29 | 0.36 | bias_dc |
| 2 % settling after pd falls (1 us / 20 ns / 2 ns off), ns | 207 / 204 / 195 | 294 / 282 / 178 | 174 / 161 / 189 | bias_pd |
| start from a 100 ns vdd ramp to 2 %, ns | 305 | 382 | 265 | bias_pd |
| ib_ss overshoot after restart, % | +4.6 | +2.7 | +6.7 | bias_pd |

Not run: mismatch (no Monte-Carlo run of this block), supply ripple rejection at high
frequency, noise of the output currents.

Temperature alone (a dev run at tt, vdd 1.2 V, not a bench): ib_ss -11 % at 0 C and +34 %
at 100 C against 27 C. The locked corners pair 100 C with wcs resistors, which offsets part
of it; a block that needs its current constant at tt and 100 C must allow for +34 %.
