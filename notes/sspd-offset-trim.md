# sspd: zero-input offset current of -2.9 uA

- Cause: the sinking path (M2 -> P2/P4 -> N1/N2, two mirrors) ran stronger than the sourcing
  path (M1 -> P1/P3): P4 sees 0.66 V across it against 0.57 V on its diode P2, N2 sees vctl
  against 0.54 V on N1, and their channel-length modulation adds. The static operating point
  with pls = 1 gave -3.5 uA during the pulse; the pulsed run with no tank signal gave -2.9 uA
  average (`benches/sspd/sspd_ripple.sp`, typ, N2 = 4 um).
- Fix: N2 narrowed to 3.55 um (3.4 um gave +0.86 uA; interpolated). The figure after the trim is in
  the sspd header. The offset moves with vctl, since the output devices' Vds moves.
- In lock an offset only moves the sampling point by Ioffset/Kpd, a fixed phase shift.
