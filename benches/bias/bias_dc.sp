bias_dc: output currents of bias into their diode loads, supply currents, pd leakage, compliance
* Loads (each pin through a 0 V ammeter):
*   ib_ss  -> sg13_lv_nmos diode W 6 um (2 fingers) L 0.5 um (as in the sub-sampling pump)
*   ib_fll -> sg13_lv_nmos diode W 5 um L 0.5 um (as in the helper pump)
*   ib_vco -> npn13G2 diode, Nx = 1
*   ib_div -> npn13G2 diode over rppd w 1 um l 9 um (as in div2: the worst headroom)
*   ib_buf -> two npn13G2 diodes in parallel, each over rppd w 1 um l 9 um
* pd is driven through 50 ohm from a DC source (0 = run, vdd = off).
* A second bias instance (xbc) has its ib_div pin on a swept voltage source for the output
* compliance; its other pins carry the same diode loads.
* Printed (uA unless named otherwise): ib_* at vdd, at vdd*0.95 (_vlo) and vdd*1.05 (_vhi),
* with pd = 1 (_pd); i_vdd_core = vdd current of the bias itself (total minus the five
* outputs); i_vddh; cin_pd (fF, from the AC pd current at 1 MHz); gmr_ss = gm*RS of the ib_ss
* load diode (1); gmid_mna (1/V); vds_min_out (V, smallest drain-source voltage of an
* output pmos); vcomp2_div (V, highest ib_div pin voltage at which the current is within 2 %
* of its value at 0.5 V).
vsup vdd 0 {vdd}
vsuph vddh 0 {vddh}
vpd pdsrc 0 0
rpd pdsrc pd 50
xb vdd vddh 0 pd p_ss p_vco p_div p_buf p_fll bias
vm1 p_ss d_ss 0
vm2 p_vco d_vco 0
vm3 p_div d_div 0
vm4 p_buf d_buf 0
vm5 p_fll d_fll 0
xdss d_ss d_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xdfl d_fll d_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqvc d_vco d_vco 0 0 npn13G2 Nx=1
xqdv d_div d_div e_div 0 npn13G2 Nx=1
xrdv e_div 0 0 rppd w=1u l=9u b=0
xqb1 d_buf d_buf e_b1 0 npn13G2 Nx=1
xrb1 e_b1 0 0 rppd w=1u l=9u b=0
xqb2 d_buf d_buf e_b2 0 npn13G2 Nx=1
xrb2 e_b2 0 0 rppd w=1u l=9u b=0
* ---- compliance instance, on its own supply and pd sources
vsupc vddc 0 {vdd}
vpdc pdc 0 0
xbc vddc vddh 0 pdc c_ss c_vco c_div c_buf c_fll bias
vmc c_div 0 0.5
xcss c_ss c_ss 0 0 sg13_lv_nmos w=6u l=0.5u ng=2
xcfl c_fll c_fll 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcvc c_vco c_vco 0 0 npn13G2 Nx=1
xcb1 c_buf c_buf 0 0 npn13G2 Nx=1
xcb2 c_buf c_buf 0 0 npn13G2 Nx=1
.control
op
let vnom = v(vdd)
let ib_ss = i(vm1)*1e6
let ib_vco = i(vm2)*1e6
let ib_div = i(vm3)*1e6
let ib_buf = i(vm4)*1e6
let ib_fll = i(vm5)*1e6
let iout = ib_ss + ib_vco + ib_div + ib_buf + ib_fll
let i_vdd_core = -i(vsup)*1e6 - iout
let i_vddh = -i(vsuph)*1e6
let gmr_ss = @n.xdss.nsg13_lv_nmos[gm] * v(xb.ns) / @n.xb.xmnb.nsg13_lv_nmos[ids]
let gmid_mna = @n.xb.xmna.nsg13_lv_nmos[gm] / @n.xb.xmna.nsg13_lv_nmos[ids]
let i0 = @n.xb.xmna.nsg13_lv_nmos[ids]*1e6
let v_ss = v(d_ss)
let v_vco = v(d_vco)
let v_div = v(p_div)
let v_buf = v(p_buf)
let v_fll = v(d_fll)
let vmax = v_ss
if v_vco > vmax
  let vmax = v_vco
end
if v_div > vmax
  let vmax = v_div
end
if v_buf > vmax
  let vmax = v_buf
end
if v_fll > vmax
  let vmax = v_fll
