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
sessions the group nice level 10 (`echo 10 > /proc/self/autogroup`, which does nothing where the
kernel has no autogroup). A short run checked that the loop's ngspice sits in a group of its own.
The figures do not depend on it: only when each run gets the cores changes.
