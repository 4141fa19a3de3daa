# CI: the same ngspice run costs more CPU the more runs share the cores

**Seen.** In the clean-clone CI run of commit e861a4a (74.0 minutes, 459.8 CPU-minutes on 8 cores)
about 30 ngspice runs shared the 8 cores for most of the run: three loop runs (a transistor run
and a side run each), three bench model runs (up to four band streams, the lock detector's deck,
the divider points and the noise decks each), the oscillator's three corners and the divider's
samples. Decks of that run, run again from its run folders on the machine after it, with few other
runs beside (user + system time of ngspice, /usr/bin/time):

| deck (typ) | in the CI run | again, load 4 to 6 on 8 cores | ratio |
|---|---|---|---|
| bench div, sample 1 (`div/typ_sample_1/run.sp`) | 27 s (537 s for 20 samples) | 14.8 s alone | 1.8 |
| bench model, the chain deck (`model-params/chain.sp`) | 173.6 s | 109.4 s | 1.59 |
| bench model, the sampler's characteristic (`model-params/sspd/sspdchar.sp`) | 237.8 s | 139.6 s | 1.70 |

The divider's sample deck run as N copies at once on the idle machine (in a scratch folder outside the project, not kept):
14.8 s alone, 15.1 s a copy with 4 at once, 16.7 s with 8, 18.5 s with 16 and 19.1 s with 30. So
the share of the cores explains only part of the CI run's ratio of 1.6 to 1.8; the rest comes with
what ran beside (the loop's and the model's larger decks, which share the cache and the memory
bus) and with the host, whose clock this virtual machine does not show (`/proc/cpuinfo` reads
1995 MHz at any load; the steal time in `/proc/stat` was 1.7 % of the user time). A CPU-time
figure of a run is the figure of that run at that load, not of the work alone.

**Fix.** Fewer runs at once where the project decides it: every ngspice run of the bench scripts
that goes through `ngs_run` (benches/lib/ngspice.sh: the bench model's decks and streams, the
loop bench's side run, the bench loopgain) takes one of N run slots first, an flock on a file of a
folder that NGS_SLOTS names, and gives it back when it ends. `.ci/run` sets N = cores - 3 (1 at
least): the three loop transistor runs, the longest, take no slot and start at once, and the runs
that signoff starts itself (the oscillator's corners, the divider's samples, the sampler's bench)
are signoff's own (its `-j`). Outside CI, with NGS_SLOTS unset, nothing waits. A run that waits for
a slot polls every 2 s; its .cpu line times only its ngspice.
