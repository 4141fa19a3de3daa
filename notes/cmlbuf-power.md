# cmlbuf: first sizing at the edge of the divider's power share

What failed: with the first sizing of cmlbuf (input pair m=3, tail Nx=2 m=8 over rppd 8/0.5 um,
about 2.6 mA; loads rppd 2/0.66 um, about 124 Ohm), div2 and the two buffers drew 24.5 mW at typ
from vddh (benches/div.sp at typ) and 28.5 mW at fast (benches/div2/div_op.sp at fast), against an aim of about 25 mW at typ for
the three blocks inside the macro's 60 mW.

Cause: the buffer's output pole sat at about 124 Ohm x 40 fF = 5 ps (32 GHz), four times the 8 GHz
output: more bandwidth than an 8 GHz CML phase needs, paid for in current.

Fix: tail Nx=2 m=6 over rppd 6/0.5 um (2.0 mA), loads rppd 2/1 um (164 Ohm), so the swing holds
(0.33 V single-ended DC swing) with the pole at about 24 GHz; input pair m=2 (1 mA an emitter
when switched), which also loads div2 less. Result: div2 + both cmlbuf about 21 mW at typ (the
figures block of circuits/cmlbuf.spice gives the bench numbers at each corner). The run folders
of the first sizing (build/sim/div/div-typ, op-fast) were reused by the runs of the final sizing.
