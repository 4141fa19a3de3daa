* Development deck: the sub-sampling loop on behavioural blocks, to set the filter
* (never used by a sign-off row). Run from anywhere:  ngspice -b benches/dev/loop_behav.sp
* It writes loop_behav.txt (time, ref, tp, tn, vctl) in the current folder, for
*   build/bin/sspll-measure loop loop_behav.txt --ref 'v(ref)' --phase 1
*
* Block figures (schematic, typ), the ones the filter in circuits/lpf.spice is designed from:
*   Kvco 555 MHz/V: oscillator bench, band 7 near 16 GHz (benches/osc.sp at typ).
*   Detector: held differential amplitude 0.184 V peak for a 1.2 V peak tank (ath = 0.153),
*   pulse 418 ps of 2 ns, mean-current slope 3.45 uA/ps (Kpd 3.4e-5 A/rad), mean current limited
*   to about +-27 uA, i.e. +-132 uA during the pulse (benches/sspd/sspd_gain.sp, run build/sim/sspd/gain-typ).
*   gm = Kpd / (0.184 V x 418 ps / 2 ns) = 0.88 mS.
*   Timing as the pulser's: tracking ends 160 ps after the reference edge, the pulse starts 153 ps later.
* The oscillator starts PHI0 rad away from its lock point: with the sample taken 160 ps after the
* edge, the lock point is a zero crossing of the tank at the sample, so an initial phase of
* -2 pi 16 GHz 160 ps + pi (mod 2 pi) plus PHI0 starts the loop PHI0 / (2 pi 16 GHz) off lock.
* A reference square wave (50 ps edges, rising at 0) is written for the measurement program.
.param fref=500e6 tref={1/fref} tp_pulse=418p r1=2210 c1=9.0p c2=0.376p
.param f0=16.0e9 kvco=555e6 gm=0.88m ath=0.153 imax=132u phi0=1.106 tstop=100n
vdd vdd 0 1.2
vddh vddh 0 2.5
vss vss 0 0
vtrk trk 0 PULSE(1.2 0 160p 20p 20p 0.98n {tref})
vpls pls 0 PULSE(0 1.2 313p 20p 20p {tp_pulse} {tref})
ven en 0 1.2
vref ref 0 PULSE(0 1.2 -25p 50p 50p 950p {tref})
xv vddh vss vctl tp tn 0 0 0 0 0 vco_beh f0={f0} kvco={kvco} amp=1.2
xs vdd vss tp tn trk 0 pls 0 en 0 vctl sspd_beh gm={gm} ath={ath} imax={imax}
* loop filter: R1 in series with C1, C2 across
r1 vctl m {r1}
c1 m 0 {c1}
c2 vctl 0 {c2}
.ic v(vctl)=0.6 v(m)=0.6 v(xv.ph)={-2*3.14159265*16e9*160p + 3.14159265 + phi0}
.option method=trap
.tran 0.3125p {tstop} 0 0.3125p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt v(ref) v(tp) v(tn) v(vctl)
.endc
.include behav.spice
.end
