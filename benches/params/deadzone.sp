* Body of the dead-zone deck of benches/model-params.sh (it puts the kit's models, the blocks and
* the sources vup and vdn, made by the script, before it, and fills in the @...@ fields).
* fllcp (en 1, hold 0, ib from the bias block's ib_fll, vctl held at @VCTL@ V behind the ammeter
* vam, positive = sourced into vctl) driven on up and dn as the pfd drives it: PWL sources through
* 50 ohm into kit sg13g2_buf_1 (the strength of the pfd's kit flop outputs), each output loaded
* by the pfd's 10 fF of route and retime's 10.1 fF (retime.spice). One comparison a slot of
* @SLOT@ ps: the first output rises, the other |up - dn| later, both fall together
* @MINP@ ps after the later rise (the pfd's minimum pulse at the corner, from the script's helper
* deck). The script reads
* the charge of each slot and the outputs' separation from the waveforms. The measurement is
* that of benches/pfd/pfd_sweep.sp (charge per comparison against the phase difference, 1 fC
* criterion), with the pfd stood in by the sources so that the separation steps by 10 ps at a
* small cost; the pfd's own output timing is the helper deck's.
vvdd  vdd  0 {vdd}
vvddh vddh 0 {vddh}
vvss  vss  0 0
vpd   pd   0 0
ven   en   0 {vdd}
vhold hold 0 0
rup upsrc upi 50
rdn dnsrc dni 50
xbu up upi vdd vss sg13g2_buf_1
xbd dn dni vdd vss sg13g2_buf_1
cwup up vss 20.1f
cwdn dn vss 20.1f
xfllcp vdd vss up dn en hold ib_fll vcp fllcp
vam    vcp vctl 0
vvc    vctl vss @VCTL@
xbias  vdd vddh vss pd ib_ss vss vss vss ib_fll bias
xlss   ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
.option method=trap
.save v(vdd) v(up) v(dn) i(vam)
.tran @STEP@ @TSTOP@ 0 @STEP@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata deadzone.txt v(vdd) v(up) v(dn) i(vam)
echo "deadzone_done = 1"
.endc
