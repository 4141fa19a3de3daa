* osc_stress.ctl: the control part of the oscillator stress point (benches/datasheet/osc_stress.sh
* puts the oscillator bench's netlist before it through benches/vco/osc_dev.sh and fills in
* @B3@ @B2@ @B1@ @B0@, @VCTL@ and @TSTOP@).
* warn=1: ngspice's built-in VBIC (npn13G2) prints a line at each time point where |Vbe|, |Vbc| or
* |Vce| passes the model's vbe_max, vbc_max or vce_max; its counters are one per kind for the
* whole run (not per instance), capped by maxwarns, so maxwarns is set far above the lines a run
* can print (3000 time points times the 30-odd npn13G2 of the deck).
.option warn=1 maxwarns=10000000
* every node: the oscillator bench's netlist saves only v(tp) v(tn) (its .save line), and
* stress.py needs every device terminal
.save all
.control
set noaskquit
alter vb3 dc = @B3@
alter vb2 dc = @B2@
alter vb1 dc = @B1@
alter vb0 dc = @B0@
alter vvc dc = @VCTL@
tran 1p @TSTOP@ 0 1p
write stress.raw
listing expand > listing.txt
echo "osc_stress_done = 1"
.endc
.end
