sspd phase-detector bench: T&H transfer, phase shift, Kpd and offset at 16 GHz, Tref = 2 ns
* Sixteen identical copies of pulser + sspd run in one transient, each with the tank
* source at a different phase (22.5 degree steps) against the same 500 MHz reference.
* Tank side: two 16 GHz sines (DC vddh, 0.5 V peak each, antiphase: 1 V differential peak)
* behind 30 ohm each. Reference: 1.2 V CMOS square wave, 50 ps edges, behind 50 ohm.
* vctl is held at 0.6 V by a source through an ammeter; ib is a 50 uA bench current source
* standing in for the bias block's mirror output.
.option method=trap
.param ftank=16g amp=0.5 vcv=0.6
vsup vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
.subckt one vdd refs ph=0
vgnd vss 0 0
rref refs ref 50
ven en 0 {vdd}
xpul vdd vss ref en trk trkb pls plsb refo pulser
crefo refo vss 15f
* wire: trk, trkb, pls, plsb each about 50 um of Metal3 from the pulser to the sspd, 0.17 fF/um
cwt trk vss 8.5f
* wire: as above
cwtb trkb vss 8.5f
* wire: as above
cwp pls vss 8.5f
* wire: as above
cwpb plsb vss 8.5f
vtp tps 0 sin({vddh} {amp} {ftank} 0 0 {ph})
vtn tns 0 sin({vddh} {amp} {ftank} 0 0 {ph+180})
rtp tps inp 30
rtn tns inn 30
iib vdd ib 50u
vcs vcx 0 {vcv}
vam vctl vcx 0
xs vdd vss inp inn trk trkb pls plsb en ib vctl sspd
.ends one
x0 vdd refs one ph=0
x1 vdd refs one ph=22.5
x2 vdd refs one ph=45
x3 vdd refs one ph=67.5
x4 vdd refs one ph=90
x5 vdd refs one ph=112.5
x6 vdd refs one ph=135
x7 vdd refs one ph=157.5
x8 vdd refs one ph=180
x9 vdd refs one ph=202.5
x10 vdd refs one ph=225
x11 vdd refs one ph=247.5
x12 vdd refs one ph=270
x13 vdd refs one ph=292.5
x14 vdd refs one ph=315
x15 vdd refs one ph=337.5
* settling check: average over the 5th and the 6th reference cycle at one phase
.tran 1.25p 12.5n
.control
set noaskquit
run
meas tran vhp0 find v(x0.xs.hp) when v(x0.pls)=0.6 fall=6
meas tran vhn0 find v(x0.xs.hn) when v(x0.pls)=0.6 fall=6
meas tran vip0 find v(x0.inp) when v(x0.trk)=0.6 fall=6
meas tran vin0 find v(x0.inn) when v(x0.trk)=0.6 fall=6
meas tran ia0 avg i(v.x0.vam) from=8.5n to=12.5n
meas tran im0 find i(v.x0.vam) when v(x0.pls)=0.6 fall=6
meas tran vhp1 find v(x1.xs.hp) when v(x1.pls)=0.6 fall=6
meas tran vhn1 find v(x1.xs.hn) when v(x1.pls)=0.6 fall=6
meas tran vip1 find v(x1.inp) when v(x1.trk)=0.6 fall=6
meas tran vin1 find v(x1.inn) when v(x1.trk)=0.6 fall=6
meas tran ia1 avg i(v.x1.vam) from=8.5n to=12.5n
meas tran im1 find i(v.x1.vam) when v(x1.pls)=0.6 fall=6
meas tran vhp2 find v(x2.xs.hp) when v(x2.pls)=0.6 fall=6
meas tran vhn2 find v(x2.xs.hn) when v(x2.pls)=0.6 fall=6
meas tran vip2 find v(x2.inp) when v(x2.trk)=0.6 fall=6
meas tran vin2 find v(x2.inn) when v(x2.trk)=0.6 fall=6
meas tran ia2 avg i(v.x2.vam) from=8.5n to=12.5n
meas tran im2 find i(v.x2.vam) when v(x2.pls)=0.6 fall=6
meas tran vhp3 find v(x3.xs.hp) when v(x3.pls)=0.6 fall=6
meas tran vhn3 find v(x3.xs.hn) when v(x3.pls)=0.6 fall=6
meas tran vip3 find v(x3.inp) when v(x3.trk)=0.6 fall=6
meas tran vin3 find v(x3.inn) when v(x3.trk)=0.6 fall=6
meas tran ia3 avg i(v.x3.vam) from=8.5n to=12.5n
meas tran im3 find i(v.x3.vam) when v(x3.pls)=0.6 fall=6
meas tran vhp4 find v(x4.xs.hp) when v(x4.pls)=0.6 fall=6
meas tran vhn4 find v(x4.xs.hn) when v(x4.pls)=0.6 fall=6
meas tran vip4 find v(x4.inp) when v(x4.trk)=0.6 fall=6
meas tran vin4 find v(x4.inn) when v(x4.trk)=0.6 fall=6
meas tran ia4 avg i(v.x4.vam) from=8.5n to=12.5n
meas tran im4 find i(v.x4.vam) when v(x4.pls)=0.6 fall=6
meas tran vhp5 find v(x5.xs.hp) when v(x5.pls)=0.6 fall=6
meas tran vhn5 find v(x5.xs.hn) when v(x5.pls)=0.6 fall=6
meas tran vip5 find v(x5.inp) when v(x5.trk)=0.6 fall=6
meas tran vin5 find v(x5.inn) when v(x5.trk)=0.6 fall=6
meas tran ia5 avg i(v.x5.vam) from=8.5n to=12.5n
meas tran im5 find i(v.x5.vam) when v(x5.pls)=0.6 fall=6
meas tran vhp6 find v(x6.xs.hp) when v(x6.pls)=0.6 fall=6
meas tran vhn6 find v(x6.xs.hn) when v(x6.pls)=0.6 fall=6
meas tran vip6 find v(x6.inp) when v(x6.trk)=0.6 fall=6
meas tran vin6 find v(x6.inn) when v(x6.trk)=0.6 fall=6
meas tran ia6 avg i(v.x6.vam) from=8.5n to=12.5n
meas tran im6 find i(v.x6.vam) when v(x6.pls)=0.6 fall=6
meas tran vhp7 find v(x7.xs.hp) when v(x7.pls)=0.6 fall=6
meas tran vhn7 find v(x7.xs.hn) when v(x7.pls)=0.6 fall=6
meas tran vip7 find v(x7.inp) when v(x7.trk)=0.6 fall=6
meas tran vin7 find v(x7.inn) when v(x7.trk)=0.6 fall=6
meas tran ia7 avg i(v.x7.vam) from=8.5n to=12.5n
meas tran im7 find i(v.x7.vam) when v(x7.pls)=0.6 fall=6
meas tran vhp8 find v(x8.xs.hp) when v(x8.pls)=0.6 fall=6
meas tran vhn8 find v(x8.xs.hn) when v(x8.pls)=0.6 fall=6
meas tran vip8 find v(x8.inp) when v(x8.trk)=0.6 fall=6
meas tran vin8 find v(x8.inn) when v(x8.trk)=0.6 fall=6
meas tran ia8 avg i(v.x8.vam) from=8.5n to=12.5n
meas tran im8 find i(v.x8.vam) when v(x8.pls)=0.6 fall=6
meas tran vhp9 find v(x9.xs.hp) when v(x9.pls)=0.6 fall=6
meas tran vhn9 find v(x9.xs.hn) when v(x9.pls)=0.6 fall=6
meas tran vip9 find v(x9.inp) when v(x9.trk)=0.6 fall=6
meas tran vin9 find v(x9.inn) when v(x9.trk)=0.6 fall=6
meas tran ia9 avg i(v.x9.vam) from=8.5n to=12.5n
meas tran im9 find i(v.x9.vam) when v(x9.pls)=0.6 fall=6
meas tran vhp10 find v(x10.xs.hp) when v(x10.pls)=0.6 fall=6
meas tran vhn10 find v(x10.xs.hn) when v(x10.pls)=0.6 fall=6
meas tran vip10 find v(x10.inp) when v(x10.trk)=0.6 fall=6
meas tran vin10 find v(x10.inn) when v(x10.trk)=0.6 fall=6
meas tran ia10 avg i(v.x10.vam) from=8.5n to=12.5n
meas tran im10 find i(v.x10.vam) when v(x10.pls)=0.6 fall=6
meas tran vhp11 find v(x11.xs.hp) when v(x11.pls)=0.6 fall=6
meas tran vhn11 find v(x11.xs.hn) when v(x11.pls)=0.6 fall=6
meas tran vip11 find v(x11.inp) when v(x11.trk)=0.6 fall=6
meas tran vin11 find v(x11.inn) when v(x11.trk)=0.6 fall=6
meas tran ia11 avg i(v.x11.vam) from=8.5n to=12.5n
meas tran im11 find i(v.x11.vam) when v(x11.pls)=0.6 fall=6
meas tran vhp12 find v(x12.xs.hp) when v(x12.pls)=0.6 fall=6
meas tran vhn12 find v(x12.xs.hn) when v(x12.pls)=0.6 fall=6
meas tran vip12 find v(x12.inp) when v(x12.trk)=0.6 fall=6
meas tran vin12 find v(x12.inn) when v(x12.trk)=0.6 fall=6
meas tran ia12 avg i(v.x12.vam) from=8.5n to=12.5n
meas tran im12 find i(v.x12.vam) when v(x12.pls)=0.6 fall=6
meas tran vhp13 find v(x13.xs.hp) when v(x13.pls)=0.6 fall=6
meas tran vhn13 find v(x13.xs.hn) when v(x13.pls)=0.6 fall=6
meas tran vip13 find v(x13.inp) when v(x13.trk)=0.6 fall=6
meas tran vin13 find v(x13.inn) when v(x13.trk)=0.6 fall=6
meas tran ia13 avg i(v.x13.vam) from=8.5n to=12.5n
meas tran im13 find i(v.x13.vam) when v(x13.pls)=0.6 fall=6
meas tran vhp14 find v(x14.xs.hp) when v(x14.pls)=0.6 fall=6
meas tran vhn14 find v(x14.xs.hn) when v(x14.pls)=0.6 fall=6
meas tran vip14 find v(x14.inp) when v(x14.trk)=0.6 fall=6
meas tran vin14 find v(x14.inn) when v(x14.trk)=0.6 fall=6
meas tran ia14 avg i(v.x14.vam) from=8.5n to=12.5n
meas tran im14 find i(v.x14.vam) when v(x14.pls)=0.6 fall=6
meas tran vhp15 find v(x15.xs.hp) when v(x15.pls)=0.6 fall=6
meas tran vhn15 find v(x15.xs.hn) when v(x15.pls)=0.6 fall=6
meas tran vip15 find v(x15.inp) when v(x15.trk)=0.6 fall=6
meas tran vin15 find v(x15.inn) when v(x15.trk)=0.6 fall=6
meas tran ia15 avg i(v.x15.vam) from=8.5n to=12.5n
meas tran im15 find i(v.x15.vam) when v(x15.pls)=0.6 fall=6
meas tran ia0_c5 avg i(v.x0.vam) from=8.5n to=10.5n
meas tran ia0_c6 avg i(v.x0.vam) from=10.5n to=12.5n
meas tran tsamp when v(x0.trk)=0.6 fall=6
meas tran tpr when v(x0.pls)=0.6 rise=6
meas tran tpf when v(x0.pls)=0.6 fall=6
let vh = vector(16)
let vi = vector(16)
let ia = vector(16)
let im = vector(16)
let vh[0] = vhp0-vhn0
let vi[0] = vip0-vin0
let ia[0] = ia0
let im[0] = im0
let vh[1] = vhp1-vhn1
let vi[1] = vip1-vin1
let ia[1] = ia1
let im[1] = im1
let vh[2] = vhp2-vhn2
let vi[2] = vip2-vin2
let ia[2] = ia2
let im[2] = im2
let vh[3] = vhp3-vhn3
let vi[3] = vip3-vin3
let ia[3] = ia3
let im[3] = im3
let vh[4] = vhp4-vhn4
let vi[4] = vip4-vin4
let ia[4] = ia4
let im[4] = im4
let vh[5] = vhp5-vhn5
let vi[5] = vip5-vin5
let ia[5] = ia5
let im[5] = im5
let vh[6] = vhp6-vhn6
let vi[6] = vip6-vin6
let ia[6] = ia6
let im[6] = im6
let vh[7] = vhp7-vhn7
let vi[7] = vip7-vin7
let ia[7] = ia7
let im[7] = im7
let vh[8] = vhp8-vhn8
let vi[8] = vip8-vin8
let ia[8] = ia8
let im[8] = im8
let vh[9] = vhp9-vhn9
let vi[9] = vip9-vin9
let ia[9] = ia9
let im[9] = im9
let vh[10] = vhp10-vhn10
let vi[10] = vip10-vin10
let ia[10] = ia10
let im[10] = im10
let vh[11] = vhp11-vhn11
let vi[11] = vip11-vin11
let ia[11] = ia11
let im[11] = im11
let vh[12] = vhp12-vhn12
let vi[12] = vip12-vin12
let ia[12] = ia12
let im[12] = im12
let vh[13] = vhp13-vhn13
let vi[13] = vip13-vin13
let ia[13] = ia13
let im[13] = im13
let vh[14] = vhp14-vhn14
let vi[14] = vip14-vin14
let ia[14] = ia14
let im[14] = im14
let vh[15] = vhp15-vhn15
let vi[15] = vip15-vin15
let ia[15] = ia15
let im[15] = im15
let ph = vector(16)*2*pi/16
let hc = 2*mean(vh*cos(ph))
let hs = 2*mean(vh*sin(ph))
let xc = 2*mean(vi*cos(ph))
let xs = 2*mean(vi*sin(ph))
let ic = 2*mean(ia*cos(ph))
let is = 2*mean(ia*sin(ph))
let held_amp = sqrt(hc^2+hs^2)
let in_amp = sqrt(xc^2+xs^2)
let th_gain = held_amp/in_amp
* phase of the held value against the input at the sampling instant (trk falling);
* positive: the held value is the input of that many ps before trk crosses mid-rail
let phh = cph(hc + j(hs))
let phx = cph(xc + j(xs))
let dph = phx - phh
if dph > pi
  let dph = dph - 2*pi