end
let vds_min_out = vnom - vmax
let v_su = v(xb.su)
echo "vdd_v = $&vnom"
echo "ib_ss = $&ib_ss"
echo "ib_vco = $&ib_vco"
echo "ib_div = $&ib_div"
echo "ib_buf = $&ib_buf"
echo "ib_fll = $&ib_fll"
echo "i0_core = $&i0"
echo "i_vdd_core = $&i_vdd_core"
echo "i_vddh = $&i_vddh"
echo "v_ss = $&v_ss"
echo "v_vco = $&v_vco"
echo "v_div = $&v_div"
echo "v_buf = $&v_buf"
echo "v_fll = $&v_fll"
echo "vds_min_out = $&vds_min_out"
echo "v_startup_node = $&v_su"
echo "gmid_mna = $&gmid_mna"
echo "gmr_ss = $&gmr_ss"
* ---- vdd -5 % and +5 %
let vlo = vnom*0.95
let vhi = vnom*1.05
set vnoms = $&vnom
set vlos = $&vlo
set vhis = $&vhi
alter vsup dc = $vlos
op
let ib_ss_vlo = i(vm1)*1e6
let ib_vco_vlo = i(vm2)*1e6
let ib_div_vlo = i(vm3)*1e6
let ib_buf_vlo = i(vm4)*1e6
let ib_fll_vlo = i(vm5)*1e6
echo "ib_ss_vlo = $&ib_ss_vlo"
echo "ib_vco_vlo = $&ib_vco_vlo"
echo "ib_div_vlo = $&ib_div_vlo"
echo "ib_buf_vlo = $&ib_buf_vlo"
echo "ib_fll_vlo = $&ib_fll_vlo"
alter vsup dc = $vhis
op
let ib_ss_vhi = i(vm1)*1e6
let ib_vco_vhi = i(vm2)*1e6
let ib_div_vhi = i(vm3)*1e6
let ib_buf_vhi = i(vm4)*1e6
let ib_fll_vhi = i(vm5)*1e6
echo "ib_ss_vhi = $&ib_ss_vhi"
echo "ib_vco_vhi = $&ib_vco_vhi"
echo "ib_div_vhi = $&ib_div_vhi"
echo "ib_buf_vhi = $&ib_buf_vhi"
echo "ib_fll_vhi = $&ib_fll_vhi"
alter vsup dc = $vnoms
* ---- pd input capacitance at pd = 0 (AC current of the pd source at 1 MHz)
alter vpd ac = 1
ac lin 1 1e6 1e6
let cin_pd = abs(imag(i(vpd)))/(2*pi*1e6)*1e15
echo "cin_pd = $&cin_pd"
alter vpd ac = 0
* ---- power-down: pd = vdd
alter vpd dc = $vnoms
op
let ib_ss_pd = i(vm1)*1e6
let ib_vco_pd = i(vm2)*1e6
let ib_div_pd = i(vm3)*1e6
let ib_buf_pd = i(vm4)*1e6
let ib_fll_pd = i(vm5)*1e6
let i_vdd_pd = -i(vsup)*1e6
echo "ib_ss_pd = $&ib_ss_pd"
echo "ib_vco_pd = $&ib_vco_pd"
echo "ib_div_pd = $&ib_div_pd"
echo "ib_buf_pd = $&ib_buf_pd"
echo "ib_fll_pd = $&ib_fll_pd"
echo "i_vdd_pd = $&i_vdd_pd"
alter vpd dc = 0
* ---- compliance of ib_div (instance xbc)
dc vmc 0 1.2 0.005
let ic = i(vmc)
let vsw = v(c_div)
let iref = ic[100]
let ilim = 0.98*iref
let k = 100
let vcomp2_div = 0
let nsw = length(ic)
while k < nsw
  let icur = ic[k]
  if icur < ilim
    break
  end
  let vcomp2_div = vsw[k]
  let k = k + 1
end
echo "vcomp2_div = $&vcomp2_div"
let ic_v04 = ic[80]*1e6
let ic_v06 = ic[120]*1e6
let ic_v08 = ic[160]*1e6
let ic_v09 = ic[180]*1e6
let ic_v10 = ic[200]*1e6
echo "ib_div_at_0v4 = $&ic_v04"
echo "ib_div_at_0v6 = $&ic_v06"
echo "ib_div_at_0v8 = $&ic_v08"
echo "ib_div_at_0v9 = $&ic_v09"
echo "ib_div_at_1v0 = $&ic_v10"
.endc
.end
