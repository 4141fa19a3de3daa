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

**What it did.** In the clean-clone CI run of commit 5554fab (5 slots on 8 cores; 63.4 minutes,
376.0 CPU-minutes) 12 to 14 ngspice runs shared the cores for most of the run instead of about
30, and the same decks cost as much as before: the divider bench's samples 23.6 to 31.9 s (28.7 s
for sample 1 at typ; 27 s a sample in the run of commit e861a4a), and the benches whose work had not
changed 1.03 to 1.26 times their CPU of that run (logic 408 against 349 s, flow 700 against 573 s,
loopgain 345 against 273 s). So the count of runs at once is not what costs the CPU: with every core
of this virtual machine busy a run takes about twice its CPU of an idle machine whatever shares the
cores, and from run to run the machine itself varies by a fifth or more. The slots stay: they keep
the bench scripts' streams from crowding out the loop runs and the runs that signoff starts, and
they cost nothing outside CI. A CPU-minute figure of a CI run on 8 busy cores is about twice the
work's CPU on an idle machine; the README's cost section says so beside the budget.

**Measured again, later the same day (about 17:30 to 18:05 UTC, the machine otherwise idle;
scratch folders outside the project, not kept).** The same decks, one at a time and then as
copies at once:

| deck (typ) | alone then | alone now | copies at once now | in the CI run of commit 5554fab |
|---|---|---|---|---|
| bench div, sample 1 | 14.8 s | 23.6 s | 24.2 s each with 4, 21.7 s each with 8 | 28.7 s |
| bench model, the chain deck | 109.4 s | 142.4 s | 163.1 s beside 6 to 8 other runs | 173.6 s |
| bench osc (three streams, benches/osc.sh) | | 753.6 s (nothing else running) | 707.1 s beside 6 to 8 other runs | 849.7 s (one run of the whole deck) |

So the machine itself ran the same deck 1.3 to 1.6 times slower than it did a few hours before,
idle both times, and at one hour eight copies at once cost no more than one alone. The CI run's
figures stand 1.13 to 1.22 times over this hour's idle ones. What the earlier rows read as "about
twice the CPU on a busy machine" was mostly the host's speed from hour to hour; the surcharge of a
busy machine is a tenth to a quarter. The budget of 200 CPU-minutes measured in CI is therefore
about 165 to 180 CPU-minutes of an idle machine's work at its speed of the hour, not about 110.

**Later.** The drawn sampler's bench, once a deck that signoff ran itself, became a command bench
(benches/sspd.sh) whose passes go through `ngs_run`, so under `.ci/run` it took the macro's slots
too, and its waits counted against its own 40-minute time-out; that failed one CI run.
`.ci/run` now runs the sampler's configuration with NGS_SLOTS unset (notes/ci-sspd-slot-timeout.md).
