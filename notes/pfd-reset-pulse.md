# pfd: the kit flip-flop's reset makes a long minimum pulse

Cause: `sg13g2_dfrbp_1` takes about 240 ps from RESET_B falling (sharp 40 ps edge) to Q falling, and
about 300 ps when RESET_B is driven by a kit gate loaded by two flops (typ; scratch runs `char2.sp`
and `t1.sp` in `build/sim/pfd/`). With the reset made of nand2 + and2 the up/dn pulse at zero phase
error was 456 ps typ, 642 ps slow, 333 ps fast; with a single `sg13g2_a21oi_2` (AND of the outputs
and the enable in one gate) it is about 400 ps typ. A dead zone "wider than the reset pulse" on the
raw up/dn pulses would then be 450-700 ps, far above the 150-250 ps that the helper wants.

Fix: the reset is the single a21oi_2 gate (no extra delay cell: the outputs reach the full rail
about 50 ps after the clock edge, long before the 300 ps reset acts, so no runt can come from the
reset). The pump's dead zone is applied to the net-advance pulse `up AND NOT dn` (and `dn AND NOT up`),
whose width is the phase difference itself, so the dead zone no longer depends on the PFD's reset
pulse. Measured in `benches/pfd/pfd_sweep.sp`.
