params-fllcp: the helper pump's currents and its hold divider at the corner (DC)
* Body of a deck of benches/model-params.sh (it puts the kit's models and the blocks before it).
* The measurement of benches/fllcp/fllcp_dc.sp (pump current with up or dn static, the hold's
* mid-rail and its resistance from +-3 uA into the held node), with one change: the 50 uA into
* ib comes from the bias block's ib_fll, as in the macro, not from an ideal source, so the
* current moves with the corner as the loop's does (bias.spice: ib_fll 48.8 / 55.6 / 51.4 uA at
* typ / slow / fast). Each fllcp has its own bias block; the bias outputs of the blocks not in
* this deck go to vss (as in benches/model-decisions.sp).
* x1: pump, vctl forced by vc at @VCTL@ V (i(vc) positive = current sourced by the pump, into vc's
*     + terminal). x2: hold = 1, vctl2 loaded only by iofs.
vdc vdd 0 {vdd}
vdh vddh 0 {vddh}
vpd pd 0 0
xb1 vdd vddh 0 pd ibs1 0 0 0 ib1 bias
xb2 vdd vddh 0 pd ibs2 0 0 0 ib2 bias
* the sub-sampling pump's bias outputs: an nmos diode like the sspd's own (as in benches/model.sp)
xls1 ibs1 ibs1 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xls2 ibs2 ibs2 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
ven en 0 {vdd}
vho hold 0 0
vup up 0 0
vdn dn 0 0
vc vctl 0 @VCTL@
x1 vdd 0 up dn en hold ib1 vctl fllcp
vho2 hold2 0 {vdd}
vz2 z2 0 0
iofs 0 vctl2 0
x2 vdd 0 z2 z2 en hold2 ib2 vctl2 fllcp
.control
set noaskquit
op
let vdd_now = v(vdd)
set vddstr = "$&vdd_now"
let vmid = v(vctl2)
let ib = -i(vdc)
echo "fllcp_hold_mid_v = $&vmid"
dc iofs -3u 3u 3u
let rhold = (v(vctl2)[2]-v(vctl2)[0])/6u
echo "fllcp_hold_r_ohm = $&rhold"
alter vup dc=$vddstr
op
let isrc = i(vc)
echo "fllcp_source_a = $&isrc"
alter vup dc=0
alter vdn dc=$vddstr
op
let isnk = -i(vc)
echo "fllcp_sink_a = $&isnk"
.endc
.end
