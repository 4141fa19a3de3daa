div_dev: npn13G2 Nx=1 operating point, h21-derived fT and gm against collector current
* Vce = 1.0 V, base driven by a current source (DC sweep via param), AC current 1 A
.param icp=1m
vcc c 0 1.0
vc c cc 0
ib 0 b dc {icp/500} ac 1
* feedback-free: set base current such that Ic ~ icp is approximate; the deck reports Ic
xq cc b 0 0 npn13G2 Nx=1
.option method=trap
.control
let icl = (0.1m, 0.2m, 0.3m, 0.5m, 0.8m, 1.2m, 1.6m, 2.4m, 3.2m)
foreach ibv 0.2u 0.4u 0.6u 1u 1.6u 2.4u 3.2u 4.8u 6.4u
  alter ib dc = $ibv
  op
  let icv = i(vc)*1e3
  let vbev = v(b)
  set ics = $&icv
  set vbs = $&vbev
  ac lin 1 10e9 10e9
  let ft = mag(i(vc))*10
  set fts = $&ft
  echo "ib=$ibv ic_mA=$ics vbe=$vbs ft_GHz=$fts"
end
.endc
.end
