vco_cap: small-signal tank capacitance of the vco (tp-tn, at its operating point) and input capacitance of vctl, b3..b0, ib
* Run: scripts/sim benches/vco/vco_cap.sp CORNER build/sim/vco/cap-CORNER
* tp/tn are held at vddh by sources (the coil and the loads are not in this bench): c_tank_diff is the
* vco's own differential capacitance at 16 GHz, small-signal at the non-oscillating operating point
* (the core's capacitance under full swing differs). Input capacitances at 100 MHz.
.param b=0 vc=0.6 atk=1 avc=0 ab3=0 ab0=0 aib=0
vdd  vdd  0 {vdd}
vss  vss  0 0
vpd  pd   0 0
xb   vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xlss ib_ss ib_ss vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xlfl ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqdv ib_div ib_div ndv vss npn13G2 Nx=1
xrdv ndv vss vss rppd w=1u l=9u
xqb1 ib_buf ib_buf nb1 vss npn13G2 Nx=1
xrb1 nb1 vss vss rppd w=1u l=9u
xqb2 ib_buf ib_buf nb2 vss npn13G2 Nx=1
xrb2 nb2 vss vss rppd w=1u l=9u
vddh vddh 0 {vddh}
vtp  tp 0 dc {vddh} ac {0.5*atk}
vtn  tn 0 dc {vddh} ac {0.5*atk} 180
xv   vddh vss vctl tp tn b3 b2 b1 b0 ibx vco
* ib current is sensed by a 0 V source (AC for its input capacitance)
vib  ib_vco ibx dc 0 ac {aib}
vvc  vctl 0 dc {vc} ac {avc}
vb3 b3 0 dc {vdd*b} ac {ab3}
vb2 b2 0 dc {vdd*b}
vb1 b1 0 dc {vdd*b}
vb0 b0 0 dc {vdd*b} ac {ab0}
.control
let w16 = 2*3.14159265*16e9
let w100 = 2*3.14159265*1e8
foreach bb 0 1
  foreach vv 0.25 0.6 0.95
    alterparam b=$bb
    alterparam vc=$vv
    reset
    ac lin 1 16e9 16e9
    let c_tank_diff_ff = imag(-i(vtp))/(2*3.14159265*16e9)*1e15
    echo "bits=$bb vctl=$vv"
    print c_tank_diff_ff
    destroy all
  end
end
alterparam vc=0.6
alterparam b=0
alterparam atk=0
alterparam avc=1
reset
ac lin 1 1e8 1e8
let cin_vctl_ff = imag(-i(vvc))/(2*3.14159265*1e8)*1e15
print cin_vctl_ff
destroy all
alterparam avc=0
alterparam ab3=1
reset
ac lin 1 1e8 1e8
let cin_b3_ff = imag(-i(vb3))/(2*3.14159265*1e8)*1e15
print cin_b3_ff
destroy all
alterparam ab3=0
alterparam ab0=1
reset
ac lin 1 1e8 1e8
let cin_b0_ff = imag(-i(vb0))/(2*3.14159265*1e8)*1e15
print cin_b0_ff
destroy all
alterparam ab0=0
alterparam aib=1
reset
op
let i_ib_ua = i(vib)*1e6
let v_ib = v(ibx)
print i_ib_ua v_ib
ac lin 1 1e8 1e8
let cin_ib_ff = imag(i(vib))/(2*3.14159265*1e8)*1e15
print cin_ib_ff
.endc
.end
