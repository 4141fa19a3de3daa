* osc_isf: impulse sensitivity of the oscillator (vco + coil) from small charge kicks into tp
* Deck body of benches/model-noise.sh (its header gives the method); the script puts the kit's
* header and the leaf netlist in front and replaces @VCTL@, @B3@..@B0@ (band bits in V),
* @TSTOP@, @KICKS@ (the kick current's PWL points) and @DAT@ (the data file's name). The same
* deck without kicks, cut short, gives the oscillator's frequency for the kicks' spacing.
* The oscillator: vco + coil, ib_vco from the bias block (pd low), vctl from a source at the
* loop's lock voltage, band bits static. Tank loads: the macro's 5.4 fF of wire a side, the
* sampler's 9.9 fF and 0.24 mS a side (sspd.spice, inp/inn), div2's 24 fF a side (div2.spice,
* inp/inn), as lumped estimates; the blocks themselves are not in the deck.
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xv   vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl   tp tn vddh coil
* the other outputs of the bias block into nmos diodes like their blocks' own
xlss ib_ss  ib_ss  vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xldv ib_div ib_div vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlbf ib_buf ib_buf vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vvc  vctl 0 @VCTL@
vb3 b3 0 @B3@
vb2 b2 0 @B2@
vb1 b1 0 @B1@
vb0 b0 0 @B0@
* tank loads (estimates, see above): 5.4 + 9.9 + 24 fF a side; the sampler's loss to the AC ground
* and the lock detector's 8.9 fF and 104 uS a side (lockdet.spice with its dummy track-and-hold,
* its load bench at typ): 48.2 fF, and 0.24 + 0.104 mS = 0.344 mS to the AC ground (2907 ohm)
cldp tp vss 48.2f
cldn tn vss 48.2f
rldp tp vddh 2907
rldn tn vddh 2907
* the kicks: current pulses into tp (PWL from the script)
ikick 0 tp pwl(0 0 @KICKS@)
* start-up kick on one base, as in benches/osc.sp (no DC current through the coil)
.ic v(xv.bq1)={0.66*vddh+0.1}
.option method=trap
.control
set noaskquit
tran 0.3125p @TSTOP@ 0 0.3125p
wrdata @DAT@ v(tp)-v(tn) v(tp) v(tn) v(xv.bq1) v(xv.bq2)
echo "isf_done"
.endc
