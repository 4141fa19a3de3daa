vco_dev: kit device figures used to size the vco (npn13G2 fT and Vbe, sg13_lv_nmos switch Ron and off cap, rfmode=1 varactor C and Q)
* Run: scripts/sim benches/vco/vco_dev.sp typ build/sim/vco/dev-typ
* A: npn13G2 Nx=1, Vce = 1.0 V, base driven by a current source (AC 1), collector AC-shorted by vcq.
vcq  cq 0 dc 1.0
ibq  0 bq dc 10u ac 1
xq   cq bq 0 0 npn13G2 Nx=1
* B: sg13_lv_nmos switch w=10u l=0.13u: on (Vgs=1.2 V, Vds=10 mV) and off (gate 0, S/D 0.6 V)
vgon gon 0 1.2
vdon don 0 0.01
xmon don gon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdof dof 0 dc 0.6 ac 1
xmof dof 0 sof 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vsof sof 0 0.6
* C: varactor, rfmode=1, gate AC-driven at vg, S=D at vvc, bulk 0
vgv  gv 0 dc 0.95 ac 1
vvc  vcv 0 0.6
xvar vcv gv vcv 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1
vgv2 gv2 0 dc 0.95 ac 1
xvar2 vcv gv2 vcv 0 sg13_lv_nmos w=10u l=0.25u ng=10 rfmode=1
vgv3 gv3 0 dc 0.95 ac 1
xvar3 vcv gv3 vcv 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=0
.control
set wr_singlescale
echo "npn13G2 Nx=1 at Vce=1.0 V: ib  ic  vbe  beta  fT(from |h21| at 20 GHz)"
foreach ib 0.05u 0.2u 1u 2u 4u 6u 8u 10u
  alter ibq dc = $ib
  op
  let icq = -i(vcq)
  let vb = v(bq)
  echo "npn op ib=$ib ic=$&icq vbe=$&vb"
  ac lin 1 20e9 20e9
  let h21 = mag(-i(vcq))
  let ft = h21*20e9
  echo "npn ib=$ib fT_est=$&ft"
  destroy all
end
op
let ron = 0.01/(-i(vdon))
echo "nmos_on w=10u l=0.13u ron = $&ron"
ac lin 1 16e9 16e9
let coff = imag(-i(vdof))/(2*3.14159265*16e9)
echo "nmos_off drain cap w=10u = $&coff"
foreach vc 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  alter vvc dc = $vc
  ac lin 1 16e9 16e9
  let y = -i(vgv)
  let cv = imag(y)/(2*3.14159265*16e9)
  let qv = imag(y)/real(y)
  let y2 = -i(vgv2)
  let cv2 = imag(y2)/(2*3.14159265*16e9)
  let qv2 = imag(y2)/real(y2)
  let y3 = -i(vgv3)
  let cv3 = imag(y3)/(2*3.14159265*16e9)
  let qv3 = imag(y3)/real(y3)
  echo "var vg=0.95 vctl=$vc l0.13ng10: c=$&cv q=$&qv  l0.25ng10: c=$&cv2 q=$&qv2  l0.13ng10 rf0: c=$&cv3 q=$&qv3"
  destroy all
end
.endc
.end
