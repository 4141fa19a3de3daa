# fcount: a free-running prescaler would float whenever the helper stops

What was wrong in the first plan: the counter's tspc2 prescaler with en tied to vdd. Its node q3
(stage 3, the n-latch) is driven only while clk is high or y is low; with clk static low (fll_en
= 0 makes cml2cmos's output a static 0, for as long as the loop stays locked) q3 floats, drifts
with leakage, and its output inverters (0.6 / 0.3 um) then draw crossbar current and can hand the
counter a slow false edge.

Fix: the prescaler's en is en OR s1 OR s2 (sg13g2_or3_1 of the gate and the two synchroniser
flops). It runs from the gate's rise until the synchroniser has passed the gate's fall, and rests
with tspc2's en = 0 (q3 held high, qb = 0) otherwise. Two things come with it: ck1's first rise
follows en's rise (so the synchroniser never samples en's rise near its clock), and the stop can
give no rising ck1 edge (en = 0 pulls qb down). With en = 0 and clk still running the tspc2's
stage 2 still precharges and discharges y each cycle: 24.7 to 27 uA at 2 GHz (benches/fcount/
fcount.sh, typ and slow), nothing once clk stops.
