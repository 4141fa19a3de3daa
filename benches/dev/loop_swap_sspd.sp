* Development deck, second swap: the loop with the transistor pulser, sspd, bias and lpf, and
* the behavioural oscillator of benches/dev/behav.spice (never used by a sign-off row).
* Run: scripts/sim benches/dev/loop_swap_sspd.sp typ build/sim/swap/sspd-typ
* The oscillator's figures are the transistor vco's in the loop at typ, band 8: Kvco 646 MHz/V
* near vctl 0.71 V, 16.0 GHz at 0.708 V, 1.06 V peak differential (notes/loop-preset-band.md).
* The reference (1.2 V, 50 ps edges, through 50 ohm) has its first edge at 490 ps. 38 cycles.
.include behav.spice
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlvc ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqdv ib_div ib_div ndv vss npn13G2 Nx=1
xrdv ndv vss vss rppd w=1u l=9u
xqb1 ib_buf ib_buf nb1 vss npn13G2 Nx=2
xrb1 nb1 vss vss rppd w=2u l=9u
vssen ss_en 0 {vdd}
vrefs refsrc 0 PULSE(0 {vdd} {0.490n-25p} 50p 50p 950p 2n)
rref refsrc ref 50
xp   vdd vss ref ss_en trk trkb pls plsb refo pulser
* refo drives the pfd and the divide-by-4 in the macro: about 15 fF
crefo refo vss 15f
xs   vdd vss tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
xv   vddh vss vctl tp tn 0 0 0 0 0 vco_beh f0=16.0e9 kvco=646e6 v0=0.708 amp=1.06
* the filter with its trim as in the macro: lpf's C1 cold plate c1b on ktrim at code 3 (k2 = 0,
* k1 = k0 = 1, the logic's reset code), its bits tied to the rails
* (added with the trim; the figures quoted for this deck are from before it: with the trim it
* is not run beyond a 50 ps check, notes/ktrim-design.md)
xf   vctl vss c1b lpf
xkt  vdd vss c1b vss vdd vdd ktrim
.ic v(vctl)=0.708 v(xf.m)=0.708 v(xv.ph)=0
.option method=trap
.tran 0.3125p 76.6n 0 0.3125p
.control
run
set wr_singlescale
set wr_vecnames
wrdata swap.txt v(ref) v(tp) v(tn) v(vctl)
.endc
.end
