* Development deck, first swap: the loop with the transistor vco, coil, bias and lpf, and the
* behavioural detector of benches/dev/behav.spice (never used by a sign-off row).
* Run: scripts/sim benches/dev/loop_swap_vco.sp typ build/sim/swap/vco-typ
* The detector's figures are the transistor sspd's at typ (see loop_behav.sp); its timing
* follows the pulser's (tracking ends 160 ps after the reference edge, the pulse 153 ps later,
* 418 ps long). Band 8 and vctl 0.729 V are the loop bench's typ preset; the reference's first
* edge comes at 492 ps. 38 reference cycles.
.include behav.spice
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
* the bias outputs that feed no block here end in kit diodes like their blocks' own
xlss ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqdv ib_div ib_div ndv vss npn13G2 Nx=1
xrdv ndv vss vss rppd w=1u l=9u
xqb1 ib_buf ib_buf nb1 vss npn13G2 Nx=2
xrb1 nb1 vss vss rppd w=2u l=9u
xv   vddh vss vctl tp tn vdd vss vss vss ib_vco vco
xl   tp tn vddh coil
* tank loads of div2 and sspd: about 33 fF a side in all (notes/loop-preset-band.md)
ctp tp vss 33f
ctn tn vss 33f
* the filter with its trim as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0,
* k1 = k0 = 1, the logic's reset code), its bits tied to the rails
* (added with the trim; the figures quoted for this deck are from before it: with the trim it
* is not run, an operating-point check only, notes/ktrim-design.md)
xf   vctl vss c1b lpf
xkt  vdd vss c1b vss vdd vdd ktrim
vtrk trk 0 PULSE(1.2 0 {0.492n+160p} 20p 20p 0.98n 2n)
vpls pls 0 PULSE(0 1.2 {0.492n+313p} 20p 20p 418p 2n)
ven  en 0 1.2
vref ref 0 PULSE(0 1.2 {0.492n-25p} 50p 50p 950p 2n)
xs   vdd vss tp tn trk 0 pls 0 en 0 vctl sspd_beh gm=0.88m ath=0.153 imax=132u
.ic v(vctl)=0.729 v(xf.m)=0.729 v(xv.bq1)={0.66*vddh+0.1}
.option method=trap
.tran 0.3125p 76.6n 0 0.3125p
.control
run
set wr_singlescale
set wr_vecnames
wrdata swap.txt v(ref) v(tp) v(tn) v(vctl)
.endc
.end
