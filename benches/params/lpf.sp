params-lpf: the loop filter block's R1, C1 and C2 at the corner, from the admittance at vctl
* Body of a deck of benches/model-params.sh (it puts the kit's models and the blocks before it).
* circuits/lpf.spice alone, vctl driven by a 0.6 V source with a 1 V AC part, vss at ground; .ac
* at 1 kHz and 100 MHz. Y = -i(vin) = j w C2 + 1 / (R1 + 1 / (j w C1)).
* At 1 kHz (w R1 C1 about 1e-4) Im(Y) / w is C1 + C2 to 1e-8; at 100 MHz (w R1 C1 about 12.5)
* Re(Y) is about 1 / R1 and Im(Y) / w about C2; benches/model-params.sh solves the three exactly
* from the two points (in closed form, its comment). Printed: lpfpt f=<Hz> re=<S> im=<S>.
vin vctl 0 dc 0.6 ac 1
xlpf vctl 0 lpf
.control
set noaskquit
ac lin 1 1k 1k
let yr = real(-i(vin))
let yi = imag(-i(vin))
echo "lpfpt f=1e3 re=$&yr im=$&yi"
destroy all
ac lin 1 100meg 100meg
let yr = real(-i(vin))
let yi = imag(-i(vin))
echo "lpfpt f=1e8 re=$&yr im=$&yi"
.endc
.end
