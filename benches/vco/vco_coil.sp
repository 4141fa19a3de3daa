vco_coil: differential impedance of the coil pi model at 16 GHz (L, R, Q)
* Run: scripts/sim benches/vco/vco_coil.sp typ build/sim/vco/coil-typ
* A 1 A AC current is forced into tp and out of tn; ct is grounded (it is vddh in the level above).
xl   tp tn 0 coil
iin  tn tp dc 0 ac 1
rdc1 tp 0 1e12
rdc2 tn 0 1e12
.control
ac lin 1 16e9 16e9
let z = v(tp) - v(tn)
let coil_q = imag(z)/real(z)
let coil_l_ph = imag(z)/(2*3.14159265*16e9)*1e12
let coil_rs_ohm = real(z)
let coil_rp_ohm = mag(z)*mag(z)/real(z)
print coil_q coil_l_ph coil_rs_ohm coil_rp_ohm
.endc
.end
