# The lock detector's mismatch bench: its servo, first versions

Three failures while building benches/lockdet/mm.sh, each found in its own scratch runs of
2026-12-22, none in a committed version.

## A continuous servo read the walk's first step short
- **Cause:** the first version let the tank's timing follow the integral of the sampler's current
  at every instant. The current is not zero in the track phase: the sink mirror's tail is about
  -10 uA at slow. So the timing sawed about 0.4 ps within each cycle, and opening the servo in
  mid-cycle froze it at an intermediate point: the walk's first cycle read +0.24 to +0.32 ps where
  +1 ps was set.
- **Fix:** the timing is now a sample of the integral, taken once a cycle 1.9 ns after the
  reference edge. Each cycle then runs at one timing, set by the whole of the cycle before.

## The sample-and-hold shared charge with its integrator
- **Cause:** the first sampled version closed a switch straight from the integrator (10 fF) onto
  the hold node (1 pF). At each closing the hold node stayed where it was, so the timing barely
  moved (0.01 ps a cycle) and the servo never settled.
- **Fix:** a buffer (btb) between the integrator and the switch.

## The reader lost the first reference edge
- **Cause:** the awk reader's edge counter started empty, so the first edge was stored under an
  empty key. Cycle 0 then read from t = 0.
- **Fix:** the counter starts at 0.

## A walk too short for the former windows
- **Cause:** walks of 8 ps did not reach an edge on three slow samples of the former design, whose
  windows were over 16 ps wide.
- **Fix:** the walks now reach 10 ps. A window beyond that still fails the run, with no figure.
