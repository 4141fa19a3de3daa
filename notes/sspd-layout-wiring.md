# sspd layout: the first floor plans put 15 fF of wire on the hold nodes

- What: the first drawing of `layout/sspd.py` (DRC clean, LVS match) gave, in Magic's extraction
  (capacitance only, total of each net to ground and to every other net), hp 15.0 fF, hn 17.4 fF,
  sp 18.4 fF and sn 19.8 fF of wire, against the schematic's estimates of 1.0 fF on each hold node
  and 2.6 fF on each coupled node. That would have cut the coupling factor from about 0.57 to 0.40.
- Cause: one routing channel of Metal3 tracks, with the sampler's pmos in the upper row and its
  nmos in the lower one. Every sampler net had a long rise from one row or the other across a dozen
  other tracks. The track order put hp next to sp and vss. The coupling capacitors, the bias
  resistors RBP/RBN and the hold capacitors sat at opposite ends of the sampler, so the sp track
  ran 25 um.
- Fix, in three steps (each one extracted by Magic with the same commands that signoff uses;
  figures of hp / sp):
  1. The sampler's pmos go into an NWell island in the lower row with their own ntap1, and the
     sampler's nets take the lowest tracks: 11.6 / 15.7 fF.
  2. The sampler is mirrored about the island (p side left, n side right), and its capacitors sit
     over the channel right above their pins. Each pair (hp, hn), (sp, sn), (dp, dn) shares one
     track row, since the halves lie apart in x. vdd runs between the held and the tank-driven
     rows as a shield: 7.4 / 12.3 fF.
  3. Empty rows go between the pairs, vss moves to the last track, and RBP/RBN reach sp/sn through
     the coupling capacitors' Metal5 plates instead of a 10 um Metal4 drop: 5.65 / 9.15 fF. That
     last step came after the capacitors were resized (notes/sspd-detector-gain-slow.md).
- Left: sp still carries 9.2 fF. The largest parts are 2.5 fF to dp (the dummy sampler's
  stripes beside sp's in DNP/DPP and their rises), 1.7 fF to the substrate, 1.5 fF to hp (the
  switch stripes) and 1.8 fF to the clocks. hp carries 5.7 fF, of which 1.45 fF goes to the
  substrate and 0.87 fF to sp. What this does to the detector is in notes/sspd-extraction.md.
