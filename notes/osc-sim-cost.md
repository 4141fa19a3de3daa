# The oscillator bench on its real loads cost 25 minutes a corner

**What failed.** With the real div2, cmlbufs, sspd, pulser and both hdiv4 on the tank, the first
version of benches/osc.sp (16 codes at four control voltages and two more points near 16 GHz,
44 points of 3 ns, the default sparse solver) ran at about 32 s a point at typ with the
machine loaded (a `signoff sim ... --corner typ` run, stopped after 12 points): about 25 minutes
a corner, against the 15 minutes of one core that the bench may take beside the loop bench in CI.
The same deck without the two hdiv4 had taken 18 s a point (build/h4-osc/osc-noh4-typ, 40
points in 8.7 minutes of CPU).

**Cause.** The two hdiv4, off (en = 0) but still simulated, are 74 npn13G2 with their internal
nodes: a 1 ns run of the deck at typ took 17.5 s against 6.3 s without them, of which the matrix
factorisation was 3.4 s against 0.5 s (build/h4-osc/cost-h4 and cost-noh4, `rusage`), and the
device evaluation about twice as long. The four-point grid also ran two points a band that no
figure needs.

**Fix.** KLU (`.option klu`): the same 1 ns took 11.3 s, factorisation 0.9 s
(build/h4-osc/cost-h4-klu), with the same frequencies to the six digits printed
(benches/vco/osc_settle.sp at slow, 9 ns, with and without it: 15.3743 / 15.3771 / 15.3775 /
15.3777 GHz in the windows from 1 to 9 ns both ways; build/h4-osc/settle-slow-klu, the other
run's folder since reused). The points: every code at its two band
edges, and only a code that reaches 16 GHz gets two or three more, placed one at a time to
bracket the crossing within about 0.1 V (header of benches/osc.sp). The signoff runs then took
928 / 907 / 987 s of CPU at typ / slow / fast (36 / 35 / 38 points), with the machine's load near
10 on 8 cores (build/h4-osc/first/signoff-osc-typ, -slow, -fast): about 15 to 16.5 minutes, at
or a little over the aim, since each point must hold one whole reference period after the
start-up (header of benches/osc.sp). After div2 and cmlbuf gained instances (38 npn13G2 in the
three blocks, from 24) the runs took 877 / 791 / 948 s (build/h4-osc/signoff-osc-typ, -slow,
-fast, load 10 to 14).

**Also met.** A local point that clipping put on a band edge repeated that edge's vctl, and
`sspll-measure osc` refused the table (two points at vctl = 0.25 V, code 11 at fast, a hand run
before the hdiv4 existed, build/h4-osc/osc-noh4-fast); a point that lands on one already run is
now left out.
