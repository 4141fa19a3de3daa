# A planted fault in the sampler could not be caught by its own row

**What failed.** The second circuit fault was first a slip in the drawn sampler: its coupling
capacitors CCP and CCN sized 2.15 x 2.15 um instead of 4.25 x 4.25 um, in the schematic and the
layout alike, aimed at row detector_gain of `signoff/sspd.toml`. On a scratch copy with the patch
applied, `signoff sim signoff/sspd.toml sspd --corner typ` read kpd_ua_ps 1.855 against the
limit's 2.4 (3.404 in the clean-clone CI run of commit 7dd083b), and LVS still matched. But
signoff's spec check makes one item of a row over all its corners, and detector_gain already
fails at slow without the fault (2.347 uA/ps, pending). A fault must turn a passing item into a
failing one, so no slip can be caught by that row while its slow corner misses, however far it
moves typ and fast. The configuration's other figures (lock_dt_ps, held_mv, kick_mv, pins_mv)
have no rows, and a row made only to catch a fault would be a gate that guards no part.

**Fix.** The second circuit fault is now the oscillator bank's cell 2 with its neighbour's unit
count (`vco_bank_units`, row osc_overlap of the bench osc, which passes at every corner). The
sampler's patch is not kept. Once detector_gain is met at slow, a sampler slip can be aimed at it.
