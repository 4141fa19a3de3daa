lpf_elements: the loop filter's and its trim's elements alone, resistors at DC and each capacitor by its 10 MHz admittance
* Run by hand: scripts/sim benches/lpf/lpf_elements.sp CORNER build/sim/lpf/elements-CORNER
* Each figure on its own print line (two expressions on one line are one sum: notes/lpf-cap-value.md).
* Elements at the sizes of circuits/lpf.spice (R1, one of C1's four cap_cmim, C2) and of
* circuits/ktrim.spice (one ladder unit; one unit switch xs2, on at Vgs = vdd and off at 0, both at
* Vds 5 mV). Figures (scratch runs build/x/ha/e-{typ,slow,fast}, typ / slow / fast):
*   R1 978.3 / 1085.3 / 881.3 ohm, unit 93.0 / 100.5 / 85.6 ohm, xs2 on 12.85 / 16.71 / 11.62 ohm,
*   xs2 off 83 / 219 / 143 pA, C1 plate 4.831 / 5.315 / 4.349 pF, C2 0.697 / 0.766 / 0.627 pF
*   (these runs' own print lines; the filter's branch at each code is benches/ktrim/ktrim.sp's).
vvdd vdd 0 {vdd}
v0 r 0 dc 0.6
xr1 r 0 0 rppd w=2u l=7.3u b=0
vu u 0 dc 0.1
xru u 0 0 rppd w=4u l=1.165u b=0
vsn sn 0 dc 5m
xsn sn vdd 0 0 sg13_lv_nmos w=48u l=0.13u ng=8
vsf sf 0 dc 5m
xsf sf 0 0 0 sg13_lv_nmos w=48u l=0.13u ng=8
v1 a 0 dc 0.6 ac 1
xc1 a 0 cap_cmim w=56.7u l=56.7u
v2 b 0 dc 0.6 ac 1
xc2 b 0 cap_cmim w=21.5u l=21.5u
.ac lin 1 10meg 10meg
.control
op
print 0.6/(-i(v0))
print 0.1/(-i(vu))
print 5m/(-i(vsn))
print -i(vsf)
run
print imag(-i(v1))/(2*3.14159265*1e7)
print imag(-i(v2))/(2*3.14159265*1e7)
.endc
.end
