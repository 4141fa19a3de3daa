# div2 / cmlbuf: splitting every pair into separate instances made the quadrature spread worse

What failed: a first mismatch sizing split every device that sets the phases into separate
npn13G2 instances, since the kit draws one area factor per instance whatever its m or Nx: div2's
hold pairs two Nx=1 instances a side, its tails 4 x Nx=4 a latch, the cmlbuf input pair four
Nx=1 instances a side (m=2 before), the cmlbuf tail 3 x Nx=4, all rppd loads four times the area.
`signoff sim` with 20 samples at typ (a copy of the configuration pointing at these circuits,
build/h3-div/cand1.toml; runs in build/h3-div/mc-cand1-typ, cml2cmos loads) gave a worst
quad_err_deg of 2.04, against 1.9 for six hand samples of the unsplit circuits.

Cause, from one-sigma sensitivities of single instances (notes/div-mismatch-quadrature.md):
- the hold pair's term is its capacitance on the latch output nodes, and an edge moves by about
  R_load x delta C; a second instance a side adds its own capacitance and its own draw, so each
  instance still moves the phase by 0.16 deg (0.20 for the single one), and the group's variance
  rises from 0.14 to 0.20 deg^2;
- four buffer input instances a side load div2's outputs (slower edges) and run at half the
  current density, so one instance still moves an edge by 0.17 deg instead of a quarter of the
  single m=2 instance's 0.45 deg: 0.26 deg^2 for the group against 0.21 with two instances.

Fix: split only where the draw averages: tails (div2 4 x Nx=4, cmlbuf 3 x Nx=4) and the cmlbuf
input pair into two instances a side; hold and track pairs stay single instances; loads four
times the area at the same resistance. Result: 0.44 deg^2 from the sensitivities, 1.92 deg worst
of 20 samples at typ (build/h3-div/signoff-div-typ); the other corners in
notes/div-mismatch-quadrature.md.
