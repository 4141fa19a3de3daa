# CI: the drawn sampler's bench waited for the macro's run slots and ran out of its time-out

**Seen.** The CI run of commit 72c53bd (the circuits and benches of commit accbfaf, with
comments and documents changed after it) failed after 76.2 minutes (436.4 CPU-minutes on 8
cores): `SIGNOFF FAIL sspd`, its spec check `ERROR spec 1 of 2 items passed, 3164 s`, with no
failed figure printed. The macro's sign-off was as in the run of commit accbfaf (SIGNOFF OPEN,
41 of 44, the same three pending rows), and make test passed. Only the end of that run's output
was kept, so the sampler's own log was not read; what follows is from the run folders of the
clean-clone CI run of commit accbfaf, which passed, with the same sources.

In that run the file times of build/signoff/sspd/spec/sspd/ show where the sampler's bench spent
its wall time (each pass: its deck written, then its `.err` made when ngspice starts, then its
`.log` and `.cpu` when it ends):

| corner | pass 1 deck written | ngspice started | pass 2 ended | waited | ngspice CPU (p1 + p2) |
|---|---|---|---|---|---|
| slow | 21:04:49 | 21:20:24 | 21:26:40 | 15.6 min | 264.5 + 76.0 s |
| typ | 21:26:40 | 21:26:49 | 21:33:18 | 0.2 min | 254.4 + 93.6 s |
| fast | 21:33:36 | 21:38:07 | 21:43:18 | 4.5 min | 233.4 + 86.4 s |

The slow corner took 22 minutes of its bench's 40-minute time-out (`minutes = 40` in
signoff/sspd.toml), 16 of them before its first ngspice run began.

**Cause.** benches/sspd.sh runs its passes through `ngs_run` (benches/lib/ngspice.sh), and
`ngs_run` takes one of the run slots that NGS_SLOTS names before it starts ngspice. `.ci/run`
sets NGS_SLOTS for the whole run (cores - 3 slots), so the sampler's passes queued for the same
slots as the macro's bench model streams, the loop bench's side runs, loopgain and the
oscillator's streams, which hold them for most of the first half hour. `.ci/run`'s comment said
that the sampler's bench took no slot: true when it was a deck that signoff ran itself, no longer
once it became a command bench on `ngs_run`. The time-out counts the wait; in a slower hour (the
failing run took 11 % more wall time than that of commit accbfaf) the wait and the run of one
corner passed 40 minutes. 3164 s of spec wall time fits one corner cut at its 2400 s time-out
beside the two others' 6 to 7 minutes; that reading is inferred from the times, not read in the
failed run's log.

**Fix.** `.ci/run` starts the sampler's configuration with NGS_SLOTS unset (`env -u NGS_SLOTS
signoff run signoff/sspd.toml -j 1`), so its passes start when signoff starts them, on the one
core that `.ci/run` gives that configuration beside the macro's. Nothing in the bench, its deck,
its time-out or its rows changed. With fewer than 4 cores the two configurations run one after
the other and the sampler's keeps the slots (nothing else holds them then).