end
if dph < -pi
  let dph = dph + 2*pi
end
let th_lag_ps = -dph/(2*pi*16e9)*1e12
let i1_amp = sqrt(ic^2+is^2)
let ioffset = mean(ia)
print vh vi ia im
echo "held_amp_diff = $&held_amp"
echo "input_amp_diff_at_pins = $&in_amp"
echo "th_transfer_16g = $&th_gain"
echo "th_phase_shift_ps = $&th_lag_ps"
echo "iavg_fundamental_A = $&i1_amp"
echo "kpd_fundamental_A_per_rad = $&i1_amp"
* local detector gain at the two zero crossings of the average current (finite difference
* over one 22.5 degree step, linear interpolation of the crossing phase)
let step = 2*pi/16
let kpos = 0
let kneg = 0
let phpos = 0
let k = 0
while k < 16
  let k2 = k + 1
  if k2 > 15
    let k2 = 0
  end
  if ia[k] < 0
    if ia[k2] >= 0
      let kpos = (ia[k2]-ia[k])/step
      let phpos = (k + (-ia[k])/(ia[k2]-ia[k]))*22.5
      let gmloc = (im[k2]-im[k])/(vh[k2]-vh[k])
    end
  end
  if ia[k] >= 0
    if ia[k2] < 0
      let kneg = (ia[k2]-ia[k])/step
    end
  end
  let k = k + 1
end
echo "kpd_rising_crossing_A_per_rad = $&kpos"
echo "kpd_falling_crossing_A_per_rad = $&kneg"
echo "lock_phase_deg = $&phpos"
echo "gm_pump_near_zero_S = $&gmloc"
echo "offset_mean_over_phases_A = $&ioffset"
.endc
.end
