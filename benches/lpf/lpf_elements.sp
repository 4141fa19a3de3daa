lpf_elements: the loop filter's elements alone, R1 at DC and each capacitor by its 10 MHz admittance
* Run by hand: scripts/sim benches/lpf/lpf_elements.sp CORNER build/sim/lpf/elements-CORNER
* Each figure on its own print line (two expressions on one line are one sum: notes/lpf-cap-value.md).
v0 r 0 dc 0.6
xr1 r 0 0 rppd w=2u l=16.8u b=0
v1 a 0 dc 0.6 ac 1
xc1 a 0 cap_cmim w=54.7u l=54.7u
v2 b 0 dc 0.6 ac 1
xc2 b 0 cap_cmim w=14.6u l=14.6u
.ac lin 1 10meg 10meg
.control
op
print 0.6/(-i(v0))
run
print imag(-i(v1))/(2*3.14159265*1e7)
print imag(-i(v2))/(2*3.14159265*1e7)
.endc
.end
