# The lock detector's parameter deck (benches/params/lockdet.sh): its header's figures before the clean-clone CI run of commit 72cbd79

The current-figures and cost paragraphs of benches/params/lockdet.sh's header as they stood at
commit 72cbd79, before the header took that run's figures. They are of the former lock detector
(the dummy track-and-hold, RW1/RW2 9.7 um, its switches on the pulser's trk and trkb) beside the
drawn sampler of the clean-clone CI run of commit e861a4a, before the sampler's own
sampling-edge drivers; not rerun. Run folders are under build/ and not committed. The deck's
history and what was tried: notes/lockdet-deck-cost.md.

```
Current figures (the model's entries, from the schematic blocks with the drawn sampler's
extracted layout: the header.spice and cells.spice of the clean-clone CI run of commit
e861a4a), runs by hand build/h-ld/G-typ, G-slow, G-fast (the decks as written now but for a
comment line; G-typ and G-fast the same traces, bit for bit, as build/h-ld/F4-typ and F4-fast):
  corner  ld_win_lo / hi ps  ld_win2_lo / hi ps  latency  null ps  (former deck, CI e861a4a)
  typ     -4.246 / 5.765     29.005 / 37.005     1        53.886   (29.006 / 37.006)
  slow    -2.360 / 5.647     28.873 / 36.880     1        44.876   (every entry the same)
  fast    -3.117 / 2.882     28.165 / 34.160     1        21.023   (-3.118, 28.166 / 34.161)
Every read on the same grid points as the former deck's (each window edge between the same two
points), so each entry is within 0.0015 ps of it before rounding (typ +0.0006 / +0.0007 /
-0.0003 / -0.0009, slow -0.0003 / -0.0002 / +0.0001 / +0.0004, fast +0.0005 / +0.0004 / -0.0015
/ -0.0012 ps) and five entries move by 0.001 ps in the printed digit: the residue of the step
(gs leaves up to about 0.001 ps) and of the one-cycle fast walk (above), below a hundredth of
the edges' +-1 ps quantisation; no gs puts all four of fast's within their digits (the former
ld_win_lo_ps lies 0.00003 ps from a rounding edge). The null moved by -0.001 to -0.003 ps.
Cost: two runs side by side (the wall time about the walk's): walk + latency 305 + 164 /
269 + 153 / 277 + 174 s of CPU at typ / slow / fast in the G runs (231 + 130 at typ and 229 +
134 at fast in F4-typ, F4-fast: this machine's figures moved by about a quarter with its load).
Beside the former deck at typ on the same load (build/h-ld/M-typ: the walk, then the latency
deck, beside build/h-ld/base2-typ): 283 + 118 = 400 s against 818 s, 0.49 of it; the former
deck took 1031 / 1023 / 939 s in the clean-clone CI run of commit e861a4a, so about 500 / 500 /
460 s there. In the clean-clone CI run of commit 5554fab: 534 / 545 / 494 s (walk and latency), the
entries as the G runs give them at every corner.
```

The same header's description of the latency run gave the capture flops' change at typ on that
block (1118 to 1139 ps after the edge); it now gives the CI run of commit 72cbd79's beside it.
