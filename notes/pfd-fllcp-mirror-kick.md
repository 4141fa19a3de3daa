# fllcp: the mirror gate kicked by the switch raised the pumped current

Cause: with the source mirror's gate (node pg) decoupled only by its own gate capacitance, the
switch's drain node (psd) falling from vdd to about 0.8 V on each up pulse coupled through the
mirror transistor's gate-drain capacitance and pulled pg down by 45 mV for the whole pulse: the
sourced current went from 27 uA to 45 uA during pulses (typ, scratch run `dz1.sp` in
`build/sim/pfd/`). The small 2 um pmos switch also dropped 0.19 V.

Fix: 1 pF cap_cmim from pg to vdd and 1 pF from the nmos mirror gate (ib) to vss; pmos switch 4 um,
nmos switch 2 um. The charge-sharing step (the switch's drain node sitting at a rail between
pulses) remains: about 4 fC per pulse that passes the dead-zone gate, which makes the edge of the
dead zone a step (see `benches/pfd/pfd_sweep.sp`).
