* fllcp: dead-zone charge pump of the frequency-locked helper, onto the shared loop filter (vctl),
* with a hold switch that ties vctl to mid-rail during the band search.
*
* Idea: the helper of "A 56 GHz 19 fs RMS-Jitter Sub-Sampling Phase-Locked Loop for 112 Gbit/s
* Transceivers" (Kurth et al.), Sections II.C-II.D: a phase-frequency detector with a deliberate dead
* zone, since the helper only needs frequency lock. Designed here for SG13G2 kit cells and sg13_lv.
*
* Topology
*   enable   enp = en AND NOT hold (sg13g2_nor2b_1). The pump runs only with en = 1 and hold = 0.
*   net advance upx = up AND NOT dn, dnx = dn AND NOT up (sg13g2_nor2b_1 each). With the PFD's
*            reset, upx is high for the time by which ref led fb (dnx: fb led ref); the common
*            minimum pulse of both outputs (about 370 ps, see pfd.spice) cancels here, so the dead
*            zone does not depend on the PFD's reset pulse.
*   dead zone  the source switch is on while upx AND (upx delayed by one sg13g2_buf_1) AND enp
*            (sg13g2_nand3_1, low = on); the sink switch while dnx AND (dnx delayed) AND enp
*            (sg13g2_and3_1). A net-advance pulse shorter than the delay plus the gate's switching
*            threshold leaves the switch off: no charge. Pulses just past the edge dump the charge
*            of the switch's drain node (about 4 fC, it sits at its rail between pulses), then the
*            charge grows with the pump current times the extra width.
*   pump     ib (50 uA in) into diode xmn0 (5u/0.5u); sink xmn1 (3.5u/0.5u, about 32 uA); xmn2 (3.5u/0.5u)
*            through enable switch xmn3 feeds pmos diode xmp0 (10u/0.5u), mirrored by xmp1 (10u/0.5u)
*            as the source. Drain switches xmps (pmos 4u/0.13u) and xmns (nmos 2u/0.13u) to vctl.
*            With enp = 0 xmn3 opens and xmp3 pulls the pmos mirror gate to vdd: no bias current.
*            1 pF cap_cmim on each mirror gate keeps the switch's drain swing from kicking the
*            gate (without them the sourced current rose from 27 to 45 uA during a pulse,
*            notes/pfd-fllcp-mirror-kick.md).
*   hold     vdd - xmph (pmos 16u/0.13u, on when hold = 1) - rppd 1u x 6.3u - vctl - rppd 1u x 6.3u
*            - xmnh (nmos 6u/0.13u) - vss. vctl is the mid-point of this kit-resistor divider while
*            hold = 1; with hold = 0 both end switches are off and the divider draws nothing.
*
* Ports (vdd 1.2 V +-5 %, CMOS inputs)
*   vdd, vss   supply
*   up   in    from pfd.up; rising edge at ref; 5.0 fF (charge on a rising edge / vdd, typ)
*   dn   in    from pfd.dn; 5.0 fF
*   en   in    fcp_en (the logic's own enable of this pump, on only in the pull-in; the macro,
*              sspll.spice): 0 = pump off (switches open, bias branch off), vctl high impedance; 2.8 fF
*   hold in    1 = vctl tied to mid-rail and pump off; 0 = hold switches off; 19.3 fF
*   ib   in    bias: a 50 uA current flows from the bias block INTO this pin, into the diode-connected
*              nmos xmn0 to vss; pin at 0.44 V typ (0.47 slow, 0.40 fast); 1 pF to vss on the pin
*   vctl inout the shared control voltage, on the loop filter of the lpf block (circuits/lpf.spice:
*              R1 2749 ohm in series with C1 8.99 pF, C2 0.322 pF across, typ; see "Against the
*              present loop filter" below); up sources current into vctl, dn sinks it. Compliance
*              0.25-0.95 V.
*
* Sizes
*   Mirrors at L = 0.5 um for output resistance; xmp1 10u/0.5u keeps its current within 13 % down to
*   0.19 V of headroom (vctl 0.95 V at the slow corner's 1.14 V): operating-point runs of the mirror
*   alone (build/sim/pfd op1, typ and slow) and benches/fllcp/fllcp_dc.sp. Ratio 3.5/5 of 50 uA gives about
*   32 uA. Switch sizes keep the drop under 60 mV at 32 uA. Hold legs: 1.7 kohm rppd plus the switch,
*   giving about 0.9 kohm at vctl; 3 uA then moves vctl by under 3.1 mV at every corner.
*   Device tables in doc/tables were not used; sizes come from the runs named here.
*
* Measured (typ / slow / fast), benches/fllcp/fllcp_dc.sp, fllcp_hold.sp, pfd_sweep.sp
*   source current (up static) at vctl 0.25 / 0.60 / 0.95 V: typ 32.6 / 32.4 / 30.2 uA,
*     slow 31.0 / 30.7 / 26.8 uA, fast 35.3 / 35.0 / 33.1 uA
*   sink current (dn static) at vctl 0.25 / 0.60 / 0.95 V: typ 29.1 / 33.5 / 34.1 uA,
*     slow 28.8 / 32.5 / 32.9 uA, fast 29.7 / 34.9 / 36.1 uA
*   dead zone (net advance at which the charge per comparison crosses 1 fC, ref leading / fb leading;
*   measured with the pfd as it was before its inputs were divided by 4, one comparison each 2 ns:
*   the detector core and its pulses are unchanged, but a comparison now comes each 8 ns, so the
*   mean pump current for a given phase offset is a quarter; not rerun with the present pfd):
*     typ 261 / 260 ps, slow 363 / 367 ps, fast 185 / 186 ps (benches/pfd/pfd_sweep.sp, schematic, run
*     folders build/sim/fll/pfd_sweep-typ, -slow, -fast; linear interpolation between sweep points:
*     typ between 250 and 275 ps, slow between 350 and 500 ps, fast between 175 and 200 ps). Charge
*     within +-150 ps of zero under 0.002 fC at every corner. Pump current from the charge slope
*     between 500 ps and 1 ns: typ 32.8 / 33.3 uA, fast 35.4 / 34.5 uA; at slow the 1 ns points fall
*     in the PFD's blind zone (see pfd.spice), so no slope figure there
*   hold: mid-rail 0.595 / 0.564 / 0.629 V (0.496 / 0.495 / 0.499 of vdd), resistance 906 / 1020 / 811 ohm,
*     shift for 3 uA 2.7 / 3.1 / 2.4 mV, settling from 0.30 V to within 5 mV 94 / 112 / 78 ns on the
*     hold bench's own filter (1.3 kohm in series with 13 pF, 0.8 pF across, older than the lpf
*     block's values); on the present filter 89 / 105 / 75 ns, computed, not simulated (below)
*   leakage into vctl with hold = 0 over 0.25-0.95 V: pump enabled and idle 0.31 / 1.19 / 1.01 nA,
*     pump off (en = 0) 0.23 / 1.05 / 0.71 nA
*   supply current from vdd (ib not included): idle 32.6 / 31.3 / 34.8 uA, sourcing 65 / 62 / 70 uA,
*     hold 332 / 281 / 389 uA (the divider), off 1 / 2 / 3 nA
*   en = 0 with the pfd's ref running (benches/pfd/pfd_off.sp, run folders build/sim/fll/pfd_off-typ,
*     -slow, -fast): supply 0.9-1.05 / 1.9-2.6 / 2.7-3.2 nA (leakage; the 50 uA into ib still flows
*     to vss through the diode, set by the bias block), current into vctl -0.12..0.23 /
*     -0.09..1.05 / -0.05..0.71 nA over vctl 0.25-0.95 V: vctl is left alone
*
* Against the present loop filter (typ / slow / fast; computed from the formulas given here with the
* measured figures above, not simulated: no bench has run this block on the present filter)
*   Filter elements as the lpf header gives them (each element run alone; R1 rppd 2 x 21 um, C1 two
*     cap_cmim 54.7 x 54.7 um, C2 cap_cmim 14.6 x 14.6 um in circuits/lpf.spice):
*     R1 2749 / 3061 / 2468 ohm, C1 8.99 / 9.89 / 8.10 pF, C2 0.322 / 0.354 / 0.290 pF.
*     Ctot = C1 + C2 + about 50 fF of other loads on vctl (lpf header): 9.36 / 10.29 / 8.44 pF.
*     (Earlier filter values these figures were once computed on: notes/fllcp-filter-figures.md.)
*   hold settling: a source at the held value behind Rh (906 / 1020 / 811 ohm, above) into C2 (with
*     the 50 fF) on vctl and R1 in series with C1, both from 0.30 V; two-pole step response, time
*     constants about (Rh + R1) C1 = 33 / 40 / 27 ns and (Rh || R1) C2 = 0.2 ns; time after which
*     vctl stays within 5 mV of the held value: 89 / 105 / 75 ns (the step response evaluated at
*     each corner, notes/fllcp-filter-figures.md).
*     The same formula on the hold bench's filter gives 93 / 111 / 78 ns against the simulated
*     94 / 112 / 78 ns.
*   pull-in rate, at most (one direction's pump on for the whole cycle): source current at vctl 0.6 V
*     over Ctot, 32.4 / 30.7 / 35.0 uA -> 3.5 / 3.0 / 4.1 V/us (hold bench's filter: 2.3 V/us at typ
*     on 13.9 pF), about 1.9 GHz/us of oscillator frequency at typ with the oscillator bench's 555 MHz/V
*     (lpf header). While a long pulse lasts vctl stands up to I x R1 = 89 / 94 / 86 mV (bench's
*     filter 42 mV at typ) from C1's voltage (R1 C2 = 0.89 / 1.08 / 0.72 ns).
*   dead zone against the filter: the 1 fC of the dead-zone criterion moves vctl by 0.11 mV once
*     shared over Ctot at typ (bench's filter 0.07 mV), and the about 4 fC that a pulse just past the
*     edge dumps by 0.43 mV (0.29 mV), 0.24 MHz of oscillator frequency at 555 MHz/V.
*   leakage with hold = 0 (0.31 / 1.19 / 1.01 nA at most, above) drifts vctl by at most 0.03 / 0.12 /
*     0.12 mV/us.
.subckt fllcp vdd vss up dn en hold ib vctl
xen enp hold en vdd vss sg13g2_nor2b_1
xux upx dn up vdd vss sg13g2_nor2b_1
xdx dnx up dn vdd vss sg13g2_nor2b_1
xud upd upx vdd vss sg13g2_buf_1
xdd dnd dnx vdd vss sg13g2_buf_1
xug upgb upx upd enp vdd vss sg13g2_nand3_1
xdg dng dnx dnd enp vdd vss sg13g2_and3_1
* wire: gate net of the source switch, about 10 um of Metal2 at 0.17 fF/um (guessed length)
cwug upgb vss 1.7f
* wire: gate net of the sink switch, about 10 um of Metal2 at 0.17 fF/um (guessed length)
cwdg dng vss 1.7f
* bias and pump
xmn0 ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn1 nsd ib vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmn2 nx ib vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmn3 pg enp nx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 pg pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp3 pg enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 psd pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmps vctl upgb psd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmns vctl dng nsd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpg vdd pg cap_cmim w=26u l=26u
xcib ib vss cap_cmim w=26u l=26u
* hold
xih holdb hold vdd vss sg13g2_inv_1
xmph hp holdb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr1 hp vctl vss rppd w=1u l=6.3u b=0
xr2 vctl hn vss rppd w=1u l=6.3u b=0
xmnh hn hold vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends fllcp
