# sspd: detector_gain unmet at slow on the extracted layout

- What: the row detector_gain asks for at least 2.4 uA of mean pump current per ps of tank timing
  at every corner, on the extracted layout. Bench `sspd` gives 3.413 / **2.350** / 4.620 uA/ps at
  typ / slow / fast on the committed layout (run D of notes/sspd-extraction.md), so slow is 2 %
  short. The schematic as first sized only just met it (2.415 at slow, with the estimated wire loads).
- Cause: the detector's gain spreads by 2.0 between slow and fast. Most of that is the
  track-and-hold factor, about 0.18 at slow against 0.32 at fast on the earlier gain bench
  (notes/sspd-kpd-low.md): the pmos switches' on-resistance at 100 C against a hold node that is
  mostly the pair's gates. Drawing the block added 5.7 fF to each hold node and 9 fF to each
  coupled node, and the slow corner, whose hold is slowest, lost the most.
- Attempts, each on the extracted layout at all three corners (bench sspd):
  1. The first drawing, at the schematic's sizes: 2.824 / 1.950 / 3.792.
  2. CCP/CCN from 3.45 to 4.25 um (17.9 to 27 fF) to restore the coupling divider against the
     drawn sp wire, and CHP/CHN from 1.7 to 1.15 um (4.3 to 2.0 fF, the kit's smallest MIM), since
     the drawn hp wire already holds charge: 3.378 / 2.326 / 4.574.
  3. RBP/RBN join sp/sn through the coupling capacitors' Metal5 plates instead of a 10 um Metal4
     drop, and the sampler's tracks get empty rows between them: 3.413 / 2.350 / 4.620.
- Why not more of the same: a gain raised alike at every corner also raises the loop's
  bandwidth at fast, which sits near its 50 MHz limit (46.7 MHz on the schematic's parameters,
  notes/lpf-bandwidth-slow.md). A larger coupling capacitor also loads the tank past the budget
  of about 10 fF a side (11.5 fF now). A larger pump mirror or a longer pulse scales every corner
  alike, and so does the pair's tail. Meeting the row at slow without breaking the bandwidth at
  fast needs a smaller spread, not a larger gain. The candidates are a track-and-hold that is
  fast enough for its factor to approach 1 at every corner: a smaller pair (less gate on the hold
  node) with a tail that keeps its gm, or a buffer between the tank and the sampler, as the
  published design has. That is a redesign of the sampler, not made here.
- Status: pending at slow with 2.350 uA/ps (signoff/pending). The bandwidth row's slow-corner
  miss has the same cause.
