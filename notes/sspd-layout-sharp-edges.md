# sspd layout: the sampling-edge drivers drawn (drivers between the halves)

- What was redrawn in `layout/sspd.py`, for the schematic of notes/sspd-sharp-edges.md:
  the two driver inverters GDP/GDN (gtp = not trk) and GEP/GEN (gtn = not trkb), new; the switch
  gates on gtp and gtn instead of trk and trkb (the main nmos and the dummy pmos on gtn, the main
  pmos and the dummy nmos on gtp); MD1/MD2's gates on vcm instead of hp/hn; the tail NT six
  devices instead of four; RD1 6 um long instead of 12 um. Everything else is placed as before.
- Where the drivers sit, and why: in the middle, between the p and the n half. Each driver serves
  switches in both halves, so each of gtp and gtn has to span both halves whatever the place; in
  the middle their tracks span only the switches and the drivers. The single NWell island is
  split in two: the p half's (TPP, DPP, then GDP) and the n half's (GEP, then DPN, TPN), with
  GDN and GEN between them on a ptap1 piece of their own, which is joined to the rail and to the
  n side's ptap1 by a Metal1 strap under the islands. The other places tried on paper cost the
  sampler's own nets: the drivers' nmos at the island's outer edges (beside DNP and DNN) would
  lengthen hp, sp and dp by one device (1.8 um) on each side; outside the pairs, gtp and gtn would
  run over MD1/M1 and M2/MD2 as well. The price of the middle is width (below).
- Track order: gtp and gtn switch in opposite senses, so they do not lie side by side. Measured
  on three orders (capacitance only, fF):

  | order above dp/dn | gtp | gtn | gtp to gtn | gtn to cs |
  |---|---|---|---|---|
  | gtp, gtn, trk/trkb, cs | 14.32 | 15.39 | 4.08 | |
  | gtp, trk/trkb, gtn, cs | 12.71 | 15.85 | 1.30 | 4.68 |
  | gtp, trk/trkb, gtn, empty row, cs (kept) | 12.71 | 13.13 | 1.30 | 1.87 |

  trk and trkb reach only the drivers' gates, so they share one short row between gtp and gtn.
  The kept order costs one more row (0.5 um of height). Lifting the capacitors 0.5 um with the
  rows moved hp/hn by +0.05 fF and sp/sn by -0.02/-0.06 fF: no lever; they stay at their former
  height against the sampler's tracks.
- Extraction (Magic, capacitance only, each net's total to ground and to every other net, fF;
  the former drawing extracted again from its script on the former schematic):

  | net | former drawing | this drawing |
  |---|---|---|
  | hp / hn | 5.65 / 6.23 | 4.71 / 5.22 |
  | sp / sn | 9.15 / 9.39 | 9.26 / 9.66 |
  | dp / dn | 7.48 / 6.91 | 7.17 / 6.68 |
  | gtp / gtn | | 12.71 / 13.13 |
  | trk / trkb | 9.92 / 9.19 | 3.45 / 4.19 |
  | vcm | 18.85 | 28.32 |
  | tg / tail | 20.5 / 14.7 | 26.5 / 18.9 |
  | all wire | 161.0 | 192.8 |

  hp and hn lose about 1 fF: the dummy pair's gates and their rises are off the hold nets (hp
  to vss 1.89 to 1.48 fF, to csd 0.27 to 0.04 fF). sp and sn gain 0.11 and 0.27 fF: 0.19 fF
  more to vss each (RBN no longer stands beside RBP, whose fringe now goes to the substrate: sp
  to sn 0.14 to 0 fF; a likely cause, not isolated by a run), and sn 0.19 fF more to vcm, whose
  track now runs on under CCN's plate to MD2's gate. The halves differ by 10 % on the hold nets
  (as before) and 4 % on the sampled ones (3 % before); gtp and gtn by 3 %. vcm's track reaches
  MD1 and MD2; tg and tail carry the two more tail devices. trk and trkb now load the pulser with
  the drivers' 16 um of gate each and this short wire.
- Size: 109.7 x 59.1 um (6481 um2 of bounding box) against 92.7 x 58.1 um (5385 um2): 6.1 um
  of width for the two more tail devices, 10.9 um for the drivers between the halves (the
  capacitors keep their places above each half's pins, so RBP and RBN stand that far apart),
  1.0 um of height for two more track rows. The pump's loads in the upper row moved right by the
  two tail devices, to stay over the mirror and the pair.
- DRC and LVS: no failure met. Every build of the way read DRC 0 in the kit's deck (its three
  parts) and LVS "Circuits match uniquely" (52 devices, 28 nets). One trap avoided by
  construction: the two islands' ntap1 have one length, and the tap strips were made by name
  from their length, so `kit_tap` now makes each size once (two GDS cells of one name otherwise).
- The planted fault layout-open-via.patch still applies (regenerated at the new line numbers)
  and still fails LVS: 19 sg13_lv_nmos against 18 and 29 nets against 28. MD1 and MD2 now have
  the same nets in the schematic, so they are counted as one device there.
- Not seen by this extraction (capacitance only): the drivers' supply. Their pmos reach vdd
  through the islands' ntap1, a Metal2 rise and the 0.22 um Metal3 vdd track from the upper rail,
  47 to 60 um long: about 19 to 24 ohm of track and 4 ohm of rise at the kit's typical sheet
  resistance of Metal2 and Metal3 (88 mohm a square, in the kit's rules for Magic's extraction),
  in series with the pull-up of gtp's rise, the sampling edge. Their nmos reach vss through the
  strap and the ptap1 rail's Metal1 (about 10 ohm to the rail's rise at its left end). Not changed here; an rc
  extraction or a wider feed would tell or fix it.
- Run: `signoff run` with `--only drc,lvs,pex` on a scratch copy of signoff/sspd.toml that reads
  a scratch GDS; the patched copy's LVS once, and the faults check once on a scratch copy whose
  fault rebuild writes that scratch GDS. Not run: the bench sspd or any simulation on this
  extraction, an rc extraction, the macro's sign-off.
