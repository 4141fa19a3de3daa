# sspd: what the drawn layout's extraction changed

The drawn sampler (`layout/sspd.py`, DRC 0, LVS match) against its schematic, on its own bench
`sspd` (benches/sspd.sp: a 16 GHz tank through its own impedance at 1.2 V peak differential, the
typical pulser's clocks with its measured edges, vctl held at 0.6 V). The extracted netlist has
capacitance only (Magic, `parasitics = "c"`). All the runs are `signoff sim signoff/sspd.toml sspd
--corner CORNER`, on the schematic (`--schematic`) or the layout.

The runs:
- A, schematic as first sized (CCP/CCN 3.45 um, CHP/CHN 1.7 um) with the estimated wire loads in
  the cell. This was the design until it was drawn.
- B, the first drawing extracted, at the same sizes, with no estimated loads.
- C, CCP/CCN 4.25 um and CHP/CHN 1.15 um, extracted.
- D, as C with RBP/RBN joined to the coupling plates on Metal5 (the committed layout), extracted.
- E, the committed sizes on the schematic with no wire loads (a reference: what the wires take).

Their run folders on the machine that made them: A build/h1-sspdbench/sim-slow, sim-fast and
build/signoff/sspd.sim.sspd (typ); B to E build/lay/sim-, it1-, it2- and sch2-CORNER.

| figure | corner | A schematic | B extracted | C extracted | D extracted | E schematic |
|---|---|---|---|---|---|---|
| kpd_ua_ps (detector gain, uA/ps) | typ | 3.443 | 2.824 | 3.378 | **3.413** | 4.322 |
| | slow | 2.415 | 1.950 | 2.326 | **2.350** | 3.001 |
| | fast | 4.476 | 3.792 | 4.574 | **4.620** | 5.629 |
| lock_dt_ps (lock timing) | typ | 50.77 | 48.44 | 49.37 | **49.49** | 52.40 |
| | slow | 48.79 | 46.54 | 47.56 | **47.66** | 50.49 |
| | fast | 54.01 | 51.85 | 52.54 | **52.66** | 55.35 |
| held_mv (held difference's fundamental) | typ | 175.4 | 135.8 | 163.2 | **165.3** | 210.3 |
| | slow | 145.4 | 103.4 | 125.7 | **127.5** | 177.1 |
| | fast | 201.1 | 173.1 | 206.8 | **209.0** | 237.6 |
| kick_mv (kick-back on one tank pin, p-p) | typ | 2.476 | 1.871 | 2.302 | **2.303** | 3.077 |
| | slow | 2.168 | 1.762 | 2.155 | **2.155** | 2.678 |
| | fast | 3.077 | 2.162 | 2.625 | **2.634** | 3.782 |

held_mv is read at the pulse's fall over the first pass's eight timings, at that pass's amplitude
(about 1.4 % above 1.2 V); lock_dt_ps uses the bench's own timing convention (its reference is
trk's fall less 160 ps).

What changed, and why:
- **Kpd.** The first drawing lost 18 / 19 / 15 % at typ / slow / fast against A. The wires on the
  coupled nodes sp/sn (9 to 10 fF extracted, against the 2.6 fF estimated) lower the coupling
  divider. The wires on the hold nodes hp/hn (5.7 to 6.2 fF against 1.0 fF) slow the track and
  add to the held charge. Resizing the capacitors for the drawn wire (run C) won most of it back:
  a larger coupling capacitor for the coupling divider, and the smallest hold capacitor the kit
  allows (MIM.f: 1.30 um2), since the wire now does part of its work. Against E the wires still
  take 21 / 22 / 18 %. The committed layout meets detector_gain at typ and fast and misses it at
  slow by 2 % (notes/sspd-detector-gain-slow.md).
- **Lock timing.** The lock point moved 1.3 / 1.1 / 1.4 ps earlier (A to D). The sampled
  node's larger capacitance and the hold node's slower track delay the held value, so the zero
  crossing of the mean current comes at an earlier tank timing. The closed-loop bench's
  reference delay takes this into account (benches/loop.sh).
- **Held amplitude.** 23 / 29 / 14 % lower in the first drawing, 6 / 12 / -4 % after resizing.
  The slow corner loses the most: its track-and-hold is the slowest (pmos on-resistance at
  100 C), so the extra hold-node wire costs it most.
- **Kick-back.** Lower in every extracted run: 2.30 / 2.16 / 2.63 mV against 2.48 / 2.17 /
  3.08 mV. The larger sampled-node capacitance divides the switch's charge into the tank less
  steeply. The pins' load rises with the larger coupling capacitor instead: the tank sees
  about 11.5 fF a side in series through CCP (27 fF) and the sampled node (about 20 fF), against
  about 7.6 fF in A.
- **Tank frequency.** With the extracted sampler, the loop's preset bands ran 48 / 54 / 52 MHz
  low at the earlier preset voltages (pump-off runs of scripts/loop-presets). The presets moved to
  0.821 / 0.696 / 0.733 V (benches/loop.sh).

Wire capacitance of the committed layout (Magic, each net's total to ground and to the other
nets, fF): hp 5.65, hn 6.23, sp 9.15, sn 9.39, dp 7.48, dn 6.91, cs 19.5, csd 17.9, d1 13.6,
d2 15.0, d3 10.9, tail 14.7, tg 20.5, vcm 18.9, vctl 5.3, trk 9.9, trkb 9.2, pls 2.4, plsb 2.5;
161 fF in all. The p and n halves differ by 10 % on the hold nodes (hp 5.65 against hn 6.23) and
3 % on the coupled nodes. How the layout got there is in notes/sspd-layout-wiring.md.
