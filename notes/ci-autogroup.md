# CI: the loop bench's transistor runs starved by the bench model's streams

**Failure.** The clean-clone CI run of commit aa83822 did not finish in CI's 120 minutes. In the
clean-clone run of commit ad481cc (2026-12-20, stopped after 12 minutes of `signoff run`), `ps`
showed each of the bench model's band and lock detector streams (nice 10) at about 50 % of a core
and each of the three loop transistor runs (nice 0) at 6 %: 45 s of CPU in 12 minutes, the runs
that set the sign-off's wall time.

**Cause.** The kernel groups the scheduler by session (autogroup: /proc/sys/kernel/
sched_autogroup_enabled = 1 here). CPU time is shared between the groups first and by nice
only inside a group. benches/model-params.sh starts each band stream and the lock detector's deck
in a session of its own (setsid, so that an early exit can end it), so each had a group and a
group's share; the loop runs, the oscillator bench, the divider samples and the sampler's bench
all stayed in the sign-off's one session and shared one group's share. The bench model's nice 10
(benches/model.sh) did nothing across groups.

**Fix.** benches/loop.sh runs its transistor deck in a session of its own (setsid, killed with the
bench), so each of the three has a group; benches/model-params.sh gives each of its streams'
sessions a group nice level (`echo N > /proc/self/autogroup`, which does nothing where the
kernel has no autogroup). A short run checked that the loop's ngspice sits in a group of its own.
The figures do not depend on it: only when each run gets the cores changes.

**In CI.** The clean-clone CI run of commit 7b3088d (group nice 10): the three loop runs held 95 to
97 % of a core and ended 40 minutes into the sign-off, but the bench model's streams, held at
about 10 to 19 % of a core each while they ran, made the slow corner's parameters only after
45 minutes, and its divider search (serial points of about 5 minutes alone, seven of them since
its 12.0 GHz point failed) ran on alone until 88 minutes; with the faults the run took 1:53:47 of
wall time, near CI's 120 minutes. The streams' group nice is 5 since (a weight of 335 against a
loop run's 1024: each loop run about 0.7 of a core, each stream about 0.24), not yet measured in
a CI run.

## The autogroup off for the run (the clean-clone CI run of commit ebbc823)

**Failure.** In the clean-clone CI run of commit ebbc823 (stopped 25 minutes into `signoff run`),
`ps` showed the three loop transistor runs (each in a session of its own) at about 86 % of a core,
the bench model's lock detector decks and band streams (sessions at group nice 5) at about 36 %,
and everything left in the sign-off's own session sharing one group's share: the three oscillator
runs at about 20 % of a core, the sampler's bench at 19 %, and the bench model's divider points
(nice 10 inside that group) at 2 to 3 % (43 CPU-seconds in 24 minutes). Those runs would have
run on alone for most of an hour after the loop runs ended.

**Fix.** `.ci/run` turns the kernel's autogroup off for its run (it writes 0 to
/proc/sys/kernel/sched_autogroup_enabled and puts the former value back when it exits), so every
process shares the cores alike whatever its session, and the bench model no longer renices itself
to 10: every ngspice run of every bench then gets the same share, the longest ones end last, and
the loop runs' and the streams' own sessions (kept: they let a bench end its runs as a group) make
no scheduler groups. Where the setting cannot be written, CI says so in its first line and runs
with the machine's own setting.
