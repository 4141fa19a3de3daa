* bias -- resistor-set constant-gm (beta-multiplier) current reference with pmos output mirrors
*
* Topology
*   Core: nmos pair MNA (1x, diode) / MNB (4x) with the rppd resistor RS in the source of MNB;
*   the pmos mirror MPA / MPB (MPB diode, node vbp) forces equal branch currents I0, 24.5 uA at
*   typ. MNB is cascoded by MNCB, whose gate vcn comes from I0/4 into two stacked nmos diodes
*   (MPC, MND1, MND2). Decoupling: cap_cmim 36 x 36 um (about 1.9 pF) from vdd to vbp.
*   Start-up: the weak long pmos MSU1 pulls node su up; su turns on MSU3, which pulls vbp down
*   until the core conducts; MSU2 (gate na) then pulls su to about 8 mV and MSU3 is off.
*   Outputs: pmos mirrors from vbp, the same finger (W 7 um, L 1 um) as MPB, not cascoded
*   (see Headroom).
*   Power-down: pd = 1 pulls vbp to vdd (MPD1, gate pdb from the local inverter MIPN/MIPP) and
*   na to vss (MPD2), pulls su to vss (MSU4) and turns the start-up pull-up MSU1 off (its gate
*   is pd), so nothing but leakage flows.
*
* Why constant-gm: with K = 4 the square-law core sets gm(MNA) = 2(1 - 1/sqrt(K))/RS = 1/RS,
*   so an nmos fed from these currents at a similar current density has a gm that tracks 1/RS
*   over process and temperature. The sub-sampling pump's transconductance, which sets the
*   loop bandwidth, is such an nmos; the loop filter resistor is rppd as well, so gm*R, and with
*   it the loop gain, holds. Measured: gm of the ib_ss load diode times RS = 2.03 / 2.00 / 2.05
*   at typ / slow / fast (benches/bias/bias_dc.sp, gmr_ss). The price: the currents themselves rise
*   with temperature (mobility falls): at tt alone they are -11 % at 0 C and +34 % at 100 C
*   against 27 C (dev run, not a bench); in the locked corners the resistor corner offsets part
*   of it (slow = ss/wcs/100 C is the high end, +11 %).
*
* Ports (in the order of the blocks page)
*   vdd    supply 1.2 V +-5 %; the core and all five output mirrors run from it.
*   vddh   2.5 V supply: not used, left unconnected inside (an LV pmos from vddh would see more
*          than 1.3 V, and the vdd mirrors have the headroom they need).
*   vss    ground.
*   pd     input, 1.2 V CMOS, active high: pd = 1 turns every output off (below 5 nA);
*          pd = 0 runs, and the reference restarts by itself. Presents 10 fF (cin_pd).
*   ib_ss  output, 50 uA flowing OUT of this block INTO the pin (the sub-sampling pump's nmos
*          diode, about 0.4-0.5 V).
*   ib_vco output, 50 uA OUT of this block INTO the pin (an npn13G2 diode, 0.7-0.8 V, or an
*          nmos diode).
*   ib_div output, 50 uA OUT of this block INTO the pin (npn13G2 diode, with its 2.4 kOhm
*          emitter resistor about 0.85-0.9 V).
*   ib_buf output, 100 uA OUT of this block INTO the pin (two npn13G2 diodes in parallel).
*   ib_fll output, 50 uA OUT of this block INTO the pin (nmos diode).
*   Compliance: each output is a plain pmos drain; ib_div at typ gives 48.9 / 48.3 / 47.4 /
*   46.7 / 45.5 uA at a pin voltage of 0.4 / 0.6 / 0.8 / 0.9 / 1.0 V (benches/bias/bias_dc.sp,
*   ib_div_at_*). At slow (vdd 1.14 V) it holds to 0.9 V (53.1 uA) and falls to 48.6 uA at
*   1.0 V. Keep the load below 0.9 V.
*
* Headroom: the worst load is the npn13G2 diode over 2.4 kOhm that div2 and cmlbuf use: about
*   0.9 V, leaving 0.29-0.36 V across the output pmos (vds_min_out). A pmos cascode needs two
*   saturation voltages (about 0.35 V) and does not fit, so the outputs are simple mirrors with
*   L = 1 um. The current still depends on the pin voltage (about 0.9 % per 100 mV), so an
*   output into 0.88 V gets 4 % less than one into 0.43 V (ib_div against ib_ss).
*
* Sizes and the reason for each (gm/ID and ID/W from doc/tables/gmid_*.txt, made by
* scripts/tables.sh from benches/devices/*.sp, which run L up to 0.5 um; the L = 1 um
* figures below are operating points of benches/bias/bias_dc.sp at typ)
*   MPB, MPA, outputs: finger W 7 um, L 1 um, 1.75 uA/um (the L 0.5 um table gives gm/ID 12
*     at that density; at L 1 um |VGS| is about 0.5 V and the saturation voltage near 0.2 V);
*     I0 = 4 fingers, 50 uA = 8, 100 uA = 16, all fingers equal, so the ratios are counts.
*     L went from 0.5 to 1 um because at 0.5 um the supply sensitivity was +-1.8 % and the
*     load-voltage error 6.5 % (notes/bias-supply.md).
*   MNA 5/1 um and MNB 4 x 5/1 um: moderate inversion, gm/ID of MNA 10.4 at typ (7.9 slow,
*     11.2 fast; gmid_mna); L = 1 um for output resistance.
*   RS rppd w 1 um, l 14.8 um (about 3.9 kOhm): sets the outputs between -8 % and +13 % of
*     nominal over all corners and vdd +-5 % (tuned in dev runs from l = 15 um).
*   MNCB 5/0.5 um; MND1/MND2 1.25/1 um at I0/4 (the density of MNA): vcn is about two VGS, and
*     the drain of MNB sits at 0.45 V, near the VDS of MNA (0.40 V) (same dev run).
*   MSU1 0.15/5 um: 1.2 uA while running (part of the 55 uA), 0.75 um2 of gate on pd;
*     MSU3 0.5/1 um: its pull on vbp peaks at 36 uA during a start at typ, so the outputs
*     overshoot by 7 % at most; MSU2 2/0.5 um trips when na rises. (Dev run at typ, pins held
*     at 0.45/0.77/0.88 V, vdd ramp of 100 ns.)
*   Switches MPD1/MPD2/MSU4 and the pd inverter: minimum length, 0.5-1 um wide.
*   Junction areas: explicit for single-finger devices (as=ad=w*0.34u, ps=pd=2*(w+0.34u));
*   for ng > 1 they are left 0 and the kit subcircuit computes them.
*   No wire loads are estimated: every node here is DC (vbp carries 1.9 pF on purpose).
*
* Figures (schematic; benches/bias/bias_dc.sp and benches/bias/bias_pd.sp, scripts/sim at each corner)
*                        typ (1.2 V)   slow (1.14 V)   fast (1.26 V)
*   ib_ss  uA            48.8          55.7            51.4
*   ib_vco uA            47.6          54.7            49.9
*   ib_div uA            46.9          53.7            49.3
*   ib_buf uA            93.7          107.5           98.6
*   ib_fll uA            48.8          55.6            51.4
*   range at vdd*0.95 .. vdd*1.05, all outputs (as % of 50/100 uA):
*                        -8.0 .. -1.4  +4.5 .. +12.9   -3.0 .. +3.8
*   vdd current of the bias itself (not counting the outputs), uA:
*                        55.4          62.5            58.5
*   vddh current         0             0               0
*   outputs with pd = 1, largest (ib_buf), nA:
*                        1.9           4.8             1.7
*   vdd current with pd = 1, nA:  7   34   7 (transient, incl. outputs); 3 / 25 / 4 at DC
*   settling to 2 % after pd falls, ns (after 1 us off / 20 ns off / 2 ns off):
*                        207/204/195   294/282/178     174/161/189
*   start from a 100 ns vdd ramp, to 2 %, ns:
*                        305           382             265
*   overshoot of ib_ss after a restart: +4.6 % / +2.7 % / +6.7 %
.subckt bias vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll
* ---- power-down inverter: pdb = not pd
xmipn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmipp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- core: pmos mirror (MPB diode on vbp)
xmpa na vbp vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xmpb vbp vbp vdd vdd sg13_lv_pmos w=28u l=1u ng=4
* ---- core: nmos pair, MNB = 4 x MNA, cascode MNCB on MNB, RS in the source of MNB
xmna na na vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnb xc na ns vss sg13_lv_nmos w=20u l=1u ng=4
xmncb vbp vcn xc vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrs ns vss vss rppd w=1u l=14.8u b=0
* ---- cascode gate: I0/4 into two stacked nmos diodes
xmpc vcn vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmnd1 vcn vcn dm vss sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmnd2 dm dm vss vss sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
* ---- decoupling of the mirror gate line to vdd
xcf vdd vbp cap_cmim w=36u l=36u
* ---- start-up
xmsu1 su pd vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsu2 su na vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsu3 vbp su vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsu4 su pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- power-down switches
xmpd1 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd2 na pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- outputs: current flows out of each pin into the load's diode
xmoss ib_ss vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=8
xmovc ib_vco vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=8
xmodv ib_div vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=8
xmobf ib_buf vbp vdd vdd sg13_lv_pmos w=112u l=1u ng=16
xmofl ib_fll vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=8
.ends bias
