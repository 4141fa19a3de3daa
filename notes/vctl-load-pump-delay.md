# The filter's design took 50 fF of other loads on vctl (194 fF measured) and 0.36 ns of pump delay (0.64 ns)

**What was found.** lpf.spice's design takes C2 as the block's capacitor (325 fF at typ by
benches/params/lpf.sp) with about 50 fF of other loads on vctl (the varactors' and pumps'
junctions), and the pump's charge arriving 0.36 ns after the sampling instant (5 deg at 40 MHz).
Measured at typ:
- vctl carries 194 fF besides the filter (the whole loop deck with a source in place of the
  filter, oscillator running on band 8, pump off, vctl stepped by 20 mV; the charge over the
  step averaged over whole oscillator periods, flat from 0.1 to 2.5 ns: runs build/vload-typ and
  build/t1/typ/agree; benches/params/vctl-load.sp and .awk). Most of it is the varactors
  (source and drain on vctl; their gates are AC-coupled, so the gate-channel capacitance loads vctl
  at loop frequencies) and the 26 fF wire. The total on vctl is then 519 fF against the design's
  376 fF, and the filter's high-frequency pole 1 / (R1 C1 C2 / (C1 + C2)) about 118 MHz against
  160 MHz (R1 2749 ohm): some 6 deg less phase margin at a 45 MHz crossover than the design's
  continuous estimate.
- The pump's timing-dependent current (benches/sspd-char.sh's deck with its ammeter current
  written out, run build/pc-typ) has its centroid 808 ps after the reference edge, 644 ps after
  the sampling instant (sspd_t_sample 164 ps), not 0.36 ns: the pump's mirrors spread the current
  about 0.3 ns past the pulse. At 40 MHz that is about 9 deg rather than 5.

**What was done.** Nothing in the circuits: both are measurement findings for the filter's owner
(the bandwidth and phase-margin rows are the loop model's, which now takes lpf_c2 plus the
measured load in the loop bench's agreement, sspll-model step --vctl-load-f). The loop bench
measures the load at each corner in its side run (benches/loop.sh). The pump delay has no model
parameter yet (notes/agreement-sampler-startup.md, "The lag, traced").
