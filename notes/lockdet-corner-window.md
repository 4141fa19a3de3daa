# lockdet: a fixed window reference cannot hold 3 to 5 ps over the corners

What failed: the first window reference was a tap pair of an rhigh divider from vdd (about
+-69 mV at typ, scaling with vdd only). The held difference that it is compared with is the
tank's timing through a track-and-hold whose attenuation moves with the corner: the replica's
held peak was 160 / 256 / 334 mV at slow / typ / fast (the main sampler's 140 / 220 / 270 mV),
a ratio of 0.63 / 1 / 1.30 (benches/lockdet/run.sh, 66 cycles of 1 ps, schematic, the first
version; 1060 s of CPU each). A window of +-4 ps at typ then becomes about +-6.3 ps at slow and
+-3.1 ps at fast: no fixed reference meets 3 to 5 ps at all three.

Cause: the sampling switch's conductance (slow: ss devices at 100 C and 1.14 V) sets both the
track-and-hold's attenuation and, as the main sampler's, its lag, so a replica that keeps the
main sampler's lag (the window centre) keeps its amplitude spread too.

Fix (partial): the reference is now 2 x iw x RW, with iw the saturation current of a pmos whose
source-gate voltage is 0.71 vdd (about the sampling pmos's 0.85 V), mirrored into th and out of
tl around vcm; RW is rppd. Its ratio over the corners is 0.713 / 1 / 1.35 (operating point,
reference only). DC sweeps of the candidates (pmos in saturation at a vdd-ratioed gate, L 1 um:
current ratio 0.61 to 0.67 at slow and 1.38 to 2.28 at fast for source-gate voltages 1.05 to
0.45 V; rhigh or rppd resistors go the wrong way at slow, +5 % and +11 %) found none closer to
0.63 at slow without overshooting at fast. What is left: at slow the window is about 10 ps wide
against 8 ps at typ (front-end walk, LD_DECK=walkfe, 20 cycles of 1 ps; 152 s of CPU), over the
specification's 5 ps a side; see circuits/lockdet.spice for the final figures.
Not tried for want of time: a switched-capacitor reference (a MIM capacitor switched at the
reference rate scales as the hold capacitor does) or a reference taken from a replica switch
biased exactly as the sampling one.
