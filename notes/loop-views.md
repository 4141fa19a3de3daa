# Loop deck: the idle helper blocks and the lock detector's back end by views

**Failure.** The clean-clone CI run of commit aa83822 did not finish within CI's 120 minutes. With
the lock detector (462 MOS devices) and the frequency counter (448) in the macro, the closed-loop
deck had twice the devices it had before (1729 against 819), and device evaluation is most of its
time: the typ transistor run passed 78 CPU-minutes in the CI run of commit 29307d3 (42 before the
two blocks). The oscillator decks (benches/osc.sp, benches/params/bands.sp) carried the whole lock
detector on the tank too.

**Cause, measured.** The typ loop deck (that CI run's netlists, the extracted sampler, KLU, the preset
at 0.650 V), the first 3 ns, ngspice's rusage (`Transient analysis time`), one core each, four runs
side by side on this machine:

| deck | transient s / 3 ns | load time / iteration |
|---|---|---|
| the whole macro | 106.3 | 11.1 ms |
| cml2cmos, tspc4, pfd and fcount by their off-state views | 64.0 | 6.6 ms |
| and no lock detector at all | 25.2 | 2.5 ms |

The iterations (8560 over 2436 time points) are the same in all three: the cost is device
evaluation, and the lock detector's back end (ten kit flip-flops, two or4, two nand2: 300 of its
462 devices) and the idle counter (448) are most of it.

**Fix.** benches/views.spice: off-state views of the pfd and fcount (digital, static in the loop
run: fll_en = fcp_en = cnt_en = 0; the pfd view kept the gate on its ref pin; since 2026-12-22 it
keeps the block's ref-side cells, the first ref-side tspc2 stage and the nand2, which still switch
with ref while en is low: benches/views.spice), and the view
lockdet_reads: the lock detector's front end (lockdet_fe, from circuits/lockdet.spice) with the
block's first history flops, whose Q_N is each reference edge's read. cml2cmos and tspc4, off in
that run too, stay on transistors (64 devices): the specification wants every analog block of the
closed loop on transistors, and the checks below were made with their views as well, which leave
the tank, vctl and the phases as they are. benches/loop.sh writes a copy of the macro with these
three instances in its run folder (each line must be found once) and forms
the block's retimed reads from the first flops by the back end's rule (benches/loop-reads.awk: at a
rising clk125 edge the OR of the latest read and the three before it, taken by the logic at the
next edge). The vctl load deck uses the same copy. The band tables and the oscillator bench take
lockdet_reads on the tank (the rest of the back end reaches nothing of the tank).

**Check, the same typ deck over 24 ns (12 reference cycles of the start), whole macro against the
views**, one core each side by side: transient analysis 837.6 s against 291.7 s (34.9 and 12.2 s
per ns: 2.87 times less); the oscillator's crossing timing at each of the 12 reference edges within
0.007 ps (0.0003 ps at the first, 0.0071 at the last); the first flops' reads the same (the high
side fired from 4 to 23.3 ns in both); the one rising clk125 edge with three reads behind it in
that span gave the block's own ld_hi / ld_lo equal to the formed read (the span is too short for
more; the rule itself is checked on the whole block at every clk125 edge of the bench model's lock
detector deck, its ld_latency); a ckb rising edge came at least 1.63 ns before the next clk125
edge, so the first flop has its clock-to-Q long before the retiming edge. Supplies over 4 to 24
ns: vdd 1.0505 mA whole, 0.9626 mA with the views, vddh 13.040 mA both: the views leave 88 uA of
vdd out (the back end's clocked flops and the pfd's draw with fll_en low), 0.105 mW, so power_mw
(33.83 mW whole over that span) reads 0.3 % low; the specification's limit is 60 mW.

**Check, the band tables:** benches/params/bands.sp, code 7 at typ (that CI run's netlists), whole
lock detector against lockdet_reads: the four points (vctl 0.25, 0.95, 0.7355, 0.6355 V) gave the
same frequencies and amplitudes to every printed digit; 224.6 s against 143.7 s of CPU. **The
oscillator bench:** `signoff sim signoff/sspll.toml osc --corner typ` with the view gave all 36
points' frequencies of the CI run of commit 29307d3 at typ to every printed digit (three amplitudes
differ in the sixth digit), and the same figures (f_low 14.641, f_high 17.428, overlap 164.4 MHz).
