# pfd: the blind time after each comparison made the band search's decisions near a coin toss

What failed: the band search counts the retimed decisions dec_up / dec_dn over a window with vctl
held at mid-rail. Through the real pulser, refdiv4, pfd, fllcp (hold on) and retime
(`benches/model-decisions.sh`, schematic, typ, run folder `build/h2-pfd/dec0-typ`: 10 ps steps,
26 clk125 decisions, 104 reference cycles, a whole walk of the 2 ns phase), fb 1 % slow gave 13
right against 10 wrong decisions and 3 without a decision: 56.5 % right, where the search needs the
right sign to win clearly (3 to 1, 75 %). The slow corner was not run with that detector.

Cause: after each comparison the kit-flop detector is blind for about 860 ps at typ (the note
"pfd: long blind time after each comparison weakens the frequency decisions"). With a frequency
offset the compared phase walks through the whole period; an edge that falls in the blind time is
lost, the detector pairs the wrong edges and reports the wrong sign until the phase has walked on
past a whole period. The wrong share is b / period: 43 % of the 2 ns period at typ, more at slow.

Fix: the pfd divides ref and fb each by 4 (two tspc2 stages on each input, inside the block, held
by en = 0) and compares at 125 MHz, once per clk125 decision; the wrong share becomes b / 8 ns. Trials
of the same bench at slow, fb 5 % slow, 40 decisions (about two walks of 8 ns), run folders
`build/h2-pfd/trial-d2-slow`, `trial-d4-slow`, `trial-t4s40-slow`, `trial-t4s20-slow`:

| pfd inputs | right / wrong / none | share |
|---|---|---|
| halved by one kit toggle flop (sg13g2_dfrbp_1) each | 28 / 8 / 4 | 77.8 % |
| divided by 4, two kit toggle flops each | 36 / 2 / 2 | 94.7 % |
| divided by 4, two tspc2 each (kept: 64 MOS against 136), 40 ps steps | 34 / 4 / 2 | 89.5 % |
| the same at 20 ps steps | 34 / 4 / 2 | 89.5 % |

(The two kit-flop trials ran at 20 ps steps with the logic's input flops as whole kit flops; the
tspc2 trials and the runs below load dec_up / dec_dn with the flops' D-pin gates alone.)

Halving alone left 5 % slow at 77.8 %, too near 75 %; the division by 4 was kept. After the change,
over one whole walk of the compared 8 ns at each corner (run folders `build/h2-pfd/dec-typ`,
`-slow`, `-fast`):

| case (fb against ref) | typ | slow | fast |
|---|---|---|---|
| 1 % slow (dec_up right), 99 decisions | 88 / 8 / 3, 91.7 % | 83 / 13 / 3, 86.5 % | 91 / 6 / 2, 93.8 % |
| 1 % fast (dec_dn right), 101 decisions | 88 / 9 / 4, 90.7 % | 84 / 13 / 4, 86.6 % | 93 / 7 / 1, 93.0 % |
| 5 % slow, 19 decisions | 19 / 0 / 0, 100 % | 16 / 1 / 2, 94.1 % | 19 / 0 / 0, 100 % |
| 5 % fast, 21 decisions | 20 / 1 / 0, 95.2 % | 19 / 2 / 0, 90.5 % | 20 / 1 / 0, 95.2 % |

The smallest share is 86.5 % (slow, 1 % slow). The wrong decisions of a walk come in one unbroken
stretch (at slow, 1 % slow: 13 decisions in a row, about 1.05 ns of the 8 ns).

What it costs: the wrong stretch, b / (e T) reference cycles at a frequency error e, is as long
as before; only the right stretches between two wrong ones are four times longer. A window that
is shorter than one walk of 8 ns (400 reference cycles at 1 %) reads all right when it misses the
wrong stretch and mostly wrong when it holds it; the band search's window has to be long against
the wrong stretch. The helper pump's charge now comes every 8 ns instead of every 2 ns, so its mean
current near phase lock is a quarter of the earlier one. The bench itself must run one whole walk
of 8 ns at 1 % (about 400 reference cycles against 100 at 500 MHz), which sets its cost.
