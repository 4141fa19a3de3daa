# The oscillator deck's log: a CPU line inside an oscpt line

**Seen.** The clean-clone CI run of commit 6b57d3e (the bench osc's first run as a command bench,
benches/osc.sh: benches/osc.sp in three ngspice runs through benches/lib/ngspice.sh) failed the
bench osc at slow: `sspll-measure: error: .../osc/slow/run.log:24: garbled oscpt line: expected
amp=<number>, found 'a'`. Two of the three streams' logs held their deck's last line,
`cpu_s = ...`, inside an oscpt line (`oscpt code=10 vctl=0.25 f=1.46494E+10 a` / `cpu_s = 223.7`
/ `mp=0.901828`; in the other, `oscpt code=12 vctl=0.25 f=1.4` / `cpu_s = 307.4` / `3706E+10 ...`).
The run was stopped there, 44 minutes in. The bench model's own phase-1 logs of that run had the
same: at slow one of the three held a split line (its amp field; bandpts.awk reads f alone, so
the tables were whole), and at typ and fast the cpu_s line stood as the log's second line, ahead
of every oscpt line.

**Cause.** The deck ends with `shell awk -f $ROOT/scripts/ngspice-cpu.awk`, a child that writes
its line to ngspice's standard output, the same log. ngs_run ran ngspice with its output to a
file, so ngspice's stdio wrote it in blocks of 4 KB; whatever it had not yet written when the child
ran came after the child's line, and where a block ended inside a line, that line was split. The
bench osc's deck had run under signoff, which starts ngspice through `stdbuf -oL` (line-buffered),
so the split never showed there. Through ngs_run the same deck had run in the bench model's phase
1 for several CI runs; a split that fell inside a frequency (`f=1.4`) would have read as a number
there, a band edge of 1.4 Hz in the model's table, with no error.

**Fix.** ngs_run starts ngspice through `stdbuf -oL`, as signoff does, so every line that ngspice
prints is written out whole before the child's. tests/lib/log-order-test.sh (make test) runs a
deck of 3000 numbered lines and a shell child: without stdbuf the child's line landed inside line
2964 (`line 2964 of the deck, padded tochild_done = 1`), with it after line 2999; the test checks
every line whole, in order, and the child's last.
