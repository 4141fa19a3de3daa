* sspd sign-off bench: detector gain at the lock point, each copy on its own pulser (the circuit)
*
* What it judges: the drawn block sspd (its extracted layout; signoff supplies it, the corner's
* models, vdd and vddh) for the row detector_gain (kpd_ua_ps >= 2.4 uA/ps at every corner).
* benches/sspd.sh (the command bench) writes each pass's deck around this file: the copies, the
* run, the measurements; it reads them and places the next pass.
*
* A copy (sspdbench), as the macro drives and loads the sampler, each copy its own:
*   pulser (circuits/pulser.spice, kit standard cells) from the one ideal 500 MHz reference (0 to
*     vdd, 50 ps edges, first rise at t0) through the macro's 50 ohm; refo into 15 fF; 8.5 fF of
*     wire on each clock; the lock detector's gates and its 3.4 fF of clock wire on trk, trkb,
*     pls, plsb and its tank load on the pins (as benches/sspdchar/one.sp has them);
*   bias block (circuits/bias.spice): ib_ss into the sspd's ib, the other outputs into diodes;
*   tank drive: a differential 16 GHz sine about vddh through 30 ohm a side, open-circuit peak
*     a side = corner_amp (benches/corners.sh: 0.52 / 0.508 / 0.634 V typ / slow / fast), with
*     the macro's 5.4 fF of tank wire a side: the bench model's drive (benches/sspd-char.sh), at
*     which the pins swing as the loop's own tank does at the preset band;
*   vctl held at corner_vctl (the loop bench's preset lock voltage: 0.523 / 0.625 / 0.707 V)
*     through the ammeter vam (i(vam) > 0: current that the sspd pushes INTO vctl); en = vdd.
* Why the real pulser at each corner: the slope is set by trk's and trkb's closing edges, which
*   the corners spread (trkb's turn-off edge 73 / 54 / 41 ps at slow / typ / fast); the former
*   bench, clocked at every corner by sources with the typical pulser's edges on a 1.2 V tank,
*   read 3.404 / 2.347 / 4.611 uA/ps.
* Why the sine starts at td from its rising zero crossing (the operating point sees vddh on both
*   pins): from its phase at t = 0 it leaves up to 2 x corner_amp on the coupling capacitors, which
*   decays over about 4 ns (notes/sspd-bench-own-pulser.md).
*
* Timing and current, each copy its own (cycle n: from its ref pin's n-th rise to the next):
*   dt = the ref pin's rising mid-level crossing (after its 50 ohm) to the next rising zero
*   crossing of v(inp) - v(inn) at the sspd's pins (the bench model's definition); I = the charge
*   through vam over the cycle / its length. The lock point: the rising zero crossing of I
*   against dt (a later tank crossing pushes vctl up).
* Passes (each its own ngspice run; the copies share only ideal sources):
*   pass 1: eight copies k x 62.5 / 8 ps apart over the whole tank period, and copy q with no
*     tank signal; read in cycles 2 and 3. The one rising crossing (none or more fails) is placed
*     in each cycle by the cubic through the bracketing pair and their outer neighbours; pass 2 is
*     centred on cycle 3's crossing moved on by as much again as it moved from cycle 2 to 3 (it
*     still drifts: 27.49, 27.77 and 28.27 ps in cycles 2, 3 and 5 at typ in the CI run below).
*   pass 2: a pair 1 ps apart about that point, read in cycles 4 and 5; kpd_ua_ps and lock_dt_ps
*     from the pair if it brackets the crossing in cycle 5;
*   pass 3, only if it does not: a pair about the crossing that pass 2's pair extrapolates to; if
*     that pair does not bracket it either, the bench fails (a copy of the script with pass 2
*     moved 1.5 ps off ran pass 3 and read 2.5794 uA/ps at typ on the former sampler,
*     build/hb/fb-typ; no pass 3 ran in the CI run below).
* Counts: step 1.25 ps (trap, fixed), the loop bench's and the bench model's, so that the slope
*   compares with what they integrate (and a fifth cheaper than the former 1 ps). Pass 1 runs
*   three cycles (6.16 ns): it only places the pair, and its figures (held_mv, kick_mv) come from
*   cycle 3. Pass 2 runs five (10.16 ns): from cycle 4 to 5 the slope moves +2.2 / +2.3 / +2.3 %
*   (typ / slow / fast, the CI run below; the 20-cycle pairs of the note were not rerun on this
*   sampler); each cycle more costs two copies' 2 ns. The bench fails if the slope moves more than
*   3 % from cycle 4 to 5.
*
* Printed figures ("name = number"; "#" lines give each pass's copies):
*   kpd_ua_ps   the pair's slope of I against dt in cycle 5, uA/ps; the row detector_gain's figure
*   lock_dt_ps  the lock point in cycle 5 (linear within the pair), ps
*   held_mv     the fundamental (peak) of the held difference v(hp) - v(hn) (labelled inner nets of
*               the cell) at each copy's pls falling mid-rail, over pass 1's timings, cycle 3, mV
*   kick_mv     kick-back: peak-to-peak of v(inp) of copy q over cycle 3, one side, behind its
*               30 ohm, mV
*   pins_mv     pass 2's (3's) amplitude at the pins: half the peak-to-peak of v(inp) - v(inn) over
*               cycle 5, mean of the pair, mV; a check of the drive (the bench fails if it is off
*               2 x corner_amp by more than 2 %)
*   cpu_s       the passes' ngspice CPU (user + system), s
* A failed measure, an unparsed line, a reference period off 2 ns, none or several rising
* crossings in pass 1, a pass 3 pair that misses, the amplitude or the settling check fails the
* bench with no figure printed.
*
* Figures (extracted layout: the clean-clone CI run of commit 72cbd79, `signoff run
* signoff/sspd.toml`, run folders build/signoff/sspd/spec/sspd/CORNER, each corner's command.log;
* beside them the bench model's Kpd at lock, bracketing pair, of the same run,
* build/signoff/sspll/spec/model/CORNER/params.txt, and how far the bench reads above it):
*         kpd_ua_ps  lock_dt_ps  held_mv  kick_mv  pins_mv  cpu_s  bench model's Kpd at lock
*   typ   5.03199    28.2694     224.913  3.5960   1029.17  195.1  4.890 (bench +2.9 %)
*   slow  3.97358    34.7194     107.245  2.4150   1004.21  216.3  3.954 (bench +0.5 %)
*   fast  6.84599    44.1645     205.984  4.6230   1255.54  185.4  6.314 (bench +8.4 %)
* Its slope in cycle 4 read 4.9237 / 3.8856 / 6.6912 uA/ps. Scratch runs of the bench (2026-12-22) had read 5.032 /
* 3.974 / 6.846 uA/ps, the same to three decimals. The row detector_gain (at least 2.4 uA/ps)
* is met at every corner, slow the lowest; fast / slow 1.72 here, 1.60 on the bench model's.
* The bench model's walk (benches/sspd-char.sh) reads each timing one cycle after its step, so it
* reads lower (notes/sspd-bench-own-pulser.md); former figures: notes/sspd-bench-header-history-2.md.
.subckt sspdbench vdd refs td=0 a=0
vgnd vss 0 0
vhh vddh 0 {vddh}
* the reference from the shared ideal source through the macro's 50 ohm; en = vdd; pd = 0
rref refs ref 50
ven en 0 {vdd}
vpd pd 0 0
* the bias block: ib_ss feeds the sspd, the other four outputs into nmos diodes (as the
* oscillator bench's ib_fll load)
xb vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlvc ib_vco ib_vco vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1
* the copy's own pulser; refo into 15 fF (the pfd and refdiv4 inputs with their wire)
xpul vdd vss ref en trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb, about 50 um of Metal3 each at 0.17 fF/um (as in the macro)
cwt trk vss 8.5f
* wire: as above
cwtb trkb vss 8.5f
* wire: as above
cwp pls vss 8.5f
* wire: as above
cwpb plsb vss 8.5f
* the tank drive: a differential 16 GHz sine about vddh, a peak a side open-circuit, through 30 ohm
* a side; it starts at td from its rising zero crossing (the operating point sees vddh on both pins)
vtp tps 0 sin({vddh} {a} {ftank} {td} 0 0)
vtn tns 0 sin({vddh} {-a} {ftank} {td} 0 0)
rtp tps inp 30
rtn tns inn 30
* wire: tank nets, about 60 um of Metal5 a side at 0.09 fF/um (as in the macro)
cwip inp vss 5.4f
* wire: as above
cwin inn vss 5.4f
* vctl held at the corner's lock voltage; i(vam) > 0 is current that the sspd pushes INTO vctl
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ib_ss vctl sspd
* the lock detector's load as in the macro (its loads alone, not the block): on the clocks its
* gates (its sampling-edge drivers' inputs, an inverter of pmos 5 um and nmos 1.7 um on each of
* trk and trkb, one and2_1 input on pls) with its clocks' wire (3.4 fF each), on the pins its tank load (9.2 fF and 111 uS a side, its load bench at typ with its drivers)
xldn vss trk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldp vdd trk vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xldnb vss trkb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xldpb vdd trkb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xlda ldnc pls vdd vdd vss sg13g2_and2_1
* wire: the lock detector's clocks, as in the macro
cwlt trk vss 3.4f
* wire: as above
cwltb trkb vss 3.4f
* wire: as above
cwlp pls vss 3.4f
* wire: as above
cwlpb plsb vss 3.4f
cldp inp vss 9.2f
cldn inn vss 9.2f
rldp inp vddh 9.0k
rldn inn vddh 9.0k
.ends sspdbench
* the shared sources: vdd, and the 500 MHz reference (0 to vdd, 50 ps edges, first rise at t0)
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {t0} 50p 50p 950p 2n)
