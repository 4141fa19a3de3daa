hdiv4_res: kit rppd values of the hdiv4 geometries (0.1 V forced across each)
* r1 stage-1 load 2/2.8 um, r2 stage-2 load 1/2.8 um, r3 reference 0.5/23 um, r4 reference
* degeneration 0.5/11 um, r5 stage-1 tail 4/3.2 um, r6 stage-1 follower sink 2/6 um,
* r7 stage-2 tail 4/5 um, r8 stage-2 follower sink 2/9 um (w/l)
v1 a1 0 0.1
xr1 a1 0 0 rppd w=2u l=2.8u b=0
v2 a2 0 0.1
xr2 a2 0 0 rppd w=1u l=2.8u b=0
v3 a3 0 0.1
xr3 a3 0 0 rppd w=0.5u l=23u b=0
v4 a4 0 0.1
xr4 a4 0 0 rppd w=0.5u l=11u b=0
v5 a5 0 0.1
xr5 a5 0 0 rppd w=4u l=3.2u b=0
v6 a6 0 0.1
xr6 a6 0 0 rppd w=2u l=6u b=0
v7 a7 0 0.1
xr7 a7 0 0 rppd w=4u l=5u b=0
v8 a8 0 0.1
xr8 a8 0 0 rppd w=2u l=9u b=0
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
.endc
.end
