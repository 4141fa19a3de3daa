# The 8 GHz outputs' DC level and swing, rerun for the datasheet's pin table

The datasheet's pin table gave the outputs "near 2.33 V DC at typ (cmlbuf's header)" and a
swing over the divider bench's mismatch samples at slow with no recorded run. cmlbuf's 2.33 V
comes from benches/div2/div_op.sp on its first sizing (its header says so: not rerun since the
loads and tails were split), so both figures were run again on the present circuits (commit
79e0744), one ngspice at a time, 2026-12-20.

## Nominal devices, each corner
`signoff sim signoff/sspll.toml div --corner C --samples 0 -j 1 --out build/datasheet/div-nom-C`
(the sign-off bench `div`: div2 and both cmlbufs into 30 fF, hdiv4 on I running and the held-off
one on Q, driven by a 16 GHz sine of 0.5 V peak a side through 30 ohm; transistors, schematic;
about 20 s of CPU a corner). swing_i_v and swing_q_v are the bench's own figures (differential
peak-to-peak over 8 output cycles after 16); the DC level and the single-ended swing are the mean
and the peak-to-peak of ck0 (and of ck180, ck90, ck270, equal to the digit) over 2.0 to 3.0 ns of
the run's div.txt, 8 whole output cycles:

| corner | DC level of each output, V | ck0 - ck180 diff. p-p, V (swing_i_v) | ck90 - ck270 (swing_q_v) | ck0 single-ended p-p, V |
|---|---|---|---|---|
| typ  | 2.329 | 0.7638 | 0.7643 | 0.382 |
| slow | 2.181 | 0.8638 | 0.8621 | 0.432 |
| fast | 2.452 | 0.7766 | 0.7768 | 0.388 |

These agree with cmlbuf's header (0.766 / 0.865 / 0.779 V from the same bench, and 2.33 / 2.19 /
2.45 V DC from the first sizing's operating point).

## Mismatch, slow
`signoff sim signoff/sspll.toml div --corner slow --samples 20 -j 1 --out build/datasheet/div-mm-slow`
(the rows' 20 fixed seeds; 352 s user + 3 s system of CPU, one sample at a time): swing_i_v 0.7807
to 0.9368 V (sigma 0.0405), swing_q_v 0.7722 to 0.9585 V (sigma 0.0498); the outputs' DC level
(the mean of the four over 2.0 to 3.0 ns of each sample's div.txt) 2.165 to 2.201 V. The same run
read quadrature 2.6319 deg at sample 14 and duty 49.63 to 50.459 %, the figures of the CI run of
commit 321187a, so it is the same bench on the same circuits. The signoff command exits 1 there,
since row quadrature misses at slow.
