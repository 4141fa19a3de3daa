* Body of the lock detector's mismatch bench (benches/lockdet/mm.sh writes the deck around it: the
* corner's models, the cells, refdiv4 and the views, the parameters and the sources vvc (vctl),
* vsmp (the servo's sampling pulses), vwalk (the walk) and the run).
*
* The circuit, as the macro has it (circuits/sspll.spice's instance lines and wire capacitors):
*   the pulser (circuits/pulser.spice) from a 500 MHz reference, 0 to vdd with 60 ps edges, behind
*     50 ohm; on refo refdiv4 (clk125) and the pfd's off view (its ref-side cells, as the loop deck
*     has them: benches/views.spice), with refo's wire;
*   the bias block (circuits/bias.spice) with pd = 0: ib_ss into the sampler, its other outputs into
*     nmos diodes (as benches/sspd.sp);
*   the sampler sspd (its drawn layout's extraction) and the lock detector's front end and first
*     flops (lockdet_reads, benches/views.spice: what decides each edge's read, as in the loop
*     bench) side by side on the tank nets and on the pulser's four clocks, each clock with the
*     macro's wire to the sampler (8.5 fF) and to the lock detector (3.4 fF), the tank nets with
*     5.4 fF each; ss_en = vdd;
*   the tank: a differential 16 GHz sine about vddh through 30 ohm a side, open-circuit peak a side
*     amp (corner_amp of benches/corners.sh: the pins swing as the loop's own tank does, as on the
*     sampler's own bench); its amplitude rises over the first 1 ns from the operating point, so
*     that no step charges the coupling capacitors;
*   vctl held at the control voltage by vvc through the ammeter vam (i(vam) > 0: current that the
*     sampler pushes into vctl).
* The tank's timing: the sine's crossings are delayed by v(tau) + v(walk) ps (1 V = 1 ps).
*   The servo (the loop's own action on the timing, here ideal and in the bench): taui integrates
*   the sampler's current, -i(vam) / ctau (a later crossing gives current into vctl, which moves
*   the timing earlier). tau samples taui once a reference cycle, through the buffer btb and the
*   switch ssmp, which vsmp closes for 20 ps 1.9 ns after each reference edge (in the track phase,
*   after the pump's pulse and its tail). So each cycle runs at one timing, and the charge of a
*   whole cycle sets the next one; vsmp stops when the walks begin, and tau holds.
vsup vdd 0 {vdd}
vhh vddh 0 {vddh}
vref refs 0 pulse(0 {vdd} {t0} 60p 60p 940p 2n)
rref refs ref 50
ven ss_en 0 {vdd}
vpd pd 0 0
xb vdd vddh 0 pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlvc ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xldv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xlbf ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xlfl ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xpul vdd 0 ref ss_en trk trkb pls plsb refo pulser
xrdiv vdd 0 refo clk125 refdiv4
xpfd vdd 0 refo fb 0 up dn pfd_off
* clk125: the logic's clock tree, about 20 fF (as benches/lockdet/walk.sp)
cclk clk125 0 20f
* wire: as circuits/sspll.spice
cw_trk trk 0 8.5f
cw_trkb trkb 0 8.5f
cw_pls pls 0 8.5f
cw_plsb plsb 0 8.5f
cw_refo refo 0 5.1f
cw_ldtrk trk 0 3.4f
cw_ldtrkb trkb 0 3.4f
cw_ldpls pls 0 3.4f
cw_ldplsb plsb 0 3.4f
btp tps 0 v = {vddh} + {amp} * min(time / 1n, 1) * sin(6.283185307179586 * {ftank} * (time - 1e-12 * (v(tau) + v(walk))))
btn tns 0 v = {vddh} - {amp} * min(time / 1n, 1) * sin(6.283185307179586 * {ftank} * (time - 1e-12 * (v(tau) + v(walk))))
rtp tps tp 30
rtn tns tn 30
cw_tp tp 0 5.4f
cw_tn tn 0 5.4f
vam vctl vcx 0
xsspd vdd 0 tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
xld vdd 0 tp tn trk trkb pls plsb ss_en clk125 ld_hi ld_lo lockdet_reads
* the servo
ctaui taui 0 {ctau}
btaui 0 taui i = -i(vam)
btb taub 0 v = v(taui)
ssmp tau taub smp 0 smpsw
.model smpsw sw vt=0.6 vh=0.1 ron=1 roff=1e15
ctau tau 0 1p
* the charge meter: v(q) = the sampler's charge into vctl, 1 V = 1 pC
cq q 0 1p
bq 0 q i = i(vam)
.ic v(taui)={tau0} v(tau)={tau0} v(q)=0
.option method=trap
