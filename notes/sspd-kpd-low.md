# sspd: detector gain below the hoped 1e-4 A/rad

- What: `benches/sspd/sspd_gain.sp` (16 timings 3.9 ps apart over one tank period, real pulser, tank
  1.2 V peak differential, vctl held at 0.3 / 0.6 / 0.9 V) gives a slope at the lock point of
  3.4e-5 A/rad at typ, 2.6e-5 at slow and 4.3e-5 at fast (vctl = 0.6 V), 3 to 4 times below the
  1e-4 A/rad that a 0.7 track-and-hold transfer and 1 mS of pair gm would give.
- Cause: the held difference is only 0.15 (typ) of the tank's: 0.62 from the coupling divider (17.9 fF
  into the sampled node) times 0.25 from the track-and-hold itself (switch resistance against the
  hold node, most of which is the pair's gate, and the finite turn-off edge). At slow the T&H factor
  falls to 0.18 (pmos on-resistance at 100 C), at fast it rises to 0.32: the gain spread is -25 % / +26 %.
- Not changed: with Kvco about 2 pi x 500 MHz/V and Kpd R1 Kvco = 2.5e8 /s, R1 = 0.0796 / Kpd, i.e.
  2.3 kohm at typ, 3.1 kohm at slow and 1.8 kohm at fast, at the top of the 0.5-3 kohm range that the
  filter can take. A larger gain would need a faster hold node (a smaller pair, or a buffer between the
  tank and the sampler as the published design has), a larger tail or a longer pulse (Tp is limited
  by the hold at slow: 268 ps of margin after the pulse).
