# sspd: the tank's load changed between track and hold with the dummy pair on the dummy sampler

- Cause: with the dummy pair's gates on the dummy sampler's hold nodes (the arrangement of the
  published design, "A 56 GHz 19 fs RMS-Jitter Sub-Sampling Phase-Locked Loop for 112 Gbit/s
  Transceivers", Section II.B), the main hold node is tracked while pls = 0, i.e. while the main
  pair is off (its source floats) and the dummy pair carries the tail. The dummy hold node
  is tracked during the hold, when the dummy pair is on for most of it. The two tracking loads
  differ: AC analysis at 16 GHz gave 7.4 fF per tank side in track and 9.1 fF in hold
  (`benches/sspd/sspd_cin.sp`, first draft, typ). A load that changes at 500 MHz modulates the tank.
- Fix: both pairs read the main held voltages (hp/hn). When the tail moves from one pair to
  the other the gate load on hp/hn stays about the same (one pair on, one off), which also
  cuts the kick the pulse edges put on the held voltage. The dummy sampler's hold nodes carry
  a fixed cap_cmim (3 um x 3 um) in place of the gate load.
- Check: `build/sim/sspd/cin2.sp` (static AC at 16 GHz): 9.89 fF with pls = 0 and 9.90 fF with
  pls = 1 while tracking. A static AC analysis of the hold state leaves the held nodes floating at
  a DC level the solver picks, so the hold-state figure from it (11.9 fF) is not trusted; the
  kick-back figures of `benches/sspd/sspd_ripple.sp` come from the transient.
