# lockdet: the walk bench's cost, and what the mismatch runs leave out

What failed: the plan of 20 mismatch samples at each corner on the whole walk bench. One walk of
the whole bench (tank, main sampler, lock detector, pulser, refdiv4) costs about 8 s of CPU a
simulated ns (1060 s for 66 reference cycles of 1 ps, benches/lockdet/run.sh, the first
version at each corner), almost all of it in the PSP devices (about 330 of them, the four kit
flip-flops alone 136), at a time step the tank and the comparators hold near 0.7 ps. Sixty
samples of even a short walk across the lock window (22 cycles) would take about 60 x 350 s.

Cause: the cost is per device and per time step; a sample needs a walk of about 15 ps at 1 ps a
reference edge with a few lead-in cycles.

What was done instead: the mismatch samples run the front-end deck (benches/lockdet/walkfe.sp:
lockdet_fe, the main sampler and the pulser on the tank; no flip-flops, no refdiv4: 3.2 s of
CPU a ns), 17 cycles of 1 ps across the lock window only (benches/lockdet/mc.sh, about 150 s a
sample): the window's edges and the pump null under mismatch of the replica, the comparators,
the reference and the main sampler alike. The flip-flops' mismatch cannot move the window, and
the window near the opposite crossing and the latency were read at nominal devices only. Fewer
than 20 samples a corner were run in the time there was (circuits/lockdet.spice gives the count).

Also met: a bench script edited while three runs of it were going on broke their last lines
("k: command not found", bash reads a script as it runs); the runs' data were read again by hand.
Do not edit benches/lockdet/run.sh while a run is going.

The parameter deck (benches/params/lockdet.sh) first walked -7 to +10 ps around each crossing at
the loop's own tank amplitude (1.03 V at typ): the window there is wider than at 1.19 V, and the
first cycle already read in-window, so the reader failed ("a window starts before the walk",
560 s of CPU). The segments now start at -10 ps (98 ns a run).
The second run (segments from -10 ps, 848 s of CPU, typ, schematic sampler) failed the same way:
every read from -9.1 ps to +4.9 ps about the null (55.15 ps) was in-window, the lo comparator
never fired on that side; the opposite window read -4.0 / +5.5 ps. The front-end walks of that
version at the same amplitude (24 cycles each way, 164 and 166 s of CPU) showed the read memory
at typ (+-1.4 ps, notes/lockdet-read-memory.md); why the first reads of that run stayed in-window
as far out as -9.1 ps was not isolated (the run's data were not kept).
With the memory removed (inverters and nor latches) and the four-edge history in place, the
parameter deck passes at typ, slow and fast (same script, same walk; 1328 / 1342 / 1320 s of
CPU, against 848 s for the earlier block: six more flops and two or4_1, about 220 PSP devices, add about
60 %). Its entries are in circuits/lockdet.spice. A shorter walk (segments of 17 cycles instead
of 21) would save about 15 %; it was not tried, as the slow window (11 ps wide) leaves little
room at the segment ends.

**The parameter deck at 2 ps a reference edge.** In the clean-clone CI run of commit 29307d3 the
deck (21 cycles a segment at 1 ps) took about 1620 CPU-s a corner inside the bench model, the
longest deck of that bench and of the fault that reruns it, whose wall time it set. It now walks
11 cycles a segment at 2 ps (58 ns): by hand on that run's typ header and netlist (the extracted
sampler), 811 CPU-s, pump null 53.63 ps (53.57 at 1 ps), window -3.76 / +6.25 ps (-2.63 / +7.38 at
1 ps: each edge now known to +-1 ps, so both moved by 1.1 ps), width 10.01 ps (10.01), the second
window 29.49 / 39.49 ps, latency 1; its check of the windows inside the walked spans passed. Not
run at slow or fast.
