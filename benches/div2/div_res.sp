div_res: kit rppd and cap_cmim values of the div2 and cmlbuf geometries (0.1 V forced for the resistors, 16 GHz AC for the capacitors)
* Run by hand: scripts/sim benches/div2/div_res.sp typ build/sim/div/res-typ
* r1 div2 load 2/1.2 um, r2 cmlbuf load 2/1 um, r3 div2 tail 6/0.45 um, r4 bias diode 1/9 um,
* r5 clock bias 0.5/20 um, r6 and r7 vcm divider 0.5/4 and 0.5/24 um, r8 cmlbuf tail 6/0.5 um;
* c1 coupling cap_cmim 5 x 5 um, c2 vcm decoupling 10 x 10 um
v1 a 0 0.1
xr1 a 0 0 rppd w=2u l=1.2u b=0
v2 b 0 0.1
xr2 b 0 0 rppd w=2u l=1.0u b=0
v3 c 0 0.1
xr3 c 0 0 rppd w=6u l=0.45u b=0
v4 d 0 0.1
xr4 d 0 0 rppd w=1u l=9u b=0
v5 e 0 0.1
xr5 e 0 0 rppd w=0.5u l=20u b=0
v6 f 0 0.1
xr6 f 0 0 rppd w=0.5u l=4u b=0
v7 g 0 0.1
xr7 g 0 0 rppd w=0.5u l=24u b=0
v8 h 0 0.1
xr8 h 0 0 rppd w=6u l=0.5u b=0
vc1 c1 0 dc 0 ac 1
xc1 c1 0 cap_cmim w=5u l=5u
vc2 c2 0 dc 0 ac 1
xc2 c2 0 cap_cmim w=10u l=10u
.control
op
let r1=-0.1/i(v1)
let r2=-0.1/i(v2)
let r3=-0.1/i(v3)
let r4=-0.1/i(v4)
let r5=-0.1/i(v5)
let r6=-0.1/i(v6)
let r7=-0.1/i(v7)
let r8=-0.1/i(v8)
print r1 r2 r3 r4 r5 r6 r7 r8
ac lin 1 16e9 16e9
let c1=abs(imag(i(vc1)))/(2*pi*16e9)
let c2=abs(imag(i(vc2)))/(2*pi*16e9)
print c1 c2
.endc
.end
