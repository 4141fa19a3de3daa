# lockdet: one comparator kicked the other's input (shared hold nodes)

What failed: with the feed-through cancelled (notes/lockdet-hold-feedthrough.md), the window at
typ was 13 ps wide: the lo comparator flipped at -105 mV of held difference and the hi one at
+184 mV, against a reference of +-117 mV (front-end walk, benches/lockdet/run.sh with
LD_DECK=walkfe, 20 cycles of 1 ps, typ; 154 s of CPU).

Cause: both comparators' inputs sat on the same two hold nodes. Near the hi comparator's
threshold the lo comparator is far from its own and decides at once; its winning drain falls
fast and, through the input device's gate-drain capacitance, pulls one hold node down by
tens of mV while the hi comparator is still deciding (70 mV of differential kick on a hold node
of a few fF).

Fix: two channels of the replica track-and-hold from the shared coupled nodes sp/sn, each
switch half as wide, one channel a comparator, so that each hold node carries one input gate
and sees only its own comparator, which near its threshold kicks both sides alike. The tank
load stays the same (the coupling capacitor is shared).
