# lpf: the filter's capacitors were 6 % under their design values

**What failed.** The loop filter's header gave C1 as two cap_cmim of 53 x 53 um, "about 4.5 pF
each", and C2 as 14 x 14 um, "about 0.32 pF", from an ngspice run of each element alone at
10 MHz. A run of the same elements alone (build/me/capchk/typ: a 10 MHz AC source on each
capacitor, `print imag(-i(v))/(2 pi f)` for each source on its own line) gives 4.222 pF for
53 x 53 um and 0.296 pF for 14 x 14 um at typ: C1 was 8.44 pF and C2 0.296 pF, 6 % under the
9.0 and 0.32 pF that the filter's design asks for (the header's formula section).

**Cause.** A single `print` line with both expressions, `-i(v1)/(2 pi f) -i(v2)/(2 pi f)`,
is one expression for ngspice: it printed the sum of both admittances (4.518 pF), read as the
first capacitor's. The value per area (1.60 fF/um2) was worked back from that sum.

**Fix.** Each element is printed on its own line (benches/lpf/lpf_elements.sp at typ, slow and fast, run folders build/me/capchk/rc-CORNER),
and the capacitors are resized to 54.7 x 54.7 um (4.497 pF each at typ, C1 8.99 pF) and
14.6 x 14.6 um (0.322 pF). R1 read correctly (2206 ohm at typ). Every closed-loop run before
this change had the smaller capacitors: about 3 % more bandwidth and a zero 6 % higher than
designed, by the header's formulas.
